// LEF writer
#pragma once

#include <string>
#include <vector>

#include "geom/layout.hpp"

namespace avdyn {

// A site that the library defines itself, such as the double-height AvdynDoubleSite
struct SiteDefinition {
    std::string name;
    Coord width = 0, height = 0;
};

void writeLef(const std::vector<CellLayout>& cells, const std::string& path, bool withHeader,
              const std::vector<SiteDefinition>& sites = {});

}  // namespace avdyn
