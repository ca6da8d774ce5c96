// ======================================================================
// test_char.cpp
// ngspice output, worst picks, Liberty text and specify blocks
// ======================================================================
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

#include "char/characterise.hpp"
#include "char/liberty.hpp"
#include "char/specify.hpp"
#include "geometry/error.hpp"
#include "spice/ngspice.hpp"

using namespace cilt;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

EdgeTables flat(double delay, double slew, double energy)
{
    EdgeTables tables;
    tables.present = true;
    Table shape(grid().slews.size(), std::vector<double>(grid().loads.size()));
    tables.delay = tables.slew = tables.energy = shape;
    for (auto& row : tables.delay) std::fill(row.begin(), row.end(), delay);
    for (auto& row : tables.slew) std::fill(row.begin(), row.end(), slew);
    for (auto& row : tables.energy) std::fill(row.begin(), row.end(), energy);
    return tables;
}

CellResult inverterResult()
{
    const CellPlan& plan = findPlan("INV_X1");
    CellResult result;
    result.cell = plan.name;
    result.corner = "typ";
    result.area = 8.4672;
    result.riseCapacitance["A"] = 0.0056;
    result.fallCapacitance["A"] = 0.0058;
    result.leakage = {0.00024, 0.00058};
    GroupResult group;
    group.rise = flat(0.15, 0.12, 0.05);
    group.fall = flat(0.12, 0.10, 0.04);
    group.rise.delay[2][2] = 0.1627;
    group.fall.delay[2][2] = 0.1420;
    result.groups = {group};
    return result;
}

}  // namespace

// ----------------------------------------------------------------------
// ngspice output
// ----------------------------------------------------------------------

TEST_CASE("a good run output gives its figures in order")
{
    std::string text = "Circuit: deck\nDoing analysis at TEMP = 25\ncilt delay 1.5E-10\ncilt delay 2.5e-10\n"
                       "tin = 3e-9\ncilt slew 7E-11\n";
    RunResult result = readRunOutput(text, {{"delay", 2}, {"slew", 1}}, "run");
    REQUIRE(result.at("delay").size() == 2);
    CHECK(result.at("delay")[0] == Approx(1.5e-10));
    CHECK(result.at("delay")[1] == Approx(2.5e-10));
    CHECK(result.at("slew")[0] == Approx(7e-11));
}

TEST_CASE("a garbled or missing figure stops the run's reading")
{
    CHECK_THROWS_WITH(readRunOutput("cilt delay\n", {{"delay", 1}}, "run7"), ContainsSubstring("run7"));
    CHECK_THROWS_WITH(readRunOutput("cilt delay 1e-9 extra\n", {{"delay", 1}}, "run"),
                      ContainsSubstring("not 'cilt NAME VALUE'"));
    CHECK_THROWS_WITH(readRunOutput("cilt delay 1e-9x\n", {{"delay", 1}}, "run"), ContainsSubstring("not a finite"));
    CHECK_THROWS_WITH(readRunOutput("cilt delay nan\n", {{"delay", 1}}, "run"), ContainsSubstring("not a finite"));
    CHECK_THROWS_WITH(readRunOutput("cilt slew 1e-9\n", {{"delay", 1}, {"slew", 1}}, "run"),
                      ContainsSubstring("delay reported 0 times"));
    CHECK_THROWS_WITH(readRunOutput("cilt delay 1e-9\ncilt delay 2e-9\n", {{"delay", 1}}, "run"),
                      ContainsSubstring("reported 2 times, expected 1"));
    CHECK_THROWS_WITH(readRunOutput("cilt other 1\n", {}, "run"), ContainsSubstring("not asked for"));
    CHECK_THROWS_WITH(readRunOutput("Error: measure tout failed\ncilt delay 1e-9\n", {{"delay", 1}}, "run"),
                      ContainsSubstring("reports a failure"));
}

TEST_CASE("a failed dynamic gmin stepping passes where true gmin stepping completes")
{
    const std::string dynamic = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                                "Note: Starting true gmin stepping\n";
    CHECK(readRunOutput(dynamic + "Note: True gmin stepping completed\ncilt delay 1e-9\n", {{"delay", 1}}, "run")
              .at("delay")
              .size() == 1);
    CHECK_THROWS_WITH(readRunOutput(dynamic + "cilt delay 1e-9\n", {{"delay", 1}}, "run"),
                      ContainsSubstring("reports a failure"));
    CHECK_THROWS_WITH(readRunOutput("Warning: True gmin stepping failed\nNote: True gmin stepping completed\n"
                                    "cilt delay 1e-9\n",
                                    {{"delay", 1}}, "run"),
                      ContainsSubstring("reports a failure"));
}

TEST_CASE("a failed gmin stepping passes only where source stepping completes")
{
    const std::string gmin = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                             "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                             "Note: Starting source stepping\n";
    CHECK(readRunOutput(gmin + "Note: Source stepping completed\ncilt delay 1e-9\n", {{"delay", 1}}, "run")
              .at("delay")
              .size() == 1);
    CHECK_THROWS_WITH(readRunOutput(gmin + "Warning: source stepping failed\ncilt delay 1e-9\n", {{"delay", 1}}, "run"),
                      ContainsSubstring("reports a failure"));
    CHECK_THROWS_WITH(readRunOutput(gmin + "cilt delay 1e-9\n", {{"delay", 1}}, "run"),
                      ContainsSubstring("reports a failure"));
    CHECK_THROWS_WITH(
        readRunOutput("Warning: Dynamic gmin stepping failed\nDoing analysis\nNote: Source stepping completed\n"
                      "cilt delay 1e-9\n",
                      {{"delay", 1}}, "run"),
        ContainsSubstring("reports a failure"));
}

TEST_CASE("a run that cannot start names its folder")
{
    SimulatorSetup setup;
    setup.program = "false";
    RunRequest request{"build/test_runs/cannot_start", "* empty\n.end\n", {{"delay", 1}}};
    CHECK_THROWS_WITH(runAll({request}, setup, 1), ContainsSubstring("build/test_runs/cannot_start"));
    CHECK_THROWS_WITH(runAll({request}, setup, 0), ContainsSubstring("at least 1"));
}

// ----------------------------------------------------------------------
// Worst picks
// ----------------------------------------------------------------------

TEST_CASE("the slowest side state is kept at each point, in either order")
{
    EdgeTables fast = flat(0.10, 0.20, 0.30);
    EdgeTables slow = flat(0.15, 0.25, 0.35);
    fast.delay[4][4] = 0.90;
    fast.slew[4][4] = 0.95;
    for (const auto& order : {std::vector<EdgeTables>{fast, slow}, std::vector<EdgeTables>{slow, fast}}) {
        EdgeTables chosen = slowest(order);
        CHECK(chosen.delay[0][0] == Approx(0.15));
        CHECK(chosen.slew[0][0] == Approx(0.25));
        CHECK(chosen.energy[0][0] == Approx(0.35));
        CHECK(chosen.delay[4][4] == Approx(0.90));
        CHECK(chosen.slew[4][4] == Approx(0.95));
        CHECK(chosen.energy[4][4] == Approx(0.35));
    }
    CHECK_THROWS(slowest({}));
}

TEST_CASE("the largest setup and hold of any state are kept at each point, in either order")
{
    CheckTables early, late;
    early.present = late.present = true;
    early.setup = {{-0.20, 0.10}, {0.30, 0.40}};
    early.hold = {{0.25, 0.35}, {0.10, 0.50}};
    late.setup = {{-0.15, 0.05}, {0.35, 0.40}};
    late.hold = {{0.20, 0.45}, {0.15, 0.45}};
    for (const auto& order : {std::vector<CheckTables>{early, late}, std::vector<CheckTables>{late, early}}) {
        CheckTables chosen = strictest(order);
        CHECK(chosen.setup[0][0] == Approx(-0.15));
        CHECK(chosen.setup[0][1] == Approx(0.10));
        CHECK(chosen.setup[1][0] == Approx(0.35));
        CHECK(chosen.hold[0][0] == Approx(0.25));
        CHECK(chosen.hold[0][1] == Approx(0.45));
        CHECK(chosen.hold[1][1] == Approx(0.50));
    }
    CHECK_THROWS(strictest({}));
}

// ----------------------------------------------------------------------
// Constraint searches
// ----------------------------------------------------------------------

TEST_CASE("a search's bounds are read only when both ends held and it narrowed")
{
    const std::map<std::string, std::size_t> expect = {{"ready", 1}, {"early", 1},       {"late", 1},
                                                       {"setup", 1}, {"hold", 1},        {"setupspread", 1},
                                                       {"holdspread", 1}};
    auto output = [](const std::string& ready, const std::string& early, const std::string& late,
                     const std::string& setup, const std::string& setupSpread, const std::string& holdSpread) {
        return "cilt ready " + ready + "\ncilt early " + early + "\ncilt late " + late + "\ncilt setup " + setup +
               "\ncilt hold 2.59603E-10\ncilt setupspread " + setupSpread + "\ncilt holdspread " + holdSpread +
               "\n";
    };
    auto read = [&](const std::string& text, const std::string& folder, double& setup, double& hold) {
        readSearch(readRunOutput(text, expect, folder), 0, folder, setup, hold);
    };
    double setup = 0, hold = 0;
    read(output("1", "1", "1", "-1.87988E-10", "2E-12", "2.59E-12"), "search", setup, hold);
    CHECK(setup == Approx(-0.187988 + 0.0187988));
    CHECK(hold == Approx(0.259603 + 0.02));

    // the guard: a tenth of the boundary, at most 20 ps, always outwards
    CHECK(guarded(0.5) == Approx(0.52));
    CHECK(guarded(-0.5) == Approx(-0.48));
    CHECK(guarded(0.1) == Approx(0.11));
    CHECK(guarded(-0.1) == Approx(-0.09));
    CHECK(guarded(0.0) == Approx(0.0));

    // the width: 1 % of the boundary's lag, never below 2 ps
    CHECK(checkWidth(1e-9) == Approx(10e-12));
    CHECK(checkWidth(-1e-9) == Approx(10e-12));
    CHECK(checkWidth(100e-12) == Approx(2e-12));

    // just past each width: 2 ps at a small setup, 1 % of a large one, 1 % of the hold
    CHECK_THROWS_WITH(read(output("1", "1", "1", "-1.87988E-10", "2.01E-12", "2E-12"), "search7", setup, hold),
                      ContainsSubstring("search7 (grid point 0): the search did not narrow"));
    read(output("1", "1", "1", "1E-9", "9.9E-12", "2E-12"), "s", setup, hold);
    CHECK(setup == Approx(1.02));
    CHECK_THROWS_WITH(read(output("1", "1", "1", "1E-9", "1.01E-11", "2E-12"), "s", setup, hold),
                      ContainsSubstring("did not narrow"));
    CHECK_THROWS_WITH(read(output("1", "1", "1", "1E-9", "2E-12", "2.61E-12"), "s", setup, hold),
                      ContainsSubstring("did not narrow"));

    // each failed end or state
    CHECK_THROWS_WITH(read(output("0", "1", "1", "1E-10", "1E-12", "1E-12"), "s", setup, hold),
                      ContainsSubstring("not in the planned state"));
    CHECK_THROWS_WITH(read(output("1", "0", "1", "1E-10", "1E-12", "1E-12"), "s", setup, hold),
                      ContainsSubstring("moved first"));
    CHECK_THROWS_WITH(read(output("1", "1", "0", "1E-10", "1E-12", "1E-12"), "s", setup, hold),
                      ContainsSubstring("moved last"));

    // a missing or garbled figure stops the reading
    std::string missing = output("1", "1", "1", "1E-10", "1E-12", "1E-12");
    missing.erase(missing.find("cilt hold"), missing.find("cilt setupspread") - missing.find("cilt hold"));
    CHECK_THROWS_WITH(readRunOutput(missing, expect, "s"), ContainsSubstring("hold reported 0 times"));
    CHECK_THROWS_WITH(readRunOutput(output("1", "1", "1", "1E-10", "2e-12ps", "1E-12"), expect, "s"),
                      ContainsSubstring("not a finite"));
}

TEST_CASE("one run's searches are read point by point, and a point it lacks is refused")
{
    const std::map<std::string, std::size_t> expect = {{"ready", 2}, {"early", 2},       {"late", 2},
                                                       {"setup", 2}, {"hold", 2},        {"setupspread", 2},
                                                       {"holdspread", 2}};
    const std::string text = "cilt ready 1\ncilt early 1\ncilt late 1\ncilt setup 1E-10\ncilt hold -5E-11\n"
                             "cilt setupspread 1E-12\ncilt holdspread 1E-12\ncilt ready 1\ncilt early 1\n"
                             "cilt late 0\ncilt setup 3E-10\ncilt hold 2E-10\ncilt setupspread 1E-12\n"
                             "cilt holdspread 1E-12\n";
    const RunResult result = readRunOutput(text, expect, "check0_rise0");
    double setup = 0, hold = 0;
    readSearch(result, 0, "check0_rise0", setup, hold);
    CHECK(setup == Approx(0.11));
    CHECK(hold == Approx(-0.045));

    // the second point's late end failed, and there is no third
    CHECK_THROWS_WITH(readSearch(result, 1, "check0_rise0", setup, hold),
                      ContainsSubstring("check0_rise0 (grid point 1): the constrained input, moved last"));
    CHECK_THROWS_WITH(readSearch(result, 2, "check0_rise0", setup, hold), ContainsSubstring("no figure ready"));
}

// ----------------------------------------------------------------------
// Saved states
// ----------------------------------------------------------------------

TEST_CASE("a state's nodes are the outputs and every net inside the cell")
{
    const CellPlan& c2 = findPlan("C2");
    const std::string netlist = "* C2\n.subckt C2 A B Y VDD VSS\nX0 n A VSS VSS sg13_hv_nmos w=0.6u l=0.45u\n"
                                "X1 sn B n VSS sg13_hv_nmos\n+ w=0.6u l=0.45u\nC0 sn VSS 1f\nC1 Y 0 2f\n.ends\n";
    CHECK(cellNodes(netlist, c2, "c2.spice") == std::vector<std::string>{"y", "xdut.n", "xdut.sn"});

    // another cell's subcircuit, a missing port, an unknown element, a cell without inner nets
    CHECK_THROWS_WITH(cellNodes(netlist, findPlan("XOR2"), "c2.spice"), ContainsSubstring("no subcircuit XOR2"));
    std::string noPort = netlist;
    noPort.replace(noPort.find(" VSS\n"), 5, "\n");
    CHECK_THROWS_WITH(cellNodes(noPort, c2, "c2.spice"), ContainsSubstring("has no port VSS"));
    std::string unknown = netlist;
    unknown.insert(unknown.find(".ends"), "L1 n sn 1n\n");
    CHECK_THROWS_WITH(cellNodes(unknown, c2, "c2.spice"), ContainsSubstring("unexpected element 'L1'"));
    CHECK_THROWS_WITH(cellNodes(".subckt C2 A B Y VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos\n.ends\n", c2, "c2.spice"),
                      ContainsSubstring("no internal net"));
    CHECK_THROWS_WITH(cellNodes(netlist + netlist, c2, "c2.spice"), ContainsSubstring("defined twice"));
}

TEST_CASE("a saved state becomes .ic lines only when whole and on its route's levels")
{
    const CellPlan& c2 = findPlan("C2");
    const Corner& typ = findCorner("typ");
    StateRequest request;
    request.key.route = {{{"A", 1}, {"B", 1}}, {{"A", 0}, {"B", 1}}};  // Y held high
    request.nodes = {"y", "xdut.n", "xdut.sn"};
    request.run.folder = "build/char/C2/typ/state3";
    request.run.expect = {{"y", 1}, {"xdut.n", 1}, {"xdut.sn", 1}};
    auto result = [&](const std::string& y, const std::string& n) {
        return readRunOutput("cilt y " + y + "\ncilt xdut.n " + n + "\ncilt xdut.sn 0.25\n", request.run.expect,
                             request.run.folder);
    };

    const std::string lines = restoreLines(c2, typ, request, result("3.29", "-0.4"));
    CHECK(lines == ".ic v(y)=3.29\n.ic v(xdut.n)=-0.4\n.ic v(xdut.sn)=0.25\n");

    // just past each bound: a node far outside the supply, an output on the wrong side
    CHECK_THROWS_WITH(restoreLines(c2, typ, request, result("3.29", "-0.67")),
                      ContainsSubstring("state3: the saved state puts node xdut.n at"));
    CHECK_THROWS_WITH(restoreLines(c2, typ, request, result("3.29", "3.97")), ContainsSubstring("far outside"));
    CHECK_NOTHROW(restoreLines(c2, typ, request, result("1.66", "0")));
    CHECK_THROWS_WITH(restoreLines(c2, typ, request, result("1.64", "0")),
                      ContainsSubstring("has Y at 1.64"));

    // a missing or garbled node stops the run
    CHECK_THROWS_WITH(readRunOutput("cilt y 3.29\ncilt xdut.sn 0.25\n", request.run.expect, request.run.folder),
                      ContainsSubstring("xdut.n reported 0 times"));
    CHECK_THROWS_WITH(result("3.29", "0.1V"), ContainsSubstring("not a finite number"));
    RunResult partial = result("3.29", "0");
    partial.values.erase("xdut.sn");
    CHECK_THROWS_WITH(restoreLines(c2, typ, request, partial), ContainsSubstring("no single value for node xdut.sn"));
}

TEST_CASE("every deck starts from its route's saved state, and a missing state stops the planning")
{
    const CellPlan& c2 = findPlan("C2");
    const Corner& typ = findCorner("typ");
    CharacteriseSetup setup{"C2.spice", "build/char", "models.lib"};
    const std::vector<std::string> nodes = {"y", "xdut.n", "xdut.sn"};
    std::vector<StateRequest> states = planStates(c2, typ, setup, nodes);
    REQUIRE(!states.empty());

    // one state a route, none twice
    std::set<StateKey> keys;
    for (const StateRequest& state : states) keys.insert(state.key);
    CHECK(keys.size() == states.size());

    StateBank bank;
    for (const StateRequest& state : states) bank[state.key] = ".ic v(y)=0 * " + state.run.folder + "\n";
    std::vector<RunRequest> runs = planRuns(c2, typ, setup, bank);
    for (const RunRequest& run : runs) {
        INFO(run.folder);
        CHECK(run.deck.find(".ic v(y)=0 * build/char/C2/typ/state") != std::string::npos);
    }

    // the usual runs let the truncation error set the step, a reference run takes a fixed one
    const RunRequest& delayRun = runs.at(0);
    CHECK(delayRun.deck.find(".options trtol=0.3") != std::string::npos);
    CHECK(delayRun.deck.find("0 500p\n") != std::string::npos);
    setup.fixedStep = 2e-12;
    const std::string reference = planRuns(c2, typ, setup, bank).at(0).deck;
    CHECK(reference.find("trtol") == std::string::npos);
    CHECK(reference.find(" 0 2e-12\n") != std::string::npos);
    CHECK(reference.find("500p") == std::string::npos);

    bank.erase(bank.begin());
    CHECK_THROWS_WITH(planRuns(c2, typ, setup, bank), ContainsSubstring("no saved state for its route"));
}

// ----------------------------------------------------------------------
// Arcs from the next-state function
// ----------------------------------------------------------------------

TEST_CASE("arcs, side states and states follow from each cell's function")
{
    auto count = [](const CellPlan& plan, const std::string& related, const std::string& output) {
        int groups = 0;
        for (const TimingGroup& group : plan.groups) groups += group.related == related && group.output == output;
        return groups;
    };

    const CellPlan& inverter = findPlan("INV_X1");
    REQUIRE(inverter.groups.size() == 1);
    CHECK(inverter.groups[0].sense == "negative_unate");
    CHECK(inverter.groups[0].when.empty());
    CHECK(inverter.groups[0].rise.size() == 1);
    CHECK(inverter.groups[0].fall.size() == 1);
    CHECK_FALSE(inverter.pinRuns.at("A").quiet);

    const CellPlan& xor2 = findPlan("XOR2");
    CHECK(xor2.groups.size() == 4);
    CHECK(xor2.leakage.size() == 4);

    // C2: each input drives Y up while the other is high, down while it is low
    const CellPlan& c2 = findPlan("C2");
    REQUIRE(c2.groups.size() == 4);
    for (const TimingGroup& group : c2.groups) {
        CHECK(group.sense == "positive_unate");
        CHECK(group.rise.size() + group.fall.size() == 1);
        CHECK((group.rise.empty() ? group.when.front() == '!' : group.when.front() != '!'));
    }
    CHECK(c2.leakage.size() == 6);
    CHECK(c2.pinRuns.at("A").quiet);

    // LEDRLAT: twelve groups an output, each one edge. The data arcs reach
    // their inputs with either level of the other output, and one run
    // stands for both.
    const CellPlan& latch = findPlan("LEDRLAT");
    CHECK(latch.groups.size() == 24);
    CHECK(count(latch, "D1", "Q1") == 4);
    CHECK(count(latch, "D0", "Q1") == 4);
    CHECK(count(latch, "S", "Q0") == 4);
    for (const TimingGroup& group : latch.groups) {
        CHECK(group.rise.empty() != group.fall.empty());
        CHECK(group.rise.size() + group.fall.size() == 1);
    }
    CHECK(latch.pinRuns.at("S").quiet);
}

TEST_CASE("LEDRXOR moves one output when the second pair arrives, and never on the first")
{
    const CellPlan& strict = findPlan("LEDRXOR");
    CHECK(strict.groups.size() == 64);
    CHECK(strict.checks.empty());
    CHECK(strict.leakage.size() == 40);
    for (const TimingGroup& group : strict.groups) {
        CHECK(group.rise.size() + group.fall.size() == 1);
        CHECK(std::count(group.when.begin(), group.when.end(), '&') == 2);
    }

    // from every state of equal phases, one move of either pair holds Z
    for (unsigned in = 0; in < 16; ++in) {
        unsigned a1 = in & 1u, a0 = (in >> 1) & 1u, b1 = (in >> 2) & 1u, b0 = (in >> 3) & 1u;
        if (a1 ^ a0 ^ b1 ^ b0) continue;
        unsigned z = strict.next(in, 0);
        CHECK(z == ((a1 ^ b1) | ((a0 ^ b1) << 1)));
        for (unsigned wire = 0; wire < 4; ++wire) CHECK(strict.next(in ^ (1u << wire), z) == z);
    }
}

TEST_CASE("LEDRLATR's arcs leave out the pins that play no part, and RN is constrained against S and D")
{
    const CellPlan& latch = findPlan("LEDRLATR");
    auto has = [](const std::string& when, const std::string& pin) {
        std::istringstream terms(when);
        std::string word;
        while (terms >> word)
            if (word == pin || word == "!" + pin) return true;
        return false;
    };

    // data arcs as LEDRLAT's with RN high, the token pins only while RN is low
    int data = 0, token = 0, reset = 0;
    for (const TimingGroup& group : latch.groups) {
        CHECK(group.rise.size() + group.fall.size() >= 1);
        if (group.related == "T1" || group.related == "T0") {
            ++token;
            CHECK(group.when == "!RN");
            CHECK(group.sense == "positive_unate");
        } else if (group.related == "RN") {
            ++reset;
            CHECK_FALSE(has(group.when, group.output == "Q1" ? "T0" : "T1"));
            CHECK(has(group.when, group.output == "Q1" ? "T1" : "T0"));

            // RN falling forces the token, so its arcs name the token pin alone
            if (!group.fall.empty() && group.sense == "positive_unate") CHECK(group.when.find('&') == std::string::npos);
        } else {
            ++data;
            CHECK(has(group.when, "RN"));
            CHECK_FALSE(has(group.when, "T1"));
            CHECK_FALSE(has(group.when, "T0"));
        }
    }
    CHECK(data == 24);
    CHECK(token == 2);
    CHECK(reset == 12);

    // every check is RN's, against an edge of S, D1 or D0 after its release
    REQUIRE(latch.checks.size() == 24);
    std::map<std::pair<std::string, bool>, std::vector<const CheckGroup*>> byEdge;
    for (const CheckGroup& check : latch.checks) {
        CHECK(check.constrained == "RN");
        CHECK(check.asynchronous);
        CHECK(check.fall.empty());
        CHECK_FALSE(check.rise.empty());
        byEdge[{check.related, check.relatedRises}].push_back(&check);
    }
    CHECK(byEdge.size() == 6);

    // S rising: the terms hold exactly where the latch passes before the edge
    // and D differs from the token, six states in all, each in one term
    const std::vector<std::string> others = {"D1", "D0", "T1", "T0"};
    int covered = 0;
    for (unsigned levels = 0; levels < 16; ++levels) {
        unsigned d1 = levels & 1u, d0 = (levels >> 1) & 1u, t1 = (levels >> 2) & 1u, t0 = (levels >> 3) & 1u;
        bool apart = (d1 ^ d0) && (d1 != t1 || d0 != t0);
        int terms = 0;
        for (const CheckGroup* check : byEdge[{"S", true}]) {
            bool holds = true;
            std::istringstream words(check->when);
            std::string word;
            while (words >> word) {
                if (word == "&") continue;
                bool low = word[0] == '!';
                std::string pin = low ? word.substr(1) : word;
                auto at = std::find(others.begin(), others.end(), pin) - others.begin();
                REQUIRE(at < 4);
                holds = holds && (((levels >> at) & 1u) != static_cast<unsigned>(low));
            }
            terms += holds;
        }
        CHECK(terms == (apart ? 1 : 0));
        covered += apart;
    }
    CHECK(covered == 6);
}

TEST_CASE("LEDRENC's function gives P arcs on both edges, release arcs and its constraints")
{
    const CellPlan& encoder = findPlan("LEDRENC");
    auto group = [&](const std::string& related, const std::string& output, const std::string& when) {
        for (const TimingGroup& found : encoder.groups)
            if (found.related == related && found.output == output && found.when == when) return found;
        FAIL("no group " << related << " to " << output << " when " << when);
        return TimingGroup{};
    };

    // P loads on either edge: Z1 follows D, Z0 flips where D equals Z1
    TimingGroup dataHigh = group("P", "Z1", "D & RN");
    CHECK(dataHigh.sense == "non_unate");
    CHECK(dataHigh.rise.size() == 2);
    CHECK(dataHigh.fall.empty());
    CHECK(group("P", "Z1", "!D & RN").fall.size() == 2);
    CHECK(group("P", "Z0", "!D & RN").sense == "positive_unate");
    CHECK(group("P", "Z0", "D & RN").sense == "negative_unate");

    // the release takes the bit offered during reset
    TimingGroup releaseLow = group("RN", "Z0", "!D & !P");
    CHECK(releaseLow.sense == "negative_unate");
    REQUIRE(releaseLow.fall.size() == 1);
    CHECK(releaseLow.fall[0].to == 1);
    TimingGroup releaseHigh = group("RN", "Z1", "D & !P");
    REQUIRE(releaseHigh.rise.size() == 1);
    CHECK(releaseHigh.rise[0].to == 1);
    CHECK(group("RN", "Z1", "D & P").rise.empty());
    CHECK(encoder.groups.size() == 12);

    // D against both edges of P, D against the release, the release against P rising
    REQUIRE(encoder.checks.size() == 4);
    int dataChecks = 0;
    for (const CheckGroup& check : encoder.checks) {
        if (check.constrained == "D" && check.related == "P") {
            ++dataChecks;
            CHECK(check.when == "RN");
            CHECK_FALSE(check.asynchronous);
            CHECK(check.rise.size() == 2);
            CHECK(check.fall.size() == 2);
            for (const OrderEvent& event : check.rise) {
                CHECK(event.firstFlips == 1);
                CHECK(event.secondFlips == 1);
                CHECK(event.first != event.second);
            }
        } else if (check.constrained == "D") {
            CHECK(check.related == "RN");
            CHECK(check.relatedRises);
            CHECK(check.when == "!P");
            CHECK(check.rise.size() == 1);
            CHECK(check.fall.size() == 1);
        } else {
            CHECK(check.constrained == "RN");
            CHECK(check.related == "P");
            CHECK(check.relatedRises);
            CHECK(check.asynchronous);
            CHECK(check.when.empty());
            CHECK(check.fall.empty());
            REQUIRE(check.rise.size() == 2);

            // D low: the same end code in both orders, two tokens against none
            const OrderEvent& low = check.rise[0].setup.back().at("D") ? check.rise[1] : check.rise[0];
            CHECK(low.first == low.second);
            CHECK(low.firstFlips == 2);
            CHECK(low.secondFlips == 0);
        }
    }
    CHECK(dataChecks == 2);
    CHECK_THAT(encoder.extra, ContainsSubstring("L H H : H H : L H"));
    CHECK_THAT(encoder.extra, ContainsSubstring("H H L : - - : L H"));
}

TEST_CASE("a constraint without a reference, or a start without a level, is refused")
{
    // Y loads A on B's edges, like LEDRENC without a reset
    CellPlan loader;
    loader.name = "LOAD";
    loader.inputs = {"A", "B"};
    loader.outputs = {"Y", "K"};
    loader.next = [](unsigned in, unsigned out) {
        unsigned a = in & 1u, b = (in >> 1) & 1u, phase = ((out >> 1) ^ out) & 1u;
        return b != phase ? a | ((a ^ b) << 1) : out;
    };
    loader.starts = {{{"A", 0}, {"B", 0}}};
    CHECK_THROWS_WITH(deriveArcs(loader), ContainsSubstring("no input vector sets a known state"));

    CellPlan reset = findPlan("LEDRENC");
    reset.references = {"RN"};
    CHECK_THROWS_WITH(deriveArcs(reset), ContainsSubstring("the order of D and P matters, and neither is a reference"));
    reset.references = {"Q", "P", "RN"};
    CHECK_THROWS_WITH(deriveArcs(reset), ContainsSubstring("reference Q is no input"));
    reset.references = {"P", "RN"};
    reset.starts = {{{"D", 0}, {"RN", 0}}};
    CHECK_THROWS_WITH(deriveArcs(reset), ContainsSubstring("no level for P"));
}

TEST_CASE("inputs outside the constrained list get no check, and no reference is asked of them")
{
    CellPlan latch = findPlan("LEDRLATR");
    latch.constrained.clear();
    CHECK_THROWS_WITH(deriveArcs(latch), ContainsSubstring("neither is a reference"));
    latch.constrained = {"S"};
    deriveArcs(latch);
    CHECK(latch.checks.empty());
    latch.constrained = {"RN"};
    latch.references = {"S"};
    deriveArcs(latch);
    CHECK(latch.checks.size() == 8);
}

TEST_CASE("a function that no vector settles, or that moves an output both ways, is refused")
{
    CellPlan holding;
    holding.name = "HOLD";
    holding.inputs = {"A"};
    holding.outputs = {"Y"};
    holding.next = [](unsigned, unsigned out) { return out; };
    CHECK_THROWS_WITH(deriveArcs(holding), ContainsSubstring("no input vector sets a known state"));

    // Y toggles on every move of A while B is high
    CellPlan toggling = holding;
    toggling.name = "TOGGLE";
    toggling.inputs = {"A", "B"};
    toggling.next = [](unsigned in, unsigned out) { return in & 2u ? (out ^ (in & 1u)) & 1u : 0u; };
    CHECK_THROWS_WITH(deriveArcs(toggling), ContainsSubstring("both ways"));
}

// ----------------------------------------------------------------------
// Liberty text
// ----------------------------------------------------------------------

TEST_CASE("a written library reads back cell by cell and is updated in place")
{
    const Corner& typ = findCorner("typ");
    const CellPlan& plan = findPlan("INV_X1");
    std::string group = cellGroup(plan, inverterResult());
    std::string text = composeLibrary(typ, {{"INV_X1", group}}, {});
    CHECK_THAT(text, ContainsSubstring("library (cilt_typ)"));
    CHECK_THAT(text, ContainsSubstring("slew_lower_threshold_pct_rise : 20;"));

    LibraryText library = readLibrary(text, "typ.lib");
    CHECK(library.name == "cilt_typ");
    REQUIRE(library.cells.count("INV_X1") == 1);
    CHECK(library.cells.at("INV_X1") == group);

    // the other cells of an existing library stay as they were
    LibraryText existing = library;
    existing.cells["XOR2"] = "  cell (XOR2) {\n    area : 1;\n  }\n";
    std::string updated = composeLibrary(typ, {{"INV_X1", group}}, existing);
    CHECK_THAT(updated, ContainsSubstring("  cell (XOR2) {\n    area : 1;\n  }\n"));
    CHECK(readLibrary(updated, "updated").cells.size() == 2);
}

TEST_CASE("text that is no library is refused")
{
    CHECK_THROWS_WITH(readLibrary("cell (A) { }\n", "x.lib"), ContainsSubstring("not library"));
    CHECK_THROWS_WITH(readLibrary("library (x) { cell (A) { }\n", "x.lib"), ContainsSubstring("do not balance"));
    CHECK_THROWS_WITH(readLibrary("library (x) { } }\n", "x.lib"), ContainsSubstring("closing brace"));
    CHECK_THROWS_WITH(readLibrary("library (x) { cell (A) { } cell (A) { } }\n", "x.lib"),
                      ContainsSubstring("appears twice"));
    CHECK_THROWS_WITH(readLibrary("library (x) { /* open\n", "x.lib"), ContainsSubstring("comment"));
    CHECK_THROWS_WITH(readLibrary("", "x.lib"), ContainsSubstring("no library"));
    CHECK_THROWS_WITH(composeLibrary(findCorner("typ"), {}, readLibrary("library (cilt_slow) { }", "s")),
                      ContainsSubstring("not the library of corner typ"));
    CHECK_THROWS_WITH(findCorner("nokit"), ContainsSubstring("unknown corner"));
}

TEST_CASE("corners are known, given once and at least one")
{
    auto chosen = findCorners("typ,slow");
    REQUIRE(chosen.size() == 2);
    CHECK(chosen[0]->name == "typ");
    CHECK(chosen[1]->name == "slow");
    CHECK_THROWS_WITH(findCorners("typ,nokit"), ContainsSubstring("unknown corner 'nokit'"));
    CHECK_THROWS_WITH(findCorners("slow,typ,slow"), ContainsSubstring("corner slow given twice"));
    CHECK_THROWS_WITH(findCorners(""), ContainsSubstring("no corner given"));
}

// ----------------------------------------------------------------------
// Specify
// ----------------------------------------------------------------------

TEST_CASE("specify delays are the Liberty tables' values at the stated point, rise before fall")
{
    const CellPlan& plan = findPlan("INV_X1");
    std::string group = cellGroup(plan, inverterResult());
    std::string model = "module INV_X1 (A, Y);\n    not (Y, A);\nendmodule\n";
    std::string written = withSpecify(model, group, "cilt_typ.lib", "INV_X1.v");
    CHECK_THAT(written, ContainsSubstring("(A -=> Y) = (0.1627, 0.1420);"));

    // writing again replaces the block
    std::string again = withSpecify(written, group, "cilt_typ.lib", "INV_X1.v");
    CHECK(again == written);
    CHECK_THROWS_WITH(withSpecify("module X; endmodule\nendmodule\n", group, "cilt_typ.lib", "X.v"),
                      ContainsSubstring("exactly one endmodule"));
}

TEST_CASE("LEDRENC's Liberty holds its constraints, and specify reads only its delays")
{
    const CellPlan& plan = findPlan("LEDRENC");
    CellResult result;
    result.cell = plan.name;
    result.corner = "typ";
    result.area = 40;
    for (const std::string& pin : plan.inputs) result.riseCapacitance[pin] = result.fallCapacitance[pin] = 0.003;
    result.leakage.assign(plan.leakage.size(), 0.001);
    for (const TimingGroup& group : plan.groups) {
        GroupResult tables;
        if (!group.rise.empty()) tables.rise = flat(0.30, 0.20, 0.05);
        if (!group.fall.empty()) tables.fall = flat(0.25, 0.15, 0.04);
        result.groups.push_back(tables);
    }
    for (const CheckGroup& check : plan.checks) {
        CheckTables tables;
        tables.present = true;
        tables.setup = tables.hold = Table(2, std::vector<double>(2, 0.1));
        tables.setup[1][0] = -0.1875;
        CheckResult found;
        if (!check.rise.empty()) found.rise = tables;
        if (!check.fall.empty()) found.fall = tables;
        result.checks.push_back(found);
    }
    std::string group = cellGroup(plan, result);
    CHECK_THAT(group, ContainsSubstring("timing_type : setup_rising;\n        when : \"RN\";"));
    CHECK_THAT(group, ContainsSubstring("timing_type : hold_falling;"));
    CHECK_THAT(group, ContainsSubstring("timing_type : recovery_rising;"));
    CHECK_THAT(group, ContainsSubstring("timing_type : removal_rising;"));
    CHECK_THAT(group, ContainsSubstring("related_pin : \"RN\";\n        timing_type : setup_rising;\n        when : \"!P\";"));
    CHECK_THAT(group, ContainsSubstring("\"-0.1875, 0.1\""));
    CHECK_THAT(group, ContainsSubstring("rise_constraint (constraint_2x2)"));
    CHECK_THAT(group, ContainsSubstring("timing_sense : non_unate;"));
    CHECK_THAT(libraryHeader(findCorner("typ")), ContainsSubstring("variable_1 : related_pin_transition;"));

    std::string model = "module LEDRENC (D, P, RN, Z1, Z0);\nendmodule\n";
    std::string written = withSpecify(model, group, "cilt_typ.lib", "LEDRENC.v");
    CHECK_THAT(written, ContainsSubstring("if (D == 1'b1 && RN == 1'b1) (P => Z1) = (0.3000);"));
    CHECK_THAT(written, ContainsSubstring("if (D == 1'b0 && P == 1'b0) (RN -=> Z0) = (0.3000, 0.2500);"));
    CHECK(readTimings(group, 2, 2, "LEDRENC").size() == plan.groups.size());
}

TEST_CASE("a timing group that cannot be read back is refused")
{
    std::string group = cellGroup(findPlan("INV_X1"), inverterResult());
    std::vector<TimingValues> timings = readTimings(group, 2, 2, "INV_X1");
    REQUIRE(timings.size() == 1);
    CHECK(timings[0].related == "A");
    CHECK(timings[0].rise == Approx(0.1627));
    CHECK(timings[0].fall == Approx(0.1420));

    std::string shortRow = group;
    shortRow.replace(shortRow.find("\"0.15, "), 7, "\"");
    CHECK_THROWS_WITH(readTimings(shortRow, 2, 2, "INV_X1"), ContainsSubstring("has 4 values"));
    std::string unrelated = group;
    unrelated.replace(unrelated.find("related_pin : \"A\""), 19, "related_pin : \"\"");
    CHECK_THROWS_WITH(readTimings(unrelated, 2, 2, "INV_X1"), ContainsSubstring("no related pin"));
}
