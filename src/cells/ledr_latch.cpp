// ======================================================================
// ledr_latch.cpp
// LEDRLAT: identity-function latch of one LEDR pair
// ======================================================================
#include "cells/library.hpp"
#include "cells/matrix.hpp"

namespace cilt {

Cell drawLedrLatch(const CellContext& context, const std::string& name, const Sizes& sizes)
{
    const Coord wn = sizes.at("wn"), wp = sizes.at("wp");
    const Coord wni = sizes.at("wni"), wpi = sizes.at("wpi");
    const Coord wno = sizes.at("wno"), wpo = sizes.at("wpo");
    const Coord kwn = sizes.at("kwn"), kwp = sizes.at("kwp");
    const Coord kln = sizes.at("kln"), klp = sizes.at("klp");

    MatrixCell spec;
    spec.name = name;

    // The NMOS and PMOS term stacks of a rail never hold the same three gates,
    // so the PMOS stacks sit one column to the right of the NMOS stacks. Every
    // shared column then carries one gate net, and the two end columns hold a
    // single device each.
    spec.runs = {
        // rail 0: output, keeper, set and reset terms
        {"Q0 m0 VSS", "Q0 m0 VDD", wno, wpo, 0, 0},
        {"VSS Q0 m0", "VDD Q0 m0", kwn, kwp, kln, klp},
        {"m0 D1 . S . D0 VSS d1n . D0 . sn m0 - |", "| - VDD S . D0 . d1n m0 D0 . sn . D1 VDD", wn, wp, 0, 0},

        // input complements
        {"d1n D1 VSS S sn", "d1n D1 VDD S sn", wni, wpi, 0, 0},
        {"VSS D0 d0n", "VDD D0 d0n", wni, wpi, 0, 0},

        // rail 1, mirrored: terms, keeper, output
        {"| - m1 sn . D1 . d0n VSS D1 . S . D0 m1", "VDD D0 . sn . D1 m1 d0n . D1 . S VDD - |", wn, wp, 0, 0},
        {"m1 Q1 VSS", "m1 Q1 VDD", kwn, kwp, kln, klp},
        {"VSS m1 Q1", "VDD m1 Q1", wno, wpo, 0, 0},
    };
    spec.pins = {{"D1", PinDirection::Input},
                 {"D0", PinDirection::Input},
                 {"S", PinDirection::Input},
                 {"Q1", PinDirection::Output},
                 {"Q0", PinDirection::Output}};
    return drawMatrix(context, spec);
}

}  // namespace cilt
