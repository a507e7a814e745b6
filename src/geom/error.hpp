// Tool errors
#pragma once

#include <stdexcept>
#include <string>

namespace avdyn {

// Every user-facing failure: the message names the file, line, rule or net concerned.
struct Error : std::runtime_error {
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace avdyn
