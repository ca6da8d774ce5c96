// ======================================================================
// support.hpp
// Kit access and small helpers for the unit tests
// ======================================================================
#pragma once

#include <cstdlib>
#include <string>
#include <vector>

#include "geometry/error.hpp"
#include "tech/kit.hpp"
#include "tech/row_template.hpp"

namespace cilt::testing {

// PDK_ROOT unset is a failure, never a skip
inline std::string pdkRoot()
{
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') throw Error("PDK_ROOT is not set; the unit tests read the kit");
    return root;
}

inline const Kit& kit()
{
    static const Kit opened = Kit::open("ihp-sg13g2", pdkRoot());
    return opened;
}

inline RowTemplate derivedTemplate() { return RowTemplate::derive(kit().rules(), kit().pitches()); }

inline std::string casePath(const std::string& name) { return std::string(CILT_SOURCE_DIR) + "/tests/cases/" + name; }

inline bool hasRule(const std::vector<Violation>& found, const std::string& rule, Coord amount = -1)
{
    for (const Violation& violation : found)
        if (violation.rule == rule && (amount < 0 || violation.amount == amount)) return true;
    return false;
}

}  // namespace cilt::testing
