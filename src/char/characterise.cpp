// ======================================================================
// characterise.cpp
// Decks, runs and tables of one cell at one corner
// ======================================================================
#include "char/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "geometry/error.hpp"

namespace cilt {

// ----------------------------------------------------------------------
// Corners and grid
// ----------------------------------------------------------------------

const std::vector<Corner>& corners()
{
    static const std::vector<Corner> known = {
        {"typ", "tt", 3.3, 25},
        {"slow", "ss", 3.0, 125},
    };
    return known;
}

const Corner& findCorner(const std::string& name)
{
    std::string names;
    for (const Corner& corner : corners()) {
        if (corner.name == name) return corner;
        names += (names.empty() ? "" : ", ") + corner.name;
    }
    throw Error("unknown corner '" + name + "' (corners: " + names + ")");
}

std::vector<const Corner*> findCorners(const std::string& list)
{
    std::vector<const Corner*> chosen;
    std::set<std::string> seen;
    std::stringstream names(list);
    std::string name;
    while (std::getline(names, name, ',')) {
        chosen.push_back(&findCorner(name));
        if (!seen.insert(name).second) throw Error("corner " + name + " given twice");
    }
    if (chosen.empty()) throw Error("no corner given");
    return chosen;
}

const Grid& grid()
{
    static const Grid table = {{0.02, 0.08, 0.2, 0.5, 1.0}, {0.001, 0.004, 0.012, 0.03, 0.08}};
    return table;
}

// The end transitions of the delay grid each way, and its smallest load,
// at which signoff's arcs check simulates a constraint.
const CheckGrid& checkGrid()
{
    static const CheckGrid table = {{0.02, 1.0}, {0.02, 1.0}, 0.001};
    return table;
}

CheckTables strictest(const std::vector<CheckTables>& candidates)
{
    if (candidates.empty()) throw Error("no state to choose a constraint from");
    CheckTables chosen = candidates.front();
    for (const CheckTables& other : candidates)
        for (std::size_t i = 0; i < chosen.setup.size(); ++i)
            for (std::size_t j = 0; j < chosen.setup[i].size(); ++j) {
                chosen.setup[i][j] = std::max(chosen.setup[i][j], other.setup.at(i).at(j));
                chosen.hold[i][j] = std::max(chosen.hold[i][j], other.hold.at(i).at(j));
            }
    return chosen;
}

EdgeTables slowest(const std::vector<EdgeTables>& candidates)
{
    if (candidates.empty()) throw Error("no side state to choose from");
    EdgeTables chosen = candidates.front();
    for (std::size_t i = 0; i < chosen.delay.size(); ++i)
        for (std::size_t j = 0; j < chosen.delay[i].size(); ++j)
            for (const EdgeTables& other : candidates) {
                if (other.delay[i][j] > chosen.delay[i][j]) {
                    chosen.delay[i][j] = other.delay[i][j];
                    chosen.slew[i][j] = other.slew[i][j];
                }
                chosen.energy[i][j] = std::max(chosen.energy[i][j], other.energy[i][j]);
            }
    return chosen;
}

// ----------------------------------------------------------------------
// Saved states
// ----------------------------------------------------------------------

bool StateKey::operator<(const StateKey& other) const
{
    if (search != other.search) return search < other.search;
    return route < other.route;
}

std::vector<std::string> cellNodes(const std::string& netlist, const CellPlan& plan, const std::string& origin)
{
    // logical lines, continuations joined
    std::vector<std::string> lines;
    {
        std::istringstream text(netlist);
        std::string line;
        while (std::getline(text, line)) {
            if (!line.empty() && line.back() == '\r') line.pop_back();
            if (!line.empty() && line[0] == '+' && !lines.empty())
                lines.back() += " " + line.substr(1);
            else
                lines.push_back(line);
        }
    }

    auto fieldsOf = [](const std::string& line) {
        std::istringstream in(line);
        std::vector<std::string> fields;
        std::string field;
        while (in >> field) fields.push_back(field);
        return fields;
    };
    auto lower = [](std::string text) {
        std::transform(text.begin(), text.end(), text.begin(), ::tolower);
        return text;
    };

    std::set<std::string> ports, nets;
    bool inside = false, found = false;
    for (const std::string& line : lines) {
        std::vector<std::string> fields = fieldsOf(line);
        if (fields.empty() || fields[0][0] == '*') continue;
        const std::string head = lower(fields[0]);
        if (head == ".subckt") {
            inside = fields.size() > 1 && fields[1] == plan.name;
            if (inside) {
                if (found) throw Error(origin + ": subcircuit " + plan.name + " is defined twice");
                found = true;
                for (std::size_t k = 2; k < fields.size() && fields[k].find('=') == std::string::npos; ++k)
                    ports.insert(fields[k]);
            }
            continue;
        }
        if (head == ".ends") {
            inside = false;
            continue;
        }
        if (!inside || head[0] == '.') continue;

        // nets of transistor instances and two-terminal parts
        std::size_t terminals = head[0] == 'x' || head[0] == 'm' ? 4 : head[0] == 'c' || head[0] == 'r' ? 2 : 0;
        if (terminals == 0) throw Error(origin + ": unexpected element '" + fields[0] + "' in " + plan.name);
        if (fields.size() < terminals + 2) throw Error(origin + ": element '" + fields[0] + "' has too few nodes");
        for (std::size_t k = 1; k <= terminals; ++k) nets.insert(fields[k]);
    }
    if (!found) throw Error(origin + ": no subcircuit " + plan.name);
    for (const std::string& port : plan.ports)
        if (!ports.count(port)) throw Error(origin + ": subcircuit " + plan.name + " has no port " + port);

    // outputs at the top level, every internal net inside the instance
    std::vector<std::string> nodes;
    for (const std::string& output : plan.outputs) nodes.push_back(lower(output));
    for (const std::string& net : nets)
        if (!ports.count(net) && net != "0") nodes.push_back("xdut." + lower(net));
    if (nodes.size() == plan.outputs.size() && plan.stateful)
        throw Error(origin + ": subcircuit " + plan.name + " has no internal net to save");
    return nodes;
}

std::string restoreLines(const CellPlan& plan, const Corner& corner, const StateRequest& request,
                         const RunResult& result)
{
    const std::string& folder = request.run.folder;
    std::ostringstream lines;
    lines.precision(9);
    for (const std::string& node : request.nodes) {
        auto found = result.values.find(node);
        if (found == result.values.end() || found->second.size() != 1)
            throw Error(folder + ": the saved state has no single value for node " + node);
        const double value = found->second.front();
        // a floating stack node can be kicked a few hundred mV past a rail
        if (!std::isfinite(value) || value < -0.2 * corner.vdd || value > 1.2 * corner.vdd)
            throw Error(folder + ": the saved state puts node " + node + " at " + std::to_string(value) +
                        " V, far outside the supply");
        lines << ".ic v(" << node << ")=" << value << "\n";
    }

    // the outputs must hold the route's planned levels
    unsigned outputs = 0;
    for (const Vector& vector : request.key.route)
        outputs = settledOutputs(plan, inputMask(plan, vector), outputs);
    for (std::size_t o = 0; o < plan.outputs.size(); ++o) {
        std::string node(plan.outputs[o]);
        std::transform(node.begin(), node.end(), node.begin(), ::tolower);
        const double value = result.at(node).front();
        const bool high = (outputs >> o) & 1u;
        if (high ? value < 0.5 * corner.vdd : value > 0.5 * corner.vdd)
            throw Error(folder + ": the saved state has " + plan.outputs[o] + " at " + std::to_string(value) +
                        " V, not " + (high ? "high" : "low") + " as its route plans");
    }
    return lines.str();
}

// ----------------------------------------------------------------------
// Decks
// ----------------------------------------------------------------------

namespace {

constexpr double setupEdge = 50e-12;
constexpr double settle = 1e-9;
constexpr double largestRamp = 1.0e-9 / (slewHigh - slewLow);

// A deck starts from its route's saved state, which is taken this long
// before the route's event, so the quiet current is read over the same
// stretch as when the route is replayed. A search's outputs may still be
// settling 1 ns after its last setup move, so its state is taken just
// before its moves.
constexpr double preRoll = 1e-9;
constexpr double searchPreRoll = 0.1e-9;

double preRollOf(const StateKey& key) { return key.search ? searchPreRoll : preRoll; }

// ngspice's print step, which also sets its first step
const char* timeStep = "10p";

// Delay and pin runs let the truncation error set the step (trtol 0.3,
// against ngspice's default of 7) up to 500 ps, so quiet stretches take few
// steps and edges many. Charge is read off meters that ngspice integrates
// with the circuit, since a sum of sampled currents misses the steps that
// follow each ramp's corners.
const char* edgeOptions = ".options trtol=0.3\n";
const char* edgeLargestStep = "500p";

// A meter node whose voltage is the charge through `source`, in pC
std::string chargeMeter(const std::string& name, const std::string& source)
{
    return "f" + name + " 0 " + name + " " + source + " 1\nc" + name + " " + name + " 0 1e-12\nr" + name + " " + name +
           " 0 1e15\n.ic v(" + name + ")=0\n";
}

// constraint search
// LEDRENC's Z0 falls about 1 ns after P at typ, so setup vectors stay 2 ns apart.
constexpr double checkSettle = 1e-9;       // s before the first setup move
constexpr double checkStep = 2e-9;         // s between setup vectors
constexpr int checkEvaluations = 40;

// A search's largest step is 100 ps. It gave the same bounds as 50, 10
// and 2 ps for D against P of LEDRENC and RN against D1 of LEDRLATR at
// typ and slow; at 200 ps they moved by one search width, and letting the
// truncation error set steps up to 500 ps moved LEDRLATR's recovery by
// 21 ps where RN rises over 1.67 ns.
const char* checkLargestStep = "100p";

// Saved states replay their routes at a largest step of 50 ps.
const char* stateLargestStep = "50p";

std::string number(double value)
{
    std::ostringstream out;
    out.precision(9);
    out << value;
    return out.str();
}

std::string edgeOptionsOf(const CharacteriseSetup& setup) { return setup.fixedStep > 0 ? "" : edgeOptions; }

// The supply current of the nanosecond before an event, off the supply's
// meter: an average of sampled current misses a settling tail between
// long steps (LEDRLATR's D0 to Q1 drew 2.9 uA there, read as 3.2 uA).
std::string quietCurrent(double start)
{
    return "meas tran quietstart find v(qsupply) at=" + number(start - settle) + "\n" +
           "meas tran quietend find v(qsupply) at=" + number(start - 0.1e-9) + "\n" +
           "let quiet = (quietend - quietstart) * 1e-12 / " + number(settle - 0.1e-9) + "\n";
}

// a tran line of a delay or pin run
std::string edgeTran(const CharacteriseSetup& setup, double stop)
{
    if (setup.fixedStep > 0)
        return "tran " + number(setup.fixedStep) + " " + number(stop) + " 0 " + number(setup.fixedStep) + "\n";
    return std::string("tran ") + timeStep + " " + number(stop) + " 0 " + edgeLargestStep + "\n";
}

std::string lowered(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), ::tolower);
    return text;
}

// times of setup vectors 1 and on, then of the event
std::vector<double> scheduleOf(const CellPlan& plan, const StateKey& key)
{
    std::vector<double> times;
    if (key.search) {
        for (std::size_t k = 1; k <= key.route.size(); ++k)
            times.push_back(checkSettle + checkStep * static_cast<double>(k - 1));
        return times;
    }
    unsigned outputs = settledOutputs(plan, inputMask(plan, key.route.front()), 0);
    double time = settle;
    for (std::size_t k = 1; k < key.route.size(); ++k) {
        times.push_back(time);
        unsigned next = settledOutputs(plan, inputMask(plan, key.route[k]), outputs);
        time += next == outputs ? plan.quietStep : plan.setupStep;
        outputs = next;
    }

    // one quiet step more before the event, where the quiet current is read
    times.push_back(time + plan.quietStep);
    return times;
}

// The deck's head: models, supplies, the cell and its load. Where
// `shunted`, a 1e14 ohm shunt on every node lets ngspice find each
// operating point without gmin stepping, which is most of a constraint
// search's time; it draws at most 36 fA, so leakage decks leave it out.
std::string deckHead(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                     const std::string& title, const std::string& loaded, bool shunted = true)
{
    std::ostringstream deck;
    deck << "* " << title << "\n";
    deck << ".lib '" << setup.deviceModels << "' mos_" << corner.process << "\n";
    deck << ".include '" << setup.netlist << "'\n";
    deck << ".temp " << number(corner.temperature) << "\n";
    deck << ".options reltol=1e-4" << (shunted ? " rshunt=1e14" : "") << "\n";
    deck << ".param vdd = " << number(corner.vdd) << "\n";
    deck << "vvdd VDD 0 {vdd}\nvvss VSS 0 0\n";
    if (!loaded.empty()) deck << "cload " << loaded << " 0 " << number(grid().loads.front()) << "p\n";
    deck << "xdut";
    for (const std::string& port : plan.ports) deck << " " << port;
    deck << " " << plan.name << "\n";
    return deck.str();
}

double levelOf(const Vector& vector, const std::string& pin, double vdd)
{
    auto found = vector.find(pin);
    if (found == vector.end()) throw Error("input " + pin + " has no level in a setup vector");
    return found->second ? vdd : 0.0;
}

// an input's source along its route's setup vectors, left open for more points
std::string routeSource(const std::string& pin, const std::vector<Vector>& route, const std::vector<double>& times,
                        double vdd)
{
    std::ostringstream source;
    double value = levelOf(route.front(), pin, vdd);
    source << "v" << pin << " " << pin << " 0 pwl(0 " << number(value);
    for (std::size_t k = 1; k < route.size(); ++k) {
        double next = levelOf(route[k], pin, vdd);
        double time = times.at(k - 1);
        source << " " << number(time) << " " << number(value) << " " << number(time + setupEdge) << " "
               << number(next);
        value = next;
    }
    return source.str();
}

// an input's source held at its route's last level, left open for more points
std::string heldSource(const std::string& pin, const std::vector<Vector>& route, double vdd)
{
    return "v" + pin + " " + pin + " 0 pwl(0 " + number(levelOf(route.back(), pin, vdd));
}

// The route replayed up to `preRoll` before its event, and every node's
// voltage there
std::string stateDeck(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                      const StateKey& key, const std::vector<std::string>& nodes)
{
    const std::vector<double> times = scheduleOf(plan, key);
    const double save = times.back() - preRollOf(key);
    std::ostringstream deck;
    deck << deckHead(plan, corner, setup, plan.name + (key.search ? " search" : "") + " state", "");

    // A search loads both outputs all along, so its state is reached with
    // that load. Delay runs load one output with each point's load, and
    // their state is reached without it.
    if (key.search)
        for (const std::string& output : plan.outputs)
            deck << "cload" << lowered(output) << " " << output << " 0 " << number(checkGrid().load) << "p\n";
    for (const std::string& pin : plan.inputs) deck << routeSource(pin, key.route, times, corner.vdd) << ")\n";
    deck << ".control\n";
    const bool replayed = save > 1e-12;
    if (replayed)
        deck << "tran " << timeStep << " " << number(save) << " 0 " << stateLargestStep << "\n"
             << "let last = length(time) - 1\n";
    else
        deck << "op\n";
    for (const std::string& node : nodes)
        deck << "let value = v(" << node << ")" << (replayed ? "[last]" : "") << "\necho cilt " << node << " $&value\n";
    deck << ".endc\n.end\n";
    return deck.str();
}

std::string savedState(const StateBank& states, const StateKey& key, const std::string& title)
{
    auto found = states.find(key);
    if (found == states.end() || found->second.empty()) throw Error(title + ": no saved state for its route");
    return found->second;
}

std::string eventDeck(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                      const TimingGroup& group, const Event& event, bool outputRises, const StateBank& states)
{
    const double vdd = corner.vdd;
    const double start = preRoll;
    const double stop = start + largestRamp + plan.window;
    std::string title = plan.name + " " + group.related + " to " + group.output + (outputRises ? " rise" : " fall");
    const double from = levelOf(event.setup.back(), event.pin, vdd), target = event.to ? vdd : 0.0;
    if (target == from) throw Error("event on " + event.pin + " does not move it");

    std::ostringstream deck;
    deck << deckHead(plan, corner, setup, title, group.output);
    for (const std::string& pin : plan.inputs) deck << heldSource(pin, event.setup, vdd) << ")\n";
    deck << savedState(states, {event.setup, false}, title);
    deck << edgeOptionsOf(setup) << chargeMeter("qsupply", "vvdd");

    const char* inputEdge = event.to ? "rise" : "fall";
    const char* outputEdge = outputRises ? "rise" : "fall";
    const std::string output = lowered(group.output);
    const std::string input = lowered(event.pin);

    // Each point changes the ramp and the load with alter, since
    // alterparam and reset read the whole deck and the kit's models again.
    deck << ".control\n";
    for (double slew : grid().slews)
        for (double load : grid().loads) {
            deck << "alter @v" << input << "[pwl] = [ 0 " << number(from) << " " << number(start) << " "
                 << number(from) << " " << number(start + slew * 1e-9 / (slewHigh - slewLow)) << " "
                 << number(target) << " ]\n";
            deck << "alter cload = " << number(load * 1e-12) << "\n";
            deck << edgeTran(setup, stop);
            deck << "meas tran tin when v(" << input << ")=" << number(vdd / 2) << " " << inputEdge
                 << "=1 td=" << number(start - 5e-12) << "\n";
            deck << "meas tran tout when v(" << output << ")=" << number(vdd / 2) << " " << outputEdge
                 << "=1 td=" << number(start) << "\n";
            deck << "meas tran tlow when v(" << output << ")=" << number(vdd * slewLow) << " " << outputEdge
                 << "=1 td=" << number(start) << "\n";
            deck << "meas tran thigh when v(" << output << ")=" << number(vdd * slewHigh) << " " << outputEdge
                 << "=1 td=" << number(start) << "\n";
            deck << quietCurrent(start);
            deck << "meas tran before find v(qsupply) at=" << number(start - 20e-12) << "\n";
            deck << "let drawn = (v(qsupply)[length(time) - 1] - before) * 1e-12\n";
            deck << "let delay = tout - tin\n";
            deck << "let edge = abs(thigh - tlow)\n";
            deck << "let energy = -" << number(vdd) << " * (drawn - quiet * " << number(stop - start + 20e-12) << ")";
            if (outputRises) deck << " - " << number(load * 1e-12 * vdd * vdd);
            deck << "\n";
            deck << "echo cilt delay $&delay\necho cilt slew $&edge\necho cilt energy $&energy\n";
            deck << "destroy all\n";
        }
    deck << ".endc\n.end\n";
    return deck.str();
}

// the pin rises from its run's state and falls back, at every grid slew
std::string pinDeck(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                    const std::string& pin, const PinRun& run, const StateBank& states)
{
    const double vdd = corner.vdd;
    const double start = preRoll;
    const double back = start + largestRamp + 6e-9;
    const double stop = back + largestRamp + 6e-9;
    const std::string title = plan.name + " " + pin + " capacitance and energy";
    if (levelOf(run.setup.back(), pin, vdd) != 0.0) throw Error(title + ": the pin does not start low");
    std::ostringstream deck;
    deck << deckHead(plan, corner, setup, title, "");
    for (const std::string& input : plan.inputs) deck << heldSource(input, run.setup, vdd) << ")\n";
    deck << savedState(states, {run.setup, false}, title);
    deck << edgeOptionsOf(setup) << chargeMeter("qsupply", "vvdd") << chargeMeter("qpin", "v" + pin);
    const double span = back - start;
    deck << ".control\n";
    for (double slew : grid().slews) {
        const double ramp = slew * 1e-9 / (slewHigh - slewLow);
        deck << "alter @v" << lowered(pin) << "[pwl] = [ 0 0 " << number(start) << " 0 " << number(start + ramp) << " "
             << number(vdd) << " " << number(back) << " " << number(vdd) << " " << number(back + ramp) << " 0 ]\n";
        deck << edgeTran(setup, stop);
        deck << quietCurrent(start);
        deck << "meas tran pinstart find v(qpin) at=" << number(start - 20e-12) << "\n";
        deck << "meas tran pinback find v(qpin) at=" << number(back - 20e-12) << "\n";
        deck << "meas tran supplystart find v(qsupply) at=" << number(start - 20e-12) << "\n";
        deck << "meas tran supplyback find v(qsupply) at=" << number(back - 20e-12) << "\n";
        deck << "let last = length(time) - 1\n";
        deck << "let up = (pinback - pinstart) * 1e-12\n";
        deck << "let down = (v(qpin)[last] - pinback) * 1e-12\n";
        deck << "let upsupply = (supplyback - supplystart) * 1e-12\n";
        deck << "let downsupply = (v(qsupply)[last] - supplyback) * 1e-12\n";
        deck << "let rising = abs(up) / " << number(vdd) << "\n";
        deck << "let falling = abs(down) / " << number(vdd) << "\n";
        deck << "let riseenergy = -" << number(vdd) << " * (upsupply - quiet * " << number(span) << ")\n";
        deck << "let fallenergy = -" << number(vdd) << " * (downsupply - quiet * " << number(stop - back + 20e-12)
             << ")\n";
        deck << "echo cilt rising $&rising\necho cilt falling $&falling\n";
        deck << "echo cilt riseenergy $&riseenergy\necho cilt fallenergy $&fallenergy\n";
        deck << "destroy all\n";
    }
    deck << ".endc\n.end\n";
    return deck.str();
}

// Nodes between off devices settle through leakage alone, over microseconds,
// so the supply current is read after a millisecond of long steps.
std::string leakageDeck(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                        const LeakageState& state, const StateBank& states)
{
    const double vdd = corner.vdd;
    const double end = preRoll + 1e-3;
    const std::string title = plan.name + " leakage " + state.when;
    std::ostringstream deck;
    deck << deckHead(plan, corner, setup, title, "", false);

    // ngspice's default gmin of 1 pS, on every node of the PSP devices,
    // draws about 0.5 nA in some states of LEDRENC; at 1e-15 S it is gone
    deck << ".options gmin=1e-15\n";
    for (const std::string& input : plan.inputs) deck << heldSource(input, state.setup, vdd) << ")\n";
    deck << savedState(states, {state.setup, false}, title);
    deck << ".control\n";
    deck << "tran " << timeStep << " " << number(end) << " 0 20u\n";
    deck << "meas tran current avg i(vvdd) from=" << number(end - 100e-6) << " to=" << number(end) << "\n";
    deck << "let power = abs(current) * " << number(vdd) << "\n";
    deck << "echo cilt leakage $&power\n";
    deck << ".endc\n.end\n";
    return deck.str();
}

// The constrained input moves `lag` after the related one (50 % to 50 %),
// and the search keeps four bounds: the latest lag known to end as with
// the constrained input first, the earliest known not to, and the same two
// for the other order. Each evaluation halves the wider open interval. One
// run searches every point of the constraint grid from the same state.
std::string checkDeck(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                      const CheckGroup& check, const OrderEvent& event, const StateBank& states)
{
    const double vdd = corner.vdd;
    const double start = searchPreRoll;
    std::string title = plan.name + " " + check.constrained + (event.constrainedTo ? " rise" : " fall") +
                        " against " + check.related + (check.relatedRises ? " rise" : " fall");

    std::ostringstream deck;
    deck << deckHead(plan, corner, setup, title, "");
    for (const std::string& output : plan.outputs)
        deck << "cload" << lowered(output) << " " << output << " 0 " << number(checkGrid().load) << "p\n";
    double relatedFrom = 0, relatedTo = 0, constrainedFrom = 0, constrainedTo = 0;
    for (const std::string& pin : plan.inputs) {
        deck << heldSource(pin, event.setup, vdd) << ")\n";
        bool isRelated = pin == check.related, isConstrained = pin == check.constrained;
        if (!isRelated && !isConstrained) continue;
        double from = levelOf(event.setup.back(), pin, vdd);
        double to = (isRelated ? event.relatedTo : event.constrainedTo) ? vdd : 0.0;
        if (from == to) throw Error(title + ": " + pin + " does not move");
        (isRelated ? relatedFrom : constrainedFrom) = from;
        (isRelated ? relatedTo : constrainedTo) = to;
    }
    deck << savedState(states, {event.setup, true}, title);

    // outputs as a bit mask in the plan's order
    std::string code, flips, settled, startCode;
    for (std::size_t o = 0; o < plan.outputs.size(); ++o) {
        std::string node = "v(" + lowered(plan.outputs[o]) + ")", high = "high" + std::to_string(o);
        code += (o ? " + " : "") + number(1u << o) + " * " + high + "[last]";
        flips += std::string(o ? " + " : "") + "abs(" + high + "[1, points - 1] - " + high + "[0, points - 2])";
        settled += std::string(o ? " and " : "") + "(" + node + "[last] lt " + number(vdd * 0.1) + " or " + node +
                   "[last] gt " + number(vdd * 0.9) + ")";
        startCode += (o ? " + " : "") + number(1u << o) + " * high" + std::to_string(o) + "[before]";
    }
    const std::string related = "@v" + lowered(check.related) + "[pwl]";
    const std::string constrained = "@v" + lowered(check.constrained) + "[pwl]";

    deck << ".control\n";
    for (double relatedSlew : checkGrid().related)
        for (double constrainedSlew : checkGrid().constrained) {
            const double relatedRamp = relatedSlew * 1e-9 / (slewHigh - slewLow);
            const double constrainedRamp = constrainedSlew * 1e-9 / (slewHigh - slewLow);
            const double reach = plan.checkReach + (relatedRamp + constrainedRamp) / 2;

            deck << "let reach = " << number(reach) << "\n";
            deck << "let newest = -reach\nlet notnew = reach\nlet oldest = reach\nlet notold = -reach\n";
            deck << "let lag = 0\nlet count = 0\nlet ready = 1\nlet early = 0\nlet late = 0\n";
            deck << "while count lt " << checkEvaluations << "\n";
            deck << "  let wide = notnew - newest\n  let other = oldest - notold\n";
            deck << "  if count eq 0\n    let lag = -reach\n  end\n";
            deck << "  if count eq 1\n    let lag = reach\n  end\n";
            deck << "  if count ge 2\n";
            deck << "    let setupwidth = " << number(checkShare) << " * abs(newest)\n";
            deck << "    if setupwidth lt " << number(checkResolution) << "\n      let setupwidth = "
                 << number(checkResolution) << "\n    end\n";
            deck << "    let holdwidth = " << number(checkShare) << " * abs(oldest)\n";
            deck << "    if holdwidth lt " << number(checkResolution) << "\n      let holdwidth = "
                 << number(checkResolution) << "\n    end\n";
            deck << "    if wide le setupwidth and other le holdwidth\n";
            deck << "      break\n    end\n";
            deck << "    if wide ge other\n      let lag = (newest + notnew) / 2\n";
            deck << "    else\n      let lag = (notold + oldest) / 2\n    end\n  end\n";

            // both ramps start after the setup, the later one ends before the window
            deck << "  let rhalf = " << number(relatedRamp / 2) << "\n  let chalf = " << number(constrainedRamp / 2)
                 << "\n";
            deck << "  let relatedmid = " << number(start) << " + rhalf\n";
            deck << "  if chalf - lag gt rhalf\n    let relatedmid = " << number(start) << " + chalf - lag\n  end\n";
            deck << "  let constrainedmid = relatedmid + lag\n";
            deck << "  let stop = relatedmid + rhalf\n";
            deck << "  if constrainedmid + chalf gt stop\n    let stop = constrainedmid + chalf\n  end\n";
            deck << "  let stop = stop + " << number(plan.checkWindow) << "\n";
            deck << "  let edge0 = relatedmid - rhalf\n  let edge1 = relatedmid + rhalf\n";
            deck << "  alter " << related << " = [ 0 " << number(relatedFrom) << " $&edge0 " << number(relatedFrom)
                 << " $&edge1 " << number(relatedTo) << " ]\n";
            deck << "  let edge0 = constrainedmid - chalf\n  let edge1 = constrainedmid + chalf\n";
            deck << "  alter " << constrained << " = [ 0 " << number(constrainedFrom) << " $&edge0 "
                 << number(constrainedFrom) << " $&edge1 " << number(constrainedTo) << " ]\n";
            deck << "  tran " << timeStep << " $&stop 0 " << checkLargestStep << "\n";

            // judge the end code, the flips after the setup and the state before it
            deck << "  let points = length(time)\n  let last = points - 1\n";
            deck << "  let before = floor(mean(time lt " << number(start) << ") * points + 0.5) - 1\n";
            for (std::size_t o = 0; o < plan.outputs.size(); ++o)
                deck << "  let high" << o << " = v(" << lowered(plan.outputs[o]) << ") gt " << number(vdd / 2)
                     << "\n";
            deck << "  let moved = time[1, points - 1] ge " << number(start) << "\n";
            deck << "  let flips = floor(mean((" << flips << ") * moved) * (points - 1) + 0.5)\n";
            deck << "  let code = " << code << "\n";
            deck << "  let ready = ready and ((" << startCode << ") eq " << event.outputs << ")\n";
            deck << "  let settled = " << settled << "\n";
            deck << "  let first = settled and (code eq " << event.first << ") and (flips eq " << event.firstFlips
                 << ")\n";
            deck << "  let second = settled and (code eq " << event.second << ") and (flips eq "
                 << event.secondFlips << ")\n";
            deck << "  if count eq 0\n    let early = first\n  end\n";
            deck << "  if count eq 1\n    let late = second\n  end\n";
            deck << "  if first\n    if lag gt newest\n      let newest = lag\n    end\n";
            deck << "  else\n    if lag lt notnew\n      let notnew = lag\n    end\n  end\n";
            deck << "  if second\n    if lag lt oldest\n      let oldest = lag\n    end\n";
            deck << "  else\n    if lag gt notold\n      let notold = lag\n    end\n  end\n";
            deck << "  destroy all\n  let count = count + 1\nend\n";
            deck << "let setup = -newest\nlet setupspread = notnew - newest\nlet holdspread = oldest - notold\n";
            deck << "echo cilt ready $&ready\necho cilt early $&early\necho cilt late $&late\n";
            deck << "echo cilt setup $&setup\necho cilt hold $&oldest\n";
            deck << "echo cilt setupspread $&setupspread\necho cilt holdspread $&holdspread\n";
        }
    deck << ".endc\n.end\n";
    return deck.str();
}

}  // namespace

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

std::vector<StateRequest> planStates(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                                     const std::vector<std::string>& nodes)
{
    std::set<StateKey> keys;
    for (const CheckGroup& check : plan.checks)
        for (const auto* events : {&check.rise, &check.fall})
            for (const OrderEvent& event : *events) keys.insert({event.setup, true});
    for (const TimingGroup& group : plan.groups)
        for (const auto* events : {&group.rise, &group.fall})
            for (const Event& event : *events) keys.insert({event.setup, false});
    for (const auto& [pin, run] : plan.pinRuns) keys.insert({run.setup, false});
    for (const LeakageState& state : plan.leakage) keys.insert({state.setup, false});

    const std::string base = setup.runFolder + "/" + plan.name + "/" + corner.name;
    std::vector<StateRequest> requests;
    for (const StateKey& key : keys) {
        StateRequest request;
        request.key = key;
        request.nodes = nodes;
        request.run.folder = base + "/state" + std::to_string(requests.size());
        request.run.deck = stateDeck(plan, corner, setup, key, nodes);
        for (const std::string& node : nodes) request.run.expect[node] = 1;
        requests.push_back(request);
    }
    return requests;
}

std::vector<RunRequest> planRuns(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                                 const StateBank& states)
{
    const std::size_t points = grid().slews.size() * grid().loads.size();
    const std::string base = setup.runFolder + "/" + plan.name + "/" + corner.name;
    std::vector<RunRequest> runs;

    // searches first, since they are the longest runs
    const std::size_t checkPoints = checkGrid().related.size() * checkGrid().constrained.size();
    for (std::size_t c = 0; c < plan.checks.size(); ++c) {
        const CheckGroup& check = plan.checks[c];
        for (int edge = 0; edge < 2; ++edge) {
            const std::vector<OrderEvent>& events = edge ? check.fall : check.rise;
            for (std::size_t e = 0; e < events.size(); ++e) {
                RunRequest run;
                run.folder = base + "/check" + std::to_string(c) + (edge ? "_fall" : "_rise") + std::to_string(e);
                run.deck = checkDeck(plan, corner, setup, check, events[e], states);
                run.expect = {{"ready", checkPoints},       {"early", checkPoints}, {"late", checkPoints},
                              {"setup", checkPoints},       {"hold", checkPoints},  {"setupspread", checkPoints},
                              {"holdspread", checkPoints}};
                runs.push_back(run);
            }
        }
    }

    for (std::size_t g = 0; g < plan.groups.size(); ++g) {
        const TimingGroup& group = plan.groups[g];
        for (int edge = 0; edge < 2; ++edge) {
            const std::vector<Event>& events = edge ? group.fall : group.rise;
            for (std::size_t e = 0; e < events.size(); ++e) {
                RunRequest run;
                run.folder = base + "/group" + std::to_string(g) + (edge ? "_fall" : "_rise") + std::to_string(e);
                run.deck = eventDeck(plan, corner, setup, group, events[e], edge == 0, states);
                run.expect = {{"delay", points}, {"slew", points}, {"energy", points}};
                runs.push_back(run);
            }
        }
    }
    const std::size_t slews = grid().slews.size();
    for (const std::string& pin : plan.inputs) {
        auto found = plan.pinRuns.find(pin);
        if (found == plan.pinRuns.end()) throw Error(plan.name + ": no state for the capacitance of " + pin);
        RunRequest run;
        run.folder = base + "/pin_" + pin;
        run.deck = pinDeck(plan, corner, setup, pin, found->second, states);
        run.expect = {{"rising", slews}, {"falling", slews}, {"riseenergy", slews}, {"fallenergy", slews}};
        runs.push_back(run);
    }
    for (std::size_t s = 0; s < plan.leakage.size(); ++s) {
        RunRequest run;
        run.folder = base + "/leakage" + std::to_string(s);
        run.deck = leakageDeck(plan, corner, setup, plan.leakage[s], states);
        run.expect = {{"leakage", 1}};
        runs.push_back(run);
    }
    return runs;
}

void readSearch(const RunResult& result, std::size_t point, const std::string& folder, double& setup, double& hold)
{
    const std::string where = folder + " (grid point " + std::to_string(point) + ")";
    auto at = [&](const char* name) {
        const std::vector<double>& values = result.at(name);
        if (point >= values.size()) throw Error(where + ": no figure " + name + " for this point");
        return values[point];
    };
    if (at("ready") != 1) throw Error(where + ": the outputs were not in the planned state before the moves");
    if (at("early") != 1)
        throw Error(where + ": the constrained input, moved first by the whole reach, did not give its order's outcome");
    if (at("late") != 1)
        throw Error(where + ": the constrained input, moved last by the whole reach, did not give its order's outcome");
    const double setupLag = -at("setup"), holdLag = at("hold");
    // ngspice prints six digits, so a spread that equals its width may read a little wider
    const double slack = 1 + 1e-5;
    if (at("setupspread") > checkWidth(setupLag) * slack || at("holdspread") > checkWidth(holdLag) * slack)
        throw Error(where + ": the search did not narrow to 1 % of each boundary, or 2 ps, in " +
                    std::to_string(checkEvaluations) + " runs");
    setup = guarded(-setupLag * 1e9);
    hold = guarded(holdLag * 1e9);
}

double checkWidth(double lag) { return std::max(checkResolution, checkShare * std::abs(lag)); }

double guarded(double boundary) { return boundary + std::min(0.02, 0.1 * std::abs(boundary)); }

namespace {

EdgeTables tablesOf(const RunResult& result)
{
    const std::size_t loads = grid().loads.size();
    EdgeTables tables;
    tables.present = true;
    auto shape = [&](const std::vector<double>& values, double scale) {
        Table table(grid().slews.size(), std::vector<double>(loads));
        for (std::size_t k = 0; k < values.size(); ++k) table[k / loads][k % loads] = values[k] * scale;
        return table;
    };
    tables.delay = shape(result.at("delay"), 1e9);
    tables.slew = shape(result.at("slew"), 1e9);
    tables.energy = shape(result.at("energy"), 1e12);
    for (const auto& row : tables.delay)
        for (double value : row)
            if (value <= 0) throw Error("a delay of " + std::to_string(value) + " ns is not positive");
    return tables;
}

}  // namespace

CellResult assemble(const CellPlan& plan, const Corner& corner, double area, const std::vector<RunRequest>& runs,
                    const std::vector<RunResult>& results)
{
    if (runs.size() != results.size()) throw Error(plan.name + ": " + std::to_string(results.size()) +
                                                   " results for " + std::to_string(runs.size()) + " runs");
    CellResult cell;
    cell.cell = plan.name;
    cell.corner = corner.name;
    cell.area = area;
    std::size_t next = 0;

    const std::size_t relatedCount = checkGrid().related.size(), constrainedCount = checkGrid().constrained.size();
    for (const CheckGroup& check : plan.checks) {
        CheckResult tables;
        for (int edge = 0; edge < 2; ++edge) {
            const std::vector<OrderEvent>& events = edge ? check.fall : check.rise;
            std::vector<CheckTables> candidates;
            for (std::size_t e = 0; e < events.size(); ++e) {
                CheckTables found;
                found.present = true;
                found.setup = found.hold = Table(relatedCount, std::vector<double>(constrainedCount));
                for (std::size_t i = 0; i < relatedCount; ++i)
                    for (std::size_t j = 0; j < constrainedCount; ++j)
                        readSearch(results[next], i * constrainedCount + j, runs[next].folder, found.setup[i][j],
                                   found.hold[i][j]);
                ++next;
                candidates.push_back(found);
            }
            if (!candidates.empty()) (edge ? tables.fall : tables.rise) = strictest(candidates);
        }
        cell.checks.push_back(tables);
    }
    for (const TimingGroup& group : plan.groups) {
        GroupResult tables;
        for (int edge = 0; edge < 2; ++edge) {
            const std::vector<Event>& events = edge ? group.fall : group.rise;
            std::vector<EdgeTables> candidates;
            for (std::size_t e = 0; e < events.size(); ++e) candidates.push_back(tablesOf(results[next++]));
            if (!candidates.empty()) (edge ? tables.fall : tables.rise) = slowest(candidates);
        }
        cell.groups.push_back(tables);
    }
    for (const std::string& pin : plan.inputs) {
        const RunResult& result = results[next++];
        cell.riseCapacitance[pin] = result.at("rising")[2] * 1e12;
        cell.fallCapacitance[pin] = result.at("falling")[2] * 1e12;
        if (!plan.pinRuns.at(pin).quiet) continue;
        for (double value : result.at("riseenergy")) cell.riseEnergy[pin].push_back(value * 1e12);
        for (double value : result.at("fallenergy")) cell.fallEnergy[pin].push_back(value * 1e12);
    }
    for (std::size_t s = 0; s < plan.leakage.size(); ++s) cell.leakage.push_back(results[next++].at("leakage")[0] * 1e9);
    return cell;
}

}  // namespace cilt
