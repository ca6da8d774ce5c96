// ======================================================================
// tap.cpp
// TAP: NWell and substrate ties, also the row-end cap
// ======================================================================
#include "cells/draw.hpp"
#include "cells/library.hpp"

namespace cilt {

Cell drawTap(const CellContext& context, const std::string& name)
{
    const RuleTable& r = context.rules;
    const RowTemplate& t = context.rows;
    Cell cell(name, t.tapWidth, t.height, t.grid);
    cell.setCellClass(CellClass::WellTap);
    drawRowFrame(cell, t, false);

    // ties keep NW.e1 from both side edges, for a TAP that ends a row
    const Coord tieX0 = (t.tapWidth - t.tieWidth) / 2;
    const Coord tieX1 = tieX0 + t.tieWidth;
    Rect substrateTie{tieX0, t.nmosBottom, tieX1, t.nmosTop};
    Rect wellTie{tieX0, t.pmosBottom, tieX1, t.pmosTop};
    std::vector<Violation> found;
    if (t.wellEdge - substrateTie.y1 < r.nm("NW_f1"))
        found.push_back({"NW.f1", r.nm("NW_f1") - (t.wellEdge - substrateTie.y1), "substrate tie to NWell"});
    if (wellTie.y0 - t.wellEdge < r.nm("NW_e1"))
        found.push_back({"NW.e1", r.nm("NW_e1") - (wellTie.y0 - t.wellEdge), "NWell below the well tie"});
    if (t.height - wellTie.y1 < r.nm("NW_e1"))
        found.push_back({"NW.e1", r.nm("NW_e1") - (t.height - wellTie.y1), "NWell above the well tie"});
    refuse(found, name);
    cell.add("Activ.drawing", substrateTie);
    cell.add("Activ.drawing", wellTie);

    // pSD around the substrate tie; above the well edge, everywhere but the well tie
    const Coord around = r.nm("pSD_c1");
    const Coord clear = r.nm("pSD_d1");
    cell.add("pSD.drawing", substrateTie.grown(around, around));
    Rect hole = wellTie.grown(clear, clear);
    const Coord w = t.tapWidth;
    cell.add("pSD.drawing", {0, t.wellEdge, w, hole.y0});
    cell.add("pSD.drawing", {0, hole.y1, w, t.height});
    cell.add("pSD.drawing", {0, hole.y0, hole.x0, hole.y1});
    cell.add("pSD.drawing", {hole.x1, hole.y0, w, hole.y1});

    // contacts and straps to the rails
    const Coord cap = r.nm("M1_c1");
    const Coord rail = t.railWidth / 2;
    Rect below = addContactArray(cell, substrateTie, r).grown(cap, cap);
    Rect above = addContactArray(cell, wellTie, r).grown(cap, cap);
    cell.addMetal1({below.x0, -rail, below.x1, below.y1}, "VSS");
    cell.addMetal1({above.x0, above.y0, above.x1, t.height + rail}, "VDD");
    return cell;
}

}  // namespace cilt
