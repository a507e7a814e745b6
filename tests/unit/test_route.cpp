// Router tests
#include <algorithm>
#include <cstdlib>
#include <string>

#include "check.hpp"
#include "geom/error.hpp"
#include "route/route.hpp"

using namespace avdyn;

namespace {

const RuleTable& rules() {
    static RuleTable table = RuleTable::load(RuleTable::kitPath(std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "", "ihp-sg13g2"));
    return table;
}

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

}  // namespace

TEST_CASE("a wide rail asks for M1_e and a plain line for M1_b") {
    EXPECT(requiredSpacing({0, -220, 2400, 220}, rules()) == rules().nm("M1_e"));
    EXPECT(requiredSpacing({0, 0, 300, 2000}, rules()) == rules().nm("M1_b"));
    EXPECT(requiredSpacing({0, 0, 305, 2000}, rules()) == rules().nm("M1_e"));
    EXPECT(requiredSpacing({0, 0, 305, 1000}, rules()) == rules().nm("M1_b"));
    EXPECT(requiredSpacing({0, 0, 305, 1005}, rules()) == rules().nm("M1_e"));
    EXPECT(requiredSpacing({0, 0, 1005, 305}, rules()) == rules().nm("M1_e"));
    EXPECT(requiredSpacing({0, 0, 1000, 305}, rules()) == rules().nm("M1_b"));
}

TEST_CASE("box distance is Euclidean and symmetric") {
    Box a{0, 0, 100, 100};
    EXPECT_NEAR(boxDistance(a, {290, 0, 400, 100}), 190.0, 1e-9);
    EXPECT_NEAR(boxDistance({290, 0, 400, 100}, a), 190.0, 1e-9);
    EXPECT_NEAR(boxDistance(a, {0, 330, 100, 400}), 230.0, 1e-9);
    EXPECT_NEAR(boxDistance(a, {400, 500, 500, 600}), 500.0, 1e-9);
    EXPECT_NEAR(boxDistance({400, 500, 500, 600}, a), 500.0, 1e-9);
    EXPECT_NEAR(boxDistance(a, {100, 0, 200, 100}), 0.0, 1e-9);
    EXPECT_NEAR(boxDistance(a, {50, 50, 60, 60}), 0.0, 1e-9);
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
        const auto& shapes = e.layout.shapes;
        for (std::size_t i = 0; i < shapes.size(); ++i)
            for (std::size_t j = i + 1; j < shapes.size(); ++j) {
                if (shapes[i].layer != Layer::Metal1 || shapes[j].layer != Layer::Metal1) continue;
                if (shapes[i].net == shapes[j].net) continue;
                Coord need = std::max(requiredSpacing(shapes[i].box, rules()), requiredSpacing(shapes[j].box, rules()));
                if (boxDistance(shapes[i].box, shapes[j].box) < need)
                    check::fail(std::string(path) + ": " + shapes[i].net + " and " + shapes[j].net + " too close");
            }
    }
}

TEST_MAIN("route")
