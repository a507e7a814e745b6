// LEF writer
#pragma once

#include <map>
#include <string>
#include <vector>

#include "geom/layout.hpp"
#include "rules/rules.hpp"

namespace avdyn {

// A site that the library defines itself, such as the double-height AvdynDoubleSite
struct SiteDefinition {
    std::string name;
    Coord width = 0, height = 0;
};

// Antenna figures of one signal pin, in square nanometres
struct AntennaAreas {
    Coord gate = 0;        // GatPoly over Activ on the pin's net
    Coord diffusion = 0;   // source and drain diffusion contacted by the pin's net
};

// Figures of every signal pin, from the drawn Activ, GatPoly and Cont shapes
std::map<std::string, AntennaAreas> antennaAreas(const CellLayout& cell);

// Square micrometres with up to six decimals and no trailing zeros (241800 -> "0.2418")
std::string formatSquareMicrons(Coord squareNanometres);

// Each PIN port takes the shapes of the pin's own net on Metal1, Via1 and Metal2, and the OBS every shape of
// other nets on those layers. Each takes the fewest rectangles that cover its shapes, none narrower than the
// layer's minimum width in the rule table (M1_a, V1_a, Mn_a). A pin on any layer but Metal1 is an error, and so
// is a signal pin on whose Metal1 no Via1 can stand with its Metal2 clear of other nets' Metal2 and vias.
void writeLef(const std::vector<CellLayout>& cells, const std::string& path, bool withHeader, const RuleTable& rules,
              const std::vector<SiteDefinition>& sites = {});

}  // namespace avdyn
