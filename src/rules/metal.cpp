// Metal spacing and Via1 landings
#include "rules/metal.hpp"

#include <algorithm>
#include <string>

#include "geom/error.hpp"

namespace avdyn {

namespace {

// Rule names of the width- and run-dependent spacing of one metal
struct SpacingNames {
    const char *space, *wide, *width, *run;
};

const SpacingNames kMetal1Spacing{"M1_b", "M1_e", "M1_e_w", "M1_e_cr"};
const SpacingNames kMetal2Spacing{"Mn_b", "Mn_e", "Mn_e_w", "Mn_e_cr"};

Box landing(const Box& cut, bool vertical, Coord end, Coord side) {
    const Coord ex = vertical ? side : end, ey = vertical ? end : side;
    return Box{cut.x0 - ex, cut.y0 - ey, cut.x1 + ex, cut.y1 + ey};
}

}  // namespace

Coord requiredSpacing(const Box& obstacle, Layer layer, const RuleTable& rules) {
    if (layer == Layer::Via1) return rules.nm("V1_b");
    if (layer != Layer::Metal1 && layer != Layer::Metal2)
        throw Error(std::string("no spacing rule is known for ") + layerName(layer));

    // Treat every line wider than the width limit as long enough for the wide spacing; the rails are.
    const SpacingNames& names = layer == Layer::Metal1 ? kMetal1Spacing : kMetal2Spacing;
    Coord width = std::min(obstacle.width(), obstacle.height());
    Coord length = std::max(obstacle.width(), obstacle.height());
    if (width > rules.nm(names.width) && length > rules.nm(names.run)) return rules.nm(names.wide);
    return rules.nm(names.space);
}

Via1Rules Via1Rules::read(const RuleTable& rules) {
    Via1Rules via;
    via.cut = rules.nm("V1_a");
    via.cutSpacing = rules.nm("V1_b");

    // The deck checks the Metal2 endcap of Via1 (M2.c1) against a literal 0.05 um that has no name in the
    // table. Vn_c1, the Metal2 endcap of Via2, holds the same value and stands in for it.
    via.lowerEnd = rules.nm("V1_c1");
    via.lowerSide = std::max(rules.nm("V1_c"), (rules.nm("M1_a") - via.cut + 1) / 2);
    via.upperEnd = rules.nm("Vn_c1");
    via.upperSide = std::max(rules.nm("Mn_c"), (rules.nm("Mn_a") - via.cut + 1) / 2);
    via.wire2 = rules.nm("Mn_a");
    return via;
}

Box Via1Rules::cutAt(Coord x, Coord y) const {
    return Box{x - cut / 2, y - cut / 2, x - cut / 2 + cut, y - cut / 2 + cut};
}

Box Via1Rules::lowerLanding(Coord x, Coord y, bool vertical) const { return landing(cutAt(x, y), vertical, lowerEnd, lowerSide); }

Box Via1Rules::upperLanding(Coord x, Coord y, bool vertical) const { return landing(cutAt(x, y), vertical, upperEnd, upperSide); }

Box Via1Rules::wayOut(Coord x, Coord y, Heading heading) const {
    const Coord half = wire2 / 2, length = 3 * wire2 + half;
    switch (heading) {
    case Heading::North: return Box{x - half, y, x + half, y + length};
    case Heading::South: return Box{x - half, y - length, x + half, y};
    }
    return Box{};
}

}  // namespace avdyn
