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
    // Rails and ties of each supply from the bottom up. A double-height template has two VSS rails,
    // and railVss and tieVss are then the lower ones.
    std::vector<Interval> railsVss, railsVdd;
    std::vector<Tie> tiesVss, tiesVdd;
    Interval railVss, railVdd;
    Tie tieVss, tieVdd;

    // True for a site of more than one row, which holds more than one rail of a supply
    bool multiRow() const { return railsVss.size() > 1 || railsVdd.size() > 1; }

    static Template load(const std::string& path);
};

}  // namespace avdyn
