// GDSII writer
#include "gds/gds.hpp"

#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <limits>
#include <utility>
#include <vector>

#include "geom/error.hpp"

namespace avdyn {

namespace {

namespace gtl = boost::polygon;

using PolygonSet = gtl::polygon_90_set_data<Coord>;
using PolygonWithHoles = gtl::polygon_90_with_holes_data<Coord>;
using Rectangle = gtl::rectangle_data<Coord>;
using Outline = std::vector<std::pair<Coord, Coord>>;

// Record types (type byte and data type byte)
namespace record {
constexpr std::uint16_t header = 0x0002;
constexpr std::uint16_t beginLibrary = 0x0102;
constexpr std::uint16_t libraryName = 0x0206;
constexpr std::uint16_t units = 0x0305;
constexpr std::uint16_t endLibrary = 0x0400;
constexpr std::uint16_t beginStructure = 0x0502;
constexpr std::uint16_t structureName = 0x0606;
constexpr std::uint16_t endStructure = 0x0700;
constexpr std::uint16_t boundary = 0x0800;
constexpr std::uint16_t text = 0x0C00;
constexpr std::uint16_t layer = 0x0D02;
constexpr std::uint16_t datatype = 0x0E02;
constexpr std::uint16_t xy = 0x1003;
constexpr std::uint16_t endElement = 0x1100;
constexpr std::uint16_t textType = 0x1602;
constexpr std::uint16_t string = 0x1906;
}  // namespace record

// A BOUNDARY holds at most 8191 points in the GDSII specification.
constexpr std::size_t maxBoundaryPoints = 8191;

struct LayerNumber {
    int layer, datatype;
};

LayerNumber drawing(Layer layer) {
    switch (layer) {
    case Layer::Activ: return {1, 0};
    case Layer::GatPoly: return {5, 0};
    case Layer::Cont: return {6, 0};
    case Layer::Metal1: return {8, 0};
    case Layer::Via1: return {19, 0};
    case Layer::Metal2: return {10, 0};
    case Layer::pSD: return {14, 0};
    case Layer::NWell: return {31, 0};
    }
    throw Error("layer without a GDS number");
}

constexpr int pinDatatype = 2;
constexpr int textDatatype = 25;
constexpr LayerNumber cellBoundary{189, 4};

const Layer allLayers[] = {Layer::Activ, Layer::GatPoly, Layer::Cont, Layer::Metal1,
                           Layer::Via1, Layer::Metal2, Layer::pSD, Layer::NWell};

// Excess-64, base-16 real with a 56-bit mantissa
std::uint64_t real8(double value) {
    if (value == 0.0) return 0;

    std::uint64_t sign = value < 0 ? std::uint64_t(1) << 63 : 0;
    double magnitude = std::fabs(value);
    int exponent = 64;
    while (magnitude >= 1.0) {
        magnitude /= 16.0;
        ++exponent;
    }
    while (magnitude < 1.0 / 16.0) {
        magnitude *= 16.0;
        --exponent;
    }

    auto mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(magnitude, 56)));
    if (mantissa >> 56) {
        mantissa >>= 4;
        ++exponent;
    }
    return sign | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
}

class Stream {
public:
    explicit Stream(std::string cellName) : cellName_(std::move(cellName)) {}

    void put(std::uint16_t type) { begin(type, 0); }

    void put(std::uint16_t type, const std::vector<std::int16_t>& values) {
        begin(type, 2 * values.size());
        for (std::int16_t value : values) bytes(static_cast<std::uint16_t>(value), 2);
    }

    void put(std::uint16_t type, const std::vector<Coord>& values) {
        begin(type, 4 * values.size());
        for (Coord value : values) {
            if (value < std::numeric_limits<std::int32_t>::min() || value > std::numeric_limits<std::int32_t>::max())
                throw Error("cell " + cellName_ + ": coordinate " + std::to_string(value) + " nm does not fit GDSII");
            bytes(static_cast<std::uint32_t>(static_cast<std::int32_t>(value)), 4);
        }
    }

    void put(std::uint16_t type, const std::vector<double>& values) {
        begin(type, 8 * values.size());
        for (double value : values) bytes(real8(value), 8);
    }

    // Pad to an even length with a NUL
    void put(std::uint16_t type, const std::string& text) {
        std::string padded = text;
        if (padded.size() % 2) padded.push_back('\0');
        begin(type, padded.size());
        data_ += padded;
    }

    void element(std::uint16_t type, LayerNumber number, std::uint16_t subtype) {
        put(type);
        put(record::layer, std::vector<std::int16_t>{static_cast<std::int16_t>(number.layer)});
        put(subtype, std::vector<std::int16_t>{static_cast<std::int16_t>(number.datatype)});
    }

    void polygon(LayerNumber number, const Outline& outline) {
        element(record::boundary, number, record::datatype);
        std::vector<Coord> xy;
        for (const auto& [x, y] : outline) {
            xy.push_back(x);
            xy.push_back(y);
        }
        put(record::xy, xy);
        put(record::endElement);
    }

    const std::string& data() const { return data_; }

private:
    void begin(std::uint16_t type, std::size_t payload) {
        if (payload + 4 > 0xFFFF) throw Error("cell " + cellName_ + ": GDSII record too long");
        bytes(static_cast<std::uint16_t>(payload + 4), 2);
        bytes(type, 2);
    }

    void bytes(std::uint64_t value, int count) {
        for (int shift = 8 * (count - 1); shift >= 0; shift -= 8) data_.push_back(static_cast<char>((value >> shift) & 0xFF));
    }

    std::string cellName_;
    std::string data_;
};

Outline rectangleOutline(Coord x0, Coord y0, Coord x1, Coord y1) {
    return {{x0, y0}, {x1, y0}, {x1, y1}, {x0, y1}, {x0, y0}};
}

// Merge the boxes into hole-free, closed outlines in a fixed order
std::vector<Outline> mergedOutlines(const std::vector<Box>& boxes) {
    PolygonSet merged;
    for (const Box& box : boxes) merged.insert(Rectangle(box.x0, box.y0, box.x1, box.y1));

    std::vector<PolygonWithHoles> polygons;
    merged.get(polygons);

    std::vector<Outline> outlines;
    for (const PolygonWithHoles& polygon : polygons) {
        Outline outline;
        for (auto point = polygon.begin(); point != polygon.end(); ++point) outline.emplace_back(gtl::x(*point), gtl::y(*point));

        // Write a polygon with holes, or one too long for a record, as its rectangles
        if (polygon.size_holes() == 0 && outline.size() + 1 <= maxBoundaryPoints) {
            outline.push_back(outline.front());
            outlines.push_back(outline);
            continue;
        }
        PolygonSet single;
        single.insert(polygon);
        std::vector<Rectangle> pieces;
        single.get_rectangles(pieces);
        for (const Rectangle& piece : pieces)
            outlines.push_back(rectangleOutline(gtl::xl(piece), gtl::yl(piece), gtl::xh(piece), gtl::yh(piece)));
    }

    std::sort(outlines.begin(), outlines.end());
    return outlines;
}

std::vector<std::int16_t> fixedTimestamps() {
    // Use 2000-01-01 00:00:00 for both dates because some readers reject all-zero fields
    const std::vector<std::int16_t> date{2000, 1, 1, 0, 0, 0};
    std::vector<std::int16_t> both = date;
    both.insert(both.end(), date.begin(), date.end());
    return both;
}

LayerNumber pinNumber(const CellLayout& cell, const Pin& pin, int datatype) {
    if (pin.layer != Layer::Metal1 && pin.layer != Layer::Metal2)
        throw Error("cell " + cell.name + ": pin " + pin.name + " is on " + layerName(pin.layer) + ", which has no pin datatype");
    return {drawing(pin.layer).layer, datatype};
}

void checkPin(const CellLayout& cell, const Pin& pin) {
    if (pin.shapes.empty()) throw Error("cell " + cell.name + ": pin " + pin.name + " has no shapes");
    for (const Box& box : pin.shapes)
        if (box.empty()) throw Error("cell " + cell.name + ": pin " + pin.name + " has an empty shape");

    std::vector<std::pair<Coord, Coord>> labels{{pin.labelX, pin.labelY}};
    labels.insert(labels.end(), pin.moreLabels.begin(), pin.moreLabels.end());
    for (const auto& [x, y] : labels) {
        bool labelInside = std::any_of(pin.shapes.begin(), pin.shapes.end(), [&, x = x, y = y](const Box& box) {
            return x >= box.x0 && x <= box.x1 && y >= box.y0 && y <= box.y1;
        });
        if (!labelInside)
            throw Error("cell " + cell.name + ": label of pin " + pin.name + " at (" + std::to_string(x) + ", " +
                        std::to_string(y) + ") nm lies outside the pin's shapes");
    }
}

}  // namespace

void writeGds(const CellLayout& cell, const std::string& path) {
    if (cell.name.empty()) throw Error("a cell without a name cannot be written to " + path);
    if (cell.width <= 0 || cell.height <= 0) throw Error("cell " + cell.name + " has no size");

    Stream stream(cell.name);
    const std::vector<std::int16_t> timestamps = fixedTimestamps();

    // Write the library header
    stream.put(record::header, std::vector<std::int16_t>{600});
    stream.put(record::beginLibrary, timestamps);
    stream.put(record::libraryName, std::string("avdyn"));
    stream.put(record::units, std::vector<double>{1e-3, 1e-9});

    stream.put(record::beginStructure, timestamps);
    stream.put(record::structureName, cell.name);

    // Merge and write the drawing layers
    for (Layer layer : allLayers) {
        std::vector<Box> boxes;
        for (const Shape& shape : cell.shapes) {
            if (shape.layer != layer) continue;
            if (shape.box.empty())
                throw Error("cell " + cell.name + ": empty shape on " + layerName(layer) + " (net '" + shape.net + "')");
            boxes.push_back(shape.box);
        }
        for (const Outline& outline : mergedOutlines(boxes)) stream.polygon(drawing(layer), outline);
    }

    // Write pin shapes and labels
    for (const Pin& pin : cell.pins) {
        checkPin(cell, pin);
        for (const Box& box : pin.shapes)
            stream.polygon(pinNumber(cell, pin, pinDatatype), rectangleOutline(box.x0, box.y0, box.x1, box.y1));

        std::vector<std::pair<Coord, Coord>> labels{{pin.labelX, pin.labelY}};
        labels.insert(labels.end(), pin.moreLabels.begin(), pin.moreLabels.end());
        for (const auto& [x, y] : labels) {
            stream.element(record::text, pinNumber(cell, pin, textDatatype), record::textType);
            stream.put(record::xy, std::vector<Coord>{x, y});
            stream.put(record::string, pin.name);
            stream.put(record::endElement);
        }
    }

    // Close with the cell boundary
    stream.polygon(cellBoundary, rectangleOutline(0, 0, cell.width, cell.height));

    stream.put(record::endStructure);
    stream.put(record::endLibrary);

    // Write the file
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    if (!out) throw Error("GDS file " + path + " cannot be written");
    out.write(stream.data().data(), static_cast<std::streamsize>(stream.data().size()));
    out.close();
    if (!out) throw Error("GDS file " + path + " could not be written completely");
}

}  // namespace avdyn
