// ======================================================================
// characterise.hpp
// Corners, arcs, tables and the characterisation of one cell
// ======================================================================
#pragma once

#include <functional>
#include <map>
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

// Input transitions are 20 to 80 % times of a straight ramp, and delays run
// from 50 % of the input to 50 % of the output.
struct Grid {
    std::vector<double> slews;  // ns
    std::vector<double> loads;  // pF
};

const Grid& grid();
constexpr double slewLow = 0.2;
constexpr double slewHigh = 0.8;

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
};

// Fills groups, leakage states and pin runs from the next-state function:
// every state reachable from a determined one, every single input move.
void deriveArcs(CellPlan& plan);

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
};

// Per grid point, the slowest event's delay and slew, and the largest energy
// of any event.
EdgeTables slowest(const std::vector<EdgeTables>& candidates);

struct CharacteriseSetup {
    std::string netlist;     // extracted cell netlist
    std::string runFolder;   // one subfolder a run
    std::string deviceModels;
    SimulatorSetup simulator;
    int workers = 1;
    std::function<void(std::size_t, std::size_t)> progress;
};

// Decks for every event, capacitance and leakage run of a cell at a corner
std::vector<RunRequest> planRuns(const CellPlan& plan, const Corner& corner, const CharacteriseSetup& setup);

CellResult characterise(const CellPlan& plan, const Corner& corner, double area, const CharacteriseSetup& setup);

}  // namespace cilt
