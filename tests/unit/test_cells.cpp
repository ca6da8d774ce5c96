// ======================================================================
// test_cells.cpp
// Cell generators, sizes and side margins
// ======================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cells/draw.hpp"
#include "cells/library.hpp"
#include "support.hpp"

using namespace cilt;
using namespace cilt::testing;
using Catch::Matchers::ContainsSubstring;

namespace {

Cell draw(const std::string& name, const std::string& sizes = "")
{
    static const RowTemplate rows = derivedTemplate();
    CellContext context{kit().rules(), rows};
    return drawCell(context, name, parseSizes(sizes));
}

bool hasPin(const Cell& cell, const std::string& name)
{
    for (const Pin& pin : cell.pins())
        if (pin.name == name) return true;
    return false;
}

}  // namespace

TEST_CASE("every cell draws at its default size")
{
    Cell inverter = draw("INV_X1");
    CHECK(inverter.width() == 1440);
    CHECK(inverter.height() == 5880);
    for (const char* pin : {"A", "Y", "VDD", "VSS"}) CHECK(hasPin(inverter, pin));

    Cell tap = draw("TAP");
    CHECK(tap.width() == 1920);
    CHECK(tap.cellClass() == CellClass::WellTap);

    Cell fill = draw("FILL1");
    CHECK(fill.width() == 480);
    CHECK(fill.cellClass() == CellClass::Spacer);
}

TEST_CASE("the inverter accepts sizes up to its bands and refuses past them")
{
    CHECK_NOTHROW(draw("INV_X1", "wn=1.2,wp=2.4"));
    CHECK_NOTHROW(draw("INV_X1", "wn=0.3,wp=0.3"));
    CHECK_THROWS_WITH(draw("INV_X1", "wn=1.205"), ContainsSubstring("NW.d1 missed by 0.005 um"));
    CHECK_THROWS_WITH(draw("INV_X1", "wp=2.405"), ContainsSubstring("NW.c1 missed by 0.005 um"));
    CHECK_THROWS_WITH(draw("INV_X1", "wn=0.295"), ContainsSubstring("Cnt.c missed by 0.005 um"));
    CHECK_THROWS_WITH(draw("INV_X1", "wn=0.601"), ContainsSubstring("grid"));
    CHECK_THROWS_WITH(draw("INV_X1", "wx=1"), ContainsSubstring("has no size 'wx'"));
    CHECK_THROWS_WITH(draw("TAP", "wn=1"), ContainsSubstring("takes none"));
}

TEST_CASE("size lists are parsed strictly")
{
    Sizes sizes = parseSizes("wn=1.2,wp=2.4");
    CHECK(sizes.at("wn") == 1200);
    CHECK(sizes.at("wp") == 2400);
    CHECK(parseSizes("").empty());
    for (const char* bad : {"wn", "wn=", "wn=abc", "wn=1.2,", "=1.2", "wn=-1", "wn=1.2;wp=2.4"}) {
        INFO(bad);
        CHECK_THROWS_WITH(parseSizes(bad), ContainsSubstring("malformed"));
    }
    CHECK_THROWS_WITH(parseSizes("wn=1.2001"), ContainsSubstring("whole number of nanometres"));
    CHECK_THROWS_WITH(parseSizes("wn=1.2,wn=1.0"), ContainsSubstring("given twice"));
}

TEST_CASE("an unknown cell is named with the known ones")
{
    CHECK_THROWS_WITH(draw("NAND9"), ContainsSubstring("unknown cell 'NAND9'"));
    CHECK_THROWS_WITH(draw("NAND9"), ContainsSubstring("INV_X1"));
}

TEST_CASE("side margins hold at half the space rule on either side")
{
    RowTemplate rows = derivedTemplate();
    Cell cell("T", 1440, rows.height, rows.grid);
    cell.add("Activ.drawing", {105, 400, 1335, 900});
    CHECK(checkSideMargins(cell, rows).empty());

    Cell left("L", 1440, rows.height, rows.grid);
    left.add("Activ.drawing", {100, 400, 1000, 900});
    CHECK(hasRule(checkSideMargins(left, rows), "Act.b", 5));

    Cell right("R", 1440, rows.height, rows.grid);
    right.add("Activ.drawing", {400, 400, 1340, 900});
    CHECK(hasRule(checkSideMargins(right, rows), "Act.b", 5));

    Cell gate("G", 1440, rows.height, rows.grid);
    gate.add("GatPoly.drawing", {195, 200, 645, 1000});
    CHECK(hasRule(checkSideMargins(gate, rows), "pSD.j1", 5));

    Cell metal("M", 1440, rows.height, rows.grid);
    metal.addMetal1({85, 800, 300, 1200}, "A");
    CHECK(hasRule(checkSideMargins(metal, rows), "M1.b", 5));
}

TEST_CASE("signal Metal1 keeps M1.b from both rails")
{
    RowTemplate rows = derivedTemplate();
    const RuleTable& rules = kit().rules();
    auto near = [&](Coord y0, Coord y1, const std::string& net) {
        Cell cell("T", 1440, rows.height, rows.grid);
        cell.addMetal1({500, y0, 700, y1}, net);
        return checkRailClearance(cell, rows, rules);
    };
    CHECK(near(420, 1000, "Y").empty());
    CHECK(hasRule(near(415, 1000, "Y"), "M1.b", 5));
    CHECK(near(4000, 5460, "Y").empty());
    CHECK(hasRule(near(4000, 5465, "Y"), "M1.b", 5));
    CHECK(hasRule(near(415, 1000, ""), "M1.b", 5));
    CHECK(near(-240, 1000, "VSS").empty());
}

TEST_CASE("the inverter's Y stays clear of the rails at the band limits and where contacts split")
{
    // one centred drain contact below wn 0.34 um, two from 0.64 um
    for (const char* sizes : {"wn=0.3,wp=0.3", "wn=0.335,wp=1.2", "wn=0.34,wp=1.2", "wn=0.6,wp=1.2",
                              "wn=0.635,wp=1.2", "wn=0.64,wp=1.2", "wn=0.85,wp=1.75", "wn=1.2,wp=2.4"}) {
        INFO(sizes);
        CHECK_NOTHROW(draw("INV_X1", sizes));
    }
}

TEST_CASE("contacts spread over a span keep their space")
{
    const RuleTable& rules = kit().rules();
    std::vector<Coord> single = contactPositions(450, 910, rules);
    REQUIRE(single.size() == 1);
    CHECK(single.front() == 600);

    std::vector<Coord> three = contactPositions(4090, 5150, rules);
    REQUIRE(three.size() == 3);
    CHECK(three.front() == 4090);
    CHECK(three.back() + 160 <= 5150);
    CHECK(three[1] - three[0] - 160 >= 180);
    CHECK_THROWS(contactPositions(0, 155, rules));
}
