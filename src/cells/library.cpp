// ======================================================================
// library.cpp
// Cell registry, size parsing and side-margin check
// ======================================================================
#include "cells/library.hpp"

#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>

#include "geometry/error.hpp"

namespace cilt {

const std::vector<CellGenerator>& cellGenerators()
{
    // four-device paths with every PMOS at 0.8 um, which keeps eight channel
    // tracks, and two-finger outputs
    static const Sizes fourStacks = {{"wn", 600},  {"wp", 800},   {"wni", 600}, {"wpi", 800},  {"wno", 300},
                                     {"wpo", 800}, {"kwn", 300},  {"kln", 3000}, {"kwp", 300}, {"klp", 1000}};
    static const std::vector<CellGenerator> generators = {
        {"INV_X1", {{"wn", 600}, {"wp", 1200}},
         [](const CellContext& c, const Sizes& s) { return drawInverter(c, "INV_X1", s); }},
        {"TAP", {}, [](const CellContext& c, const Sizes&) { return drawTap(c, "TAP"); }},
        {"FILL1", {}, [](const CellContext& c, const Sizes&) { return drawFill(c, "FILL1", 1); }},
        {"FILL4", {}, [](const CellContext& c, const Sizes&) { return drawFill(c, "FILL4", 4); }},
        {"INV_X4", {{"wn", 600}, {"wp", 1200}, {"fingers", 4000}},
         [](const CellContext& c, const Sizes& s) { return drawInverterX4(c, "INV_X4", s); }},
        {"BUF_X2", {{"wni", 600}, {"wpi", 1200}, {"wn", 600}, {"wp", 1200}},
         [](const CellContext& c, const Sizes& s) { return drawBuffer(c, "BUF_X2", s); }},
        {"TIEHL", {}, [](const CellContext& c, const Sizes&) { return drawTie(c, "TIEHL"); }},
        {"C2",
         {{"wn", 600}, {"wp", 1200}, {"kwn", 300}, {"kln", 2000}, {"kwp", 300}, {"klp", 1000}, {"wno", 600},
          {"wpo", 1200}},
         [](const CellContext& c, const Sizes& s) { return drawCElement(c, "C2", s); }},
        {"XOR2", {{"wn", 600}, {"wp", 1200}, {"wni", 600}, {"wpi", 1200}},
         [](const CellContext& c, const Sizes& s) { return drawXor(c, "XOR2", s); }},
        {"LEDRLAT",
         {{"wn", 600}, {"wp", 1200}, {"wni", 600}, {"wpi", 1200}, {"wno", 600}, {"wpo", 1200}, {"kwn", 300},
          {"kln", 2000}, {"kwp", 300}, {"klp", 1000}},
         [](const CellContext& c, const Sizes& s) { return drawLedrLatch(c, "LEDRLAT", s); }},
        {"LEDRENC",
         {{"wn", 600}, {"wp", 1200}, {"wni", 600}, {"wpi", 1200}, {"wno", 600}, {"wpo", 1200}, {"kwn", 300},
          {"kln", 4000}, {"kwp", 300}, {"klp", 1000}},
         [](const CellContext& c, const Sizes& s) { return drawLedrEncoder(c, "LEDRENC", s); }},
        {"LEDRXOR", fourStacks, [](const CellContext& c, const Sizes& s) { return drawLedrXor(c, "LEDRXOR", s); }},
        {"LEDRLATR", fourStacks,
         [](const CellContext& c, const Sizes& s) { return drawLedrLatchReset(c, "LEDRLATR", s); }},
    };
    return generators;
}

const CellGenerator& findGenerator(const std::string& name)
{
    std::string known;
    for (const CellGenerator& generator : cellGenerators()) {
        if (generator.name == name) return generator;
        known += (known.empty() ? "" : ", ") + generator.name;
    }
    throw Error("unknown cell '" + name + "' (cells: " + known + ")");
}

// ----------------------------------------------------------------------
// Sizes
// ----------------------------------------------------------------------

Sizes parseSizes(const std::string& text)
{
    Sizes sizes;
    if (text.empty()) return sizes;
    static const std::regex item(R"(^([a-z][a-z0-9_]*)=([0-9]+(\.[0-9]+)?)$)");
    std::istringstream parts(text);
    std::string part;
    while (std::getline(parts, part, ',')) {
        std::smatch match;
        if (!std::regex_match(part, match, item))
            throw Error("malformed size '" + part + "' in '" + text + "' (expected name=micrometres, e.g. wn=1.2)");
        double micrometres = std::strtod(match[2].str().c_str(), nullptr);
        double nanometres = micrometres * 1000.0;
        if (std::fabs(nanometres - std::round(nanometres)) > 1e-6)
            throw Error("size " + part + " is not a whole number of nanometres");
        if (sizes.count(match[1])) throw Error("size " + match[1].str() + " given twice in '" + text + "'");
        sizes[match[1]] = static_cast<Coord>(std::llround(nanometres));
    }
    if (text.back() == ',') throw Error("malformed size list '" + text + "'");
    return sizes;
}

Cell drawCell(const CellContext& context, const std::string& name, const Sizes& given)
{
    const CellGenerator& generator = findGenerator(name);
    Sizes sizes = generator.defaults;
    for (const auto& [key, value] : given) {
        if (generator.defaults.count(key) == 0) {
            std::string known;
            for (const auto& entry : generator.defaults) known += (known.empty() ? "" : ", ") + entry.first;
            throw Error("cell " + name + " has no size '" + key + "'" +
                        (known.empty() ? " (it takes none)" : " (sizes: " + known + ")"));
        }
        sizes[key] = value;
    }
    Cell cell = generator.draw(context, sizes);
    std::vector<Violation> found = checkSideMargins(cell, context.rows);
    std::vector<Violation> nearRails = checkRailClearance(cell, context.rows, context.rules);
    found.insert(found.end(), nearRails.begin(), nearRails.end());
    refuse(found, name);
    return cell;
}

// ----------------------------------------------------------------------
// Side margins
// ----------------------------------------------------------------------

std::vector<Violation> checkSideMargins(const Cell& cell, const RowTemplate& rows)
{
    struct Limit {
        const char* layer;
        const char* rule;
        Coord margin;
    };
    const Limit limits[] = {
        {"Activ.drawing", "Act.b", rows.activMargin},
        {"GatPoly.drawing", "Gat.b", rows.polyMargin},
        {"Cont.drawing", "Cnt.b", rows.contactMargin},
        {"Metal1.drawing", "M1.b", rows.metal1Margin},
    };

    std::vector<Violation> found;
    const Coord rail = rows.railWidth / 2;
    for (const Shape& shape : cell.shapes()) {
        for (const Limit& limit : limits) {
            if (shape.layer != limit.layer) continue;
            // rails run edge to edge by design
            bool isRail = shape.layer == "Metal1.drawing" && shape.rect.x0 == 0 && shape.rect.x1 == cell.width() &&
                          (shape.rect.y1 == rail || shape.rect.y0 == cell.height() - rail);
            if (isRail) continue;
            Coord nearest = std::min(shape.rect.x0, cell.width() - shape.rect.x1);
            if (nearest < limit.margin)
                found.push_back({limit.rule, limit.margin - nearest,
                                 std::string(limit.layer) + " " + formatUm(nearest) + " um from a side edge"});
        }

        // NFET gates and the TAP's substrate-tie pSD meet across side edges
        bool lowerImplant = shape.layer == "pSD.drawing" && shape.rect.y1 <= rows.wellEdge;
        bool nmosGate = shape.layer == "GatPoly.drawing" && shape.rect.y0 < rows.nmosTop;
        Coord nearest = std::min(shape.rect.x0, cell.width() - shape.rect.x1);
        if ((lowerImplant || nmosGate) && nearest < rows.tapImplantMargin)
            found.push_back({"pSD.j1", rows.tapImplantMargin - nearest,
                             shape.layer + " in the NMOS band " + formatUm(nearest) + " um from a side edge"});
    }
    return found;
}

// ----------------------------------------------------------------------
// Rail clearance
// ----------------------------------------------------------------------

std::vector<Violation> checkRailClearance(const Cell& cell, const RowTemplate& rows, const RuleTable& rules)
{
    std::vector<Violation> found;
    const Coord space = rules.nm("M1_b");
    const Coord lowest = rows.railWidth / 2 + space;
    const Coord highest = cell.height() - lowest;
    for (const std::string& net : cell.metal1Nets()) {
        if (net == "VDD" || net == "VSS") continue;
        for (const Rect& rect : cell.metal1Of(net)) {
            if (rect.y0 < lowest)
                found.push_back({"M1.b", lowest - rect.y0,
                                 "Metal1 of " + (net.empty() ? std::string("inner wiring") : net) + " " +
                                     formatUm(rect.y0 - rows.railWidth / 2) + " um from the VSS rail"});
            if (rect.y1 > highest)
                found.push_back({"M1.b", rect.y1 - highest,
                                 "Metal1 of " + (net.empty() ? std::string("inner wiring") : net) + " " +
                                     formatUm(cell.height() - rows.railWidth / 2 - rect.y1) +
                                     " um from the VDD rail"});
        }
    }
    return found;
}

}  // namespace cilt
