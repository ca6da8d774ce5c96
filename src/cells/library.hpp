// ======================================================================
// library.hpp
// Cell generators, sizes and the cell registry
// ======================================================================
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "geometry/geometry.hpp"
#include "tech/kit.hpp"
#include "tech/row_template.hpp"

namespace cilt {

struct CellContext {
    const RuleTable& rules;
    const RowTemplate& rows;
};

using Sizes = std::map<std::string, Coord>;

struct CellGenerator {
    std::string name;
    Sizes defaults;
    std::function<Cell(const CellContext&, const Sizes&)> draw;
};

const std::vector<CellGenerator>& cellGenerators();
const CellGenerator& findGenerator(const std::string& name);

// "wn=1.2,wp=2.4" in micrometres
Sizes parseSizes(const std::string& text);

Cell drawCell(const CellContext& context, const std::string& name, const Sizes& given = {});

// generators, one file each
Cell drawInverter(const CellContext& context, const std::string& name, const Sizes& sizes);
Cell drawTap(const CellContext& context, const std::string& name);
Cell drawFill(const CellContext& context, const std::string& name, int sites);
Cell drawCElement(const CellContext& context, const std::string& name, const Sizes& sizes);
Cell drawXor(const CellContext& context, const std::string& name, const Sizes& sizes);
Cell drawLedrLatch(const CellContext& context, const std::string& name, const Sizes& sizes);
Cell drawLedrEncoder(const CellContext& context, const std::string& name, const Sizes& sizes);
Cell drawLedrLatchReset(const CellContext& context, const std::string& name, const Sizes& sizes);
Cell drawLedrXor(const CellContext& context, const std::string& name, const Sizes& sizes);
Cell drawInverterX4(const CellContext& context, const std::string& name, const Sizes& sizes);
Cell drawBuffer(const CellContext& context, const std::string& name, const Sizes& sizes);
Cell drawTie(const CellContext& context, const std::string& name);

// shapes that come nearer a side edge than half their space rule
std::vector<Violation> checkSideMargins(const Cell& cell, const RowTemplate& rows);

// Metal1 of signal nets that comes nearer a rail than M1.b
std::vector<Violation> checkRailClearance(const Cell& cell, const RowTemplate& rows, const RuleTable& rules);

}  // namespace cilt
