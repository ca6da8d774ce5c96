// ======================================================================
// row_template.hpp
// The cilt_hv row template, derived from kit rules
// ======================================================================
#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.hpp"
#include "tech/kit.hpp"

namespace cilt {

struct Violation {
    std::string rule;    // kit rule name, such as TGO.c
    Coord amount = 0;    // by how much the value misses, in nm
    std::string detail;

    std::string text() const;
};

struct TemplateInputs {
    Coord nmosFinger = 1200;  // widest NMOS finger a band holds
    Coord pmosFinger = 2400;  // widest PMOS finger a band holds
    Coord railWidth = 480;    // from JMAXM1, see doc/template.rst
};

struct RowTemplate {
    // routing grid
    Coord grid = 0;
    Coord track = 0;
    Coord site = 0;
    int rowTracks = 0;
    Coord height = 0;
    Coord minimumHeight = 0;  // the vertical stack before rounding to tracks

    // rails and signal tracks
    Coord railWidth = 0;
    Coord wireWidth = 0;
    int firstSignalTrack = 0;
    int lastSignalTrack = 0;

    // device bands, from the VSS edge upwards
    Coord nmosBottom = 0;
    Coord nmosTop = 0;
    Coord wellEdge = 0;  // NWell and pSD lower edge
    Coord pmosBottom = 0;
    Coord pmosTop = 0;

    // gates
    Coord lengthN = 0;
    Coord lengthP = 0;
    Coord contactedPitch = 0;
    Coord stackPitchN = 0;
    Coord stackPitchP = 0;

    // side margins, half a space rule each
    Coord activMargin = 0;
    Coord polyMargin = 0;
    Coord gateMargin = 0;
    Coord contactMargin = 0;
    Coord metal1Margin = 0;
    Coord tapImplantMargin = 0;  // TAP's pSD and NFET gates from a side edge

    // taps
    int tapSites = 0;
    Coord tapWidth = 0;
    Coord tieWidth = 0;
    int tapIntervalSites = 0;
    Coord tapInterval = 0;
    Coord widestCell = 0;

    static RowTemplate derive(const RuleTable& rules, const RoutingPitches& pitches,
                              const TemplateInputs& inputs = {});

    Coord nmosBand() const { return nmosTop - nmosBottom; }
    Coord pmosBand() const { return pmosTop - pmosBottom; }
    Coord trackY(int index) const { return track * index; }

    std::vector<Violation> check(const RuleTable& rules) const;
    std::vector<Violation> checkCellWidth(Coord width) const;
    std::vector<Violation> checkDevice(char type, Coord width, Coord length,
                                       const RuleTable& rules) const;

    // reStructuredText table of every value with its rule
    std::string table(const RuleTable& rules) const;
};

// throws an Error listing every violation, or returns quietly
void refuse(const std::vector<Violation>& violations, const std::string& what);

}  // namespace cilt
