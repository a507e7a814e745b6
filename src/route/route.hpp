// Metal1 router
#pragma once

#include <string>
#include <vector>

#include "expand/expand.hpp"
#include "geom/layout.hpp"
#include "rules/rules.hpp"

namespace avdyn {

struct RouteOptions {
    Coord step = 10;          // routing grid step, nm
    Coord bendCost = 100;     // extra cost of a bend, nm of wire
    int attempts = 6;         // rip-up rounds before a net is given up
};

// Spacing that a new wire must keep from a shape of another net.
Coord requiredSpacing(const Box& obstacle, const RuleTable& rules);

// Euclidean distance between two boxes, zero when they touch or overlap.
double boxDistance(const Box& a, const Box& b);

struct RouteResult {
    std::vector<std::string> order;                      // nets in the order they were routed
    std::vector<std::pair<std::string, Box>> access;     // track crossing reached by each signal pin
};

// Join every net's Metal1 pieces and bring each signal pin onto a track crossing.
RouteResult route(Expansion& expansion, const RuleTable& rules, const TrackGrid& tracks, const RouteOptions& options = {});

}  // namespace avdyn
