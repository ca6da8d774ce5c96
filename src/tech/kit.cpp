// ======================================================================
// kit.cpp
// Readers for the kit's layer table, rules and technology LEF
// ======================================================================
#include "tech/kit.hpp"

#include <cmath>
#include <fstream>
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

// ----------------------------------------------------------------------
// Line matching
// ----------------------------------------------------------------------

// The kit's files are matched by hand rather than with std::regex, which
// took most of the start-up time. Blank means the C locale's white space.
bool isBlank(char c) { return c == ' ' || c == '\t' || c == '\n' || c == '\v' || c == '\f' || c == '\r'; }
bool isDigit(char c) { return c >= '0' && c <= '9'; }

std::size_t skipBlanks(const std::string& text, std::size_t at)
{
    while (at < text.size() && isBlank(text[at])) ++at;
    return at;
}

// a keyword at the start of the line after blanks, then at least one blank
bool startsWithWord(const std::string& line, const char* word, std::size_t& at)
{
    at = skipBlanks(line, 0);
    const std::string keyword(word);
    if (line.compare(at, keyword.size(), keyword) != 0) return false;
    at += keyword.size();
    if (at >= line.size() || !isBlank(line[at])) return false;
    at = skipBlanks(line, at);
    return true;
}

// "LAYER name" alone on its line
bool layerStart(const std::string& line, std::string& name)
{
    std::size_t at = 0;
    if (!startsWithWord(line, "LAYER", at)) return false;
    std::size_t end = at;
    while (end < line.size() && !isBlank(line[end])) ++end;
    if (end == at || skipBlanks(line, end) != line.size()) return false;
    name = line.substr(at, end - at);
    return true;
}

// "PITCH value ;" at the start of its line, anything after the semicolon
bool pitchLine(const std::string& line, std::string& value)
{
    std::size_t at = 0;
    if (!startsWithWord(line, "PITCH", at)) return false;
    std::size_t end = at;
    while (end < line.size() && (isDigit(line[end]) || line[end] == '.')) ++end;
    std::size_t semicolon = skipBlanks(line, end);
    if (end == at || semicolon >= line.size() || line[semicolon] != ';') return false;
    value = line.substr(at, end - at);
    return true;
}

// "layer/datatype" with an optional "@index", blanks around
bool layerSource(const std::string& text, std::string& layer, std::string& datatype)
{
    auto digits = [&](std::size_t from) {
        std::size_t end = from;
        while (end < text.size() && isDigit(text[end])) ++end;
        return end;
    };
    std::size_t at = skipBlanks(text, 0);
    std::size_t slash = digits(at);
    if (slash == at || slash >= text.size() || text[slash] != '/') return false;
    std::size_t end = digits(slash + 1);
    if (end == slash + 1) return false;
    layer = text.substr(at, slash - at);
    datatype = text.substr(slash + 1, end - slash - 1);
    if (end < text.size() && text[end] == '@') {
        std::size_t index = digits(end + 1);
        if (index == end + 1) return false;
        end = index;
    }
    return skipBlanks(text, end) == text.size();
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
    for (pugi::xml_node entry : root.children("properties")) {
        std::string name = entry.child_value("name");
        std::string source = entry.child_value("source");
        if (name.empty()) continue;
        std::string layer, datatype;
        if (!layerSource(source, layer, datatype))
            throw Error("layer table " + path + ": layer " + name + " has a garbled source '" + source +
                        "'");
        table.entries_[name] = {std::stoi(layer), std::stoi(datatype)};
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
    std::istringstream lines(text);
    std::string line;
    std::string current;
    std::string word;
    while (std::getline(lines, line)) {
        if (layerStart(line, word)) {
            current = word;
        } else if (!current.empty() && pitchLine(line, word)) {
            pitch[current] = toNm(std::stod(word));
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
