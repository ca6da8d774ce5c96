// ======================================================================
// liberty.cpp
// Liberty library text: writing, reading back, updating
// ======================================================================
#include "char/liberty.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "geometry/error.hpp"

namespace cilt {

namespace {

std::string figure(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.5g", value);
    return text;
}

std::string indexList(const std::vector<double>& values)
{
    std::string list;
    for (double value : values) list += (list.empty() ? "" : ", ") + figure(value);
    return "\"" + list + "\"";
}

std::string tableGroup(const std::string& kind, const std::string& templateName, const Table& table,
                       const std::string& indent)
{
    std::ostringstream out;
    out << indent << kind << " (" << templateName << ") {\n";
    out << indent << "  values ( \\\n";
    for (std::size_t i = 0; i < table.size(); ++i) {
        std::string row;
        for (double value : table[i]) row += (row.empty() ? "" : ", ") + figure(value);
        out << indent << "    \"" << row << "\"" << (i + 1 < table.size() ? ", \\\n" : " \\\n");
    }
    out << indent << "  );\n" << indent << "}\n";
    return out.str();
}

}  // namespace

std::string libraryName(const Corner& corner) { return "cilt_" + corner.name; }

std::string libraryHeader(const Corner& corner)
{
    const std::string name = libraryName(corner);
    std::ostringstream out;
    out << "/* " << name << ".lib\n";
    out << "   cilt cells at " << corner.name << " (" << corner.process << ", " << figure(corner.vdd) << " V, "
        << figure(corner.temperature) << " C), written by cilt char from the netlists of signoff extract.\n";
    out << "   Inputs are straight ramps; an input transition is the ramp's 20 to 80 % time. */\n";
    out << "library (" << name << ") {\n";
    out << "  delay_model : table_lookup;\n";
    out << "  time_unit : \"1ns\";\n";
    out << "  voltage_unit : \"1V\";\n";
    out << "  current_unit : \"1uA\";\n";
    out << "  pulling_resistance_unit : \"1kohm\";\n";
    out << "  leakage_power_unit : \"1nW\";\n";
    out << "  capacitive_load_unit (1, pf);\n";
    out << "  nom_process : 1;\n";
    out << "  nom_voltage : " << figure(corner.vdd) << ";\n";
    out << "  nom_temperature : " << figure(corner.temperature) << ";\n";
    out << "  operating_conditions (" << corner.name << ") {\n";
    out << "    process : 1;\n    voltage : " << figure(corner.vdd) << ";\n    temperature : "
        << figure(corner.temperature) << ";\n  }\n";
    out << "  default_operating_conditions : " << corner.name << ";\n";
    out << "  voltage_map (VDD, " << figure(corner.vdd) << ");\n";
    out << "  voltage_map (VSS, 0);\n";
    for (const char* edge : {"rise", "fall"}) {
        out << "  input_threshold_pct_" << edge << " : 50;\n";
        out << "  output_threshold_pct_" << edge << " : 50;\n";
        out << "  slew_lower_threshold_pct_" << edge << " : " << figure(slewLow * 100) << ";\n";
        out << "  slew_upper_threshold_pct_" << edge << " : " << figure(slewHigh * 100) << ";\n";
    }
    out << "  slew_derate_from_library : 1;\n";
    out << "  default_fanout_load : 1;\n";
    out << "  default_cell_leakage_power : 0;\n";
    out << "  default_input_pin_cap : 0;\n";
    out << "  default_output_pin_cap : 0;\n";
    out << "  default_inout_pin_cap : 0;\n";
    out << "  default_leakage_power_density : 0;\n";
    out << "  default_max_transition : " << figure(grid().slews.back()) << ";\n";
    for (const char* kind : {"lu_table_template (delay_5x5)", "power_lut_template (energy_5x5)"}) {
        out << "  " << kind << " {\n";
        out << "    variable_1 : input_net_transition;\n";
        out << "    variable_2 : total_output_net_capacitance;\n";
        out << "    index_1 (" << indexList(grid().slews) << ");\n";
        out << "    index_2 (" << indexList(grid().loads) << ");\n";
        out << "  }\n";
    }
    out << "  lu_table_template (constraint_2x2) {\n";
    out << "    variable_1 : related_pin_transition;\n";
    out << "    variable_2 : constrained_pin_transition;\n";
    out << "    index_1 (" << indexList(checkGrid().related) << ");\n";
    out << "    index_2 (" << indexList(checkGrid().constrained) << ");\n";
    out << "  }\n";
    return out.str();
}

std::string cellGroup(const CellPlan& plan, const CellResult& result)
{
    std::ostringstream out;
    out << "  cell (" << plan.name << ") {\n";
    out << "    area : " << figure(result.area) << ";\n";
    out << "    pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }\n";
    out << "    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }\n";

    // leakage in each state, and their mean
    double total = 0;
    for (double value : result.leakage) total += value;
    if (!result.leakage.empty()) out << "    cell_leakage_power : " << figure(total / result.leakage.size()) << ";\n";
    for (std::size_t s = 0; s < plan.leakage.size(); ++s) {
        if (plan.leakage[s].when.empty()) continue;
        out << "    leakage_power () {\n";
        out << "      when : \"" << plan.leakage[s].when << "\";\n";
        out << "      value : " << figure(result.leakage[s]) << ";\n";
        out << "    }\n";
    }
    out << plan.extra;

    for (const std::string& pin : plan.inputs) {
        double rise = result.riseCapacitance.at(pin), fall = result.fallCapacitance.at(pin);
        out << "    pin (" << pin << ") {\n";
        out << "      direction : input;\n";
        out << "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n";
        out << "      capacitance : " << figure((rise + fall) / 2) << ";\n";
        out << "      rise_capacitance : " << figure(rise) << ";\n";
        out << "      fall_capacitance : " << figure(fall) << ";\n";

        // energy of a move that leaves every output as it was
        if (result.riseEnergy.count(pin)) {
            auto spread = [](const std::vector<double>& bySlew) {
                Table table;
                for (double value : bySlew) table.push_back(std::vector<double>(grid().loads.size(), value));
                return table;
            };
            out << "      internal_power () {\n";
            out << tableGroup("rise_power", "energy_5x5", spread(result.riseEnergy.at(pin)), "        ");
            out << tableGroup("fall_power", "energy_5x5", spread(result.fallEnergy.at(pin)), "        ");
            out << "      }\n";
        }

        // setup and hold, or recovery and removal, against each related edge
        for (std::size_t c = 0; c < plan.checks.size(); ++c) {
            const CheckGroup& check = plan.checks[c];
            const CheckResult& tables = result.checks.at(c);
            if (check.constrained != pin) continue;
            const std::string edge = check.relatedRises ? "_rising" : "_falling";
            for (int kind = 0; kind < 2; ++kind) {
                std::string type = check.asynchronous ? (kind ? "removal" : "recovery") : (kind ? "hold" : "setup");
                out << "      timing () {\n";
                out << "        related_pin : \"" << check.related << "\";\n";
                out << "        timing_type : " << type << edge << ";\n";
                if (!check.when.empty()) {
                    out << "        when : \"" << check.when << "\";\n";
                    out << "        sdf_cond : \"" << check.condition << "\";\n";
                }
                if (tables.rise.present)
                    out << tableGroup("rise_constraint", "constraint_2x2", kind ? tables.rise.hold : tables.rise.setup,
                                      "        ");
                if (tables.fall.present)
                    out << tableGroup("fall_constraint", "constraint_2x2", kind ? tables.fall.hold : tables.fall.setup,
                                      "        ");
                out << "      }\n";
            }
        }
        out << "    }\n";
    }

    for (const auto& [output, function] : plan.functions) {
        out << "    pin (" << output << ") {\n";
        out << "      direction : output;\n";
        out << "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n";
        out << "      " << (plan.stateful ? "state_function" : "function") << " : \"" << function << "\";\n";
        out << "      max_capacitance : " << figure(grid().loads.back()) << ";\n";
        for (std::size_t g = 0; g < plan.groups.size(); ++g) {
            const TimingGroup& group = plan.groups[g];
            const GroupResult& tables = result.groups[g];
            if (group.output != output) continue;
            out << "      timing () {\n";
            out << "        related_pin : \"" << group.related << "\";\n";
            out << "        timing_sense : " << group.sense << ";\n";
            if (!group.when.empty()) {
                out << "        when : \"" << group.when << "\";\n";
                out << "        sdf_cond : \"" << group.condition << "\";\n";
            }
            if (tables.rise.present) {
                out << tableGroup("cell_rise", "delay_5x5", tables.rise.delay, "        ");
                out << tableGroup("rise_transition", "delay_5x5", tables.rise.slew, "        ");
            }
            if (tables.fall.present) {
                out << tableGroup("cell_fall", "delay_5x5", tables.fall.delay, "        ");
                out << tableGroup("fall_transition", "delay_5x5", tables.fall.slew, "        ");
            }
            out << "      }\n";
            out << "      internal_power () {\n";
            out << "        related_pin : \"" << group.related << "\";\n";
            if (!group.when.empty()) out << "        when : \"" << group.when << "\";\n";
            if (tables.rise.present) out << tableGroup("rise_power", "energy_5x5", tables.rise.energy, "        ");
            if (tables.fall.present) out << tableGroup("fall_power", "energy_5x5", tables.fall.energy, "        ");
            out << "      }\n";
        }
        out << "    }\n";
    }
    out << "  }\n";
    return out.str();
}

// ----------------------------------------------------------------------
// Reading back
// ----------------------------------------------------------------------

LibraryText readLibrary(const std::string& text, const std::string& origin)
{
    LibraryText library;
    std::size_t position = 0;
    int depth = 0;
    std::size_t cellStart = std::string::npos;
    std::string cellName;
    bool inLibrary = false;

    auto groupName = [&](std::size_t brace, const std::string& keyword) -> std::string {
        // "keyword (NAME) {" ending at brace
        std::size_t open = text.rfind('(', brace);
        std::size_t close = text.rfind(')', brace);
        std::size_t word = text.rfind(keyword, open);
        if (open == std::string::npos || close == std::string::npos || word == std::string::npos || close < open)
            return "";
        std::string between = text.substr(word + keyword.size(), open - word - keyword.size());
        for (char c : between)
            if (!std::isspace(static_cast<unsigned char>(c))) return "";
        std::string name = text.substr(open + 1, close - open - 1);
        std::size_t first = name.find_first_not_of(" \t\""), last = name.find_last_not_of(" \t\"");
        return first == std::string::npos ? "" : name.substr(first, last - first + 1);
    };

    while (position < text.size()) {
        char c = text[position];
        if (c == '/' && position + 1 < text.size() && text[position + 1] == '*') {
            std::size_t end = text.find("*/", position + 2);
            if (end == std::string::npos) throw Error(origin + ": a comment is not closed");
            position = end + 2;
            continue;
        }
        if (c == '"') {
            std::size_t end = text.find('"', position + 1);
            if (end == std::string::npos) throw Error(origin + ": a string is not closed");
            position = end + 1;
            continue;
        }
        if (c == '{') {
            if (depth == 0) {
                library.name = groupName(position, "library");
                if (library.name.empty()) throw Error(origin + ": the outermost group is not library (NAME)");
                inLibrary = true;
            } else if (depth == 1) {
                cellName = groupName(position, "cell");
                if (!cellName.empty()) cellStart = text.rfind("cell", text.rfind('(', position));
            }
            ++depth;
        } else if (c == '}') {
            if (--depth < 0) throw Error(origin + ": a closing brace has no group");
            if (depth == 1 && cellStart != std::string::npos) {
                std::size_t lineStart = text.rfind('\n', cellStart);
                lineStart = lineStart == std::string::npos ? 0 : lineStart + 1;
                if (library.cells.count(cellName)) throw Error(origin + ": cell " + cellName + " appears twice");
                library.cells[cellName] = text.substr(lineStart, position + 1 - lineStart) + "\n";
                cellStart = std::string::npos;
            }
        }
        ++position;
    }
    if (!inLibrary) throw Error(origin + ": no library group");
    if (depth != 0) throw Error(origin + ": braces do not balance");
    return library;
}

std::string composeLibrary(const Corner& corner, const std::map<std::string, std::string>& groups,
                           const LibraryText& existing)
{
    if (!existing.name.empty() && existing.name != libraryName(corner))
        throw Error("library " + existing.name + " is not the library of corner " + corner.name);
    std::string text = libraryHeader(corner);
    std::map<std::string, std::string> remaining = existing.cells;
    for (const auto& [cell, group] : groups) remaining[cell] = group;
    for (const CellPlan& plan : cellPlans()) {
        auto found = remaining.find(plan.name);
        if (found == remaining.end()) continue;
        text += found->second;
        remaining.erase(found);
    }
    if (!remaining.empty())
        throw Error("library " + libraryName(corner) + " holds cell " + remaining.begin()->first +
                    ", which cilt char does not know");
    return text + "}\n";
}

// ----------------------------------------------------------------------
// Specify values
// ----------------------------------------------------------------------

std::vector<TimingValues> readTimings(const std::string& cellGroup, std::size_t slew, std::size_t load,
                                      const std::string& origin)
{
    std::vector<TimingValues> timings;
    std::istringstream lines(cellGroup);
    std::string line, output;
    TimingValues* current = nullptr;
    std::string table;
    std::vector<std::vector<double>> rows;
    std::set<std::size_t> checks;  // constraint groups, which have no delay

    auto quoted = [](const std::string& text) {
        std::size_t first = text.find('"'), last = text.rfind('"');
        return first == std::string::npos || last <= first ? std::string() : text.substr(first + 1, last - first - 1);
    };
    auto trimmed = [](std::string text) {
        std::size_t first = text.find_first_not_of(" \t"), last = text.find_last_not_of(" \t;");
        return first == std::string::npos ? std::string() : text.substr(first, last - first + 1);
    };

    while (std::getline(lines, line)) {
        std::string text = trimmed(line);
        if (text.rfind("pin (", 0) == 0) {
            output = text.substr(5, text.find(')') - 5);
        } else if (text == "timing () {") {
            timings.push_back({"", output, "", "", -1, -1});
            current = &timings.back();
        } else if (text.rfind("internal_power", 0) == 0) {
            current = nullptr;
        } else if (current && text.rfind("related_pin", 0) == 0) {
            current->related = quoted(text);
        } else if (current && text.rfind("timing_type", 0) == 0) {
            std::string type = trimmed(text.substr(text.find(':') + 1));
            for (const char* kind : {"setup", "hold", "recovery", "removal"})
                if (type.rfind(kind, 0) == 0) checks.insert(timings.size() - 1);
        } else if (current && text.rfind("timing_sense", 0) == 0) {
            current->sense = trimmed(text.substr(text.find(':') + 1));
        } else if (current && text.rfind("sdf_cond", 0) == 0) {
            current->condition = quoted(text);
        } else if (current && (text.rfind("cell_rise", 0) == 0 || text.rfind("cell_fall", 0) == 0)) {
            table = text.substr(0, 9);
            rows.clear();
        } else if (current && !table.empty() && text.size() > 1 && text[0] == '"') {
            std::vector<double> row;
            std::stringstream values(quoted(text));
            std::string value;
            while (std::getline(values, value, ',')) row.push_back(std::stod(value));
            rows.push_back(row);
        } else if (current && !table.empty() && text.rfind(")", 0) == 0) {
            if (rows.size() != grid().slews.size())
                throw Error(origin + ": a " + table + " table of " + current->related + " has " +
                            std::to_string(rows.size()) + " rows");
            for (const auto& row : rows)
                if (row.size() != grid().loads.size())
                    throw Error(origin + ": a " + table + " row of " + current->related + " has " +
                                std::to_string(row.size()) + " values");
            double value = rows.at(slew).at(load);
            (table == "cell_rise" ? current->rise : current->fall) = value;
            table.clear();
        }
    }
    std::vector<TimingValues> delays;
    for (std::size_t t = 0; t < timings.size(); ++t) {
        if (checks.count(t)) continue;
        const TimingValues& timing = timings[t];
        if (timing.related.empty() || (timing.rise < 0 && timing.fall < 0))
            throw Error(origin + ": a timing group of " + timing.output + " has no related pin or no delay");
        delays.push_back(timing);
    }
    return delays;
}

}  // namespace cilt
