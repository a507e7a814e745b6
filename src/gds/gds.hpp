// GDSII writer
#pragma once

#include <string>

#include "geom/layout.hpp"

namespace avdyn {

void writeGds(const CellLayout& cell, const std::string& path);

}  // namespace avdyn
