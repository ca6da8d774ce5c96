// ======================================================================
// kit.cpp
// Readers for the kit's layer table, rules and technology LEF
// ======================================================================
#include "tech/kit.hpp"

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include <nlohmann/json.hpp>
#include <pugixml.hpp>

#include "geometry/error.hpp"

namespace cilt {

namespace {

std::string readText(const std::string& path, const std::string& what)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream) throw Error(what + " " + path + " cannot be read");
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

bool fileExists(const std::string& path)
{
    std::ifstream stream(path);
    return static_cast<bool>(stream);
}

}  // namespace

// ----------------------------------------------------------------------
// Layer table
// ----------------------------------------------------------------------

LayerTable LayerTable::readLyp(const std::string& path)
{
    std::string text = readText(path, "layer table");
    pugi::xml_document document;
    pugi::xml_parse_result parsed = document.load_buffer(text.data(), text.size());
    if (!parsed)
        throw Error("layer table " + path + " is garbled: " + parsed.description() + " at byte " +
                    std::to_string(parsed.offset));

    pugi::xml_node root = document.child("layer-properties");
    if (!root) throw Error("layer table " + path + " has no <layer-properties> element");

    LayerTable table;
    table.path_ = path;
    static const std::regex sourcePattern(R"(^\s*(\d+)/(\d+)(@\d+)?\s*$)");
    for (pugi::xml_node entry : root.children("properties")) {
        std::string name = entry.child_value("name");
        std::string source = entry.child_value("source");
        if (name.empty()) continue;
        std::smatch match;
        if (!std::regex_match(source, match, sourcePattern))
            throw Error("layer table " + path + ": layer " + name + " has a garbled source '" + source +
                        "'");
        table.entries_[name] = {std::stoi(match[1]), std::stoi(match[2])};
    }
    if (table.entries_.empty()) throw Error("layer table " + path + " names no layer");
    return table;
}

LayerKey LayerTable::lookup(const std::string& name) const
{
    auto found = entries_.find(name);
    if (found == entries_.end()) throw Error("layer table " + path_ + " has no layer " + name);
    return found->second;
}

// ----------------------------------------------------------------------
// Rule values
// ----------------------------------------------------------------------

RuleTable RuleTable::readJson(const std::string& path)
{
    std::string text = readText(path, "rule table");
    nlohmann::json document;
    try {
        document = nlohmann::json::parse(text);
    } catch (const nlohmann::json::exception& failure) {
        throw Error("rule table " + path + " is garbled: " + failure.what());
    }
    if (!document.is_object() || !document.contains("drc_rules") || !document["drc_rules"].is_object())
        throw Error("rule table " + path + " has no drc_rules object");

    RuleTable table;
    table.path_ = path;
    for (const auto& [key, value] : document["drc_rules"].items())
        if (value.is_number()) table.values_[key] = value.get<double>();
    return table;
}

RuleTable RuleTable::fromValues(const std::map<std::string, double>& values, const std::string& origin)
{
    RuleTable table;
    table.path_ = origin;
    table.values_ = values;
    return table;
}

double RuleTable::value(const std::string& key) const
{
    auto found = values_.find(key);
    if (found == values_.end()) throw Error("rule table " + path_ + " has no rule key " + key);
    return found->second;
}

Coord RuleTable::nm(const std::string& key) const
{
    double micrometres = value(key);
    double nanometres = micrometres * 1000.0;
    if (std::fabs(nanometres - std::round(nanometres)) > 1e-6)
        throw Error("rule table " + path_ + ": " + key + " = " + std::to_string(micrometres) +
                    " um is not a whole number of nanometres");
    return static_cast<Coord>(std::llround(nanometres));
}

// ----------------------------------------------------------------------
// Routing pitches
// ----------------------------------------------------------------------

RoutingPitches RoutingPitches::readTechLef(const std::string& path)
{
    std::string text = readText(path, "technology LEF");
    std::map<std::string, Coord> pitch;
    static const std::regex layerStart(R"(^\s*LAYER\s+(\S+)\s*$)");
    static const std::regex pitchLine(R"(^\s*PITCH\s+([0-9.]+)\s*;)");
    std::istringstream lines(text);
    std::string line;
    std::string current;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (std::regex_match(line, match, layerStart)) {
            current = match[1];
        } else if (!current.empty() && std::regex_search(line, match, pitchLine)) {
            pitch[current] = toNm(std::stod(match[1]));
        } else if (line.find("END " + current) != std::string::npos) {
            current.clear();
        }
    }

    RoutingPitches result;
    for (const char* layer : {"Metal1", "Metal2"})
        if (pitch.count(layer) == 0) throw Error("technology LEF " + path + " has no PITCH for " + layer);
    result.metal1 = pitch["Metal1"];
    result.metal2 = pitch["Metal2"];
    return result;
}

// ----------------------------------------------------------------------
// Kit
// ----------------------------------------------------------------------

KitFiles locateKit(const std::string& kitName, const std::string& pdkRoot)
{
    if (kitName != "ihp-sg13g2")
        throw Error("unknown kit '" + kitName + "': cilt draws for ihp-sg13g2 only");
    if (pdkRoot.empty()) throw Error("no kit root: set PDK_ROOT or give --pdk-root");

    std::string base = pdkRoot + "/" + kitName;
    KitFiles files;
    files.layerProperties = base + "/libs.tech/klayout/tech/sg13g2.lyp";
    files.ruleValues = base + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
    files.technologyLef = base + "/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
    files.deviceModels = base + "/libs.tech/ngspice/models/cornerMOShv.lib";
    files.modelCode = {base + "/libs.tech/ngspice/osdi/psp103.osdi", base + "/libs.tech/ngspice/osdi/psp103_nqs.osdi"};
    std::vector<std::string> all = {files.layerProperties, files.ruleValues, files.technologyLef, files.deviceModels};
    all.insert(all.end(), files.modelCode.begin(), files.modelCode.end());
    for (const std::string& path : all)
        if (!fileExists(path)) throw Error("kit file " + path + " is missing");
    return files;
}

Kit Kit::open(const std::string& kitName, const std::string& pdkRoot)
{
    KitFiles files = locateKit(kitName, pdkRoot);
    Kit kit;
    kit.name_ = kitName;
    kit.files_ = files;
    kit.layers_ = LayerTable::readLyp(files.layerProperties);
    kit.rules_ = RuleTable::readJson(files.ruleValues);
    kit.pitches_ = RoutingPitches::readTechLef(files.technologyLef);
    return kit;
}

}  // namespace cilt
