// Rectangle cover of merged metal
#pragma once

#include <string>
#include <vector>

#include "geom/layout.hpp"

namespace avdyn {

// The fewest rectangles whose union is exactly the union of the boxes, none narrower than the minimum
// width in either direction. The rectangles may overlap and come sorted by corner. Metal that lies in
// no minimum-width square inside the union fails, with the owner (such as "cell X: pin Y: Metal1") and
// the place in the message.
std::vector<Box> coverRectangles(const std::vector<Box>& boxes, Coord minimumWidth, const std::string& owner);

}  // namespace avdyn
