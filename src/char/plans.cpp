// ======================================================================
// plans.cpp
// Cell functions and the arcs, side states and states they give
// ======================================================================
#include <deque>
#include <map>
#include <set>
#include <sstream>

#include "char/characterise.hpp"
#include "geometry/error.hpp"

namespace cilt {

// ----------------------------------------------------------------------
// Arcs from the next-state function
// ----------------------------------------------------------------------

namespace {

struct State {
    unsigned inputs = 0;
    unsigned outputs = 0;
    bool operator<(const State& other) const
    {
        return inputs != other.inputs ? inputs < other.inputs : outputs < other.outputs;
    }
};

bool bit(unsigned mask, std::size_t index) { return (mask >> index) & 1u; }

Vector vectorOf(const CellPlan& plan, unsigned inputs)
{
    Vector vector;
    for (std::size_t i = 0; i < plan.inputs.size(); ++i) vector[plan.inputs[i]] = bit(inputs, i);
    return vector;
}

// Liberty and Verilog conditions on some pins' levels
std::string libertyTerm(const std::vector<std::pair<std::string, bool>>& levels)
{
    std::string text;
    for (const auto& [pin, high] : levels) text += (text.empty() ? "" : " & ") + std::string(high ? "" : "!") + pin;
    return text;
}

std::string verilogTerm(const std::vector<std::pair<std::string, bool>>& levels)
{
    std::string text;
    for (const auto& [pin, high] : levels)
        text += (text.empty() ? "" : " && ") + pin + " == 1'b" + (high ? "1" : "0");
    return text.empty() ? "" : "(" + text + ")";
}

}  // namespace

void deriveArcs(CellPlan& plan)
{
    const std::size_t inputs = plan.inputs.size(), outputs = plan.outputs.size();
    const unsigned inputMasks = 1u << inputs, outputMasks = 1u << outputs;

    // determined states: every present output leads to the same next one
    std::map<State, std::vector<unsigned>> path;  // state to the input masks that reach it
    std::deque<State> queue;
    for (unsigned in = 0; in < inputMasks; ++in) {
        std::set<unsigned> next;
        for (unsigned out = 0; out < outputMasks; ++out) next.insert(plan.next(in, out));
        if (next.size() != 1) continue;
        State start{in, *next.begin()};
        path[start] = {in};
        queue.push_back(start);
    }
    if (queue.empty()) throw Error(plan.name + ": no input vector sets a known state");

    // every state reachable by single input moves, each by a shortest path
    while (!queue.empty()) {
        State state = queue.front();
        queue.pop_front();
        for (std::size_t p = 0; p < inputs; ++p) {
            unsigned in = state.inputs ^ (1u << p);
            State reached{in, plan.next(in, state.outputs)};
            if (path.count(reached)) continue;
            path[reached] = path[state];
            path[reached].push_back(in);
            queue.push_back(reached);
        }
    }

    // arcs: a move of one input that moves an output, grouped by the other inputs' levels
    struct Key {
        std::size_t output, related;
        unsigned others;
        bool operator<(const Key& k) const
        {
            return std::tie(output, related, others) < std::tie(k.output, k.related, k.others);
        }
    };
    struct Collected {
        std::set<bool> senses;
        std::vector<Event> rise, fall;
    };
    std::map<Key, Collected> collected;
    plan.pinRuns.clear();
    for (const auto& [state, route] : path) {
        for (std::size_t p = 0; p < inputs; ++p) {
            unsigned in = state.inputs ^ (1u << p);
            unsigned out = plan.next(in, state.outputs);
            std::vector<Vector> setup;
            for (unsigned mask : route) setup.push_back(vectorOf(plan, mask));
            Event event{setup, plan.inputs[p], static_cast<int>(bit(in, p))};

            // a pin's own run: up from low without moving an output, and back
            if (!bit(state.inputs, p)) {
                bool quiet = out == state.outputs && plan.next(state.inputs, out) == state.outputs;
                PinRun& run = plan.pinRuns[plan.inputs[p]];
                if (run.setup.empty() || (quiet && !run.quiet)) run = {setup, quiet};
            }

            for (std::size_t o = 0; o < outputs; ++o) {
                if (bit(out, o) == bit(state.outputs, o)) continue;
                Collected& group = collected[{o, p, state.inputs & ~(1u << p)}];
                bool rises = bit(out, o);
                group.senses.insert(rises == bit(in, p));
                (rises ? group.rise : group.fall).push_back(event);
            }
        }
    }

    plan.groups.clear();
    for (const auto& [key, group] : collected) {
        if (group.senses.size() != 1)
            throw Error(plan.name + ": " + plan.inputs[key.related] + " moves " + plan.outputs[key.output] +
                        " both ways under one condition");
        std::vector<std::pair<std::string, bool>> levels;
        for (std::size_t i = 0; i < inputs; ++i)
            if (i != key.related) levels.push_back({plan.inputs[i], bit(key.others, i)});
        plan.groups.push_back({plan.inputs[key.related], plan.outputs[key.output],
                               *group.senses.begin() ? "positive_unate" : "negative_unate", libertyTerm(levels),
                               verilogTerm(levels), group.rise, group.fall});
    }

    // leakage in every reachable state; outputs are named where the inputs leave them open
    plan.leakage.clear();
    std::map<unsigned, int> statesOf;
    for (const auto& entry : path) ++statesOf[entry.first.inputs];
    for (const auto& [state, route] : path) {
        std::vector<std::pair<std::string, bool>> levels;
        for (std::size_t i = 0; i < inputs; ++i) levels.push_back({plan.inputs[i], bit(state.inputs, i)});
        if (statesOf[state.inputs] > 1)
            for (std::size_t o = 0; o < outputs; ++o) levels.push_back({plan.outputs[o], bit(state.outputs, o)});
        std::vector<Vector> setup;
        for (unsigned mask : route) setup.push_back(vectorOf(plan, mask));
        plan.leakage.push_back({libertyTerm(levels), setup});
    }
}

// ----------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------

namespace {

CellPlan inverter()
{
    CellPlan plan;
    plan.name = "INV_X1";
    plan.ports = {"A", "Y", "VDD", "VSS"};
    plan.inputs = {"A"};
    plan.outputs = {"Y"};
    plan.next = [](unsigned in, unsigned) { return ~in & 1u; };
    plan.functions = {{"Y", "!A"}};
    return plan;
}

CellPlan inverterX4()
{
    CellPlan plan = inverter();
    plan.name = "INV_X4";
    return plan;
}

CellPlan buffer()
{
    CellPlan plan;
    plan.name = "BUF_X2";
    plan.ports = {"A", "X", "VDD", "VSS"};
    plan.inputs = {"A"};
    plan.outputs = {"X"};
    plan.next = [](unsigned in, unsigned) { return in & 1u; };
    plan.functions = {{"X", "A"}};
    return plan;
}

// HI and LO hold whatever the inputs, and there are none
CellPlan tie()
{
    CellPlan plan;
    plan.name = "TIEHL";
    plan.ports = {"HI", "LO", "VDD", "VSS"};
    plan.outputs = {"HI", "LO"};
    plan.next = [](unsigned, unsigned) { return 1u; };
    plan.functions = {{"HI", "1"}, {"LO", "0"}};
    return plan;
}

CellPlan exclusiveOr()
{
    CellPlan plan;
    plan.name = "XOR2";
    plan.ports = {"A", "B", "Y", "VDD", "VSS"};
    plan.inputs = {"A", "B"};
    plan.outputs = {"Y"};
    plan.next = [](unsigned in, unsigned) { return (in ^ (in >> 1)) & 1u; };
    plan.functions = {{"Y", "(A ^ B)"}};
    return plan;
}

// Y follows A while A and B agree, and holds otherwise
CellPlan cElement()
{
    CellPlan plan;
    plan.name = "C2";
    plan.ports = {"A", "B", "Y", "VDD", "VSS"};
    plan.inputs = {"A", "B"};
    plan.outputs = {"Y"};
    plan.next = [](unsigned in, unsigned out) { return in == 0u ? 0u : in == 3u ? 1u : out; };
    plan.stateful = true;
    plan.functions = {{"Y", "IQ"}};
    plan.extra = "    statetable (\"A B\", \"IQ\") {\n"
                 "      table : \"L L : - : L, \\\n"
                 "               H H : - : H, \\\n"
                 "               L H : - : N, \\\n"
                 "               H L : - : N\";\n"
                 "    }\n";
    return plan;
}

// Q1 Q0 take D1 D0 while D1 ^ D0 ^ S = 1, and hold otherwise
CellPlan ledrLatch()
{
    CellPlan plan;
    plan.name = "LEDRLAT";
    plan.ports = {"D1", "D0", "S", "Q1", "Q0", "VDD", "VSS"};
    plan.inputs = {"D1", "D0", "S"};
    plan.outputs = {"Q1", "Q0"};
    plan.next = [](unsigned in, unsigned out) {
        unsigned d1 = in & 1u, d0 = (in >> 1) & 1u, s = (in >> 2) & 1u;
        return (d1 ^ d0 ^ s) ? (d1 | (d0 << 1)) : out;
    };
    plan.stateful = true;
    plan.functions = {{"Q1", "IQ1"}, {"Q0", "IQ0"}};

    // the statetable from the same function, so the two cannot differ
    std::ostringstream table;
    table << "    statetable (\"D1 D0 S\", \"IQ1 IQ0\") {\n      table : ";
    for (unsigned in = 0; in < 8; ++in) {
        unsigned d1 = in & 1u, d0 = (in >> 1) & 1u, s = (in >> 2) & 1u;
        bool pass = d1 ^ d0 ^ s;
        table << (in ? "               " : "\"") << (d1 ? "H" : "L") << " " << (d0 ? "H" : "L") << " "
              << (s ? "H" : "L") << " : - - : ";
        table << (pass ? std::string(d1 ? "H" : "L") + " " + (d0 ? "H" : "L") : std::string("N N"));
        table << (in < 7 ? ", \\\n" : "\";\n");
    }
    table << "    }\n";
    plan.extra = table.str();
    return plan;
}

std::vector<CellPlan> derived()
{
    std::vector<CellPlan> plans = {inverter(), inverterX4(), buffer(), tie(), exclusiveOr(), cElement(), ledrLatch()};
    for (CellPlan& plan : plans) deriveArcs(plan);
    return plans;
}

}  // namespace

const std::vector<CellPlan>& cellPlans()
{
    static const std::vector<CellPlan> plans = derived();
    return plans;
}

const CellPlan& findPlan(const std::string& cell)
{
    std::string names;
    for (const CellPlan& plan : cellPlans()) {
        if (plan.name == cell) return plan;
        names += (names.empty() ? "" : ", ") + plan.name;
    }
    throw Error("no characterisation plan for cell '" + cell + "' (cells: " + names + ")");
}

}  // namespace cilt
