// Box geometry
#pragma once

#include "geom/layout.hpp"

namespace avdyn {

// Euclidean distance between two boxes, zero when they touch or overlap
double boxDistance(const Box& a, const Box& b);

// The region between two boxes: their overlap on an axis where they overlap, else the gap
Box between(const Box& a, const Box& b);

}  // namespace avdyn
