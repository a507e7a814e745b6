// Cell template
#pragma once

#include <map>
#include <string>
#include <vector>

#include "geom/layout.hpp"

namespace avdyn {

struct Interval {
    Coord lo = 0, hi = 0;
};

struct Tie {
    Interval activ, cont;
    Coord contSize = 0, contFirstX = 0, pitch = 0;
    std::string implant;
};

struct Template {
    std::string kit, library, siteName;
    Coord siteWidth = 0, siteHeight = 0;
    Coord trackPitchX = 0, trackPitchY = 0;              // vertical and horizontal routing tracks
    std::map<std::string, std::vector<Interval>> edge;   // layer name -> intervals along each side edge
    std::map<std::string, Coord> overhang;               // layer name -> how far it runs past a side
    Interval railVss, railVdd;
    Tie tieVss, tieVdd;

    static Template load(const std::string& path);
};

}  // namespace avdyn
