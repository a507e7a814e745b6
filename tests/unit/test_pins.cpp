// Pin rectangle tests
#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <iostream>
#include <string>
#include <vector>

#include "check.hpp"
#include "kit.hpp"
#include "lef_text.hpp"
#include "scratch.hpp"
#include "geom/error.hpp"
#include "lef/cover.hpp"
#include "lef/lef.hpp"

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

using avdyn::Box;
using avdyn::CellLayout;
using avdyn::Coord;
using avdyn::Layer;
using avdyn::formatMicrons;

namespace {

using Region = gtl::polygon_90_set_data<Coord>;
using Rectangle = gtl::rectangle_data<Coord>;

std::string scratchFile(const std::string& name) {
    static const scratch::Folder folder("avdyn_test_pins_");
    return scratch::file(folder, name);
}

Coord metal1Width() { return kit::rules().nm("M1_a"); }

Region region(const std::vector<Box>& boxes) {
    Region result;
    for (const Box& box : boxes) result.insert(Rectangle(box.x0, box.y0, box.x1, box.y1));
    return result;
}

bool sameRegion(const Region& a, const Region& b) {
    Region missing = a - b, extra = b - a;
    return gtl::area(missing) == 0 && gtl::area(extra) == 0;
}

bool overlap(const Box& a, const Box& b) { return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1; }

std::string text(const Box& box) {
    return formatMicrons(box.x0) + " " + formatMicrons(box.y0) + " " + formatMicrons(box.x1) + " " + formatMicrons(box.y1);
}

std::string text(const std::vector<Box>& boxes) {
    std::string result;
    for (const Box& box : boxes) result += (result.empty() ? "" : ", ") + text(box);
    return result;
}

bool same(const std::vector<Box>& a, const std::vector<Box>& b) {
    return text(a) == text(b);
}

// Fail unless the rectangles cover exactly the metal and none is narrower than the minimum
void checkCover(const std::vector<Box>& metal, const std::vector<Box>& rectangles, Coord minimum, const std::string& what) {
    if (!sameRegion(region(metal), region(rectangles))) check::fail(what + ": rectangles " + text(rectangles) + " differ from the metal");
    for (const Box& box : rectangles)
        if (box.width() < minimum || box.height() < minimum)
            check::fail(what + ": rectangle " + text(box) + " is narrower than " + formatMicrons(minimum) + " um");
}

using lef_text::readRectangles;

// A cell whose input A drives one gate and whose metal is the boxes given
CellLayout singlePin(const std::vector<Box>& metal) {
    CellLayout cell;
    cell.name = "avd_pins_case";
    cell.site = "CoreSite";
    cell.width = 1920;
    cell.height = 3780;
    cell.tracks = {480, 420};
    cell.shapes = {{Layer::Activ, {200, 400, 1200, 1140}, ""}, {Layer::GatPoly, {515, 300, 645, 1240}, "A"}};
    for (const Box& box : metal) cell.shapes.push_back({Layer::Metal1, box, "A"});
    avdyn::Pin pin;
    pin.name = "A";
    cell.pins = {pin};
    return cell;
}

std::vector<Box> writtenPin(const CellLayout& cell, const std::string& file) {
    std::string path = scratchFile(file);
    avdyn::writeLef({cell}, path, true, kit::rules());
    return readRectangles(scratch::read(path))[cell.name]["A"]["Metal1"];
}

}  // namespace

TEST_CASE("an L-shaped pin takes two overlapping rectangles") {
    const std::vector<Box> metal{{300, 1500, 1000, 1660}, {300, 1500, 460, 2400}};
    const std::vector<Box> written = writtenPin(singlePin(metal), "l_shape.lef");
    std::cout << "pins: L shape gives " << text(written) << std::endl;
    EXPECT(written.size() == 2);
    checkCover(metal, written, metal1Width(), "L shape");
    EXPECT(overlap(written[0], written[1]));
}

TEST_CASE("a T shape takes two rectangles and a U shape three") {
    const std::vector<Box> tee{{0, 440, 900, 600}, {370, 0, 530, 600}};
    const std::vector<Box> teeCover = avdyn::coverRectangles(tee, metal1Width(), "T");
    std::cout << "pins: T shape gives " << text(teeCover) << std::endl;
    EXPECT(same(teeCover, {{0, 440, 900, 600}, {370, 0, 530, 600}}));
    checkCover(tee, teeCover, metal1Width(), "T shape");

    // Draw the U from pieces that cut it in other places than the cover will
    const std::vector<Box> cup{{0, 0, 300, 160}, {0, 100, 160, 700}, {250, 0, 700, 160}, {540, 120, 700, 700}};
    const std::vector<Box> cupCover = avdyn::coverRectangles(cup, metal1Width(), "U");
    std::cout << "pins: U shape gives " << text(cupCover) << std::endl;
    EXPECT(same(cupCover, {{0, 0, 160, 700}, {0, 0, 700, 160}, {540, 0, 700, 700}}));
    checkCover(cup, cupCover, metal1Width(), "U shape");
}

TEST_CASE("a step of two minimum wires overlaps instead of leaving a sliver") {
    // Boost.Polygon cuts this into a 0.16 x 0.1 piece between the wires
    const std::vector<Box> step{{0, 0, 160, 600}, {100, 500, 260, 1100}};
    const std::vector<Box> cover = avdyn::coverRectangles(step, metal1Width(), "step");
    std::cout << "pins: step gives " << text(cover) << std::endl;
    EXPECT(cover.size() == 2);
    checkCover(step, cover, metal1Width(), "step");
}

TEST_CASE("a comb of twelve teeth takes thirteen rectangles") {
    std::vector<Box> comb{{0, 0, 12 * 400, 160}};
    for (Coord tooth = 0; tooth < 12; ++tooth) comb.push_back({tooth * 400, 0, tooth * 400 + 200, 900 + 50 * tooth});
    const std::vector<Box> cover = avdyn::coverRectangles(comb, metal1Width(), "comb");
    std::cout << "pins: comb gives " << cover.size() << " rectangles" << std::endl;
    EXPECT(cover.size() == 13);
    checkCover(comb, cover, metal1Width(), "comb");
}

TEST_CASE("unequal drawings of one metal give one output in either order") {
    std::vector<Box> twoBoxes{{0, 0, 600, 160}, {0, 0, 160, 600}};
    std::vector<Box> fourBoxes{{0, 0, 160, 300}, {0, 300, 160, 600}, {100, 0, 600, 160}, {0, 0, 300, 160}};
    const std::vector<Box> reference = avdyn::coverRectangles(twoBoxes, metal1Width(), "L");
    for (std::vector<Box>* drawing : {&twoBoxes, &fourBoxes})
        for (int pass = 0; pass < 2; ++pass) {
            const std::vector<Box> cover = avdyn::coverRectangles(*drawing, metal1Width(), "L");
            std::cout << "pins: " << drawing->size() << " boxes, " << (pass ? "reversed" : "drawn order") << ": "
                      << text(cover) << std::endl;
            EXPECT(same(cover, reference));
            std::reverse(drawing->begin(), drawing->end());
        }

    CellLayout forward = singlePin(fourBoxes), backward = singlePin(twoBoxes);
    std::reverse(backward.shapes.begin(), backward.shapes.end());
    avdyn::writeLef({forward}, scratchFile("forward.lef"), true, kit::rules());
    avdyn::writeLef({backward}, scratchFile("backward.lef"), true, kit::rules());
    EXPECT(scratch::read(scratchFile("forward.lef")) == scratch::read(scratchFile("backward.lef")));
}

TEST_CASE("metal narrower than the minimum fails naming the cell, pin and place") {
    // A 0.3 um pad with a 0.1 um tab
    const std::vector<Box> tab{{300, 1500, 600, 1800}, {600, 1600, 900, 1700}};
    EXPECT_ERROR(avdyn::coverRectangles(tab, metal1Width(), "tab"),
                 "tab is narrower than the 0.16 um minimum width within 0.6 1.6 0.9 1.7");
    EXPECT_ERROR(avdyn::writeLef({singlePin(tab)}, scratchFile("tab.lef"), true, kit::rules()),
                 "cell avd_pins_case: pin A: Metal1 is narrower than the 0.16 um minimum width within 0.6 1.6 0.9 1.7");

    // A wire of 0.15 um throughout
    const std::vector<Box> thin{{300, 1500, 450, 2400}};
    EXPECT_ERROR(avdyn::writeLef({singlePin(thin)}, scratchFile("thin.lef"), true, kit::rules()),
                 "pin A: Metal1 is narrower than the 0.16 um minimum width within 0.3 1.5 0.45 2.4");

    // Obstruction metal is held to the same width
    CellLayout obstruction = singlePin({{300, 1500, 600, 1800}});
    obstruction.shapes.push_back({Layer::Metal1, {1400, 2000, 1500, 2600}, "n1"});
    EXPECT_ERROR(avdyn::writeLef({obstruction}, scratchFile("obs.lef"), true, kit::rules()),
                 "cell avd_pins_case: OBS: Metal1 is narrower than the 0.16 um minimum width within 1.4 2 1.5 2.6");
}

TEST_MAIN("pins")
