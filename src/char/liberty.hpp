// ======================================================================
// liberty.hpp
// Liberty library text: writing, reading back, updating
// ======================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/characterise.hpp"

namespace cilt {

std::string libraryName(const Corner& corner);

// the library's head: units, thresholds, conditions and table templates
std::string libraryHeader(const Corner& corner);

// one cell's group from its plan and results
std::string cellGroup(const CellPlan& plan, const CellResult& result);

// A library split into its cell groups. Refuses text that is no library:
// no library group, braces that do not balance, a cell group twice.
struct LibraryText {
    std::string name;
    std::map<std::string, std::string> cells;  // cell name to its whole group
};

LibraryText readLibrary(const std::string& text, const std::string& origin);

// The whole library for a corner: a fresh header, the given groups, and
// the groups of `existing` for every other cell, in the plans' order.
std::string composeLibrary(const Corner& corner, const std::map<std::string, std::string>& groups,
                           const LibraryText& existing);

// ----------------------------------------------------------------------
// Table lookups for the Verilog specify values
// ----------------------------------------------------------------------

struct TimingValues {
    std::string related;
    std::string output;
    std::string condition;  // Verilog, "" for none
    std::string sense;
    double rise = -1;       // ns, -1 where the group has no such edge
    double fall = -1;
};

// The timing groups of a cell group as cilt char writes it, each at the
// grid point (slew, load). Refuses a group without a related pin or with
// a table that is not 5 by 5.
std::vector<TimingValues> readTimings(const std::string& cellGroup, std::size_t slew, std::size_t load,
                                      const std::string& origin);

}  // namespace cilt
