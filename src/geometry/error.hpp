// ======================================================================
// error.hpp
// Error type for every cilt failure
// ======================================================================
#pragma once

#include <stdexcept>
#include <string>

namespace cilt {

class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace cilt
