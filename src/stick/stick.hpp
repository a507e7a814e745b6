// Stick source
#pragma once

#include <string>
#include <vector>

#include "geom/layout.hpp"

namespace avdyn {

// One entry of a diffusion strip: a diffusion node or a transistor gate.
struct StickItem {
    enum class Kind { Node, Gate };
    Kind kind = Kind::Node;
    std::string net;          // node net, or the gate's input net
    bool contacted = true;    // nodes only
    enum class Contacts { All, Outer, Inner };
    Contacts contacts = Contacts::All;
    Coord width = 0;          // gates only: transistor width
    int line = 0;
};

struct StickPort {
    std::string name;
    PinDirection direction = PinDirection::Input;
    PinUse use = PinUse::Signal;
    int line = 0;
};

struct StickCell {
    std::string file;
    std::string name;
    int sites = 0;            // fixed width in sites, or 0 to round up from the devices
    std::string site;         // site of a template other than the default, such as AvdynDoubleSite
    bool ties = false;        // a cell without strips asks for the rail ties
    std::vector<StickPort> ports;
    std::string function;     // "Y = expression"
    std::string bench;        // testbench that judges a cell with no Liberty function
    std::string legal;
    std::string precharge;
    int stages = 1;           // stages on the longest path from an input to the output
    std::vector<StickItem> pdiff;
    std::vector<StickItem> ndiff;
    std::vector<StickItem> upperPdiff;  // upper half of a double-height cell, drawn mirrored about the VDD rail
    std::vector<StickItem> upperNdiff;
    int cellLine = 0, sitesLine = 0, siteLine = 0, tiesLine = 0, functionLine = 0, pdiffLine = 0, ndiffLine = 0;
    int stagesLine = 0, upperLine = 0, benchLine = 0;

    const StickPort* port(const std::string& name) const;
    bool hasStrips() const { return !pdiff.empty(); }
    bool hasUpperHalf() const { return !upperPdiff.empty(); }
    // A source that names a site but gives no upper half may be a double-height cell without its upper half, which
    // only the template shows. Its pin and node checks wait for the expander, so that the missing half is reported
    // instead of the pins that only the upper half would reach.
    bool connectionsWaitForTemplate() const { return hasStrips() && !site.empty() && !hasUpperHalf(); }
    std::vector<const std::vector<StickItem>*> strips() const { return {&pdiff, &ndiff, &upperPdiff, &upperNdiff}; }
};

StickCell parseStick(const std::string& path);
StickCell parseStickText(const std::string& text, const std::string& file);

// Refuse a signal pin that reaches no device and an internal node that joins no two pins
void checkConnections(const StickCell& cell);

}  // namespace avdyn
