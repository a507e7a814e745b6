// Layer names
#include "geom/layout.hpp"

namespace avdyn {

const char* layerName(Layer layer) {
    switch (layer) {
    case Layer::Activ: return "Activ";
    case Layer::GatPoly: return "GatPoly";
    case Layer::Cont: return "Cont";
    case Layer::Metal1: return "Metal1";
    case Layer::Via1: return "Via1";
    case Layer::Metal2: return "Metal2";
    case Layer::pSD: return "pSD";
    case Layer::NWell: return "NWell";
    }
    return "unknown";
}

std::string formatMicrons(Coord nanometres) {
    std::string text = nanometres < 0 ? "-" : "";
    Coord magnitude = nanometres < 0 ? -nanometres : nanometres;
    text += std::to_string(magnitude / 1000);

    std::string fraction = std::to_string(magnitude % 1000);
    if (fraction == "0") return text;
    fraction.insert(0, 3 - fraction.size(), '0');
    while (fraction.back() == '0') fraction.pop_back();
    return text + "." + fraction;
}

}  // namespace avdyn
