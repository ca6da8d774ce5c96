// ======================================================================
// test_matrix.cpp
// Gate-matrix cells: placement, channel wiring, refusals
// ======================================================================
#include <algorithm>
#include <map>
#include <set>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cells/library.hpp"
#include "cells/matrix.hpp"
#include "lef/lef_writer.hpp"
#include "support.hpp"

using namespace cilt;
using namespace cilt::testing;
using Catch::Matchers::ContainsSubstring;

namespace {

const RowTemplate& rows()
{
    static const RowTemplate derived = derivedTemplate();
    return derived;
}

Cell draw(const std::string& name, const std::string& sizes = "")
{
    CellContext context{kit().rules(), rows()};
    return drawCell(context, name, parseSizes(sizes));
}

Cell drawSpec(const MatrixCell& spec)
{
    CellContext context{kit().rules(), rows()};
    return drawMatrix(context, spec);
}

MatrixCell inverterSpec(const std::string& nmos, const std::string& pmos)
{
    MatrixCell spec;
    spec.name = "TEST";
    spec.runs = {{nmos, pmos, 600, 1200, 0, 0}};
    spec.pins = {{"A", PinDirection::Input}, {"Y", PinDirection::Output}};
    return spec;
}

// the channel trunk of a net: its Metal1 one wire high, centred on a track
int trunkTrack(const Cell& cell, const std::string& net)
{
    for (const Rect& rect : cell.metal1Of(net)) {
        Coord centre = (rect.y0 + rect.y1) / 2;
        if (rect.height() == rows().wireWidth && centre % rows().track == 0) return centre / rows().track;
    }
    return -1;
}

std::vector<Rect> layerShapes(const Cell& cell, const std::string& layer)
{
    std::vector<Rect> found;
    for (const Shape& shape : cell.shapes())
        if (shape.layer == layer) found.push_back(shape.rect);
    return found;
}

int metal2Trunks(const Cell& cell)
{
    int count = 0;
    for (const Rect& rect : layerShapes(cell, "Metal2.drawing"))
        if (rect.width() > 2 * rect.height()) ++count;  // a jump's pad is about square
    return count;
}

// Two equal runs whose every node net reaches both, so all the nets span
// the channel and need a track each: three nodes a band make seven nets
MatrixCell spanningSpec(int nodes)
{
    std::string nmos, pmos;
    for (int k = 1; k <= nodes; ++k) {
        nmos += (k > 1 ? " G x" : "x") + std::to_string(k);
        pmos += (k > 1 ? " G y" : "y") + std::to_string(k);
    }
    MatrixCell spec;
    spec.name = "SPAN";
    spec.runs = {{nmos, pmos, 600, 1200, 0, 0}, {nmos, pmos, 600, 1200, 0, 0}};
    spec.pins = {{"G", PinDirection::Input}};
    return spec;
}

}  // namespace

TEST_CASE("the central cells draw at their default sizes")
{
    const std::map<std::string, Coord> widths = {
        {"C2", 6720}, {"XOR2", 6240}, {"LEDRLAT", 24000}, {"LEDRENC", 35520}};
    const std::map<std::string, std::vector<std::string>> pins = {{"C2", {"A", "B", "Y"}},
                                                                  {"XOR2", {"A", "B", "Y"}},
                                                                  {"LEDRLAT", {"D1", "D0", "S", "Q1", "Q0"}},
                                                                  {"LEDRENC", {"D", "P", "RN", "Z1", "Z0"}}};
    for (const auto& [name, width] : widths) {
        Cell cell = draw(name);
        CHECK(cell.width() == width);
        for (const std::string& pin : pins.at(name)) {
            INFO(name << " pin " << pin);
            int track = trunkTrack(cell, pin);
            CHECK(track >= rows().firstSignalTrack);
            CHECK(track <= rows().lastSignalTrack);

            // some Metal2 track crosses the pin with room for a via pad
            bool reachable = false;
            for (const Pin& entry : cell.pins()) {
                if (entry.name != pin) continue;
                for (const Rect& rect : entry.access)
                    for (Coord x = rows().site / 2; x < cell.width(); x += rows().site)
                        if (x - 145 >= rect.x0 && x + 145 <= rect.x1) reachable = true;
            }
            CHECK(reachable);
        }
    }
}

TEST_CASE("series stacks sit at the uncontacted pitch")
{
    Cell cell = draw("C2");
    std::vector<Coord> centres;
    for (const Rect& rect : layerShapes(cell, "GatPoly.drawing"))
        if (rect.y0 == rows().nmosBottom - 180) centres.push_back((rect.x0 + rect.x1) / 2);
    std::sort(centres.begin(), centres.end());
    REQUIRE(centres.size() >= 2);
    CHECK(centres[1] - centres[0] == rows().stackPitchN);
}

TEST_CASE("nets that share a column keep the NMOS net below the PMOS net")
{
    // XOR2's Y and p meet at three columns
    Cell cell = draw("XOR2");
    int y = trunkTrack(cell, "Y");
    int p = trunkTrack(cell, "p");
    REQUIRE(y > 0);
    REQUIRE(p > 0);
    CHECK(y < p);
}

TEST_CASE("a blocked contact reaches its trunk over Metal2, and the LEF blocks it")
{
    Cell cell = draw("LEDRLAT");
    std::vector<Rect> jumps = layerShapes(cell, "Metal2.drawing");
    std::vector<Rect> vias = layerShapes(cell, "Via1.drawing");
    CHECK(!jumps.empty());
    CHECK(vias.size() == jumps.size());
    CHECK_THAT(writeCellLef(cell, "cilt_hv"), ContainsSubstring("LAYER Metal2 ;"));

    Cell inverter = draw("INV_X1");
    CHECK_THAT(writeCellLef(inverter, "cilt_hv"), !ContainsSubstring("Metal2"));
}

TEST_CASE("a net takes a Metal2 trunk only where Metal1 cannot hold the cell")
{
    auto trunks = metal2Trunks;

    // XOR2 fits on Metal1 up to P Activ 1.64 um; at 1.645 one net moves up
    CHECK(trunks(draw("XOR2")) == 0);
    CHECK(trunks(draw("XOR2", "wp=1.64")) == 0);
    Cell wide = draw("XOR2", "wp=1.645");
    CHECK(trunks(wide) >= 1);
    for (const std::string pin : {"A", "B", "Y"}) CHECK(trunkTrack(wide, pin) >= rows().firstSignalTrack);

    // LEDRENC needs both layers; its pins stay on Metal1 and the LEF blocks Metal2
    Cell encoder = draw("LEDRENC");
    CHECK(trunks(encoder) >= 1);
    for (const std::string pin : {"D", "P", "RN", "Z1", "Z0"}) CHECK(trunkTrack(encoder, pin) >= rows().firstSignalTrack);
    CHECK_THAT(writeCellLef(encoder, "cilt_hv"), ContainsSubstring("LAYER Metal2 ;"));
    CHECK(trunks(draw("LEDRLAT")) == 0);
    CHECK(trunks(draw("C2")) == 0);

    // LEDRXOR needs both layers too; LEDRLATR fits on Metal1 with eight tracks
    Cell strict = draw("LEDRXOR");
    CHECK(trunks(strict) >= 1);
    CHECK(trunks(draw("LEDRLATR")) == 0);
    for (const Pin& pin : strict.pins())
        if (pin.use == PinUse::Signal) CHECK(trunkTrack(strict, pin.name) >= rows().firstSignalTrack);
}

TEST_CASE("nets that all overlap fill every track in Metal1, then overflow to Metal2")
{
    // seven nets on the seven tracks that these widths leave, one each
    Cell full = drawSpec(spanningSpec(3));
    std::set<int> taken;
    for (const std::string net : {"x1", "x2", "x3", "y1", "y2", "y3", "G"}) taken.insert(trunkTrack(full, net));
    CHECK(taken.size() == 7);
    CHECK(taken.count(-1) == 0);
    CHECK(metal2Trunks(full) == 0);

    // nine nets: two move to Metal2 and the pin stays on Metal1
    Cell over = drawSpec(spanningSpec(4));
    CHECK(metal2Trunks(over) == 2);
    CHECK(trunkTrack(over, "G") >= rows().firstSignalTrack);

    // eleven nets are more than both layers hold
    CHECK_THROWS_WITH(drawSpec(spanningSpec(5)), ContainsSubstring("11 nets do not fit on the 7 channel tracks"));
}

TEST_CASE("LEDRENC and LEDRXOR keep the pin tracks of their two-layer search")
{
    const std::map<std::string, std::map<std::string, int>> expected = {
        {"LEDRENC", {{"Z1", 4}, {"D", 7}, {"RN", 8}, {"P", 6}, {"Z0", 3}}},
        {"LEDRXOR", {{"Z1", 3}, {"B1", 3}, {"A1", 7}, {"B0", 8}, {"A0", 4}, {"Z0", 3}}}};
    const std::map<std::string, int> trunks = {{"LEDRENC", 4}, {"LEDRXOR", 3}};
    for (const auto& [name, pins] : expected) {
        Cell cell = draw(name);
        for (const auto& [pin, track] : pins) {
            INFO(name << " pin " << pin);
            CHECK(trunkTrack(cell, pin) == track);
        }
        CHECK(metal2Trunks(cell) == trunks.at(name));
    }
}

TEST_CASE("an index set holds indices below its size and refuses the rest")
{
    // both sides of the first word boundary
    IndexSet set(65);
    for (int index : {0, 63, 64}) {
        CHECK_FALSE(set.contains(index));
        set.insert(index);
        CHECK(set.contains(index));
    }
    set.erase(63);
    CHECK_FALSE(set.contains(63));
    CHECK(set.contains(64));
    CHECK_FALSE(set.contains(65));
    CHECK_FALSE(set.contains(-1));

    IndexSet other(65);
    CHECK_FALSE(set.meets(other));
    other.insert(64);
    CHECK(set.meets(other));
    other.erase(64);
    other.insert(1);
    CHECK_FALSE(set.meets(other));
    other.unite(set);
    for (int index : {0, 1, 64}) CHECK(other.contains(index));

    // outside the set, or sets of different sizes
    CHECK_THROWS_WITH(set.insert(65), ContainsSubstring("index 65 lies outside a set of 65"));
    CHECK_THROWS_WITH(set.erase(-1), ContainsSubstring("index -1 lies outside"));
    CHECK_THROWS_WITH(IndexSet().insert(0), ContainsSubstring("outside a set of 0"));
    CHECK_THROWS_WITH(set.meets(IndexSet(64)), ContainsSubstring("sets of 65 and 64 indices combined"));
    CHECK_THROWS_WITH(other.unite(IndexSet(66)), ContainsSubstring("sets of 65 and 66 indices combined"));
}

TEST_CASE("widths that leave too few channel tracks are refused")
{
    // P Activ at 2.06 um leaves track 7 its Cnt.e space; 2.065 does not, and
    // four tracks are too few even with Metal2 trunks
    CHECK_NOTHROW(draw("XOR2", "wp=2.06"));
    CHECK_THROWS_WITH(draw("XOR2", "wp=2.065"), ContainsSubstring("6 nets do not fit on the 4 channel tracks"));
    CHECK_THROWS_WITH(draw("LEDRLAT", "wn=1.2,wp=2.4"), ContainsSubstring("channel tracks"));

    // PMOS at 0.8 um leaves LEDRXOR and LEDRLATR the eight tracks they need
    CHECK_NOTHROW(draw("LEDRXOR", "wp=0.8"));
    CHECK_THROWS_WITH(draw("LEDRXOR", "wp=0.805"), ContainsSubstring("16 nets do not fit on the 7 channel tracks"));
    CHECK_NOTHROW(draw("LEDRLATR", "wpo=0.8"));
    CHECK_THROWS_WITH(draw("LEDRLATR", "wpo=0.805"), ContainsSubstring("14 nets do not fit on the 7 channel tracks"));
    CHECK_THROWS_WITH(draw("C2", "wn=1.205"), ContainsSubstring("NW.d1 missed by 0.005 um"));
    CHECK_THROWS_WITH(draw("C2", "kln=0.445"), ContainsSubstring("Gat.a3 missed by 0.005 um"));
}

TEST_CASE("longer keepers widen LEDRXOR and LEDRLATR up to the widest cell and no further")
{
    CHECK(draw("LEDRXOR", "kln=4.75").width() == 38400);
    CHECK_THROWS_WITH(draw("LEDRXOR", "kln=4.78"), ContainsSubstring("LU.a missed by 0.48 um"));
    CHECK(draw("LEDRLATR", "kln=3.6").width() == 38400);
    CHECK_THROWS_WITH(draw("LEDRLATR", "kln=3.62"), ContainsSubstring("LU.a missed by 0.48 um"));
}

TEST_CASE("a cell past the widest cell is refused")
{
    MatrixCell spec = inverterSpec("VSS A Y", "VDD A Y");
    MatrixRun run = spec.runs.front();
    spec.runs.clear();
    for (int i = 0; i < 40; ++i) spec.runs.push_back(run);
    CHECK_THROWS_WITH(drawSpec(spec), ContainsSubstring("LU.a"));
}

TEST_CASE("malformed runs are refused with the run named")
{
    CHECK_NOTHROW(drawSpec(inverterSpec("VSS A Y", "VDD A Y")));
    CHECK_THROWS_WITH(drawSpec(inverterSpec("VSS A", "VDD A Y")), ContainsSubstring("node gate node"));
    CHECK_THROWS_WITH(drawSpec(inverterSpec("VSS A Y", "VDD A Y A Y")), ContainsSubstring("gate count"));
    CHECK_THROWS_WITH(drawSpec(inverterSpec("VSS A .", "VDD A Y")), ContainsSubstring("contacted node"));
    CHECK_THROWS_WITH(drawSpec(inverterSpec("VDD A Y", "VDD A Y")), ContainsSubstring("wrong band"));
    CHECK_THROWS_WITH(drawSpec(inverterSpec("VSS VDD Y", "VDD A Y")), ContainsSubstring("straight from a rail"));
    CHECK_THROWS_WITH(drawSpec(inverterSpec("VSS A Y - |", "VDD A Y - |")),
                      ContainsSubstring("a column holds no device"));
    CHECK_THROWS_WITH(drawSpec(inverterSpec("VSS A Y A | - |", "VDD A Y A | - |")),
                      ContainsSubstring("diffusion broken"));
    CHECK_THROWS_WITH(drawSpec(inverterSpec("VSS . Y", "VDD A Y")), ContainsSubstring("cannot stand for a gate"));
    CHECK_THROWS_WITH(drawSpec(inverterSpec("VSS A Y - Y", "VDD A Y - |")), ContainsSubstring("outside the devices"));

    MatrixCell floating = inverterSpec("VSS A Y A x", "VDD A Y - |");
    CHECK_THROWS_WITH(drawSpec(floating), ContainsSubstring("net x has a single terminal"));

    MatrixCell unreached = inverterSpec("VSS A Y", "VDD A Y");
    unreached.pins.push_back({"Z", PinDirection::Output});
    CHECK_THROWS_WITH(drawSpec(unreached), ContainsSubstring("pin Z reaches no device"));
}

TEST_CASE("the drivers take sizes up to each limit and refuse past it")
{
    // INV_X4: finger widths to the bands, finger count to the widest cell
    CHECK(draw("INV_X4").width() == 3840);
    CHECK_NOTHROW(draw("INV_X4", "wn=1.2,wp=2.4"));
    CHECK_THROWS_WITH(draw("INV_X4", "wn=1.205"), ContainsSubstring("NW.d1 missed by 0.005 um"));
    CHECK_THROWS_WITH(draw("INV_X4", "wp=2.405"), ContainsSubstring("NW.c1 missed by 0.005 um"));
    CHECK_NOTHROW(draw("INV_X4", "fingers=45"));
    CHECK_THROWS_WITH(draw("INV_X4", "fingers=46"), ContainsSubstring("LU.a"));
    CHECK_THROWS_WITH(draw("INV_X4", "fingers=0"), ContainsSubstring("at least 1"));
    CHECK_THROWS_WITH(draw("INV_X4", "fingers=4.5"), ContainsSubstring("whole number"));

    // BUF_X2: both stages to the bands, and apart where their widths differ
    CHECK(draw("BUF_X2").width() == 3360);
    CHECK_NOTHROW(draw("BUF_X2", "wn=1.2,wp=2.4"));
    CHECK(draw("BUF_X2", "wni=0.3").width() > 3360);
    CHECK_THROWS_WITH(draw("BUF_X2", "wn=1.205"), ContainsSubstring("NW.d1 missed by 0.005 um"));
    CHECK_THROWS_WITH(draw("BUF_X2", "wpi=2.405"), ContainsSubstring("NW.c1 missed by 0.005 um"));
    CHECK_THROWS_WITH(draw("BUF_X2", "wni=0.295"), ContainsSubstring("Cnt.c missed by 0.005 um"));

    // TIEHL and FILL4 take no size
    CHECK(draw("TIEHL").width() == 2400);
    CHECK(draw("FILL4").width() == 1920);
    CHECK_THROWS_WITH(draw("TIEHL", "wn=1"), ContainsSubstring("takes none"));
}
