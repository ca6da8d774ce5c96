// ======================================================================
// inverter.cpp
// INV_X1: one NMOS and one PMOS finger on a shared gate
// ======================================================================
#include <algorithm>
#include <cstdlib>

#include "cells/draw.hpp"
#include "cells/library.hpp"
#include "geometry/error.hpp"

namespace cilt {

Cell drawInverter(const CellContext& context, const std::string& name, const Sizes& sizes)
{
    const RuleTable& r = context.rules;
    const RowTemplate& t = context.rows;
    const Coord wn = sizes.at("wn");
    const Coord wp = sizes.at("wp");

    std::vector<Violation> violations = t.checkDevice('n', wn, t.lengthN, r);
    std::vector<Violation> pViolations = t.checkDevice('p', wp, t.lengthP, r);
    violations.insert(violations.end(), pViolations.begin(), pViolations.end());
    refuse(violations, name + " with wn=" + formatUm(wn) + " wp=" + formatUm(wp));

    const Coord contact = r.nm("Cnt_a");
    const Coord enclosure = r.nm("Cnt_c");
    const Coord toGate = r.nm("Cnt_f");
    const Coord gateLength = std::max(t.lengthN, t.lengthP);

    // width: contact, gate, contact, with the Activ side margin
    Coord activLength = 2 * (enclosure + contact + toGate) + gateLength;
    Coord width = roundUp(activLength + 2 * t.activMargin, t.site);
    refuse(t.checkCellWidth(width), name);
    Cell cell(name, width, t.height, t.grid);
    drawRowFrame(cell, t, true);

    // x positions about the gate centre
    const Coord gateX = roundDown(width / 2, t.grid);
    const Coord sourceX = gateX - gateLength / 2 - toGate - contact / 2;
    const Coord drainX = gateX + gateLength / 2 + toGate + contact / 2;
    const Coord activX0 = sourceX - contact / 2 - enclosure;
    const Coord activX1 = drainX + contact / 2 + enclosure;

    // NMOS at the bottom of its band, PMOS at the top of its band
    Rect nActiv{activX0, t.nmosBottom, activX1, t.nmosBottom + wn};
    Rect pActiv{activX0, t.pmosTop - wp, activX1, t.pmosTop};
    cell.add("Activ.drawing", nActiv);
    cell.add("Activ.drawing", pActiv);

    // gate contact on the signal track nearest the well edge
    const Coord toActiv = r.nm("Cnt_e") + contact / 2;
    int gateTrack = -1;
    for (int k = t.firstSignalTrack; k <= t.lastSignalTrack; ++k) {
        Coord y = t.trackY(k);
        if (y - toActiv < nActiv.y1 || y + toActiv > pActiv.y0) continue;
        if (gateTrack < 0 || std::abs(y - t.wellEdge) < std::abs(t.trackY(gateTrack) - t.wellEdge))
            gateTrack = k;
    }
    if (gateTrack < 0) throw Error(name + ": no signal track between the bands for the gate contact (Cnt.e)");
    const Coord gateY = t.trackY(gateTrack);
    Rect gateContact = centredRect(gateX, gateY, contact, contact);
    cell.add("Cont.drawing", gateContact);

    // gate: NMOS length up to the contact pad, PMOS length above it
    const Coord endCap = r.nm("Gat_c");
    const Coord padTop = gateContact.y1 + r.nm("Cnt_d");
    cell.add("GatPoly.drawing", {gateX - t.lengthN / 2, nActiv.y0 - endCap, gateX + t.lengthN / 2, padTop});
    cell.add("GatPoly.drawing", {gateX - t.lengthP / 2, padTop, gateX + t.lengthP / 2, pActiv.y1 + endCap});

    // source contacts fill the Activ; drain contacts keep their Metal1 clear of the rails
    const Coord low = lowestSignalContact(t, r);
    const Coord high = highestSignalContact(t, r);
    Rect nSource = addContactColumn(cell, sourceX, nActiv.y0 + enclosure, nActiv.y1 - enclosure, r);
    Rect pSource = addContactColumn(cell, sourceX, pActiv.y0 + enclosure, pActiv.y1 - enclosure, r);
    Rect nDrain = addContactColumn(cell, drainX, std::max(nActiv.y0 + enclosure, low), nActiv.y1 - enclosure, r);
    Rect pDrain = addContactColumn(cell, drainX, pActiv.y0 + enclosure, std::min(pActiv.y1 - enclosure, high), r);

    // sources to the rails
    const Coord cap = r.nm("M1_c1");
    const Coord rail = t.railWidth / 2;
    cell.addMetal1({nSource.x0, -rail, nSource.x1, nSource.y1 + cap}, "VSS");
    cell.addMetal1({pSource.x0, pSource.y0 - cap, pSource.x1, t.height + rail}, "VDD");

    // Y: drains joined, end caps at the sides, widened over the nearest Metal2 track
    const Coord halfWire = r.nm("Mn_a") / 2;
    const Coord yTrack = nearestVerticalTrack(t, drainX);
    Rect yMetal{std::min(nDrain.x0 - cap, yTrack - halfWire), nDrain.y0, std::max(nDrain.x1 + cap, yTrack + halfWire),
                pDrain.y1};
    addSignalPin(cell, "Y", PinDirection::Output, yMetal, yTrack, gateY);

    // A: gate contact, stretched over every signal track
    const Coord wire = t.wireWidth / 2;
    Rect aMetal{gateX - halfWire, t.trackY(t.firstSignalTrack) - wire, gateX + halfWire,
                t.trackY(t.lastSignalTrack) + wire};
    addSignalPin(cell, "A", PinDirection::Input, aMetal, gateX, gateY);
    return cell;
}

}  // namespace cilt
