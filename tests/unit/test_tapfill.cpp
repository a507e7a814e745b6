// Tap and fill cell tests
#include <algorithm>
#include <iostream>
#include <string>
#include <vector>

#include "check.hpp"
#include "kit.hpp"
#include "scratch.hpp"
#include "expand/expand.hpp"
#include "geom/error.hpp"
#include "lef/lef.hpp"
#include "route/route.hpp"
#include "stick/stick.hpp"

using namespace avdyn;

namespace {

std::string scratchFile(const std::string& name) {
    static const scratch::Folder folder("avdyn_test_tapfill_");
    return scratch::file(folder, name);
}

// Expand a committed source and finish its pins as the tool does
CellLayout draw(const std::string& cell) {
    StickCell source = parseStick("cells/" + cell + ".stick");
    const Template& tmpl = kit::doubleTmpl();
    Expansion expansion = expand(source, kit::rules(), tmpl, TrackGrid{tmpl.trackPitchX, tmpl.trackPitchY});
    finishPins(expansion.layout, {});
    return expansion.layout;
}

std::vector<Shape> on(const CellLayout& layout, Layer layer) {
    std::vector<Shape> found;
    for (const Shape& shape : layout.shapes)
        if (shape.layer == layer) found.push_back(shape);
    std::sort(found.begin(), found.end(), [](const Shape& a, const Shape& b) { return a.box.y0 < b.box.y0; });
    return found;
}

const Pin& pin(const CellLayout& layout, const std::string& name) {
    auto found = std::find_if(layout.pins.begin(), layout.pins.end(), [&](const Pin& candidate) { return candidate.name == name; });
    if (found == layout.pins.end()) check::fail("no pin " + name);
    return *found;
}

// Every NWell and pSD band of the template, across the cell and past its sides by the overhang
void expectBands(const CellLayout& layout, Layer layer, const std::string& name) {
    const Template& tmpl = kit::doubleTmpl();
    const std::vector<Interval>& bands = tmpl.edge.at(name);
    const Coord overhang = tmpl.overhang.at(name);
    std::vector<Shape> drawn = on(layout, layer);
    EXPECT(drawn.size() == bands.size());
    for (std::size_t i = 0; i < std::min(drawn.size(), bands.size()); ++i) {
        EXPECT(drawn[i].box.y0 == bands[i].lo && drawn[i].box.y1 == bands[i].hi);
        EXPECT(drawn[i].box.x0 == -overhang && drawn[i].box.x1 == layout.width + overhang);
    }
}

// Two VSS rails at the bottom and top edges and the VDD rail in the middle, each a pin shape with a label
void expectRails(const CellLayout& layout) {
    const Template& tmpl = kit::doubleTmpl();
    std::vector<Shape> metal = on(layout, Layer::Metal1);
    EXPECT(metal.size() == 3);
    const std::vector<std::pair<std::string, Interval>> rails{
        {"VSS", tmpl.railsVss[0]}, {"VDD", tmpl.railsVdd[0]}, {"VSS", tmpl.railsVss[1]}};
    for (std::size_t i = 0; i < std::min(metal.size(), rails.size()); ++i) {
        EXPECT(metal[i].net == rails[i].first);
        EXPECT(metal[i].box.x0 == 0 && metal[i].box.x1 == layout.width);
        EXPECT(metal[i].box.y0 == rails[i].second.lo && metal[i].box.y1 == rails[i].second.hi);
    }
    EXPECT(tmpl.railsVdd[0].lo + tmpl.railsVdd[0].hi == layout.height);

    const Pin& vss = pin(layout, "VSS");
    const Pin& vdd = pin(layout, "VDD");
    EXPECT(vss.use == PinUse::Ground && vdd.use == PinUse::Power);
    EXPECT(vss.shapes.size() == 2 && vdd.shapes.size() == 1);
    EXPECT(vss.labelY == 0 && vdd.labelY == 3780 && vdd.moreLabels.empty());
    EXPECT(vss.moreLabels.size() == 1 && vss.moreLabels[0].second == 7560);
    EXPECT(layout.pins.size() == 2 && layout.pins[0].name == "VDD" && layout.pins[1].name == "VSS");
}

}  // namespace

TEST_CASE("the tap ties the substrate under both VSS rails and the NWell under VDD") {
    CellLayout tap = draw("avd_tapdh_1");
    EXPECT(tap.site == "AvdynDoubleSite" && tap.macroClass == "CORE WELLTAP");
    EXPECT(tap.width == 480 && tap.height == 7560);
    expectRails(tap);

    const Template& tmpl = kit::doubleTmpl();
    const std::vector<std::pair<std::string, Tie>> ties{{"VSS", tmpl.tiesVss[0]}, {"VDD", tmpl.tiesVdd[0]}, {"VSS", tmpl.tiesVss[1]}};
    std::vector<Shape> activ = on(tap, Layer::Activ), contacts = on(tap, Layer::Cont);
    EXPECT(activ.size() == 3 && contacts.size() == 3);
    for (std::size_t i = 0; i < std::min({activ.size(), contacts.size(), ties.size()}); ++i) {
        const Tie& tie = ties[i].second;
        EXPECT(activ[i].net == ties[i].first && contacts[i].net == ties[i].first);
        EXPECT(activ[i].box.x0 == 0 && activ[i].box.x1 == tap.width);
        EXPECT(activ[i].box.y0 == tie.activ.lo && activ[i].box.y1 == tie.activ.hi);
        EXPECT(contacts[i].box.y0 == tie.cont.lo && contacts[i].box.y1 == tie.cont.hi);
        EXPECT(contacts[i].box.x0 + contacts[i].box.x1 == 2 * tie.contFirstX);
        EXPECT(contacts[i].box.width() == tie.contSize);
    }
    EXPECT(on(tap, Layer::GatPoly).empty());

    expectBands(tap, Layer::NWell, "NWell");
    expectBands(tap, Layer::pSD, "pSD");
}

TEST_CASE("fill cells hold rails, wells and implants and no tie") {
    for (int sites : {1, 2, 4}) {
        CellLayout fill = draw("avd_filldh_" + std::to_string(sites));
        EXPECT(fill.site == "AvdynDoubleSite" && fill.macroClass == "CORE SPACER");
        EXPECT(fill.width == sites * kit::doubleTmpl().siteWidth && fill.height == 7560);
        expectRails(fill);
        EXPECT(on(fill, Layer::Activ).empty());
        EXPECT(on(fill, Layer::Cont).empty());
        EXPECT(on(fill, Layer::GatPoly).empty());
        expectBands(fill, Layer::NWell, "NWell");
        expectBands(fill, Layer::pSD, "pSD");
        std::cout << sites << " " << std::flush;
    }
}

TEST_CASE("a wider tap puts a contact on every site") {
    StickCell source = parseStickText("cell wide_tap\nsite AvdynDoubleSite\nsites 3\nties\npin VDD power\npin VSS ground\n", "wide.stick");
    const Template& tmpl = kit::doubleTmpl();
    Expansion expansion = expand(source, kit::rules(), tmpl, TrackGrid{tmpl.trackPitchX, tmpl.trackPitchY});
    EXPECT(expansion.layout.width == 1440);
    EXPECT(on(expansion.layout, Layer::Cont).size() == 9);
    EXPECT(on(expansion.layout, Layer::Activ).size() == 3);
}

TEST_CASE("the LEF of a fill cell defines its site and gives VSS both rails") {
    CellLayout fill = draw("avd_filldh_2");
    const std::string path = scratchFile("avd_filldh_2.lef");
    writeLef({fill}, path, true, kit::rules(), {{"AvdynDoubleSite", 480, 7560}});
    const std::string text = scratch::read(path);
    EXPECT(text.find("SITE AvdynDoubleSite\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 7.56 ;") != std::string::npos);
    EXPECT(text.find("  CLASS CORE SPACER ;\n") != std::string::npos);
    EXPECT(text.find("  SIZE 0.96 BY 7.56 ;\n") != std::string::npos);

    const std::size_t vss = text.find("  PIN VSS\n"), end = text.find("  END VSS\n");
    EXPECT(vss != std::string::npos && end != std::string::npos);
    const std::string body = text.substr(vss, end - vss);
    EXPECT(body.find("RECT 0 -0.22 0.96 0.22 ;") != std::string::npos);
    EXPECT(body.find("RECT 0 7.34 0.96 7.78 ;") != std::string::npos);
    EXPECT(text.find("OBS") == std::string::npos);

    EXPECT_ERROR(writeLef({fill}, path, true, kit::rules(), {{"AvdynDoubleSite", 480, 3780}}), "does not fit its site");
}

TEST_CASE("the single-height template draws a strip-less cell in one row") {
    StickCell source = parseStickText("cell single_fill\nsites 2\npin VDD power\npin VSS ground\n", "single.stick");
    Expansion expansion = expand(source, kit::rules(), kit::tmpl(), kit::tracks());
    EXPECT(expansion.layout.site == "CoreSite" && expansion.layout.height == 3780);
    EXPECT(on(expansion.layout, Layer::Metal1).size() == 2);
    EXPECT(on(expansion.layout, Layer::Activ).empty());
}

TEST_CASE("a source is drawn only in the template of its own site") {
    StickCell source = parseStick("cells/avd_filldh_1.stick");
    EXPECT_ERROR(expand(source, kit::rules(), kit::tmpl(), kit::tracks()),
                 "cells/avd_filldh_1.stick:3: the source asks for site AvdynDoubleSite, but the template is of site CoreSite");
}

TEST_CASE("a source without strips is refused where it cannot be drawn") {
    EXPECT_ERROR(parseStickText("cell f\nsite AvdynDoubleSite\npin VDD power\npin VSS ground\n", "f.stick"),
                 "f.stick: a cell without diffusion strips needs a 'sites' statement");
    EXPECT_ERROR(parseStickText("cell f\nsites 1\npdiff VDD\npin VDD power\npin VSS ground\n", "f.stick"), "f.stick:3");
    EXPECT_ERROR(parseStickText("cell f\nsite\nsites 1\npin VDD power\npin VSS ground\n", "f.stick"), "f.stick:2: usage: site NAME");
    EXPECT_ERROR(parseStickText("cell f\nsites 1\nties all\npin VDD power\npin VSS ground\n", "f.stick"), "f.stick:3: usage: ties");
    EXPECT_ERROR(parseStickText("cell f\nsites 1\nties\nties\npin VDD power\npin VSS ground\n", "f.stick"), "'ties' given twice");
    EXPECT_ERROR(parseStickText("cell f\nsites 1\npin VDD power\n", "f.stick"), "needs a power and a ground pin");

    StickCell strips = parseStickText(
        "cell g\nsite AvdynDoubleSite\npin Y output\npin A input\npin VDD power\npin VSS ground\nfunction Y = \"!A\"\n"
        "pdiff VDD A/0.30 Y\nndiff VSS A/0.30 Y\n", "g.stick");
    const Template& tmpl = kit::doubleTmpl();
    EXPECT_ERROR(expand(strips, kit::rules(), tmpl, TrackGrid{tmpl.trackPitchX, tmpl.trackPitchY}),
                 "one pair of diffusion strips is drawn between one of each only");
}

TEST_MAIN("tap and fill")
