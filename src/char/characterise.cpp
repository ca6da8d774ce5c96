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
// Decks
// ----------------------------------------------------------------------

namespace {

constexpr double setupEdge = 50e-12;
constexpr double settle = 1e-9;
constexpr double largestRamp = 1.0e-9 / (slewHigh - slewLow);

// The step is also ngspice's largest step. At 10 ps with reltol 1e-4 the
// inverter's delays stay within 0.8 % of a run at 2 ps, six times faster.
const char* timeStep = "10p";

// constraint search
// LEDRENC's Z0 falls about 1 ns after P at typ, so setup vectors stay 2 ns apart.
constexpr double checkSettle = 1e-9;       // s before the first setup move
constexpr double checkStep = 2e-9;         // s between setup vectors
constexpr int checkEvaluations = 40;

// Quiet stretches dominate a search, so its largest step is 50 ps. A D
// against P search gave the same bounds within 2 ps at 20, 50 and 100 ps.
const char* checkLargestStep = "50p";

std::string number(double value)
{
    std::ostringstream out;
    out.precision(9);
    out << value;
    return out.str();
}

std::string lowered(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), ::tolower);
    return text;
}

// times of setup vectors 1 and on, then of the event
std::vector<double> scheduleOf(const CellPlan& plan, const std::vector<Vector>& setup)
{
    std::vector<double> times;
    unsigned outputs = settledOutputs(plan, inputMask(plan, setup.front()), 0);
    double time = settle;
    for (std::size_t k = 1; k < setup.size(); ++k) {
        times.push_back(time);
        unsigned next = settledOutputs(plan, inputMask(plan, setup[k]), outputs);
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
std::string inputSource(const std::string& pin, const std::vector<Vector>& setup, const std::vector<double>& times,
                        const std::string& eventPin, int to, double vdd, const std::string& ramp)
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
        double time = times.at(k - 1);
        source << " " << number(time) << " " << number(value) << " " << number(time + setupEdge) << " "
               << number(next);
        value = next;
    }
    if (pin == eventPin) {
        double start = times.back();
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
    const std::vector<double> times = scheduleOf(plan, event.setup);
    const double start = times.back();
    const double stop = start + largestRamp + plan.window;
    std::string title = plan.name + " " + group.related + " to " + group.output + (outputRises ? " rise" : " fall");

    std::ostringstream deck;
    deck << deckHead(plan, corner, setup, title, group.output);
    for (const std::string& pin : plan.inputs)
        deck << inputSource(pin, event.setup, times, event.pin, event.to, vdd, "slew / " + number(slewHigh - slewLow));

    const char* inputEdge = event.to ? "rise" : "fall";
    const char* outputEdge = outputRises ? "rise" : "fall";
    const std::string output = lowered(group.output);
    const std::string input = lowered(event.pin);

    deck << ".control\n";
    deck << "foreach s";
    for (double slew : grid().slews) deck << " " << number(slew) << "n";
    deck << "\n  foreach c";
    for (double load : grid().loads) deck << " " << number(load) << "p";
    deck << "\n";
    deck << "    alterparam slew = $s\n    alterparam load = $c\n    reset\n";
    deck << "    tran " << (plan.delayStep > 0 ? number(plan.delayStep) : timeStep) << " " << number(stop) << "\n";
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
    const std::vector<double> times = scheduleOf(plan, run.setup);
    const double start = times.back();
    const double back = start + largestRamp + 6e-9;
    const double stop = back + largestRamp + 6e-9;
    std::ostringstream deck;
    deck << deckHead(plan, corner, setup, plan.name + " " + pin + " capacitance and energy", "");
    for (const std::string& input : plan.inputs) {
        std::string source = inputSource(input, run.setup, times, "", 0, vdd, "");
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
    const std::vector<double> times = scheduleOf(plan, state.setup);
    const double end = times.back() + 1e-3;
    std::ostringstream deck;
    deck << deckHead(plan, corner, setup, plan.name + " leakage " + state.when, "", false);

    // ngspice's default gmin of 1 pS, on every node of the PSP devices,
    // draws about 0.5 nA in some states of LEDRENC; at 1e-15 S it is gone
    deck << ".options gmin=1e-15\n";
    for (const std::string& input : plan.inputs)
        deck << inputSource(input, state.setup, times, "", 0, vdd, "");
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
// for the other order. Each evaluation halves the wider open interval.
std::string checkDeck(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                      const CheckGroup& check, const OrderEvent& event, std::size_t related, std::size_t constrained)
{
    const double vdd = corner.vdd;
    const double relatedRamp = checkGrid().related.at(related) * 1e-9 / (slewHigh - slewLow);
    const double constrainedRamp = checkGrid().constrained.at(constrained) * 1e-9 / (slewHigh - slewLow);
    const double start = checkSettle + checkStep * static_cast<double>(event.setup.size() - 1);
    const double reach = plan.checkReach + (relatedRamp + constrainedRamp) / 2;
    std::string title = plan.name + " " + check.constrained + (event.constrainedTo ? " rise" : " fall") +
                        " against " + check.related + (check.relatedRises ? " rise" : " fall");

    std::ostringstream deck;
    deck << deckHead(plan, corner, setup, title, "");
    for (const std::string& output : plan.outputs)
        deck << "cload" << lowered(output) << " " << output << " 0 " << number(checkGrid().load) << "p\n";
    deck << ".param rramp = " << number(relatedRamp) << "\n";
    deck << ".param cramp = " << number(constrainedRamp) << "\n";
    deck << ".param tr = " << number(start + relatedRamp / 2) << "\n";
    deck << ".param tc = " << number(start + constrainedRamp / 2) << "\n";
    std::vector<double> times;
    for (std::size_t k = 1; k <= event.setup.size(); ++k)
        times.push_back(checkSettle + checkStep * static_cast<double>(k - 1));
    for (const std::string& pin : plan.inputs) {
        std::string source = inputSource(pin, event.setup, times, "", 0, vdd, "");
        bool isRelated = pin == check.related, isConstrained = pin == check.constrained;
        if (isRelated || isConstrained) {
            const Vector& last = event.setup.back();
            double from = last.at(pin) ? vdd : 0.0;
            double to = (isRelated ? event.relatedTo : event.constrainedTo) ? vdd : 0.0;
            if (from == to) throw Error(title + ": " + pin + " does not move");
            std::string middle = isRelated ? "tr" : "tc", ramp = isRelated ? "rramp" : "cramp";
            source.erase(source.size() - 2);  // ")\n"
            source += " {" + middle + " - " + ramp + " / 2} " + number(from) + " {" + middle + " + " + ramp +
                      " / 2} " + number(to) + ")\n";
        }
        deck << source;
    }

    // outputs as a bit mask in the plan's order
    std::string code, flips, settled;
    for (std::size_t o = 0; o < plan.outputs.size(); ++o) {
        std::string node = "v(" + lowered(plan.outputs[o]) + ")", high = "high" + std::to_string(o);
        code += (o ? " + " : "") + number(1u << o) + " * " + high + "[last]";
        flips += std::string(o ? " + " : "") + "abs(" + high + "[1, points - 1] - " + high + "[0, points - 2])";
        settled += std::string(o ? " and " : "") + "(" + node + "[last] lt " + number(vdd * 0.1) + " or " + node +
                   "[last] gt " + number(vdd * 0.9) + ")";
    }

    deck << ".control\n";
    deck << "let reach = " << number(reach) << "\n";
    deck << "let newest = -reach\nlet notnew = reach\nlet oldest = reach\nlet notold = -reach\n";
    deck << "let lag = 0\nlet count = 0\nlet ready = 1\nlet early = 0\nlet late = 0\n";
    deck << "while count lt " << checkEvaluations << "\n";
    deck << "  let wide = notnew - newest\n  let other = oldest - notold\n";
    deck << "  if count eq 0\n    let lag = -reach\n  end\n";
    deck << "  if count eq 1\n    let lag = reach\n  end\n";
    deck << "  if count ge 2\n";
    deck << "    if wide le " << number(checkResolution) << " and other le " << number(checkResolution) << "\n";
    deck << "      break\n    end\n";
    deck << "    if wide ge other\n      let lag = (newest + notnew) / 2\n";
    deck << "    else\n      let lag = (notold + oldest) / 2\n    end\n  end\n";

    // both ramps start after the setup, the later one ends before the window
    deck << "  let rhalf = " << number(relatedRamp / 2) << "\n  let chalf = " << number(constrainedRamp / 2) << "\n";
    deck << "  let relatedmid = " << number(start) << " + rhalf\n";
    deck << "  if chalf - lag gt rhalf\n    let relatedmid = " << number(start) << " + chalf - lag\n  end\n";
    deck << "  let constrainedmid = relatedmid + lag\n";
    deck << "  let stop = relatedmid + rhalf\n";
    deck << "  if constrainedmid + chalf gt stop\n    let stop = constrainedmid + chalf\n  end\n";
    deck << "  let stop = stop + " << number(plan.checkWindow) << "\n";
    deck << "  alterparam tr = $&relatedmid\n  alterparam tc = $&constrainedmid\n  reset\n";
    deck << "  tran " << timeStep << " $&stop 0 " << checkLargestStep << "\n";

    // judge the end code, the flips after the setup and the state before it
    deck << "  let points = length(time)\n  let last = points - 1\n";
    deck << "  let before = floor(mean(time lt " << number(start) << ") * points + 0.5) - 1\n";
    for (std::size_t o = 0; o < plan.outputs.size(); ++o)
        deck << "  let high" << o << " = v(" << lowered(plan.outputs[o]) << ") gt " << number(vdd / 2) << "\n";
    deck << "  let moved = time[1, points - 1] ge " << number(start) << "\n";
    deck << "  let flips = floor(mean((" << flips << ") * moved) * (points - 1) + 0.5)\n";
    deck << "  let code = " << code << "\n";
    std::string startCode;
    for (std::size_t o = 0; o < plan.outputs.size(); ++o)
        startCode += (o ? " + " : "") + number(1u << o) + " * high" + std::to_string(o) + "[before]";
    deck << "  let ready = ready and ((" << startCode << ") eq " << event.outputs << ")\n";
    deck << "  let settled = " << settled << "\n";
    deck << "  let first = settled and (code eq " << event.first << ") and (flips eq " << event.firstFlips << ")\n";
    deck << "  let second = settled and (code eq " << event.second << ") and (flips eq " << event.secondFlips
         << ")\n";
    deck << "  if count eq 0\n    let early = first\n  end\n";
    deck << "  if count eq 1\n    let late = second\n  end\n";
    deck << "  if first\n    if lag gt newest\n      let newest = lag\n    end\n";
    deck << "  else\n    if lag lt notnew\n      let notnew = lag\n    end\n  end\n";
    deck << "  if second\n    if lag lt oldest\n      let oldest = lag\n    end\n";
    deck << "  else\n    if lag gt notold\n      let notold = lag\n    end\n  end\n";
    deck << "  destroy all\n  let count = count + 1\nend\n";
    deck << "let setup = -newest\nlet spread = notnew - newest\n";
    deck << "if oldest - notold gt spread\n  let spread = oldest - notold\nend\n";
    deck << "echo cilt ready $&ready\necho cilt early $&early\necho cilt late $&late\n";
    deck << "echo cilt setup $&setup\necho cilt hold $&oldest\necho cilt spread $&spread\n";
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

    // searches first, since they are the longest runs
    for (std::size_t c = 0; c < plan.checks.size(); ++c) {
        const CheckGroup& check = plan.checks[c];
        for (int edge = 0; edge < 2; ++edge) {
            const std::vector<OrderEvent>& events = edge ? check.fall : check.rise;
            for (std::size_t e = 0; e < events.size(); ++e)
                for (std::size_t i = 0; i < checkGrid().related.size(); ++i)
                    for (std::size_t j = 0; j < checkGrid().constrained.size(); ++j) {
                        RunRequest run;
                        run.folder = base + "/check" + std::to_string(c) + (edge ? "_fall" : "_rise") +
                                     std::to_string(e) + "_" + std::to_string(i) + std::to_string(j);
                        run.deck = checkDeck(plan, corner, setup, check, events[e], i, j);
                        run.expect = {{"ready", 1}, {"early", 1}, {"late", 1},
                                      {"setup", 1}, {"hold", 1},  {"spread", 1}};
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

void readSearch(const RunResult& result, const std::string& folder, double& setup, double& hold)
{
    if (result.at("ready")[0] != 1) throw Error(folder + ": the outputs were not in the planned state before the moves");
    if (result.at("early")[0] != 1)
        throw Error(folder + ": the constrained input, moved first by the whole reach, did not give its order's outcome");
    if (result.at("late")[0] != 1)
        throw Error(folder + ": the constrained input, moved last by the whole reach, did not give its order's outcome");
    if (result.at("spread")[0] > checkResolution)
        throw Error(folder + ": the search did not narrow to " + number(checkResolution * 1e12) + " ps in " +
                    std::to_string(checkEvaluations) + " runs");
    setup = guarded(result.at("setup")[0] * 1e9);
    hold = guarded(result.at("hold")[0] * 1e9);
}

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

CellResult characterise(const CellPlan& plan, const Corner& corner, double area, const CharacteriseSetup& setup)
{
    std::vector<RunRequest> runs = planRuns(plan, corner, setup);
    std::vector<RunResult> results = runAll(runs, setup.simulator, setup.workers, setup.progress);
    return assemble(plan, corner, area, runs, results);
}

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
                    for (std::size_t j = 0; j < constrainedCount; ++j, ++next)
                        readSearch(results[next], runs[next].folder, found.setup[i][j], found.hold[i][j]);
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
