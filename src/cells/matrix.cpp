// ======================================================================
// matrix.cpp
// Gate-matrix placement and channel wiring of a cell
// ======================================================================
#include "cells/matrix.hpp"

#include <algorithm>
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

Coord distance(const Rect& a, const Rect& b)
{
    Coord dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
    Coord dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
    if (dx == 0) return dy;
    if (dy == 0) return dx;
    return std::max(dx, dy);  // corner to corner: the larger leg, never more than the true distance
}

}  // namespace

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

    const Coord reachMargin = 2 * padHalfX + std::max(metalSpace, metal2Space);
    auto fits = [&](int i) {
        for (std::size_t j = 0; j < list.size(); ++j) {
            if (static_cast<int>(j) == i || track[j] < 0) continue;
            for (const Rect& a : shapes1[i])
                for (const Rect& b : shapes1[j])
                    if (distance(a, b) < metalSpace) return false;
            for (const Rect& a : shapes2[i])
                for (const Rect& b : shapes2[j])
                    if (distance(a, b) < metal2Space) return false;
        }
        for (const Order& order : orders) {
            int below = track[order.below], above = track[order.above];
            if (below < 0 || above < 0) continue;
            if (above - below < order.gap) return false;
        }

        // every placed contact near the new shapes still reaches its trunk
        Coord from = std::numeric_limits<Coord>::max(), to = std::numeric_limits<Coord>::min();
        for (const auto* shapes : {&shapes1[i], &shapes2[i]})
            for (const Rect& shape : *shapes) {
                from = std::min(from, shape.x0 - reachMargin);
                to = std::max(to, shape.x1 + reachMargin);
            }
        for (std::size_t j = 0; j < list.size(); ++j) {
            if (track[j] < 0) continue;
            for (const Terminal& terminal : list[j]->terminals) {
                if (terminal.kind != Kind::DiffN && terminal.kind != Kind::DiffP) continue;
                if (static_cast<int>(j) != i && (terminal.x < from || terminal.x > to)) continue;
                if (reachOf(terminal, static_cast<int>(j)) == 0) return false;
            }
        }
        return true;
    };

    // Metal1 trunks first; a Metal2 trunk only for a net without a pin,
    // and only where Metal1 alone cannot hold the cell
    long steps = 0;
    const long stepLimit = 200000;
    int layers = 1;
    auto choicesOf = [&](int i) {
        std::vector<std::tuple<long, int, int>> choices;
        bool gated = list[i]->count(Kind::GateShared) + list[i]->count(Kind::GateN) + list[i]->count(Kind::GateP) > 0;
        for (int metal = 1; metal <= (list[i]->pin ? 1 : layers); ++metal)
            for (int k = bottomTrack; k <= topTrack; ++k) {
                long cost = static_cast<long>(list[i]->count(Kind::DiffN) + list[i]->count(Kind::GateN)) *
                                (k - bottomTrack) +
                            static_cast<long>(list[i]->count(Kind::DiffP) + list[i]->count(Kind::GateP)) *
                                (topTrack - k);
                // a net without gates takes Metal2 first, since it needs no contact pads
                if (metal == 2) cost += gated ? 1 : -100;
                choices.push_back({cost, k, metal});
            }
        std::stable_sort(choices.begin(), choices.end());
        return choices;
    };

    // Metal1 alone: nets in order of trunk length
    std::function<bool(std::size_t)> place = [&](std::size_t position) {
        if (position == sequence.size()) return true;
        if (++steps > stepLimit) return false;
        int i = sequence[position];
        for (const auto& [cost, k, metal] : choicesOf(i)) {
            setNet(i, k, metal);
            if (fits(i) && place(position + 1)) return true;
            setNet(i, -1, 1);
        }
        return false;
    };

    // both metals: the net with the fewest choices left goes next
    std::function<bool(std::size_t)> placeTight = [&](std::size_t count) {
        if (count == sequence.size()) return true;
        if (++steps > stepLimit) return false;
        int tightest = -1;
        std::vector<std::tuple<long, int, int>> tightestChoices;
        for (int i : sequence) {
            if (track[i] >= 0) continue;
            std::vector<std::tuple<long, int, int>> open;
            for (const auto& choice : choicesOf(i)) {
                setNet(i, std::get<1>(choice), std::get<2>(choice));
                if (fits(i)) open.push_back(choice);
                setNet(i, -1, 1);
            }
            if (open.empty()) return false;
            if (tightest < 0 || open.size() < tightestChoices.size()) {
                tightest = i;
                tightestChoices = open;
            }
        }
        for (const auto& [cost, k, metal] : tightestChoices) {
            setNet(tightest, k, metal);
            if (placeTight(count + 1)) return true;
            setNet(tightest, -1, 1);
        }
        return false;
    };
    bool placed = place(0);
    if (!placed) {
        layers = 2;
        steps = 0;
        for (std::size_t i = 0; i < list.size(); ++i) setNet(static_cast<int>(i), -1, 1);
        placed = placeTight(0);
    }
    if (!placed)
        throw Error(spec.name + ": " + std::to_string(list.size()) + " nets do not fit on the " +
                    std::to_string(topTrack - bottomTrack + 1) +
                    " channel tracks left by the device widths, in Metal1 or Metal2" +
                    (steps > stepLimit ? " within the search limit" : ""));
    for (std::size_t i = 0; i < list.size(); ++i) {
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
    for (std::size_t i = 0; i < wired.size(); ++i)
        for (std::size_t j = i + 1; j < wired.size(); ++j)
            for (const Rect& a : cell.metal1Of(wired[i]))
                for (const Rect& b : cell.metal1Of(wired[j]))
                    if (distance(a, b) < metalSpace && !(isRail(wired[i]) && isRail(wired[j])))
                        throw Error(spec.name + ": Metal1 of " + wired[i] + " and " + wired[j] +
                                    " come closer than M1.b");
    return cell;
}

}  // namespace cilt
