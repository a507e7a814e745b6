// Expander tests
#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <string>

#include "check.hpp"
#include "pending.hpp"
#include "kit.hpp"
#include "expand/expand.hpp"
#include "geom/error.hpp"
#include "geom/geometry.hpp"

using namespace avdyn;

namespace {

using kit::rules;
using kit::tmpl;
using kit::tracks;

// Declare the inputs that the strips use as gates, so that every pin reaches a device
Expansion run(const std::string& body) {
    std::string pins = "pin Y output\npin VDD power\npin VSS ground\n", function;
    for (const char* input : {"A", "B", "CLK"})
        if (body.find(std::string(" ") + input + "/") != std::string::npos) {
            pins += std::string("pin ") + input + " input\n";
            function += (function.empty() ? "" : "&") + std::string(input);
        }
    std::string text = "cell t\n" + pins + "function Y = \"!(" + function + ")\"\n" + body;
    return expand(parseStickText(text, "case.stick"), rules(), tmpl(), tracks());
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

TEST_CASE("gates in crossed order share the columns of the longest ordered pairing, in either order") {
    for (bool aFirst : {true, false}) {
        std::string first = aFirst ? "A" : "B", second = aFirst ? "B" : "A";
        auto e = run("pdiff VDD " + first + "/0.3 Y " + second + "/0.3 VDD\nndiff VSS " + second + "/0.3 Y " + first +
                     "/0.3 VSS\n");
        int shared = 0, alone = 0;
        for (const auto& g : e.gates) (g.inP && g.inN ? shared : alone) += 1;
        EXPECT(shared == 1 && alone == 2);
        for (const auto& g : e.gates)
            if (g.inP && g.inN) EXPECT(g.net == second);
    }
}

TEST_CASE("a net with more gates in one strip pairs the gate that keeps the order") {
    for (bool moreInP : {true, false}) {
        std::string many = "VDD CLK/0.3 Y A/0.3 VDD CLK/0.3 Y", few = "VSS A/0.3 Y CLK/0.3 VSS";
        auto e = run(moreInP ? "pdiff " + many + "\nndiff " + few + "\n" : "pdiff " + few + "\nndiff " + many + "\n");
        std::vector<GateColumn> clocks;
        for (const auto& g : e.gates)
            if (g.net == "CLK") clocks.push_back(g);
        std::sort(clocks.begin(), clocks.end(), [](const GateColumn& a, const GateColumn& b) { return a.x < b.x; });
        EXPECT(clocks.size() == 2);
        EXPECT(!(clocks[0].inP && clocks[0].inN) && clocks[0].inP == moreInP);
        EXPECT(clocks[1].inP && clocks[1].inN);
        EXPECT(gateX(e, "A") < clocks[1].x && gateX(e, "A") > clocks[0].x);
    }
}

TEST_CASE("a strip too wide for the cell fails") {
    EXPECT_ERROR(run("sites 5\npdiff VDD A/1.60 Y\nndiff VSS A/0.74 Y\n"), "case.stick:8: device A/1.6 is too wide for the pdiff strip");
    EXPECT_ERROR(run("sites 5\npdiff VDD A/0.30 Y\nndiff VSS A/1.30 Y\n"), "case.stick:9: device A/1.3 is too wide for the ndiff strip");
}

TEST_CASE("pads of avd_nor2a_1 land on the track crossings") {
    auto e = expand(parseStick("cells/avd_nor2a_1.stick"), rules(), tmpl(), tracks());
    EXPECT(e.padY == 1680);
    std::vector<Coord> pads;
    for (const auto& g : e.gates) pads.push_back(g.padX);
    std::sort(pads.begin(), pads.end());

    // Report a listed miss instead of failing, and fail once it passes while still listed
    bool onTracks = std::all_of(pads.begin(), pads.end(), [](Coord x) { return x % tracks().pitchX == 0; });
    bool listed = pending::keys("plan:expand:").count("avd_nor2a_1_pads_on_tracks") == 1;
    if (listed && onTracks) check::fail("the pads are on tracks now; remove plan:expand:avd_nor2a_1_pads_on_tracks");
    if (listed) {
        std::cout << "expand: listed miss plan:expand:avd_nor2a_1_pads_on_tracks, pads at " << pads[0] << " " << pads[1]
                  << " " << pads[2] << std::endl;
        return;
    }
    EXPECT(onTracks);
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

TEST_CASE("an uncontacted end node keeps its diffusion and pitch and loses its contacts") {
    auto contacted = run("sites 5\npdiff VDD A/0.74 Y\nndiff VSS_out A/0.74 Y\n");
    auto bare = run("sites 5\npdiff VDD A/0.74 Y\nndiff ~VSS A/0.74 Y\n");
    EXPECT(gateX(bare, "A") == gateX(contacted, "A"));
    EXPECT(boxes(bare.layout, Layer::Activ, "VSS").size() == boxes(contacted.layout, Layer::Activ, "VSS").size());
    EXPECT(boxes(contacted.layout, Layer::Cont, "VSS").size() == boxes(bare.layout, Layer::Cont, "VSS").size() + 1);
    EXPECT(boxes(contacted.layout, Layer::Metal1, "VSS").size() == boxes(bare.layout, Layer::Metal1, "VSS").size() + 1);
    EXPECT(boxes(bare.layout, Layer::Activ, "*").size() == boxes(contacted.layout, Layer::Activ, "*").size());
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
    EXPECT(lowest == e.nBottom + rules().nm("Cnt_c"));
    EXPECT(highestY == e.nBottom + 740 - rules().nm("Cnt_c"));
}

TEST_CASE("a device narrower than Act_a fails with its line") {
    EXPECT(run("sites 5\npdiff VDD A/0.15 Y\nndiff VSS A/0.15 Y\n").layout.width > 0);
    EXPECT_ERROR(run("sites 6\npdiff VDD A/0.145 Y\nndiff VSS A/0.74 Y\n"),
                 "case.stick:8: device A/0.145 is narrower than Act_a, the least Activ width (0.15 um)");
    EXPECT_ERROR(run("pdiff VDD A/0.74 Y\nndiff VSS A/0.10 Y\n"), "case.stick:8: device A/0.1 is narrower than Act_a");
}

// pdiff: from NW_c above the NWell edge (1.75 + 0.31) to pSD_i inside the implant edge (3.60 - 0.30).
// ndiff: from pSD_j above the tie implant (0.18 + 0.30) to NW_d below the NWell edge (1.75 - 0.31).
TEST_CASE("each strip takes devices up to its room and no wider") {
    auto e = run("pdiff VDD A/1.24 Y\nndiff VSS A/0.96 Y\n");
    EXPECT(e.pTop - e.pBottom == 1240);
    EXPECT(e.nTop - e.nBottom == 960);
    EXPECT_ERROR(run("pdiff VDD A/1.245 Y\nndiff VSS A/0.96 Y\n"),
                 "case.stick:7: device A/1.245 is too wide for the pdiff strip: at most 1.24 um fits");
    EXPECT_ERROR(run("pdiff VDD A/1.24 Y\nndiff VSS A/0.965 Y\n"),
                 "case.stick:8: device A/0.965 is too wide for the ndiff strip: at most 0.96 um fits");
}

TEST_CASE("the widest devices keep the implant and tie rules") {
    auto e = run("pdiff VDD A/1.24 Y\nndiff VSS A/0.96 Y\n");
    Interval nwell = tmpl().edge.at("NWell").front();
    Coord pImplantTop = 0, tieImplantTop = 0;
    for (const auto& interval : tmpl().edge.at("pSD")) {
        if (interval.lo > nwell.lo) pImplantTop = interval.hi;
        else tieImplantTop = interval.hi;
    }
    for (const auto& b : boxes(e.layout, Layer::Activ)) {
        if (b.width() >= e.layout.width) continue;
        if (b.y0 > nwell.lo) EXPECT(b.y1 <= pImplantTop - rules().nm("pSD_i"));
        else EXPECT(b.y0 >= tieImplantTop + rules().nm("pSD_j"));
    }
    for (const auto& b : boxes(e.layout, Layer::GatPoly)) {
        EXPECT(b.y1 <= tmpl().tieVdd.activ.lo - rules().nm("Gat_d"));
        EXPECT(b.y0 >= tmpl().tieVss.activ.hi + rules().nm("Gat_d"));
    }
}

TEST_CASE("every device of a strip is anchored at its outer edge") {
    auto e = run("pdiff VDD A/0.30 ~m B/0.30 Y_in CLK/0.74 VDD_out\nndiff VSS_out A/0.40 Y B/0.74 VSS_out\n");
    for (const auto& b : boxes(e.layout, Layer::Activ)) {
        if (b.width() >= e.layout.width) continue;
        if (b.y0 > e.padY) EXPECT(b.y1 == e.pTop);
        else EXPECT(b.y0 == e.nBottom);
    }
}

TEST_CASE("side-by-side gates of one net share one poly contact") {
    auto e = run("pdiff VDD A/0.50 Y A/0.50 VDD\nndiff VSS A/0.50 Y A/0.50 VSS\n");
    EXPECT(boxes(e.layout, Layer::Metal1, "A").size() == 1);
    EXPECT(boxes(e.layout, Layer::Cont, "A").size() == 1);
    Coord left = e.gates.front().x, right = e.gates.back().x;
    bool bar = false;
    for (const auto& b : boxes(e.layout, Layer::GatPoly, "A"))
        bar |= b.y0 < e.padY && b.y1 > e.padY && b.x0 <= left - 65 && b.x1 >= right + 65;
    EXPECT(bar);
}

TEST_CASE("gates of a series pair get their own contacts, split off the tracks if need be") {
    auto e = run("pdiff VDD A/0.30 ~m B/0.30 Y\nndiff VSS A/0.74 Y B/0.74 VSS\n");
    auto a = boxes(e.layout, Layer::Metal1, "A"), b = boxes(e.layout, Layer::Metal1, "B");
    EXPECT(a.size() == 1 && b.size() == 1);
    EXPECT(b.front().x0 - a.front().x1 >= rules().nm("M1_b"));
}

TEST_CASE("three gates on uncontacted nodes leave no room for the middle contact") {
    EXPECT_ERROR(run("pdiff VDD A/0.30 ~m B/0.30 ~n CLK/0.30 Y\nndiff VSS A/0.74 Y\n"),
                 "no room for the poly contact of gate B and the gate before it, A");
}

TEST_MAIN("expand")

namespace {

// A double-height source of two halves, each an inverter of its own
Expansion runDouble(const std::string& lower, const std::string& upper, const Template& templ = kit::doubleTmpl()) {
    std::string text = "cell d\nsite AvdynDoubleSite\npin Y output\npin A input\npin VDD power\npin VSS ground\n"
                       "function Y = \"A\"\n" + lower + upper;
    return expand(parseStickText(text, "double.stick"), rules(), templ, tracks());
}

const std::string kLower = "pdiff VDD A/0.74 m\nndiff VSS A/0.5 m\n";
const std::string kUpper = "upper pdiff VDD m/0.74 Y\nupper ndiff VSS m/0.5 Y\n";

}  // namespace

TEST_CASE("a double-height cell mirrors its upper half about the VDD rail") {
    auto e = runDouble(kLower, kUpper);
    EXPECT(e.layout.height == 7560 && e.layout.site == "AvdynDoubleSite");

    // Gate poly of m stands in the upper half, that of A in the lower, each as far from the middle
    Box lowerPoly = boxes(e.layout, Layer::GatPoly, "A").front(), upperPoly = boxes(e.layout, Layer::GatPoly, "m").front();
    for (const auto& b : boxes(e.layout, Layer::GatPoly, "A")) lowerPoly = b.y0 < lowerPoly.y0 ? b : lowerPoly;
    for (const auto& b : boxes(e.layout, Layer::GatPoly, "m")) upperPoly = b.y1 > upperPoly.y1 ? b : upperPoly;
    EXPECT(lowerPoly.y1 <= 3780 && upperPoly.y0 >= 3780);
    EXPECT(lowerPoly.y0 == 7560 - upperPoly.y1);

    // The upper ground is routed apart and named back afterwards; no tie is drawn
    EXPECT(!boxes(e.layout, Layer::Metal1, "VSS@upper").empty());
    for (const auto& b : boxes(e.layout, Layer::Metal1, "VSS@upper")) EXPECT(b.y0 > 3780);
    EXPECT(boxes(e.layout, Layer::Cont, "VSS").size() + boxes(e.layout, Layer::Cont, "VSS@upper").size() == 2);
    restoreNets(e);
    EXPECT(boxes(e.layout, Layer::Metal1, "VSS@upper").empty());
    EXPECT(boxes(e.layout, Layer::Metal1, "VSS").size() == 4);
    EXPECT(boxes(e.layout, Layer::NWell).size() == 1);
}

TEST_CASE("both halves take the width of the wider, in either order") {
    const std::string wideLower = "pdiff VDD A/0.74 m A/0.74 VDD A/0.74 m\nndiff VSS A/0.5 m A/0.5 VSS A/0.5 m\n";
    const std::string wideUpper = "upper pdiff VDD m/0.74 Y m/0.74 VDD m/0.74 Y\nupper ndiff VSS m/0.5 Y m/0.5 VSS m/0.5 Y\n";
    auto narrow = runDouble(kLower, kUpper);
    auto lowerWide = runDouble(wideLower, kUpper);
    auto upperWide = runDouble(kLower, wideUpper);
    EXPECT(narrow.layout.width < lowerWide.layout.width);
    EXPECT(lowerWide.layout.width == upperWide.layout.width);
    for (const auto* e : {&lowerWide, &upperWide})
        for (const auto& s : e->layout.shapes)
            if (s.layer == Layer::Activ) EXPECT(s.box.x0 >= 0 && s.box.x1 <= e->layout.width);
}

TEST_CASE("an upper half needs a double-height template mirrored about its VDD rail") {
    EXPECT_ERROR(runDouble(kLower, kUpper, tmpl()), "is no double-height template");
    Template shifted = kit::doubleTmpl();
    shifted.railsVss[1].lo += 10;
    shifted.railsVss[1].hi += 10;
    EXPECT_ERROR(runDouble(kLower, kUpper, shifted), "is not mirrored about the middle of its VDD rail at 3.78 um");
    Template noTie = kit::doubleTmpl();
    noTie.tiesVss.pop_back();
    EXPECT_ERROR(runDouble(kLower, kUpper, noTie), "is no double-height template");
    EXPECT_ERROR(expand(parseStickText("cell d\nsite AvdynDoubleSite\npin Y output\npin A input\npin VDD power\n"
                                       "pin VSS ground\nfunction Y = \"!A\"\npdiff VDD A/0.3 Y\nndiff VSS A/0.3 Y\n",
                                       "double.stick"),
                        rules(), kit::doubleTmpl(), tracks()),
                 "give the upper half with 'upper pdiff' and 'upper ndiff'");
}

TEST_CASE("a double-height source may fix its width, but not below what its devices need") {
    const std::string lower = "sites 6\n" + kLower;
    auto fixed = runDouble(lower, kUpper);
    EXPECT(fixed.layout.width == 6 * 480);
    auto natural = runDouble(kLower, kUpper);
    EXPECT(natural.layout.width < fixed.layout.width);
    const std::string wide = "sites 1\npdiff VDD A/0.74 m A/0.74 VDD A/0.74 m\nndiff VSS A/0.5 m A/0.5 VSS A/0.5 m\n";
    EXPECT_ERROR(runDouble(wide, kUpper), "double.stick:8: the devices need");
}

TEST_CASE("a pdiff gate tied to VDD is contacted under the VDD rail in a double-height cell") {
    // The NAND-like lower half has a VDD gate in both strips, the upper half one in pdiff alone
    auto e = runDouble("pdiff VDD A/0.74 m VDD/0.74 VDD\nndiff VSS A/0.5 ~s VDD/0.5 m\n",
                       "upper pdiff VDD m/0.74 Y VDD/0.74 VDD\nupper ndiff VSS m/0.5 Y\n");
    const Coord railY = 3780;
    int railContacts = 0;
    for (const auto& b : boxes(e.layout, Layer::Cont, "VDD"))
        if (b.y0 < railY && b.y1 > railY) ++railContacts;
    EXPECT(railContacts == 2);
    EXPECT(e.railPads.size() == 2);
    for (const auto& pad : e.pads) EXPECT(pad.net != "VDD");

    // Gate ends keep Gat_b below and above the rail contacts
    const Coord gatB = rules().nm("Gat_b");
    for (const auto& s : e.layout.shapes) {
        if (s.layer != Layer::GatPoly || s.net == "VDD") continue;
        for (const auto& pad : e.railPads) EXPECT(boxDistance(s.box, pad.box) >= static_cast<double>(gatB));
    }

    // A single-height cell keeps the gate in the pad row, with ties under the rail
    auto single = run("sites 5\npdiff VDD A/0.74 Y VDD/0.74 VDD\nndiff VSS A/0.5 ~s VDD/0.5 Y\n");
    EXPECT(single.railPads.empty());
    bool padded = false;
    for (const auto& pad : single.pads) padded |= pad.net == "VDD";
    EXPECT(padded);
}

TEST_CASE("rail contacts of the two halves closer than Gat_b are joined, in either half's order") {
    // The second half's VDD gate stands one narrow gate further right, so the two contacts nearly meet
    auto upper = [](const std::string& strips) {
        std::string out;
        std::size_t from = 0, at;
        while ((at = strips.find("diff", from)) != std::string::npos) {
            out += strips.substr(from, at - 1 - from) + "upper " + strips.substr(at - 1, 5);
            from = at + 4;
        }
        return out + strips.substr(from);
    };
    const std::string near = "pdiff VDD A/0.74 m VDD/0.74 VDD\nndiff VSS A/0.5 m\n";
    const std::string shifted = "pdiff VDD m/0.74 Y Y/0.15 ~k VDD/0.15 VDD\nndiff VSS m/0.5 Y\n";
    const std::string nearAsUpper = "pdiff VDD m/0.74 Y VDD/0.74 VDD\nndiff VSS m/0.5 Y\n";
    const std::string shiftedAsLower = "pdiff VDD A/0.74 m m/0.15 ~k VDD/0.15 VDD\nndiff VSS A/0.5 m\n";
    for (const auto& [low, high] : {std::pair{near, upper(shifted)}, std::pair{shiftedAsLower, upper(nearAsUpper)}}) {
        Expansion e = runDouble(low, high);
        EXPECT(e.railPads.size() == 2);
        const double gap = boxDistance(e.railPads[0].box, e.railPads[1].box);
        std::cout << "expand: rail contacts " << gap << " nm apart" << std::endl;
        bool joined = gap == 0;
        for (const auto& s : e.layout.shapes)
            if (s.layer == Layer::GatPoly && s.net == "VDD" && s.box.x0 <= std::min(e.railPads[0].box.x1, e.railPads[1].box.x1) &&
                s.box.x1 >= std::max(e.railPads[0].box.x0, e.railPads[1].box.x0))
                joined = true;
        EXPECT(gap > 0 && gap < static_cast<double>(rules().nm("Gat_b")));
        EXPECT(joined);
        checkGatePoly(e.layout, rules());
    }
}

TEST_CASE("signal node straps note their inner end for a via, and supply straps do not") {
    auto e = runDouble(kLower, kUpper);
    int lowerEnds = 0, upperEnds = 0;
    for (const auto& spot : e.viaSpots) {
        EXPECT(spot.net == "m" || spot.net == "Y");
        (spot.box.y0 < 3780 ? lowerEnds : upperEnds) += 1;
    }
    EXPECT(lowerEnds == 2 && upperEnds == 2);

    // Each spot is the end of its strap that faces the pad row of its half
    for (const auto& spot : e.viaSpots) {
        bool onStrap = false;
        EXPECT(spot.box.y0 == spot.box.y1);
        for (const auto& strap : boxes(e.layout, Layer::Metal1, spot.net)) {
            if (strap.x0 != spot.box.x0 || strap.x1 != spot.box.x1 || spot.box.y0 < strap.y0 || spot.box.y0 > strap.y1) continue;
            onStrap = true;
            const bool lowerHalf = strap.y1 < 3780, pdiff = (strap.y0 > 1680 && lowerHalf) || (!lowerHalf && strap.y1 < 5880);
            EXPECT(pdiff == lowerHalf ? spot.box.y0 == strap.y0 : spot.box.y0 == strap.y1);
        }
        EXPECT(onStrap);
    }
}

TEST_CASE("a device too wide for a half of a double-height cell names its strip and the rail") {
    const std::string fits = "pdiff VDD A/1.21 m\nndiff VSS A/0.96 m\n";
    auto e = runDouble(fits, "upper pdiff VDD m/1.21 Y\nupper ndiff VSS m/0.96 Y\n");
    EXPECT(e.pTop - e.pBottom == 1210);
    EXPECT(e.nTop - e.nBottom == 960);

    // Check each strip of each half just past its room
    EXPECT_ERROR(runDouble(fits, "upper pdiff VDD m/1.215 Y\nupper ndiff VSS m/0.96 Y\n"),
                 "double.stick:10: device m/1.215 is too wide for the upper pdiff strip: at most 1.21 um fits between "
                 "the poly contact row and the VDD rail");
    EXPECT_ERROR(runDouble(fits, "upper pdiff VDD m/1.21 Y\nupper ndiff VSS m/0.965 Y\n"),
                 "double.stick:11: device m/0.965 is too wide for the upper ndiff strip: at most 0.96 um fits between "
                 "the poly contact row and the VSS rail");
    EXPECT_ERROR(runDouble("pdiff VDD A/1.215 m\nndiff VSS A/0.96 m\n", kUpper),
                 "double.stick:8: device A/1.215 is too wide for the pdiff strip: at most 1.21 um fits between "
                 "the poly contact row and the VDD rail");
    EXPECT_ERROR(runDouble("pdiff VDD A/1.21 m\nndiff VSS A/0.965 m\n", kUpper),
                 "double.stick:9: device A/0.965 is too wide for the ndiff strip: at most 0.96 um fits between "
                 "the poly contact row and the VSS rail");

    // Check that a single-height cell still names its ties
    EXPECT_ERROR(run("pdiff VDD A/1.245 Y\nndiff VSS A/0.96 Y\n"),
                 "case.stick:7: device A/1.245 is too wide for the pdiff strip: at most 1.24 um fits between "
                 "the poly contact row and the VDD tie");
    EXPECT_ERROR(run("pdiff VDD A/1.24 Y\nndiff VSS A/0.965 Y\n"),
                 "case.stick:8: device A/0.965 is too wide for the ndiff strip: at most 0.96 um fits between "
                 "the poly contact row and the VSS tie");
}

TEST_CASE("a double-height source without its upper half is refused for the missing half") {
    const std::string source = "cell d\nsite SITE\npin OUT output\npin A input\npin VDD power\npin VSS ground\n"
                               "function OUT = \"A\"\npdiff VDD A/0.3 m\nndiff VSS A/0.3 m\n";
    auto withSite = [&](const std::string& site) {
        std::string text = source;
        text.replace(text.find("SITE"), 4, site);
        return parseStickText(text, "double.stick");
    };

    // Refuse the double-height source for its half, though OUT would reach no device either
    const Template& doubleTmpl = kit::doubleTmpl();
    EXPECT_ERROR(expand(withSite("AvdynDoubleSite"), rules(), doubleTmpl, tracks()),
                 "double.stick: the template of site AvdynDoubleSite has 2 VSS and 1 VDD rails, and one pair of diffusion "
                 "strips is drawn between one of each only; give the upper half with 'upper pdiff' and 'upper ndiff'");

    // Refuse the same strips on a single-height site for the pin
    EXPECT_ERROR(expand(withSite("CoreSite"), rules(), tmpl(), tracks()),
                 "double.stick:3: pin OUT reaches no device: it is no diffusion node");
}
