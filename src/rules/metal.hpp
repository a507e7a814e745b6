// Metal spacing and Via1 landings
#pragma once

#include "geom/layout.hpp"
#include "rules/rules.hpp"

namespace avdyn {

// Spacing that a new wire must keep from a shape of another net on the same layer: M1_b or M1_e on Metal1,
// Mn_b or Mn_e on Metal2 and V1_b between vias. Any other layer is an error.
Coord requiredSpacing(const Box& obstacle, Layer layer, const RuleTable& rules);

// A Via1 cut with the metal around it on each side: the endcap along the wire's axis and the side enclosure across it
struct Via1Rules {
    Coord cut = 0, cutSpacing = 0;
    Coord lowerEnd = 0, lowerSide = 0, upperEnd = 0, upperSide = 0;

    static Via1Rules read(const RuleTable& rules);

    Box cutAt(Coord x, Coord y) const;
    Box lowerLanding(Coord x, Coord y, bool vertical) const;
    Box upperLanding(Coord x, Coord y, bool vertical) const;
};

}  // namespace avdyn
