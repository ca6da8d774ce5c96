// ======================================================================
// row_template.cpp
// Template derivation, template checks and the rule table
// ======================================================================
#include "tech/row_template.hpp"

#include <algorithm>
#include <sstream>

#include "geometry/error.hpp"

namespace cilt {

namespace {

Coord halfUp(Coord value, Coord grid) { return roundUp((value + 1) / 2, grid); }

class Checker {
public:
    explicit Checker(std::vector<Violation>& out) : out_(out) {}

    void atLeast(const std::string& rule, Coord actual, Coord limit, const std::string& what)
    {
        if (actual < limit)
            out_.push_back({rule, limit - actual,
                            what + " is " + formatUm(actual) + " um, under " + formatUm(limit) + " um"});
    }

    void atMost(const std::string& rule, Coord actual, Coord limit, const std::string& what)
    {
        if (actual > limit)
            out_.push_back({rule, actual - limit,
                            what + " is " + formatUm(actual) + " um, over " + formatUm(limit) + " um"});
    }

    void multiple(const std::string& rule, Coord actual, Coord step, const std::string& what)
    {
        Coord rest = ((actual % step) + step) % step;
        if (rest != 0)
            out_.push_back({rule, std::min(rest, step - rest),
                            what + " " + formatUm(actual) + " um is no multiple of " + formatUm(step) +
                                " um"});
    }

private:
    std::vector<Violation>& out_;
};

}  // namespace

std::string Violation::text() const
{
    return rule + " missed by " + formatUm(amount) + " um: " + detail;
}

void refuse(const std::vector<Violation>& violations, const std::string& what)
{
    if (violations.empty()) return;
    std::string message = what + " breaks " + std::to_string(violations.size()) + " rule" +
                          (violations.size() == 1 ? "" : "s");
    for (const Violation& violation : violations) message += "\n  " + violation.text();
    throw Error(message);
}

// ----------------------------------------------------------------------
// Derivation
// ----------------------------------------------------------------------

RowTemplate RowTemplate::derive(const RuleTable& rules, const RoutingPitches& pitches,
                                const TemplateInputs& inputs)
{
    RowTemplate t;
    t.grid = rules.nm("grid");
    t.track = pitches.metal1;
    t.site = pitches.metal2;

    // vertical stack at its minimum
    Coord bottomMin = std::max(rules.nm("TGO_c"), rules.nm("Gat_c") + halfUp(rules.nm("Gat_b"), t.grid));
    Coord nGap = std::max(rules.nm("NW_d1"), rules.nm("pSD_j1"));
    Coord pGap = std::max(rules.nm("NW_c1"), rules.nm("pSD_i1"));
    Coord topMin = std::max({rules.nm("NW_c1"), rules.nm("TGO_c"), rules.nm("TGO_a")});
    Coord heightMin = bottomMin + inputs.nmosFinger + nGap + pGap + inputs.pmosFinger + topMin;

    // whole tracks; rounding slack split between the two block-edge margins
    t.minimumHeight = heightMin;
    t.rowTracks = static_cast<int>(roundUp(heightMin, t.track) / t.track);
    t.height = t.rowTracks * t.track;
    Coord slack = t.height - heightMin;
    Coord lowerSlack = roundDown(slack / 2, t.grid);

    t.nmosBottom = bottomMin + lowerSlack;
    t.nmosTop = t.nmosBottom + inputs.nmosFinger;
    t.wellEdge = t.nmosTop + nGap;
    t.pmosBottom = t.wellEdge + pGap;
    t.pmosTop = t.pmosBottom + inputs.pmosFinger;

    // rails and the signal tracks clear of them by M1.e
    t.railWidth = inputs.railWidth;
    t.wireWidth = rules.nm("M1_a");
    Coord clearance = t.railWidth / 2 + rules.nm("M1_e") + t.wireWidth / 2;
    t.firstSignalTrack = static_cast<int>(roundUp(clearance, t.track) / t.track);
    t.lastSignalTrack = t.rowTracks - t.firstSignalTrack;

    // gates
    t.lengthN = rules.nm("Gat_a3");
    t.lengthP = rules.nm("Gat_a4");
    Coord contacted = std::max(t.lengthN, t.lengthP) + 2 * rules.nm("Cnt_f") + rules.nm("Cnt_a");
    t.contactedPitch = roundUp(contacted, t.site);
    Coord gateSpace = std::max(rules.nm("Gat_b"), rules.nm("Gat_b1"));
    t.stackPitchN = t.lengthN + gateSpace;
    t.stackPitchP = t.lengthP + gateSpace;

    // side margins
    t.activMargin = std::max(halfUp(rules.nm("Act_b"), t.grid), halfUp(rules.nm("pSD_d"), t.grid));
    t.polyMargin = halfUp(rules.nm("Gat_b"), t.grid);
    t.gateMargin = halfUp(rules.nm("Gat_b1"), t.grid);
    t.contactMargin = halfUp(rules.nm("Cnt_b"), t.grid);
    t.metal1Margin = halfUp(rules.nm("M1_b"), t.grid);
    t.tapImplantMargin = halfUp(rules.nm("pSD_j1"), t.grid);

    // TAP: a contacted tie with NW.e1 on both sides
    Coord tieMin = rules.nm("Cnt_a") + 2 * rules.nm("Cnt_c");
    t.tapSites = static_cast<int>(roundUp(2 * rules.nm("NW_e1") + tieMin, t.site) / t.site);
    t.tapWidth = t.tapSites * t.site;
    t.tieWidth = t.tapWidth - 2 * rules.nm("NW_e1");

    // TAP interval: the midpoint between two ties lies within LU.a and LU.b
    Coord reach = std::min(rules.nm("LU_a"), rules.nm("LU_b"));
    Coord intervalMax = 2 * reach + t.tieWidth;
    t.tapIntervalSites = static_cast<int>(roundDown(intervalMax, t.site) / t.site);
    t.tapInterval = t.tapIntervalSites * t.site;
    t.widestCell = t.tapInterval - t.tapWidth;
    return t;
}

// ----------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------

std::vector<Violation> RowTemplate::check(const RuleTable& rules) const
{
    std::vector<Violation> found;
    Checker c(found);

    // grid
    for (Coord value : {track, site, height, railWidth, nmosBottom, nmosTop, wellEdge, pmosBottom, pmosTop,
                        lengthN, lengthP, contactedPitch, stackPitchN, stackPitchP, tapWidth, tieWidth,
                        tapInterval, widestCell})
        c.multiple("grid", value, grid, "template value");
    c.multiple("site", tapWidth, site, "TAP width");
    c.multiple("site", tapInterval, site, "TAP interval");
    c.multiple("site", widestCell, site, "widest cell");
    c.atLeast("row height", height, minimumHeight, "row height against its vertical stack");
    c.atLeast("row height", height, rowTracks * track, "row height");
    c.atMost("row height", height, rowTracks * track, "row height");

    // block bottom edge and the mirrored row below
    c.atLeast("TGO.c", nmosBottom, rules.nm("TGO_c"), "NMOS band to the row's VSS edge");
    c.atLeast("Gat.b", 2 * (nmosBottom - rules.nm("Gat_c")), rules.nm("Gat_b"),
              "gate end caps across the VSS edge");

    // NMOS band to the well edge
    c.atLeast("NW.d1", wellEdge - nmosTop, rules.nm("NW_d1"), "NMOS band to NWell");
    c.atLeast("pSD.j1", wellEdge - nmosTop, rules.nm("pSD_j1"), "NFET gates to pSD");

    // well edge to the PMOS band
    c.atLeast("NW.c1", pmosBottom - wellEdge, rules.nm("NW_c1"), "NWell enclosure below the PMOS band");
    c.atLeast("pSD.i1", pmosBottom - wellEdge, rules.nm("pSD_i1"), "pSD enclosure below PFET gates");

    // block top edge
    c.atLeast("NW.c1", height - pmosTop, rules.nm("NW_c1"), "PMOS band to the row's VDD edge");
    c.atLeast("TGO.c", height - pmosTop, rules.nm("TGO_c"), "PFET gates to the row's VDD edge");
    c.atLeast("pSD.i1", height - pmosTop, rules.nm("pSD_i1"), "pSD enclosure above PFET gates");

    // signal tracks clear of the rails
    Coord clearance = railWidth / 2 + rules.nm("M1_e") + wireWidth / 2;
    c.atLeast("M1.e", trackY(firstSignalTrack), clearance, "first signal track from VSS");
    c.atLeast("M1.e", height - trackY(lastSignalTrack), clearance, "last signal track from VDD");
    c.atLeast("M1.a", wireWidth, rules.nm("M1_a"), "signal wire width");

    // gates
    c.atLeast("Gat.a3", lengthN, rules.nm("Gat_a3"), "NMOS gate length");
    c.atLeast("Gat.a4", lengthP, rules.nm("Gat_a4"), "PMOS gate length");
    c.atLeast("Cnt.f", contactedPitch,
              std::max(lengthN, lengthP) + 2 * rules.nm("Cnt_f") + rules.nm("Cnt_a"), "contacted gate pitch");
    c.atLeast("Gat.b1", stackPitchN - lengthN, rules.nm("Gat_b1"), "NMOS stack gate space");
    c.atLeast("Gat.b1", stackPitchP - lengthP, rules.nm("Gat_b1"), "PMOS stack gate space");

    // side margins
    c.atLeast("Act.b", activMargin, halfUp(rules.nm("Act_b"), grid), "Activ side margin");
    c.atLeast("pSD.d", activMargin, halfUp(rules.nm("pSD_d"), grid), "N+ Activ side margin against pSD");
    c.atLeast("Gat.b", polyMargin, halfUp(rules.nm("Gat_b"), grid), "GatPoly side margin");
    c.atLeast("Gat.b1", gateMargin, halfUp(rules.nm("Gat_b1"), grid), "gate side margin");
    c.atLeast("Cnt.b", contactMargin, halfUp(rules.nm("Cnt_b"), grid), "Cont side margin");
    c.atLeast("M1.b", metal1Margin, halfUp(rules.nm("M1_b"), grid), "Metal1 side margin");
    c.atLeast("pSD.j1", tapImplantMargin, halfUp(rules.nm("pSD_j1"), grid),
              "side margin of the TAP's pSD and of NFET gates");

    // TAP and its interval
    c.atLeast("Cnt.c", tieWidth, rules.nm("Cnt_a") + 2 * rules.nm("Cnt_c"), "tie width");
    c.atLeast("NW.e1", tapWidth - tieWidth, 2 * rules.nm("NW_e1"), "NWell beside the tie at a row end");
    c.atMost("LU.a", (tapInterval - tieWidth) / 2, rules.nm("LU_a"), "farthest PMOS from a tie");
    c.atMost("LU.b", (tapInterval - tieWidth) / 2, rules.nm("LU_b"), "farthest NMOS from a tie");
    c.atMost("LU.a", widestCell, tapInterval - tapWidth, "widest cell");
    return found;
}

std::vector<Violation> RowTemplate::checkCellWidth(Coord width) const
{
    std::vector<Violation> found;
    Checker c(found);
    c.multiple("site", width, site, "cell width");
    c.atMost("LU.a", width, widestCell, "cell width between two TAPs");
    return found;
}

std::vector<Violation> RowTemplate::checkDevice(char type, Coord width, Coord length,
                                                const RuleTable& rules) const
{
    std::vector<Violation> found;
    Checker c(found);
    bool nmos = type == 'n';
    std::string name = nmos ? "NMOS" : "PMOS";
    c.multiple("grid", width, grid, name + " width");
    c.multiple("grid", length, grid, name + " length");
    c.atLeast("Cnt.c", width, rules.nm("Cnt_a") + 2 * rules.nm("Cnt_c"), name + " width for a contact");
    c.atMost(nmos ? "NW.d1" : "NW.c1", width, nmos ? nmosBand() : pmosBand(), name + " finger in its band");
    c.atLeast(nmos ? "Gat.a3" : "Gat.a4", length, nmos ? rules.nm("Gat_a3") : rules.nm("Gat_a4"),
              name + " gate length");
    return found;
}

// ----------------------------------------------------------------------
// Table
// ----------------------------------------------------------------------

std::string RowTemplate::table(const RuleTable& rules) const
{
    struct Row {
        std::string item;
        std::string value;
        std::string limit;
        std::string rule;
    };
    auto um = [](Coord v) { return formatUm(v); };
    std::vector<Row> rows = {
        {"Metal1 track pitch (y)", um(track), "", "tech LEF Metal1 PITCH"},
        {"Site cilt_hv (x)", um(site), "", "tech LEF Metal2 PITCH"},
        {"Row height", um(height), ">= " + um(minimumHeight), "sum of the vertical stack"},
        {"Row height in tracks", std::to_string(rowTracks), "", "whole tracks"},
        {"Rail width (Metal1)", um(railWidth), "", "JMAXM1"},
        {"First signal track", std::to_string(firstSignalTrack) + " (" + um(trackY(firstSignalTrack)) + ")",
         ">= " + um(railWidth / 2 + rules.nm("M1_e") + wireWidth / 2), "M1.e"},
        {"Last signal track", std::to_string(lastSignalTrack) + " (" + um(trackY(lastSignalTrack)) + ")",
         "<= " + um(height - railWidth / 2 - rules.nm("M1_e") - wireWidth / 2), "M1.e"},
        {"NMOS band bottom", um(nmosBottom), ">= " + um(rules.nm("TGO_c")), "TGO.c"},
        {"NMOS band top", um(nmosTop), "", "band of " + um(nmosBand())},
        {"NWell and pSD lower edge", um(wellEdge), ">= " + um(nmosTop + std::max(rules.nm("NW_d1"), rules.nm("pSD_j1"))),
         "NW.d1, pSD.j1"},
        {"PMOS band bottom", um(pmosBottom),
         ">= " + um(wellEdge + std::max(rules.nm("NW_c1"), rules.nm("pSD_i1"))), "NW.c1, pSD.i1"},
        {"PMOS band top", um(pmosTop), "<= " + um(height - rules.nm("NW_c1")), "NW.c1, TGO.c"},
        {"ThickGateOx", "0 to " + um(height), "", "TGO.a, TGO.c, TGO.e, TGO.f"},
        {"NMOS gate length", um(lengthN), ">= " + um(rules.nm("Gat_a3")), "Gat.a3"},
        {"PMOS gate length", um(lengthP), ">= " + um(rules.nm("Gat_a4")), "Gat.a4"},
        {"Contacted gate pitch", um(contactedPitch),
         ">= " + um(std::max(lengthN, lengthP) + 2 * rules.nm("Cnt_f") + rules.nm("Cnt_a")), "Cnt.f, Cnt.a"},
        {"NMOS stack pitch", um(stackPitchN), ">= " + um(lengthN + rules.nm("Gat_b1")), "Gat.b1"},
        {"PMOS stack pitch", um(stackPitchP), ">= " + um(lengthP + rules.nm("Gat_b1")), "Gat.b1"},
        {"Side margin, Activ", um(activMargin), ">= " + um(rules.nm("Act_b") / 2), "Act.b, pSD.d"},
        {"Side margin, GatPoly", um(polyMargin), ">= " + um(rules.nm("Gat_b") / 2), "Gat.b"},
        {"Side margin, gate on Activ", um(gateMargin), ">= " + um(rules.nm("Gat_b1") / 2), "Gat.b1"},
        {"Side margin, Cont", um(contactMargin), ">= " + um(rules.nm("Cnt_b") / 2), "Cnt.b"},
        {"Side margin, Metal1", um(metal1Margin), ">= " + um(rules.nm("M1_b") / 2), "M1.b"},
        {"Side margin, TAP pSD and NFET gates", um(tapImplantMargin), ">= " + um(rules.nm("pSD_j1") / 2),
         "pSD.j1"},
        {"TAP width", um(tapWidth) + " (" + std::to_string(tapSites) + " sites)",
         ">= " + um(2 * rules.nm("NW_e1") + rules.nm("Cnt_a") + 2 * rules.nm("Cnt_c")), "NW.e1, Cnt.c"},
        {"TAP tie width", um(tieWidth), "", "NW.e1"},
        {"TAP interval", um(tapInterval) + " (" + std::to_string(tapIntervalSites) + " sites)",
         "<= " + um(2 * std::min(rules.nm("LU_a"), rules.nm("LU_b")) + tieWidth), "LU.a, LU.b"},
        {"Widest cell", um(widestCell), "<= " + um(tapInterval - tapWidth), "LU.a, LU.b"},
    };
    std::size_t widths[4] = {4, 5, 5, 4};
    for (const Row& row : rows) {
        widths[0] = std::max(widths[0], row.item.size());
        widths[1] = std::max(widths[1], row.value.size());
        widths[2] = std::max(widths[2], row.limit.size());
        widths[3] = std::max(widths[3], row.rule.size());
    }
    auto rule = [&]() {
        std::string line;
        for (std::size_t w : widths) line += std::string(w, '=') + "  ";
        line.erase(line.find_last_not_of(' ') + 1);
        return line + "\n";
    };
    auto line = [&](const Row& row) {
        std::string text;
        const std::string* cells[4] = {&row.item, &row.value, &row.limit, &row.rule};
        for (int i = 0; i < 4; ++i) {
            const std::string& cell = *cells[i];
            text += cell + std::string(widths[i] - cell.size() + 2, ' ');
        }
        text.erase(text.find_last_not_of(' ') + 1);
        return text + "\n";
    };

    std::ostringstream out;
    out << rule() << line({"Item", "Value", "Limit", "Rule"}) << rule();
    for (const Row& row : rows) out << line(row);
    out << rule();
    return out.str();
}

}  // namespace cilt
