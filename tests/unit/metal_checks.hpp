// Metal and via checks for tests
#pragma once

#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <string>
#include <vector>

#include "geom/geometry.hpp"
#include "geom/layout.hpp"
#include "route/route.hpp"
#include "rules/rules.hpp"

namespace metal {

namespace gtl = boost::polygon;
using Region = gtl::polygon_90_set_data<avdyn::Coord>;
using Rectangle = gtl::rectangle_data<avdyn::Coord>;
using Piece = gtl::polygon_90_with_holes_data<avdyn::Coord>;

inline std::string at(const avdyn::Box& b) {
    return "(" + avdyn::formatMicrons(b.x0) + ", " + avdyn::formatMicrons(b.y0) + ")";
}

inline bool covered(const avdyn::CellLayout& layout, const std::string& net, const avdyn::Box& region,
                    avdyn::Layer layer = avdyn::Layer::Metal1) {
    for (const auto& s : layout.shapes)
        if (s.layer == layer && s.net == net && s.box.x0 <= region.x0 && s.box.x1 >= region.x1 && s.box.y0 <= region.y0 &&
            s.box.y1 >= region.y1)
            return true;
    return false;
}

// Union of one net's boxes on one layer
inline Region netRegion(const avdyn::CellLayout& layout, const std::string& net, avdyn::Layer layer) {
    Region region;
    for (const auto& s : layout.shapes)
        if (s.layer == layer && s.net == net) region.insert(Rectangle(s.box.x0, s.box.y0, s.box.x1, s.box.y1));
    return region;
}

inline bool holds(const Region& region, const avdyn::Box& b) {
    using namespace gtl::operators;
    Region outside;
    outside.insert(Rectangle(b.x0, b.y0, b.x1, b.y1));
    outside -= region;
    return gtl::area(outside) == 0;
}

// The first pair of boxes on one layer closer than the router's spacing, or an empty string. Metal1 and
// Metal2 keep their spacing from other nets, and boxes of one net that face each other across a gap
// narrower than the spacing form a notch and count too. Vias keep V1_b from every other via.
inline std::string firstSpacingError(const avdyn::CellLayout& layout, const avdyn::RuleTable& rules) {
    using avdyn::Layer;
    const auto& shapes = layout.shapes;
    for (std::size_t i = 0; i < shapes.size(); ++i)
        for (std::size_t j = i + 1; j < shapes.size(); ++j) {
            const Layer layer = shapes[i].layer;
            if (shapes[j].layer != layer || (layer != Layer::Metal1 && layer != Layer::Metal2 && layer != Layer::Via1)) continue;
            const avdyn::Box& a = shapes[i].box;
            const avdyn::Box& b = shapes[j].box;
            double gap = avdyn::boxDistance(a, b);
            avdyn::Coord need = std::max(avdyn::requiredSpacing(a, layer, rules), avdyn::requiredSpacing(b, layer, rules));
            if (gap >= static_cast<double>(need)) continue;
            const std::string where = " on " + std::string(avdyn::layerName(layer)) + " at " + at(a);
            if (layer != Layer::Via1 && shapes[i].net == shapes[j].net) {
                bool overlapX = a.x0 < b.x1 && b.x0 < a.x1;
                bool overlapY = a.y0 < b.y1 && b.y0 < a.y1;
                bool facing = (overlapX && (a.y1 < b.y0 || b.y1 < a.y0)) || (overlapY && (a.x1 < b.x0 || b.x1 < a.x0));
                if (gap <= 0 || !facing || covered(layout, shapes[i].net, avdyn::between(a, b), layer)) continue;
                return "notch in " + shapes[i].net + where;
            }
            return shapes[i].net + " and " + shapes[j].net + " too close" + where;
        }
    return "";
}

// The first via that belongs to no net, is not a V1_a square, or lacks its landing on either metal, or an
// empty string. A landing encloses the via by the side rule all round and by the endcap rule on two
// opposite sides: V1_c and V1_c1 on Metal1, Mn_c and Vn_c1 on Metal2 (the deck's M2.c1 has no name in the
// table and the same 0.05 um).
inline std::string firstViaError(const avdyn::CellLayout& layout, const avdyn::RuleTable& rules) {
    using avdyn::Layer;
    const avdyn::Coord size = rules.nm("V1_a");
    struct Enclosure {
        Layer layer;
        avdyn::Coord side, end;
        const char* names;
    };
    const Enclosure landings[] = {{Layer::Metal1, rules.nm("V1_c"), rules.nm("V1_c1"), "V1_c and V1_c1"},
                                  {Layer::Metal2, rules.nm("Mn_c"), rules.nm("Vn_c1"), "Mn_c and Vn_c1"}};
    for (const auto& s : layout.shapes) {
        if (s.layer != Layer::Via1) continue;
        const avdyn::Box& c = s.box;
        if (s.net.empty()) return "Via1 without a net at " + at(c);
        if (c.width() != size || c.height() != size) return "Via1 of " + s.net + " at " + at(c) + " is not a V1_a square";
        for (const auto& landing : landings) {
            const Region region = netRegion(layout, s.net, landing.layer);
            const avdyn::Box across{c.x0 - landing.end, c.y0 - landing.side, c.x1 + landing.end, c.y1 + landing.side};
            const avdyn::Box along{c.x0 - landing.side, c.y0 - landing.end, c.x1 + landing.side, c.y1 + landing.end};
            if (!holds(region, across) && !holds(region, along))
                return "Via1 of " + s.net + " at " + at(c) + " lacks the " + avdyn::layerName(landing.layer) + " enclosure of " +
                       landing.names;
        }
    }
    return "";
}

// The first piece of Metal2 that comes within half of Mn_b of a cell edge or is smaller than Mn_d, or
// piece of Metal1 under a via smaller than M1_d, or an empty string
inline std::string firstAreaError(const avdyn::CellLayout& layout, const avdyn::RuleTable& rules) {
    using avdyn::Layer;
    using namespace gtl::operators;
    const avdyn::Coord keepOut = (rules.nm("Mn_b") + 1) / 2;
    std::vector<std::string> nets;
    for (const auto& s : layout.shapes) {
        if (s.layer == Layer::Metal2 && (s.box.x0 < keepOut || s.box.y0 < keepOut || s.box.x1 > layout.width - keepOut ||
                                         s.box.y1 > layout.height - keepOut))
            return "Metal2 of " + s.net + " at " + at(s.box) + " comes within half of Mn_b of the cell edge";
        if ((s.layer == Layer::Metal2 || s.layer == Layer::Via1) && std::find(nets.begin(), nets.end(), s.net) == nets.end())
            nets.push_back(s.net);
    }
    for (const std::string& net : nets) {
        Region cuts = netRegion(layout, net, Layer::Via1);
        for (Layer layer : {Layer::Metal2, Layer::Metal1}) {
            const bool metal2 = layer == Layer::Metal2;
            const double least = rules.um(metal2 ? "Mn_d" : "M1_d") * 1e6;
            std::vector<Piece> pieces;
            netRegion(layout, net, layer).get(pieces);
            for (const Piece& piece : pieces) {
                Region region;
                region.insert(piece);
                Region under = region & cuts;
                if (!metal2 && gtl::area(under) == 0) continue;
                if (static_cast<double>(gtl::area(region)) >= least) continue;
                Rectangle extent;
                gtl::extents(extent, piece);
                return std::string(avdyn::layerName(layer)) + " of " + net + " at " +
                       at({gtl::xl(extent), gtl::yl(extent), gtl::xh(extent), gtl::yh(extent)}) + " is smaller than " +
                       (metal2 ? "Mn_d" : "M1_d");
            }
        }
    }
    return "";
}

// Every check above, first failure first
inline std::string firstError(const avdyn::CellLayout& layout, const avdyn::RuleTable& rules) {
    std::string error = firstSpacingError(layout, rules);
    if (error.empty()) error = firstViaError(layout, rules);
    if (error.empty()) error = firstAreaError(layout, rules);
    return error;
}

}  // namespace metal
