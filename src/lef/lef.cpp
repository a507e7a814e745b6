// LEF writer
#include "lef/lef.hpp"

#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <fstream>
#include <iterator>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "geom/error.hpp"

namespace avdyn {

namespace {

namespace gtl = boost::polygon;

using PolygonSet = gtl::polygon_90_set_data<Coord>;
using Rectangle = gtl::rectangle_data<Coord>;

const Layer metalLayers[] = {Layer::Metal1, Layer::Metal2};

const char* directionName(PinDirection direction) {
    switch (direction) {
    case PinDirection::Input: return "INPUT";
    case PinDirection::Output: return "OUTPUT";
    case PinDirection::InOut: return "INOUT";
    }
    return "INOUT";
}

const char* useName(PinUse use) {
    switch (use) {
    case PinUse::Signal: return "SIGNAL";
    case PinUse::Power: return "POWER";
    case PinUse::Ground: return "GROUND";
    }
    return "SIGNAL";
}

// Merge shapes and cut them into rectangles in a fixed order
std::vector<Box> mergedRectangles(const std::vector<Box>& boxes) {
    PolygonSet merged;
    for (const Box& box : boxes) merged.insert(Rectangle(box.x0, box.y0, box.x1, box.y1));

    std::vector<Rectangle> pieces;
    merged.get_rectangles(pieces);

    std::vector<Box> result;
    for (const Rectangle& piece : pieces) result.push_back({gtl::xl(piece), gtl::yl(piece), gtl::xh(piece), gtl::yh(piece)});
    std::sort(result.begin(), result.end(), [](const Box& a, const Box& b) {
        return std::tie(a.x0, a.y0, a.x1, a.y1) < std::tie(b.x0, b.y0, b.x1, b.y1);
    });
    return result;
}

std::string rect(const Box& box) {
    return "RECT " + formatMicrons(box.x0) + " " + formatMicrons(box.y0) + " " + formatMicrons(box.x1) + " " +
           formatMicrons(box.y1) + " ;";
}

// Write one LAYER group per metal that has shapes
void writeLayers(std::ostream& out, const std::vector<std::vector<Box>>& perLayer, const std::string& indent) {
    for (std::size_t i = 0; i < perLayer.size(); ++i) {
        if (perLayer[i].empty()) continue;
        out << indent << "LAYER " << layerName(metalLayers[i]) << " ;\n";
        for (const Box& box : mergedRectangles(perLayer[i])) out << indent << "  " << rect(box) << "\n";
    }
}

std::size_t metalIndex(Layer layer) {
    for (std::size_t i = 0; i < std::size(metalLayers); ++i)
        if (metalLayers[i] == layer) return i;
    return std::size(metalLayers);
}

void checkCell(const CellLayout& cell) {
    if (cell.name.empty()) throw Error("a cell without a name cannot be written to LEF");
    if (cell.site.empty()) throw Error("cell " + cell.name + " has no site");
    if (cell.width <= 0 || cell.height <= 0) throw Error("cell " + cell.name + " has no size");

    std::set<std::string> names;
    for (const Pin& pin : cell.pins)
        if (!names.insert(pin.name).second) throw Error("cell " + cell.name + ": pin " + pin.name + " is listed twice");

    for (const Shape& shape : cell.shapes)
        if (shape.box.empty())
            throw Error("cell " + cell.name + ": empty shape on " + layerName(shape.layer) + " (net '" + shape.net + "')");
}

void writeMacro(std::ostream& out, const CellLayout& cell) {
    checkCell(cell);

    // Sort metal by owner
    std::set<std::string> pinNames;
    for (const Pin& pin : cell.pins) pinNames.insert(pin.name);

    const std::vector<std::vector<Box>> emptyLayers(std::size(metalLayers));
    std::map<std::string, std::vector<std::vector<Box>>> pinMetal;
    for (const Pin& pin : cell.pins) pinMetal[pin.name] = emptyLayers;
    std::vector<std::vector<Box>> obstruction = emptyLayers;

    for (const Shape& shape : cell.shapes) {
        std::size_t index = metalIndex(shape.layer);
        if (index == std::size(metalLayers)) continue;
        if (pinNames.count(shape.net))
            pinMetal[shape.net][index].push_back(shape.box);
        else
            obstruction[index].push_back(shape.box);
    }

    // Write the macro header
    out << "MACRO " << cell.name << "\n"
        << "  CLASS CORE ;\n"
        << "  ORIGIN 0 0 ;\n"
        << "  FOREIGN " << cell.name << " 0 0 ;\n"
        << "  SIZE " << formatMicrons(cell.width) << " BY " << formatMicrons(cell.height) << " ;\n"
        << "  SYMMETRY X Y ;\n"
        << "  SITE " << cell.site << " ;\n";

    // Write pins in port-list order
    for (const Pin& pin : cell.pins) {
        const auto& metal = pinMetal[pin.name];
        bool hasMetal = std::any_of(metal.begin(), metal.end(), [](const std::vector<Box>& boxes) { return !boxes.empty(); });
        if (!hasMetal) throw Error("cell " + cell.name + ": pin " + pin.name + " has no Metal1 or Metal2 shape");

        out << "  PIN " << pin.name << "\n"
            << "    DIRECTION " << directionName(pin.direction) << " ;\n"
            << "    USE " << useName(pin.use) << " ;\n";
        if (pin.use != PinUse::Signal) out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        writeLayers(out, metal, "      ");
        out << "    END\n"
            << "  END " << pin.name << "\n";
    }

    // Put all other metal under OBS
    bool hasObstruction =
        std::any_of(obstruction.begin(), obstruction.end(), [](const std::vector<Box>& boxes) { return !boxes.empty(); });
    if (hasObstruction) {
        out << "  OBS\n";
        writeLayers(out, obstruction, "    ");
        out << "  END\n";
    }

    out << "END " << cell.name << "\n\n";
}

}  // namespace

void writeLef(const std::vector<CellLayout>& cells, const std::string& path, bool withHeader,
              const std::vector<SiteDefinition>& sites) {
    std::ostringstream out;

    // Write the header and the library's own sites
    if (withHeader) {
        out << "# Generated by avdyn layout from the stick sources in cells/; rebuild it, do not edit\n"
            << "VERSION 5.8 ;\n"
            << "BUSBITCHARS \"[]\" ;\n"
            << "DIVIDERCHAR \"/\" ;\n\n"
            << "UNITS\n"
            << "  DATABASE MICRONS 1000 ;\n"
            << "END UNITS\n\n";
        for (const SiteDefinition& site : sites) {
            if (site.name.empty() || site.width <= 0 || site.height <= 0)
                throw Error("LEF file " + path + ": site '" + site.name + "' needs a name and a positive size");
            out << "SITE " << site.name << "\n"
                << "  CLASS CORE ;\n"
                << "  SYMMETRY X Y ;\n"
                << "  SIZE " << formatMicrons(site.width) << " BY " << formatMicrons(site.height) << " ;\n"
                << "END " << site.name << "\n\n";
        }
    }
    for (const CellLayout& cell : cells)
        for (const SiteDefinition& site : sites)
            if (cell.site == site.name && (cell.width % site.width != 0 || cell.height != site.height))
                throw Error("cell " + cell.name + " does not fit its site " + site.name);

    for (const CellLayout& cell : cells) writeMacro(out, cell);

    if (withHeader) out << "END LIBRARY\n";

    // Write the file
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file) throw Error("LEF file " + path + " cannot be written");
    file << out.str();
    file.close();
    if (!file) throw Error("LEF file " + path + " could not be written completely");
}

}  // namespace avdyn
