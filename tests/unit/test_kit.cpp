// ======================================================================
// test_kit.cpp
// Layer table, rule values and kit location
// ======================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>

#include "support.hpp"

using namespace cilt;
using namespace cilt::testing;
using Catch::Matchers::ContainsSubstring;

namespace {

// a kit file written for one test into the temporary folder
std::string writeKitFile(const std::string& name, const std::string& text)
{
    std::filesystem::path path = std::filesystem::temp_directory_path() / name;
    std::ofstream(path, std::ios::binary) << text;
    return path.string();
}

std::string layerTable(const std::string& source)
{
    return "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>\n"
           " <properties><name>Metal1.drawing</name><source> 8/0\t</source></properties>\n"
           " <properties><name>Metal1.pin</name><source>" +
           source + "</source></properties>\n</layer-properties>\n";
}

}  // namespace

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

TEST_CASE("a layer source takes blanks around it and an index after it, and nothing else")
{
    LayerTable layers = LayerTable::readLyp(writeKitFile("cilt_source_index.lyp", layerTable("8/2@1")));
    CHECK(layers.lookup("Metal1.drawing").layer == 8);
    CHECK(layers.lookup("Metal1.drawing").datatype == 0);
    CHECK(layers.lookup("Metal1.pin").datatype == 2);

    for (const std::string source : {"8/2 @1", "8/", "/2", "8/2@", "8:2", "8/2;", ""}) {
        INFO("source '" << source << "'");
        CHECK_THROWS_WITH(LayerTable::readLyp(writeKitFile("cilt_source_garbled.lyp", layerTable(source))),
                          ContainsSubstring("layer Metal1.pin has a garbled source"));
    }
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

TEST_CASE("technology LEF pitches are read through tabs and line ends, and only after a layer's own line")
{
    // a LAYER line with more words opens no layer, and PITCHX is no pitch
    std::string lef = writeKitFile("cilt_pitches.lef", "LAYER Metal1\r\n  TYPE ROUTING ;\r\n  PITCHX 0.9 ;\r\n"
                                                       "  PITCH\t0.42 ;\r\nEND Metal1\r\n"
                                                       "LAYER Metal2 ;\n  PITCH 9.99 ;\nEND Metal2\n"
                                                       "\tLAYER\tMetal2 \n  PITCH 0.48;  # track pitch\nEND Metal2\n");
    RoutingPitches pitches = RoutingPitches::readTechLef(lef);
    CHECK(pitches.metal1 == 420);
    CHECK(pitches.metal2 == 480);

    // a pitch without its semicolon counts for nothing
    std::string open = writeKitFile("cilt_open_pitch.lef",
                                    "LAYER Metal1\n  PITCH 0.42 ;\nEND Metal1\nLAYER Metal2\n  PITCH 0.48\nEND Metal2\n");
    CHECK_THROWS_WITH(RoutingPitches::readTechLef(open), ContainsSubstring("no PITCH for Metal2"));
}

TEST_CASE("an unknown kit or a kit root without the kit's files fails")
{
    CHECK_THROWS_WITH(Kit::open("nokit", pdkRoot()), ContainsSubstring("unknown kit 'nokit'"));
    CHECK_THROWS_WITH(Kit::open("ihp-sg13g2", ""), ContainsSubstring("no kit root"));

    std::filesystem::path empty = std::filesystem::temp_directory_path() / "cilt_empty_kit_root";
    std::filesystem::create_directories(empty);
    CHECK_THROWS_WITH(Kit::open("ihp-sg13g2", empty.string()), ContainsSubstring("is missing"));
}
