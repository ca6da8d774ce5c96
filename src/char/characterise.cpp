// ======================================================================
// characterise.cpp
// Decks, runs and tables of one cell at one corner
// ======================================================================
#include "char/characterise.hpp"

#include <algorithm>
#include <cmath>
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

const Grid& grid()
{
    static const Grid table = {{0.02, 0.08, 0.2, 0.5, 1.0}, {0.001, 0.004, 0.012, 0.03, 0.08}};
    return table;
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
// Decks
// ----------------------------------------------------------------------

namespace {

constexpr double setupStep = 2e-9;   // s between setup vectors
constexpr double setupEdge = 50e-12;
constexpr double settle = 1e-9;
constexpr double window = 12e-9;     // after the event's ramp
constexpr double largestRamp = 1.0e-9 / (slewHigh - slewLow);

// The step is also ngspice's largest step. At 10 ps with reltol 1e-4 the
// inverter's delays stay within 0.8 % of a run at 2 ps, six times faster.
const char* timeStep = "10p";

std::string number(double value)
{
    std::ostringstream out;
    out.precision(9);
    out << value;
    return out.str();
}

double eventTime(const std::vector<Vector>& setup) { return settle + setupStep * static_cast<double>(setup.size()); }

// the deck's head: models, supplies, the cell and its load
std::string deckHead(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                     const std::string& title, const std::string& loaded)
{
    std::ostringstream deck;
    deck << "* " << title << "\n";
    deck << ".lib '" << setup.deviceModels << "' mos_" << corner.process << "\n";
    deck << ".include '" << setup.netlist << "'\n";
    deck << ".temp " << number(corner.temperature) << "\n";
    deck << ".options reltol=1e-4\n";
    deck << ".param vdd = " << number(corner.vdd) << "\n";
    deck << ".param slew = " << number(grid().slews.front()) << "n\n";
    deck << ".param load = " << number(grid().loads.front()) << "p\n";
    deck << "vvdd VDD 0 {vdd}\nvvss VSS 0 0\n";
    if (!loaded.empty()) deck << "cload " << loaded << " 0 {load}\n";
    deck << "xdut";
    for (const std::string& port : plan.ports) deck << " " << port;
    deck << " " << plan.name << "\n";
    return deck.str();
}

// an input's source: the setup vectors, then the event's ramp on its pin
std::string inputSource(const std::string& pin, const std::vector<Vector>& setup, const std::string& eventPin,
                        int to, double vdd, const std::string& ramp)
{
    auto level = [&](const Vector& vector) {
        auto found = vector.find(pin);
        if (found == vector.end()) throw Error("input " + pin + " has no level in a setup vector");
        return found->second ? vdd : 0.0;
    };
    std::ostringstream source;
    double value = level(setup.front());
    source << "v" << pin << " " << pin << " 0 pwl(0 " << number(value);
    for (std::size_t k = 1; k < setup.size(); ++k) {
        double next = level(setup[k]);
        double time = settle + setupStep * static_cast<double>(k - 1);
        source << " " << number(time) << " " << number(value) << " " << number(time + setupEdge) << " "
               << number(next);
        value = next;
    }
    if (pin == eventPin) {
        double start = eventTime(setup);
        double target = to ? vdd : 0.0;
        if (target == value) throw Error("event on " + pin + " does not move it");
        source << " " << number(start) << " " << number(value) << " {" << number(start) << " + " << ramp << "} "
               << number(target);
    }
    source << ")\n";
    return source.str();
}

std::string eventDeck(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                      const TimingGroup& group, const Event& event, bool outputRises)
{
    const double vdd = corner.vdd;
    const double start = eventTime(event.setup);
    const double stop = start + largestRamp + window;
    std::string title = plan.name + " " + group.related + " to " + group.output + (outputRises ? " rise" : " fall");

    std::ostringstream deck;
    deck << deckHead(plan, corner, setup, title, group.output);
    for (const std::string& pin : plan.inputs)
        deck << inputSource(pin, event.setup, event.pin, event.to, vdd, "slew / " + number(slewHigh - slewLow));

    const char* inputEdge = event.to ? "rise" : "fall";
    const char* outputEdge = outputRises ? "rise" : "fall";
    std::string output = group.output;
    std::transform(output.begin(), output.end(), output.begin(), ::tolower);
    std::string input = event.pin;
    std::transform(input.begin(), input.end(), input.begin(), ::tolower);

    deck << ".control\n";
    deck << "foreach s";
    for (double slew : grid().slews) deck << " " << number(slew) << "n";
    deck << "\n  foreach c";
    for (double load : grid().loads) deck << " " << number(load) << "p";
    deck << "\n";
    deck << "    alterparam slew = $s\n    alterparam load = $c\n    reset\n";
    deck << "    tran " << timeStep << " " << number(stop) << "\n";
    deck << "    meas tran tin when v(" << input << ")=" << number(vdd / 2) << " " << inputEdge
         << "=1 td=" << number(start - 5e-12) << "\n";
    deck << "    meas tran tout when v(" << output << ")=" << number(vdd / 2) << " " << outputEdge
         << "=1 td=" << number(start) << "\n";
    deck << "    meas tran tlow when v(" << output << ")=" << number(vdd * slewLow) << " " << outputEdge
         << "=1 td=" << number(start) << "\n";
    deck << "    meas tran thigh when v(" << output << ")=" << number(vdd * slewHigh) << " " << outputEdge
         << "=1 td=" << number(start) << "\n";
    deck << "    meas tran quiet avg i(vvdd) from=" << number(start - settle) << " to=" << number(start - 0.1e-9)
         << "\n";
    deck << "    meas tran drawn integ i(vvdd) from=" << number(start - 20e-12) << " to=" << number(stop) << "\n";
    deck << "    let delay = tout - tin\n";
    deck << "    let edge = abs(thigh - tlow)\n";
    deck << "    let energy = -" << number(vdd) << " * (drawn - quiet * " << number(stop - start + 20e-12) << ")";
    if (outputRises) deck << " - $c * " << number(vdd * vdd);
    deck << "\n";
    deck << "    echo cilt delay $&delay\n    echo cilt slew $&edge\n    echo cilt energy $&energy\n";
    deck << "  end\nend\n.endc\n.end\n";
    return deck.str();
}

// the pin rises from its run's state and falls back, at every grid slew
std::string pinDeck(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                    const std::string& pin, const PinRun& run)
{
    const double vdd = corner.vdd;
    const double start = eventTime(run.setup);
    const double back = start + largestRamp + 6e-9;
    const double stop = back + largestRamp + 6e-9;
    std::ostringstream deck;
    deck << deckHead(plan, corner, setup, plan.name + " " + pin + " capacitance and energy", "");
    for (const std::string& input : plan.inputs) {
        std::string source = inputSource(input, run.setup, "", 0, vdd, "");
        if (input == pin) {
            source.erase(source.size() - 2);  // ")\n"
            source += " " + number(start) + " 0 {" + number(start) + " + slew / " + number(slewHigh - slewLow) +
                      "} " + number(vdd) + " " + number(back) + " " + number(vdd) + " {" + number(back) +
                      " + slew / " + number(slewHigh - slewLow) + "} 0)\n";
        }
        deck << source;
    }
    const double span = back - start;
    deck << ".control\n";
    deck << "foreach s";
    for (double slew : grid().slews) deck << " " << number(slew) << "n";
    deck << "\n  alterparam slew = $s\n  reset\n";
    deck << "  tran " << timeStep << " " << number(stop) << "\n";
    deck << "  meas tran quiet avg i(vvdd) from=" << number(start - settle) << " to=" << number(start - 0.1e-9) << "\n";
    deck << "  meas tran up integ i(v" << pin << ") from=" << number(start - 20e-12) << " to=" << number(back - 20e-12)
         << "\n";
    deck << "  meas tran down integ i(v" << pin << ") from=" << number(back - 20e-12) << " to=" << number(stop) << "\n";
    deck << "  meas tran upsupply integ i(vvdd) from=" << number(start - 20e-12) << " to=" << number(back - 20e-12)
         << "\n";
    deck << "  meas tran downsupply integ i(vvdd) from=" << number(back - 20e-12) << " to=" << number(stop) << "\n";
    deck << "  let rising = abs(up) / " << number(vdd) << "\n";
    deck << "  let falling = abs(down) / " << number(vdd) << "\n";
    deck << "  let riseenergy = -" << number(vdd) << " * (upsupply - quiet * " << number(span) << ")\n";
    deck << "  let fallenergy = -" << number(vdd) << " * (downsupply - quiet * " << number(stop - back + 20e-12)
         << ")\n";
    deck << "  echo cilt rising $&rising\n  echo cilt falling $&falling\n";
    deck << "  echo cilt riseenergy $&riseenergy\n  echo cilt fallenergy $&fallenergy\n";
    deck << "end\n.endc\n.end\n";
    return deck.str();
}

// Nodes between off devices settle through leakage alone, over microseconds,
// so the supply current is read after a millisecond of long steps.
std::string leakageDeck(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                        const LeakageState& state)
{
    const double vdd = corner.vdd;
    const double end = eventTime(state.setup) + 1e-3;
    std::ostringstream deck;
    deck << deckHead(plan, corner, setup, plan.name + " leakage " + state.when, "");
    for (const std::string& input : plan.inputs) deck << inputSource(input, state.setup, "", 0, vdd, "");
    deck << ".control\n";
    deck << "tran " << timeStep << " " << number(end) << " 0 20u\n";
    deck << "meas tran current avg i(vvdd) from=" << number(end - 100e-6) << " to=" << number(end) << "\n";
    deck << "let power = abs(current) * " << number(vdd) << "\n";
    deck << "echo cilt leakage $&power\n";
    deck << ".endc\n.end\n";
    return deck.str();
}

}  // namespace

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

std::vector<RunRequest> planRuns(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup)
{
    const std::size_t points = grid().slews.size() * grid().loads.size();
    const std::string base = setup.runFolder + "/" + plan.name + "/" + corner.name;
    std::vector<RunRequest> runs;

    for (std::size_t g = 0; g < plan.groups.size(); ++g) {
        const TimingGroup& group = plan.groups[g];
        for (int edge = 0; edge < 2; ++edge) {
            const std::vector<Event>& events = edge ? group.fall : group.rise;
            for (std::size_t e = 0; e < events.size(); ++e) {
                RunRequest run;
                run.folder = base + "/group" + std::to_string(g) + (edge ? "_fall" : "_rise") + std::to_string(e);
                run.deck = eventDeck(plan, corner, setup, group, events[e], edge == 0);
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
        run.deck = pinDeck(plan, corner, setup, pin, found->second);
        run.expect = {{"rising", slews}, {"falling", slews}, {"riseenergy", slews}, {"fallenergy", slews}};
        runs.push_back(run);
    }
    for (std::size_t s = 0; s < plan.leakage.size(); ++s) {
        RunRequest run;
        run.folder = base + "/leakage" + std::to_string(s);
        run.deck = leakageDeck(plan, corner, setup, plan.leakage[s]);
        run.expect = {{"leakage", 1}};
        runs.push_back(run);
    }
    return runs;
}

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

CellResult characterise(const CellPlan& plan, const Corner& corner, double area, const CharacteriseSetup& setup)
{
    std::vector<RunRequest> runs = planRuns(plan, corner, setup);
    std::vector<RunResult> results = runAll(runs, setup.simulator, setup.workers, setup.progress);

    CellResult cell;
    cell.cell = plan.name;
    cell.corner = corner.name;
    cell.area = area;
    std::size_t next = 0;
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
