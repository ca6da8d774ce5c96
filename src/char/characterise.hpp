// ======================================================================
// characterise.hpp
// Corners, arcs, tables and the characterisation of one cell
// ======================================================================
#pragma once

#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "spice/ngspice.hpp"

namespace cilt {

// ----------------------------------------------------------------------
// Corners and grid
// ----------------------------------------------------------------------

struct Corner {
    std::string name;
    std::string process;  // section of the kit's corner library
    double vdd = 0;       // V
    double temperature = 0;
};

const std::vector<Corner>& corners();
const Corner& findCorner(const std::string& name);

// corners from a comma list, each known and given once, at least one
std::vector<const Corner*> findCorners(const std::string& list);

// Input transitions are 20 to 80 % times of a straight ramp, and delays run
// from 50 % of the input to 50 % of the output.
struct Grid {
    std::vector<double> slews;  // ns
    std::vector<double> loads;  // pF
};

const Grid& grid();
constexpr double slewLow = 0.2;
constexpr double slewHigh = 0.8;

// Constraint tables: related transitions down, constrained transitions
// across, and the one load on every output while they are searched
struct CheckGrid {
    std::vector<double> related;      // ns
    std::vector<double> constrained;  // ns
    double load = 0;                  // pF
};

const CheckGrid& checkGrid();
// A search narrows each boundary to 1 % of its lag, or to 2 ps where that
// is wider, and reports the bound on the passing side.
constexpr double checkResolution = 2e-12;  // s
constexpr double checkShare = 0.01;

// the widest interval that a search may leave around a boundary at `lag` (s)
double checkWidth(double lag);

// A constraint is its boundary moved out by 10 % of its size, at most
// 20 ps. The boundary shifts by up to 10 ps with the cell's history (what
// it did some ns before), and signoff's arcs check wants the cell
// disturbed 30 % short of the figure, which the 10 % leaves room for.
double guarded(double boundary);  // ns

// ----------------------------------------------------------------------
// Cell plans
// ----------------------------------------------------------------------

using Vector = std::map<std::string, int>;

// Inputs step through `setup` (the first vector from the start), then
// `pin` moves to `to` along the table's ramp.
struct Event {
    std::vector<Vector> setup;
    std::string pin;
    int to = 0;
};

// One Liberty timing group: the output's rise and fall events that its
// `when` allows. Each list holds every side state; the slowest is kept.
struct TimingGroup {
    std::string related;
    std::string output;
    std::string sense;  // positive_unate, negative_unate
    std::string when;   // Liberty condition, "" for none
    std::string condition;  // the same in Verilog, for specify
    std::vector<Event> rise;
    std::vector<Event> fall;
};

struct LeakageState {
    std::string when;
    std::vector<Vector> setup;
};

// An input's own run: it rises from the end of `setup` and falls back.
// Where `quiet`, no output moves, and its energy is the pin's internal power.
struct PinRun {
    std::vector<Vector> setup;
    bool quiet = false;
};

// Two inputs moved in both orders from one state. With `constrained`
// first the outputs end at `first` after `firstFlips` wire flips, with
// `related` first at `second` after `secondFlips`.
struct OrderEvent {
    std::vector<Vector> setup;
    unsigned outputs = 0;  // the state's outputs, a bit mask in the order of `outputs`
    int constrainedTo = 0;
    int relatedTo = 0;
    unsigned first = 0;
    unsigned second = 0;
    int firstFlips = 0;
    int secondFlips = 0;
};

// The Liberty constraints of one input against one edge of another:
// setup and hold, or recovery and removal where the constrained input
// forces the outputs at one level. Lists are by the constrained edge.
struct CheckGroup {
    std::string constrained;
    std::string related;
    bool relatedRises = true;
    bool asynchronous = false;
    std::string when;       // Liberty condition, "" for none
    std::string condition;  // the same in Verilog
    std::vector<OrderEvent> rise;
    std::vector<OrderEvent> fall;
};

// The next output levels from the input levels and the present outputs,
// both as bit masks in the order of `inputs` and `outputs`.
using NextState = std::function<unsigned(unsigned inputs, unsigned outputs)>;

struct CellPlan {
    std::string name;
    std::vector<std::string> ports;  // the netlist's order
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    NextState next;
    std::map<std::string, std::string> functions;  // output pin to Liberty function
    bool stateful = false;                         // functions are state_function of a statetable
    std::string extra;                             // the statetable group
    std::vector<TimingGroup> groups;
    std::vector<LeakageState> leakage;
    std::map<std::string, PinRun> pinRuns;
    std::vector<Vector> starts;            // first vectors of every route, all that set a state where empty
    std::vector<std::string> references;  // inputs that may be a constraint's related pin, first preferred
    std::vector<std::string> constrained;  // the only inputs that get constraints, all where empty
    // Where set, arcs and leakage states are taken with every input that
    // plays no part (before and after the move) held low, and conditions
    // leave such inputs out.
    bool idleLow = false;
    std::vector<CheckGroup> checks;
    // Timing of the decks. A setup move that changes an output waits
    // setupStep, one that changes none quietStep; the event's outputs get
    // window to settle, and a constraint search reaches checkReach either
    // way and gives the outputs checkWindow after the later ramp.
    double setupStep = 2e-9;
    double quietStep = 2e-9;
    double window = 12e-9;
    double checkReach = 1.2e-9;
    double checkWindow = 2.5e-9;
};

// Fills groups, leakage states and pin runs from the next-state function:
// every state reachable from a determined one, every single input move.
// Where the plan names references, also the checks: every state and pair
// of input moves whose two orders end apart.
void deriveArcs(CellPlan& plan);

// A vector as a mask in the order of the plan's inputs, and the outputs
// once they hold at some inputs
unsigned inputMask(const CellPlan& plan, const Vector& vector);
unsigned settledOutputs(const CellPlan& plan, unsigned inputs, unsigned outputs);

const std::vector<CellPlan>& cellPlans();
const CellPlan& findPlan(const std::string& cell);

// ----------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------

using Table = std::vector<std::vector<double>>;  // [slew][load]

struct EdgeTables {
    Table delay;   // ns
    Table slew;    // ns
    Table energy;  // pJ, internal
    bool present = false;
};

struct GroupResult {
    EdgeTables rise;
    EdgeTables fall;
};

// ns, [related][constrained]; setup also stands for recovery, hold for removal
struct CheckTables {
    Table setup;
    Table hold;
    bool present = false;
};

struct CheckResult {
    CheckTables rise;
    CheckTables fall;
};

struct CellResult {
    std::string cell;
    std::string corner;
    double area = 0;                              // um2
    std::map<std::string, double> riseCapacitance;  // pF
    std::map<std::string, double> fallCapacitance;
    std::map<std::string, std::vector<double>> riseEnergy;  // pJ per slew, quiet pins only
    std::map<std::string, std::vector<double>> fallEnergy;
    std::vector<double> leakage;                   // nW, one per plan state
    std::vector<GroupResult> groups;               // one per plan group
    std::vector<CheckResult> checks;               // one per plan check
};

// Per grid point, the slowest event's delay and slew, and the largest energy
// of any event.
EdgeTables slowest(const std::vector<EdgeTables>& candidates);

// Per grid point, the largest setup and the largest hold of any state
CheckTables strictest(const std::vector<CheckTables>& candidates);

struct CharacteriseSetup {
    std::string netlist;     // extracted cell netlist
    std::string runFolder;   // one subfolder a run
    std::string deviceModels;
    // Where above 0, delay and pin runs take this fixed largest step (s)
    // instead of letting the truncation error set it: a reference to
    // check the usual runs against.
    double fixedStep = 0;
};

// A route's state, saved once at the end of its setup and restored with
// .ic of every node into each deck that starts from it, so no deck replays
// its setup or finds a cold operating point. Searches keep their own
// schedule (setup vectors 2 ns apart), so their states are kept apart.
struct StateKey {
    std::vector<Vector> route;
    bool search = false;
    bool operator<(const StateKey& other) const;
};

// each saved state as the .ic lines of every node
using StateBank = std::map<StateKey, std::string>;

struct StateRequest {
    StateKey key;
    std::vector<std::string> nodes;  // as ngspice names them: outputs, then xdut.NET
    RunRequest run;
};

// The nodes whose voltages make up a state: the cell's outputs and every
// net inside it. Refuses a netlist without the cell's subcircuit or ports.
std::vector<std::string> cellNodes(const std::string& netlist, const CellPlan& plan, const std::string& origin);

// one run for each distinct route of a cell at a corner
std::vector<StateRequest> planStates(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                                     const std::vector<std::string>& nodes);

// A saved state as .ic lines. Refuses a node without its one value, a
// value outside the supply, and outputs that do not hold the route's levels.
std::string restoreLines(const CellPlan& plan, const Corner& corner, const StateRequest& request,
                         const RunResult& result);

// Decks for every event, capacitance and leakage run of a cell at a corner,
// each from its route's saved state
std::vector<RunRequest> planRuns(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup,
                                 const StateBank& states);

// The setup and hold in ns of one point of a run's searches, in the
// grid's order. Refuses a search whose state was not reached, whose far
// ends do not give the two orders' outcomes, or that left an interval
// wider than checkWidth.
void readSearch(const RunResult& result, std::size_t point, const std::string& folder, double& setup, double& hold);

// The tables of one cell from the results of its planned runs, in order
CellResult assemble(const CellPlan& plan, const Corner& corner, double area, const std::vector<RunRequest>& runs,
                    const std::vector<RunResult>& results);

}  // namespace cilt
