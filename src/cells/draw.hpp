// ======================================================================
// draw.hpp
// Drawing steps shared by the cell generators
// ======================================================================
#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.hpp"
#include "tech/kit.hpp"
#include "tech/row_template.hpp"

namespace cilt {

// outline, ThickGateOx, NWell, rails with their pins, and pSD over the PMOS band
void drawRowFrame(Cell& cell, const RowTemplate& rows, bool upperImplant);

// lower edges of contacts spread evenly over [low, high]
std::vector<Coord> contactPositions(Coord low, Coord high, const RuleTable& rules);

// a column of contacts spread over [low, high]; returns the box around them
Rect addContactColumn(Cell& cell, Coord centreX, Coord low, Coord high, const RuleTable& rules);

// lowest and highest contact edge for wiring that is no rail; such Metal1 takes
// its M1.c1 end caps at the sides, so the contact edge itself keeps M1.b from a rail
Coord lowestSignalContact(const RowTemplate& rows, const RuleTable& rules);
Coord highestSignalContact(const RowTemplate& rows, const RuleTable& rules);

// a contact array over an Activ rectangle; returns the box around them
Rect addContactArray(Cell& cell, const Rect& activ, const RuleTable& rules);

// a signal pin with its Metal1, pin shape and label
void addSignalPin(Cell& cell, const std::string& name, PinDirection direction, const Rect& metal,
                  Coord labelX, Coord labelY);

// the Metal2 track centre nearest to x
Coord nearestVerticalTrack(const RowTemplate& rows, Coord x);

}  // namespace cilt
