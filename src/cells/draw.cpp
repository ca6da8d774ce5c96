// ======================================================================
// draw.cpp
// Drawing steps shared by the cell generators
// ======================================================================
#include "cells/draw.hpp"

#include "geometry/error.hpp"

namespace cilt {

void drawRowFrame(Cell& cell, const RowTemplate& rows, bool upperImplant)
{
    const Coord w = cell.width();
    const Coord h = cell.height();
    const Coord rail = rows.railWidth / 2;

    cell.add("prBoundary.boundary", {0, 0, w, h});
    cell.add("ThickGateOx.drawing", {0, 0, w, h});
    cell.add("NWell.drawing", {0, rows.wellEdge, w, h});
    if (upperImplant) cell.add("pSD.drawing", {0, rows.wellEdge, w, h});

    // rails centred on the row edges
    Rect vss{0, -rail, w, rail};
    Rect vdd{0, h - rail, w, h + rail};
    cell.addMetal1(vss, "VSS");
    cell.addMetal1(vdd, "VDD");
    cell.addPin("VSS", PinDirection::Inout, PinUse::Ground, {vss});
    cell.addPin("VDD", PinDirection::Inout, PinUse::Power, {vdd});
    cell.addLabel("Metal1.text", "VSS", roundDown(w / 2, cell.grid()), 0);
    cell.addLabel("Metal1.text", "VDD", roundDown(w / 2, cell.grid()), h);
}

std::vector<Coord> contactPositions(Coord low, Coord high, const RuleTable& rules)
{
    const Coord size = rules.nm("Cnt_a");
    const Coord space = rules.nm("Cnt_b");
    const Coord grid = rules.nm("grid");
    if (high - low < size)
        throw Error("no room for a contact in a span of " + formatUm(high - low) + " um (Cnt.a)");

    // as many contacts as fit, spread with the spare room shared out
    Coord count = (high - low - size) / (size + space) + 1;
    std::vector<Coord> starts;
    if (count == 1) {
        starts.push_back(roundDown((low + high - size) / 2, grid));
        return starts;
    }
    Coord pitch = roundDown((high - low - size) / (count - 1), grid);
    Coord used = pitch * (count - 1) + size;
    Coord first = low + roundDown((high - low - used) / 2, grid);
    for (Coord i = 0; i < count; ++i) starts.push_back(first + i * pitch);
    return starts;
}

Rect addContactColumn(Cell& cell, Coord centreX, Coord low, Coord high, const RuleTable& rules)
{
    const Coord size = rules.nm("Cnt_a");
    Coord x0 = centreX - size / 2;
    Rect box{x0, 0, x0 + size, 0};
    bool first = true;
    for (Coord y : contactPositions(low, high, rules)) {
        Rect contact{x0, y, x0 + size, y + size};
        cell.add("Cont.drawing", contact);
        box = first ? contact : box.unite(contact);
        first = false;
    }
    return box;
}

Coord lowestSignalContact(const RowTemplate& rows, const RuleTable& rules)
{
    return rows.railWidth / 2 + rules.nm("M1_b");
}

Coord highestSignalContact(const RowTemplate& rows, const RuleTable& rules)
{
    return rows.height - lowestSignalContact(rows, rules);
}

Rect addContactArray(Cell& cell, const Rect& activ, const RuleTable& rules)
{
    const Coord size = rules.nm("Cnt_a");
    const Coord enclosure = rules.nm("Cnt_c");
    std::vector<Coord> columns = contactPositions(activ.x0 + enclosure, activ.x1 - enclosure, rules);
    std::vector<Coord> rowsY = contactPositions(activ.y0 + enclosure, activ.y1 - enclosure, rules);
    if (columns.size() > 4 && rowsY.size() > 4)
        throw Error("contact array over 4 by 4 needs the Cnt.b1 space, which cilt does not draw");
    Rect box = {columns.front(), rowsY.front(), columns.back() + size, rowsY.back() + size};
    for (Coord x : columns)
        for (Coord y : rowsY) cell.add("Cont.drawing", {x, y, x + size, y + size});
    return box;
}

void addSignalPin(Cell& cell, const std::string& name, PinDirection direction, const Rect& metal,
                  Coord labelX, Coord labelY)
{
    cell.addMetal1(metal, name);
    cell.addPin(name, direction, PinUse::Signal, {metal});
    cell.addLabel("Metal1.text", name, labelX, labelY);
}

Coord nearestVerticalTrack(const RowTemplate& rows, Coord x)
{
    Coord offset = rows.site / 2;
    Coord index = (x - offset + rows.site / 2) / rows.site;
    if (index < 0) index = 0;
    return offset + index * rows.site;
}

}  // namespace cilt
