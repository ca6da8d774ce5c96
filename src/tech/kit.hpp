// ======================================================================
// kit.hpp
// Kit files: layer table, rule values, routing pitches
// ======================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry/geometry.hpp"

namespace cilt {

struct LayerKey {
    int layer = 0;
    int datatype = 0;
};

class LayerTable {
public:
    static LayerTable readLyp(const std::string& path);

    LayerKey lookup(const std::string& name) const;
    bool has(const std::string& name) const { return entries_.count(name) != 0; }
    std::size_t size() const { return entries_.size(); }

private:
    std::string path_;
    std::map<std::string, LayerKey> entries_;
};

class RuleTable {
public:
    static RuleTable readJson(const std::string& path);
    static RuleTable fromValues(const std::map<std::string, double>& values, const std::string& origin);

    double value(const std::string& key) const;
    Coord nm(const std::string& key) const;
    const std::string& path() const { return path_; }
    const std::map<std::string, double>& values() const { return values_; }

private:
    std::string path_;
    std::map<std::string, double> values_;
};

struct RoutingPitches {
    Coord metal1 = 0;  // horizontal tracks
    Coord metal2 = 0;  // vertical tracks

    static RoutingPitches readTechLef(const std::string& path);
};

// ----------------------------------------------------------------------
// Kit
// ----------------------------------------------------------------------

struct KitFiles {
    std::string layerProperties;
    std::string ruleValues;
    std::string technologyLef;
    std::string deviceModels;            // ngspice corner library of the sg13_hv devices
    std::vector<std::string> modelCode;  // compiled Verilog-A models that it needs
};

// files of a kit under the kit root; an unknown kit name fails
KitFiles locateKit(const std::string& kitName, const std::string& pdkRoot);

class Kit {
public:
    static Kit open(const std::string& kitName, const std::string& pdkRoot);

    const std::string& name() const { return name_; }
    const LayerTable& layers() const { return layers_; }
    const RuleTable& rules() const { return rules_; }
    const RoutingPitches& pitches() const { return pitches_; }
    const KitFiles& files() const { return files_; }

private:
    std::string name_;
    KitFiles files_;
    LayerTable layers_;
    RuleTable rules_;
    RoutingPitches pitches_;
};

}  // namespace cilt
