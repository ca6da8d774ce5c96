// ======================================================================
// specify.hpp
// Verilog specify blocks from the characterised tables
// ======================================================================
#pragma once

#include <string>

#include <cstddef>

namespace cilt {

// Delays of the specify block are the tables' values at this grid point.
constexpr std::size_t specifySlew = 2;
constexpr std::size_t specifyLoad = 2;

// The model text with a specify block of the cell's Liberty group written,
// or replaced, before endmodule. Refuses a model without exactly one
// endmodule.
std::string withSpecify(const std::string& model, const std::string& cellGroup, const std::string& libraryName,
                        const std::string& origin);

}  // namespace cilt
