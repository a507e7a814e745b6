// Cell layout data
#pragma once

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

namespace avdyn {

// Coordinates are integer nanometres, the kit's GDS database unit.
using Coord = std::int64_t;

inline Coord nm(double micrometres) {
    return static_cast<Coord>(micrometres * 1000.0 + (micrometres >= 0 ? 0.5 : -0.5));
}

inline double um(Coord nanometres) { return static_cast<double>(nanometres) / 1000.0; }

// Micrometres with up to three decimals and no trailing zeros (2400 -> "2.4")
std::string formatMicrons(Coord nanometres);

struct Box {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
};

// Drawing layers of the kit; the GDS writer maps them to layer and datatype numbers.
enum class Layer { Activ, GatPoly, Cont, Metal1, Via1, Metal2, pSD, NWell };

const char* layerName(Layer layer);

// A drawn rectangle. Net is empty for shapes that belong to no net (wells, implants).
struct Shape {
    Layer layer;
    Box box;
    std::string net;
};

enum class PinDirection { Input, Output, InOut };
enum class PinUse { Signal, Power, Ground };

struct Pin {
    std::string name;
    PinDirection direction = PinDirection::Input;
    PinUse use = PinUse::Signal;
    Layer layer = Layer::Metal1;
    std::vector<Box> shapes;   // the pin's own metal, written to the pin datatype
    Coord labelX = 0, labelY = 0;  // a point inside one of the shapes
    std::vector<std::pair<Coord, Coord>> moreLabels;  // one in each further piece, such as a second rail
};

// Routing tracks that pins must reach: vertical lines x = k * pitchX, horizontal lines y = k * pitchY.
struct TrackGrid {
    Coord pitchX = 0;
    Coord pitchY = 0;
};

struct CellLayout {
    std::string name;
    std::string site;          // CoreSite or AvdynDoubleSite
    std::string macroClass = "CORE";  // LEF class, CORE WELLTAP or CORE SPACER for tap and fill cells
    Coord width = 0;
    Coord height = 0;
    std::vector<Shape> shapes;
    std::vector<Pin> pins;     // in the order of the cell's port list
    TrackGrid tracks;          // where a block's router reaches the pins
};

}  // namespace avdyn
