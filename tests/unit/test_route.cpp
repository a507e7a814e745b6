// Router tests
#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <string>

#include "check.hpp"
#include "kit.hpp"
#include "geom/error.hpp"
#include "geom/geometry.hpp"
#include "metal_checks.hpp"
#include "route/route.hpp"

using namespace avdyn;

namespace {

using kit::rules;

// The kit's routing pitches: Metal2 vertical every 0.48 um, Metal1 horizontal every 0.42 um
const TrackGrid kTracks{480, 420};

Expansion blank() {
    Expansion e;
    e.layout.name = "case";
    e.layout.width = 2400;
    e.layout.height = 3780;
    e.layout.shapes.push_back({Layer::Metal1, {0, -220, 2400, 220}, "VSS"});
    e.layout.shapes.push_back({Layer::Metal1, {0, 3560, 2400, 4000}, "VDD"});
    return e;
}

void add(Expansion& e, const std::string& net, Box b) { e.layout.shapes.push_back({Layer::Metal1, b, net}); }

bool within(const Box& inner, const Box& outer) {
    return inner.x0 >= outer.x0 && inner.x1 <= outer.x1 && inner.y0 >= outer.y0 && inner.y1 <= outer.y1;
}

// A wire of net X must pass under a line of net Z, gap above the VSS rail; Z is no wider than M1_e_w
Expansion corridor(Coord gap) {
    Expansion e = blank();
    Coord zLow = 220 + gap + 160 + 180;
    add(e, "Z", {1050, zLow, 1350, 3300});
    add(e, "X", {200, 440, 560, 700});
    add(e, "X", {1840, 440, 2200, 700});
    return e;
}

// Two boxes of net A 0.10 um apart, joined at their left ends
Expansion notched(bool lowFirst) {
    Expansion e = blank();
    Box low{600, 1200, 1000, 1400}, high{600, 1500, 1000, 1700};
    add(e, "A", lowFirst ? low : high);
    add(e, "A", lowFirst ? high : low);
    add(e, "A", {600, 1400, 700, 1500});
    return e;
}

}  // namespace

TEST_CASE("a wide rail asks for M1_e and a plain line for M1_b") {
    EXPECT(requiredSpacing({0, -220, 2400, 220}, Layer::Metal1, rules()) == rules().nm("M1_e"));
    EXPECT(requiredSpacing({0, 0, 300, 2000}, Layer::Metal1, rules()) == rules().nm("M1_b"));
    EXPECT(requiredSpacing({0, 0, 305, 2000}, Layer::Metal1, rules()) == rules().nm("M1_e"));
    EXPECT(requiredSpacing({0, 0, 305, 1000}, Layer::Metal1, rules()) == rules().nm("M1_b"));
    EXPECT(requiredSpacing({0, 0, 305, 1005}, Layer::Metal1, rules()) == rules().nm("M1_e"));
    EXPECT(requiredSpacing({0, 0, 1005, 305}, Layer::Metal1, rules()) == rules().nm("M1_e"));
    EXPECT(requiredSpacing({0, 0, 1000, 305}, Layer::Metal1, rules()) == rules().nm("M1_b"));
}

TEST_CASE("a strap 0.19 um from a rail is refused") {
    Expansion e = corridor(190);
    EXPECT_ERROR(route(e, rules(), kTracks), "net X cannot be routed");
}

TEST_CASE("a strap 0.23 um from a rail is routed and keeps M1_e") {
    Expansion e = corridor(230);
    std::size_t before = e.layout.shapes.size();
    route(e, rules(), kTracks);
    EXPECT(e.layout.shapes.size() > before);
    Box rail{0, -220, 2400, 220};
    Box block = e.layout.shapes[2].box;
    for (std::size_t i = before; i < e.layout.shapes.size(); ++i) {
        const Box& wire = e.layout.shapes[i].box;
        EXPECT(e.layout.shapes[i].net == "X");
        EXPECT(boxDistance(wire, rail) >= rules().nm("M1_e"));
        EXPECT(boxDistance(wire, block) >= rules().nm("M1_b"));
    }
}

TEST_CASE("a missing track grid fails instead of hanging") {
    Expansion e = blank();
    add(e, "A", {600, 1500, 900, 1800});
    e.accessNets.push_back("A");
    EXPECT_ERROR(route(e, rules(), TrackGrid{}), "routing track pitches are not set");
    EXPECT_ERROR(route(e, rules(), TrackGrid{480, 0}), "routing track pitches are not set");
    EXPECT_ERROR(route(e, rules(), TrackGrid{0, 420}), "routing track pitches are not set");
}

TEST_CASE("a walled-off net fails and names the net") {
    Expansion e = blank();
    add(e, "W", {1100, 400, 1300, 3400});
    add(e, "W", {1100, 220, 1300, 3560});
    add(e, "X", {200, 1500, 500, 1800});
    add(e, "X", {1900, 1500, 2200, 1800});
    EXPECT_ERROR(route(e, rules(), kTracks), "net X cannot be routed on Metal1 after 6 attempts");
}

TEST_CASE("shorter nets are routed first, in either order of the shapes") {
    for (bool longFirst : {true, false}) {
        Expansion e = blank();
        auto longNet = [&] { add(e, "L", {200, 2400, 500, 2700}); add(e, "L", {1900, 2400, 2200, 2700}); };
        auto shortNet = [&] { add(e, "S", {200, 1000, 500, 1300}); add(e, "S", {900, 1000, 1200, 1300}); };
        if (longFirst) { longNet(); shortNet(); } else { shortNet(); longNet(); }
        RouteResult result = route(e, rules(), kTracks);
        EXPECT(result.order.size() == 4);
        auto s = std::find(result.order.begin(), result.order.end(), "S");
        auto l = std::find(result.order.begin(), result.order.end(), "L");
        EXPECT(s < l);
    }
}

TEST_CASE("a signal pin off the tracks is brought onto a crossing") {
    Expansion e = blank();
    add(e, "A", {600, 1500, 900, 1800});
    e.accessNets.push_back("A");
    RouteResult result = route(e, rules(), kTracks);
    EXPECT(result.access.size() == 1);
    const Box& crossing = result.access.front().second;
    Coord cx = (crossing.x0 + crossing.x1) / 2, cy = (crossing.y0 + crossing.y1) / 2;
    EXPECT(cx % 480 == 0 && cy % 420 == 0);
    bool covered = false;
    for (const auto& s : e.layout.shapes)
        if (s.net == "A" && within(crossing, s.box)) covered = true;
    EXPECT(covered);
}

TEST_CASE("a pin already on a crossing gets no extra wire") {
    Expansion e = blank();
    add(e, "A", {810, 1530, 1110, 1830});
    e.accessNets.push_back("A");
    std::size_t before = e.layout.shapes.size();
    RouteResult result = route(e, rules(), kTracks);
    EXPECT(e.layout.shapes.size() == before);
    EXPECT(result.access.size() == 1);
}

TEST_CASE("the central cells route with every spacing kept") {
    Template tmpl = Template::load("tech/sg13g2_template.json");
    for (const char* path : {"cells/avd_nor2a_1.stick", "cells/avd_nand2b_1.stick"}) {
        Expansion e = expand(parseStick(path), rules(), tmpl, kTracks);
        route(e, rules(), kTracks);
        std::string error = metal::firstSpacingError(e.layout, rules());
        if (!error.empty()) check::fail(std::string(path) + ": " + error);
    }
}

TEST_CASE("a search past its expansion count names the net and the count") {
    Expansion e = corridor(230);
    RouteOptions options;
    options.expansions = 10;
    EXPECT_ERROR(route(e, rules(), kTracks, options), "net X cannot be routed on Metal1 after 6 attempts");
    EXPECT_ERROR(route(e, rules(), kTracks, options), "the search gave up after 10 expansions");
    options.expansions = 1000000;
    route(e, rules(), kTracks, options);
}

TEST_CASE("a blocked net names the places it could not join and the rules") {
    Expansion e = blank();
    add(e, "W", {1100, 220, 1300, 3560});
    add(e, "X", {200, 1500, 500, 1800});
    add(e, "X", {1900, 1500, 2200, 1800});
    EXPECT_ERROR(route(e, rules(), kTracks),
                 "no path joins its metal at (0.35, 1.65) to its metal at (2.05, 1.65) while keeping M1_b (0.18 um) and M1_e (0.22 um)");
}

TEST_CASE("a path around a far wall is found in a wider window") {
    Expansion e = blank();
    e.layout.width = 12000;
    e.layout.shapes[0].box.x1 = e.layout.shapes[1].box.x1 = 12000;
    add(e, "W", {5900, 440, 6100, 2800});
    add(e, "X", {5000, 1500, 5300, 1800});
    add(e, "X", {6700, 1500, 7000, 1800});
    route(e, rules(), kTracks);
    Coord highest = 0;
    for (const auto& s : e.layout.shapes)
        if (s.net == "X") highest = std::max(highest, s.box.y1);
    EXPECT(highest > 2800 + rules().nm("M1_b"));
    EXPECT(metal::firstSpacingError(e.layout, rules()).empty());
}

TEST_CASE("progress reports each net routed") {
    Expansion e = corridor(230);
    std::vector<std::string> lines;
    RouteOptions options;
    options.progress = [&](const std::string& line) { lines.push_back(line); };
    route(e, rules(), kTracks, options);
    EXPECT(!lines.empty());
    EXPECT(lines.back().find("routed (") != std::string::npos);
}

TEST_CASE("a notch between facing boxes of one net is filled, in either order") {
    for (bool lowFirst : {true, false}) {
        Expansion e = notched(lowFirst);
        route(e, rules(), kTracks);
        bool filled = false;
        for (const auto& s : e.layout.shapes)
            filled |= s.net == "A" && s.box.y0 == 1400 && s.box.y1 == 1500 && s.box.x0 == 600 && s.box.x1 == 1000;
        EXPECT(filled);
        std::string error = metal::firstSpacingError(e.layout, rules());
        if (!error.empty()) check::fail(error);
    }
}

TEST_CASE("boxes that face each other over less than a wire width get no sliver") {
    Expansion e = blank();
    add(e, "A", {600, 1200, 1000, 1400});
    add(e, "A", {900, 1500, 1300, 1700});
    add(e, "A", {600, 1400, 700, 1700});
    add(e, "A", {700, 1600, 900, 1700});
    route(e, rules(), kTracks);
    for (const auto& s : e.layout.shapes) EXPECT(!(s.net == "A" && s.box.y0 == 1400 && s.box.y1 == 1500 && s.box.x0 == 900));
}

TEST_CASE("a notch is left open where the filler would come too close to another net") {
    Expansion e = notched(true);
    add(e, "B", {1100, 1300, 1400, 1600});
    route(e, rules(), kTracks);
    for (const auto& s : e.layout.shapes) EXPECT(!(s.net == "A" && s.box.y0 == 1400 && s.box.x1 == 1000));
}

// A many-finger inverter: each strip holds the given number of gates
StickCell fingers(int count) {
    std::string p = "VDD", n = "VSS";
    for (int i = 0; i < count; ++i) {
        std::string node = i % 2 == 0 ? "Y" : "";
        p += " A/0.5 " + (node.empty() ? std::string("VDD") : node);
        n += " A/0.5 " + (node.empty() ? std::string("VSS") : node);
    }
    std::string text = "cell fingers\npin Y output\npin A input\npin VDD power\npin VSS ground\nfunction Y = \"!A\"\n"
                       "pdiff " + p + "\nndiff " + n + "\n";
    return parseStickText(text, "fingers.stick");
}

TEST_CASE("160 and 200 gates in one strip route within the expansion count") {
    Template tmpl = Template::load("tech/sg13g2_template.json");
    for (int count : {160, 200}) {
        Expansion e = expand(fingers(count), rules(), tmpl, kTracks);
        std::size_t pads = 0;
        for (const auto& s : e.layout.shapes) pads += s.layer == Layer::Metal1 && s.net == "A";
        EXPECT(pads == 1);
        std::cout << "route: " << count << " gates, " << e.layout.width / tmpl.siteWidth << " sites" << std::endl;
        route(e, rules(), kTracks);
        std::string error = metal::firstSpacingError(e.layout, rules());
        if (!error.empty()) check::fail(std::to_string(count) + " gates: " + error);
    }
}

TEST_MAIN("route")
