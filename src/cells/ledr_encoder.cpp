// ======================================================================
// ledr_encoder.cpp
// LEDRENC: data and phase to an LEDR pair
// ======================================================================
#include "cells/library.hpp"
#include "cells/matrix.hpp"

namespace cilt {

Cell drawLedrEncoder(const CellContext& context, const std::string& name, const Sizes& sizes)
{
    const KeptSizes z = keptSizes(sizes);

    MatrixCell spec;
    spec.name = name;

    // Each rail's set and reset stacks share one diffusion run a band, the
    // common head ending on a contacted branch node. The PMOS run sits one
    // column to the left of the NMOS run on rail 1 and to the right on
    // rail 0; so placed, the complementary branches line up gate for gate
    // except in one column a rail.
    spec.runs = {
        // rail 1: keeper, output and its complement
        {"m1 Z1 VSS", "m1 Z1 VDD", z.kwn, z.kwp, z.kln, z.klp},
        {"Z1 m1 VSS Z1 z1n", "Z1 m1 VDD Z1 z1n", z.wno, z.wpo, 0, 0},

        // rail 1 terms, then their own complements of Z0 and P
        {"m1 D . RN . z1n x1 za . P VSS Z0 . pa x1 - |", "| - VDD RN m1 z1n . D y1 P . Z0 VDD pa . za y1", z.wn, z.wp,
         0, 0},
        {"za Z0 VSS P pa", "za Z0 VDD P pa", z.wni, z.wpi, 0, 0},

        // reset and data complements
        {"rnn RN VSS D dn", "rnn RN VDD D dn", z.wni, z.wpi, 0, 0},

        // rail 0: its own complements of Z1 and P, then the terms
        {"zb Z1 VSS P pb", "zb Z1 VDD P pb", z.wni, z.wpi, 0, 0},
        {"| - VSS Z1 . D . pb c0 zb . dn . P VSS rnn m0 z0n c0", "e0 P . Z1 . D VDD pb . zb . dn e0 z0n . rnn m0 - |",
         z.wn, z.wp, 0, 0},

        // rail 0: output and its complement, keeper
        {"z0n Z0 VSS m0 Z0", "z0n Z0 VDD m0 Z0", z.wno, z.wpo, 0, 0},
        {"VSS Z0 m0", "VDD Z0 m0", z.kwn, z.kwp, z.kln, z.klp},
    };
    spec.pins = {{"D", PinDirection::Input},
                 {"P", PinDirection::Input},
                 {"RN", PinDirection::Input},
                 {"Z1", PinDirection::Output},
                 {"Z0", PinDirection::Output}};
    return drawMatrix(context, spec);
}

}  // namespace cilt
