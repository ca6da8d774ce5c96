// ======================================================================
// xor.cpp
// XOR2: static exclusive OR with input inverters
// ======================================================================
#include "cells/library.hpp"
#include "cells/matrix.hpp"

namespace cilt {

Cell drawXor(const CellContext& context, const std::string& name, const Sizes& sizes)
{
    MatrixCell spec;
    spec.name = name;

    // The pull-up pairs A, B and bn, an share the node p, so every PMOS node
    // is contacted and the NMOS stacks take the contacted pitch with them.
    spec.runs = {
        {"an A VSS B bn", "an A VDD B bn", sizes.at("wni"), sizes.at("wpi"), 0, 0},
        {"Y A . B VSS bn . an Y", "p A VDD B p bn Y an p", sizes.at("wn"), sizes.at("wp"), 0, 0},
    };
    spec.pins = {{"A", PinDirection::Input}, {"B", PinDirection::Input}, {"Y", PinDirection::Output}};
    return drawMatrix(context, spec);
}

}  // namespace cilt
