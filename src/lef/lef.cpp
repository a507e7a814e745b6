// LEF writer
#include "lef/lef.hpp"

#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <fstream>
#include <iterator>
#include <map>
#include <set>
#include <sstream>

#include "geom/error.hpp"
#include "geom/geometry.hpp"
#include "lef/cover.hpp"
#include "rules/metal.hpp"

namespace avdyn {

namespace {

namespace gtl = boost::polygon;

using PolygonSet = gtl::polygon_90_set_data<Coord>;
using PolygonWithHoles = gtl::polygon_90_with_holes_data<Coord>;
using Rectangle = gtl::rectangle_data<Coord>;
using namespace gtl::operators;

// Layers written to LEF in the kit's order, each with its minimum width
const Layer lefLayers[] = {Layer::Metal1, Layer::Via1, Layer::Metal2};
const char* const minimumWidthRules[] = {"M1_a", "V1_a", "Mn_a"};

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

std::string rect(const Box& box) {
    return "RECT " + formatMicrons(box.x0) + " " + formatMicrons(box.y0) + " " + formatMicrons(box.x1) + " " +
           formatMicrons(box.y1) + " ;";
}

// Write one LAYER group per layer that has shapes
void writeLayers(std::ostream& out, const std::vector<std::vector<Box>>& perLayer, const RuleTable& rules,
                 const std::string& owner, const std::string& indent) {
    for (std::size_t i = 0; i < perLayer.size(); ++i) {
        if (perLayer[i].empty()) continue;
        const std::string layer = layerName(lefLayers[i]);
        out << indent << "LAYER " << layer << " ;\n";
        for (const Box& box : coverRectangles(perLayer[i], rules.nm(minimumWidthRules[i]), owner + ": " + layer))
            out << indent << "  " << rect(box) << "\n";
    }
}

std::size_t lefIndex(Layer layer) {
    for (std::size_t i = 0; i < std::size(lefLayers); ++i)
        if (lefLayers[i] == layer) return i;
    return std::size(lefLayers);
}

void checkCell(const CellLayout& cell) {
    if (cell.name.empty()) throw Error("a cell without a name cannot be written to LEF");
    if (cell.site.empty()) throw Error("cell " + cell.name + " has no site");
    if (cell.width <= 0 || cell.height <= 0) throw Error("cell " + cell.name + " has no size");

    std::set<std::string> names;
    for (const Pin& pin : cell.pins) {
        if (!names.insert(pin.name).second) throw Error("cell " + cell.name + ": pin " + pin.name + " is listed twice");
        if (pin.layer != Layer::Metal1)
            throw Error("cell " + cell.name + ": pin " + pin.name + " is on " + layerName(pin.layer) +
                        ", but LEF pins are written on Metal1 only");
    }

    for (const Shape& shape : cell.shapes)
        if (shape.box.empty())
            throw Error("cell " + cell.name + ": empty shape on " + layerName(shape.layer) + " (net '" + shape.net + "')");
}

Rectangle rectangle(const Box& box) { return Rectangle(box.x0, box.y0, box.x1, box.y1); }

// Refuse a signal pin on which no Via1 can stand with its Metal2 clear of other nets. The cut may stand where a
// block's router tries it: in each rectangle of the pin's Metal1 at a crossing of the tracks or of the half tracks,
// or at the rectangle's centre. The cut must keep V1_b from every other net's Via1, and its Metal2 pad, along
// either axis, and a way out of three Metal2 widths north or south must keep their spacing from every other
// net's Metal2.
void checkLanding(const CellLayout& cell, const Pin& pin, const RuleTable& rules) {
    if (cell.tracks.pitchX <= 0 || cell.tracks.pitchY <= 0)
        throw Error("cell " + cell.name + " has no routing track grid, so no via can be placed on pin " + pin.name);
    const Via1Rules via = Via1Rules::read(rules);
    std::vector<Box> own;
    std::vector<const Shape*> others;
    for (const Shape& shape : cell.shapes) {
        if (shape.layer == Layer::Metal1 && shape.net == pin.name) own.push_back(shape.box);
        if ((shape.layer == Layer::Metal2 || shape.layer == Layer::Via1) && shape.net != pin.name) others.push_back(&shape);
    }

    // Test one piece of the via against every other net, noting each net that comes too close
    std::set<std::string> blockers;
    auto clear = [&](const Box& box, Layer layer) {
        bool free = true;
        for (const Shape* other : others) {
            if (other->layer != layer) continue;
            const Coord need = layer == Layer::Metal2 ? requiredSpacing(other->box, Layer::Metal2, rules) : via.cutSpacing;
            if (boxDistance(box, other->box) >= static_cast<double>(need)) continue;
            free = false;
            blockers.insert(std::string("the ") + layerName(layer) + " of " +
                            (other->net.empty() ? std::string("unnamed metal") : "net " + other->net));
        }
        return free;
    };

    // List the places on each side of a rectangle: half-track multiples and the centre
    auto places = [](Coord low, Coord high, Coord pitch) {
        std::set<Coord> values{(low + high) / 2};
        const Coord step = pitch / 2;
        for (Coord value = (low + step - 1) / step * step; value <= high; value += step) values.insert(value);
        return values;
    };

    for (const Box& box : coverRectangles(own, rules.nm("M1_a"), "cell " + cell.name + ": pin " + pin.name + ": Metal1"))
        for (Coord x : places(box.x0, box.x1, cell.tracks.pitchX))
            for (Coord y : places(box.y0, box.y1, cell.tracks.pitchY)) {
                if (!clear(via.cutAt(x, y), Layer::Via1)) continue;
                for (bool vertical : {false, true}) {
                    if (!clear(via.upperLanding(x, y, vertical), Layer::Metal2)) continue;
                    for (Heading heading : kHeadings)
                        if (clear(via.wayOut(x, y, heading), Layer::Metal2)) return;
                }
            }

    std::string names;
    for (const std::string& name : blockers) names += (names.empty() ? "" : " and ") + name;
    throw Error("cell " + cell.name + ": pin " + pin.name + " is covered by " + names +
                ": no Via1 on its Metal1 has a Metal2 pad and a way out north or south of three Metal2 widths that keep Mn_b (" +
                formatMicrons(rules.nm("Mn_b")) + " um) from other nets' Metal2, with V1_b (" + formatMicrons(via.cutSpacing) +
                " um) from their vias");
}

// Write the antenna lines of one signal pin in the kit's order
void writeAntenna(std::ostream& out, const CellLayout& cell, const Pin& pin, const AntennaAreas& areas) {
    if (pin.direction == PinDirection::Input && areas.gate == 0)
        throw Error("cell " + cell.name + ": input pin " + pin.name + " drives no gate, so it has no antenna gate area");
    if (pin.direction == PinDirection::Output && areas.diffusion == 0)
        throw Error("cell " + cell.name + ": output pin " + pin.name +
                    " reaches no source or drain diffusion, so it has no antenna diffusion area");
    if (areas.gate == 0 && areas.diffusion == 0)
        throw Error("cell " + cell.name + ": pin " + pin.name + " reaches neither a gate nor a diffusion");

    const std::string layer = layerName(pin.layer);
    if (areas.diffusion > 0) out << "    ANTENNADIFFAREA " << formatSquareMicrons(areas.diffusion) << " LAYER " << layer << " ;\n";
    if (areas.gate > 0)
        out << "    ANTENNAMODEL OXIDE1 ;\n"
            << "      ANTENNAGATEAREA " << formatSquareMicrons(areas.gate) << " LAYER " << layer << " ;\n";
}

void writeMacro(std::ostream& out, const CellLayout& cell, const RuleTable& rules) {
    checkCell(cell);
    const std::map<std::string, AntennaAreas> antenna = antennaAreas(cell);

    // Sort metal by owner: a pin's own Metal1, Via1 and Metal2 under the pin, other nets' under OBS
    std::set<std::string> pinNames;
    for (const Pin& pin : cell.pins) pinNames.insert(pin.name);

    const std::vector<std::vector<Box>> emptyLayers(std::size(lefLayers));
    std::map<std::string, std::vector<std::vector<Box>>> pinMetal;
    for (const Pin& pin : cell.pins) pinMetal[pin.name] = emptyLayers;
    std::vector<std::vector<Box>> obstruction = emptyLayers;

    for (const Shape& shape : cell.shapes) {
        std::size_t index = lefIndex(shape.layer);
        if (index == std::size(lefLayers)) continue;
        if (pinNames.count(shape.net))
            pinMetal[shape.net][index].push_back(shape.box);
        else
            obstruction[index].push_back(shape.box);
    }

    // Write the macro header
    out << "MACRO " << cell.name << "\n"
        << "  CLASS " << cell.macroClass << " ;\n"
        << "  ORIGIN 0 0 ;\n"
        << "  FOREIGN " << cell.name << " 0 0 ;\n"
        << "  SIZE " << formatMicrons(cell.width) << " BY " << formatMicrons(cell.height) << " ;\n"
        << "  SYMMETRY X Y ;\n"
        << "  SITE " << cell.site << " ;\n";

    // Write pins in port-list order
    for (const Pin& pin : cell.pins) {
        const auto& metal = pinMetal[pin.name];
        if (metal[lefIndex(Layer::Metal1)].empty()) throw Error("cell " + cell.name + ": pin " + pin.name + " has no Metal1 shape");
        if (pin.use == PinUse::Signal) checkLanding(cell, pin, rules);

        out << "  PIN " << pin.name << "\n"
            << "    DIRECTION " << directionName(pin.direction) << " ;\n"
            << "    USE " << useName(pin.use) << " ;\n";
        if (pin.use != PinUse::Signal) out << "    SHAPE ABUTMENT ;\n";
        else writeAntenna(out, cell, pin, antenna.at(pin.name));
        out << "    PORT\n";
        writeLayers(out, metal, rules, "cell " + cell.name + ": pin " + pin.name, "      ");
        out << "    END\n"
            << "  END " << pin.name << "\n";
    }

    // Put all other metal under OBS
    bool hasObstruction =
        std::any_of(obstruction.begin(), obstruction.end(), [](const std::vector<Box>& boxes) { return !boxes.empty(); });
    if (hasObstruction) {
        out << "  OBS\n";
        writeLayers(out, obstruction, rules, "cell " + cell.name + ": OBS", "    ");
        out << "  END\n";
    }

    out << "END " << cell.name << "\n\n";
}

}  // namespace

std::string formatSquareMicrons(Coord squareNanometres) {
    if (squareNanometres < 0) throw Error("an area cannot be negative");
    std::string text = std::to_string(squareNanometres / 1000000);
    std::string fraction = std::to_string(squareNanometres % 1000000);
    if (fraction == "0") return text;
    fraction.insert(0, 6 - fraction.size(), '0');
    while (fraction.back() == '0') fraction.pop_back();
    return text + "." + fraction;
}

std::map<std::string, AntennaAreas> antennaAreas(const CellLayout& cell) {
    std::map<std::string, AntennaAreas> result;
    for (const Pin& pin : cell.pins)
        if (pin.use == PinUse::Signal) result[pin.name];

    // Merge Activ, all poly, and each signal pin's poly
    PolygonSet activ, poly;
    std::map<std::string, PolygonSet> pinPoly;
    for (const Shape& shape : cell.shapes) {
        if (shape.layer == Layer::Activ) activ.insert(rectangle(shape.box));
        if (shape.layer != Layer::GatPoly) continue;
        poly.insert(rectangle(shape.box));
        if (result.count(shape.net)) pinPoly[shape.net].insert(rectangle(shape.box));
    }

    // Take the gate area as the pin's poly over Activ
    for (auto& [net, region] : pinPoly) {
        PolygonSet gate = region & activ;
        result[net].gate = static_cast<Coord>(gtl::area(gate));
    }

    // Split the diffusion at the gates and name each piece by the contacts on it
    PolygonSet diffusion = activ - poly;
    std::vector<PolygonWithHoles> pieces;
    diffusion.get(pieces);
    for (const PolygonWithHoles& piece : pieces) {
        PolygonSet pieceSet;
        pieceSet.insert(piece);
        std::set<std::string> nets;
        for (const Shape& shape : cell.shapes) {
            if (shape.layer != Layer::Cont || shape.net.empty()) continue;
            PolygonSet contact;
            contact.insert(rectangle(shape.box));
            if (gtl::area(contact & pieceSet) > 0) nets.insert(shape.net);
        }
        if (nets.size() > 1) {
            Rectangle extent;
            gtl::extents(extent, piece);
            throw Error("cell " + cell.name + ": one diffusion piece at " + formatMicrons(gtl::xl(extent)) + " " +
                        formatMicrons(gtl::yl(extent)) + " holds contacts of nets " + *nets.begin() + " and " +
                        *std::next(nets.begin()));
        }
        if (nets.size() == 1 && result.count(*nets.begin()))
            result[*nets.begin()].diffusion += static_cast<Coord>(gtl::area(piece));
    }
    return result;
}

void writeLef(const std::vector<CellLayout>& cells, const std::string& path, bool withHeader, const RuleTable& rules,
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

    for (const CellLayout& cell : cells) writeMacro(out, cell, rules);

    if (withHeader) out << "END LIBRARY\n";

    // Write the file
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file) throw Error("LEF file " + path + " cannot be written");
    file << out.str();
    file.close();
    if (!file) throw Error("LEF file " + path + " could not be written completely");
}

}  // namespace avdyn
