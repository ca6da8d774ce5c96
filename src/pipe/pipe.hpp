// ======================================================================
// pipe.hpp
// Pipeline and ring benches, their runs and tables
// ======================================================================
#pragma once

#include <array>
#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "char/characterise.hpp"
#include "spice/ngspice.hpp"

namespace cilt {

// ----------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------

// known structures
const std::vector<std::string>& pipeStructures();

// Refuses a structure not known
void checkStructure(const std::string& structure);

// Refuses a structure not known, and a stage count that is odd or below
// 4: the delays are taken at the middle stage N/2, between two others.
void checkPipe(int stages, const std::string& structure);

// signoff's bench deck
std::string pipeBench(int stages, const std::string& structure);

// cells a bench instantiates
const std::vector<std::string>& pipeCells();

// token kinds the fixture measures: q1_rise, q0_rise, q1_fall, q0_fall
const std::vector<std::string>& fixtureKinds();

// The delay fixture's figures, as every bench prints them: t_f, t_c and
// t_d of each kind, the 20 to 80 % slews of their inputs (d_slew, s_slew,
// q_slew), then the means t_f_ns, t_c_ns and t_d_ns.
const std::vector<std::string>& fixtureFigures();

// figures a bench prints
const std::vector<std::string>& pipeFigures();

// ----------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------

// signed error in %, measured above zero
double errorPercent(double predicted, double measured);

// the deck's failure mark
constexpr double failureMark = 1000;

// The deck's own error_pct may stray this far (percentage points) from
// its predicted and measured figures as the run echoes them.
constexpr double errorTolerance = 0.01;

struct PipeRow {
    std::string corner;
    double forward = 0;     // t_f, ns
    double completion = 0;  // t_c, ns
    double phase = 0;       // t_d, ns
    double predicted = 0;   // ns
    double cycle = 0;       // ns
    double error = 0;       // %, signed
    double dToS = 0;        // ns
};

// the echoed reasons of deck `name`, such as pipe4, joined
std::string echoedReasons(const std::string& text, const std::string& name);

// A corner's row from a run's output. Refuses what the pool's reader
// refuses, a run that the deck marked failed (with the reasons it echoed),
// a slew not above zero, and an error_pct that disagrees with the run's
// own predicted and cycle.
PipeRow readPipeRun(const std::string& text, int stages, const std::string& corner, const std::string& folder);

// one row a corner
std::string pipeTable(const std::vector<PipeRow>& rows);

// A corner's figures file: a `name value` line a figure, sorted by name.
std::string figuresText(const std::map<std::string, double>& figures);

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

// every bench cell's extracted netlist
void checkPipeNetlists(const std::string& folder);

struct PipeSetup {
    std::string deviceModels;  // the kit's corner library
    std::string netlists;      // folder of the extracted CELL.spice
    std::string runFolder;     // one subfolder a corner
};

// The run deck at a corner: the corner's models and the extracted cells,
// then the bench with each figure echoed again for the pool's reader.
std::string pipeDeck(int stages, const std::string& structure, const Corner& corner, const PipeSetup& setup);

// Runs every corner on the pool and reads each row. A failed run is named
// with the reasons its deck echoed. Each run's times go to
// pipeN_runs.tsv; once every row is read, each corner's figures go to
// pipeN_CORNER.figures, as figuresText writes them.
std::vector<PipeRow> measurePipe(int stages, const std::string& structure, const std::vector<const Corner*>& chosen,
                                 const PipeSetup& setup, const SimulatorSetup& simulator, int workers,
                                 const std::function<void(std::size_t, std::size_t)>& progress = {});

// ----------------------------------------------------------------------
// Ring model
// ----------------------------------------------------------------------

// a stage's pair: Q1, Q0
using RailPair = std::array<int, 2>;

// The start pairs of a ring of `stages` latches with `steps` phase steps,
// its tokens carrying `data` on Q1 in turn. The stages in `holding` hold
// a token their successor has not taken, one a phase step. An odd step
// count closes the ring through an inverting link on Q0. Refuses data
// that do not close the ring, and a start checkRingStart refuses.
std::vector<RailPair> ringStart(int stages, int steps, const std::vector<int>& data, const std::set<int>& holding);

// As the deck checks its start: refuses a stage that would pass a D two
// rails from its pair, and phase steps around the ring other than `steps`.
void checkRingStart(int stages, int steps, const std::vector<RailPair>& pairs);

// The first `count` pairs stage `watch` holds, its start pair first.
// Refuses a deadlock and a move of both rails at once.
std::vector<RailPair> ringSequence(int stages, int steps, const std::vector<RailPair>& start, int watch,
                                  std::size_t count);

// Pairs a bench's ring sequence holds: token 0, then tokens 1 to 51.
constexpr std::size_t ringSequenceLength = 52;

// The period of stage `watch`'s sequence, found over tokens 1 to 51.
// Refuses a shorter sequence, and a period that does not divide the 12
// tokens a ring's cycle is taken over.
int ringPeriod(const std::vector<RailPair>& sequence, int watch);

// ----------------------------------------------------------------------
// Ring bench
// ----------------------------------------------------------------------

// (stages, steps) of every ring with a layout
const std::vector<std::pair<int, int>>& ringPairs();

// Refuses fewer than 4 stages, fewer than one phase step, no bubble, and
// a pair without a layout.
void checkRing(int stages, int steps);

// such as ring8k3
std::string ringName(int stages, int steps);

// a closed ring's bench deck
std::string ringBench(int stages, int steps);

// figures a ring bench prints
std::vector<std::string> ringFigures(int stages, int steps);

// ----------------------------------------------------------------------
// Ring bound
// ----------------------------------------------------------------------

struct RingBound {
    double loop = 0;       // t_f + t_c + t_d, ns
    double tokens = 0;     // N t_f / K, ns
    double bubbles = 0;    // N (t_c + t_d) / (N - K), ns
    double bound = 0;      // the largest of the three, ns
    std::string largest;  // loop, tokens or bubbles; the earlier on a tie
};

// the cycle bound of a ring of `stages` with `steps` phase steps
RingBound ringBound(int stages, int steps, double forward, double completion, double phase);

// A ring deck's figures may stray this far (ns, and for the ratio) from
// what the reader computes from its delays and cycle.
constexpr double ringTolerance = 1e-4;

struct RingRow {
    std::string corner;
    double forward = 0;     // t_f, ns
    double completion = 0;  // t_c, ns
    double phase = 0;       // t_d, ns
    RingBound bound;
    double cycle = 0;  // ns
    double ratio = 0;  // cycle over bound
};

// A corner's row from a ring run's output. Refuses what the pool's reader
// refuses, a run the deck marked failed (with the reasons it echoed), a
// slew not above zero, and a bound, largest term, ratio or mean cycle
// that disagrees with the run's own delays and cycles.
RingRow readRingRun(const std::string& text, int stages, int steps, const std::string& corner,
                    const std::string& folder);

// one row a corner
std::string ringTable(const std::vector<RingRow>& rows);

// The ring's run deck at a corner, as pipeDeck. Its failure flag is left
// unprinted, as the pool's reader takes any line holding "failed" for a
// failure; a failed run shows as ratio 1000.
std::string ringDeck(int stages, int steps, const Corner& corner, const PipeSetup& setup);

// Runs every corner on the pool and reads each row, as measurePipe. Each
// run's times go to ringNkK_runs.tsv, and its figures to
// ringNkK_CORNER.figures.
std::vector<RingRow> measureRing(int stages, int steps, const std::vector<const Corner*>& chosen,
                                 const PipeSetup& setup, const SimulatorSetup& simulator, int workers,
                                 const std::function<void(std::size_t, std::size_t)>& progress = {});

}  // namespace cilt
