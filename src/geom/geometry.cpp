// Box geometry
#include "geom/geometry.hpp"

#include <algorithm>
#include <cmath>
#include <utility>

namespace avdyn {

Box between(const Box& a, const Box& b) {
    auto span = [](Coord lo1, Coord hi1, Coord lo2, Coord hi2) {
        if (hi1 < lo2) return std::pair{hi1, lo2};
        if (hi2 < lo1) return std::pair{hi2, lo1};
        return std::pair{std::max(lo1, lo2), std::min(hi1, hi2)};
    };
    auto [x0, x1] = span(a.x0, a.x1, b.x0, b.x1);
    auto [y0, y1] = span(a.y0, a.y1, b.y0, b.y1);
    return Box{x0, y0, x1, y1};
}

double boxDistance(const Box& a, const Box& b) {
    double dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
    double dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
    return std::sqrt(dx * dx + dy * dy);
}

}  // namespace avdyn
