// ======================================================================
// test_kit.cpp
// Layer table, rule values and kit location
// ======================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>

#include "support.hpp"

using namespace cilt;
using namespace cilt::testing;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("known layers are read from the kit's layer table")
{
    const LayerTable& layers = kit().layers();
    struct Known {
        const char* name;
        int layer;
        int datatype;
    };
    for (Known known : {Known{"Activ.drawing", 1, 0}, Known{"GatPoly.drawing", 5, 0}, Known{"Metal1.drawing", 8, 0},
                        Known{"Metal1.pin", 8, 2}, Known{"ThickGateOx.drawing", 44, 0},
                        Known{"prBoundary.boundary", 189, 4}}) {
        INFO(known.name);
        CHECK(layers.lookup(known.name).layer == known.layer);
        CHECK(layers.lookup(known.name).datatype == known.datatype);
    }
    CHECK_THROWS_WITH(layers.lookup("Metal9.drawing"), ContainsSubstring("has no layer Metal9.drawing"));
}

TEST_CASE("a garbled or missing layer table fails with its path")
{
    CHECK_THROWS_WITH(LayerTable::readLyp(casePath("garbled.lyp")),
                      ContainsSubstring("garbled.lyp is garbled"));
    CHECK_THROWS_WITH(LayerTable::readLyp(casePath("bad_source.lyp")),
                      ContainsSubstring("layer Activ.drawing has a garbled source"));
    CHECK_THROWS_WITH(LayerTable::readLyp(casePath("no_such.lyp")), ContainsSubstring("no_such.lyp cannot be read"));
}

TEST_CASE("rule values come from the kit, and a missing key is named")
{
    const RuleTable& rules = kit().rules();
    CHECK(rules.nm("TGO_c") == 340);
    CHECK(rules.nm("Gat_a3") == 450);
    CHECK(rules.nm("grid") == 5);
    CHECK_THROWS_WITH(rules.nm("TGO_z"), ContainsSubstring("has no rule key TGO_z"));
    CHECK_THROWS_WITH(rules.nm("TGO_z"), ContainsSubstring("sg13g2_tech_default.json"));
}

TEST_CASE("a garbled rule file fails with its path")
{
    CHECK_THROWS_WITH(RuleTable::readJson(casePath("garbled_rules.json")),
                      ContainsSubstring("garbled_rules.json is garbled"));
    CHECK_THROWS_WITH(RuleTable::readJson(casePath("no_rules_object.json")),
                      ContainsSubstring("has no drc_rules object"));
}

TEST_CASE("the technology LEF must give both routing pitches")
{
    CHECK(kit().pitches().metal1 == 420);
    CHECK(kit().pitches().metal2 == 480);
    CHECK_THROWS_WITH(RoutingPitches::readTechLef(casePath("tech_no_metal2_pitch.lef")),
                      ContainsSubstring("no PITCH for Metal2"));
}

TEST_CASE("an unknown kit or a kit root without the kit's files fails")
{
    CHECK_THROWS_WITH(Kit::open("nokit", pdkRoot()), ContainsSubstring("unknown kit 'nokit'"));
    CHECK_THROWS_WITH(Kit::open("ihp-sg13g2", ""), ContainsSubstring("no kit root"));

    std::filesystem::path empty = std::filesystem::temp_directory_path() / "cilt_empty_kit_root";
    std::filesystem::create_directories(empty);
    CHECK_THROWS_WITH(Kit::open("ihp-sg13g2", empty.string()), ContainsSubstring("is missing"));
}
