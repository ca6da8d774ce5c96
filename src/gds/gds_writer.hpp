// ======================================================================
// gds_writer.hpp
// GDSII stream writer for drawn cells
// ======================================================================
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "geometry/geometry.hpp"
#include "tech/kit.hpp"

namespace cilt {

// GDSII eight-byte real (excess-64, base-16 exponent)
std::uint64_t gdsReal(double value);

// one library holding the given cells, database unit 1 nm
std::string writeGds(const std::vector<const Cell*>& cells, const LayerTable& layers,
                     const std::string& libraryName);

}  // namespace cilt
