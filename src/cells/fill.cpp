// ======================================================================
// fill.cpp
// FILL1: rails, wells and implants to close a row gap
// ======================================================================
#include "cells/draw.hpp"
#include "cells/library.hpp"

namespace cilt {

Cell drawFill(const CellContext& context, const std::string& name, int sites)
{
    const RowTemplate& t = context.rows;
    Cell cell(name, sites * t.site, t.height, t.grid);
    cell.setCellClass(CellClass::Spacer);
    drawRowFrame(cell, t, true);
    return cell;
}

}  // namespace cilt
