// Metal spacing and Via1 landings
#pragma once

#include "geom/layout.hpp"
#include "rules/rules.hpp"

namespace avdyn {

// Spacing that a new wire must keep from a shape of another net on the same layer: M1_b or M1_e on Metal1,
// Mn_b or Mn_e on Metal2 and V1_b between vias. Any other layer is an error.
Coord requiredSpacing(const Box& obstacle, Layer layer, const RuleTable& rules);

// Directions in which a Metal2 wire leaves a via on a pin. Metal2 runs vertically in the kit's technology LEF, and
// a via on a pin whose Metal2 could leave only across that direction found no access point in a block.
enum class Heading { North, South };
constexpr Heading kHeadings[] = {Heading::North, Heading::South};

// A Via1 cut with the metal around it on each side: the endcap along the wire's axis and the side enclosure across it
struct Via1Rules {
    Coord cut = 0, cutSpacing = 0;
    Coord lowerEnd = 0, lowerSide = 0, upperEnd = 0, upperSide = 0;
    Coord wire2 = 0;

    static Via1Rules read(const RuleTable& rules);

    Box cutAt(Coord x, Coord y) const;
    Box lowerLanding(Coord x, Coord y, bool vertical) const;
    Box upperLanding(Coord x, Coord y, bool vertical) const;

    // The way out that OpenROAD's pin access tries from a via on a pin: a Metal2 wire of width Mn_a from the via's
    // centre for three widths in one direction, with the half-width extension at its end
    Box wayOut(Coord x, Coord y, Heading heading) const;
};

}  // namespace avdyn
