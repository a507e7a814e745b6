// Metal1 spacing checks for tests
#pragma once

#include <algorithm>
#include <string>

#include "geom/layout.hpp"
#include "route/route.hpp"
#include "rules/rules.hpp"

namespace metal {

inline bool covered(const avdyn::CellLayout& layout, const std::string& net, const avdyn::Box& region) {
    for (const auto& s : layout.shapes)
        if (s.layer == avdyn::Layer::Metal1 && s.net == net && s.box.x0 <= region.x0 && s.box.x1 >= region.x1 &&
            s.box.y0 <= region.y0 && s.box.y1 >= region.y1)
            return true;
    return false;
}

// The first pair of Metal1 boxes closer than the router's spacing, or an empty string. Boxes of one
// net that face each other across a gap narrower than the spacing form a notch and count too.
inline std::string firstSpacingError(const avdyn::CellLayout& layout, const avdyn::RuleTable& rules) {
    using avdyn::Layer;
    const auto& shapes = layout.shapes;
    for (std::size_t i = 0; i < shapes.size(); ++i)
        for (std::size_t j = i + 1; j < shapes.size(); ++j) {
            if (shapes[i].layer != Layer::Metal1 || shapes[j].layer != Layer::Metal1) continue;
            const avdyn::Box& a = shapes[i].box;
            const avdyn::Box& b = shapes[j].box;
            double gap = avdyn::boxDistance(a, b);
            avdyn::Coord need = std::max(avdyn::requiredSpacing(a, rules), avdyn::requiredSpacing(b, rules));
            if (gap >= static_cast<double>(need)) continue;
            if (shapes[i].net == shapes[j].net) {
                bool overlapX = a.x0 < b.x1 && b.x0 < a.x1;
                bool overlapY = a.y0 < b.y1 && b.y0 < a.y1;
                bool facing = (overlapX && (a.y1 < b.y0 || b.y1 < a.y0)) || (overlapY && (a.x1 < b.x0 || b.x1 < a.x0));
                if (gap <= 0 || !facing || covered(layout, shapes[i].net, avdyn::between(a, b))) continue;
                return "notch in " + shapes[i].net + " at (" + avdyn::formatMicrons(a.x0) + ", " + avdyn::formatMicrons(a.y0) + ")";
            }
            return shapes[i].net + " and " + shapes[j].net + " too close at (" + avdyn::formatMicrons(a.x0) + ", " +
                   avdyn::formatMicrons(a.y0) + ")";
        }
    return "";
}

}  // namespace metal
