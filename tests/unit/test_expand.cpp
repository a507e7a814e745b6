// Expander tests
#include <algorithm>
#include <cstdlib>
#include <string>

#include "check.hpp"
#include "expand/expand.hpp"
#include "geom/error.hpp"

using namespace avdyn;

namespace {

const RuleTable& rules() {
    static RuleTable table = RuleTable::load(RuleTable::kitPath(std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "", "ihp-sg13g2"));
    return table;
}

const Template& tmpl() {
    static Template t = Template::load("tech/sg13g2_template.json");
    return t;
}

TrackGrid tracks() { return TrackGrid{tmpl().trackPitchX, tmpl().trackPitchY}; }

const std::string kPins = "pin Y output\npin A input\npin B input\npin CLK input\npin VDD power\npin VSS ground\n";

Expansion run(const std::string& body) {
    return expand(parseStickText("cell t\n" + kPins + body, "case.stick"), rules(), tmpl(), tracks());
}

std::vector<Box> boxes(const CellLayout& layout, Layer layer, const std::string& net = "*") {
    std::vector<Box> out;
    for (const auto& s : layout.shapes)
        if (s.layer == layer && (net == "*" || s.net == net)) out.push_back(s.box);
    return out;
}

Coord gateX(const Expansion& e, const std::string& net) {
    for (const auto& g : e.gates)
        if (g.net == net) return g.x;
    check::fail("no gate " + net);
    return 0;
}

}  // namespace

TEST_CASE("columns sit at the contacted gate pitch of the rules") {
    auto e = run("sites 5\npdiff VDD A/0.30 ~m B/0.30 Y_in CLK/0.74 VDD_out\nndiff VSS_out A/0.74 Y B/0.74 VSS_out\n");
    Coord pitch = rules().nm("Cnt_a") / 2 + rules().nm("Cnt_f") + rules().nm("Gat_a") / 2;
    EXPECT(pitch == 255);
    EXPECT(gateX(e, "B") - gateX(e, "A") == 2 * pitch);
    // Y_in sits between a 0.30 and a 0.74 device, so the narrow side needs Gat.d from the wider diffusion
    EXPECT(gateX(e, "CLK") - gateX(e, "B") == 285 + 255);
    EXPECT(e.layout.width == 5 * 480);
}

TEST_CASE("an uncontacted node keeps gates at the poly spacing") {
    auto e = run("sites 5\npdiff VDD A/0.30 ~m B/0.30 Y\nndiff Y A/0.74 VSS\n");
    EXPECT(gateX(e, "B") - gateX(e, "A") == rules().nm("Gat_a") + rules().nm("Gat_b"));
}

TEST_CASE("a width step costs the same in both orders") {
    auto left = run("sites 5\npdiff VDD A/0.30 Y CLK/0.74 VDD\nndiff VSS A/0.74 Y\n");
    auto right = run("sites 5\npdiff VDD CLK/0.74 Y A/0.30 VDD\nndiff VSS A/0.74 Y\n");
    EXPECT(gateX(left, "CLK") - gateX(left, "A") == 285 + 255);
    EXPECT(gateX(right, "A") - gateX(right, "CLK") == 255 + 285);
    // The contacted node between them takes the greater width
    for (const auto* e : {&left, &right}) {
        bool found = false;
        for (const auto& b : boxes(e->layout, Layer::Activ, "Y")) found |= b.height() == 740;
        EXPECT(found);
    }
}

TEST_CASE("unequal gates around an uncontacted node fail") {
    EXPECT_ERROR(run("sites 5\npdiff VDD A/0.30 ~m B/0.40 Y\nndiff Y A/0.74 VSS\n"), "must have equal widths");
}

TEST_CASE("a cell that needs more sites fails with the count") {
    const std::string strips = "pdiff VDD A/0.30 ~m B/0.30 Y_in CLK/0.74 VDD_out\nndiff VSS_out A/0.74 Y B/0.74 VSS_out\n";
    auto e = run(strips);
    EXPECT(e.layout.width == 5 * tmpl().siteWidth);
    EXPECT(run("sites 6\n" + strips).layout.width == 6 * tmpl().siteWidth);
    EXPECT(run("sites 5\n" + strips).layout.width == 5 * tmpl().siteWidth);
    EXPECT_ERROR(run("sites 4\n" + strips), "need 5 sites, the source allows 4");
    Coord left = e.layout.width;
    for (const auto& b : boxes(e.layout, Layer::Activ))
        if (b.width() < e.layout.width) left = std::min(left, b.x0);
    EXPECT(left >= rules().nm("Act_b") / 2);
    EXPECT(left >= rules().nm("pSD_c") - tmpl().overhang.at("pSD"));
}

TEST_CASE("gates of both strips on one column fail") {
    EXPECT_ERROR(run("sites 5\npdiff VDD A/0.30 Y\nndiff VSS B/0.74 VSS\n"), "fall closer than the poly spacing");
}

TEST_CASE("a missing track grid fails") {
    auto stick = parseStick("cells/avd_nor2a_1.stick");
    EXPECT_ERROR(expand(stick, rules(), tmpl(), TrackGrid{}), "routing track pitches are not set");
}

TEST_CASE("gates in crossed order between strips fail") {
    EXPECT_ERROR(run("sites 8\npdiff VDD A/0.3 Y B/0.3 VDD\nndiff VSS B/0.3 Y A/0.3 VSS\n"), "cannot be aligned");
}

TEST_CASE("a strip too wide for the cell fails") {
    EXPECT_ERROR(run("sites 5\npdiff VDD A/1.60 Y\nndiff VSS A/0.74 Y\n"), "pdiff strip is too wide");
    EXPECT_ERROR(run("sites 5\npdiff VDD A/0.30 Y\nndiff VSS A/1.30 Y\n"), "ndiff strip is too wide");
}

TEST_CASE("pads of avd_nor2a_1 land on the track crossings") {
    auto e = expand(parseStick("cells/avd_nor2a_1.stick"), rules(), tmpl(), tracks());
    EXPECT(e.padY == 1680);
    std::vector<Coord> pads;
    for (const auto& g : e.gates) pads.push_back(g.padX);
    std::sort(pads.begin(), pads.end());
    EXPECT(pads == (std::vector<Coord>{480, 960, 1440}));
}

TEST_CASE("strips keep to the well and the pad row") {
    auto e = expand(parseStick("cells/avd_nand2b_1.stick"), rules(), tmpl(), tracks());
    Coord well = tmpl().edge.at("NWell").front().lo;
    EXPECT(e.nTop <= well - rules().nm("NW_d"));
    EXPECT(e.pBottom >= well + rules().nm("NW_c"));
    Coord padLow = e.padY, padHigh = e.padY;
    for (const auto& b : boxes(e.layout, Layer::Metal1, "A")) { padLow = b.y0; padHigh = b.y1; }
    for (const auto& shape : e.layout.shapes) {
        if (shape.layer != Layer::Metal1 || shape.box.width() >= e.layout.width) continue;
        if (shape.net == "A" || shape.net == "B" || shape.net == "CLK") continue;
        bool below = shape.box.y1 + rules().nm("M1_b") <= padLow;
        bool above = shape.box.y0 - rules().nm("M1_b") >= padHigh;
        EXPECT(below || above);
    }
}

TEST_CASE("contact choices follow the node suffix") {
    auto e = run("sites 5\npdiff VDD A/0.74 Y\nndiff VSS_out A/0.74 Y_in\n");
    auto vss = boxes(e.layout, Layer::Cont, "VSS");
    auto y = boxes(e.layout, Layer::Cont, "Y");
    auto vdd = boxes(e.layout, Layer::Cont, "VDD");
    Coord tie = tmpl().tieVdd.cont.lo;
    long strapVdd = std::count_if(vdd.begin(), vdd.end(), [&](const Box& b) { return b.y0 < tie; });
    long strapVss = std::count_if(vss.begin(), vss.end(), [&](const Box& b) { return b.y0 > tmpl().tieVss.cont.hi; });
    EXPECT(strapVdd == 2);
    EXPECT(strapVss == 1);
    Coord lowest = e.layout.height, highestY = 0;
    for (const auto& b : vss) if (b.y0 > tmpl().tieVss.cont.hi) lowest = std::min(lowest, b.y0);
    for (const auto& b : y) if (b.y1 < e.padY) highestY = std::max(highestY, b.y1);
    EXPECT(lowest == e.nTop - 740 + rules().nm("Cnt_c"));
    EXPECT(highestY == e.nTop - rules().nm("Cnt_c"));
}

TEST_MAIN("expand")
