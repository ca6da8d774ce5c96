// ======================================================================
// plans.cpp
// Cell functions and the arcs, side states and states they give
// ======================================================================
#include <algorithm>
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

int flips(unsigned from, unsigned to)
{
    int count = 0;
    for (unsigned changed = from ^ to; changed; changed &= changed - 1) ++count;
    return count;
}

// the outputs once they hold at the inputs `in`, and the flips on the way
unsigned settled(const CellPlan& plan, unsigned in, unsigned out, int& flipped)
{
    for (int step = 0; step < 8; ++step) {
        unsigned next = plan.next(in, out);
        if (next == out) return out;
        flipped += flips(out, next);
        out = next;
    }
    throw Error(plan.name + ": the outputs do not settle");
}

// the inputs alone give the next outputs
bool forced(const CellPlan& plan, unsigned in)
{
    for (unsigned out = 1; out < (1u << plan.outputs.size()); ++out)
        if (plan.next(in, out) != plan.next(in, 0)) return false;
    return true;
}

// The level of the pin at which the inputs alone fix the outputs, whatever
// the cell held, as a reset to 01 or to a token on other pins does; -1
// where neither level does.
int forcingLevel(const CellPlan& plan, std::size_t pin)
{
    for (unsigned level = 0; level < 2; ++level) {
        bool fixes = true;
        for (unsigned in = 0; in < (1u << plan.inputs.size()) && fixes; ++in)
            if (bit(in, pin) == level) fixes = forced(plan, in);
        if (fixes) return static_cast<int>(level);
    }
    return -1;
}

bool forcing(const CellPlan& plan, std::size_t pin) { return forcingLevel(plan, pin) >= 0; }

// inputs whose level changes none of the next outputs in `watched` at
// these inputs, as a mask
unsigned idleInputs(const CellPlan& plan, unsigned in, unsigned watched)
{
    unsigned idle = 0;
    for (std::size_t i = 0; i < plan.inputs.size(); ++i) {
        bool plays = false;
        for (unsigned out = 0; out < (1u << plan.outputs.size()) && !plays; ++out)
            plays = ((plan.next(in, out) ^ plan.next(in ^ (1u << i), out)) & watched) != 0;
        if (!plays) idle |= 1u << i;
    }
    return idle;
}

// Disjoint product terms that together hold exactly at the given levels of
// the inputs outside `fixed`, the largest first
std::vector<std::vector<std::pair<std::string, bool>>> termCover(const CellPlan& plan, std::set<unsigned> levels,
                                                                 unsigned fixed)
{
    std::vector<std::size_t> free;
    for (std::size_t i = 0; i < plan.inputs.size(); ++i)
        if (!bit(fixed, i)) free.push_back(i);
    std::vector<std::vector<std::pair<std::string, bool>>> cover;
    while (!levels.empty()) {
        // the largest cube inside the set that holds its first member
        const unsigned seed = *levels.begin();
        unsigned bestSpan = 0;
        for (unsigned span = 1; span < (1u << free.size()); ++span) {
            unsigned open = 0;
            for (std::size_t f = 0; f < free.size(); ++f)
                if (bit(span, f)) open |= 1u << free[f];
            bool inside = true;
            for (unsigned sub = open;; sub = (sub - 1) & open) {
                if (!levels.count((seed & ~open) | sub)) inside = false;
                if (!inside || sub == 0) break;
            }
            if (inside && __builtin_popcount(open) > __builtin_popcount(bestSpan)) bestSpan = open;
        }
        std::vector<std::pair<std::string, bool>> term;
        for (std::size_t i : free)
            if (!bit(bestSpan, i)) term.push_back({plan.inputs[i], bit(seed, i)});
        for (unsigned sub = bestSpan;; sub = (sub - 1) & bestSpan) {
            levels.erase((seed & ~bestSpan) | sub);
            if (sub == 0) break;
        }
        cover.push_back(term);
    }
    return cover;
}

// whether the levels satisfy a product term
bool satisfies(const CellPlan& plan, unsigned levels, const std::vector<std::pair<std::string, bool>>& term)
{
    for (const auto& [pin, high] : term) {
        std::size_t i = std::find(plan.inputs.begin(), plan.inputs.end(), pin) - plan.inputs.begin();
        if (bit(levels, i) != high) return false;
    }
    return true;
}

// Each state and each ordered pair of input moves: where the two orders
// end apart (or, where the last inputs leave the outputs open, with a
// different count of flips), the pair has a constraint. Its related pin
// is the one that comes first among the references.
void deriveChecks(CellPlan& plan, const std::map<State, std::vector<unsigned>>& path)
{
    const std::size_t inputs = plan.inputs.size();
    auto rank = [&](std::size_t pin) {
        for (std::size_t r = 0; r < plan.references.size(); ++r)
            if (plan.references[r] == plan.inputs[pin]) return r;
        return plan.references.size();
    };
    for (const std::string& reference : plan.references)
        if (std::find(plan.inputs.begin(), plan.inputs.end(), reference) == plan.inputs.end())
            throw Error(plan.name + ": reference " + reference + " is no input");

    struct Key {
        std::size_t constrained, related;
        bool rises;
        bool operator<(const Key& k) const
        {
            return std::tie(constrained, related, rises) < std::tie(k.constrained, k.related, k.rises);
        }
    };
    struct Collected {
        std::set<unsigned> levels;
        std::vector<OrderEvent> rise, fall;
    };
    std::map<Key, Collected> collected;

    auto constrainable = [&](std::size_t pin) {
        return plan.constrained.empty() ||
               std::find(plan.constrained.begin(), plan.constrained.end(), plan.inputs[pin]) != plan.constrained.end();
    };
    for (const auto& [state, route] : path) {
        for (std::size_t c = 0; c < inputs; ++c) {
            for (std::size_t r = 0; r < inputs; ++r) {
                if (c == r || !constrainable(c)) continue;
                if (!plan.constrained.empty() && rank(r) == plan.references.size()) continue;
                const unsigned moved = state.inputs ^ (1u << c) ^ (1u << r);
                int firstFlips = 0, secondFlips = 0;
                unsigned first = settled(plan, state.inputs ^ (1u << c), state.outputs, firstFlips);
                first = settled(plan, moved, first, firstFlips);
                unsigned second = settled(plan, state.inputs ^ (1u << r), state.outputs, secondFlips);
                second = settled(plan, moved, second, secondFlips);
                bool apart = first != second || (!forced(plan, moved) && firstFlips != secondFlips);
                if (!apart) continue;
                if (rank(c) == plan.references.size() && rank(r) == plan.references.size())
                    throw Error(plan.name + ": the order of " + plan.inputs[c] + " and " + plan.inputs[r] +
                                " matters, and neither is a reference");
                if (rank(r) >= rank(c)) continue;

                OrderEvent event;
                for (unsigned mask : route) event.setup.push_back(vectorOf(plan, mask));
                event.outputs = state.outputs;
                event.constrainedTo = bit(moved, c);
                event.relatedTo = bit(moved, r);
                event.first = first;
                event.second = second;
                event.firstFlips = firstFlips;
                event.secondFlips = secondFlips;
                Collected& group = collected[{c, r, bit(moved, r)}];
                group.levels.insert(state.inputs & ~(1u << c) & ~(1u << r));
                (event.constrainedTo ? group.rise : group.fall).push_back(event);
            }
        }
    }

    // one check for each term of the condition, with the events it holds
    plan.checks.clear();
    for (const auto& [key, group] : collected) {
        const unsigned pair = (1u << key.constrained) | (1u << key.related);
        for (const auto& term : termCover(plan, group.levels, pair)) {
            CheckGroup check{plan.inputs[key.constrained], plan.inputs[key.related], key.rises,
                             forcing(plan, key.constrained), libertyTerm(term), verilogTerm(term), {}, {}};
            for (const auto* events : {&group.rise, &group.fall})
                for (const OrderEvent& event : *events)
                    if (satisfies(plan, inputMask(plan, event.setup.back()), term))
                        (events == &group.rise ? check.rise : check.fall).push_back(event);
            plan.checks.push_back(check);
        }
    }
}

}  // namespace

unsigned inputMask(const CellPlan& plan, const Vector& vector)
{
    unsigned inputs = 0;
    for (std::size_t i = 0; i < plan.inputs.size(); ++i) {
        auto found = vector.find(plan.inputs[i]);
        if (found == vector.end()) throw Error(plan.name + ": input " + plan.inputs[i] + " has no level in a vector");
        if (found->second) inputs |= 1u << i;
    }
    return inputs;
}

unsigned settledOutputs(const CellPlan& plan, unsigned inputs, unsigned outputs)
{
    int flipped = 0;
    return settled(plan, inputs, outputs, flipped);
}

void deriveArcs(CellPlan& plan)
{
    const std::size_t inputs = plan.inputs.size(), outputs = plan.outputs.size();
    const unsigned inputMasks = 1u << inputs, outputMasks = 1u << outputs;

    // determined states: every present output leads to the same next one
    std::map<State, std::vector<unsigned>> path;  // state to the input masks that reach it
    std::deque<State> queue;
    std::set<unsigned> allowed;
    for (const Vector& start : plan.starts) {
        unsigned mask = 0;
        for (std::size_t i = 0; i < inputs; ++i) {
            auto found = start.find(plan.inputs[i]);
            if (found == start.end()) throw Error(plan.name + ": a start vector has no level for " + plan.inputs[i]);
            mask |= static_cast<unsigned>(found->second != 0) << i;
        }
        allowed.insert(mask);
    }
    for (unsigned in = 0; in < inputMasks; ++in) {
        std::set<unsigned> next;
        for (unsigned out = 0; out < outputMasks; ++out) next.insert(plan.next(in, out));
        if (next.size() != 1 || (!allowed.empty() && !allowed.count(in))) continue;
        State start{in, *next.begin()};
        path[start] = std::vector<unsigned>(1, in);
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
        unsigned idle;
        bool operator<(const Key& k) const
        {
            return std::tie(output, related, others, idle) < std::tie(k.output, k.related, k.others, k.idle);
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

            // A pin's own run: up from low without moving an output, and
            // back, from the shortest route. Each earlier move of the route
            // can leave the cell drawing current for some ns (LEDRLATR's
            // storage node shares charge with its stacks when RN rises, and
            // its keeper restores it over 3 ns), which would spoil the quiet
            // current before the run.
            if (!bit(state.inputs, p)) {
                bool quiet = out == state.outputs && plan.next(state.inputs, out) == state.outputs;
                PinRun& run = plan.pinRuns[plan.inputs[p]];
                bool better = quiet && (!run.quiet || setup.size() < run.setup.size());
                if (run.setup.empty() || better) run = {setup, quiet};
            }

            for (std::size_t o = 0; o < outputs; ++o) {
                if (bit(out, o) == bit(state.outputs, o)) continue;
                // Where the moved pin forces the outputs, as RN falling
                // does, only the inputs that fix them after the move count.
                unsigned idle = 0;
                if (plan.idleLow) {
                    idle = idleInputs(plan, in, 1u << o) & ~(1u << p);
                    if (forcingLevel(plan, p) != static_cast<int>(bit(in, p)))
                        idle &= idleInputs(plan, state.inputs, 1u << o);
                    if (state.inputs & idle) continue;
                }
                Collected& group = collected[{o, p, state.inputs & ~(1u << p), idle}];
                bool rises = bit(out, o);
                group.senses.insert(rises == bit(in, p));

                // States that differ only in the other outputs load the
                // output alike, so the first stands for them all.
                std::vector<Event>& events = rises ? group.rise : group.fall;
                bool seen = std::any_of(events.begin(), events.end(),
                                        [&](const Event& other) { return other.setup.back() == setup.back(); });
                if (!seen) events.push_back(event);
            }
        }
    }

    // Both edges of an input may move an output the same way (LEDRENC's P),
    // which is non_unate; both ways under one condition is refused.
    plan.groups.clear();
    for (const auto& [key, group] : collected) {
        std::string sense = *group.senses.begin() ? "positive_unate" : "negative_unate";
        if (group.senses.size() != 1 && !group.rise.empty() && !group.fall.empty())
            throw Error(plan.name + ": " + plan.inputs[key.related] + " moves " + plan.outputs[key.output] +
                        " both ways under one condition");
        if (group.senses.size() != 1) sense = "non_unate";
        std::vector<std::pair<std::string, bool>> levels;
        for (std::size_t i = 0; i < inputs; ++i)
            if (i != key.related && !bit(key.idle, i)) levels.push_back({plan.inputs[i], bit(key.others, i)});
        plan.groups.push_back({plan.inputs[key.related], plan.outputs[key.output], sense, libertyTerm(levels),
                               verilogTerm(levels), group.rise, group.fall});
    }

    // leakage in every reachable state; outputs are named where the inputs leave them open
    plan.leakage.clear();
    std::map<unsigned, int> statesOf;
    for (const auto& entry : path) ++statesOf[entry.first.inputs];
    for (const auto& [state, route] : path) {
        const unsigned idle = plan.idleLow ? idleInputs(plan, state.inputs, (1u << outputs) - 1) : 0u;
        if (state.inputs & idle) continue;
        std::vector<std::pair<std::string, bool>> levels;
        for (std::size_t i = 0; i < inputs; ++i)
            if (!bit(idle, i)) levels.push_back({plan.inputs[i], bit(state.inputs, i)});
        if (statesOf[state.inputs] > 1)
            for (std::size_t o = 0; o < outputs; ++o) levels.push_back({plan.outputs[o], bit(state.outputs, o)});
        std::vector<Vector> setup;
        for (unsigned mask : route) setup.push_back(vectorOf(plan, mask));
        plan.leakage.push_back({libertyTerm(levels), setup});
    }

    plan.checks.clear();
    if (!plan.references.empty()) deriveChecks(plan, path);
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

// A statetable from the next-state function. Rows where the inputs alone
// set the outputs take any present state; holding rows read N.
std::string stateTable(const CellPlan& plan, const std::vector<std::string>& states)
{
    auto level = [](bool high) { return std::string(high ? "H" : "L"); };
    std::vector<std::string> rows;
    for (unsigned in = 0; in < (1u << plan.inputs.size()); ++in) {
        std::string inputs;
        for (std::size_t i = 0; i < plan.inputs.size(); ++i) inputs += (i ? " " : "") + level(bit(in, i));
        const bool fixed = forced(plan, in);
        for (unsigned out = 0; out < (fixed ? 1u : 1u << plan.outputs.size()); ++out) {
            unsigned next = plan.next(in, out);
            std::string present, following;
            for (std::size_t o = 0; o < plan.outputs.size(); ++o) {
                present += (o ? " " : "") + (fixed ? std::string("-") : level(bit(out, o)));
                following += (o ? " " : "") + (!fixed && next == out ? std::string("N") : level(bit(next, o)));
            }
            rows.push_back(inputs + " : " + present + " : " + following);
        }
    }

    std::string names, table;
    for (const std::string& input : plan.inputs) names += (names.empty() ? "" : " ") + input;
    std::string internal;
    for (const std::string& state : states) internal += (internal.empty() ? "" : " ") + state;
    table = "    statetable (\"" + names + "\", \"" + internal + "\") {\n      table : ";
    for (std::size_t k = 0; k < rows.size(); ++k)
        table += (k ? "               " : "\"") + rows[k] + (k + 1 < rows.size() ? ", \\\n" : "\";\n");
    return table + "    }\n";
}

// Z1 Z0 take D and D ^ P while P differs from the phase Z1 ^ Z0, and hold
// otherwise; RN low forces 01
CellPlan ledrEncoder()
{
    CellPlan plan;
    plan.name = "LEDRENC";
    plan.ports = {"D", "P", "RN", "Z1", "Z0", "VDD", "VSS"};
    plan.inputs = {"D", "P", "RN"};
    plan.outputs = {"Z1", "Z0"};
    plan.next = [](unsigned in, unsigned out) {
        unsigned d = in & 1u, p = (in >> 1) & 1u, rn = (in >> 2) & 1u;
        unsigned phase = (out ^ (out >> 1)) & 1u;
        if (!rn) return 2u;
        return p != phase ? d | ((d ^ p) << 1) : out;
    };
    plan.stateful = true;
    plan.functions = {{"Z1", "IQ1"}, {"Z0", "IQ0"}};
    plan.extra = stateTable(plan, {"IQ1", "IQ0"});

    // With D high at the start, ngspice finds the operating point only by
    // source stepping, and the warning of the failed gmin steps stops the run.
    plan.starts = {{{"D", 0}, {"P", 0}, {"RN", 0}}, {{"D", 0}, {"P", 1}, {"RN", 0}}};
    plan.references = {"P", "RN"};

    // At slow with the largest load Z0 falls 2.4 ns after P, and a D move
    // 2 ns after P lands inside the hold window and loads another token.
    // Moves that load no token need no such wait, and the event is over
    // well within 6 ns. The hold of D reaches 1.2 ns at slow, so constraint
    // searches reach 2 ns either way.
    plan.setupStep = 4e-9;
    plan.quietStep = 1e-9;
    plan.window = 6e-9;
    plan.checkReach = 2e-9;
    return plan;
}

// Z1 Z0 take A1 ^ B1 with the common phase while the phases of A and B
// agree, and hold while they differ
CellPlan ledrXor()
{
    CellPlan plan;
    plan.name = "LEDRXOR";
    plan.ports = {"A1", "A0", "B1", "B0", "Z1", "Z0", "VDD", "VSS"};
    plan.inputs = {"A1", "A0", "B1", "B0"};
    plan.outputs = {"Z1", "Z0"};
    plan.next = [](unsigned in, unsigned out) {
        unsigned a1 = in & 1u, a0 = (in >> 1) & 1u, b1 = (in >> 2) & 1u, b0 = (in >> 3) & 1u;
        if (a1 ^ a0 ^ b1 ^ b0) return out;
        return (a1 ^ b1) | ((a0 ^ b1) << 1);
    };
    plan.stateful = true;
    plan.functions = {{"Z1", "IQ1"}, {"Z0", "IQ0"}};
    plan.extra = stateTable(plan, {"IQ1", "IQ0"});

    // At slow with the largest load Z falls up to 3 ns after its input.
    plan.quietStep = 1e-9;
    plan.window = 6e-9;
    return plan;
}

// LEDRLAT, and the token T1 T0 while RN is low. Nothing is constrained
// but RN, against the edges of S, D1 and D0 that follow its release.
CellPlan ledrLatchReset()
{
    CellPlan plan;
    plan.name = "LEDRLATR";
    plan.ports = {"D1", "D0", "S", "RN", "T1", "T0", "Q1", "Q0", "VDD", "VSS"};
    plan.inputs = {"D1", "D0", "S", "RN", "T1", "T0"};
    plan.outputs = {"Q1", "Q0"};
    plan.next = [](unsigned in, unsigned out) {
        unsigned d1 = in & 1u, d0 = (in >> 1) & 1u, s = (in >> 2) & 1u, rn = (in >> 3) & 1u;
        if (!rn) return (in >> 4) & 3u;
        return (d1 ^ d0 ^ s) ? (d1 | (d0 << 1)) : out;
    };
    plan.stateful = true;
    plan.functions = {{"Q1", "IQ1"}, {"Q0", "IQ0"}};
    plan.extra = stateTable(plan, {"IQ1", "IQ0"});
    plan.references = {"S", "D1", "D0"};
    plan.constrained = {"RN"};
    plan.idleLow = true;

    // With 0.8 um PMOS stacks against the keeper, a rail's node rises
    // slowly: at slow, Q falls up to 2.5 ns after its input at the
    // smallest load and 3.7 ns at the largest. A setup move that changes
    // an output waits 4 ns. The release of RN against D1 at typ took more
    // than 1.2 ns, so searches reach 3.5 ns and give the outputs 5 ns.
    plan.setupStep = 4e-9;
    plan.quietStep = 1e-9;
    plan.window = 6e-9;
    plan.checkReach = 3.5e-9;
    plan.checkWindow = 5e-9;
    return plan;
}

std::vector<CellPlan> derived()
{
    std::vector<CellPlan> plans = {inverter(),    inverterX4(), buffer(),      tie(),     exclusiveOr(),
                                   cElement(),    ledrLatch(),  ledrEncoder(), ledrXor(), ledrLatchReset()};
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
