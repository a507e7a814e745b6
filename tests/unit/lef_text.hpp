// LEF rectangles and built cells for tests
#pragma once

#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "check.hpp"
#include "kit.hpp"
#include "geom/layout.hpp"
#include "route/route.hpp"
#include "stick/stick.hpp"

namespace lef_text {

// Rectangles of one LEF file, by cell, section (pin name or OBS) and layer
using Sections = std::map<std::string, std::map<std::string, std::map<std::string, std::vector<avdyn::Box>>>>;

inline Sections readRectangles(const std::string& lef) {
    Sections sections;
    std::istringstream lines(lef);
    std::string line, macro, section, layer;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string word, name;
        words >> word >> name;
        if (word == "MACRO") macro = name;
        else if (word == "PIN") section = name;
        else if (word == "OBS") section = "OBS";
        else if (word == "LAYER") layer = name;
        else if (word == "END" && (name == section || (name.empty() && section == "OBS"))) section.clear();
        else if (word == "RECT") {
            if (macro.empty() || section.empty() || layer.empty()) check::fail("RECT outside a PIN or OBS: " + line);
            std::istringstream values(line);
            std::string keyword, end;
            double x0, y0, x1, y1;
            if (!(values >> keyword >> x0 >> y0 >> x1 >> y1 >> end) || end != ";") check::fail("unparsed RECT line: " + line);
            sections[macro][section][layer].push_back({avdyn::nm(x0), avdyn::nm(y0), avdyn::nm(x1), avdyn::nm(y1)});
        }
    }
    return sections;
}

// One committed cell, expanded and routed as the layout command does, with its labels
struct Built {
    avdyn::CellLayout layout;
    std::map<std::string, std::pair<avdyn::Coord, avdyn::Coord>> labels;
};

inline Built build(const std::string& path) {
    const avdyn::StickCell source = avdyn::parseStick(path);
    const avdyn::Template& tmpl = source.site == kit::doubleTmpl().siteName ? kit::doubleTmpl() : kit::tmpl();
    avdyn::Expansion expansion = avdyn::expand(source, kit::rules(), tmpl, kit::tracks());
    if (!source.hasStrips()) return Built{expansion.layout, {}};
    avdyn::RouteOptions options;
    options.metal2 = tmpl.multiRow();
    avdyn::RouteResult routed = avdyn::route(expansion, kit::rules(), kit::tracks(), options);
    avdyn::restoreNets(expansion);

    // Label each signal pin at the centre of its crossing, the last one found as the layout command does
    Built built{expansion.layout, {}};
    for (const auto& [net, box] : routed.access) built.labels[net] = {(box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2};
    return built;
}

}  // namespace lef_text
