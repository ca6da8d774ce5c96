// ======================================================================
// matrix.cpp
// Gate-matrix placement and channel wiring of a cell
// ======================================================================
#include "cells/matrix.hpp"

#include <algorithm>
#include <cstdint>
#include <functional>
#include <limits>
#include <map>
#include <sstream>
#include <tuple>

#include "cells/draw.hpp"
#include "geometry/error.hpp"

namespace cilt {

namespace {

// ----------------------------------------------------------------------
// Description
// ----------------------------------------------------------------------

bool isRail(const std::string& net) { return net == "VDD" || net == "VSS"; }
bool isNet(const std::string& token) { return token != "." && token != "|" && token != "-"; }

struct Strip {
    char band = 'n';
    std::vector<std::string> nodes;
    std::vector<std::string> gates;
    Coord width = 0;
    Coord length = 0;
    int first = -1;  // device gates first..last
    int last = -1;
    bool hasDevice(int gate) const { return first >= 0 && gate >= first && gate <= last; }
};

std::vector<std::string> tokens(const std::string& text)
{
    std::istringstream in(text);
    std::vector<std::string> result;
    std::string word;
    while (in >> word) result.push_back(word);
    return result;
}

Strip parseStrip(const std::string& cell, char band, const std::string& text, Coord width, Coord length)
{
    const std::string where = cell + " " + (band == 'n' ? "NMOS" : "PMOS") + " run '" + text + "'";
    std::vector<std::string> words = tokens(text);
    if (words.size() < 3 || words.size() % 2 == 0)
        throw Error(where + ": expected node gate node ... node");

    Strip strip;
    strip.band = band;
    strip.width = width;
    strip.length = length;
    for (std::size_t i = 0; i < words.size(); ++i) (i % 2 == 0 ? strip.nodes : strip.gates).push_back(words[i]);

    // devices in one unbroken stretch of gates
    for (int k = 0; k < static_cast<int>(strip.gates.size()); ++k) {
        const std::string& gate = strip.gates[k];
        if (gate == "." || gate == "|") throw Error(where + ": '" + gate + "' cannot stand for a gate");
        if (gate == "-") continue;
        if (isRail(gate)) throw Error(where + ": gate tied to " + gate + " straight from a rail");
        if (strip.last >= 0 && strip.last != k - 1) throw Error(where + ": devices must form one run");
        if (strip.first < 0) strip.first = k;
        strip.last = k;
    }

    const std::string wrongRail = band == 'n' ? "VDD" : "VSS";
    for (int k = 0; k < static_cast<int>(strip.nodes.size()); ++k) {
        const std::string& node = strip.nodes[k];
        if (node == "-") throw Error(where + ": '-' cannot stand for a node");
        if (node == wrongRail) throw Error(where + ": " + node + " in the wrong band");
        bool inside = strip.first >= 0 && k >= strip.first && k <= strip.last + 1;
        bool end = inside && (k == strip.first || k == strip.last + 1);
        if (!inside && node != "|") throw Error(where + ": node '" + node + "' lies outside the devices");
        if (inside && node == "|") throw Error(where + ": diffusion broken inside the devices");
        if (end && node == ".") throw Error(where + ": the run must end on a contacted node");
    }
    return strip;
}

// ----------------------------------------------------------------------
// Wiring records
// ----------------------------------------------------------------------

enum class Kind { DiffN, DiffP, GateShared, GateN, GateP };

struct Terminal {
    Kind kind = Kind::DiffN;
    Coord x = 0;
    Rect strap;       // diffusion terminals
    int run = -1;     // gate terminals
    int column = -1;
};

struct Net {
    std::string name;
    std::vector<Terminal> terminals;
    Coord left = 0;  // Metal1 trunk
    Coord right = 0;
    Coord left2 = 0;  // Metal2 trunk
    Coord right2 = 0;
    int track = -1;
    int layer = 1;
    const MatrixPin* pin = nullptr;

    int count(Kind kind) const
    {
        return static_cast<int>(std::count_if(terminals.begin(), terminals.end(),
                                              [kind](const Terminal& t) { return t.kind == kind; }));
    }
};

struct Order {  // track[below] < track[above] - gap
    int below;
    int above;
    int gap;
};

// what keeps a diffusion contact from its trunk
struct Blockers {
    IndexSet straight;  // Metal1 in the way of the straight strap
    IndexSet wire;      // Metal2 in the way of the jump
    IndexSet pad;       // Metal2 in the way of the jump's pad on a Metal1 trunk
    IndexSet any;       // all three
};

// a track and layer open to a net, and what it rules out
struct Option {
    int net = -1;
    int track = -1;
    int metal = 1;
    std::vector<Rect> shapes1;
    std::vector<Rect> shapes2;
    Rect bounds;                            // boxes round all shapes and round each layer's
    Rect bounds1;
    Rect bounds2;
    IndexSet clashes;                       // options of other nets too close or out of order
    IndexSet influences;                    // options whose placement can change whether this one fits
    std::vector<Blockers> blockers;         // one for each terminal of the net
    std::vector<std::pair<int, int>> near;  // diffusion terminals to recheck, as net and index
};

Coord distance(const Rect& a, const Rect& b)
{
    Coord dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
    Coord dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
    if (dx == 0) return dy;
    if (dy == 0) return dx;
    return std::max(dx, dy);  // corner to corner: the larger leg, never more than the true distance
}

}  // namespace

void IndexSet::refuseIndex(int index) const
{
    throw Error("index " + std::to_string(index) + " lies outside a set of " + std::to_string(size_));
}

void IndexSet::refuseSizes(const IndexSet& other) const
{
    throw Error("sets of " + std::to_string(size_) + " and " + std::to_string(other.size_) + " indices combined");
}

KeptSizes keptSizes(const Sizes& sizes)
{
    return {sizes.at("wn"),  sizes.at("wp"),  sizes.at("wni"), sizes.at("wpi"), sizes.at("wno"),
            sizes.at("wpo"), sizes.at("kwn"), sizes.at("kwp"), sizes.at("kln"), sizes.at("klp")};
}

// ----------------------------------------------------------------------
// Drawing
// ----------------------------------------------------------------------

Cell drawMatrix(const CellContext& context, const MatrixCell& spec)
{
    const RuleTable& r = context.rules;
    const RowTemplate& t = context.rows;

    const Coord contact = r.nm("Cnt_a");
    const Coord enclosure = r.nm("Cnt_c");
    const Coord toGate = r.nm("Cnt_f");
    const Coord gateSpace = r.nm("Gat_b1");
    const Coord activSpace = r.nm("Act_b");
    const Coord endCap = r.nm("Gat_c");
    const Coord padEnclosure = r.nm("Cnt_d");
    const Coord contactToActiv = r.nm("Cnt_e");
    const Coord metalCap = r.nm("M1_c1");
    const Coord metalSpace = r.nm("M1_b");
    const Coord metalArea = r.nm("M1_d") * 1000;  // um2 read as nm, so nm2 here
    const Coord via = r.nm("V1_a");
    const Coord viaEnclosure = r.nm("V1_c");
    const Coord viaCap = r.nm("V1_c1");
    const Coord metal2Width = r.nm("Mn_a");
    const Coord metal2Space = r.nm("Mn_b");
    const Coord metal2Enclosure = r.nm("Mn_c");
    const Coord metal2Cap = r.nm("Vn_c1");
    const Coord metal2Area = r.nm("Mn_d") * 1000;

    const Coord strapHalf = contact / 2 + metalCap;              // Metal1 over a contact column
    const Coord padHalfX = via / 2 + viaCap;                     // Metal1 pad of a trunk via
    const Coord padHalfY = via / 2 + viaEnclosure;
    const Coord gatePadHalf = contact / 2 + metalCap;            // trunk beyond a gate contact
    const Coord wireHalf = t.wireWidth / 2;
    const Coord minimumStrap = std::max(via + 2 * viaCap, roundUp(metalArea / (2 * strapHalf), t.grid));
    const Coord minimumTrunk = roundUp(metalArea / t.wireWidth, t.grid);
    const Coord minimumJump = roundUp(metal2Area / metal2Width, t.grid);
    const Coord metal2Margin = roundUp((metal2Space + 1) / 2, t.grid);

    // ------------------------------------------------------------------
    // Runs and device checks
    // ------------------------------------------------------------------

    struct Run {
        Strip n;
        Strip p;
        std::vector<Coord> gateX;
        std::vector<Coord> nodeX;
    };
    std::vector<Run> runs;
    std::vector<Violation> violations;
    for (const MatrixRun& description : spec.runs) {
        Run run{parseStrip(spec.name, 'n', description.nmos, description.widthN,
                           description.lengthN ? description.lengthN : t.lengthN),
                parseStrip(spec.name, 'p', description.pmos, description.widthP,
                           description.lengthP ? description.lengthP : t.lengthP),
                {},
                {}};
        if (run.n.gates.size() != run.p.gates.size())
            throw Error(spec.name + ": runs '" + description.nmos + "' and '" + description.pmos +
                        "' differ in gate count");
        for (const Strip* strip : {&run.n, &run.p}) {
            if (strip->first < 0) continue;
            auto found = t.checkDevice(strip->band, strip->width, strip->length, r);
            violations.insert(violations.end(), found.begin(), found.end());
        }
        runs.push_back(std::move(run));
    }
    if (runs.empty()) throw Error(spec.name + ": no runs");
    refuse(violations, spec.name);

    // ------------------------------------------------------------------
    // Columns, left to right
    // ------------------------------------------------------------------

    Coord start = t.activMargin + enclosure + contact / 2;
    Coord contentRight = 0;
    for (Run& run : runs) {
        const int gates = static_cast<int>(run.n.gates.size());
        std::vector<Coord> half(gates, 0);
        for (int k = 0; k < gates; ++k) {
            for (const Strip* strip : {&run.n, &run.p})
                if (strip->hasDevice(k)) half[k] = std::max(half[k], strip->length / 2);
            if (half[k] == 0) throw Error(spec.name + ": a column holds no device");
        }
        auto contacted = [&](int node) { return isNet(run.n.nodes[node]) || isNet(run.p.nodes[node]); };
        if (!contacted(0) || !contacted(gates))
            throw Error(spec.name + ": a run must start and end on a contacted node");

        run.nodeX.assign(gates + 1, 0);
        run.gateX.assign(gates, 0);
        run.nodeX[0] = start;
        for (int k = 0; k < gates; ++k) {
            if (k == 0) {
                run.gateX[0] = start + contact / 2 + toGate + half[0];
            } else if (contacted(k)) {
                run.nodeX[k] = run.gateX[k - 1] + half[k - 1] + toGate + contact / 2;
                run.gateX[k] = run.nodeX[k] + contact / 2 + toGate + half[k];
            } else {
                run.gateX[k] = run.gateX[k - 1] + half[k - 1] + gateSpace + half[k];
                run.nodeX[k] = roundDown((run.gateX[k - 1] + run.gateX[k]) / 2, t.grid);
            }
        }
        run.nodeX[gates] = run.gateX[gates - 1] + half[gates - 1] + toGate + contact / 2;

        // next run beyond the Activ space
        Coord right = 0;
        for (const Strip* strip : {&run.n, &run.p})
            if (strip->first >= 0)
                right = std::max(right, run.nodeX[strip->last + 1] + contact / 2 + enclosure);
        contentRight = right;
        start = right + activSpace + enclosure + contact / 2;
    }

    Coord width = roundUp(contentRight + t.activMargin, t.site);
    refuse(t.checkCellWidth(width), spec.name);
    const Coord shift = roundDown((width - contentRight - t.activMargin) / 2, t.grid);
    for (Run& run : runs) {
        for (Coord& x : run.gateX) x += shift;
        for (Coord& x : run.nodeX) x += shift;
    }

    Cell cell(spec.name, width, t.height, t.grid);
    drawRowFrame(cell, t, true);

    // ------------------------------------------------------------------
    // Diffusion, contacts and straps
    // ------------------------------------------------------------------

    const Coord lowest = lowestSignalContact(t, r);
    const Coord highest = highestSignalContact(t, r);
    std::map<std::string, Net> nets;
    std::vector<std::string> netOrder;
    auto netNamed = [&](const std::string& name) -> Net& {
        if (!nets.count(name)) {
            nets[name].name = name;
            netOrder.push_back(name);
        }
        return nets[name];
    };

    Coord nTop = t.nmosBottom, nStrapTop = t.nmosBottom;
    Coord pBottom = t.pmosTop, pStrapBottom = t.pmosTop;
    for (int runIndex = 0; runIndex < static_cast<int>(runs.size()); ++runIndex) {
        const Run& run = runs[runIndex];
        for (const Strip* strip : {&run.n, &run.p}) {
            if (strip->first < 0) continue;
            const bool nmos = strip->band == 'n';
            const Coord y0 = nmos ? t.nmosBottom : t.pmosTop - strip->width;
            const Coord y1 = nmos ? t.nmosBottom + strip->width : t.pmosTop;
            const Coord x0 = run.nodeX[strip->first] - contact / 2 - enclosure;
            const Coord x1 = run.nodeX[strip->last + 1] + contact / 2 + enclosure;
            cell.add("Activ.drawing", {x0, y0, x1, y1});
            if (nmos) nTop = std::max(nTop, y1);
            else pBottom = std::min(pBottom, y0);

            for (int k = strip->first; k <= strip->last + 1; ++k) {
                const std::string& net = strip->nodes[k];
                if (!isNet(net)) continue;
                const Coord x = run.nodeX[k];
                Coord low = y0 + enclosure, high = y1 - enclosure;
                if (!isRail(net)) {
                    low = std::max(low, lowest);
                    high = std::min(high, highest);
                }
                Rect contacts = addContactColumn(cell, x, low, high, r);
                Rect strap{x - strapHalf, contacts.y0, x + strapHalf, contacts.y1};
                if (net == "VSS") {
                    strap.y0 = 0;
                } else if (net == "VDD") {
                    strap.y1 = t.height;
                } else if (strap.height() < minimumStrap) {
                    if (nmos) strap.y1 = strap.y0 + minimumStrap;
                    else strap.y0 = strap.y1 - minimumStrap;
                }
                cell.addMetal1(strap, net);
                if (nmos) nStrapTop = std::max(nStrapTop, strap.y1);
                else pStrapBottom = std::min(pStrapBottom, strap.y0);
                if (!isRail(net)) netNamed(net).terminals.push_back({nmos ? Kind::DiffN : Kind::DiffP, x, strap, -1, -1});
            }
        }

        // gate terminals
        for (int k = 0; k < static_cast<int>(run.gateX.size()); ++k) {
            bool hasN = run.n.hasDevice(k), hasP = run.p.hasDevice(k);
            const Coord x = run.gateX[k];
            if (hasN && hasP && run.n.gates[k] == run.p.gates[k]) {
                netNamed(run.n.gates[k]).terminals.push_back({Kind::GateShared, x, {}, runIndex, k});
                continue;
            }
            if (hasN) netNamed(run.n.gates[k]).terminals.push_back({Kind::GateN, x, {}, runIndex, k});
            if (hasP) netNamed(run.p.gates[k]).terminals.push_back({Kind::GateP, x, {}, runIndex, k});
        }
    }

    // ------------------------------------------------------------------
    // Channel tracks between the bands
    // ------------------------------------------------------------------

    int bottomTrack = -1, topTrack = -1;
    for (int k = t.firstSignalTrack; k <= t.lastSignalTrack; ++k) {
        const Coord y = t.trackY(k);
        bool clearN = y - contact / 2 - contactToActiv >= nTop && y - padHalfY - metalSpace >= nStrapTop;
        bool clearP = y + contact / 2 + contactToActiv <= pBottom && y + padHalfY + metalSpace <= pStrapBottom;
        if (clearN && clearP) {
            if (bottomTrack < 0) bottomTrack = k;
            topTrack = k;
        }
    }
    if (bottomTrack < 0)
        throw Error(spec.name + ": the device widths leave no channel track between the bands (Cnt.e, M1.b)");

    // ------------------------------------------------------------------
    // Trunk extents
    // ------------------------------------------------------------------

    for (const MatrixPin& pin : spec.pins) {
        if (!nets.count(pin.net)) throw Error(spec.name + ": pin " + pin.net + " reaches no device");
        nets[pin.net].pin = &pin;
    }
    for (auto& [name, net] : nets) {
        if (net.terminals.size() < 2 && !net.pin)
            throw Error(spec.name + ": net " + name + " has a single terminal and no pin");
        net.left = std::numeric_limits<Coord>::max();
        net.right = std::numeric_limits<Coord>::min();
        for (const Terminal& terminal : net.terminals) {
            bool diffusion = terminal.kind == Kind::DiffN || terminal.kind == Kind::DiffP;
            Coord reach = diffusion ? padHalfX : gatePadHalf;
            net.left = std::min(net.left, terminal.x - reach);
            net.right = std::max(net.right, terminal.x + reach);
        }

        // a pin covers a Metal2 track with room for a via pad
        if (net.pin) {
            Coord centre = (net.left + net.right) / 2;
            Coord trackX = nearestVerticalTrack(t, centre);
            bool covered = false;
            for (Coord x = t.site / 2; x < width; x += t.site)
                if (x - padHalfX >= net.left && x + padHalfX <= net.right) covered = true;
            if (!covered) {
                net.left = std::min(net.left, trackX - padHalfX);
                net.right = std::max(net.right, trackX + padHalfX);
            }
        }
        if (net.right - net.left < minimumTrunk) {
            Coord grow = roundUp((minimumTrunk - (net.right - net.left) + 1) / 2, t.grid);
            net.left -= grow;
            net.right += grow;
        }
        net.left = std::max(net.left, t.metal1Margin);
        net.right = std::min(net.right, width - t.metal1Margin);

        // the same net as a Metal2 trunk, which ends beyond each via
        net.left2 = std::numeric_limits<Coord>::max();
        net.right2 = std::numeric_limits<Coord>::min();
        for (const Terminal& terminal : net.terminals) {
            net.left2 = std::min(net.left2, terminal.x - via / 2 - metal2Cap);
            net.right2 = std::max(net.right2, terminal.x + via / 2 + metal2Cap);
        }
        if (net.right2 - net.left2 < minimumJump) {
            Coord grow = roundUp((minimumJump - (net.right2 - net.left2) + 1) / 2, t.grid);
            net.left2 -= grow;
            net.right2 += grow;
        }
        net.left2 = std::max(net.left2, metal2Margin);
        net.right2 = std::min(net.right2, width - metal2Margin);
    }

    // ------------------------------------------------------------------
    // Track assignment
    // ------------------------------------------------------------------

    std::vector<Net*> list;
    for (const std::string& name : netOrder) list.push_back(&nets[name]);
    std::map<const Net*, int> index;
    for (std::size_t i = 0; i < list.size(); ++i) index[list[i]] = static_cast<int>(i);

    // ordering between nets that share a column
    std::vector<Order> orders;
    for (const Run& run : runs) {
        for (int k = 0; k < static_cast<int>(run.nodeX.size()); ++k) {
            const std::string& a = run.n.nodes[k];
            const std::string& b = run.p.nodes[k];
            if (isNet(a) && isNet(b) && !isRail(a) && !isRail(b) && a != b)
                orders.push_back({index[&nets[a]], index[&nets[b]], 1});
        }
        for (int k = 0; k < static_cast<int>(run.gateX.size()); ++k)
            if (run.n.hasDevice(k) && run.p.hasDevice(k) && run.n.gates[k] != run.p.gates[k])
                orders.push_back({index[&nets[run.n.gates[k]]], index[&nets[run.p.gates[k]]], 2});
    }

    std::vector<int> sequence(list.size());
    for (std::size_t i = 0; i < list.size(); ++i) sequence[i] = static_cast<int>(i);
    std::stable_sort(sequence.begin(), sequence.end(), [&](int a, int b) {
        return list[a]->right - list[a]->left > list[b]->right - list[b]->left;
    });

    // shapes of a placed net
    std::vector<int> track(list.size(), -1);
    std::vector<int> layer(list.size(), 1);
    std::vector<std::vector<Rect>> shapes1(list.size()), shapes2(list.size());
    auto trunkOf = [&](int i) {
        const Coord y = t.trackY(track[i]);
        if (layer[i] == 1) return Rect{list[i]->left, y - wireHalf, list[i]->right, y + wireHalf};
        return Rect{list[i]->left2, y - metal2Width / 2, list[i]->right2, y + metal2Width / 2};
    };
    // the Metal1 under a Metal2 trunk's gate via stands alone, so it is
    // drawn tall enough for M1.d
    const Coord gatePadHalfY = std::max(padHalfY, roundUp(metalArea / (4 * padHalfX) + 1, t.grid));
    auto gatePadOf = [&](const Terminal& terminal, Coord y) {
        return Rect{terminal.x - padHalfX, y - gatePadHalfY, terminal.x + padHalfX, y + gatePadHalfY};
    };
    auto setNet = [&](int i, int k, int metal) {
        track[i] = k;
        layer[i] = metal;
        shapes1[i].clear();
        shapes2[i].clear();
        if (k < 0) return;
        if (metal == 1) {
            shapes1[i].push_back(trunkOf(i));
            return;
        }
        shapes2[i].push_back(trunkOf(i));
        for (const Terminal& terminal : list[i]->terminals)
            if (terminal.kind != Kind::DiffN && terminal.kind != Kind::DiffP)
                shapes1[i].push_back(gatePadOf(terminal, t.trackY(k)));
    };

    // a diffusion contact's way to its trunk
    struct Jump {
        Rect strapVia;
        Rect trunkVia;
        Rect wire;
        Rect pad;
    };
    auto straightOf = [&](const Terminal& terminal, Coord y) {
        const Rect& strap = terminal.strap;
        return terminal.kind == Kind::DiffN ? Rect{strap.x0, strap.y0, strap.x1, y + wireHalf}
                                            : Rect{strap.x0, y - wireHalf, strap.x1, strap.y1};
    };
    auto jumpOf = [&](const Terminal& terminal, Coord y) {
        const Coord x = terminal.x;
        const Rect& strap = terminal.strap;
        const bool nmos = terminal.kind == Kind::DiffN;
        const Coord wire = metal2Width / 2;
        Jump jump;
        jump.strapVia = nmos ? Rect{x - via / 2, strap.y1 - viaCap - via, x + via / 2, strap.y1 - viaCap}
                             : Rect{x - via / 2, strap.y0 + viaCap, x + via / 2, strap.y0 + viaCap + via};
        jump.trunkVia = centredRect(x, y, via, via);
        jump.wire = nmos ? Rect{x - wire, jump.strapVia.y0 - metal2Cap, x + wire, y + via / 2 + metal2Enclosure}
                         : Rect{x - wire, y - via / 2 - metal2Enclosure, x + wire, jump.strapVia.y1 + metal2Cap};
        if (jump.wire.height() < minimumJump) {
            if (nmos) jump.wire.y0 = jump.wire.y1 - minimumJump;
            else jump.wire.y1 = jump.wire.y0 + minimumJump;
        }
        jump.pad = {x - padHalfX, y - via / 2 - metal2Enclosure, x + padHalfX, y + via / 2 + metal2Enclosure};
        return jump;
    };
    auto clearOf = [&](const Rect& shape, int owner, int metal) {
        const Coord space = metal == 1 ? metalSpace : metal2Space;
        for (std::size_t j = 0; j < list.size(); ++j) {
            if (static_cast<int>(j) == owner || track[j] < 0) continue;
            for (const Rect& other : metal == 1 ? shapes1[j] : shapes2[j])
                if (distance(other, shape) < space) return false;
        }
        return true;
    };

    // 1 straight in Metal1, 2 over Metal2, 0 blocked in both
    auto reachOf = [&](const Terminal& terminal, int owner) {
        const Coord y = t.trackY(track[owner]);
        if (layer[owner] == 1 && clearOf(straightOf(terminal, y), owner, 1)) return 1;
        Jump jump = jumpOf(terminal, y);
        if (!clearOf(jump.wire, owner, 2)) return 0;
        if (layer[owner] == 1 && !clearOf(jump.pad, owner, 2)) return 0;
        return 2;
    };

    // ------------------------------------------------------------------
    // Channel options
    // ------------------------------------------------------------------

    // Every track and layer open to a net is drawn once, in the order that
    // the search tries them, with the options of other nets that it rules
    // out. A placement is then tested on bits alone.
    const Coord reachMargin = 2 * padHalfX + std::max(metalSpace, metal2Space);
    std::vector<Option> options;
    std::vector<std::vector<int>> optionsOf;
    std::vector<std::vector<IndexSet>> touching;  // options that can change a contact's reach

    // distance() is the larger axis gap, so shapes whose box keeps the
    // space are all clear
    auto boundsOf = [](const std::vector<Rect>& shapes) {
        Rect bounds = shapes.empty() ? Rect{} : shapes.front();
        for (const Rect& shape : shapes) bounds = bounds.unite(shape);
        return bounds;
    };
    auto tooClose = [](const std::vector<Rect>& shapes, const Rect& bounds, const Rect& shape, Coord space) {
        if (shapes.empty() || distance(bounds, shape) >= space) return false;
        for (const Rect& other : shapes)
            if (distance(other, shape) < space) return true;
        return false;
    };
    auto isDiffusion = [](const Terminal& terminal) {
        return terminal.kind == Kind::DiffN || terminal.kind == Kind::DiffP;
    };

    // a net without gates takes Metal2 first, since it needs no contact pads
    auto buildOptions = [&](int layers) {
        options.clear();
        optionsOf.assign(list.size(), {});
        for (int i = 0; i < static_cast<int>(list.size()); ++i) {
            const Net& net = *list[i];
            bool gated = net.count(Kind::GateShared) + net.count(Kind::GateN) + net.count(Kind::GateP) > 0;
            std::vector<std::tuple<long, int, int>> choices;
            for (int metal = 1; metal <= (net.pin ? 1 : layers); ++metal)
                for (int k = bottomTrack; k <= topTrack; ++k) {
                    long cost = static_cast<long>(net.count(Kind::DiffN) + net.count(Kind::GateN)) * (k - bottomTrack) +
                                static_cast<long>(net.count(Kind::DiffP) + net.count(Kind::GateP)) * (topTrack - k);
                    if (metal == 2) cost += gated ? 1 : -100;
                    choices.push_back({cost, k, metal});
                }
            std::stable_sort(choices.begin(), choices.end());

            for (const auto& [cost, k, metal] : choices) {
                setNet(i, k, metal);
                Option option;
                option.net = i;
                option.track = k;
                option.metal = metal;
                option.shapes1 = shapes1[i];
                option.shapes2 = shapes2[i];
                option.bounds1 = boundsOf(option.shapes1);
                option.bounds2 = boundsOf(option.shapes2);
                option.bounds = option.shapes2.empty()   ? option.bounds1
                                : option.shapes1.empty() ? option.bounds2
                                                         : option.bounds1.unite(option.bounds2);
                optionsOf[i].push_back(static_cast<int>(options.size()));
                options.push_back(std::move(option));
            }
            setNet(i, -1, 1);
        }

        // nets far apart in every option, and without an order, never clash
        const Coord widestSpace = std::max(metalSpace, metal2Space);
        std::vector<Rect> netBounds(list.size());
        for (int i = 0; i < static_cast<int>(list.size()); ++i) {
            netBounds[i] = options[optionsOf[i].front()].bounds;
            for (int index : optionsOf[i]) netBounds[i] = netBounds[i].unite(options[index].bounds);
        }
        std::vector<std::vector<bool>> related(list.size(), std::vector<bool>(list.size(), false));
        for (std::size_t i = 0; i < list.size(); ++i)
            for (std::size_t j = 0; j < list.size(); ++j)
                related[i][j] = i != j && distance(netBounds[i], netBounds[j]) < widestSpace;
        for (const Order& order : orders) {
            related[order.below][order.above] = true;
            related[order.above][order.below] = true;
        }

        // clashes between two trunks
        const std::size_t count = options.size();
        for (Option& option : options) option.clashes = IndexSet(count);
        for (std::size_t a = 0; a < count; ++a)
            for (std::size_t b = a + 1; b < count; ++b) {
                Option& first = options[a];
                Option& second = options[b];
                if (first.net == second.net || !related[first.net][second.net]) continue;
                bool clash = false;
                if (distance(first.bounds, second.bounds) < widestSpace) {
                    for (const Rect& shape : first.shapes1)
                        clash = clash || tooClose(second.shapes1, second.bounds1, shape, metalSpace);
                    for (const Rect& shape : first.shapes2)
                        clash = clash || tooClose(second.shapes2, second.bounds2, shape, metal2Space);
                }
                for (const Order& order : orders) {
                    if (order.below == first.net && order.above == second.net)
                        clash = clash || second.track - first.track < order.gap;
                    if (order.below == second.net && order.above == first.net)
                        clash = clash || first.track - second.track < order.gap;
                }
                if (!clash) continue;
                first.clashes.insert(static_cast<int>(b));
                second.clashes.insert(static_cast<int>(a));
            }

        // contacts that a trunk blocks, and contacts near it to recheck
        touching.assign(list.size(), {});
        for (int i = 0; i < static_cast<int>(list.size()); ++i)
            touching[i].assign(list[i]->terminals.size(), IndexSet(count));
        for (std::size_t index = 0; index < count; ++index) {
            Option& option = options[index];
            const std::vector<Terminal>& own = list[option.net]->terminals;
            const Coord y = t.trackY(option.track);
            option.blockers.assign(own.size(), {});
            for (std::size_t m = 0; m < own.size(); ++m) {
                if (!isDiffusion(own[m])) continue;
                const Rect straight = straightOf(own[m], y);
                const Jump jump = jumpOf(own[m], y);
                const Rect way = straight.unite(jump.wire).unite(jump.pad);
                Blockers& blockers = option.blockers[m];
                blockers = {IndexSet(count), IndexSet(count), IndexSet(count), IndexSet(count)};
                for (int j = 0; j < static_cast<int>(list.size()); ++j) {
                    if (j == option.net || distance(netBounds[j], way) >= widestSpace) continue;
                    for (int other : optionsOf[j]) {
                        const Option& obstacle = options[other];
                        if (distance(obstacle.bounds, way) >= widestSpace) continue;
                        if (option.metal == 1 && tooClose(obstacle.shapes1, obstacle.bounds1, straight, metalSpace))
                            blockers.straight.insert(other);
                        if (tooClose(obstacle.shapes2, obstacle.bounds2, jump.wire, metal2Space))
                            blockers.wire.insert(other);
                        if (option.metal == 1 && tooClose(obstacle.shapes2, obstacle.bounds2, jump.pad, metal2Space))
                            blockers.pad.insert(other);
                    }
                }
                blockers.any.unite(blockers.straight);
                blockers.any.unite(blockers.wire);
                blockers.any.unite(blockers.pad);
                option.near.push_back({option.net, static_cast<int>(m)});

                IndexSet& touch = touching[option.net][m];
                touch.insert(static_cast<int>(index));
                touch.unite(blockers.any);
            }

            Coord from = std::numeric_limits<Coord>::max(), to = std::numeric_limits<Coord>::min();
            for (const auto* shapes : {&option.shapes1, &option.shapes2})
                for (const Rect& shape : *shapes) {
                    from = std::min(from, shape.x0 - reachMargin);
                    to = std::max(to, shape.x1 + reachMargin);
                }
            for (int j = 0; j < static_cast<int>(list.size()); ++j) {
                if (j == option.net) continue;
                const std::vector<Terminal>& terminals = list[j]->terminals;
                for (std::size_t m = 0; m < terminals.size(); ++m)
                    if (isDiffusion(terminals[m]) && terminals[m].x >= from && terminals[m].x <= to)
                        option.near.push_back({j, static_cast<int>(m)});
            }
        }

        // everything that the fit of an option reads
        for (Option& option : options) {
            option.influences = option.clashes;
            for (const auto& [net, terminal] : option.near) option.influences.unite(touching[net][terminal]);
        }
    };

    // ------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------

    std::vector<int> chosen(list.size(), -1);
    IndexSet taken;
    auto choose = [&](int i, int option) {
        chosen[i] = option;
        taken.insert(option);
    };
    auto release = [&](int i) {
        taken.erase(chosen[i]);
        chosen[i] = -1;
    };

    // whether a contact reaches its trunk in Metal1 or over Metal2, as reachOf
    auto reaches = [&](int index, int terminal) {
        const Option& option = options[index];
        const Blockers& blockers = option.blockers[terminal];
        if (option.metal == 1 && !taken.meets(blockers.straight)) return true;
        if (taken.meets(blockers.wire)) return false;
        return option.metal != 1 || !taken.meets(blockers.pad);
    };

    // Each placed net passed this test when it was placed, so only the new
    // net's clashes are looked up; the orders among the others still hold.
    auto admits = [&](int index) {
        const Option& option = options[index];
        if (taken.meets(option.clashes)) return false;
        choose(option.net, index);
        bool clear = true;
        for (const auto& [net, terminal] : option.near)
            if (chosen[net] >= 0 && !reaches(chosen[net], terminal)) {
                clear = false;
                break;
            }
        release(option.net);
        return clear;
    };

    // An option that fitted before option last was placed can fail only on
    // a clash with it or on a contact test that it takes part in.
    auto stillAdmits = [&](int index, int last) {
        const Option& option = options[index];
        if (option.clashes.contains(last)) return false;
        const int lastNet = options[last].net;
        choose(option.net, index);
        bool clear = true;
        for (const auto& [net, terminal] : option.near) {
            const int held = chosen[net];
            if (held < 0) continue;
            bool touched = net == lastNet || options[held].blockers[terminal].any.contains(last);
            if (touched && !reaches(held, terminal)) {
                clear = false;
                break;
            }
        }
        release(option.net);
        return clear;
    };

    // the options of a net still open once option last is placed (-1 for none)
    using Openings = std::vector<std::vector<int>>;
    auto narrow = [&](int net, const Openings& open, Openings& next, int last) {
        std::vector<int>& kept = next[net];
        kept.clear();
        for (int index : open[net]) {
            bool fits = last < 0 ? admits(index)
                                  : !options[index].influences.contains(last) || stillAdmits(index, last);
            if (fits) kept.push_back(index);
        }
        return !kept.empty();
    };

    // one set of openings a depth, reused down the search
    std::vector<Openings> depths(sequence.size() + 1, Openings(list.size()));

    // Metal1 trunks first; a Metal2 trunk only for a net without a pin,
    // and only where Metal1 alone cannot hold the cell
    long steps = 0;
    const long stepLimit = 200000;

    // Metal1 alone: nets in order of trunk length
    std::function<bool(std::size_t)> place = [&](std::size_t position) {
        if (position == sequence.size()) return true;
        if (++steps > stepLimit) return false;
        int i = sequence[position];
        for (int index : optionsOf[i]) {
            if (!admits(index)) continue;
            choose(i, index);
            if (place(position + 1)) return true;
            release(i);
        }
        return false;
    };

    // Nets that clash wherever they share a track and layer need a slot
    // each, so a group with fewer open slots than unplaced nets is dead.
    const int slots = 2 * (topTrack - bottomTrack + 1);
    auto slotOf = [&](int index) { return 2 * (options[index].track - bottomTrack) + options[index].metal - 1; };
    auto exclusive = [&](int a, int b) {
        for (int first : optionsOf[a])
            for (int second : optionsOf[b])
                if (slotOf(first) == slotOf(second) && !options[first].clashes.contains(second)) return false;
        return true;
    };
    std::vector<std::vector<int>> groups;
    auto formGroups = [&]() {
        groups.clear();
        if (slots > 64) return;
        for (int seed : sequence) {
            std::vector<int> group{seed};
            for (int other : sequence)
                if (other != seed &&
                    std::all_of(group.begin(), group.end(), [&](int member) { return exclusive(member, other); }))
                    group.push_back(other);
            std::sort(group.begin(), group.end());
            if (group.size() > 1 && std::find(groups.begin(), groups.end(), group) == groups.end())
                groups.push_back(group);
        }
    };
    auto crowded = [&](const Openings& open) {
        for (const std::vector<int>& group : groups) {
            int unplaced = 0;
            std::uint64_t free = 0;
            for (int member : group) {
                if (chosen[member] >= 0) continue;
                ++unplaced;
                for (int index : open[member]) free |= std::uint64_t{1} << slotOf(index);
            }
            int count = 0;
            for (; free; free &= free - 1) ++count;
            if (count < unplaced) return true;
        }
        return false;
    };

    // A placed net only ever closes options of the others, so a branch that
    // leaves some net without one, or a group short of slots, holds no
    // layout. This proves most cells that Metal1 cannot hold long before
    // the plain search meets its step limit; where it finds a layout
    // instead, the plain search runs to keep its choice and its limit.
    enum class Proof { Found, None, Undecided };
    long proofSteps = 0;
    std::function<Proof(std::size_t)> prove = [&](std::size_t position) {
        if (position == sequence.size()) return Proof::Found;
        if (++proofSteps > stepLimit) return Proof::Undecided;
        int i = sequence[position];
        const Openings& open = depths[position];
        Openings& next = depths[position + 1];
        for (int index : open[i]) {
            choose(i, index);
            bool alive = true;
            for (std::size_t later = position + 1; alive && later < sequence.size(); ++later)
                alive = narrow(sequence[later], open, next, index);
            Proof proof = alive && !crowded(next) ? prove(position + 1) : Proof::None;
            release(i);
            if (proof != Proof::None) return proof;
        }
        return Proof::None;
    };

    // both metals: the net with the fewest options left goes next, its
    // options carried down since placing a net never reopens one
    std::function<bool(std::size_t, int)> placeTight = [&](std::size_t count, int last) {
        if (count == sequence.size()) return true;
        if (++steps > stepLimit) return false;
        int tightest = -1;
        const Openings& open = depths[count];
        Openings& next = depths[count + 1];
        for (int i : sequence) {
            if (chosen[i] >= 0) continue;
            if (!narrow(i, open, next, last)) return false;
            if (tightest < 0 || next[i].size() < next[tightest].size()) tightest = i;
        }
        for (int index : next[tightest]) {
            choose(tightest, index);
            if (placeTight(count + 1, index)) return true;
            release(tightest);
        }
        return false;
    };

    buildOptions(1);
    formGroups();
    taken = IndexSet(options.size());
    bool possible = true;
    for (int i : sequence) possible = possible && narrow(i, optionsOf, depths[0], -1);
    bool placed = possible && !crowded(depths[0]) && prove(0) != Proof::None && place(0);
    if (!placed) {
        buildOptions(2);
        taken = IndexSet(options.size());
        steps = 0;
        depths[0] = optionsOf;
        placed = placeTight(0, -1);
    }
    if (!placed)
        throw Error(spec.name + ": " + std::to_string(list.size()) + " nets do not fit on the " +
                    std::to_string(topTrack - bottomTrack + 1) +
                    " channel tracks left by the device widths, in Metal1 or Metal2" +
                    (steps > stepLimit ? " within the search limit" : ""));
    for (std::size_t i = 0; i < list.size(); ++i) {
        const Option& option = options[chosen[i]];
        setNet(static_cast<int>(i), option.track, option.metal);
        list[i]->track = track[i];
        list[i]->layer = layer[i];
    }

    // ------------------------------------------------------------------
    // Trunks, gate contacts and diffusion connections
    // ------------------------------------------------------------------

    std::vector<std::pair<std::string, Rect>> metal2;
    for (std::size_t i = 0; i < list.size(); ++i) {
        const Net& net = *list[i];
        const std::string& name = net.name;
        const Coord y = t.trackY(net.track);
        Rect trunk = trunkOf(static_cast<int>(i));
        if (net.layer == 2) {
            cell.add("Metal2.drawing", trunk);
            metal2.push_back({name, trunk});
        } else {
            cell.addMetal1(trunk, name);
        }
        if (net.pin) {
            cell.addPin(name, net.pin->direction, PinUse::Signal, {trunk});
            cell.addLabel("Metal1.text", name, roundDown((net.left + net.right) / 2, t.grid), y);
        }

        for (const Terminal& terminal : net.terminals) {
            const Coord x = terminal.x;

            // gates: contact on the trunk, poly from the bands
            if (terminal.kind == Kind::GateShared || terminal.kind == Kind::GateN ||
                terminal.kind == Kind::GateP) {
                const Run* owner = &runs[terminal.run];
                const Coord padTop = y + contact / 2 + padEnclosure;
                const Coord padBottom = y - contact / 2 - padEnclosure;
                cell.add("Cont.drawing", centredRect(x, y, contact, contact));
                if (net.layer == 2) {
                    cell.addMetal1(gatePadOf(terminal, y), name);
                    cell.add("Via1.drawing", centredRect(x, y, via, via));
                }
                bool withN = terminal.kind != Kind::GateP;
                bool withP = terminal.kind != Kind::GateN;
                if (withN) {
                    Coord length = owner->n.length;
                    cell.add("GatPoly.drawing",
                             {x - length / 2, t.nmosBottom - endCap, x + length / 2, padTop});
                }
                if (withP) {
                    Coord length = owner->p.length;
                    cell.add("GatPoly.drawing",
                             {x - length / 2, withN ? padTop : padBottom, x + length / 2, t.pmosTop + endCap});
                }
                continue;
            }

            // diffusion: straight in Metal1 where the way is clear, else over Metal2
            int reach = reachOf(terminal, static_cast<int>(i));
            if (reach == 0) throw Error(spec.name + ": a contact of " + name + " cannot reach its trunk");
            if (reach == 1) {
                cell.addMetal1(straightOf(terminal, y), name);
                continue;
            }
            Jump jump = jumpOf(terminal, y);
            cell.add("Via1.drawing", jump.strapVia);
            cell.add("Metal2.drawing", jump.wire);
            metal2.push_back({name, jump.wire});
            if (net.layer == 1) {
                cell.add("Via1.drawing", jump.trunkVia);
                cell.addMetal1({x - padHalfX, y - padHalfY, x + padHalfX, y + padHalfY}, name);
                cell.add("Metal2.drawing", jump.pad);
                metal2.push_back({name, jump.pad});
            }
        }
    }

    // ------------------------------------------------------------------
    // Shorts and clearances between nets
    // ------------------------------------------------------------------

    for (std::size_t i = 0; i < metal2.size(); ++i)
        for (std::size_t j = i + 1; j < metal2.size(); ++j)
            if (metal2[i].first != metal2[j].first && distance(metal2[i].second, metal2[j].second) < metal2Space)
                throw Error(spec.name + ": Metal2 jumps of " + metal2[i].first + " and " + metal2[j].first +
                            " come closer than Mn.b");
    std::vector<std::string> wired = cell.metal1Nets();
    std::vector<std::vector<Rect>> wiring;
    for (const std::string& net : wired) wiring.push_back(cell.metal1Of(net));
    for (std::size_t i = 0; i < wired.size(); ++i)
        for (std::size_t j = i + 1; j < wired.size(); ++j)
            for (const Rect& a : wiring[i])
                for (const Rect& b : wiring[j])
                    if (distance(a, b) < metalSpace && !(isRail(wired[i]) && isRail(wired[j])))
                        throw Error(spec.name + ": Metal1 of " + wired[i] + " and " + wired[j] +
                                    " come closer than M1.b");
    return cell;
}

}  // namespace cilt
