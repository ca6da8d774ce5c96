// ======================================================================
// pipe.cpp
// Pipeline and ring benches, their runs and tables
// ======================================================================
#include "pipe/pipe.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include <fmt/core.h>

#include "geometry/error.hpp"

namespace fs = std::filesystem;

namespace cilt {

namespace {

const char* rule = "* ----------------------------------------------------------------------\n";

std::string section(const std::string& title) { return std::string(rule) + "* " + title + "\n" + rule; }

// ----------------------------------------------------------------------
// PTDR1 text
// ----------------------------------------------------------------------

// pipeline, ahead of its stages
const char* pipelineText = R"deck(* Stage i holds the pair qi_1, qi_0 and its phase pi, and its S is
* p(i+1). The source's D is its own pair turned one step on, so each
* token it passes offers the next of 00 10 11 01, and it passes that
* one as soon as stage 1 has taken the last. The sink's S is its own
* phase, so it takes each token on arrival.

* source
xl0  n0    q0_1  p1  q0_1  q0_0  vdd vss LEDRLAT
xn0  q0_0  n0    vdd vss INV_X1

* stages
)deck";

// delay fixture, the same at every stage count
const char* fixtureAboutPipe = R"deck(* Five stages as in the pipeline, f3 under test. Its D comes from f2,
* its S from f4's XOR2, and each net around it carries the pipeline's
* loads. PWL drives only fd (f1's D) and fs (f5's S).
)deck";

const char* fixtureAboutRing = R"deck(* Five stages of an open pipeline, f3 under test. Its D comes from f2,
* its S from f4's XOR2, and each net around it carries the loads of a
* ring stage. PWL drives only fd (f1's D) and fs (f5's S).
)deck";

const char* fixtureText = R"deck(xf1  fd_1  fd_0  fp2  f1_1  f1_0  vdd vss LEDRLAT
xg1  f1_1  f1_0  fp1  vdd vss XOR2

xf2  f1_1  f1_0  fp3  f2_1  f2_0  vdd vss LEDRLAT
xg2  f2_1  f2_0  fp2  vdd vss XOR2

xf3  f2_1  f2_0  fp4  f3_1  f3_0  vdd vss LEDRLAT
xg3  f3_1  f3_0  fp3  vdd vss XOR2

xf4  f3_1  f3_0  fp5  f4_1  f4_0  vdd vss LEDRLAT
xg4  f4_1  f4_0  fp4  vdd vss XOR2

xf5  f4_1  f4_0  fs    f5_1  f5_0  vdd vss LEDRLAT
xg5  f5_1  f5_0  fp5  vdd vss XOR2

* full, tokens 0 to 4 in f5 to f1
.ic v(f5_1)=0 v(f5_0)=0 v(f4_1)={vdd} v(f4_0)=0 v(f3_1)={vdd} v(f3_0)={vdd}
.ic v(f2_1)=0 v(f2_0)={vdd} v(f1_1)=0 v(f1_0)=0
)deck";

const char* scheduleText = R"deck(* Each release of f5 frees f4, then f3, whose D has long settled: t_c
* for tokens 3 to 6. Release 5 lets f4 copy token 6, which frees f3.
* Tokens 7 to 10 are then offered on fd one a period, f5 taking the one
* before each, so f3's S has long settled when its D arrives: t_f.
.param edge   = 200p
.param period = 6n
.param r1     = 1n
.param r2     = {r1 + period}
.param r3     = {r1 + 2*period}
.param r4     = {r1 + 3*period}
.param r5     = {r1 + 4*period}
.param t7     = {r1 + 5*period}
.param t8     = {r1 + 6*period}
.param t9     = {r1 + 7*period}
.param t10    = {r1 + 8*period}
.param tend   = {r1 + 9*period}

.csparam period = {period}
.csparam r1     = {r1}
.csparam r2     = {r2}
.csparam r3     = {r3}
.csparam r4     = {r4}
.csparam t7     = {t7}
.csparam t8     = {t8}
.csparam t9     = {t9}
.csparam t10    = {t10}
.csparam tend   = {tend}

* Token 5 (10) waits on fd from the start and token 6 (11) follows
* once f1 holds 5; tokens 7 to 10 open the D-last windows.
vd1  fd_1  0 pwl(0 {vdd}  {t7} {vdd}  {t7+edge} 0  {t9} 0  {t9+edge} {vdd})
vd0  fd_0  0 pwl(0 0  {r3} 0  {r3+edge} {vdd}  {t8} {vdd}  {t8+edge} 0
+                     {t10} 0  {t10+edge} {vdd})

* a step per token f5 takes
vs   fs    0 pwl(0 {vdd}  {r1} {vdd}  {r1+edge} 0  {r2} 0  {r2+edge} {vdd}
+                         {r3} {vdd}  {r3+edge} 0  {r4} 0  {r4+edge} {vdd}
+                         {r5} {vdd}  {r5+edge} 0  {t7} 0  {t7+edge} {vdd}
+                         {t8} {vdd}  {t8+edge} 0  {t9} 0  {t9+edge} {vdd}
+                         {t10} {vdd}  {t10+edge} 0)
)deck";

// The run and its figures. @N@ is the stage count, @MIDDLE@ the stage
// whose cycle is measured, @BEFORE@ and @AFTER@ its neighbours.
const char* controlText = R"deck(.control
* A largest step of 40 ps keeps every delay and the cycle within 1 % of
* a run at 10 ps.
tran 10p @STOP@ 0 40p

let points = length(time)
let half   = vecmax(v(vdd)) / 2
let failed = 0

)deck";

// fixture figures, echoes tagged @DECK@
const char* fixtureFiguresText = R"deck(* windows, S last then D last
let start = vector(8)
let start[0] = r1
let start[1] = r2
let start[2] = r3
let start[3] = r4
let start[4] = t7
let start[5] = t8
let start[6] = t9
let start[7] = t10

* moving rail, kind, f3's pair after
* kinds: 0 Q1 rise, 1 Q0 rise, 2 Q1 fall, 3 Q0 fall
compose rail   values 1 0 1 0 1 0 1 0
compose kind   values 2 3 0 1 2 3 0 1
compose after1 values 0 0 1 1 0 0 1 1
compose after0 values 1 0 0 1 1 0 0 1

* 1 where the edge rises: the input (fp4, then f2's rail), f3's rail
compose input_rises  values 0 1 0 1 0 0 1 1
compose output_rises values 0 0 1 1 0 0 1 1

* Slews run from 20 to 80 % of vdd, as the Liberty's do.
let lower = vecmax(v(vdd)) * 0.2
let upper = vecmax(v(vdd)) * 0.8

* Each measure writes hit; a failed one leaves it at -1.
let latch        = vector(8)
let xor          = vector(8)
let input_slew   = vector(8)
let output_slew  = vector(8)
let rises        = vector(2)
let crossing     = vector(2)
let slew         = vector(2)
let k = 0
while k < 8
  let from = start[k]
  let to   = start[k] + period
  let r    = rail[k]
  if k < 4
    set input_node = fp4
  else
    set input_node = f2_$&r
  end
  let hit  = -1
  meas tran hit when v($input_node)=half cross=1 from=$&from to=$&to
  let tin = hit
  let hit = -1
  meas tran hit when v(f3_$&r)=half cross=1 from=$&from to=$&to
  let tq  = hit
  let hit = -1
  meas tran hit when v(fp3)=half cross=1 from=$&from to=$&to
  let tp  = hit
  let final = floor(mean(time lt to) * points + 0.5) - 1
  let wrong = ((v(f3_1)[final] gt half) ne after1[k]) or ((v(f3_0)[final] gt half) ne after0[k])
  if (tin < from) or (tq < tin) or (tp < tq) or (wrong > 0)
    echo "@DECK@: fixture window $&k lacks an edge or ends on a wrong token"
    let failed = 1
  end
  let latch[k] = tq - tin
  let xor[k]   = tp - tq

  * Each edge must span its own crossing: the input's, then f3's rail's.
  set edge_nodes = ( $input_node f3_$&r )
  let rises[0]    = input_rises[k]
  let rises[1]    = output_rises[k]
  let crossing[0] = tin
  let crossing[1] = tq
  let e = 0
  while e < 2
    let n = e + 1
    set edge_node = $edge_nodes[$&n]
    set direction = fall
    if rises[e]
      set direction = rise
    end
    let hit = -1
    meas tran hit when v($edge_node)=lower $direction=1 from=$&from to=$&to
    let t_lower = hit
    let hit = -1
    meas tran hit when v($edge_node)=upper $direction=1 from=$&from to=$&to
    let t_upper = hit
    let at = crossing[e]
    if (t_lower < from) or (t_upper < from) or ((t_lower - at) * (t_upper - at) > 0)
      echo "@DECK@: fixture window $&k lacks a whole 20 to 80 % edge on $edge_node"
      let failed = 1
    end
    let slew[e] = abs(t_upper - t_lower)
    let e = e + 1
  end
  let input_slew[k]  = slew[0]
  let output_slew[k] = slew[1]
  let k = k + 1
end

* t_c and t_f once a kind, t_d twice; each with its input's slew
let t_f_kind    = vector(4) * 0
let t_c_kind    = vector(4) * 0
let t_d_kind    = vector(4) * 0
let d_slew_kind = vector(4) * 0
let s_slew_kind = vector(4) * 0
let q_slew_kind = vector(4) * 0
let k = 0
while k < 4
  let i = kind[k]
  let t_c_kind[i] = latch[k] * 1e9
  let t_f_kind[i] = latch[k + 4] * 1e9
  let t_d_kind[i] = (xor[k] + xor[k + 4]) * 0.5e9
  let s_slew_kind[i] = input_slew[k] * 1e9
  let d_slew_kind[i] = input_slew[k + 4] * 1e9
  let q_slew_kind[i] = (output_slew[k] + output_slew[k + 4]) * 0.5e9
  let k = k + 1
end
let t_f_ns = mean(t_f_kind)
let t_c_ns = mean(t_c_kind)
let t_d_ns = mean(t_d_kind)
)deck";

// the pipeline's cycle and prediction
const char* pipeFiguresText = R"deck(let predicted_ns = t_f_ns + t_c_ns + t_d_ns

* The kinds differ in delay, so the cycle is taken over a whole number
* of turns of the sequence: tokens 9 to 20 at stage @MIDDLE@.
let hit = -1
meas tran hit when v(p@MIDDLE@)=half cross=8
let ta  = hit
let hit = -1
meas tran hit when v(p@MIDDLE@)=half cross=20
let tb  = hit
if (ta < 0) or (tb < ta)
  echo "pipe@N@: stage @MIDDLE@ passed fewer than 20 tokens"
  let failed = 1
end
let cycle_ns = (tb - ta) / 12 * 1e9

* Token j reaches stage @MIDDLE@'s D on stage @BEFORE@'s Q1 (odd j) or Q0 (even j),
* and its S as stage @AFTER@'s phase step j-1. Both must fall between stage
* @MIDDLE@'s phase steps j-1 and j.
let apart = 0
let later = 0
let j = 9
while j < 21
  let n   = j - 1
  let hit = -1
  meas tran hit when v(p@MIDDLE@)=half cross=$&n
  let before = hit
  let hit = -1
  meas tran hit when v(p@MIDDLE@)=half cross=$&j
  let after = hit
  let hit = -1
  meas tran hit when v(p@AFTER@)=half cross=$&n
  let ts  = hit
  let hit = -1
  if floor(j / 2) * 2 ne j
    let n = (j + 1) / 2
    meas tran hit when v(q@BEFORE@_1)=half cross=$&n
  else
    let n = j / 2
    meas tran hit when v(q@BEFORE@_0)=half cross=$&n
  end
  let td  = hit
  if (td < before) or (ts < before) or (td > after) or (ts > after)
    echo "pipe@N@: token $&j reached stage @MIDDLE@ out of turn"
    let failed = 1
  end
  let apart = apart + abs(ts - td)
  let later = later + (ts - td)
  let j = j + 1
end
let d_to_s_ns    = apart / 12 * 1e9
let s_after_d_ns = later / 12 * 1e9

let error_pct     = (predicted_ns - cycle_ns) / cycle_ns * 100
let abs_error_pct = abs(error_pct)
if time[points - 1] < tend
  echo "pipe@N@: the run ended before the fixture's last window"
  let failed = 1
end
if failed
  let abs_error_pct = 1000
end

)deck";

// each kind's figure, printed
const char* kindPrintText = R"deck(let t_f_q1_rise_ns = t_f_kind[0]
let t_f_q0_rise_ns = t_f_kind[1]
let t_f_q1_fall_ns = t_f_kind[2]
let t_f_q0_fall_ns = t_f_kind[3]
let t_c_q1_rise_ns = t_c_kind[0]
let t_c_q0_rise_ns = t_c_kind[1]
let t_c_q1_fall_ns = t_c_kind[2]
let t_c_q0_fall_ns = t_c_kind[3]
let t_d_q1_rise_ns = t_d_kind[0]
let t_d_q0_rise_ns = t_d_kind[1]
let t_d_q1_fall_ns = t_d_kind[2]
let t_d_q0_fall_ns = t_d_kind[3]
print t_f_q1_rise_ns t_f_q0_rise_ns t_f_q1_fall_ns t_f_q0_fall_ns
print t_c_q1_rise_ns t_c_q0_rise_ns t_c_q1_fall_ns t_c_q0_fall_ns
print t_d_q1_rise_ns t_d_q0_rise_ns t_d_q1_fall_ns t_d_q0_fall_ns
let d_slew_q1_rise_ns = d_slew_kind[0]
let d_slew_q0_rise_ns = d_slew_kind[1]
let d_slew_q1_fall_ns = d_slew_kind[2]
let d_slew_q0_fall_ns = d_slew_kind[3]
let s_slew_q1_rise_ns = s_slew_kind[0]
let s_slew_q0_rise_ns = s_slew_kind[1]
let s_slew_q1_fall_ns = s_slew_kind[2]
let s_slew_q0_fall_ns = s_slew_kind[3]
let q_slew_q1_rise_ns = q_slew_kind[0]
let q_slew_q0_rise_ns = q_slew_kind[1]
let q_slew_q1_fall_ns = q_slew_kind[2]
let q_slew_q0_fall_ns = q_slew_kind[3]
print d_slew_q1_rise_ns d_slew_q0_rise_ns d_slew_q1_fall_ns d_slew_q0_fall_ns
print s_slew_q1_rise_ns s_slew_q0_rise_ns s_slew_q1_fall_ns s_slew_q0_fall_ns
print q_slew_q1_rise_ns q_slew_q0_rise_ns q_slew_q1_fall_ns q_slew_q0_fall_ns
)deck";

const char* pipePrintText = R"deck(print t_f_ns t_c_ns t_d_ns predicted_ns cycle_ns
print d_to_s_ns s_after_d_ns
print error_pct abs_error_pct
.endc

.end
)deck";

// every @KEY@ in `text` by its value
std::string fill(std::string text, const std::vector<std::pair<std::string, std::string>>& values)
{
    for (const auto& [key, value] : values) {
        const std::string marker = "@" + key + "@";
        for (std::size_t at = text.find(marker); at != std::string::npos; at = text.find(marker, at + value.size()))
            text.replace(at, marker.size(), value);
    }
    if (text.find('@') != std::string::npos) throw Error("pipe bench: a marker was left unfilled");
    return text;
}

}  // namespace

// ----------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------

const std::vector<std::string>& pipeStructures()
{
    static const std::vector<std::string> known = {"ptdr1"};
    return known;
}

void checkStructure(const std::string& structure)
{
    bool known = false;
    std::string names;
    for (const std::string& name : pipeStructures()) {
        known = known || name == structure;
        names += (names.empty() ? "" : ", ") + name;
    }
    if (!known) throw Error("unknown structure '" + structure + "' (structures: " + names + ")");
}

void checkPipe(int stages, const std::string& structure)
{
    checkStructure(structure);
    if (stages < 4 || stages % 2 != 0)
        throw Error("a pipeline needs an even stage count of at least 4, as its cycle is measured at stage N/2 "
                    "between two others; " +
                    std::to_string(stages) + " given");
}

const std::vector<std::string>& pipeCells()
{
    static const std::vector<std::string> cells = {"LEDRLAT", "XOR2", "INV_X1"};
    return cells;
}

std::string pipeBench(int stages, const std::string& structure)
{
    checkPipe(stages, structure);
    const int middle = stages / 2;
    std::ostringstream deck;

    deck << "* pipe" << stages << ".sp\n" << rule;
    deck << "* Open " << stages << "-stage PTDR1 pipeline, cycle against its prediction\n" << rule;
    deck << "* Written by cilt pipe --stages " << stages << " --structure " << structure << " --bench FILE\n\n";
    deck << "* supplies\nvdd  vdd 0 {vdd}\nvss  vss 0 0\n\n";

    // pipeline
    deck << section("Pipeline") << "\n" << pipelineText;
    for (int i = 1; i <= stages; ++i) {
        if (i == stages) deck << "* sink\n";
        const int next = i == stages ? i : i + 1;  // the sink frees itself
        deck << fmt::format("xl{}  q{}_1  q{}_0  p{}  q{}_1  q{}_0  vdd vss LEDRLAT\n", i, i - 1, i - 1, next, i, i);
        deck << fmt::format("xp{}  q{}_1  q{}_0  p{}  vdd vss XOR2\n\n", i, i, i, i);
    }

    // every pair empty, three a line
    deck << "* Every stage holds 00. The source then sees D = 10 against S = 0 and\n* passes token 1 at once.\n";
    for (int i = 0; i <= stages; ++i) {
        deck << (i % 3 == 0 ? ".ic" : "") << fmt::format(" v(q{}_1)=0 v(q{}_0)=0", i, i);
        if (i % 3 == 2 || i == stages) deck << "\n";
    }

    // fixture
    deck << "\n" << section("Delay fixture") << "\n" << fixtureAboutPipe << fixtureText;
    deck << "\n" << section("Fixture schedule") << "\n" << scheduleText;

    // The run must cover token 20 at stage N/2 and the fixture's end at
    // 55 ns. Up to 8 stages 56 ns does; above, each stage takes about 1 ns
    // more at slow, so the stop moves out by 1 ns a stage.
    const int stop = 56 + std::max(0, stages - 8);
    deck << "\n" << section("Run and figures") << "\n";
    const std::string control = std::string(controlText) + fixtureFiguresText + pipeFiguresText + kindPrintText +
                                pipePrintText;
    deck << fill(control, {{"N", std::to_string(stages)},
                           {"DECK", "pipe" + std::to_string(stages)},
                           {"MIDDLE", std::to_string(middle)},
                           {"BEFORE", std::to_string(middle - 1)},
                           {"AFTER", std::to_string(middle + 1)},
                           {"STOP", std::to_string(stop) + "n"}});
    return deck.str();
}

const std::vector<std::string>& fixtureKinds()
{
    static const std::vector<std::string> kinds = {"q1_rise", "q0_rise", "q1_fall", "q0_fall"};
    return kinds;
}

const std::vector<std::string>& fixtureFigures()
{
    static const std::vector<std::string> names = [] {
        std::vector<std::string> found;
        for (const char* figure : {"t_f", "t_c", "t_d", "d_slew", "s_slew", "q_slew"})
            for (const std::string& kind : fixtureKinds()) found.push_back(std::string(figure) + "_" + kind + "_ns");
        for (const char* mean : {"t_f_ns", "t_c_ns", "t_d_ns"}) found.push_back(mean);
        return found;
    }();
    return names;
}

const std::vector<std::string>& pipeFigures()
{
    static const std::vector<std::string> names = [] {
        std::vector<std::string> found = fixtureFigures();
        for (const char* name :
             {"predicted_ns", "cycle_ns", "d_to_s_ns", "s_after_d_ns", "error_pct", "abs_error_pct"})
            found.push_back(name);
        return found;
    }();
    return names;
}

// ----------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------

double errorPercent(double predicted, double measured)
{
    if (!(measured > 0) || !std::isfinite(measured))
        throw Error(fmt::format("a measured cycle must be above zero, not {} ns", measured));
    if (!std::isfinite(predicted)) throw Error(fmt::format("a predicted cycle of {} ns is no number", predicted));
    return (predicted - measured) / measured * 100;
}

std::string echoedReasons(const std::string& text, const std::string& name)
{
    const std::string tag = name + ": ";
    std::istringstream lines(text);
    std::string line, reasons;
    while (std::getline(lines, line))
        if (line.rfind(tag, 0) == 0) reasons += (reasons.empty() ? "" : "; ") + line.substr(tag.size());
    return reasons;
}

namespace {

// a run that its deck marked failed, refused with the reasons it echoed
void refuseMarked(double figure, const std::string& text, const std::string& deck, const std::string& folder)
{
    if (figure != failureMark) return;
    std::string reasons = echoedReasons(text, deck);
    if (reasons.empty()) reasons = "it echoed no reason";
    throw Error(folder + ": the deck marked the run failed: " + reasons);
}

// every slew above zero
void checkSlews(const RunResult& result, const std::string& folder)
{
    for (const std::string& name : fixtureFigures()) {
        if (name.find("_slew_") == std::string::npos) continue;
        const double slew = result.at(name).front();
        if (!(slew > 0))
            throw Error(fmt::format("{}: the deck's {} must be above zero, not {} ns", folder, name, slew));
    }
}

}  // namespace

PipeRow readPipeRun(const std::string& text, int stages, const std::string& corner, const std::string& folder)
{
    std::map<std::string, std::size_t> expect;
    for (const std::string& name : pipeFigures()) expect[name] = 1;
    RunResult result = readRunOutput(text, expect, folder);
    auto figure = [&](const std::string& name) { return result.at(name).front(); };

    refuseMarked(figure("abs_error_pct"), text, "pipe" + std::to_string(stages), folder);
    checkSlews(result, folder);

    PipeRow row;
    row.corner = corner;
    row.forward = figure("t_f_ns");
    row.completion = figure("t_c_ns");
    row.phase = figure("t_d_ns");
    row.predicted = figure("predicted_ns");
    row.cycle = figure("cycle_ns");
    row.dToS = figure("d_to_s_ns");
    row.error = errorPercent(row.predicted, row.cycle);
    if (std::abs(row.error - figure("error_pct")) > errorTolerance)
        throw Error(fmt::format("{}: the deck's error_pct {} % is not {:.4f} % from its own figures", folder,
                                figure("error_pct"), row.error));
    return row;
}

std::string pipeTable(const std::vector<PipeRow>& rows)
{
    std::string text = fmt::format("{:<8}{:>9}{:>9}{:>9}{:>14}{:>10}{:>11}{:>11}\n", "corner", "t_f_ns", "t_c_ns",
                                    "t_d_ns", "predicted_ns", "cycle_ns", "error_pct", "d_to_s_ns");
    for (const PipeRow& row : rows)
        text += fmt::format("{:<8}{:>9.3f}{:>9.3f}{:>9.3f}{:>14.3f}{:>10.3f}{:>+11.2f}{:>11.3f}\n", row.corner,
                            row.forward, row.completion, row.phase, row.predicted, row.cycle, row.error, row.dToS);
    return text;
}

std::string figuresText(const std::map<std::string, double>& figures)
{
    std::string text;
    for (const auto& [name, value] : figures) text += fmt::format("{} {}\n", name, value);
    return text;
}

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

void checkPipeNetlists(const std::string& folder)
{
    for (const std::string& cell : pipeCells()) {
        const std::string path = folder + "/" + cell + ".spice";
        if (!fs::is_regular_file(path))
            throw Error("no netlist " + path + " (run signoff extract signoff/cilt.toml " + cell + ")");
    }
}

namespace {

// corner models and extracted cells
std::string runHead(const std::string& title, const Corner& corner, const PipeSetup& setup)
{
    std::ostringstream head;
    head << "* " << title << " at " << corner.name << "\n";
    head << ".lib '" << setup.deviceModels << "' mos_" << corner.process << "\n";
    head << ".temp " << fmt::format("{}", corner.temperature) << "\n";
    head << ".param vdd = " << fmt::format("{}", corner.vdd) << "\n";
    for (const std::string& cell : pipeCells())
        head << ".include '" << fs::absolute(fs::path(setup.netlists) / (cell + ".spice")).string() << "'\n";
    head << "\n";
    return head.str();
}

// the figures again, where the pool's reader looks for them
std::string withEchoes(std::string bench, const std::vector<std::string>& figures)
{
    const std::string end = "\n.endc\n";
    const std::size_t at = bench.rfind(end);
    if (at == std::string::npos) throw Error("pipe bench: no .endc to close its run");
    std::string echoes = "\n* figures for cilt\n";
    for (const std::string& name : figures) echoes += "echo \"cilt " + name + " $&" + name + "\"\n";
    bench.insert(at + 1, echoes);
    return bench;
}

std::string readLog(const std::string& folder)
{
    std::ifstream in(fs::path(folder) / "run.log");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

struct CornerRun {
    std::string folder;
    std::string output;
    RunResult result;  // as the pool read it
};

fs::path figuresPath(const PipeSetup& setup, const std::string& name, const Corner& corner)
{
    return fs::path(setup.runFolder) / (name + "_" + corner.name + ".figures");
}

// each corner's figures, once every row is read
void writeFigures(const std::string& name, const std::vector<const Corner*>& chosen,
                  const std::vector<CornerRun>& runs, const PipeSetup& setup)
{
    for (std::size_t k = 0; k < runs.size(); ++k) {
        std::map<std::string, double> values;
        for (const auto& [figure, found] : runs[k].result.values) values[figure] = found.front();
        const fs::path path = figuresPath(setup, name, *chosen[k]);
        std::ofstream out(path);
        out << figuresText(values);
        if (!out) throw Error("cannot write " + path.string());
    }
}

// One run a corner, in folders NAME_CORNER; their times go to
// NAME_runs.tsv.
std::vector<CornerRun> runCorners(const std::string& name, const std::vector<const Corner*>& chosen,
                                    const std::function<std::string(const Corner&)>& deckAt,
                                    const std::vector<std::string>& figures, const PipeSetup& setup,
                                    const SimulatorSetup& simulator, int workers,
                                    const std::function<void(std::size_t, std::size_t)>& progress)
{
    checkPipeNetlists(setup.netlists);
    if (chosen.empty()) throw Error("no corner given");

    // no figures file outlives a run that fails
    for (const Corner* corner : chosen) fs::remove(figuresPath(setup, name, *corner));

    std::vector<RunRequest> requests;
    for (const Corner* corner : chosen) {
        RunRequest request;
        request.folder = (fs::absolute(setup.runFolder) / (name + "_" + corner->name)).string();
        request.deck = deckAt(*corner);
        for (const std::string& figure : figures) request.expect[figure] = 1;
        requests.push_back(request);
    }

    // a run's folder heads the pool's message; its deck's reasons follow
    std::vector<RunResult> results;
    try {
        results = runAll(requests, simulator, workers, progress);
    } catch (const Error& failure) {
        std::string message = failure.what();
        for (const RunRequest& request : requests) {
            if (message.rfind(request.folder + ":", 0) != 0) continue;
            std::string reasons = echoedReasons(readLog(request.folder), name);
            if (!reasons.empty()) message += " (the deck echoed: " + reasons + ")";
        }
        throw Error(message);
    }

    {
        const fs::path times = fs::path(setup.runFolder) / (name + "_runs.tsv");
        std::ofstream out(times);
        out << runTimes(requests, results);
        if (!out) throw Error("cannot write " + times.string());
    }

    std::vector<CornerRun> runs;
    for (std::size_t k = 0; k < requests.size(); ++k)
        runs.push_back({requests[k].folder, readLog(requests[k].folder), results[k]});
    return runs;
}

}  // namespace

std::string pipeDeck(int stages, const std::string& structure, const Corner& corner, const PipeSetup& setup)
{
    const std::string title = "pipe" + std::to_string(stages) + " " + structure;
    return runHead(title, corner, setup) + withEchoes(pipeBench(stages, structure), pipeFigures());
}

std::vector<PipeRow> measurePipe(int stages, const std::string& structure, const std::vector<const Corner*>& chosen,
                                 const PipeSetup& setup, const SimulatorSetup& simulator, int workers,
                                 const std::function<void(std::size_t, std::size_t)>& progress)
{
    checkPipe(stages, structure);
    const std::string name = "pipe" + std::to_string(stages);
    auto deckAt = [&](const Corner& corner) { return pipeDeck(stages, structure, corner, setup); };
    const std::vector<CornerRun> runs =
        runCorners(name, chosen, deckAt, pipeFigures(), setup, simulator, workers, progress);

    std::vector<PipeRow> rows;
    for (std::size_t k = 0; k < runs.size(); ++k)
        rows.push_back(readPipeRun(runs[k].output, stages, chosen[k]->name, runs[k].folder));
    writeFigures(name, chosen, runs, setup);
    return rows;
}

// ----------------------------------------------------------------------
// Ring model
// ----------------------------------------------------------------------

namespace {

int phaseOf(const RailPair& pair) { return pair[0] ^ pair[1]; }

std::string pairText(const RailPair& pair) { return std::to_string(pair[0]) + std::to_string(pair[1]); }

// token `count` of the stream: its data on Q1, phase count mod 2
RailPair streamToken(const std::vector<int>& data, int count)
{
    const int value = data[static_cast<std::size_t>(count) % data.size()];
    return {value, value ^ (count % 2)};
}

// a pair through the inverting link
RailPair inverted(const RailPair& pair) { return {pair[0], 1 - pair[1]}; }

struct StageInputs {
    RailPair data;
    int select;
};

// stage i's D and S, i from 1
StageInputs inputsOf(const std::vector<RailPair>& pairs, int i, bool inverting)
{
    const int stages = static_cast<int>(pairs.size());
    RailPair data = pairs[static_cast<std::size_t>(i > 1 ? i - 2 : stages - 1)];
    if (i == 1 && inverting) data = inverted(data);
    int select = phaseOf(pairs[static_cast<std::size_t>(i % stages)]);
    if (i == stages && inverting) select = 1 - select;
    return {data, select};
}

// rails stage i would move
int movingRails(const std::vector<RailPair>& pairs, int i, bool inverting)
{
    const StageInputs in = inputsOf(pairs, i, inverting);
    if (phaseOf(in.data) == in.select) return 0;
    const RailPair& held = pairs[static_cast<std::size_t>(i - 1)];
    return (in.data[0] != held[0]) + (in.data[1] != held[1]);
}

}  // namespace

std::vector<RailPair> ringStart(int stages, int steps, const std::vector<int>& data, const std::set<int>& holding)
{
    if (stages < 2) throw Error(fmt::format("a ring needs at least 2 stages, not {}", stages));
    if (data.empty()) throw Error("a ring's tokens need data");
    for (int value : data)
        if (value != 0 && value != 1) throw Error(fmt::format("ring data are 0 or 1, not {}", value));
    for (int stage : holding)
        if (stage < 1 || stage > stages)
            throw Error(fmt::format("holding stage {} is not one of the ring's stages 1 to {}", stage, stages));
    const bool inverting = steps % 2 != 0;

    // Stage 1 holds token 0. Walking back from it, each holding stage
    // passed on one token more; past the inverting link Q0 is inverted.
    std::vector<RailPair> pairs(static_cast<std::size_t>(stages));
    pairs[0] = streamToken(data, 0);
    int count = 0;
    for (int stage = stages; stage >= 2; --stage) {
        if (holding.count(stage) != 0) ++count;
        const RailPair token = streamToken(data, count);
        pairs[static_cast<std::size_t>(stage - 1)] = inverting ? inverted(token) : token;
    }

    // stage 1 as stage 2 sees it closes the walk
    if (holding.count(1) != 0) ++count;
    if (count != steps)
        throw Error(fmt::format("a ring of {} phase steps needs {} holding stages, not {}", steps, steps, count));
    const RailPair closing = inverting ? inverted(pairs[0]) : pairs[0];
    if (streamToken(data, count) != closing)
        throw Error(fmt::format("the data do not close the ring: stage 1 holds {} where token {} is {}",
                                pairText(closing), count, pairText(streamToken(data, count))));

    checkRingStart(stages, steps, pairs);
    return pairs;
}

void checkRingStart(int stages, int steps, const std::vector<RailPair>& pairs)
{
    if (static_cast<int>(pairs.size()) != stages)
        throw Error(fmt::format("a ring of {} stages needs {} start pairs, not {}", stages, stages, pairs.size()));
    for (const RailPair& pair : pairs)
        for (int rail : pair)
            if (rail != 0 && rail != 1) throw Error(fmt::format("a ring's rails are 0 or 1, not {}", rail));
    const bool inverting = steps % 2 != 0;

    // one rail at most, then the steps
    int phaseSteps = 0;
    for (int i = 1; i <= stages; ++i) {
        if (movingRails(pairs, i, inverting) > 1)
            throw Error(fmt::format("ring stage {} would start passing a D two rails from its pair", i));
        phaseSteps += phaseOf(inputsOf(pairs, i, inverting).data) != phaseOf(pairs[static_cast<std::size_t>(i - 1)]);
    }
    if (phaseSteps != steps)
        throw Error(fmt::format("the ring starts with {} phase steps, not {}", phaseSteps, steps));
}

std::vector<RailPair> ringSequence(int stages, int steps, const std::vector<RailPair>& start, int watch,
                                  std::size_t count)
{
    if (static_cast<int>(start.size()) != stages)
        throw Error(fmt::format("a ring of {} stages needs {} start pairs, not {}", stages, stages, start.size()));
    if (watch < 1 || watch > stages)
        throw Error(fmt::format("watched stage {} is not one of the ring's stages 1 to {}", watch, stages));
    if (count < 1) throw Error("a ring's sequence needs at least its start pair");
    const bool inverting = steps % 2 != 0;

    // A sweep moves every stage that may, in order. The pairs a stage
    // holds do not depend on the order the stages move in.
    std::vector<RailPair> pairs = start;
    std::vector<RailPair> seen = {pairs[static_cast<std::size_t>(watch - 1)]};
    const std::size_t sweeps = (count + 1) * static_cast<std::size_t>(stages);
    for (std::size_t sweep = 0; sweep < sweeps && seen.size() < count; ++sweep) {
        bool moved = false;
        for (int i = 1; i <= stages; ++i) {
            const int rails = movingRails(pairs, i, inverting);
            if (rails == 0) continue;
            if (rails > 1) throw Error(fmt::format("ring stage {} would pass a D two rails from its pair", i));
            pairs[static_cast<std::size_t>(i - 1)] = inputsOf(pairs, i, inverting).data;
            moved = true;
            if (i == watch) seen.push_back(pairs[static_cast<std::size_t>(i - 1)]);
        }
        if (!moved) throw Error("the ring deadlocks: no stage can pass a token");
    }
    if (seen.size() < count)
        throw Error(fmt::format("ring stage {} held {} pairs in {} sweeps, not {}", watch, seen.size(), sweeps, count));
    return seen;
}

int ringPeriod(const std::vector<RailPair>& sequence, int watch)
{
    if (sequence.size() < ringSequenceLength)
        throw Error(fmt::format("stage {}'s sequence holds {} pairs, fewer than the {} its period is found over",
                                watch, sequence.size(), ringSequenceLength));
    for (std::size_t period = 1; period <= 12; ++period) {
        bool repeats = true;
        for (std::size_t j = 1; j + period < ringSequenceLength; ++j)
            repeats = repeats && sequence[j] == sequence[j + period];
        if (!repeats) continue;
        if (12 % period != 0)
            throw Error(fmt::format("stage {}'s sequence repeats every {} tokens, not a whole number of times in "
                                    "the 12 a cycle is taken over",
                                    watch, period));
        return static_cast<int>(period);
    }
    throw Error(fmt::format("stage {}'s sequence does not repeat within 12 tokens", watch));
}

// ----------------------------------------------------------------------
// Ring bench
// ----------------------------------------------------------------------

namespace {

// one closed ring of a bench
struct RingCircuit {
    std::string tag;     // a, b; empty for a lone ring
    std::string rails;   // pair prefix: q, a, b
    std::string phases;  // phase prefix: p, pa, pb
    std::vector<int> data;
    std::set<int> holding;
    int watch = 0;
    std::vector<std::string> label;      // above its netlist
    std::vector<std::string> startNote;  // above its .ic
};

struct RingLayout {
    int stages = 0;
    int steps = 0;
    std::string title;
    std::vector<std::string> about;
    std::vector<RingCircuit> circuits;
    std::vector<std::string> mean;  // above the mean cycle of several
};

const std::vector<std::string> stepNote = {
    "* A largest step of 40 ps, as in pipe8.sp: on ring8k3 at typ every",
    "* delay and the cycle stay within 1 % of a run at 10 ps. The ring runs",
    "* past the fixture's last window so that even at the slow corner its",
    "* watched stage passes 21 tokens."};

// Each layout is chosen by hand: token places and data that give the
// watched stages, between them, every kind of move over whole turns of
// 12 tokens.
const std::vector<RingLayout>& ringLayouts()
{
    static const std::vector<RingLayout> layouts = {
        {4,
         2,
         "Closed 4-stage PTDR1 rings of 2 tokens, cycle against the bound",
         {"* Stage i of ring a holds the pair ai_1, ai_0 and its phase pai; its",
          "* D is stage i-1's pair and its S is pa(i+1), stage 4's being pa1;",
          "* ring b likewise with bi_1, bi_0 and pbi. In each ring two phase",
          "* steps make two tokens and two bubbles. With an even count and no",
          "* inversion a token comes back to a stage as it left, so a stage sees",
          "* only two pairs, one rail apart: one ring cannot move both rails.",
          "* Two rings run side by side, ring a on Q1 and ring b on Q0, so that",
          "* between them every kind occurs as often, as in the fixture's means."},
         {{"a",
           "a",
           "pa",
           {0, 1},
           {2, 4},
           2,
           {"* ring a: Q1 moves, its two tokens carry 0 and 1 on Q1"},
           {"* Stages 2 and 4 hold a token their successor has not taken:",
            "* 00 00 10 10. Stages 1 and 3 pass at once."}},
          {"b",
           "b",
           "pb",
           {0, 0},
           {2, 4},
           2,
           {"* ring b: Q0 moves, both tokens carry 0 on Q1"},
           {"* Stages 2 and 4 hold a token their successor has not taken:",
            "* 00 00 01 01. Stages 1 and 3 pass at once."}}},
         {"* Each ring moves one rail, so the mean of the two weighs the four",
          "* kinds as the fixture's means do."}},
        {8,
         3,
         "Closed 8-stage PTDR1 ring of 3 tokens, cycle against its bound",
         {"* Stage i holds the pair qi_1, qi_0 and its phase pi; its D is stage",
          "* i-1's pair and its S is p(i+1). Three phase steps are odd, so the",
          "* link from stage 8 to stage 1 inverts the phase: stage 1's D is q8_1",
          "* and q8_0 inverted (n8), and stage 8's S is p1 inverted (s8).",
          "* Without the second inverter the ring stops after one token."},
         {{"",
           "q",
           "p",
           {0, 1, 1},
           {1, 4, 6},
           4,
           {},
           {"* Tokens of data 0 1 1 on Q1. Stages 1, 4 and 6 hold a token their",
            "* successor has not taken, so tokens and bubbles lie 3 3 2 apart:",
            "* 00 10 10 10 11 11 01 01. Stages 2, 5 and 7 pass at once, and stage",
            "* 4 then sees 00 10 11 01 11 10 over and over: all four kinds, Q1",
            "* twice as often as Q0."}}},
         {}},
    };
    return layouts;
}

const RingLayout* findLayout(int stages, int steps)
{
    for (const RingLayout& layout : ringLayouts())
        if (layout.stages == stages && layout.steps == steps) return &layout;
    return nullptr;
}

// one ring's nodes and model
class RingNodes {
public:
    RingNodes(const RingCircuit& circuit, int stages, int steps)
        : circuit_(circuit), stages_(stages), inverting_(steps % 2 != 0),
          infix_(circuit.rails == "q" ? "" : circuit.rails)
    {
        start = ringStart(stages, steps, circuit.data, circuit.holding);
        sequence = ringSequence(stages, steps, start, circuit.watch, ringSequenceLength);
    }

    std::vector<RailPair> start;
    std::vector<RailPair> sequence;

    bool inverting() const { return inverting_; }
    const std::string& infix() const { return infix_; }
    std::string rail(int i, int which) const { return fmt::format("{}{}_{}", circuit_.rails, i, which); }
    std::string phase(int i) const { return circuit_.phases + std::to_string(i); }

    // stage i's D rail, 1 or 0
    std::string data(int i, int which) const
    {
        if (i > 1) return rail(i - 1, which);
        if (which == 0 && inverting_) return fmt::format("n{}{}", infix_, stages_);
        return rail(stages_, which);
    }

    std::string select(int i) const
    {
        if (i < stages_) return phase(i + 1);
        return inverting_ ? fmt::format("s{}{}", infix_, stages_) : phase(1);
    }

    // "ring a" or "the ring"
    std::string who() const { return circuit_.tag.empty() ? "the ring" : "ring " + circuit_.tag; }

private:
    const RingCircuit& circuit_;
    int stages_;
    bool inverting_;
    std::string infix_;
};

// netlist, start note and .ic
void ringNetlist(std::vector<std::string>& lines, const RingCircuit& circuit, const RingNodes& nodes, int stages)
{
    if (nodes.inverting()) {
        lines.push_back("* the inverting link");
        lines.push_back(fmt::format("xn{}{}  {}  n{}{}  vdd vss INV_X1", nodes.infix(), stages, nodes.rail(stages, 0),
                                    nodes.infix(), stages));
        lines.push_back(fmt::format("xs{}{}  {}    s{}{}  vdd vss INV_X1", nodes.infix(), stages, nodes.phase(1),
                                    nodes.infix(), stages));
        lines.push_back("");
    }
    lines.push_back("* stages");
    for (int i = 1; i <= stages; ++i) {
        lines.push_back(fmt::format("xl{}{}  {}  {}  {}  {}  {}  vdd vss LEDRLAT", nodes.infix(), i, nodes.data(i, 1),
                                    nodes.data(i, 0), nodes.select(i), nodes.rail(i, 1), nodes.rail(i, 0)));
        lines.push_back(fmt::format("xp{}{}  {}  {}  {}  vdd vss XOR2", nodes.infix(), i, nodes.rail(i, 1),
                                    nodes.rail(i, 0), nodes.phase(i)));
        lines.push_back("");
    }

    // six nodes a line
    lines.insert(lines.end(), circuit.startNote.begin(), circuit.startNote.end());
    std::vector<std::string> items;
    for (int i = 1; i <= stages; ++i) {
        const RailPair& pair = nodes.start[static_cast<std::size_t>(i - 1)];
        items.push_back(fmt::format("v({})={}", nodes.rail(i, 1), pair[0] ? "{vdd}" : "0"));
        items.push_back(fmt::format("v({})={}", nodes.rail(i, 0), pair[1] ? "{vdd}" : "0"));
    }
    for (std::size_t k = 0; k < items.size(); k += 6) {
        std::string line = ".ic";
        for (std::size_t j = k; j < std::min(items.size(), k + 6); ++j) line += " " + items[j];
        lines.push_back(line);
    }
}

// the deck's start check
std::string startCheck(const RingNodes& nodes, int stages, int steps, const std::string& name)
{
    auto list = [&](const std::function<std::string(int)>& node) {
        std::string text;
        for (int i = 1; i <= stages; ++i) text += (i > 1 ? " " : "") + node(i);
        return text;
    };
    std::string who = nodes.who();
    std::string heading = who;
    heading[0] = static_cast<char>(std::toupper(static_cast<unsigned char>(heading[0])));
    return fill(R"deck(* @HEADING@'s start: each latch holds (its D's phase equals S) or passes a D
* one rail or none from its pair, and @K@ phase steps lie around the ring.
set d1_nodes = ( @D1@ )
set d0_nodes = ( @D0@ )
set s_nodes  = ( @S@ )
set q1_nodes = ( @Q1@ )
set q0_nodes = ( @Q0@ )
let steps = 0
let k = 1
while k < @END@
  set nd1 = $d1_nodes[$&k]
  set nd0 = $d0_nodes[$&k]
  set ns  = $s_nodes[$&k]
  set nq1 = $q1_nodes[$&k]
  set nq0 = $q0_nodes[$&k]
  let in1   = v($nd1)[0] gt half
  let in0   = v($nd0)[0] gt half
  let sel   = v($ns)[0] gt half
  let out1  = v($nq1)[0] gt half
  let out0  = v($nq0)[0] gt half
  let moves = (in1 ne out1) + (in0 ne out0)
  let steps = steps + ((in1 ne in0) ne (out1 ne out0))
  if (((in1 ne in0) ne sel) > 0) and (moves > 1)
    echo "@DECK@: @WHO@'s stage $&k starts passing a D two rails from its pair"
    let failed = 1
  end
  let k = k + 1
end
if steps ne @K@
  echo "@DECK@: @WHO@ starts with $&steps phase steps, not @K@"
  let failed = 1
end
)deck",
                {{"HEADING", heading},
                 {"K", std::to_string(steps)},
                 {"D1", list([&](int i) { return nodes.data(i, 1); })},
                 {"D0", list([&](int i) { return nodes.data(i, 0); })},
                 {"S", list([&](int i) { return nodes.select(i); })},
                 {"Q1", list([&](int i) { return nodes.rail(i, 1); })},
                 {"Q0", list([&](int i) { return nodes.rail(i, 0); })},
                 {"END", std::to_string(stages + 1)},
                 {"DECK", name},
                 {"WHO", who}});
}

// cycle and watched pairs
std::string cycleBlock(const RingCircuit& circuit, const RingNodes& nodes, const std::string& name,
                       const std::string& cycle)
{
    const int watch = circuit.watch;
    const int period = ringPeriod(nodes.sequence, watch);
    const int turns = 12 / period;
    std::string shown, high, low;
    for (std::size_t j = 1; j <= static_cast<std::size_t>(period); ++j)
        shown += (j > 1 ? " " : "") + pairText(nodes.sequence[j]);
    for (std::size_t j = 9; j <= 20; ++j) {
        high += (j > 9 ? " " : "") + std::to_string(nodes.sequence[j][0]);
        low += (j > 9 ? " " : "") + std::to_string(nodes.sequence[j][1]);
    }
    const std::string whose = nodes.who() + "'s";
    return fill(R"deck(* The kinds differ in delay, so @WHOSE@ cycle is taken over a whole
* number of turns of stage @W@'s sequence, @SHOWN@: tokens 9 to
* 20, @TURNS@.
let hit = -1
meas tran hit when v(@P@)=half cross=8
let ta  = hit
let hit = -1
meas tran hit when v(@P@)=half cross=20
let tb  = hit
if (ta < 0) or (tb < ta)
  echo "@DECK@: @WHOSE@ stage @W@ passed fewer than 20 tokens"
  let failed = 1
end
let @CYCLE@ = (tb - ta) / 12 * 1e9

* Stage @W@ must hold each of tokens 9 to 20, read halfway to the next.
compose want1 values @HIGH@
compose want0 values @LOW@
let j = 9
while j < 21
  let n   = j + 1
  let hit = -1
  meas tran hit when v(@P@)=half cross=$&j
  let before = hit
  let hit = -1
  meas tran hit when v(@P@)=half cross=$&n
  let after = hit
  let mid   = (before + after) / 2
  let at    = floor(mean(time lt mid) * points + 0.5) - 1
  let wrong = ((v(@Q1@)[at] gt half) ne want1[j - 9]) or ((v(@Q0@)[at] gt half) ne want0[j - 9])
  if (before < 0) or (after < before) or (wrong > 0)
    echo "@DECK@: @WHOSE@ stage @W@ lacks token $&j or holds a wrong one"
    let failed = 1
  end
  let j = j + 1
end
)deck",
                {{"WHOSE", whose},
                 {"W", std::to_string(watch)},
                 {"SHOWN", shown},
                 {"TURNS", std::to_string(turns) + (turns == 1 ? " turn" : " turns")},
                 {"P", nodes.phase(watch)},
                 {"DECK", name},
                 {"CYCLE", cycle},
                 {"HIGH", high},
                 {"LOW", low},
                 {"Q1", nodes.rail(watch, 1)},
                 {"Q0", nodes.rail(watch, 0)}});
}

// cycle_ns alone, else cycle_a_ns
std::string cycleName(const RingLayout& layout, const RingCircuit& circuit)
{
    return layout.circuits.size() > 1 ? "cycle_" + circuit.tag + "_ns" : "cycle_ns";
}

std::string withoutTrailingNewlines(std::string text)
{
    while (!text.empty() && text.back() == '\n') text.pop_back();
    return text;
}

const RingLayout& layoutOf(int stages, int steps)
{
    checkRing(stages, steps);
    return *findLayout(stages, steps);
}

}  // namespace

const std::vector<std::pair<int, int>>& ringPairs()
{
    static const std::vector<std::pair<int, int>> pairs = [] {
        std::vector<std::pair<int, int>> found;
        for (const RingLayout& layout : ringLayouts()) found.emplace_back(layout.stages, layout.steps);
        return found;
    }();
    return pairs;
}

void checkRing(int stages, int steps)
{
    if (stages < 4) throw Error(fmt::format("a ring needs at least 4 stages; {} given", stages));
    if (steps < 1)
        throw Error(fmt::format("a ring needs at least one phase step to move a token (--ring 1 or more); {} given",
                                steps));
    if (steps > stages - 1)
        throw Error(fmt::format("a ring of {} stages holds at most {} phase steps, so that a bubble is left for a "
                                "token to move into; {} given",
                                stages, stages - 1, steps));
    if (findLayout(stages, steps) != nullptr) return;
    std::string known;
    for (const auto& [count, phaseSteps] : ringPairs())
        known += fmt::format("{}--stages {} --ring {}", known.empty() ? "" : ", ", count, phaseSteps);
    throw Error(fmt::format("no ring layout for {} stages and {} phase steps (rings: {}); each layout's token "
                            "places, data and watched stage are chosen so that the watched stages move both rails "
                            "between them over whole turns of the 12 tokens measured, and each was checked in "
                            "ngspice",
                            stages, steps, known));
}

std::string ringName(int stages, int steps) { return fmt::format("ring{}k{}", stages, steps); }

std::string ringBench(int stages, int steps)
{
    const RingLayout& layout = layoutOf(stages, steps);
    const std::string name = ringName(stages, steps);
    const std::string bar = withoutTrailingNewlines(rule);
    std::vector<RingNodes> rings;
    for (const RingCircuit& circuit : layout.circuits) rings.emplace_back(circuit, stages, steps);
    const bool several = rings.size() > 1;
    std::vector<std::string> lines = {"* " + name + ".sp",
                                      bar,
                                      "* " + layout.title,
                                      bar,
                                      fmt::format("* Written by cilt pipe --stages {} --ring {} --bench FILE", stages,
                                                  steps),
                                      "",
                                      "* supplies",
                                      "vdd  vdd 0 {vdd}",
                                      "vss  vss 0 0",
                                      "",
                                      bar,
                                      several ? "* Rings" : "* Ring",
                                      bar,
                                      ""};

    // rings
    lines.insert(lines.end(), layout.about.begin(), layout.about.end());
    lines.push_back("");
    for (std::size_t k = 0; k < rings.size(); ++k) {
        const RingCircuit& circuit = layout.circuits[k];
        if (!circuit.label.empty()) {
            lines.insert(lines.end(), circuit.label.begin(), circuit.label.end());
            lines.push_back("");
        }
        ringNetlist(lines, circuit, rings[k], stages);
        lines.push_back("");
    }

    // fixture
    lines.push_back(withoutTrailingNewlines(section("Delay fixture") + "\n" + fixtureAboutRing + fixtureText + "\n" +
                                            section("Fixture schedule") + "\n" + scheduleText));
    lines.push_back("");

    // run, start checks and fixture figures
    lines.insert(lines.end(), {bar, "* Run and figures", bar, "", ".control"});
    lines.insert(lines.end(), stepNote.begin(), stepNote.end());
    lines.insert(lines.end(), {"tran 10p 80n 0 40p", "", "let points = length(time)", "let half   = vecmax(v(vdd)) / 2",
                               "let failed = 0", ""});
    for (const RingNodes& ring : rings) lines.push_back(startCheck(ring, stages, steps, name));
    lines.push_back(withoutTrailingNewlines(fill(fixtureFiguresText, {{"DECK", name}})));
    lines.push_back("");

    // cycles
    std::vector<std::string> cycles;
    for (std::size_t k = 0; k < rings.size(); ++k) {
        cycles.push_back(cycleName(layout, layout.circuits[k]));
        lines.push_back(cycleBlock(layout.circuits[k], rings[k], name, cycles.back()));
    }
    if (several) {
        lines.insert(lines.end(), layout.mean.begin(), layout.mean.end());
        std::string sum;
        for (const std::string& cycle : cycles) sum += (sum.empty() ? "" : " + ") + cycle;
        lines.push_back(fmt::format("let cycle_ns = ({}) / {}", sum, cycles.size()));
        lines.push_back("");
    }

    // bound
    lines.insert(lines.end(),
                 {fmt::format("* The bound: a token's own round t_f + t_c + t_d, {} tokens each", steps),
                  fmt::format("* crossing {} stages at t_f, and {} bubbles each crossing {} stages at", stages,
                              stages - steps, stages),
                  "* t_c + t_d.", "let loop_ns    = t_f_ns + t_c_ns + t_d_ns",
                  fmt::format("let tokens_ns  = {} * t_f_ns / {}", stages, steps),
                  fmt::format("let bubbles_ns = {} * (t_c_ns + t_d_ns) / {}", stages, stages - steps),
                  "let bound_ns   = loop_ns", "let largest    = 1", "if tokens_ns > bound_ns",
                  "  let bound_ns = tokens_ns", "  let largest  = 2", "end", "if bubbles_ns > bound_ns",
                  "  let bound_ns = bubbles_ns", "  let largest  = 3", "end", "if bound_ns > 0",
                  "  let ratio = cycle_ns / bound_ns"});
    if (several)
        for (const RingCircuit& circuit : layout.circuits)
            lines.push_back(fmt::format("  let ratio_{} = cycle_{}_ns / bound_ns", circuit.tag, circuit.tag));
    lines.insert(lines.end(), {"else", fmt::format("  echo \"{}: the fixture gave no delays\"", name),
                               "  let failed = 1", "end", "if time[points - 1] < tend",
                               fmt::format("  echo \"{}: the run ended before the fixture's last window\"", name),
                               "  let failed = 1", "end", "if failed", "  let ratio = 1000"});
    if (several)
        for (const RingCircuit& circuit : layout.circuits)
            lines.push_back(fmt::format("  let ratio_{} = 1000", circuit.tag));
    lines.insert(lines.end(), {"end", ""});

    // prints
    lines.push_back(withoutTrailingNewlines(kindPrintText));
    lines.push_back("print t_f_ns t_c_ns t_d_ns");
    if (several) {
        std::string names;
        for (const std::string& cycle : cycles) names += " " + cycle;
        for (const RingCircuit& circuit : layout.circuits) names += " ratio_" + circuit.tag;
        lines.push_back("print" + names);
    }
    lines.insert(lines.end(), {"print loop_ns tokens_ns bubbles_ns", "print cycle_ns bound_ns ratio",
                               "if largest eq 1", "  echo \"largest_term = loop\"", "end", "if largest eq 2",
                               "  echo \"largest_term = tokens\"", "end", "if largest eq 3",
                               "  echo \"largest_term = bubbles\"", "end", "print largest", ".endc", "",
                               ".end", ""});

    std::string deck;
    for (std::size_t k = 0; k < lines.size(); ++k) deck += (k > 0 ? "\n" : "") + lines[k];
    return deck;
}

std::vector<std::string> ringFigures(int stages, int steps)
{
    const RingLayout& layout = layoutOf(stages, steps);
    std::vector<std::string> names = fixtureFigures();
    if (layout.circuits.size() > 1) {
        for (const RingCircuit& circuit : layout.circuits) names.push_back(cycleName(layout, circuit));
        for (const RingCircuit& circuit : layout.circuits) names.push_back("ratio_" + circuit.tag);
    }
    for (const char* name : {"loop_ns", "tokens_ns", "bubbles_ns", "cycle_ns", "bound_ns", "ratio", "largest"})
        names.push_back(name);
    return names;
}

// ----------------------------------------------------------------------
// Ring bound
// ----------------------------------------------------------------------

RingBound ringBound(int stages, int steps, double forward, double completion, double phase)
{
    if (steps < 1 || steps >= stages)
        throw Error(fmt::format("a ring of {} stages and {} phase steps has no bound: it needs 1 to {} steps", stages,
                                steps, stages - 1));
    for (double delay : {forward, completion, phase})
        if (!(delay > 0) || !std::isfinite(delay))
            throw Error(fmt::format("a ring's delays must be above zero, not {} ns", delay));

    RingBound bound;
    bound.loop = forward + completion + phase;
    bound.tokens = stages * forward / steps;
    bound.bubbles = stages * (completion + phase) / (stages - steps);
    bound.bound = bound.loop;
    bound.largest = "loop";
    if (bound.tokens > bound.bound) {
        bound.bound = bound.tokens;
        bound.largest = "tokens";
    }
    if (bound.bubbles > bound.bound) {
        bound.bound = bound.bubbles;
        bound.largest = "bubbles";
    }
    return bound;
}

RingRow readRingRun(const std::string& text, int stages, int steps, const std::string& corner,
                    const std::string& folder)
{
    const RingLayout& layout = layoutOf(stages, steps);
    std::map<std::string, std::size_t> expect;
    for (const std::string& name : ringFigures(stages, steps)) expect[name] = 1;
    RunResult result = readRunOutput(text, expect, folder);
    auto figure = [&](const std::string& name) { return result.at(name).front(); };

    refuseMarked(figure("ratio"), text, ringName(stages, steps), folder);
    checkSlews(result, folder);

    RingRow row;
    row.corner = corner;
    row.forward = figure("t_f_ns");
    row.completion = figure("t_c_ns");
    row.phase = figure("t_d_ns");
    row.cycle = figure("cycle_ns");
    if (!(row.cycle > 0))
        throw Error(fmt::format("{}: a ring's cycle must be above zero, not {} ns", folder, row.cycle));
    try {
        row.bound = ringBound(stages, steps, row.forward, row.completion, row.phase);
    } catch (const Error& failure) {
        throw Error(folder + ": " + failure.what());
    }
    row.ratio = row.cycle / row.bound.bound;

    // deck sums against the reader's
    auto agree = [&](const std::string& name, double expected) {
        if (std::abs(figure(name) - expected) > ringTolerance)
            throw Error(fmt::format("{}: the deck's {} {} is not {:.6f} from its own figures", folder, name,
                                    figure(name), expected));
    };
    agree("loop_ns", row.bound.loop);
    agree("tokens_ns", row.bound.tokens);
    agree("bubbles_ns", row.bound.bubbles);
    agree("bound_ns", row.bound.bound);
    agree("ratio", row.ratio);
    if (layout.circuits.size() > 1) {
        double sum = 0;
        for (const RingCircuit& circuit : layout.circuits) {
            const double cycle = figure(cycleName(layout, circuit));
            agree("ratio_" + circuit.tag, cycle / row.bound.bound);
            sum += cycle;
        }
        agree("cycle_ns", sum / static_cast<double>(layout.circuits.size()));
    }

    // a near tie may name the other term
    const double largest = figure("largest");
    const std::vector<std::pair<std::string, double>> terms = {
        {"loop", row.bound.loop}, {"tokens", row.bound.tokens}, {"bubbles", row.bound.bubbles}};
    if (largest != 1 && largest != 2 && largest != 3)
        throw Error(fmt::format("{}: the deck's largest term {} is not 1, 2 or 3", folder, largest));
    const auto& [named, value] = terms[static_cast<std::size_t>(largest) - 1];
    if (std::abs(value - row.bound.bound) > ringTolerance)
        throw Error(fmt::format("{}: the deck names {} the largest term, yet {} is larger", folder, named,
                                row.bound.largest));
    return row;
}

std::string ringTable(const std::vector<RingRow>& rows)
{
    std::string text = fmt::format("{:<8}{:>9}{:>9}{:>9}{:>10}{:>11}{:>12}{:>10}{:>10}{:>8}  {}\n", "corner", "t_f_ns",
                                    "t_c_ns", "t_d_ns", "loop_ns", "tokens_ns", "bubbles_ns", "bound_ns", "cycle_ns",
                                    "ratio", "largest");
    for (const RingRow& row : rows)
        text += fmt::format("{:<8}{:>9.4f}{:>9.4f}{:>9.4f}{:>10.4f}{:>11.4f}{:>12.4f}{:>10.4f}{:>10.4f}{:>8.4f}  {}\n",
                            row.corner, row.forward, row.completion, row.phase, row.bound.loop, row.bound.tokens,
                            row.bound.bubbles, row.bound.bound, row.cycle, row.ratio, row.bound.largest);
    return text;
}

// ----------------------------------------------------------------------
// Ring runs
// ----------------------------------------------------------------------

std::string ringDeck(int stages, int steps, const Corner& corner, const PipeSetup& setup)
{
    return runHead(ringName(stages, steps), corner, setup) +
           withEchoes(ringBench(stages, steps), ringFigures(stages, steps));
}

std::vector<RingRow> measureRing(int stages, int steps, const std::vector<const Corner*>& chosen,
                                 const PipeSetup& setup, const SimulatorSetup& simulator, int workers,
                                 const std::function<void(std::size_t, std::size_t)>& progress)
{
    checkRing(stages, steps);
    auto deckAt = [&](const Corner& corner) { return ringDeck(stages, steps, corner, setup); };
    const std::vector<CornerRun> runs = runCorners(ringName(stages, steps), chosen, deckAt,
                                                   ringFigures(stages, steps), setup, simulator, workers, progress);

    std::vector<RingRow> rows;
    for (std::size_t k = 0; k < runs.size(); ++k)
        rows.push_back(readRingRun(runs[k].output, stages, steps, chosen[k]->name, runs[k].folder));
    writeFigures(ringName(stages, steps), chosen, runs, setup);
    return rows;
}

}  // namespace cilt
