// Via1 and Metal2 routing tests
#include <algorithm>
#include <chrono>
#include <cmath>
#include <functional>
#include <iostream>
#include <numeric>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "kit.hpp"
#include "metal_checks.hpp"
#include "scratch.hpp"
#include "geom/error.hpp"
#include "geom/geometry.hpp"
#include "lef/lef.hpp"
#include "route/route.hpp"

using namespace avdyn;

namespace {

using kit::rules;

const TrackGrid kTracks{480, 420};

// A double-height cell with both VSS rails and the shared VDD rail
Expansion doubleBlank(Coord width) {
    Expansion e;
    e.layout.name = "case";
    e.layout.width = width;
    e.layout.height = 7560;
    e.layout.tracks = {480, 420};
    e.layout.shapes.push_back({Layer::Metal1, {0, -220, width, 220}, "VSS"});
    e.layout.shapes.push_back({Layer::Metal1, {0, 3560, width, 4000}, "VDD"});
    e.layout.shapes.push_back({Layer::Metal1, {0, 7340, width, 7780}, "VSS"});
    return e;
}

void add(Expansion& e, const std::string& net, Box b, Layer layer = Layer::Metal1) { e.layout.shapes.push_back({layer, b, net}); }

RouteOptions withMetal2() {
    RouteOptions options;
    options.metal2 = true;
    return options;
}

std::size_t count(const CellLayout& layout, Layer layer, const std::string& net = "") {
    std::size_t n = 0;
    for (const auto& s : layout.shapes) n += s.layer == layer && (net.empty() || s.net == net);
    return n;
}

// True when the net's Metal1, Via1 and Metal2 form one piece
bool connected(const CellLayout& layout, const std::string& net) {
    std::vector<Shape> shapes;
    for (const auto& s : layout.shapes)
        if (s.net == net && (s.layer == Layer::Metal1 || s.layer == Layer::Via1 || s.layer == Layer::Metal2)) shapes.push_back(s);
    std::vector<std::size_t> parent(shapes.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<std::size_t(std::size_t)> find = [&](std::size_t i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
    auto touch = [](const Box& a, const Box& b) { return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1; };
    auto overlap = [](const Box& a, const Box& b) { return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1; };
    for (std::size_t i = 0; i < shapes.size(); ++i)
        for (std::size_t j = i + 1; j < shapes.size(); ++j) {
            const Shape &a = shapes[i], &b = shapes[j];
            bool joined = a.layer == b.layer ? touch(a.box, b.box)
                                             : (a.layer == Layer::Via1 || b.layer == Layer::Via1) && overlap(a.box, b.box);
            if (joined) parent[find(i)] = find(j);
        }
    std::size_t roots = 0;
    for (std::size_t i = 0; i < shapes.size(); ++i) roots += find(i) == i;
    return roots == 1;
}

// Least distance from the net's Metal2 to any Metal2 of another net
double nearestMetal2(const CellLayout& layout, const std::string& net) {
    double nearest = 1e12;
    for (const auto& a : layout.shapes)
        for (const auto& b : layout.shapes)
            if (a.layer == Layer::Metal2 && b.layer == Layer::Metal2 && a.net == net && b.net != net)
                nearest = std::min(nearest, boxDistance(a.box, b.box));
    return nearest;
}

void expectClean(const CellLayout& layout) {
    const std::string error = metal::firstError(layout, rules());
    if (!error.empty()) check::fail(error);
}

double secondsSince(std::chrono::steady_clock::time_point start) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// X in both halves, with two Metal2 walls of other nets that leave it a corridor over the VDD rail of the
// given width, centred on the 0.96 um track
Expansion corridor(Coord wallWidth, Coord opening) {
    Expansion e = doubleBlank(1920);
    add(e, "X", {810, 1350, 1110, 1650});
    add(e, "X", {810, 5910, 1110, 6210});
    const Coord left = 960 - opening / 2, right = left + opening;
    add(e, "Q", {left - wallWidth, 2800, left, 4760}, Layer::Metal2);
    add(e, "R", {right, 2800, right + wallWidth, 4760}, Layer::Metal2);
    return e;
}

// A via at (1000, 2000) with a Metal1 landing along x and a Metal2 landing along y, each at its least enclosure
CellLayout landed() {
    CellLayout layout;
    layout.name = "landing";
    layout.width = 2400;
    layout.height = 7560;
    layout.shapes = {{Layer::Via1, {905, 1905, 1095, 2095}, "A"},
                     {Layer::Metal1, {855, 1895, 1145, 2300}, "A"},
                     {Layer::Metal2, {900, 1855, 1100, 2600}, "A"}};
    return layout;
}

// The kit's rule table with one rule changed, or left out if the value is empty
RuleTable tableWith(const std::string& rule, const std::string& value) {
    static const scratch::Folder folder("avdyn_test_metal2_");
    static int written = 0;
    const std::string kitText = scratch::read(rules().source());
    std::istringstream lines(kitText);
    std::string line, text;
    int found = 0;
    while (std::getline(lines, line)) {
        if (line.find("\"" + rule + "\"") == std::string::npos) {
            text += line + "\n";
            continue;
        }
        ++found;
        if (!value.empty()) text += "        \"" + rule + "\": " + value + (line.back() == ',' ? ",\n" : "\n");
    }
    if (found != 1) check::fail("rule " + rule + " is on " + std::to_string(found) + " lines of the kit's table");
    const std::string path = scratch::file(folder, "table" + std::to_string(++written) + ".json");
    scratch::write(path, text);
    return RuleTable::load(path);
}

std::string microns(double value) {
    std::ostringstream text;
    text.precision(12);
    text << value;
    return text.str();
}

// The message of the error that the call throws, or a failure if it throws none
std::string errorOf(const std::function<void()>& call) {
    try {
        call();
    } catch (const Error& e) {
        return e.what();
    }
    check::fail("no error");
    return "";
}

// X on both sides of a narrow full-width line of net B, which the vias of one short Metal2 strap cross
Expansion hop() {
    Expansion e = doubleBlank(1920);
    add(e, "B", {0, 1800, 1920, 1960});
    add(e, "X", {810, 1000, 1110, 1300});
    add(e, "X", {810, 2500, 1110, 2800});
    return e;
}

// Least area of the net's Metal2 pieces, or of its Metal1 pieces that hold a via, in square nanometres
Coord leastArea(const CellLayout& layout, const std::string& net, Layer layer) {
    using namespace boost::polygon::operators;
    const metal::Region cuts = metal::netRegion(layout, net, Layer::Via1);
    std::vector<metal::Piece> pieces;
    metal::netRegion(layout, net, layer).get(pieces);
    Coord least = 0;
    for (const auto& piece : pieces) {
        metal::Region region;
        region.insert(piece);
        metal::Region under = region & cuts;
        if (layer == Layer::Metal1 && boost::polygon::area(under) == 0) continue;
        const auto area = static_cast<Coord>(boost::polygon::area(region));
        if (least == 0 || area < least) least = area;
    }
    return least;
}

}  // namespace

TEST_CASE("the test helpers join through vias only, and pick the nearest and the least in either order") {
    for (bool swap : {false, true}) {
        CellLayout layout = landed();
        CellLayout near = layout;
        std::vector<Shape> others{{Layer::Metal2, {1400, 1855, 1600, 2600}, "B"}, {Layer::Metal2, {1350, 3000, 1550, 3800}, "C"}};
        if (swap) std::swap(others[0], others[1]);
        near.shapes.insert(near.shapes.end(), others.begin(), others.end());
        EXPECT_NEAR(nearestMetal2(near, "A"), 300.0, 1e-9);

        CellLayout split = layout;
        std::vector<Shape> extra{{Layer::Metal2, {3000, 1000, 3200, 1600}, "A"}, {Layer::Metal2, {3000, 3000, 3200, 5000}, "A"}};
        if (swap) std::swap(extra[0], extra[1]);
        split.shapes.insert(split.shapes.end(), extra.begin(), extra.end());
        EXPECT(leastArea(split, "A", Layer::Metal2) == 200 * 600);
    }

    CellLayout layout = landed();
    EXPECT(connected(layout, "A"));
    EXPECT(!connected(layout, "B"));
    CellLayout beside = layout;
    beside.shapes[0].box = {1145, 1905, 1335, 2095};
    EXPECT(!connected(beside, "A"));
}

TEST_CASE("only a template with more than one rail of a supply is routed on Metal2") {
    EXPECT(!kit::tmpl().multiRow());
    EXPECT(kit::doubleTmpl().multiRow());
    for (bool power : {true, false}) {
        Template two = kit::tmpl();
        (power ? two.railsVdd : two.railsVss).push_back({7340, 7780});
        EXPECT(two.multiRow());
    }
    Template none = kit::tmpl();
    none.railsVss.clear();
    none.railsVdd.clear();
    EXPECT(!none.multiRow());
}

TEST_CASE("each layer takes its own spacing rules") {
    EXPECT(requiredSpacing({0, 0, 390, 2000}, Layer::Metal2, rules()) == rules().nm("Mn_b"));
    EXPECT(requiredSpacing({0, 0, 395, 2000}, Layer::Metal2, rules()) == rules().nm("Mn_e"));
    EXPECT(requiredSpacing({0, 0, 395, 1000}, Layer::Metal2, rules()) == rules().nm("Mn_b"));
    EXPECT(requiredSpacing({0, 0, 395, 1005}, Layer::Metal2, rules()) == rules().nm("Mn_e"));
    EXPECT(requiredSpacing({0, 0, 1005, 395}, Layer::Metal2, rules()) == rules().nm("Mn_e"));
    EXPECT(requiredSpacing({0, 0, 1000, 395}, Layer::Metal2, rules()) == rules().nm("Mn_b"));

    // A 0.35 um line is wide on Metal1 and plain on Metal2
    EXPECT(requiredSpacing({0, 0, 350, 2000}, Layer::Metal1, rules()) == rules().nm("M1_e"));
    EXPECT(requiredSpacing({0, 0, 350, 2000}, Layer::Metal2, rules()) == rules().nm("Mn_b"));
    EXPECT(requiredSpacing({0, 0, 190, 190}, Layer::Via1, rules()) == rules().nm("V1_b"));
    EXPECT_ERROR(requiredSpacing({0, 0, 190, 190}, Layer::GatPoly, rules()), "no spacing rule is known for GatPoly");
}

TEST_CASE("a net split by the VDD rail is joined with Via1 and Metal2") {
    Expansion e = doubleBlank(1920);
    add(e, "X", {600, 1500, 900, 1800});
    add(e, "X", {1000, 5800, 1300, 6100});
    const auto start = std::chrono::steady_clock::now();
    route(e, rules(), kTracks, withMetal2());
    std::cout << "metal2: rail crossing routed in " << secondsSince(start) << " s" << std::endl;
    EXPECT(count(e.layout, Layer::Via1, "X") == 2);
    EXPECT(count(e.layout, Layer::Metal2, "X") >= 1);
    EXPECT(connected(e.layout, "X"));
    expectClean(e.layout);

    // Every via sits at its least enclosure, V1_c1 and Vn_c1 along one axis and V1_c and Mn_c across it
    const Coord end1 = rules().nm("V1_c1"), side1 = rules().nm("V1_c"), end2 = rules().nm("Vn_c1"), side2 = rules().nm("Mn_c");
    for (const auto& cut : e.layout.shapes) {
        if (cut.layer != Layer::Via1) continue;
        EXPECT(cut.box.width() == rules().nm("V1_a") && cut.box.height() == rules().nm("V1_a"));
        bool lower = false, upper = false;
        for (const auto& s : e.layout.shapes) {
            const Coord left = cut.box.x0 - s.box.x0, bottom = cut.box.y0 - s.box.y0;
            const Coord right = s.box.x1 - cut.box.x1, top = s.box.y1 - cut.box.y1;
            auto exact = [&](Coord end, Coord side) {
                return (left == end && right == end && bottom == side && top == side) ||
                       (left == side && right == side && bottom == end && top == end);
            };
            lower |= s.layer == Layer::Metal1 && exact(end1, side1);
            upper |= s.layer == Layer::Metal2 && exact(end2, side2);
        }
        EXPECT(lower && upper);
    }
}

TEST_CASE("the rail crossing with Metal2 off is refused, naming the rail") {
    Expansion e = doubleBlank(1920);
    add(e, "X", {600, 1500, 900, 1800});
    add(e, "X", {1000, 5800, 1300, 6100});
    EXPECT_ERROR(route(e, rules(), kTracks), "net X cannot be routed on Metal1 after 6 attempts");
    EXPECT_ERROR(route(e, rules(), kTracks),
                 "the Metal1 of net VDD runs across the whole cell between them and can only be crossed on Metal2");
    EXPECT(count(e.layout, Layer::Via1) == 0 && count(e.layout, Layer::Metal2) == 0);
}

TEST_CASE("nets that Metal1 can complete stay on Metal1 with Metal2 on") {
    // A short join, and a long way round a wall that two vias would cut short
    Expansion e = doubleBlank(2400);
    add(e, "S", {200, 1000, 500, 1300});
    add(e, "S", {900, 1000, 1200, 1300});
    add(e, "W", {1500, 440, 1700, 2900});
    add(e, "L", {1000, 1800, 1300, 2100});
    add(e, "L", {1900, 1800, 2200, 2100});
    route(e, rules(), kTracks, withMetal2());
    EXPECT(count(e.layout, Layer::Via1) == 0);
    EXPECT(count(e.layout, Layer::Metal2) == 0);
    EXPECT(connected(e.layout, "S") && connected(e.layout, "L"));
    expectClean(e.layout);
}

TEST_CASE("the same cell routes to the same shapes twice") {
    std::vector<Shape> first;
    for (int run = 0; run < 2; ++run) {
        Expansion e = doubleBlank(1920);
        add(e, "X", {600, 1500, 900, 1800});
        add(e, "X", {1000, 5800, 1300, 6100});
        add(e, "Y", {1200, 2000, 1500, 2300});
        add(e, "Y", {300, 5000, 600, 5300});
        route(e, rules(), kTracks, withMetal2());
        expectClean(e.layout);
        if (run == 0) {
            first = e.layout.shapes;
            continue;
        }
        EXPECT(first.size() == e.layout.shapes.size());
        for (std::size_t i = 0; i < first.size() && i < e.layout.shapes.size(); ++i) {
            const Shape &a = first[i], &b = e.layout.shapes[i];
            EXPECT(a.layer == b.layer && a.net == b.net && a.box.x0 == b.box.x0 && a.box.y0 == b.box.y0 &&
                   a.box.x1 == b.box.x1 && a.box.y1 == b.box.y1);
        }
    }
}

TEST_CASE("Metal2 passes another net's Metal2 at Mn_b and not one nanometre closer") {
    const Coord wall = rules().nm("Mn_e_w"), space = rules().nm("Mn_b"), wire = rules().nm("Mn_a");
    Expansion e = corridor(wall, wire + 2 * space);
    route(e, rules(), kTracks, withMetal2());
    EXPECT(connected(e.layout, "X"));
    EXPECT_NEAR(nearestMetal2(e.layout, "X"), static_cast<double>(space), 1e-9);
    expectClean(e.layout);

    Expansion narrow = corridor(wall, wire + 2 * space - 1);
    EXPECT_ERROR(route(narrow, rules(), kTracks, withMetal2()), "net X cannot be routed on Metal1 and Metal2 after 30 attempts");
}

TEST_CASE("Metal2 passes a wide long Metal2 line at Mn_e and not one nanometre closer") {
    const Coord wall = rules().nm("Mn_e_w") + 10, space = rules().nm("Mn_e"), wire = rules().nm("Mn_a");
    Expansion e = corridor(wall, wire + 2 * space);
    route(e, rules(), kTracks, withMetal2());
    EXPECT(connected(e.layout, "X"));
    EXPECT_NEAR(nearestMetal2(e.layout, "X"), static_cast<double>(space), 1e-9);
    expectClean(e.layout);

    Expansion narrow = corridor(wall, wire + 2 * space - 1);
    EXPECT_ERROR(route(narrow, rules(), kTracks, withMetal2()), "while keeping M1_b (0.18 um) and M1_e (0.22 um) from the other "
                 "nets' Metal1, Mn_b (0.21 um) and Mn_e (0.24 um) from their Metal2 and V1_b (0.22 um) between vias");
}

TEST_CASE("the spacing check refuses Metal2 just under Mn_b and Mn_e, in either order") {
    const Coord space = rules().nm("Mn_b"), wide = rules().nm("Mn_e");
    for (bool wideFirst : {true, false}) {
        for (Coord gap : {space, space - 1}) {
            CellLayout layout = landed();
            layout.shapes = {{Layer::Metal2, {1000, 1000, 1200, 3000}, "A"},
                             {Layer::Metal2, {1200 + gap, 1000, 1500, 3000}, "B"}};
            if (!wideFirst) std::swap(layout.shapes[0], layout.shapes[1]);
            EXPECT(metal::firstSpacingError(layout, rules()).empty() == (gap == space));
        }
        for (Coord gap : {wide, wide - 1}) {
            CellLayout layout = landed();
            layout.shapes = {{Layer::Metal2, {1000, 1000, 1400, 3000}, "W"},
                             {Layer::Metal2, {1400 + gap, 1000, 1600, 3000}, "B"}};
            if (!wideFirst) std::swap(layout.shapes[0], layout.shapes[1]);
            const std::string error = metal::firstSpacingError(layout, rules());
            EXPECT(error.empty() == (gap == wide));
            if (!error.empty()) EXPECT(error.find("too close on Metal2") != std::string::npos);
        }
    }
}

TEST_CASE("a via at its least enclosure passes and one nanometre under fails") {
    expectClean(landed());

    // Shrink one landing by 1 nm on one side: the Metal1 endcap, its side, the Metal2 side, its endcap
    const std::vector<std::pair<std::size_t, std::function<void(Box&)>>> shrinks{
        {1, [](Box& b) { b.x0 += 1; }}, {1, [](Box& b) { b.y0 += 1; }},
        {2, [](Box& b) { b.x1 -= 1; }}, {2, [](Box& b) { b.y0 += 1; }}};
    for (const auto& [index, shrink] : shrinks) {
        CellLayout layout = landed();
        shrink(layout.shapes[index].box);
        const std::string error = metal::firstViaError(layout, rules());
        if (error.find("lacks the") == std::string::npos) check::fail("no enclosure error: '" + error + "'");
    }

    // A landing turned by a quarter is as good
    CellLayout turned = landed();
    turned.shapes[1].box = {895, 1855, 1105, 2300};
    turned.shapes[2].box = {855, 1900, 1600, 2100};
    EXPECT(metal::firstViaError(turned, rules()).empty());
}

TEST_CASE("a via without a net, of the wrong size or without Metal2 fails") {
    CellLayout unnamed = landed();
    unnamed.shapes[0].net.clear();
    EXPECT(metal::firstViaError(unnamed, rules()).find("without a net") != std::string::npos);

    for (Coord grow : {1, -1}) {
        CellLayout sized = landed();
        sized.shapes[0].box.x1 += grow;
        EXPECT(metal::firstViaError(sized, rules()).find("is not a V1_a square") != std::string::npos);
    }

    CellLayout bare = landed();
    bare.shapes.resize(2);
    EXPECT(metal::firstViaError(bare, rules()).find("lacks the Metal2 enclosure") != std::string::npos);
}

TEST_CASE("vias keep V1_b from every other via, of any net, in either order") {
    const Coord space = rules().nm("V1_b");
    for (bool sameNet : {true, false})
        for (bool swap : {true, false})
            for (Coord gap : {space, space - 1}) {
                CellLayout layout = landed();
                layout.shapes = {{Layer::Via1, {905, 1905, 1095, 2095}, "A"},
                                 {Layer::Via1, {1095 + gap, 1905, 1285 + gap, 2095}, sameNet ? "A" : "B"}};
                if (swap) std::swap(layout.shapes[0], layout.shapes[1]);
                EXPECT(metal::firstSpacingError(layout, rules()).empty() == (gap == space));
            }
}

TEST_CASE("small metal and Metal2 at the cell edge fail") {
    const Coord least = static_cast<Coord>(rules().um("Mn_d") * 1e6 + 0.5);
    for (Coord length : {least / 200, least / 200 - 5}) {
        CellLayout layout = landed();
        layout.shapes = {{Layer::Metal2, {1000, 1000, 1200, 1000 + length}, "A"}};
        EXPECT(metal::firstAreaError(layout, rules()).empty() == (length * 200 >= least));
    }

    // The Metal1 landing alone is smaller than M1_d, so a via needs more Metal1 around it
    CellLayout lone = landed();
    lone.shapes[1].box = {855, 1895, 1145, 2105};
    EXPECT(metal::firstAreaError(lone, rules()).find("Metal1 of A") != std::string::npos);

    const Coord keepOut = (rules().nm("Mn_b") + 1) / 2;
    for (Coord x0 : {keepOut, keepOut - 1}) {
        CellLayout layout = landed();
        layout.shapes = {{Layer::Metal2, {x0, 1000, x0 + 200, 2000}, "A"}};
        EXPECT(metal::firstAreaError(layout, rules()).empty() == (x0 == keepOut));
    }
}

TEST_CASE("a rule table without Mn_b fails naming Mn_b") {
    const RuleTable table = tableWith("Mn_b", "");
    EXPECT(!table.has("Mn_b") && table.has("Mn_a"));

    Expansion e = doubleBlank(1920);
    add(e, "X", {600, 1500, 900, 1800});
    add(e, "X", {1000, 5800, 1300, 6100});
    EXPECT_ERROR(route(e, table, kTracks, withMetal2()), "rule 'Mn_b' is not in");
    CellLayout pair = landed();
    pair.shapes.push_back({Layer::Metal2, {1500, 1855, 1700, 2600}, "B"});
    EXPECT_ERROR(metal::firstSpacingError(pair, table), "rule 'Mn_b' is not in");

    // Metal1 alone does not ask for it
    Expansion flat = doubleBlank(1920);
    add(flat, "S", {200, 1000, 500, 1300});
    add(flat, "S", {900, 1000, 1200, 1300});
    route(flat, table, kTracks);
}

TEST_CASE("a join is refused whose Metal2 falls short of its least area, and grows its Metal1 under a via to M1_d") {
    Expansion first = hop();
    route(first, rules(), kTracks, withMetal2());
    EXPECT(count(first.layout, Layer::Via1, "X") == 2);
    expectClean(first.layout);

    // Raise Mn_d to what the join has, then by one square nanometre
    const double area2 = static_cast<double>(leastArea(first.layout, "X", Layer::Metal2));
    std::cout << "metal2: least Metal2 area of the join " << area2 / 1e6 << " um2" << std::endl;
    Expansion equal = hop();
    route(equal, tableWith("Mn_d", microns(area2 / 1e6)), kTracks, withMetal2());
    Expansion over = hop();
    const std::string error = errorOf([&] { route(over, tableWith("Mn_d", microns((area2 + 1) / 1e6)), kTracks, withMetal2()); });
    EXPECT(error.find("its Metal2 at (") != std::string::npos);
    EXPECT(error.find("would be smaller than Mn_d") != std::string::npos);

    // M1_d one square nanometre over the join's Metal1 under a via lengthens a landing, and every piece meets it
    const double area1 = static_cast<double>(leastArea(first.layout, "X", Layer::Metal1));
    std::cout << "metal2: least Metal1 area under a via of the join " << area1 / 1e6 << " um2" << std::endl;
    Expansion grown = hop();
    route(grown, tableWith("M1_d", microns((area1 + 1) / 1e6)), kTracks, withMetal2());
    EXPECT(connected(grown.layout, "X"));
    EXPECT(static_cast<double>(leastArea(grown.layout, "X", Layer::Metal1)) >= area1 + 1);
    EXPECT(count(grown.layout, Layer::Metal1, "X") > count(first.layout, Layer::Metal1, "X"));

    // No strip of wire width and 1 um reaches an M1_d larger by 0.5 um2, so the join is refused
    Expansion far = hop();
    const std::string short1 = errorOf([&] { route(far, tableWith("M1_d", microns(area1 / 1e6 + 0.5)), kTracks, withMetal2()); });
    EXPECT(short1.find("would be smaller than M1_d") != std::string::npos);
}

// X on one-contact straps on both sides of a full-width line of net B, each 0.26 um square, below M1_d
Expansion smallStraps() {
    Expansion e = doubleBlank(1920);
    add(e, "B", {0, 1800, 1920, 1960});
    add(e, "X", {830, 1000, 1090, 1260});
    add(e, "X", {830, 2500, 1090, 2760});
    return e;
}

TEST_CASE("a via on a strap below M1_d gets its Metal1 lengthened, clear of other nets on either side") {
    const Coord least = static_cast<Coord>(std::llround(rules().um("M1_d") * 1e6));
    Expansion open = smallStraps();
    route(open, rules(), kTracks, withMetal2());
    EXPECT(connected(open.layout, "X"));
    EXPECT(leastArea(open.layout, "X", Layer::Metal1) >= least);
    expectClean(open.layout);

    // Another net close on the left, then on the right, of the lower strap: the landing grows the other way
    for (const Box& wall : {Box{520, 900, 650, 1400}, Box{1270, 900, 1400, 1400}}) {
        Expansion walled = smallStraps();
        add(walled, "W", wall);
        route(walled, rules(), kTracks, withMetal2());
        EXPECT(connected(walled.layout, "X"));
        EXPECT(leastArea(walled.layout, "X", Layer::Metal1) >= least);
        expectClean(walled.layout);
    }
}

TEST_CASE("a join whose two vias stand closer than V1_b is searched again away from them, or refused without retries") {
    Expansion first = hop();
    route(first, rules(), kTracks, withMetal2());
    std::vector<Box> cuts;
    for (const auto& s : first.layout.shapes)
        if (s.layer == Layer::Via1) cuts.push_back(s.box);
    EXPECT(cuts.size() == 2);
    const Coord gap = static_cast<Coord>(boxDistance(cuts[0], cuts[1]));
    std::cout << "metal2: the join's vias stand " << formatMicrons(gap) << " um apart" << std::endl;

    Expansion equal = hop();
    route(equal, tableWith("V1_b", formatMicrons(gap)), kTracks, withMetal2());
    Expansion over = hop();
    RouteOptions once = withMetal2();
    once.viaRetries = 0;
    EXPECT_ERROR(route(over, tableWith("V1_b", formatMicrons(gap + 1)), kTracks, once), "would stand closer than V1_b");

    // With retries the search keeps away from the pair, so every two vias of the result keep the raised V1_b
    Expansion again = hop();
    const RuleTable wider = tableWith("V1_b", formatMicrons(gap + 1));
    try {
        route(again, wider, kTracks, withMetal2());
        std::vector<Box> found;
        for (const auto& s : again.layout.shapes)
            if (s.layer == Layer::Via1) found.push_back(s.box);
        for (std::size_t i = 0; i < found.size(); ++i)
            for (std::size_t j = i + 1; j < found.size(); ++j) EXPECT(boxDistance(found[i], found[j]) >= static_cast<double>(gap + 1));
        std::cout << "metal2: searched again, " << found.size() << " vias" << std::endl;
    } catch (const Error& e) {
        EXPECT(std::string(e.what()).find("would stand closer than V1_b") == std::string::npos);
        std::cout << "metal2: searched again and found no other way: " << e.what() << std::endl;
    }
}

TEST_CASE("a Metal2 grid step that is not set fails") {
    Expansion e = hop();
    RouteOptions options = withMetal2();
    options.metal2Step = 0;
    EXPECT_ERROR(route(e, rules(), kTracks, options), "the Metal2 grid step is not set");
}

TEST_CASE("a 10 um double-height cell with 25 nets routes with every check kept") {
    // Two rows of thirteen pads in each half. Ten nets cross the VDD rail to a place three columns on,
    // eight join pads in the lower half and seven in the upper half.
    const Coord width = 10080;
    Expansion e = doubleBlank(width);
    const Coord rows[2][2] = {{1000, 2600}, {4960, 6560}};
    int pads = 0;
    auto at = [&](const std::string& net, int half, int row, int column) {
        const Coord x = 720 + 720 * column, y = rows[half][row];
        add(e, net, {x - 150, y - 150, x + 150, y + 150});
        ++pads;
    };
    const int crossing[10] = {0, 1, 3, 4, 6, 7, 9, 10, 11, 12};
    for (int i = 0; i < 10; ++i) {
        at("c" + std::to_string(i), 0, 1, crossing[i]);
        at("c" + std::to_string(i), 1, 0, crossing[(i + 3) % 10]);
    }
    for (int j = 0; j < 6; ++j) {
        at("l" + std::to_string(j), 0, 0, 2 * j);
        at("l" + std::to_string(j), 0, 0, 2 * j + 1);
        at("u" + std::to_string(j), 1, 1, 2 * j);
        at("u" + std::to_string(j), 1, 1, 2 * j + 1);
    }
    at("l6", 0, 0, 12);
    at("l6", 0, 1, 2);
    at("l7", 0, 1, 5);
    at("l7", 0, 1, 8);
    at("u6", 1, 0, 2);
    at("u6", 1, 0, 5);

    std::cout << "metal2: " << pads << " pads of 25 nets in a " << formatMicrons(width) << " by 7.56 um cell" << std::endl;
    const auto start = std::chrono::steady_clock::now();
    RouteResult result = route(e, rules(), kTracks, withMetal2());
    std::cout << "metal2: routed in " << secondsSince(start) << " s, " << count(e.layout, Layer::Via1) << " vias, "
              << count(e.layout, Layer::Metal2) << " Metal2 shapes" << std::endl;
    EXPECT(result.order.size() == 27);
    for (const std::string& net : result.order)
        if (!connected(e.layout, net) && net != "VSS") check::fail("net " + net + " is not whole");
    for (const char* local : {"l0", "l1", "l2", "l3", "l4", "l5", "u0", "u1", "u2", "u3", "u4", "u5"})
        EXPECT(count(e.layout, Layer::Via1, local) == 0);
    expectClean(e.layout);
}

TEST_MAIN("metal2")

namespace {

// A 0.30 um pad of the net at (x, y) in the pad list, shut in on Metal1 by four lines of nets of their own
void shutInPad(Expansion& e, const std::string& net, Coord x, Coord y, int& walls) {
    const Box pad{x - 150, y - 150, x + 150, y + 150};
    add(e, net, pad);
    e.pads.push_back({Layer::Metal1, pad, net});
    const Coord gap = 180, line = 160, reach = 150 + gap + line;
    // Lines beside each side of the pad, whose corners leave no room for a wire between them
    const Box around[] = {{x - 150, y - reach, x + 150, y - 150 - gap}, {x - 150, y + 150 + gap, x + 150, y + reach},
                          {x - reach, y - 150, x - 150 - gap, y + 150}, {x + 150 + gap, y - 150, x + reach, y + 150}};
    for (const Box& b : around) add(e, "W" + std::to_string(walls++), b);
}

}  // namespace

TEST_CASE("an earlier net's Metal2 keeps off the pad of a net still to be routed") {
    // A's two pads and B's lower pad lie in one row, each reachable through a via only. B's straight hop over
    // the VDD rail is shorter, so A goes first, and one round without rip-up must complete both.
    Expansion e = doubleBlank(5760);
    int walls = 0;
    shutInPad(e, "A", 480, 1500, walls);
    shutInPad(e, "B", 2880, 1500, walls);
    shutInPad(e, "A", 5280, 1500, walls);
    add(e, "B", {2730, 5850, 3030, 6150});
    RouteOptions once = withMetal2();
    once.metal2Attempts = 1;
    const RouteResult result = route(e, rules(), kTracks, once);
    const auto at = [&](const std::string& net) { return std::find(result.order.begin(), result.order.end(), net); };
    EXPECT(at("A") < at("B") && at("B") != result.order.end());
    EXPECT(connected(e.layout, "A") && connected(e.layout, "B"));
    expectClean(e.layout);

    // A's Metal2 passes B's pad no closer than Mn_b from the room of its via
    const Box room{2880 - 145, 1500 - 145, 2880 + 145, 1500 + 145};
    for (const auto& s : e.layout.shapes)
        if (s.layer == Layer::Metal2 && s.net == "A") EXPECT(boxDistance(s.box, room) >= static_cast<double>(rules().nm("Mn_b")));
}

TEST_CASE("an earlier net's Metal2 keeps off the inner end of a node strap still to be routed") {
    // B's lower piece is a short node strap, the least Metal1 area, whose only way out is a via on it. A runs
    // just above the strap's upper end, which is the end noted for a via, so A must keep clear of it.
    Expansion e = doubleBlank(5760);
    int walls = 0;
    shutInPad(e, "A", 480, 1800, walls);
    shutInPad(e, "A", 5280, 1800, walls);
    const Box strap{2730, 1350, 3030, 1650};
    add(e, "B", strap);
    e.viaSpots.push_back({Layer::Metal1, {strap.x0, strap.y1, strap.x1, strap.y1}, "B"});
    add(e, "W" + std::to_string(walls++), {2370, 1000, 2550, 2000});
    add(e, "W" + std::to_string(walls++), {3210, 1000, 3390, 2000});
    add(e, "W" + std::to_string(walls++), {2730, 1000, 3030, 1170});
    add(e, "W" + std::to_string(walls++), {2730, 1830, 3030, 2000});
    add(e, "B", {2730, 5850, 3030, 6150});
    RouteOptions once = withMetal2();
    once.metal2Attempts = 1;
    route(e, rules(), kTracks, once);
    EXPECT(connected(e.layout, "A") && connected(e.layout, "B"));
    expectClean(e.layout);
}

TEST_CASE("a single-pad pin boxed in by a later net's Metal2 gets its landing back when that net is routed again") {
    // P is a single poly contact with a long strap, so it goes first and takes the crossing at the centre of its
    // pad. A's pads are shut in and lie in P's pad row, so A's shortest Metal2 runs straight over P's pad, and only
    // routing A again around a room for P's via leaves P a landing.
    Expansion e = doubleBlank(5760);
    int walls = 0;
    shutInPad(e, "A", 480, 1680, walls);
    shutInPad(e, "A", 5280, 1680, walls);
    const Box padP{2730, 1530, 3030, 1830};
    add(e, "P", padP);
    e.pads.push_back({Layer::Metal1, padP, "P"});
    add(e, "P", {2800, 1680, 2960, 3280});
    add(e, "P", {200, 3120, 5600, 3280});
    e.accessNets.push_back("P");
    RouteOptions once = withMetal2();
    once.metal2Attempts = 1;
    const RouteResult result = route(e, rules(), kTracks, once);
    const auto at = [&](const std::string& net) { return std::find(result.order.begin(), result.order.end(), net); };
    EXPECT(at("P") < at("A") && at("A") != result.order.end());
    EXPECT(result.access.size() == 1 && result.access.front().first == "P");
    const Box crossing = result.access.front().second;
    EXPECT((crossing.x0 + crossing.x1) / 2 == 2880 && (crossing.y0 + crossing.y1) / 2 == 1680);
    EXPECT(connected(e.layout, "A"));
    expectClean(e.layout);

    // A's Metal2 keeps Mn_b from the landing along the wire at P's crossing
    const Box landing{2880 - 145, 1680 - 100, 2880 + 145, 1680 + 100};
    double nearest = 1e12;
    for (const auto& s : e.layout.shapes)
        if (s.layer == Layer::Metal2 && s.net == "A") nearest = std::min(nearest, boxDistance(s.box, landing));
    std::cout << "metal2: A's Metal2 passes P's landing at " << formatMicrons(static_cast<Coord>(nearest)) << " um" << std::endl;
    EXPECT(nearest >= static_cast<double>(rules().nm("Mn_b")));

    // The LEF writer finds a landing with a way out on P
    Pin pin;
    pin.name = "P";
    e.layout.site = "AvdynDoubleSite";
    e.layout.pins = {pin};
    e.layout.shapes.push_back({Layer::Activ, {2500, 1000, 3300, 1300}, ""});
    e.layout.shapes.push_back({Layer::GatPoly, {2815, 900, 2945, 1530}, "P"});
    static const scratch::Folder folder("avdyn_test_metal2_lef_");
    writeLef({e.layout}, scratch::file(folder, "kept.lef"), true, rules());
}

TEST_CASE("a single-pad pin walled in by drawn Metal2 is refused, naming the pin") {
    // Drawn Metal2 of another net 0.1 um above and below P's pad leaves no landing that a routed net could give up
    Expansion e = doubleBlank(1920);
    const Box pad{810, 1530, 1110, 1830};
    add(e, "P", pad);
    e.pads.push_back({Layer::Metal1, pad, "P"});
    e.accessNets.push_back("P");
    add(e, "W", {200, 1930, 1720, 2130}, Layer::Metal2);
    add(e, "W", {200, 1230, 1720, 1430}, Layer::Metal2);
    RouteOptions once = withMetal2();
    once.metal2Attempts = 2;
    EXPECT_ERROR(route(e, rules(), kTracks, once),
                 "net P cannot be routed on Metal1 and Metal2 after 2 attempts: pin P has no room for a via and a way out at "
                 "(0.96, 1.68) that drawn shapes leave free");
}
