// ======================================================================
// test_pipe.cpp
// Pipeline benches, run output and the cycle table
// ======================================================================
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include <fmt/core.h>

#include "geometry/error.hpp"
#include "pipe/pipe.hpp"

using namespace cilt;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

namespace {

std::string sourceFile(const std::string& path)
{
    std::ifstream in(std::string(CILT_SOURCE_DIR) + "/" + path, std::ios::binary);
    if (!in) throw Error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// a run's output with every figure once, predicted 1.4168 ns against 1.5922 ns
std::map<std::string, std::string> goodFigures()
{
    std::map<std::string, std::string> figures;
    for (const std::string& name : pipeFigures()) figures[name] = "0.5";
    figures["t_f_ns"] = "0.5663";
    figures["t_c_ns"] = "0.584839";
    figures["t_d_ns"] = "0.265654";
    figures["predicted_ns"] = "1.4168";
    figures["cycle_ns"] = "1.5922";
    figures["d_to_s_ns"] = "0.139313";
    figures["error_pct"] = "-11.0162";
    figures["abs_error_pct"] = "11.0162";
    return figures;
}

std::string output(const std::map<std::string, std::string>& figures, const std::string& more = "")
{
    std::string text = "Circuit: * pipe4\nhit                 =  2.445904e-08\n" + more;
    for (const auto& [name, value] : figures) text += name + " = " + value + "\ncilt " + name + " " + value + "\n";
    return text;
}


// A stand-in for ngspice that prints a canned output, in a fresh folder
// whose extracted cells are empty files.
struct FakeRuns {
    fs::path base;

    explicit FakeRuns(const std::string& name) : base(fs::absolute("build/test_runs/" + name))
    {
        fs::remove_all(base);
        fs::create_directories(base / "cells");
        for (const std::string& cell : pipeCells()) std::ofstream(base / "cells" / (cell + ".spice")) << "*\n";
    }

    SimulatorSetup simulator(const std::string& text) const
    {
        std::ofstream(base / "output.txt") << text;
        std::ofstream(base / "fake.sh") << "cat '" << (base / "output.txt").string() << "'\n";
        SimulatorSetup simulator;
        simulator.program = "sh '" + (base / "fake.sh").string() + "'";
        return simulator;
    }

    PipeSetup setup() const { return {"/kit/cornerMOShv.lib", (base / "cells").string(), (base / "runs").string()}; }
};
}  // namespace

// ----------------------------------------------------------------------
// Error
// ----------------------------------------------------------------------

TEST_CASE("the error is signed by which of prediction and measurement is larger")
{
    CHECK(errorPercent(1.4168, 1.5922) == Approx(-11.016).margin(0.001));
    CHECK(errorPercent(1.5922, 1.4168) == Approx(12.380).margin(0.001));
    CHECK(errorPercent(1.1, 1.0) == Approx(10.0));
    CHECK(errorPercent(0.9, 1.0) == Approx(-10.0));
    CHECK(errorPercent(2.0, 2.0) == 0.0);
}

TEST_CASE("a measured cycle not above zero is refused")
{
    CHECK_THROWS_WITH(errorPercent(1.4, 0), ContainsSubstring("above zero"));
    CHECK_THROWS_WITH(errorPercent(1.4, -1.5), ContainsSubstring("above zero"));
    CHECK_THROWS_WITH(errorPercent(1.4, std::nan("")), ContainsSubstring("above zero"));
    CHECK_THROWS_WITH(errorPercent(std::nan(""), 1.5), ContainsSubstring("no number"));
    CHECK(errorPercent(1.4, 1e-9) > 0);
}

// ----------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------

TEST_CASE("the 4- and 8-stage benches are the committed decks")
{
    CHECK(pipeBench(4, "ptdr1") == sourceFile("benches/pipe4.sp"));
    CHECK(pipeBench(8, "ptdr1") == sourceFile("benches/pipe8.sp"));
}

TEST_CASE("a 6-stage bench measures stage 3 and stops at 56 ns")
{
    const std::string deck = pipeBench(6, "ptdr1");
    CHECK(deck.rfind("* pipe6.sp\n", 0) == 0);
    CHECK(has(deck, "* Written by cilt pipe --stages 6 --structure ptdr1 --bench FILE\n"));
    CHECK(has(deck, "xl5  q4_1  q4_0  p6  q5_1  q5_0  vdd vss LEDRLAT\nxp5  q5_1  q5_0  p5  vdd vss XOR2\n\n"
                    "* sink\nxl6  q5_1  q5_0  p6  q6_1  q6_0  vdd vss LEDRLAT\n"));
    CHECK_FALSE(has(deck, "xl7"));
    CHECK(has(deck, ".ic v(q3_1)=0 v(q3_0)=0 v(q4_1)=0 v(q4_0)=0 v(q5_1)=0 v(q5_0)=0\n"
                    ".ic v(q6_1)=0 v(q6_0)=0\n"));
    CHECK(has(deck, "meas tran hit when v(p3)=half cross=20\n"));
    CHECK(has(deck, "meas tran hit when v(p4)=half cross=$&n\n"));
    CHECK(has(deck, "meas tran hit when v(q2_1)=half cross=$&n\n"));
    CHECK(has(deck, "echo \"pipe6: stage 3 passed fewer than 20 tokens\""));
    CHECK(has(deck, "tran 10p 56n 0 40p\n"));
}

TEST_CASE("a 10-stage bench measures stage 5 and stops 2 ns later")
{
    const std::string deck = pipeBench(10, "ptdr1");
    CHECK(has(deck, "* Open 10-stage PTDR1 pipeline"));
    CHECK(has(deck, "xl9  q8_1  q8_0  p10  q9_1  q9_0  vdd vss LEDRLAT\n"));
    CHECK(has(deck, "* sink\nxl10  q9_1  q9_0  p10  q10_1  q10_0  vdd vss LEDRLAT\n"
                    "xp10  q10_1  q10_0  p10  vdd vss XOR2\n"));
    CHECK(has(deck, ".ic v(q9_1)=0 v(q9_0)=0 v(q10_1)=0 v(q10_0)=0\n"));
    CHECK(has(deck, "meas tran hit when v(p5)=half cross=8\n"));
    CHECK(has(deck, "meas tran hit when v(p6)=half cross=$&n\n"));
    CHECK(has(deck, "meas tran hit when v(q4_0)=half cross=$&n\n"));
    CHECK(has(deck, "* Token j reaches stage 5's D on stage 4's Q1"));
    CHECK(has(deck, "echo \"pipe10: token $&j reached stage 5 out of turn\""));
    CHECK(has(deck, "tran 10p 58n 0 40p\n"));
    CHECK_FALSE(has(deck, "pipe8"));
}

namespace {

// a deck's `compose NAME values ...` line as numbers
std::vector<int> composed(const std::string& deck, const std::string& name)
{
    const std::string head = "compose " + name;
    const std::size_t at = deck.find(head + " ");
    if (at == std::string::npos) throw Error("no " + head);
    std::istringstream line(deck.substr(at + head.size(), deck.find('\n', at) - at - head.size()));
    std::string word;
    line >> word;
    std::vector<int> values;
    for (int value = 0; line >> value;) values.push_back(value);
    return values;
}

}  // namespace

TEST_CASE("the fixture's figures name each kind's delays and input slews, then the means")
{
    CHECK(fixtureKinds() == std::vector<std::string>{"q1_rise", "q0_rise", "q1_fall", "q0_fall"});
    const std::vector<std::string>& names = fixtureFigures();
    REQUIRE(names.size() == 27);
    CHECK(names[0] == "t_f_q1_rise_ns");
    CHECK(names[12] == "d_slew_q1_rise_ns");
    CHECK(names[17] == "s_slew_q0_rise_ns");
    CHECK(names[23] == "q_slew_q0_fall_ns");
    CHECK(std::vector<std::string>(names.end() - 3, names.end()) ==
          std::vector<std::string>{"t_f_ns", "t_c_ns", "t_d_ns"});
    CHECK(std::vector<std::string>(pipeFigures().begin(), pipeFigures().begin() + 27) == names);
    CHECK(pipeFigures().size() == 33);
    for (auto [stages, steps] : ringPairs()) {
        const std::vector<std::string> ring = ringFigures(stages, steps);
        CHECK(std::vector<std::string>(ring.begin(), ring.begin() + 27) == names);
    }
}

TEST_CASE("every bench prints each kind's three slews, measured guarded within the fixture's windows")
{
    for (const std::string& deck : {pipeBench(4, "ptdr1"), pipeBench(8, "ptdr1"), ringBench(4, 2), ringBench(8, 3)}) {
        // 20 and 80 % of vdd, each measure guarded by hit
        CHECK(has(deck, "let lower = vecmax(v(vdd)) * 0.2\nlet upper = vecmax(v(vdd)) * 0.8\n"));
        CHECK(has(deck, "    let hit = -1\n"
                        "    meas tran hit when v($edge_node)=lower $direction=1 from=$&from to=$&to\n"
                        "    let t_lower = hit\n"
                        "    let hit = -1\n"
                        "    meas tran hit when v($edge_node)=upper $direction=1 from=$&from to=$&to\n"
                        "    let t_upper = hit\n"));
        CHECK(has(deck, "set edge_nodes = ( $input_node f3_$&r )\n"));
        CHECK(has(deck, "    set input_node = fp4\n  else\n    set input_node = f2_$&r\n"));
        CHECK(has(deck, "lacks a whole 20 to 80 % edge on $edge_node\"\n      let failed = 1\n"));

        // D slews from the D-last windows, S slews from the S-last ones
        CHECK(has(deck, "let s_slew_kind[i] = input_slew[k] * 1e9\n"));
        CHECK(has(deck, "let d_slew_kind[i] = input_slew[k + 4] * 1e9\n"));
        CHECK(has(deck, "let q_slew_kind[i] = (output_slew[k] + output_slew[k + 4]) * 0.5e9\n"));
        for (const char* figure : {"d_slew", "s_slew", "q_slew"}) {
            std::string printed = "print";
            for (std::size_t i = 0; i < fixtureKinds().size(); ++i) {
                const std::string name = std::string(figure) + "_" + fixtureKinds()[i] + "_ns";
                CHECK(has(deck, fmt::format("let {} = {}_kind[{}]\n", name, figure, i)));
                printed += " " + name;
            }
            CHECK(has(deck, printed + "\n"));
        }
    }
}

TEST_CASE("each slew is measured in the direction its edge moves")
{
    // kinds 0 and 1 rise; f3's phase after is after1 xor after0
    const std::string deck = pipeBench(4, "ptdr1");
    const std::vector<int> kind = composed(deck, "kind");
    const std::vector<int> after1 = composed(deck, "after1");
    const std::vector<int> after0 = composed(deck, "after0");
    const std::vector<int> input = composed(deck, "input_rises");
    const std::vector<int> output = composed(deck, "output_rises");
    REQUIRE(kind.size() == 8);
    REQUIRE(input.size() == 8);
    REQUIRE(output.size() == 8);
    for (std::size_t k = 0; k < 8; ++k) {
        CHECK(output[k] == (kind[k] < 2 ? 1 : 0));
        // f3 copies its D's rail; f4 copies f3's phase before
        if (k >= 4)
            CHECK(input[k] == output[k]);
        else
            CHECK(input[k] == 1 - (after1[k] ^ after0[k]));
    }
    CHECK(has(deck, "    set direction = fall\n    if rises[e]\n      set direction = rise\n    end\n"));
    CHECK(has(deck, "  let rises[0]    = input_rises[k]\n  let rises[1]    = output_rises[k]\n"));
}

TEST_CASE("a stage count that is odd or below 4, and an unknown structure, are refused")
{
    for (int stages : {3, 5, 0, -2, 2})
        CHECK_THROWS_WITH(pipeBench(stages, "ptdr1"),
                          ContainsSubstring("even stage count of at least 4") &&
                              ContainsSubstring(std::to_string(stages) + " given"));
    CHECK_THROWS_WITH(pipeBench(4, "ptdr2"), ContainsSubstring("unknown structure 'ptdr2' (structures: ptdr1)"));
    CHECK_NOTHROW(checkPipe(4, "ptdr1"));
}

// ----------------------------------------------------------------------
// Run output
// ----------------------------------------------------------------------

TEST_CASE("a run's row carries its figures and the signed error")
{
    PipeRow row = readPipeRun(output(goodFigures()), 4, "typ", "run");
    CHECK(row.corner == "typ");
    CHECK(row.forward == Approx(0.5663));
    CHECK(row.completion == Approx(0.584839));
    CHECK(row.phase == Approx(0.265654));
    CHECK(row.predicted == Approx(1.4168));
    CHECK(row.cycle == Approx(1.5922));
    CHECK(row.error == Approx(-11.016).margin(0.001));
    CHECK(row.dToS == Approx(0.139313));
}

TEST_CASE("a missing, repeated, garbled or unknown figure is refused")
{
    auto figures = goodFigures();
    figures.erase("cycle_ns");
    CHECK_THROWS_WITH(readPipeRun(output(figures), 4, "typ", "run3"),
                      ContainsSubstring("run3") && ContainsSubstring("cycle_ns reported 0 times"));
    CHECK_THROWS_WITH(readPipeRun(output(goodFigures(), "cilt t_f_ns 0.5\n"), 4, "typ", "run"),
                      ContainsSubstring("t_f_ns reported 2 times"));
    figures = goodFigures();
    figures["t_c_ns"] = "0.58x";
    CHECK_THROWS_WITH(readPipeRun(output(figures), 4, "typ", "run"), ContainsSubstring("not a finite number"));
    figures["t_c_ns"] = "nan";
    CHECK_THROWS_WITH(readPipeRun(output(figures), 4, "typ", "run"), ContainsSubstring("not a finite number"));
    CHECK_THROWS_WITH(readPipeRun(output(goodFigures(), "cilt t_x_ns 0.5\n"), 4, "typ", "run"),
                      ContainsSubstring("t_x_ns was not asked for"));
    CHECK_THROWS_WITH(readPipeRun(output(goodFigures(), "Error: measure hit failed!\n"), 4, "typ", "run"),
                      ContainsSubstring("reports a failure"));
}

TEST_CASE("a run with a slew missing or not above zero is refused")
{
    auto figures = goodFigures();
    figures.erase("s_slew_q0_fall_ns");
    CHECK_THROWS_WITH(readPipeRun(output(figures), 4, "typ", "run"),
                      ContainsSubstring("s_slew_q0_fall_ns reported 0 times"));
    for (const char* slew : {"0", "-0.1"}) {
        figures = goodFigures();
        figures["d_slew_q1_rise_ns"] = slew;
        CHECK_THROWS_WITH(readPipeRun(output(figures), 4, "typ", "run"),
                          ContainsSubstring("d_slew_q1_rise_ns must be above zero"));
    }
}

TEST_CASE("a run the deck marked failed is refused with its echoed reasons")
{
    auto figures = goodFigures();
    figures["abs_error_pct"] = "1000";
    const std::string reasons = "pipe4: stage 2 passed fewer than 20 tokens\n"
                                "pipe4: the run ended before the fixture's last window\n"
                                "pipe8: another pipeline's line\n";
    CHECK_THROWS_WITH(readPipeRun(output(figures, reasons), 4, "slow", "build/pipe/pipe4_slow"),
                      ContainsSubstring("build/pipe/pipe4_slow: the deck marked the run failed: stage 2 passed "
                                        "fewer than 20 tokens; the run ended before the fixture's last window") &&
                          !ContainsSubstring("another"));
    CHECK_THROWS_WITH(readPipeRun(output(figures), 4, "slow", "run"), ContainsSubstring("it echoed no reason"));
    figures["abs_error_pct"] = "999.999";
    figures["error_pct"] = "-11.0162";
    CHECK_NOTHROW(readPipeRun(output(figures), 4, "slow", "run"));
}

TEST_CASE("a deck's error_pct is held to its own predicted and cycle, either side")
{
    // predicted 1.5 against 1.0 is 50 %
    auto figures = goodFigures();
    figures["predicted_ns"] = "1.5";
    figures["cycle_ns"] = "1.0";
    for (const char* within : {"50.009", "49.991"}) {
        figures["error_pct"] = within;
        CHECK(readPipeRun(output(figures), 4, "typ", "run").error == Approx(50.0));
    }
    for (const char* beyond : {"50.011", "49.989"}) {
        figures["error_pct"] = beyond;
        CHECK_THROWS_WITH(readPipeRun(output(figures), 4, "typ", "run"), ContainsSubstring("error_pct"));
    }
    figures["cycle_ns"] = "0";
    CHECK_THROWS_WITH(readPipeRun(output(figures), 4, "typ", "run"), ContainsSubstring("above zero"));
}

TEST_CASE("the table has a header and a row a corner")
{
    PipeRow typ{"typ", 0.5663, 0.5848, 0.2657, 1.4168, 1.5922, -11.016, 0.1393};
    PipeRow slow{"slow", 0.8, 0.9, 0.4, 2.1, 2.0, 5.0, 0.2};
    std::istringstream lines(pipeTable({typ, slow}));
    std::string header, first, second, extra;
    std::getline(lines, header);
    std::getline(lines, first);
    std::getline(lines, second);
    CHECK_FALSE(std::getline(lines, extra));
    for (const char* column :
         {"corner", "t_f_ns", "t_c_ns", "t_d_ns", "predicted_ns", "cycle_ns", "error_pct", "d_to_s_ns"})
        CHECK(has(header, column));
    CHECK(first.rfind("typ ", 0) == 0);
    for (const char* value : {"0.566", "0.585", "0.266", "1.417", "1.592", "-11.02", "0.139"})
        CHECK(has(first, value));
    CHECK(second.rfind("slow ", 0) == 0);
    CHECK(has(second, "+5.00"));
}

TEST_CASE("a figures file holds a name and value a line, sorted by name")
{
    CHECK(figuresText({{"t_f_ns", 0.5663}, {"cycle_ns", 1.59225}, {"d_slew_q1_rise_ns", 0.000141667},
                       {"abs_error_pct", 1000}}) ==
          "abs_error_pct 1000\ncycle_ns 1.59225\nd_slew_q1_rise_ns 0.000141667\nt_f_ns 0.5663\n");
    CHECK(figuresText({}).empty());
}

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

TEST_CASE("a folder without a cell's extracted netlist is refused with how to make it")
{
    const fs::path folder = fs::absolute("build/test_runs/pipe_netlists");
    fs::remove_all(folder);
    fs::create_directories(folder);
    for (const char* cell : {"LEDRLAT", "INV_X1"}) std::ofstream(folder / (std::string(cell) + ".spice")) << "*\n";
    CHECK_THROWS_WITH(checkPipeNetlists(folder.string()),
                      ContainsSubstring("XOR2.spice") && ContainsSubstring("signoff extract signoff/cilt.toml XOR2"));
    std::ofstream(folder / "XOR2.spice") << "*\n";
    CHECK_NOTHROW(checkPipeNetlists(folder.string()));
}

TEST_CASE("a run deck holds the corner's models, the cells and every figure echoed")
{
    PipeSetup setup{"/kit/cornerMOShv.lib", "/cells", "runs"};
    const std::string deck = pipeDeck(4, "ptdr1", findCorner("slow"), setup);
    CHECK(deck.rfind("* pipe4 ptdr1 at slow\n.lib '/kit/cornerMOShv.lib' mos_ss\n.temp 125\n.param vdd = 3\n"
                     ".include '/cells/LEDRLAT.spice'\n.include '/cells/XOR2.spice'\n"
                     ".include '/cells/INV_X1.spice'\n",
                     0) == 0);
    CHECK(has(deck, pipeBench(4, "ptdr1").substr(0, 200)));
    for (const std::string& name : pipeFigures())
        CHECK(has(deck, "echo \"cilt " + name + " $&" + name + "\"\n"));
    CHECK(has(deck, "echo \"cilt abs_error_pct $&abs_error_pct\"\n.endc\n\n.end\n"));
}

TEST_CASE("a failed pipeline run names its folder and the deck's reasons")
{
    const FakeRuns runs("pipe_measure");
    const fs::path base = runs.base;
    auto fake = [&](const std::string& text) { return runs.simulator(text); };
    const PipeSetup setup = runs.setup();
    const std::vector<const Corner*> typ = {&findCorner("typ")};

    auto figures = goodFigures();
    std::vector<PipeRow> rows = measurePipe(4, "ptdr1", typ, setup, fake(output(figures)), 1);
    REQUIRE(rows.size() == 1);
    CHECK(rows[0].error == Approx(-11.016).margin(0.001));
    CHECK(fs::exists(base / "runs" / "pipe4_runs.tsv"));

    // one line a figure, sorted by name
    const fs::path written = base / "runs" / "pipe4_typ.figures";
    REQUIRE(fs::exists(written));
    std::ifstream in(written);
    std::vector<std::string> names;
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string name, value, extra;
        words >> name >> value;
        CHECK_FALSE(words >> extra);
        CHECK(value == figures.at(name));
        names.push_back(name);
    }
    CHECK(names.size() == pipeFigures().size());
    CHECK(std::is_sorted(names.begin(), names.end()));
    CHECK(std::set<std::string>(names.begin(), names.end()) ==
          std::set<std::string>(pipeFigures().begin(), pipeFigures().end()));

    figures["abs_error_pct"] = "1000";
    const std::string marked = output(figures, "pipe4: stage 2 passed fewer than 20 tokens\n");
    CHECK_THROWS_WITH(measurePipe(4, "ptdr1", typ, setup, fake(marked), 1),
                      ContainsSubstring("pipe4_typ: the deck marked the run failed: stage 2 passed fewer than 20"));
    CHECK_THROWS_WITH(
        measurePipe(4, "ptdr1", typ, setup,
                    fake("pipe4: fixture window 3 lacks an edge or ends on a wrong token\n"
                         "Error: measure  hit  when(WHEN) : out of interval\n"),
                    1),
        ContainsSubstring("pipe4_typ: output line 2 reports a failure") &&
            ContainsSubstring("the deck echoed: fixture window 3 lacks an edge"));

    // a failed run leaves no figures behind
    CHECK_FALSE(fs::exists(written));
}

// ----------------------------------------------------------------------
// Ring bound
// ----------------------------------------------------------------------

namespace {

std::string pairs(const std::vector<RailPair>& held, std::size_t first = 0, std::size_t count = 0)
{
    std::string text;
    const std::size_t last = count == 0 ? held.size() : first + count;
    for (std::size_t k = first; k < last; ++k)
        text += (k > first ? " " : "") + std::to_string(held[k][0]) + std::to_string(held[k][1]);
    return text;
}

// a ring run's output at typ, as ngspice echoes it
std::map<std::string, std::string> goodRingFigures(int stages, int steps)
{
    std::map<std::string, std::string> figures;
    for (const std::string& name : ringFigures(stages, steps)) figures[name] = "0.5";
    figures["t_f_ns"] = "0.5663";
    if (stages == 8) {
        figures["t_c_ns"] = "0.584837";
        figures["t_d_ns"] = "0.265656";
        figures["loop_ns"] = "1.41679";
        figures["tokens_ns"] = "1.51013";
        figures["bubbles_ns"] = "1.36079";
        figures["cycle_ns"] = "1.70961";
        figures["bound_ns"] = "1.51013";
        figures["ratio"] = "1.13209";
        figures["largest"] = "2";
        return figures;
    }
    figures["t_c_ns"] = "0.584839";
    figures["t_d_ns"] = "0.265655";
    figures["cycle_a_ns"] = "1.76108";
    figures["cycle_b_ns"] = "1.83005";
    figures["ratio_a"] = "1.03533";
    figures["ratio_b"] = "1.07587";
    figures["loop_ns"] = "1.41679";
    figures["tokens_ns"] = "1.1326";
    figures["bubbles_ns"] = "1.70099";
    figures["cycle_ns"] = "1.79556";
    figures["bound_ns"] = "1.70099";
    figures["ratio"] = "1.0556";
    figures["largest"] = "3";
    return figures;
}

}  // namespace

TEST_CASE("a ring's bound is its largest term, tokens or bubbles either way round")
{
    // 8 stages, 3 steps: tokens 8 x 0.6 / 3 = 1.6 against bubbles 8 x 0.75 / 5 = 1.2
    RingBound bound = ringBound(8, 3, 0.6, 0.5, 0.25);
    CHECK(bound.loop == Approx(1.35));
    CHECK(bound.tokens == Approx(1.6));
    CHECK(bound.bubbles == Approx(1.2));
    CHECK(bound.bound == Approx(1.6));
    CHECK(bound.largest == "tokens");

    // tokens 0.8 against bubbles 1.2
    bound = ringBound(8, 3, 0.3, 0.5, 0.25);
    CHECK(bound.tokens == Approx(0.8));
    CHECK(bound.bubbles == Approx(1.2));
    CHECK(bound.bound == Approx(1.2));
    CHECK(bound.largest == "bubbles");

    // 4 stages, 2 steps: bubbles 1.5 against tokens 1.0, then 1.0 against 1.5
    bound = ringBound(4, 2, 0.5, 0.5, 0.25);
    CHECK(bound.largest == "bubbles");
    CHECK(bound.bound == Approx(1.5));
    bound = ringBound(4, 2, 0.75, 0.25, 0.25);
    CHECK(bound.largest == "tokens");
    CHECK(bound.bound == Approx(1.5));
}

TEST_CASE("a ring's loop term is largest only where all three terms meet")
{
    // The loop is the mean of the other two weighed K/N and (N-K)/N, so it
    // is never above both; at t_f/K = (t_c+t_d)/(N-K) all three are equal.
    RingBound bound = ringBound(8, 3, 0.375, 0.5, 0.125);
    CHECK(bound.loop == 1.0);
    CHECK(bound.tokens == 1.0);
    CHECK(bound.bubbles == 1.0);
    CHECK(bound.largest == "loop");
    CHECK(ringBound(4, 2, 0.5, 0.25, 0.25).largest == "loop");

    // a step either side of the meeting point
    CHECK(ringBound(8, 3, 0.375 + 1.0 / 1024, 0.5, 0.125).largest == "tokens");
    CHECK(ringBound(8, 3, 0.375 - 1.0 / 1024, 0.5, 0.125).largest == "bubbles");
    for (double forward : {0.1, 0.4, 0.9})
        for (double completion : {0.2, 0.6}) {
            RingBound found = ringBound(8, 3, forward, completion, 0.3);
            CHECK(found.loop <= std::max(found.tokens, found.bubbles) + 1e-12);
            CHECK(found.largest != "loop");
        }
}

TEST_CASE("a ring's bound refuses steps out of range and delays not above zero")
{
    CHECK_THROWS_WITH(ringBound(4, 0, 0.5, 0.5, 0.25), ContainsSubstring("needs 1 to 3 steps"));
    CHECK_THROWS_WITH(ringBound(4, 4, 0.5, 0.5, 0.25), ContainsSubstring("needs 1 to 3 steps"));
    CHECK_NOTHROW(ringBound(4, 3, 0.5, 0.5, 0.25));
    CHECK_NOTHROW(ringBound(4, 1, 0.5, 0.5, 0.25));
    CHECK_THROWS_WITH(ringBound(4, 2, 0, 0.5, 0.25), ContainsSubstring("above zero"));
    CHECK_THROWS_WITH(ringBound(4, 2, 0.5, -0.5, 0.25), ContainsSubstring("above zero"));
    CHECK_THROWS_WITH(ringBound(4, 2, 0.5, 0.5, std::nan("")), ContainsSubstring("above zero"));
    CHECK_THROWS_WITH(ringBound(4, 2, 0.5, 0.5, INFINITY), ContainsSubstring("above zero"));
}

// ----------------------------------------------------------------------
// Ring model
// ----------------------------------------------------------------------

TEST_CASE("a ring's start is laid out from its token places and data")
{
    CHECK(pairs(ringStart(8, 3, {0, 1, 1}, {1, 4, 6})) == "00 10 10 10 11 11 01 01");
    CHECK(pairs(ringStart(4, 2, {0, 1}, {2, 4})) == "00 00 10 10");
    CHECK(pairs(ringStart(4, 2, {0, 0}, {2, 4})) == "00 00 01 01");
}

TEST_CASE("a ring's start that does not close or has garbled data is refused")
{
    CHECK_THROWS_WITH(ringStart(8, 3, {0, 1, 1}, {1, 4}), ContainsSubstring("needs 3 holding stages, not 2"));
    CHECK_THROWS_WITH(ringStart(8, 3, {0, 1, 1}, {1, 2, 4, 6}), ContainsSubstring("needs 3 holding stages, not 4"));
    CHECK_THROWS_WITH(ringStart(4, 2, {0, 1, 1}, {2, 4}),
                      ContainsSubstring("do not close the ring: stage 1 holds 00 where token 2 is 11"));
    CHECK_THROWS_WITH(ringStart(4, 2, {0, 2}, {2, 4}), ContainsSubstring("0 or 1, not 2"));
    CHECK_THROWS_WITH(ringStart(4, 2, {}, {2, 4}), ContainsSubstring("need data"));
    CHECK_THROWS_WITH(ringStart(4, 2, {0, 1}, {0, 4}), ContainsSubstring("holding stage 0 is not one"));
    CHECK_THROWS_WITH(ringStart(4, 2, {0, 1}, {2, 5}), ContainsSubstring("holding stage 5 is not one"));
}

TEST_CASE("a ring's start is checked as its deck checks it")
{
    CHECK_NOTHROW(checkRingStart(4, 2, {{{0, 0}}, {{0, 0}}, {{1, 0}}, {{1, 0}}}));

    // stage 2 sees D = 00 against S = 1 and holds 11
    CHECK_THROWS_WITH(checkRingStart(4, 2, {{{0, 0}}, {{1, 1}}, {{0, 1}}, {{0, 0}}}),
                      ContainsSubstring("stage 2 would start passing a D two rails from its pair"));
    CHECK_THROWS_WITH(checkRingStart(4, 2, {{{0, 0}}, {{0, 0}}, {{0, 0}}, {{0, 0}}}),
                      ContainsSubstring("starts with 0 phase steps, not 2"));
    CHECK_THROWS_WITH(checkRingStart(4, 2, {{{0, 0}}, {{1, 0}}, {{1, 1}}, {{0, 1}}}),
                      ContainsSubstring("starts with 4 phase steps, not 2"));

    // the inverting link turns the count: one step, not two, with 3 odd
    CHECK_NOTHROW(checkRingStart(4, 1, {{{0, 0}}, {{0, 0}}, {{1, 0}}, {{1, 0}}}));
    CHECK_THROWS_WITH(checkRingStart(4, 3, {{{0, 0}}, {{0, 0}}, {{1, 0}}, {{1, 0}}}),
                      ContainsSubstring("starts with 1 phase steps, not 3"));
    CHECK_THROWS_WITH(checkRingStart(4, 2, {{{0, 0}}, {{0, 0}}, {{1, 0}}}), ContainsSubstring("needs 4 start pairs"));
    CHECK_THROWS_WITH(checkRingStart(4, 2, {{{0, 0}}, {{0, 0}}, {{1, 0}}, {{1, 2}}}),
                      ContainsSubstring("0 or 1, not 2"));
}

TEST_CASE("a ring's watched stage holds its sequence over whole turns of 12 tokens")
{
    const auto start = ringStart(8, 3, {0, 1, 1}, {1, 4, 6});
    const auto sequence = ringSequence(8, 3, start, 4, ringSequenceLength);
    REQUIRE(sequence.size() == ringSequenceLength);
    CHECK(pairs(sequence, 0, 1) == "10");
    CHECK(pairs(sequence, 1, 12) == "00 10 11 01 11 10 00 10 11 01 11 10");
    CHECK(ringPeriod(sequence, 4) == 6);

    const auto ringA = ringSequence(4, 2, ringStart(4, 2, {0, 1}, {2, 4}), 2, ringSequenceLength);
    CHECK(pairs(ringA, 1, 4) == "10 00 10 00");
    CHECK(ringPeriod(ringA, 2) == 2);
}

TEST_CASE("a ring that deadlocks or moves two rails is refused")
{
    CHECK_THROWS_WITH(ringSequence(4, 2, {{{0, 0}}, {{0, 0}}, {{0, 0}}, {{0, 0}}}, 1, 10),
                      ContainsSubstring("deadlocks"));
    CHECK_THROWS_WITH(ringSequence(4, 2, {{{0, 0}}, {{1, 1}}, {{0, 1}}, {{0, 0}}}, 1, 10),
                      ContainsSubstring("stage 2 would pass a D two rails"));
    const auto start = ringStart(4, 2, {0, 1}, {2, 4});
    CHECK_THROWS_WITH(ringSequence(4, 2, start, 0, 10), ContainsSubstring("watched stage 0"));
    CHECK_THROWS_WITH(ringSequence(4, 2, start, 5, 10), ContainsSubstring("watched stage 5"));
    CHECK_THROWS_WITH(ringSequence(8, 3, start, 1, 10), ContainsSubstring("needs 8 start pairs, not 4"));
    CHECK_THROWS_WITH(ringSequence(4, 2, start, 1, 0), ContainsSubstring("at least its start pair"));
    CHECK(ringSequence(4, 2, start, 1, 1).size() == 1);
}

TEST_CASE("a watched sequence whose period does not divide 12, or is short, is refused")
{
    // each turn's pairs over and over
    auto repeating = [](const std::vector<RailPair>& turn, std::size_t length) {
        std::vector<RailPair> sequence;
        for (std::size_t j = 0; j < length; ++j) sequence.push_back(turn[j % turn.size()]);
        return sequence;
    };
    const RailPair none{{0, 0}}, high{{1, 0}}, both{{1, 1}}, low{{0, 1}};
    CHECK(ringPeriod(repeating({none, high, both, low}, ringSequenceLength), 3) == 4);
    const std::vector<RailPair> twelve = {none, high, both, low, none, high, both, low, none, high, both, both};
    CHECK(ringPeriod(repeating(twelve, ringSequenceLength), 3) == 12);
    CHECK_THROWS_WITH(ringPeriod(repeating({none, high, both, low, both}, ringSequenceLength), 3),
                      ContainsSubstring("stage 3's sequence repeats every 5 tokens"));
    CHECK_THROWS_WITH(ringPeriod(repeating({none, high, both, low}, ringSequenceLength - 1), 3),
                      ContainsSubstring("holds 51 pairs"));

    // a period of 13
    std::vector<RailPair> thirteen;
    for (std::size_t j = 0; j < ringSequenceLength; ++j) thirteen.push_back(j % 13 == 5 ? both : none);
    CHECK_THROWS_WITH(ringPeriod(thirteen, 3), ContainsSubstring("does not repeat within 12 tokens"));
}

// ----------------------------------------------------------------------
// Ring bench
// ----------------------------------------------------------------------

TEST_CASE("the 4- and 8-stage ring benches are the reference decks")
{
    CHECK(ringBench(4, 2) == sourceFile("tests/cases/pipe_ring4k2.sp"));
    CHECK(ringBench(8, 3) == sourceFile("tests/cases/pipe_ring8k3.sp"));
    CHECK(has(ringBench(4, 2), "* Written by cilt pipe --stages 4 --ring 2 --bench FILE\n\n* supplies\n"));
    CHECK_FALSE(has(ringBench(8, 3), "as in the pipeline"));
}

TEST_CASE("a ring bench has its inverting link exactly when its phase steps are odd")
{
    // 3 steps: Q0 and the acknowledge both inverted between stages 8 and 1
    const std::string odd = ringBench(8, 3);
    CHECK(has(odd, "xn8  q8_0  n8  vdd vss INV_X1\nxs8  p1    s8  vdd vss INV_X1\n"));
    CHECK(has(odd, "xl1  q8_1  n8  p2  q1_1  q1_0  vdd vss LEDRLAT\n"));
    CHECK(has(odd, "xl8  q7_1  q7_0  s8  q8_1  q8_0  vdd vss LEDRLAT\n"));
    CHECK(has(odd, "set d0_nodes = ( n8 q1_0"));
    CHECK(has(odd, "set s_nodes  = ( p2 p3 p4 p5 p6 p7 p8 s8 )\n"));

    // 2 steps: no inverter anywhere, each ring closed straight
    const std::string even = ringBench(4, 2);
    CHECK_FALSE(has(even, "INV_X1"));
    CHECK(has(even, "xla1  a4_1  a4_0  pa2  a1_1  a1_0  vdd vss LEDRLAT\n"));
    CHECK(has(even, "xla4  a3_1  a3_0  pa1  a4_1  a4_0  vdd vss LEDRLAT\n"));
    CHECK(has(even, "xlb4  b3_1  b3_0  pb1  b4_1  b4_0  vdd vss LEDRLAT\n"));
}

TEST_CASE("a ring with fewer than one step, no bubble, too few stages or no layout is refused")
{
    for (int steps : {0, -1})
        CHECK_THROWS_WITH(ringBench(4, steps), ContainsSubstring("at least one phase step") &&
                                                   ContainsSubstring(std::to_string(steps) + " given"));
    CHECK_THROWS_WITH(ringBench(4, 4), ContainsSubstring("a ring of 4 stages holds at most 3 phase steps, so that a "
                                                         "bubble is left for a token to move into; 4 given"));
    CHECK_THROWS_WITH(ringBench(8, 9), ContainsSubstring("at most 7 phase steps"));
    CHECK_THROWS_WITH(ringBench(3, 2), ContainsSubstring("at least 4 stages; 3 given"));

    // just inside each limit, yet without a layout
    const std::string known = "(rings: --stages 4 --ring 2, --stages 8 --ring 3)";
    for (auto [stages, steps] : std::vector<std::pair<int, int>>{{4, 1}, {4, 3}, {6, 2}, {8, 2}, {8, 7}})
        CHECK_THROWS_WITH(ringBench(stages, steps),
                          ContainsSubstring(fmt::format("no ring layout for {} stages and {} phase steps", stages,
                                                        steps)) &&
                              ContainsSubstring(known));
    CHECK_THROWS_WITH(ringFigures(6, 2), ContainsSubstring("no ring layout"));
    CHECK(ringPairs() == std::vector<std::pair<int, int>>{{4, 2}, {8, 3}});
    CHECK(ringName(8, 3) == "ring8k3");
}

// ----------------------------------------------------------------------
// Ring run output
// ----------------------------------------------------------------------

TEST_CASE("a ring run's row carries its delays, bound, cycle and ratio")
{
    RingRow row = readRingRun(output(goodRingFigures(8, 3)), 8, 3, "typ", "run");
    CHECK(row.corner == "typ");
    CHECK(row.forward == Approx(0.5663));
    CHECK(row.completion == Approx(0.584837));
    CHECK(row.phase == Approx(0.265656));
    CHECK(row.bound.loop == Approx(1.41679).margin(1e-5));
    CHECK(row.bound.tokens == Approx(1.51013).margin(1e-5));
    CHECK(row.bound.bubbles == Approx(1.36079).margin(1e-5));
    CHECK(row.bound.bound == Approx(1.51013).margin(1e-5));
    CHECK(row.bound.largest == "tokens");
    CHECK(row.cycle == Approx(1.70961));
    CHECK(row.ratio == Approx(1.13209).margin(1e-5));

    row = readRingRun(output(goodRingFigures(4, 2)), 4, 2, "typ", "run");
    CHECK(row.bound.largest == "bubbles");
    CHECK(row.cycle == Approx(1.79556));
    CHECK(row.ratio == Approx(1.0556).margin(1e-4));
}

TEST_CASE("a ring run with a missing, garbled or unknown figure is refused")
{
    auto figures = goodRingFigures(8, 3);
    figures.erase("bound_ns");
    CHECK_THROWS_WITH(readRingRun(output(figures), 8, 3, "typ", "run8"),
                      ContainsSubstring("run8") && ContainsSubstring("bound_ns reported 0 times"));
    figures = goodRingFigures(4, 2);
    figures.erase("cycle_b_ns");
    CHECK_THROWS_WITH(readRingRun(output(figures), 4, 2, "typ", "run"), ContainsSubstring("cycle_b_ns reported 0"));
    figures = goodRingFigures(8, 3);
    figures["t_d_ns"] = "0.26x";
    CHECK_THROWS_WITH(readRingRun(output(figures), 8, 3, "typ", "run"), ContainsSubstring("not a finite number"));
    CHECK_THROWS_WITH(readRingRun(output(goodRingFigures(8, 3), "cilt ratio_a 1.0\n"), 8, 3, "typ", "run"),
                      ContainsSubstring("ratio_a was not asked for"));
    CHECK_THROWS_WITH(readRingRun(output(goodRingFigures(8, 3), "failed = 0.0000000000e+00\n"), 8, 3, "typ", "run"),
                      ContainsSubstring("reports a failure"));
}

TEST_CASE("a ring run with a slew missing or not above zero is refused")
{
    auto figures = goodRingFigures(4, 2);
    figures.erase("d_slew_q0_fall_ns");
    CHECK_THROWS_WITH(readRingRun(output(figures), 4, 2, "typ", "run"),
                      ContainsSubstring("d_slew_q0_fall_ns reported 0 times"));
    for (const char* slew : {"0", "-0.1"}) {
        figures = goodRingFigures(8, 3);
        figures["q_slew_q0_rise_ns"] = slew;
        CHECK_THROWS_WITH(readRingRun(output(figures), 8, 3, "typ", "run"),
                          ContainsSubstring("q_slew_q0_rise_ns must be above zero"));
    }
}

TEST_CASE("a ring run the deck marked failed is refused with its echoed reasons")
{
    auto figures = goodRingFigures(8, 3);
    figures["ratio"] = "1000";
    const std::string reasons = "ring8k3: the ring's stage 4 lacks token 12 or holds a wrong one\n"
                                "ring4k2: another ring's line\n";
    CHECK_THROWS_WITH(readRingRun(output(figures, reasons), 8, 3, "slow", "build/pipe/ring8k3_slow"),
                      ContainsSubstring("build/pipe/ring8k3_slow: the deck marked the run failed: the ring's stage 4 "
                                        "lacks token 12 or holds a wrong one") &&
                          !ContainsSubstring("another"));
    CHECK_THROWS_WITH(readRingRun(output(figures), 8, 3, "slow", "run"), ContainsSubstring("it echoed no reason"));
}

TEST_CASE("a ring deck's bound, largest term, ratio and mean cycle are held to its own figures")
{
    // tokens 1.5101333: within 0.0001 either side passes, beyond it fails
    auto figures = goodRingFigures(8, 3);
    for (const char* within : {"1.51022", "1.51004"}) {
        figures["tokens_ns"] = within;
        figures["bound_ns"] = within;
        CHECK_NOTHROW(readRingRun(output(figures), 8, 3, "typ", "run"));
    }
    for (const char* beyond : {"1.51025", "1.51001"}) {
        figures["tokens_ns"] = beyond;
        CHECK_THROWS_WITH(readRingRun(output(figures), 8, 3, "typ", "run"), ContainsSubstring("tokens_ns"));
    }
    for (const char* name : {"loop_ns", "bubbles_ns", "bound_ns", "ratio"}) {
        figures = goodRingFigures(8, 3);
        figures[name] = "1.2";
        CHECK_THROWS_WITH(readRingRun(output(figures), 8, 3, "typ", "run"),
                          ContainsSubstring(std::string("the deck's ") + name));
    }

    // the term named largest, both ways round
    figures = goodRingFigures(8, 3);
    figures["largest"] = "3";
    CHECK_THROWS_WITH(readRingRun(output(figures), 8, 3, "typ", "run"),
                      ContainsSubstring("names bubbles the largest term, yet tokens is larger"));
    figures = goodRingFigures(4, 2);
    figures["largest"] = "2";
    CHECK_THROWS_WITH(readRingRun(output(figures), 4, 2, "typ", "run"),
                      ContainsSubstring("names tokens the largest term, yet bubbles is larger"));
    for (const char* garbled : {"0", "4", "2.5"}) {
        figures["largest"] = garbled;
        CHECK_THROWS_WITH(readRingRun(output(figures), 4, 2, "typ", "run"), ContainsSubstring("not 1, 2 or 3"));
    }

    // two rings' cycles and ratios
    figures = goodRingFigures(4, 2);
    figures["cycle_a_ns"] = "1.76208";
    CHECK_THROWS_WITH(readRingRun(output(figures), 4, 2, "typ", "run"), ContainsSubstring("ratio_a"));
    figures["ratio_a"] = "1.03592";
    CHECK_THROWS_WITH(readRingRun(output(figures), 4, 2, "typ", "run"), ContainsSubstring("the deck's cycle_ns"));
    figures = goodRingFigures(8, 3);
    figures["cycle_ns"] = "0";
    CHECK_THROWS_WITH(readRingRun(output(figures), 8, 3, "typ", "run"), ContainsSubstring("above zero"));
}

TEST_CASE("the ring table has a header and a row a corner")
{
    RingRow typ{"typ", 0.5663, 0.5848, 0.2657, ringBound(8, 3, 0.5663, 0.5848, 0.2657), 1.7096, 1.1321};
    RingRow slow{"slow", 0.8742, 0.9020, 0.4113, ringBound(8, 3, 0.8742, 0.9020, 0.4113), 2.6158, 1.1221};
    std::istringstream lines(ringTable({typ, slow}));
    std::string header, first, second, extra;
    std::getline(lines, header);
    std::getline(lines, first);
    std::getline(lines, second);
    CHECK_FALSE(std::getline(lines, extra));
    for (const char* column : {"corner", "t_f_ns", "t_c_ns", "t_d_ns", "loop_ns", "tokens_ns", "bubbles_ns",
                               "bound_ns", "cycle_ns", "ratio", "largest"})
        CHECK(has(header, column));
    CHECK(first.rfind("typ ", 0) == 0);
    for (const char* value : {"0.5663", "0.5848", "0.2657", "1.4168", "1.5101", "1.3608", "1.7096", "1.1321", "tokens"})
        CHECK(has(first, value));
    CHECK(second.rfind("slow ", 0) == 0);
}

// ----------------------------------------------------------------------
// Ring runs
// ----------------------------------------------------------------------

TEST_CASE("a ring run deck holds the corner's models and cells, every figure echoed and no failure flag printed")
{
    PipeSetup setup{"/kit/cornerMOShv.lib", "/cells", "runs"};
    const std::string deck = ringDeck(8, 3, findCorner("slow"), setup);
    CHECK(deck.rfind("* ring8k3 at slow\n.lib '/kit/cornerMOShv.lib' mos_ss\n.temp 125\n.param vdd = 3\n"
                     ".include '/cells/LEDRLAT.spice'\n.include '/cells/XOR2.spice'\n"
                     ".include '/cells/INV_X1.spice'\n\n* ring8k3.sp\n",
                     0) == 0);
    for (const std::string& name : ringFigures(8, 3))
        CHECK(has(deck, "echo \"cilt " + name + " $&" + name + "\"\n"));
    CHECK_FALSE(has(deck, "print largest failed"));
    CHECK_FALSE(has(ringBench(8, 3), "failed\n.endc"));
    CHECK(has(deck, "print largest\n\n* figures for cilt\n"));
    CHECK(has(deck, "echo \"cilt largest $&largest\"\n.endc\n\n.end\n"));
    CHECK(has(ringDeck(4, 2, findCorner("typ"), setup), "echo \"cilt cycle_b_ns $&cycle_b_ns\"\n"));
}

TEST_CASE("a failed ring run names its folder and the deck's reasons")
{
    const FakeRuns runs("ring_measure");
    const fs::path base = runs.base;
    auto fake = [&](const std::string& text) { return runs.simulator(text); };
    const PipeSetup setup = runs.setup();
    const std::vector<const Corner*> typ = {&findCorner("typ")};

    auto figures = goodRingFigures(8, 3);
    std::vector<RingRow> rows = measureRing(8, 3, typ, setup, fake(output(figures)), 1);
    REQUIRE(rows.size() == 1);
    CHECK(rows[0].bound.largest == "tokens");
    CHECK(fs::exists(base / "runs" / "ring8k3_runs.tsv"));
    CHECK(fs::exists(base / "runs" / "ring8k3_typ" / "deck.sp"));

    // one line a figure, sorted by name
    std::string expected;
    for (const auto& [name, value] : figures) expected += name + " " + value + "\n";
    std::ifstream in(base / "runs" / "ring8k3_typ.figures");
    std::ostringstream written;
    written << in.rdbuf();
    CHECK(written.str() == expected);
    CHECK(figures.size() == ringFigures(8, 3).size());

    figures["ratio"] = "1000";
    const std::string marked = output(figures, "ring8k3: the ring starts with 2 phase steps, not 3\n");
    CHECK_THROWS_WITH(measureRing(8, 3, typ, setup, fake(marked), 1),
                      ContainsSubstring("ring8k3_typ: the deck marked the run failed: the ring starts with 2 phase"));
    CHECK_THROWS_WITH(measureRing(8, 3, typ, setup,
                                  fake("ring8k3: the ring's stage 4 passed fewer than 20 tokens\n"
                                       "Error: measure  hit  when(WHEN) : out of interval\n"),
                                  1),
                      ContainsSubstring("ring8k3_typ: output line 2 reports a failure") &&
                          ContainsSubstring("the deck echoed: the ring's stage 4 passed fewer than 20 tokens"));
    CHECK_THROWS_WITH(measureRing(6, 2, typ, setup, fake(output(figures)), 1), ContainsSubstring("no ring layout"));
}
