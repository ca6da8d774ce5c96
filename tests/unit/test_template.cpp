// ======================================================================
// test_template.cpp
// Row template derivation and its checks at and past each limit
// ======================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <functional>

#include "support.hpp"

using namespace cilt;
using namespace cilt::testing;
using Catch::Matchers::ContainsSubstring;

namespace {

RuleTable kitRulesWith(const std::map<std::string, double>& changes, const std::string& dropped = "")
{
    std::map<std::string, double> values = kit().rules().values();
    for (const auto& [key, value] : changes) values[key] = value;
    if (!dropped.empty()) values.erase(dropped);
    return RuleTable::fromValues(values, "test rules");
}

}  // namespace

TEST_CASE("the template derived from the kit's rules")
{
    RowTemplate t = derivedTemplate();
    CHECK(t.track == 420);
    CHECK(t.site == 480);
    CHECK(t.rowTracks == 14);
    CHECK(t.height == 5880);
    CHECK(t.nmosBottom == 380);
    CHECK(t.nmosTop == 1580);
    CHECK(t.wellEdge == 2200);
    CHECK(t.pmosBottom == 2820);
    CHECK(t.pmosTop == 5220);
    CHECK(t.firstSignalTrack == 2);
    CHECK(t.lastSignalTrack == 12);
    CHECK(t.contactedPitch == 960);
    CHECK(t.stackPitchN == 700);
    CHECK(t.stackPitchP == 650);
    CHECK(t.tapWidth == 1920);
    CHECK(t.tieWidth == 680);
    CHECK(t.tapIntervalSites == 84);
    CHECK(t.widestCell == 38400);
    CHECK(t.check(kit().rules()).empty());
}

TEST_CASE("a missing rule key stops the derivation and is named")
{
    CHECK_THROWS_WITH(RowTemplate::derive(kitRulesWith({}, "TGO_c"), kit().pitches()),
                      ContainsSubstring("no rule key TGO_c"));
    CHECK_THROWS_WITH(RowTemplate::derive(kitRulesWith({}, "LU_b"), kit().pitches()),
                      ContainsSubstring("no rule key LU_b"));
}

TEST_CASE("each enforced limit passes at the limit and fails 5 nm past it")
{
    const RuleTable& rules = kit().rules();
    struct Case {
        const char* rule;
        std::function<void(RowTemplate&)> atLimit;
        std::function<void(RowTemplate&)> past;
    };
    const std::vector<Case> cases = {
        {"TGO.c", [](RowTemplate& t) { t.nmosBottom = 340; }, [](RowTemplate& t) { t.nmosBottom = 335; }},
        {"NW.d1", [](RowTemplate& t) { t.nmosTop = t.wellEdge - 620; },
         [](RowTemplate& t) { t.nmosTop = t.wellEdge - 615; }},
        {"NW.c1", [](RowTemplate& t) { t.pmosBottom = t.wellEdge + 620; },
         [](RowTemplate& t) { t.pmosBottom = t.wellEdge + 615; }},
        {"NW.c1", [](RowTemplate& t) { t.pmosTop = t.height - 620; },
         [](RowTemplate& t) { t.pmosTop = t.height - 615; }},
        {"Gat.a3", [](RowTemplate& t) { t.lengthN = 450; }, [](RowTemplate& t) { t.lengthN = 445; }},
        {"Gat.a4", [](RowTemplate& t) { t.lengthP = 400; }, [](RowTemplate& t) { t.lengthP = 395; }},
        {"M1.e", [](RowTemplate& t) { t.railWidth = 1080; }, [](RowTemplate& t) { t.railWidth = 1090; }},
        {"Cnt.f", [](RowTemplate& t) { t.contactedPitch = 830; }, [](RowTemplate& t) { t.contactedPitch = 825; }},
        {"Gat.b1", [](RowTemplate& t) { t.stackPitchN = 700; }, [](RowTemplate& t) { t.stackPitchN = 695; }},
        {"Gat.b1", [](RowTemplate& t) { t.stackPitchP = 650; }, [](RowTemplate& t) { t.stackPitchP = 645; }},
        {"Act.b", [](RowTemplate& t) { t.activMargin = 105; }, [](RowTemplate& t) { t.activMargin = 100; }},
        {"M1.b", [](RowTemplate& t) { t.metal1Margin = 90; }, [](RowTemplate& t) { t.metal1Margin = 85; }},
        {"pSD.j1", [](RowTemplate& t) { t.tapImplantMargin = 200; },
         [](RowTemplate& t) { t.tapImplantMargin = 195; }},
        {"NW.e1", [](RowTemplate& t) { t.tieWidth = t.tapWidth - 1240; },
         [](RowTemplate& t) { t.tieWidth = t.tapWidth - 1235; }},
        {"Cnt.c", [](RowTemplate& t) { t.tieWidth = 300; }, [](RowTemplate& t) { t.tieWidth = 295; }},
        {"LU.a", [](RowTemplate& t) { t.tapInterval = 40680; }, [](RowTemplate& t) { t.tapInterval = 40690; }},
    };
    for (const Case& c : cases) {
        INFO(c.rule);
        RowTemplate atLimit = derivedTemplate();
        c.atLimit(atLimit);
        CHECK_FALSE(hasRule(atLimit.check(rules), c.rule));

        RowTemplate past = derivedTemplate();
        c.past(past);
        std::vector<Violation> found = past.check(rules);
        CHECK(hasRule(found, c.rule, 5));
    }
}

TEST_CASE("a cell one site wider than the widest cell is refused")
{
    RowTemplate t = derivedTemplate();
    CHECK(t.checkCellWidth(t.widestCell).empty());
    std::vector<Violation> found = t.checkCellWidth(t.widestCell + t.site);
    REQUIRE(hasRule(found, "LU.a", t.site));
    CHECK_THAT(found.front().text(), ContainsSubstring("LU.a missed by 0.48 um"));
    CHECK(hasRule(t.checkCellWidth(1445), "site"));
}

TEST_CASE("device sizes are checked against the bands, contacts and gate lengths")
{
    RowTemplate t = derivedTemplate();
    const RuleTable& rules = kit().rules();
    CHECK(t.checkDevice('n', 1200, 450, rules).empty());
    CHECK(hasRule(t.checkDevice('n', 1205, 450, rules), "NW.d1", 5));
    CHECK(t.checkDevice('p', 2400, 400, rules).empty());
    CHECK(hasRule(t.checkDevice('p', 2405, 400, rules), "NW.c1", 5));
    CHECK(t.checkDevice('n', 300, 450, rules).empty());
    CHECK(hasRule(t.checkDevice('n', 295, 450, rules), "Cnt.c", 5));
    CHECK(hasRule(t.checkDevice('n', 600, 445, rules), "Gat.a3", 5));
    CHECK(hasRule(t.checkDevice('p', 600, 395, rules), "Gat.a4", 5));
    CHECK(hasRule(t.checkDevice('n', 602, 450, rules), "grid"));
}

TEST_CASE("the derivation takes the larger of competing rules, in either order")
{
    const RoutingPitches& pitches = kit().pitches();

    // band bottom: TGO.c against the gate end caps across the VSS edge
    RowTemplate tgo = RowTemplate::derive(kitRulesWith({{"TGO_c", 0.40}, {"Gat_c", 0.10}}), pitches);
    RowTemplate caps = RowTemplate::derive(kitRulesWith({{"TGO_c", 0.10}, {"Gat_c", 0.31}}), pitches);
    CHECK(tgo.nmosBottom - roundDown((tgo.height - tgo.minimumHeight) / 2, 5) == 400);
    CHECK(caps.nmosBottom - roundDown((caps.height - caps.minimumHeight) / 2, 5) == 400);

    // NMOS band to the well edge: NW.d1 against pSD.j1
    RowTemplate well = RowTemplate::derive(kitRulesWith({{"NW_d1", 0.70}, {"pSD_j1", 0.40}}), pitches);
    RowTemplate implant = RowTemplate::derive(kitRulesWith({{"NW_d1", 0.40}, {"pSD_j1", 0.70}}), pitches);
    CHECK(well.wellEdge - well.nmosTop == 700);
    CHECK(implant.wellEdge - implant.nmosTop == 700);

    // TAP interval: the nearer of LU.a and LU.b
    RowTemplate nearA = RowTemplate::derive(kitRulesWith({{"LU_a", 15.0}, {"LU_b", 20.0}}), pitches);
    RowTemplate nearB = RowTemplate::derive(kitRulesWith({{"LU_a", 20.0}, {"LU_b", 15.0}}), pitches);
    CHECK(nearA.tapInterval == roundDown(30680, 480));
    CHECK(nearB.tapInterval == roundDown(30680, 480));
}

TEST_CASE("the rule table lists every derived value")
{
    RowTemplate t = derivedTemplate();
    std::string table = t.table(kit().rules());
    CHECK_THAT(table, ContainsSubstring("Row height in tracks"));
    CHECK_THAT(table, ContainsSubstring("40.32 (84 sites)"));
    CHECK_THAT(table, ContainsSubstring("TGO.c"));
}
