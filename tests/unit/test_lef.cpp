// LEF writer tests
#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

#include "check.hpp"
#include "kit.hpp"
#include "lef_text.hpp"
#include "scratch.hpp"
#include "expand/expand.hpp"
#include "geom/error.hpp"
#include "lef/lef.hpp"
#include "route/route.hpp"
#include "stick/stick.hpp"

namespace fs = std::filesystem;
namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

using avdyn::Box;
using avdyn::CellLayout;
using avdyn::Coord;
using avdyn::Layer;
using avdyn::Pin;
using avdyn::PinDirection;
using avdyn::PinUse;

namespace {

using Region = gtl::polygon_90_set_data<Coord>;
using Rectangle = gtl::rectangle_data<Coord>;

std::string scratchFile(const std::string& name) {
    static const scratch::Folder folder("avdyn_test_lef_");
    return scratch::file(folder, name);
}

std::string readText(const std::string& path) { return scratch::read(path); }

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

avdyn::Shape shape(Layer layer, Coord x0, Coord y0, Coord x1, Coord y1, const std::string& net = "") {
    return {layer, {x0, y0, x1, y1}, net};
}

Pin pin(const std::string& name, PinDirection direction, PinUse use, Layer layer = Layer::Metal1) {
    Pin result;
    result.name = name;
    result.direction = direction;
    result.use = use;
    result.layer = layer;
    return result;
}

CellLayout singleHeight() {
    CellLayout cell;
    cell.name = "avd_lef_single";
    cell.site = "CoreSite";
    cell.width = 1920;
    cell.height = 3780;
    cell.tracks = {480, 420};
    cell.shapes = {
        shape(Layer::Metal1, 0, -220, 1920, 220, "VSS"),
        shape(Layer::Metal1, 400, -220, 660, 1210, "VSS"),
        shape(Layer::Metal1, 0, 3560, 1920, 4000, "VDD"),
        shape(Layer::Metal1, 350, 1520, 680, 1850, "A"),
        shape(Layer::Metal1, 870, 605, 1170, 1210, "Y"),
        shape(Layer::Metal1, 870, 605, 1040, 2435, "Y"),
        shape(Layer::Metal1, 1300, 2200, 1600, 3000, "n1"),
        shape(Layer::Metal1, 1640, 1000, 1800, 1500),
        shape(Layer::Activ, 300, 400, 1200, 1140, ""),
        shape(Layer::GatPoly, 515, 300, 645, 1240, "A"),
        shape(Layer::GatPoly, 450, 1500, 700, 1850, "A"),
        shape(Layer::Cont, 900, 700, 1060, 860, "Y"),
        shape(Layer::Cont, 330, 700, 490, 860, "VSS"),
    };
    cell.pins = {pin("Y", PinDirection::Output, PinUse::Signal), pin("A", PinDirection::Input, PinUse::Signal),
                 pin("VDD", PinDirection::InOut, PinUse::Power), pin("VSS", PinDirection::InOut, PinUse::Ground)};
    return cell;
}

CellLayout doubleHeight() {
    CellLayout cell;
    cell.name = "avd_lef_double";
    cell.site = "AvdynDoubleSite";
    cell.width = 960;
    cell.height = 7560;
    cell.tracks = {480, 420};
    cell.shapes = {
        shape(Layer::Metal1, 0, -220, 960, 220, "VSS"),
        shape(Layer::Metal1, 0, 7340, 960, 7780, "VSS"),
        shape(Layer::Metal1, 0, 3560, 960, 4000, "VDD"),
        shape(Layer::Metal1, 105, 1000, 375, 1400, "Z"),
        shape(Layer::Metal2, 105, 1000, 855, 1210, "Z"),
        shape(Layer::Via1, 145, 1010, 335, 1200, "Z"),
        shape(Layer::Metal2, 105, 5000, 855, 5210, "n2"),
        shape(Layer::Activ, 105, 500, 855, 800, "Z"),
        shape(Layer::Cont, 400, 570, 560, 730, "Z"),
    };
    cell.pins = {pin("Z", PinDirection::Output, PinUse::Signal),
                 pin("VDD", PinDirection::InOut, PinUse::Power), pin("VSS", PinDirection::InOut, PinUse::Ground)};
    return cell;
}

// Rectangles of one LEF file as regions, by cell, section (pin name or OBS) and layer
using Sections = std::map<std::string, std::map<std::string, std::map<std::string, Region>>>;

Sections readRectangles(const std::string& text) {
    Sections sections;
    for (const auto& [macro, bySection] : lef_text::readRectangles(text))
        for (const auto& [section, byLayer] : bySection)
            for (const auto& [layer, boxes] : byLayer)
                for (const Box& box : boxes) sections[macro][section][layer].insert(Rectangle(box.x0, box.y0, box.x1, box.y1));
    return sections;
}

// Check that each pin's own Metal1, Via1 and Metal2 sit under the pin, other nets' shapes on those layers under
// OBS, and nothing else is written
void checkOwnership(const CellLayout& cell, const Sections& sections) {
    std::map<std::string, std::map<std::string, Region>> expected;
    for (const avdyn::Shape& shape : cell.shapes) {
        if (shape.layer != Layer::Metal1 && shape.layer != Layer::Via1 && shape.layer != Layer::Metal2) continue;
        bool isPin = false;
        for (const Pin& p : cell.pins) isPin = isPin || p.name == shape.net;
        std::string section = isPin ? shape.net : "OBS";
        Rectangle box(shape.box.x0, shape.box.y0, shape.box.x1, shape.box.y1);
        expected[section][avdyn::layerName(shape.layer)].insert(box);

        Region single;
        single.insert(box);
        Region written;
        auto cellSections = sections.find(cell.name);
        if (cellSections != sections.end()) {
            auto found = cellSections->second.find(section);
            if (found != cellSections->second.end() && found->second.count(avdyn::layerName(shape.layer)))
                written = found->second.at(avdyn::layerName(shape.layer));
        }
        Region uncovered = single - written;
        if (gtl::area(uncovered) != 0) check::fail(cell.name + ": a " + shape.net + " shape is not under " + section);
    }

    for (const auto& [section, layers] : sections.at(cell.name))
        for (const auto& [layer, region] : layers) {
            Region extra = region - expected[section][layer];
            if (gtl::area(extra) != 0) check::fail(cell.name + ": " + section + " holds foreign metal on " + layer);
        }
}

}  // namespace

TEST_CASE("numbers have up to three decimals and no trailing zeros") {
    EXPECT(avdyn::formatMicrons(480) == "0.48");
    EXPECT(avdyn::formatMicrons(2400) == "2.4");
    EXPECT(avdyn::formatMicrons(105) == "0.105");
    EXPECT(avdyn::formatMicrons(0) == "0");
    EXPECT(avdyn::formatMicrons(1000) == "1");
    EXPECT(avdyn::formatMicrons(7560) == "7.56");
    EXPECT(avdyn::formatMicrons(-220) == "-0.22");
    EXPECT(avdyn::formatMicrons(-5) == "-0.005");
    EXPECT(avdyn::formatMicrons(12345) == "12.345");
}

const std::vector<avdyn::SiteDefinition> kDoubleSite{{"AvdynDoubleSite", 480, 7560}};

TEST_CASE("header, site and end of library") {
    std::string path = scratchFile("both.lef");
    avdyn::writeLef({singleHeight(), doubleHeight()}, path, true, kit::rules(), kDoubleSite);
    std::string text = readText(path);

    EXPECT(text.rfind("# Generated by avdyn layout", 0) == 0);
    EXPECT(contains(text, "\nVERSION 5.8 ;\n"));
    EXPECT(contains(text, "BUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"));
    EXPECT(contains(text, "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n"));
    EXPECT(contains(text, "SITE AvdynDoubleSite\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 7.56 ;\nEND AvdynDoubleSite\n"));
    EXPECT(text.size() > 12 && text.compare(text.size() - 12, 12, "END LIBRARY\n") == 0);
}

TEST_CASE("without header only macros are written") {
    std::string path = scratchFile("bare.lef");
    avdyn::writeLef({singleHeight()}, path, false, kit::rules());
    std::string text = readText(path);
    EXPECT(text.rfind("MACRO avd_lef_single\n", 0) == 0);
    EXPECT(!contains(text, "VERSION"));
    EXPECT(!contains(text, "SITE AvdynDoubleSite\n"));
    EXPECT(!contains(text, "END LIBRARY"));
}

TEST_CASE("macro text of both cells") {
    std::string path = scratchFile("both.lef");
    avdyn::writeLef({singleHeight(), doubleHeight()}, path, true, kit::rules());
    std::string text = readText(path);

    EXPECT(contains(text, "MACRO avd_lef_single\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN avd_lef_single 0 0 ;\n"
                          "  SIZE 1.92 BY 3.78 ;\n  SYMMETRY X Y ;\n  SITE CoreSite ;\n"));
    EXPECT(contains(text, "  SIZE 0.96 BY 7.56 ;\n  SYMMETRY X Y ;\n  SITE AvdynDoubleSite ;\n"));
    EXPECT(text.find("MACRO avd_lef_single") < text.find("MACRO avd_lef_double"));

    EXPECT(contains(text, "  PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 0.4107 LAYER Metal1 ;\n"
                          "    PORT\n      LAYER Metal1 ;\n"));
    EXPECT(contains(text, "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n"
                          "      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;\n    PORT\n"));
    EXPECT(contains(text, "  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n    PORT\n"));
    EXPECT(contains(text, "  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n    PORT\n"));
    EXPECT(contains(text, "        RECT 0.35 1.52 0.68 1.85 ;\n    END\n  END A\n"));
    EXPECT(contains(text, "        RECT 0 -0.22 1.92 0.22 ;\n"));
    EXPECT(contains(text, "  OBS\n    LAYER Metal1 ;\n"));
    EXPECT(contains(text, "END avd_lef_single\n"));

    std::size_t single = text.find("MACRO avd_lef_single");
    EXPECT(text.find("PIN Y", single) < text.find("PIN A", single));
    EXPECT(text.find("PIN A", single) < text.find("PIN VDD", single));
    EXPECT(text.find("PIN VDD", single) < text.find("PIN VSS", single));

    std::size_t pinZ = text.find("  PIN Z\n");
    EXPECT(pinZ != std::string::npos);
    std::size_t endZ = text.find("  END Z\n", pinZ);
    std::string portZ = text.substr(pinZ, endZ - pinZ);
    EXPECT(contains(portZ, "    ANTENNADIFFAREA 0.225 LAYER Metal1 ;\n    PORT\n"));

    // Z's own via and Metal2 stay in its port, in the kit's layer order, and OBS holds n2's Metal2 alone
    EXPECT(contains(portZ, "      LAYER Metal1 ;\n        RECT 0.105 1 0.375 1.4 ;\n      LAYER Via1 ;\n"
                           "        RECT 0.145 1.01 0.335 1.2 ;\n      LAYER Metal2 ;\n        RECT 0.105 1 0.855 1.21 ;\n    END\n"));
    std::size_t double_ = text.find("MACRO avd_lef_double");
    std::size_t obs = text.find("  OBS\n", double_);
    EXPECT(obs != std::string::npos);
    EXPECT(contains(text.substr(obs), "  OBS\n    LAYER Metal2 ;\n      RECT 0.105 5 0.855 5.21 ;\n  END\n"));
}

TEST_CASE("pin metal under its PIN and all other metal under OBS") {
    std::string path = scratchFile("both.lef");
    avdyn::writeLef({singleHeight(), doubleHeight()}, path, true, kit::rules());
    Sections sections = readRectangles(readText(path));
    EXPECT(sections.size() == 2);

    checkOwnership(singleHeight(), sections);
    checkOwnership(doubleHeight(), sections);
    EXPECT(sections.at("avd_lef_single").count("OBS") == 1);
    EXPECT(sections.at("avd_lef_double").at("OBS").count("Metal2") == 1);
    EXPECT(sections.at("avd_lef_double").at("OBS").count("Via1") == 0);
    EXPECT(sections.at("avd_lef_double").at("OBS").count("Metal1") == 0);
    EXPECT(sections.at("avd_lef_double").at("Z").size() == 3);
    EXPECT(sections.at("avd_lef_double").at("Z").count("Metal1") == 1);
    EXPECT(sections.at("avd_lef_double").at("Z").count("Via1") == 1);
    EXPECT(sections.at("avd_lef_double").at("Z").count("Metal2") == 1);
}

TEST_CASE("a pin on Metal2 is refused, whether listed first or last") {
    for (bool first : {true, false}) {
        CellLayout cell = doubleHeight();
        Pin upper = pin("n2", PinDirection::InOut, PinUse::Signal, Layer::Metal2);
        if (first) cell.pins.insert(cell.pins.begin(), upper);
        else cell.pins.push_back(upper);
        EXPECT_ERROR(avdyn::writeLef({cell}, scratchFile("bad.lef"), true, kit::rules()),
                     "avd_lef_double: pin n2 is on Metal2, but LEF pins are written on Metal1 only");
    }
}

TEST_CASE("output is repeatable and independent of shape order") {
    CellLayout cell = singleHeight();
    avdyn::writeLef({cell}, scratchFile("first.lef"), true, kit::rules());
    std::reverse(cell.shapes.begin(), cell.shapes.end());
    avdyn::writeLef({cell}, scratchFile("reversed.lef"), true, kit::rules());
    EXPECT(readText(scratchFile("first.lef")) == readText(scratchFile("reversed.lef")));
}

TEST_CASE("unwritable path fails naming it") {
    std::string path = scratchFile("no_such_folder/cells.lef");
    EXPECT_ERROR(avdyn::writeLef({singleHeight()}, path, true, kit::rules()), path);
}

TEST_CASE("inconsistent cells fail naming the cell") {
    CellLayout noMetal = singleHeight();
    noMetal.pins.push_back(pin("B", PinDirection::Input, PinUse::Signal));
    EXPECT_ERROR(avdyn::writeLef({noMetal}, scratchFile("bad.lef"), true, kit::rules()), "avd_lef_single: pin B has no Metal1 shape");

    // Metal2 alone does not make a pin
    CellLayout upperOnly = singleHeight();
    upperOnly.shapes.push_back(shape(Layer::Metal2, 1200, 2000, 1600, 2200, "B"));
    upperOnly.pins.push_back(pin("B", PinDirection::Input, PinUse::Signal));
    EXPECT_ERROR(avdyn::writeLef({upperOnly}, scratchFile("bad.lef"), true, kit::rules()), "avd_lef_single: pin B has no Metal1 shape");

    CellLayout twice = singleHeight();
    twice.pins.push_back(pin("A", PinDirection::Input, PinUse::Signal));
    EXPECT_ERROR(avdyn::writeLef({twice}, scratchFile("bad.lef"), true, kit::rules()), "pin A is listed twice");

    CellLayout noSite = singleHeight();
    noSite.site.clear();
    EXPECT_ERROR(avdyn::writeLef({noSite}, scratchFile("bad.lef"), true, kit::rules()), "avd_lef_single has no site");

    CellLayout shortDouble = doubleHeight();
    shortDouble.height = 7555;
    EXPECT_ERROR(avdyn::writeLef({shortDouble}, scratchFile("bad.lef"), true, kit::rules(), kDoubleSite), "does not fit its site AvdynDoubleSite");
    shortDouble.height = 7565;
    EXPECT_ERROR(avdyn::writeLef({shortDouble}, scratchFile("bad.lef"), true, kit::rules(), kDoubleSite), "does not fit its site AvdynDoubleSite");
    CellLayout narrowDouble = doubleHeight();
    narrowDouble.width = 955;
    EXPECT_ERROR(avdyn::writeLef({narrowDouble}, scratchFile("bad.lef"), true, kit::rules(), kDoubleSite), "does not fit its site");
    EXPECT_ERROR(avdyn::writeLef({singleHeight()}, scratchFile("bad.lef"), true, kit::rules(), {{"AvdynDoubleSite", 0, 7560}}), "positive size");
}

TEST_CASE("areas have up to six decimals and no trailing zeros") {
    EXPECT(avdyn::formatSquareMicrons(241800) == "0.2418");
    EXPECT(avdyn::formatSquareMicrons(96200) == "0.0962");
    EXPECT(avdyn::formatSquareMicrons(25) == "0.000025");
    EXPECT(avdyn::formatSquareMicrons(2015400) == "2.0154");
    EXPECT(avdyn::formatSquareMicrons(3000000) == "3");
    EXPECT(avdyn::formatSquareMicrons(0) == "0");
    EXPECT_ERROR(avdyn::formatSquareMicrons(-25), "cannot be negative");
}

// Expand and route one committed cell as the layout command does
CellLayout builtCell(const std::string& path) { return lef_text::build(path).layout; }

// Text of one PIN section of one macro
std::string pinText(const std::string& text, const std::string& macro, const std::string& name) {
    std::size_t start = text.find("MACRO " + macro + "\n");
    if (start == std::string::npos) check::fail("no macro " + macro);
    std::size_t pin = text.find("  PIN " + name + "\n", start);
    std::size_t end = text.find("  END " + name + "\n", pin);
    if (pin == std::string::npos || end == std::string::npos) check::fail(macro + " has no pin " + name);
    return text.substr(pin, end - pin);
}

TEST_CASE("avd_nor2a_1 antenna figures match the hand calculation") {
    std::string path = scratchFile("nor2a.lef");
    avdyn::writeLef({builtCell("cells/avd_nor2a_1.stick")}, path, true, kit::rules());
    std::string text = readText(path);

    // A drives two gates of L 0.13: 0.13 x (0.15 pMOS + 0.74 nMOS) = 0.0195 + 0.0962 = 0.1157
    EXPECT(contains(pinText(text, "avd_nor2a_1", "A"), "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.1157 LAYER Metal1 ;\n"));
    // CLK drives the pre-charge pMOS alone: 0.13 x 0.74 = 0.0962
    EXPECT(contains(pinText(text, "avd_nor2a_1", "CLK"), "      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;\n"));
    // Y, drawn diffusion between gate edges:
    //   ndiff between A and B, x 0.90 to 1.28 by 0.74 high: 0.38 x 0.74 = 0.2812
    //   pdiff between B and CLK, x 1.41 to 1.48 by 0.15 high and x 1.48 to 1.82 by 0.74 high:
    //     0.07 x 0.15 + 0.34 x 0.74 = 0.0105 + 0.2516 = 0.2621
    //   sum 0.2812 + 0.2621 = 0.5433
    EXPECT(contains(pinText(text, "avd_nor2a_1", "Y"), "    ANTENNADIFFAREA 0.5433 LAYER Metal1 ;\n"));
    EXPECT(!contains(pinText(text, "avd_nor2a_1", "Y"), "ANTENNAGATEAREA"));
    EXPECT(!contains(pinText(text, "avd_nor2a_1", "VDD"), "ANTENNA"));
}

TEST_CASE("each output of a cell judged by a testbench gets its own output PIN") {
    std::string path = scratchFile("bench_case.lef");
    avdyn::writeLef({builtCell("tests/cases/bench/avd_bench_case.stick")}, path, true, kit::rules());
    std::string text = readText(path);
    for (const char* name : {"Y", "Z"}) {
        const std::string pin = pinText(text, "avd_bench_case", name);
        EXPECT(contains(pin, "    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n"));
        EXPECT(contains(pin, "ANTENNADIFFAREA"));
    }
    EXPECT(contains(pinText(text, "avd_bench_case", "A"), "    DIRECTION INPUT ;\n"));
}

TEST_CASE("gate area sums every gate of the net and follows the drawn Activ") {
    CellLayout cell = singleHeight();
    cell.shapes.push_back(shape(Layer::Activ, 300, 2500, 1200, 2800, ""));
    cell.shapes.push_back(shape(Layer::GatPoly, 515, 1850, 645, 2900, "A"));
    std::map<std::string, avdyn::AntennaAreas> areas = avdyn::antennaAreas(cell);
    EXPECT(areas.at("A").gate == 130 * 740 + 130 * 300);
    EXPECT(areas.at("Y").gate == 0);

    // Widen the lower device by 0.1 um
    for (avdyn::Shape& s : cell.shapes)
        if (s.layer == Layer::Activ && s.box.y0 == 400) s.box.y1 += 100;
    EXPECT(avdyn::antennaAreas(cell).at("A").gate == 130 * 840 + 130 * 300);
    EXPECT(!avdyn::antennaAreas(cell).count("VDD"));
}

TEST_CASE("a pin with both figures gives the diffusion first, as the kit does") {
    CellLayout cell = singleHeight();
    cell.shapes.push_back(shape(Layer::Activ, 1300, 2500, 1800, 2800, ""));
    cell.shapes.push_back(shape(Layer::GatPoly, 1500, 2400, 1630, 2900, "Y"));
    cell.shapes.push_back(shape(Layer::Cont, 1320, 2570, 1480, 2730, "VDD"));
    std::string path = scratchFile("both_figures.lef");
    avdyn::writeLef({cell}, path, true, kit::rules());
    EXPECT(contains(pinText(readText(path), "avd_lef_single", "Y"),
                    "    ANTENNADIFFAREA 0.4107 LAYER Metal1 ;\n    ANTENNAMODEL OXIDE1 ;\n"
                    "      ANTENNAGATEAREA 0.039 LAYER Metal1 ;\n    PORT\n"));
}

TEST_CASE("an uncontacted node counts for no pin") {
    CellLayout cell = singleHeight();
    cell.shapes.push_back(shape(Layer::GatPoly, 800, 300, 930, 1240, "A"));
    std::map<std::string, avdyn::AntennaAreas> areas = avdyn::antennaAreas(cell);
    // The piece between the two A gates has no contact; Y keeps the piece right of x 0.93
    EXPECT(areas.at("Y").diffusion == (1200 - 930) * 740);
    EXPECT(areas.at("A").gate == 2 * 130 * 740);
}

TEST_CASE("pins without antenna area fail the writer") {
    // The gate belongs to another net, so A keeps only its pad
    CellLayout noGate = singleHeight();
    for (avdyn::Shape& s : noGate.shapes)
        if (s.layer == Layer::GatPoly && s.box.y0 == 300) s.net = "n1";
    EXPECT_ERROR(avdyn::writeLef({noGate}, scratchFile("bad.lef"), true, kit::rules()), "input pin A drives no gate");

    // Poly of A that ends short of the Activ, without the VSS contact that would then share Y's diffusion
    CellLayout shortPoly = singleHeight();
    for (avdyn::Shape& s : shortPoly.shapes)
        if (s.layer == Layer::GatPoly && s.box.y0 == 300) s.box.y1 = 400;
    shortPoly.shapes.erase(std::remove_if(shortPoly.shapes.begin(), shortPoly.shapes.end(),
                                          [](const avdyn::Shape& s) { return s.layer == Layer::Cont && s.net == "VSS"; }),
                           shortPoly.shapes.end());
    EXPECT_ERROR(avdyn::writeLef({shortPoly}, scratchFile("bad.lef"), true, kit::rules()), "input pin A drives no gate");

    CellLayout noDiffusion = singleHeight();
    noDiffusion.shapes.erase(std::remove_if(noDiffusion.shapes.begin(), noDiffusion.shapes.end(),
                                            [](const avdyn::Shape& s) { return s.layer == Layer::Cont && s.net == "Y"; }),
                             noDiffusion.shapes.end());
    EXPECT_ERROR(avdyn::writeLef({noDiffusion}, scratchFile("bad.lef"), true, kit::rules()), "output pin Y reaches no source or drain diffusion");

    CellLayout inout = singleHeight();
    inout.pins.push_back(pin("n1", PinDirection::InOut, PinUse::Signal));
    EXPECT_ERROR(avdyn::writeLef({inout}, scratchFile("bad.lef"), true, kit::rules()), "pin n1 reaches neither a gate nor a diffusion");
}

TEST_CASE("one diffusion piece with contacts of two nets fails") {
    CellLayout cell = singleHeight();
    cell.shapes.push_back(shape(Layer::Cont, 1000, 940, 1160, 1100, "n1"));
    EXPECT_ERROR(avdyn::writeLef({cell}, scratchFile("bad.lef"), true, kit::rules()), "one diffusion piece at 0.645 0.4 holds contacts of nets Y and n1");
}

TEST_CASE("a pin whose net also runs on Metal2 keeps its antenna figures") {
    CellLayout plain = singleHeight();
    CellLayout upper = singleHeight();
    upper.shapes.push_back(shape(Layer::Metal1, 350, 1520, 680, 1730, "A"));
    upper.shapes.push_back(shape(Layer::Via1, 420, 1530, 610, 1720, "A"));
    upper.shapes.push_back(shape(Layer::Metal2, 370, 1525, 1500, 1725, "A"));
    upper.shapes.push_back(shape(Layer::Via1, 1210, 1530, 1400, 1720, "A"));
    upper.shapes.push_back(shape(Layer::Metal1, 1160, 1520, 1450, 1730, "A"));
    const auto before = avdyn::antennaAreas(plain), after = avdyn::antennaAreas(upper);
    EXPECT(after.at("A").gate == before.at("A").gate);
    EXPECT(after.at("A").diffusion == before.at("A").diffusion);
    EXPECT(after.at("Y").diffusion == before.at("Y").diffusion);

    std::string path = scratchFile("upper.lef");
    avdyn::writeLef({upper}, path, true, kit::rules());
    const std::string text = readText(path);
    const std::string pinA = pinText(text, "avd_lef_single", "A");
    EXPECT(contains(pinA, "      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;\n"));
    EXPECT(contains(pinA, "      LAYER Via1 ;\n        RECT 0.42 1.53 0.61 1.72 ;\n        RECT 1.21 1.53 1.4 1.72 ;\n"));
    EXPECT(contains(pinA, "      LAYER Metal2 ;\n        RECT 0.37 1.525 1.5 1.725 ;\n"));
    checkOwnership(upper, readRectangles(text));
}

TEST_CASE("a cell without Metal2 is written as before ports took their own Via1 and Metal2") {
    // The file holds the writer's output for singleHeight() from before that change
    const std::string path = scratchFile("unchanged.lef");
    avdyn::writeLef({singleHeight()}, path, true, kit::rules());
    const std::string before = readText("tests/cases/lef/avd_lef_single.lef");
    std::cout << "lef: " << before.size() << " bytes recorded, " << readText(path).size() << " written" << std::endl;
    EXPECT(readText(path) == before);
}

// A Metal2 line of the net across the whole cell, 0.2 um high from y0
avdyn::Shape line2(Coord y0, const std::string& net) { return shape(Layer::Metal2, 0, y0, 1920, y0 + 200, net); }

// A's pad spans 0.35 to 0.68 by 1.52 to 1.85 um, so a via may stand at x 0.48 (a track) or 0.515 (the centre) and
// y 1.68 (a track) or 1.685 (the centre). Its Metal2 pad is 0.29 by 0.2 um along x, and a way out reaches 0.7 um
// north or south of the cut's centre.
TEST_CASE("a pin keeps a Via1 landing with another net's Metal2 at Mn_b and is refused one nanometre closer") {
    // The lowest via at y 1.68 has its pad's top at 1.78 and a way out south, so a line from 1.99 leaves exactly Mn_b
    const Coord mnb = kit::rules().nm("Mn_b");
    CellLayout clear = singleHeight();
    clear.shapes.push_back(line2(1780 + mnb, "n2"));
    avdyn::writeLef({clear}, scratchFile("clear.lef"), true, kit::rules());

    CellLayout covered = singleHeight();
    covered.shapes.push_back(line2(1780 + mnb - 1, "n2"));
    EXPECT_ERROR(avdyn::writeLef({covered}, scratchFile("bad.lef"), true, kit::rules()),
                 "cell avd_lef_single: pin A is covered by the Metal2 of net n2: no Via1 on its Metal1 has a Metal2 pad and a "
                 "way out north or south of three Metal2 widths that keep Mn_b (0.21 um) from other nets' Metal2, with V1_b "
                 "(0.22 um) from their vias");
}

TEST_CASE("a pin covered by two nets names both, whichever shape comes first") {
    // n2 above blocks every way out north and n3 below every way out south
    CellLayout cell = singleHeight();
    cell.shapes.push_back(line2(1990, "n2"));
    cell.shapes.push_back(line2(1175, "n3"));
    const std::string message = "pin A is covered by the Metal2 of net n2 and the Metal2 of net n3: no Via1";
    EXPECT_ERROR(avdyn::writeLef({cell}, scratchFile("bad.lef"), true, kit::rules()), message);
    std::reverse(cell.shapes.begin(), cell.shapes.end());
    EXPECT_ERROR(avdyn::writeLef({cell}, scratchFile("bad.lef"), true, kit::rules()), message);

    // Either line alone leaves a way out on the other side
    for (const char* net : {"n2", "n3"}) {
        CellLayout one = singleHeight();
        one.shapes.push_back(line2(std::string(net) == "n2" ? 1990 : 1175, net));
        avdyn::writeLef({one}, scratchFile("one.lef"), true, kit::rules());
    }
}

// A's pad between Metal2 lines north and south, so that only a via at y 1.685 keeps exactly Mn_b from both with
// its pad along x
CellLayout walledIn(Coord north = 1995) {
    CellLayout cell = singleHeight();
    cell.shapes.push_back(shape(Layer::Metal2, 0, north, 1920, north + 200, "north"));
    cell.shapes.push_back(shape(Layer::Metal2, 0, 1175, 1920, 1375, "south"));
    return cell;
}

TEST_CASE("a landing whose ways out north and south are both walled in is refused, and either way out passes") {
    CellLayout closed = walledIn();
    const std::string message = "pin A is covered by the Metal2 of net north and the Metal2 of net south: no Via1";
    EXPECT_ERROR(avdyn::writeLef({closed}, scratchFile("bad.lef"), true, kit::rules()), message);
    std::reverse(closed.shapes.begin(), closed.shapes.end());
    EXPECT_ERROR(avdyn::writeLef({closed}, scratchFile("bad.lef"), true, kit::rules()), message);

    // Drop one wall at a time; the way out on that side is then clear
    for (const char* side : {"north", "south"}) {
        CellLayout open = walledIn();
        open.shapes.erase(std::remove_if(open.shapes.begin(), open.shapes.end(),
                                         [&](const avdyn::Shape& s) { return s.net == side; }),
                          open.shapes.end());
        std::cout << "lef: way out to the " << side << std::endl;
        avdyn::writeLef({open}, scratchFile("open.lef"), true, kit::rules());
    }
}

TEST_CASE("a way out passes with a wall at Mn_b beyond its end and is refused one nanometre closer") {
    // The way out north from the via at y 1.685 ends at 2.385, three widths and the half-width extension
    const Coord end = 1685 + 3 * kit::rules().nm("Mn_a") + kit::rules().nm("Mn_a") / 2 + kit::rules().nm("Mn_b");
    std::cout << "lef: north wall at " << avdyn::formatMicrons(end) << " um" << std::endl;
    avdyn::writeLef({walledIn(end)}, scratchFile("open.lef"), true, kit::rules());
    EXPECT_ERROR(avdyn::writeLef({walledIn(end - 1)}, scratchFile("bad.lef"), true, kit::rules()), "pin A is covered by");
}

TEST_CASE("a cell without a track grid is refused, since no via place can be found") {
    CellLayout cell = singleHeight();
    cell.tracks = {};
    EXPECT_ERROR(avdyn::writeLef({cell}, scratchFile("bad.lef"), true, kit::rules()),
                 "cell avd_lef_single has no routing track grid, so no via can be placed on pin Y");
}

TEST_CASE("a pin whose every cut place lies within V1_b of another net's via is refused") {
    CellLayout cell = singleHeight();
    cell.shapes.push_back(shape(Layer::Via1, 420, 1590, 610, 1780, "n4"));
    EXPECT_ERROR(avdyn::writeLef({cell}, scratchFile("bad.lef"), true, kit::rules()), "pin A is covered by the Via1 of net n4: no Via1");

    // The pin's own via and Metal2 over the whole pad block nothing
    CellLayout own = singleHeight();
    own.shapes.push_back(shape(Layer::Via1, 420, 1590, 610, 1780, "A"));
    own.shapes.push_back(shape(Layer::Metal2, 350, 1520, 680, 1850, "A"));
    avdyn::writeLef({own}, scratchFile("own.lef"), true, kit::rules());
}

TEST_MAIN("lef")
