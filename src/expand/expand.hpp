// Stick expansion
#pragma once

#include <map>
#include <string>
#include <vector>

#include "geom/layout.hpp"
#include "rules/rules.hpp"
#include "stick/stick.hpp"
#include "template/template.hpp"

namespace avdyn {

struct GateColumn {
    std::string net;
    Coord x = 0;          // gate centre
    Coord padX = 0;       // poly contact centre
    bool inP = false, inN = false;
};

struct Expansion {
    CellLayout layout;              // devices, pads, contact straps, rails, ties, wells
    std::vector<GateColumn> gates;
    Coord padY = 0;                 // poly contact row
    Coord nTop = 0, pBottom = 0;    // farthest the diffusion may reach towards the pad row
    Coord nBottom = 0, pTop = 0;    // outer edges, at which every item of a strip is anchored
    std::vector<std::string> accessNets;  // signal pins that must cover a track crossing
    std::map<std::string, std::string> aliases;  // net routed apart -> the net it belongs to
    std::vector<Shape> pads;        // Metal1 of every poly contact in the pad row
    std::vector<Shape> viaSpots;    // end of each signal node's strap towards the pad row, as a line
    std::vector<Shape> railPads;    // poly of gates contacted under the VDD rail, in double-height cells
};

// A cell with an upper half is drawn on a double-height template, its upper half mirrored about the VDD rail.
Expansion expand(const StickCell& cell, const RuleTable& rules, const Template& tmpl, const TrackGrid& tracks);

// Give every net that was routed apart its own name back
void restoreNets(Expansion& expansion);

// Check the gate poly of a layout against Gat_a, Gat_b (space and notch), Gat_c and Gat_d, and throw an
// Error that names the gate and the rule at the first failure. expand() runs it on every cell it draws.
void checkGatePoly(const CellLayout& layout, const RuleTable& rules);

}  // namespace avdyn
