// ======================================================================
// ledr_xor.cpp
// LEDRXOR: strict exclusive-or of two LEDR pairs
// ======================================================================
#include "cells/library.hpp"
#include "cells/matrix.hpp"

namespace cilt {

Cell drawLedrXor(const CellContext& context, const std::string& name, const Sizes& sizes)
{
    const KeptSizes z = keptSizes(sizes);

    MatrixCell spec;
    spec.name = name;

    spec.runs = {
        // rail 1: keeper, output
        {"m1 Z1 VSS", "m1 Z1 VDD", z.kwn, z.kwp, z.kln, z.klp},
        {"Z1 m1 VSS m1 Z1", "Z1 m1 VDD m1 Z1", z.wno, z.wpo, 0, 0},

        // rail 1 halves: A1 B1 terms from m1, A0 B0 terms to the rails
        {"k1 a1n . B1 m1 A1 . b1n k1 - |", "| - j1 B1 . A1 m1 b1n . a1n j1", z.wn, z.wp, 0, 0},
        {"k1 B0 . a0n VSS b0n . A0 k1 - |", "| - j1 a0n . b0n VDD A0 . B0 j1", z.wn, z.wp, 0, 0},

        // input complements
        {"a1n A1 VSS A0 a0n", "a1n A1 VDD A0 a0n", z.wni, z.wpi, 0, 0},
        {"b1n B1 VSS B0 b0n", "b1n B1 VDD B0 b0n", z.wni, z.wpi, 0, 0},

        // rail 0 halves: A1 B0 terms to the rails, A0 B1 terms from m0
        {"k0 b0n . A1 VSS B0 . a1n k0 - |", "| - VDD A1 . B0 j0 a1n . b0n VDD", z.wn, z.wp, 0, 0},
        {"m0 A0 . b1n k0 a0n . B1 m0 - |", "| - j0 b1n . a0n m0 B1 . A0 j0", z.wn, z.wp, 0, 0},

        // rail 0: output, keeper
        {"Z0 m0 VSS m0 Z0", "Z0 m0 VDD m0 Z0", z.wno, z.wpo, 0, 0},
        {"VSS Z0 m0", "VDD Z0 m0", z.kwn, z.kwp, z.kln, z.klp},
    };
    spec.pins = {{"A1", PinDirection::Input},  {"A0", PinDirection::Input},  {"B1", PinDirection::Input},
                 {"B0", PinDirection::Input},  {"Z1", PinDirection::Output}, {"Z0", PinDirection::Output}};
    return drawMatrix(context, spec);
}

}  // namespace cilt
