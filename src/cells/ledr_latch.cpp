// ======================================================================
// ledr_latch.cpp
// LEDRLAT and LEDRLATR: identity-function latches of one LEDR pair
// ======================================================================
#include "cells/library.hpp"
#include "cells/matrix.hpp"

namespace cilt {

Cell drawLedrLatch(const CellContext& context, const std::string& name, const Sizes& sizes)
{
    const KeptSizes z = keptSizes(sizes);

    MatrixCell spec;
    spec.name = name;

    // The NMOS and PMOS term stacks of a rail never hold the same three gates,
    // so the PMOS stacks sit one column to the right of the NMOS stacks. Every
    // shared column then carries one gate net, and the two end columns hold a
    // single device each.
    spec.runs = {
        // rail 0: output, keeper, set and reset terms
        {"Q0 m0 VSS", "Q0 m0 VDD", z.wno, z.wpo, 0, 0},
        {"VSS Q0 m0", "VDD Q0 m0", z.kwn, z.kwp, z.kln, z.klp},
        {"m0 D1 . S . D0 VSS d1n . D0 . sn m0 - |", "| - VDD S . D0 . d1n m0 D0 . sn . D1 VDD", z.wn, z.wp, 0, 0},

        // input complements
        {"d1n D1 VSS S sn", "d1n D1 VDD S sn", z.wni, z.wpi, 0, 0},
        {"VSS D0 d0n", "VDD D0 d0n", z.wni, z.wpi, 0, 0},

        // rail 1, mirrored: terms, keeper, output
        {"| - m1 sn . D1 . d0n VSS D1 . S . D0 m1", "VDD D0 . sn . D1 m1 d0n . D1 . S VDD - |", z.wn, z.wp, 0, 0},
        {"m1 Q1 VSS", "m1 Q1 VDD", z.kwn, z.kwp, z.kln, z.klp},
        {"VSS m1 Q1", "VDD m1 Q1", z.wno, z.wpo, 0, 0},
    };
    spec.pins = {{"D1", PinDirection::Input},
                 {"D0", PinDirection::Input},
                 {"S", PinDirection::Input},
                 {"Q1", PinDirection::Output},
                 {"Q0", PinDirection::Output}};
    return drawMatrix(context, spec);
}

// The reset devices of each term stack sit at the storage node, so that
// while RN is low the stacks' inner nodes stay off the node whatever D1,
// D0 and S do. The m0 and m1 nodes lie between the two stacks of a band.
Cell drawLedrLatchReset(const CellContext& context, const std::string& name, const Sizes& sizes)
{
    const KeptSizes z = keptSizes(sizes);

    MatrixCell spec;
    spec.name = name;
    spec.runs = {
        // rail 0: output, keeper, reset token
        {"VSS rnn . T0 m0 - |", "| - m0 T0 . RN VDD", z.wn, z.wp, 0, 0},
        {"Q0 m0 VSS m0 Q0", "Q0 m0 VDD m0 Q0", z.wno, z.wpo, 0, 0},
        {"VSS Q0 m0", "VDD Q0 m0", z.kwn, z.kwp, z.kln, z.klp},

        // rail 0 terms
        {"| - m0 RN . d1n . D0 . sn VSS D0 . D1 . S . RN m0", "m0 rnn . S . d1n . D0 VDD sn . D0 . D1 . rnn m0 - |", z.wn,
         z.wp, 0, 0},

        // input and reset complements
        {"d1n D1 VSS S sn", "d1n D1 VDD S sn", z.wni, z.wpi, 0, 0},
        {"rnn RN VSS D0 d0n", "rnn RN VDD D0 d0n", z.wni, z.wpi, 0, 0},

        // rail 1 terms
        {"m1 RN . S . D0 . D1 VSS sn . D1 . d0n . RN m1 - |", "| - m1 rnn . D0 . D1 . sn VDD D1 . d0n . S . rnn m1", z.wn,
         z.wp, 0, 0},

        // rail 1: reset token, keeper, output
        {"m1 Q1 VSS", "m1 Q1 VDD", z.kwn, z.kwp, z.kln, z.klp},
        {"Q1 m1 VSS m1 Q1", "Q1 m1 VDD m1 Q1", z.wno, z.wpo, 0, 0},
        {"| - m1 T1 . rnn VSS", "VDD RN . T1 m1 - |", z.wn, z.wp, 0, 0},
    };
    spec.pins = {{"D1", PinDirection::Input},  {"D0", PinDirection::Input},  {"S", PinDirection::Input},
                 {"RN", PinDirection::Input},  {"T1", PinDirection::Input},  {"T0", PinDirection::Input},
                 {"Q1", PinDirection::Output}, {"Q0", PinDirection::Output}};
    return drawMatrix(context, spec);
}

}  // namespace cilt
