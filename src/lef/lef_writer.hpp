// ======================================================================
// lef_writer.hpp
// LEF abstracts of the site and the drawn cells
// ======================================================================
#pragma once

#include <string>

#include "geometry/geometry.hpp"
#include "tech/row_template.hpp"

namespace cilt {

std::string writeSiteLef(const RowTemplate& rows, const std::string& siteName);

std::string writeCellLef(const Cell& cell, const std::string& siteName);

}  // namespace cilt
