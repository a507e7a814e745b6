// GDS writer tests
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <unistd.h>
#include <utility>
#include <vector>

#include "check.hpp"
#include "scratch.hpp"
#include "gds/gds.hpp"
#include "geom/error.hpp"

namespace fs = std::filesystem;

using avdyn::Box;
using avdyn::CellLayout;
using avdyn::Coord;
using avdyn::Layer;
using avdyn::Pin;
using avdyn::PinDirection;
using avdyn::PinUse;

namespace {

std::string scratchFile(const std::string& name) {
    static const scratch::Folder folder("avdyn_test_gds_");
    return scratch::file(folder, name);
}

std::string readBytes(const std::string& path) { return scratch::read(path); }

// Minimal GDSII reader
struct Element {
    std::uint16_t kind = 0;
    int layer = -1, datatype = -1;
    std::vector<std::pair<Coord, Coord>> points;
    std::string text;
};

struct Library {
    std::string name, cell;
    std::vector<std::int16_t> libraryDates, cellDates;
    double userUnit = 0, databaseUnit = 0;
    std::vector<Element> elements;
    bool ended = false;
};

unsigned byteAt(const std::string& data, std::size_t at) { return static_cast<unsigned char>(data[at]); }

std::int16_t int16At(const std::string& data, std::size_t at) {
    return static_cast<std::int16_t>(byteAt(data, at) << 8 | byteAt(data, at + 1));
}

std::int32_t int32At(const std::string& data, std::size_t at) {
    std::uint32_t value = 0;
    for (int i = 0; i < 4; ++i) value = value << 8 | byteAt(data, at + i);
    return static_cast<std::int32_t>(value);
}

double real8At(const std::string& data, std::size_t at) {
    std::uint64_t mantissa = 0;
    for (int i = 1; i < 8; ++i) mantissa = mantissa << 8 | byteAt(data, at + i);
    int exponent = (byteAt(data, at) & 0x7F) - 64;
    double value = std::ldexp(static_cast<double>(mantissa), 4 * exponent - 56);
    return (byteAt(data, at) & 0x80) ? -value : value;
}

std::string stringAt(const std::string& data, std::size_t at, std::size_t size) {
    std::string text = data.substr(at, size);
    while (!text.empty() && text.back() == '\0') text.pop_back();
    return text;
}

Library parseGds(const std::string& data) {
    Library library;
    Element element;
    std::size_t at = 0;
    while (at < data.size()) {
        if (at + 4 > data.size()) check::fail("truncated record header");
        std::size_t length = static_cast<std::uint16_t>(int16At(data, at));
        std::uint16_t type = static_cast<std::uint16_t>(int16At(data, at + 2));
        if (length < 4 || length % 2 || at + length > data.size()) check::fail("bad record length");
        std::size_t body = at + 4, size = length - 4;

        switch (type) {
        case 0x0102:
        case 0x0502: {
            std::vector<std::int16_t> dates;
            for (std::size_t i = 0; i < size; i += 2) dates.push_back(int16At(data, body + i));
            (type == 0x0102 ? library.libraryDates : library.cellDates) = dates;
            break;
        }
        case 0x0206: library.name = stringAt(data, body, size); break;
        case 0x0305:
            library.userUnit = real8At(data, body);
            library.databaseUnit = real8At(data, body + 8);
            break;
        case 0x0606: library.cell = stringAt(data, body, size); break;
        case 0x0800:
        case 0x0C00:
            element = Element();
            element.kind = type;
            break;
        case 0x0D02: element.layer = int16At(data, body); break;
        case 0x0E02:
        case 0x1602: element.datatype = int16At(data, body); break;
        case 0x1003:
            for (std::size_t i = 0; i < size; i += 8) element.points.emplace_back(int32At(data, body + i), int32At(data, body + i + 4));
            break;
        case 0x1906: element.text = stringAt(data, body, size); break;
        case 0x1100: library.elements.push_back(element); break;
        case 0x0400: library.ended = true; break;
        default: break;
        }
        at += length;
    }
    return library;
}

std::vector<Element> on(const Library& library, std::uint16_t kind, int layer, int datatype) {
    std::vector<Element> found;
    for (const Element& element : library.elements)
        if (element.kind == kind && element.layer == layer && element.datatype == datatype) found.push_back(element);
    return found;
}

double area(const Element& element) {
    double twice = 0;
    for (std::size_t i = 0; i + 1 < element.points.size(); ++i)
        twice += double(element.points[i].first) * element.points[i + 1].second -
                 double(element.points[i + 1].first) * element.points[i].second;
    return std::fabs(twice) / 2;
}

bool closed(const Element& element) { return element.points.size() >= 4 && element.points.front() == element.points.back(); }

std::set<std::pair<Coord, Coord>> vertices(const Element& element) {
    return {element.points.begin(), element.points.end()};
}

bool containsPoint(const Element& element, Coord x, Coord y) {
    bool inside = false;
    const auto& p = element.points;
    for (std::size_t i = 0, j = p.size() - 1; i < p.size(); j = i++)
        if ((p[i].second > y) != (p[j].second > y) &&
            x < double(p[j].first - p[i].first) * (y - p[i].second) / double(p[j].second - p[i].second) + p[i].first)
            inside = !inside;
    return inside;
}

avdyn::Shape shape(Layer layer, Coord x0, Coord y0, Coord x1, Coord y1, const std::string& net = "") {
    return {layer, {x0, y0, x1, y1}, net};
}

CellLayout sampleCell() {
    CellLayout cell;
    cell.name = "avd_gds_sample";
    cell.site = "CoreSite";
    cell.width = 1920;
    cell.height = 3780;
    cell.shapes = {
        shape(Layer::Metal1, 100, 500, 500, 700, "A"),
        shape(Layer::Metal1, 300, 600, 700, 900, "A"),
        shape(Layer::Activ, 1000, 1000, 1600, 1100),
        shape(Layer::Activ, 1000, 1500, 1600, 1600),
        shape(Layer::Activ, 1000, 1100, 1100, 1500),
        shape(Layer::Activ, 1500, 1100, 1600, 1500),
        shape(Layer::GatPoly, 200, 1200, 330, 2600),
        shape(Layer::Cont, 400, 300, 560, 460),
        shape(Layer::Via1, 800, 2000, 990, 2190),
        shape(Layer::Metal2, 700, 1950, 1800, 2250, "Z"),
        shape(Layer::pSD, -180, -180, 2100, 180),
        shape(Layer::NWell, -240, 1750, 2160, 4170),
    };

    Pin a;
    a.name = "A";
    a.shapes = {{100, 500, 500, 700}};
    a.labelX = 300;
    a.labelY = 600;

    Pin z;
    z.name = "Z";
    z.direction = PinDirection::Output;
    z.layer = Layer::Metal2;
    z.shapes = {{1200, 1950, 1800, 2250}};
    z.labelX = 1500;
    z.labelY = 2100;

    cell.pins = {a, z};
    return cell;
}

Library writeAndRead(const CellLayout& cell, const std::string& name) {
    std::string path = scratchFile(name);
    avdyn::writeGds(cell, path);
    return parseGds(readBytes(path));
}

}  // namespace

TEST_CASE("library, cell, units and timestamps") {
    Library library = writeAndRead(sampleCell(), "sample.gds");
    EXPECT(library.name == "avdyn");
    EXPECT(library.cell == "avd_gds_sample");
    EXPECT(library.ended);
    EXPECT_NEAR(library.userUnit / 1e-3, 1.0, 1e-12);
    EXPECT_NEAR(library.databaseUnit / 1e-9, 1.0, 1e-12);

    const std::vector<std::int16_t> dates{2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};
    EXPECT(library.libraryDates == dates);
    EXPECT(library.cellDates == dates);
}

TEST_CASE("every layer on the kit's layer and datatype") {
    Library library = writeAndRead(sampleCell(), "sample.gds");
    std::set<std::pair<int, int>> boundaries, texts;
    for (const Element& element : library.elements) {
        (element.kind == 0x0800 ? boundaries : texts).insert({element.layer, element.datatype});
        if (element.kind == 0x0800) EXPECT(closed(element));
    }

    const std::set<std::pair<int, int>> expectedBoundaries{{1, 0},  {5, 0},  {6, 0},  {8, 0},  {19, 0}, {10, 0},
                                                           {14, 0}, {31, 0}, {8, 2},  {10, 2}, {189, 4}};
    const std::set<std::pair<int, int>> expectedTexts{{8, 25}, {10, 25}};
    EXPECT(boundaries == expectedBoundaries);
    EXPECT(texts == expectedTexts);
}

TEST_CASE("overlapping rectangles merge into one outline") {
    Library library = writeAndRead(sampleCell(), "sample.gds");
    std::vector<Element> metal = on(library, 0x0800, 8, 0);
    EXPECT(metal.size() == 1);
    EXPECT(metal[0].points.size() == 9);

    const std::set<std::pair<Coord, Coord>> corners{{100, 500}, {500, 500}, {500, 600}, {700, 600},
                                                    {700, 900}, {300, 900}, {300, 700}, {100, 700}};
    EXPECT(vertices(metal[0]) == corners);
    EXPECT_NEAR(area(metal[0]), 400.0 * 200 + 400.0 * 300 - 200.0 * 100, 1e-9);
}

TEST_CASE("a ring is written without holes") {
    Library library = writeAndRead(sampleCell(), "sample.gds");
    std::vector<Element> ring = on(library, 0x0800, 1, 0);
    EXPECT(ring.size() >= 2);

    double total = 0;
    for (const Element& piece : ring) {
        EXPECT(piece.points.size() == 5);
        EXPECT(!containsPoint(piece, 1300, 1300));
        total += area(piece);
    }
    EXPECT_NEAR(total, 600.0 * 600 - 400.0 * 400, 1e-9);
}

TEST_CASE("pin shapes, pin text and boundary") {
    Library library = writeAndRead(sampleCell(), "sample.gds");

    std::vector<Element> pinA = on(library, 0x0800, 8, 2);
    EXPECT(pinA.size() == 1);
    EXPECT(vertices(pinA[0]) == (std::set<std::pair<Coord, Coord>>{{100, 500}, {500, 500}, {500, 700}, {100, 700}}));

    std::vector<Element> textA = on(library, 0x0C00, 8, 25);
    EXPECT(textA.size() == 1);
    EXPECT(textA[0].text == "A");
    EXPECT(textA[0].points == (std::vector<std::pair<Coord, Coord>>{{300, 600}}));

    std::vector<Element> textZ = on(library, 0x0C00, 10, 25);
    EXPECT(textZ.size() == 1 && textZ[0].text == "Z");
    EXPECT(on(library, 0x0800, 10, 2).size() == 1);

    std::vector<Element> boundary = on(library, 0x0800, 189, 4);
    EXPECT(boundary.size() == 1);
    EXPECT(vertices(boundary[0]) == (std::set<std::pair<Coord, Coord>>{{0, 0}, {1920, 0}, {1920, 3780}, {0, 3780}}));
}

TEST_CASE("output is byte for byte repeatable") {
    CellLayout cell = sampleCell();
    avdyn::writeGds(cell, scratchFile("first.gds"));
    avdyn::writeGds(cell, scratchFile("second.gds"));
    std::reverse(cell.shapes.begin(), cell.shapes.end());
    avdyn::writeGds(cell, scratchFile("reversed.gds"));

    std::string first = readBytes(scratchFile("first.gds"));
    EXPECT(!first.empty());
    EXPECT(first == readBytes(scratchFile("second.gds")));
    EXPECT(first == readBytes(scratchFile("reversed.gds")));
}

TEST_CASE("unwritable path fails naming it") {
    std::string path = scratchFile("no_such_folder/cell.gds");
    EXPECT_ERROR(avdyn::writeGds(sampleCell(), path), path);
}

TEST_CASE("bad pins and shapes fail naming the cell") {
    CellLayout outside = sampleCell();
    outside.pins[0].labelX = 501;
    EXPECT_ERROR(avdyn::writeGds(outside, scratchFile("bad.gds")), "label of pin A");
    outside.pins[0].labelX = 500;
    avdyn::writeGds(outside, scratchFile("edge.gds"));

    CellLayout wrongLayer = sampleCell();
    wrongLayer.pins[0].layer = Layer::Activ;
    EXPECT_ERROR(avdyn::writeGds(wrongLayer, scratchFile("bad.gds")), "pin A is on Activ");

    CellLayout empty = sampleCell();
    empty.shapes.push_back(shape(Layer::Metal1, 50, 50, 50, 90, "B"));
    EXPECT_ERROR(avdyn::writeGds(empty, scratchFile("bad.gds")), "avd_gds_sample: empty shape on Metal1");
}

TEST_CASE("a pin in two pieces takes a label in each") {
    CellLayout cell = sampleCell();
    cell.pins[0].shapes.push_back({100, 3000, 500, 3200});
    cell.pins[0].moreLabels = {{300, 3100}};
    Library library = writeAndRead(cell, "two_pieces.gds");

    std::vector<Element> textA = on(library, 0x0C00, 8, 25);
    EXPECT(textA.size() == 2);
    EXPECT(textA[0].text == "A" && textA[1].text == "A");
    EXPECT(textA[0].points == (std::vector<std::pair<Coord, Coord>>{{300, 600}}));
    EXPECT(textA[1].points == (std::vector<std::pair<Coord, Coord>>{{300, 3100}}));
    EXPECT(on(library, 0x0800, 8, 2).size() == 2);

    cell.pins[0].moreLabels = {{300, 2000}};
    EXPECT_ERROR(avdyn::writeGds(cell, scratchFile("bad.gds")), "label of pin A at (300, 2000) nm");
}

TEST_MAIN("gds")
