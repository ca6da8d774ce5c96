// ======================================================================
// test_geometry.cpp
// Rectangles, grid checks and cell contents
// ======================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "geometry/error.hpp"
#include "geometry/geometry.hpp"

using namespace cilt;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("micrometres convert to whole nanometres and back")
{
    CHECK(toNm(1.2) == 1200);
    CHECK(toNm(0.105) == 105);
    CHECK(formatUm(1440) == "1.44");
    CHECK(formatUm(105) == "0.105");
    CHECK(formatUm(-240) == "-0.24");
}

TEST_CASE("rounding to a step works on both sides of zero")
{
    CHECK(roundUp(5801, 420) == 5880);
    CHECK(roundUp(5880, 420) == 5880);
    CHECK(roundDown(40680, 480) == 40320);
    CHECK(roundDown(-5, 10) == -10);
    CHECK(roundUp(-5, 10) == 0);
}

TEST_CASE("a shape off the 5 nm grid is refused")
{
    Cell cell("T", 480, 5880, 5);
    CHECK_NOTHROW(cell.add("Activ.drawing", {0, 0, 100, 100}));
    CHECK_THROWS_WITH(cell.add("Activ.drawing", {0, 0, 102, 100}), ContainsSubstring("off the 0.005 um grid"));
    CHECK_THROWS_WITH(cell.add("Activ.drawing", {0, 0, 0, 100}), ContainsSubstring("empty shape"));
    CHECK_THROWS(Cell("U", 481, 5880, 5));
}

TEST_CASE("a pin must lie on Metal1 of its own net")
{
    Cell cell("T", 960, 5880, 5);
    cell.addMetal1({100, 800, 300, 5000}, "A");
    cell.addMetal1({500, 800, 700, 5000}, "Y");
    CHECK_NOTHROW(cell.addPin("A", PinDirection::Input, PinUse::Signal, {{100, 800, 300, 5000}}));
    CHECK_THROWS_WITH(cell.addPin("B", PinDirection::Input, PinUse::Signal, {{500, 800, 700, 5000}}),
                      ContainsSubstring("not on its own Metal1"));
    CHECK_THROWS_WITH(cell.addPin("A", PinDirection::Input, PinUse::Signal, {{100, 800, 300, 5000}}),
                      ContainsSubstring("given twice"));
    CHECK(cell.metal1Of("Y").size() == 1);
    CHECK(cell.metal1Nets().size() == 2);
}
