// Metal1 and Metal2 router
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "expand/expand.hpp"
#include "geom/layout.hpp"
#include "rules/metal.hpp"
#include "rules/rules.hpp"

namespace avdyn {

struct RouteOptions {
    Coord step = 10;          // routing grid step, nm
    Coord bendCost = 100;     // extra cost of a bend, nm of wire
    int attempts = 6;         // rip-up rounds before a net is given up
    int metal2Attempts = 30;  // the same with Metal2, where the nets compete for vias as well
    long expansions = 1000000;  // nodes that one search may examine before it gives up
    Coord margin = 960;       // first search window: the gap between the pieces grown by this much
    bool metal2 = false;      // also route on Via1 and Metal2, as in double-height cells
    Coord metal2Step = 40;    // Metal2 grid step, nm
    Coord viaCost = 2000;     // cost of one Via1, nm of wire
    int viaRetries = 8;       // searches of one join again, each without vias near a pair set too close
    bool growLandings = true;  // if the cell does not route as it is, route it again lengthening short landings
    Coord metal2Weight = 2;   // cost of Metal2 for each nm of its length
    std::function<void(const std::string&)> progress;  // one line for each net routed, if set
};


struct RouteResult {
    std::vector<std::string> order;                      // nets in the order they were routed
    std::vector<std::pair<std::string, Box>> access;     // track crossing reached by each signal pin
};

// Join every net's pieces and bring each signal pin onto a track crossing. Nets stay on Metal1 unless
// options.metal2 is set and Metal1 cannot join two pieces.
RouteResult route(Expansion& expansion, const RuleTable& rules, const TrackGrid& tracks, const RouteOptions& options = {});

// Fill each pin with its metal. A signal pin is labelled on the track crossing that it reaches, a supply pin on
// each of its rails, which are its only shapes as in the kit's cells.
void finishPins(CellLayout& layout, const RouteResult& routed);

}  // namespace avdyn
