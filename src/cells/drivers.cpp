// ======================================================================
// drivers.cpp
// INV_X4, BUF_X2 and TIEHL on gate-matrix runs
// ======================================================================
#include "cells/library.hpp"
#include "cells/matrix.hpp"
#include "geometry/error.hpp"

namespace cilt {

namespace {

// Fingers alternate their drain and source nodes, so neighbours share a contact
std::string fingers(const std::string& rail, const std::string& gate, const std::string& drain, int count)
{
    std::string text = rail;
    for (int k = 0; k < count; ++k) text += " " + gate + " " + (k % 2 == 0 ? drain : rail);
    return text;
}

}  // namespace

Cell drawInverterX4(const CellContext& context, const std::string& name, const Sizes& sizes)
{
    const Coord count = sizes.at("fingers");
    if (count % 1000 != 0 || count < 1000)
        throw Error(name + ": fingers=" + formatUm(count) + " must be a whole number, at least 1");
    const int fingerCount = static_cast<int>(count / 1000);

    MatrixCell spec;
    spec.name = name;
    spec.runs = {{fingers("VSS", "A", "Y", fingerCount), fingers("VDD", "A", "Y", fingerCount), sizes.at("wn"),
                  sizes.at("wp"), 0, 0}};
    spec.pins = {{"A", PinDirection::Input}, {"Y", PinDirection::Output}};
    return drawMatrix(context, spec);
}

Cell drawBuffer(const CellContext& context, const std::string& name, const Sizes& sizes)
{
    const Coord wni = sizes.at("wni"), wpi = sizes.at("wpi"), wn = sizes.at("wn"), wp = sizes.at("wp");
    MatrixCell spec;
    spec.name = name;

    // input inverter and two output fingers share VSS and VDD where their widths agree
    if (wni == wn && wpi == wp) {
        spec.runs = {{"an A VSS an X an VSS", "an A VDD an X an VDD", wn, wp, 0, 0}};
    } else {
        spec.runs = {{"an A VSS", "an A VDD", wni, wpi, 0, 0}, {"VSS an X an VSS", "VDD an X an VDD", wn, wp, 0, 0}};
    }
    spec.pins = {{"A", PinDirection::Input}, {"X", PinDirection::Output}};
    return drawMatrix(context, spec);
}

// HI from a PMOS whose gate a diode-connected NMOS holds low, LO from an
// NMOS whose gate a diode-connected PMOS holds high, so no gate meets a rail
Cell drawTie(const CellContext& context, const std::string& name)
{
    MatrixCell spec;
    spec.name = name;
    spec.runs = {{"low low VSS high LO", "HI low VDD high high", 600, 1200, 0, 0}};
    spec.pins = {{"HI", PinDirection::Output}, {"LO", PinDirection::Output}};
    return drawMatrix(context, spec);
}

}  // namespace cilt
