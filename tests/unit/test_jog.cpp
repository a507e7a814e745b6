// Poly jog tests
#include <algorithm>
#include <iostream>
#include <string>

#include "check.hpp"
#include "kit.hpp"
#include "expand/expand.hpp"
#include "geom/error.hpp"
#include "metal_checks.hpp"
#include "route/route.hpp"

using namespace avdyn;

namespace {

using kit::rules;
using kit::tmpl;
using kit::tracks;

// A NOR2 whose series pMOS pair is narrower than the pitch of the nMOS pair, with a second B device in pdiff
const std::string kJogged =
    "cell t\npin Y output\npin A input\npin B input\npin VDD power\npin VSS ground\nfunction Y = \"!(A|B)\"\n"
    "pdiff VDD A/0.15 ~m B/0.15 Y_in B/0.74 VDD_out\nndiff VSS_out A/0.74 Y B/0.74 VSS_out\n";

Expansion jogged() { return expand(parseStickText(kJogged, "jog.stick"), rules(), tmpl(), tracks()); }

// Poly of one gate in the pad row, from its leftmost to its rightmost edge
Box padRowPoly(const Expansion& e, const std::string& net) {
    Box span{e.layout.width, e.padY, 0, e.padY};
    for (const auto& s : e.layout.shapes)
        if (s.layer == Layer::GatPoly && s.net == net && s.box.y0 <= e.padY && s.box.y1 >= e.padY) {
            span.x0 = std::min(span.x0, s.box.x0);
            span.x1 = std::max(span.x1, s.box.x1);
        }
    return span;
}

bool jogs(const Expansion& e, const std::string& net) {
    bool pOnly = false, nOnly = false;
    for (const auto& g : e.gates)
        if (g.net == net) {
            pOnly |= g.inP && !g.inN;
            nOnly |= g.inN && !g.inP;
        }
    return pOnly && nOnly;
}

void move(CellLayout& layout, Layer layer, const std::string& net, Coord dx) {
    for (auto& s : layout.shapes)
        if (s.layer == layer && s.net == net) { s.box.x0 += dx; s.box.x1 += dx; }
}

}  // namespace

TEST_CASE("jogs save a site and keep Gat_b at the least legal spacing") {
    auto e = jogged();
    std::cout << "jog: cell is " << e.layout.width / tmpl().siteWidth << " sites wide" << std::endl;
    EXPECT(e.layout.width == 4 * tmpl().siteWidth);
    EXPECT(jogs(e, "A") && jogs(e, "B"));
    Coord gap = padRowPoly(e, "B").x0 - padRowPoly(e, "A").x1;
    std::cout << "jog: poly of A and B stand " << gap << " nm apart in the pad row" << std::endl;
    EXPECT(gap == rules().nm("Gat_b"));
    checkGatePoly(e.layout, rules());

    // Route it and bring every signal pin onto a crossing
    auto routed = route(e, rules(), tracks());
    EXPECT(routed.access.size() == 3);
    EXPECT(metal::firstSpacingError(e.layout, rules()).empty());
}

TEST_CASE("a jog 5 nm past Gat_b is refused with the gate and the rule") {
    auto e = jogged();
    move(e.layout, Layer::GatPoly, "B", -5);
    EXPECT_ERROR(checkGatePoly(e.layout, rules()), "less than Gat_b (0.18 um)");
    try {
        checkGatePoly(e.layout, rules());
    } catch (const Error& error) {
        std::cout << "jog: " << error.what() << std::endl;
        std::string text = error.what();
        EXPECT(text.find("gate A") != std::string::npos || text.find("gate B") != std::string::npos);
        EXPECT(text.find("0.175 um") != std::string::npos);
    }
}

TEST_CASE("a jog keeps off the contact pad that it would meet on the track") {
    // The pad of A stays off its track at 0.48 um, where it would come within Gat_b of the jog of B
    auto e = jogged();
    Coord padA = 0;
    for (const auto& g : e.gates)
        if (g.net == "A") padA = g.padX;
    std::cout << "jog: pad of A at " << padA << " nm" << std::endl;
    EXPECT(padA % tracks().pitchX != 0);
    Coord track = (padA + tracks().pitchX / 2) / tracks().pitchX * tracks().pitchX;
    EXPECT(std::llabs(track - padA) <= (300 - rules().nm("M1_a")) / 2);

    // Put the pad on the track and the check refuses it
    for (Layer layer : {Layer::GatPoly, Layer::Cont, Layer::Metal1}) {
        for (auto& s : e.layout.shapes)
            if (s.layer == layer && s.net == "A" && s.box.y0 <= e.padY && s.box.y1 >= e.padY && s.box.width() >= 160 &&
                s.box.x1 - s.box.x0 <= 300 && s.box.y1 - s.box.y0 <= 300) {
                s.box.x0 += track - padA;
                s.box.x1 += track - padA;
            }
    }
    EXPECT_ERROR(checkGatePoly(e.layout, rules()), "from the poly of gate");
}

TEST_CASE("avd_nor2a_1 keeps 5 sites because jogged pads close the pad row to Metal1") {
    auto stick = parseStick("cells/avd_nor2a_1.stick");
    EXPECT(expand(stick, rules(), tmpl(), tracks()).layout.width == 5 * tmpl().siteWidth);
    stick.sites = 4;
    try {
        expand(stick, rules(), tmpl(), tracks());
        check::fail("avd_nor2a_1 built in 4 sites");
    } catch (const Error& error) {
        std::cout << "jog: " << error.what() << std::endl;
        std::string text = error.what();
        EXPECT(text.find("need 5 sites, the source allows 4") != std::string::npos);
        EXPECT(text.find("M1_a and twice M1_b (0.52 um)") != std::string::npos);
    }
}

TEST_CASE("the poly check refuses a narrow jog and one near Activ") {
    auto e = jogged();
    CellLayout narrow = e.layout;
    narrow.shapes.push_back({Layer::GatPoly, {100, e.padY - 50, 400, e.padY + 50}, "A"});
    EXPECT_ERROR(checkGatePoly(narrow, rules()), "less than Gat_a (0.13 um)");

    // Stand a stub of A off the left end of ndiff, 5 nm closer than Gat_d
    Coord left = e.layout.width;
    for (const auto& s : e.layout.shapes)
        if (s.layer == Layer::Activ && s.box.width() < e.layout.width && s.box.y1 < e.padY) left = std::min(left, s.box.x0);
    CellLayout near = e.layout;
    Coord edge = left - rules().nm("Gat_d") + 5;
    near.shapes.push_back({Layer::GatPoly, {edge - 130, e.nBottom + 100, edge, e.nBottom + 400}, "A"});
    EXPECT_ERROR(checkGatePoly(near, rules()), "um from Activ, less than Gat_d (0.07 um)");
}

TEST_MAIN("jog")
