// ======================================================================
// c_element.cpp
// C2: Muller C-element with a weak keeper
// ======================================================================
#include "cells/library.hpp"
#include "cells/matrix.hpp"

namespace cilt {

Cell drawCElement(const CellContext& context, const std::string& name, const Sizes& sizes)
{
    MatrixCell spec;
    spec.name = name;

    // stacks, keeper, output inverter
    spec.runs = {
        {"VSS B . A n", "VDD B . A n", sizes.at("wn"), sizes.at("wp"), 0, 0},
        {"n Y VSS", "n Y VDD", sizes.at("kwn"), sizes.at("kwp"), sizes.at("kln"), sizes.at("klp")},
        {"VSS n Y", "VDD n Y", sizes.at("wno"), sizes.at("wpo"), 0, 0},
    };
    spec.pins = {{"A", PinDirection::Input}, {"B", PinDirection::Input}, {"Y", PinDirection::Output}};
    return drawMatrix(context, spec);
}

}  // namespace cilt
