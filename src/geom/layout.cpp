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

}  // namespace avdyn
