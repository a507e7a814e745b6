// Verilog models
#pragma once

#include <string>
#include <vector>

#include "liberty/liberty.hpp"
#include "stick/stick.hpp"

namespace avdyn {

// One specify path, its delays copied from the Liberty table's middle entry
struct SpecifyPath {
    std::string condition, pin, output;
    std::string rise, fall;   // ns, as the Liberty writes them
};

// The entry at the middle slew and load index of a table group
std::string middleEntry(const liberty::Group& table);

std::vector<SpecifyPath> specifyPaths(const liberty::Group& cell);

// The ports of a cell judged by a testbench, in the stick order, and no behaviour
std::string benchModule(const StickCell& cell);

// Behavioural models: the function, X wherever the legal expression is false, and a specify block. A cell judged
// by a testbench gets its ports alone.
std::string verilogModels(const std::vector<StickCell>& cells, const liberty::Group& library);

}  // namespace avdyn
