// ======================================================================
// lef_writer.cpp
// SITE and MACRO records with pins and obstructions
// ======================================================================
#include "lef/lef_writer.hpp"

#include <sstream>

#include "geometry/error.hpp"

namespace cilt {

namespace {

const char* header = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";

std::string rectLine(const Rect& r)
{
    return "        RECT " + formatUm(r.x0) + " " + formatUm(r.y0) + " " + formatUm(r.x1) + " " +
           formatUm(r.y1) + " ;\n";
}

const char* directionName(PinDirection direction)
{
    switch (direction) {
    case PinDirection::Input: return "INPUT";
    case PinDirection::Output: return "OUTPUT";
    case PinDirection::Inout: return "INOUT";
    }
    return "INOUT";
}

const char* useName(PinUse use)
{
    switch (use) {
    case PinUse::Signal: return "SIGNAL";
    case PinUse::Power: return "POWER";
    case PinUse::Ground: return "GROUND";
    }
    return "SIGNAL";
}

const char* className(CellClass cellClass)
{
    switch (cellClass) {
    case CellClass::Core: return "CORE";
    case CellClass::WellTap: return "CORE WELLTAP";
    case CellClass::Spacer: return "CORE SPACER";
    }
    return "CORE";
}

}  // namespace

std::string writeSiteLef(const RowTemplate& rows, const std::string& siteName)
{
    std::ostringstream out;
    out << header;
    out << "SITE " << siteName << "\n";
    out << "  CLASS CORE ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SIZE " << formatUm(rows.site) << " BY " << formatUm(rows.height) << " ;\n";
    out << "END " << siteName << "\n\nEND LIBRARY\n";
    return out.str();
}

std::string writeCellLef(const Cell& cell, const std::string& siteName)
{
    std::ostringstream out;
    out << header;
    out << "MACRO " << cell.name() << "\n";
    out << "  CLASS " << className(cell.cellClass()) << " ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name() << " 0 0 ;\n";
    out << "  SIZE " << formatUm(cell.width()) << " BY " << formatUm(cell.height()) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << siteName << " ;\n";

    // pins carry every Metal1 shape of their net
    for (const Pin& pin : cell.pins()) {
        out << "  PIN " << pin.name << "\n";
        out << "    DIRECTION " << directionName(pin.direction) << " ;\n";
        out << "    USE " << useName(pin.use) << " ;\n";
        if (pin.use != PinUse::Signal) out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n      LAYER Metal1 ;\n";
        for (const Rect& rect : cell.metal1Of(pin.name)) out << rectLine(rect);
        out << "    END\n";
        out << "  END " << pin.name << "\n";
    }

    // Metal1 of nets without a pin
    std::vector<Rect> blocked;
    for (const std::string& net : cell.metal1Nets()) {
        bool isPin = false;
        for (const Pin& pin : cell.pins()) isPin = isPin || pin.name == net;
        if (isPin) continue;
        for (const Rect& rect : cell.metal1Of(net)) blocked.push_back(rect);
    }
    // Metal2 jumps inside the cell, whatever their net
    std::vector<Rect> jumps;
    for (const Shape& shape : cell.shapes())
        if (shape.layer == "Metal2.drawing") jumps.push_back(shape.rect);

    if (!blocked.empty() || !jumps.empty()) {
        out << "  OBS\n";
        if (!blocked.empty()) out << "    LAYER Metal1 ;\n";
        for (const Rect& rect : blocked) out << rectLine(rect);
        if (!jumps.empty()) out << "    LAYER Metal2 ;\n";
        for (const Rect& rect : jumps) out << rectLine(rect);
        out << "  END\n";
    }

    out << "END " << cell.name() << "\n\nEND LIBRARY\n";
    return out.str();
}

}  // namespace cilt
