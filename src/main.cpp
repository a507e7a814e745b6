// avdyn command line
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "expand/expand.hpp"
#include "gds/gds.hpp"
#include "geom/error.hpp"
#include "lef/lef.hpp"
#include "route/route.hpp"
#include "rules/rules.hpp"
#include "stick/stick.hpp"
#include "template/template.hpp"

namespace {

const char* kUsage =
    "usage: avdyn layout [--kit NAME] [--rules FILE] [--template FILE] [--out DIR] [--library-lef FILE] STICK...\n"
    "  writes DIR/gds/CELL.gds and DIR/lef/CELL.lef for each stick source (DIR defaults to build)\n";

// Fill each pin with its metal and put its label on a track crossing or on the rail
void finishPins(avdyn::CellLayout& layout, const avdyn::RouteResult& routed) {
    for (auto& pin : layout.pins) {
        pin.shapes.clear();
        for (const auto& shape : layout.shapes)
            if (shape.layer == avdyn::Layer::Metal1 && shape.net == pin.name) pin.shapes.push_back(shape.box);
        if (pin.use != avdyn::PinUse::Signal) {
            // Power pins are the rails alone, as in the kit's cells
            std::vector<avdyn::Box> rails;
            for (const auto& b : pin.shapes)
                if (b.x0 == 0 && b.x1 == layout.width) rails.push_back(b);
            pin.shapes = rails;
            if (rails.empty()) throw avdyn::Error(layout.name + ": pin " + pin.name + " has no rail");
            pin.labelX = layout.width / 2;
            pin.labelY = (rails.front().y0 + rails.front().y1) / 2;
            continue;
        }
        bool labelled = false;
        for (const auto& [net, box] : routed.access)
            if (net == pin.name) {
                pin.labelX = (box.x0 + box.x1) / 2;
                pin.labelY = (box.y0 + box.y1) / 2;
                labelled = true;
            }
        if (!labelled) throw avdyn::Error(layout.name + ": pin " + pin.name + " reaches no track crossing");
    }
}

int layoutCommand(const std::vector<std::string>& args) {
    std::string kit = "ihp-sg13g2", rulesPath, templatePath = "tech/sg13g2_template.json", outDir = "build", libraryLef;
    std::vector<std::string> sticks;
    for (std::size_t i = 0; i < args.size(); ++i) {
        auto value = [&](const std::string& option) {
            if (i + 1 >= args.size()) throw avdyn::Error(option + " needs a value");
            return args[++i];
        };
        if (args[i] == "--kit") kit = value(args[i]);
        else if (args[i] == "--rules") rulesPath = value(args[i]);
        else if (args[i] == "--template") templatePath = value(args[i]);
        else if (args[i] == "--out") outDir = value(args[i]);
        else if (args[i] == "--library-lef") libraryLef = value(args[i]);
        else if (!args[i].empty() && args[i][0] == '-') throw avdyn::Error("unknown option " + args[i] + "\n" + kUsage);
        else sticks.push_back(args[i]);
    }
    if (sticks.empty()) throw avdyn::Error(std::string("no stick source given\n") + kUsage);

    // Read the kit's rule table and the measured template
    if (rulesPath.empty()) {
        const char* root = std::getenv("PDK_ROOT");
        rulesPath = avdyn::RuleTable::kitPath(root ? root : "", kit);
    }
    const avdyn::RuleTable rules = avdyn::RuleTable::load(rulesPath);
    const avdyn::Template tmpl = avdyn::Template::load(templatePath);
    if (tmpl.kit != kit) throw avdyn::Error(templatePath + ": template is for kit " + tmpl.kit + ", not " + kit);
    const avdyn::TrackGrid tracks{tmpl.trackPitchX, tmpl.trackPitchY};

    std::filesystem::create_directories(outDir + "/gds");
    std::filesystem::create_directories(outDir + "/lef");
    std::vector<avdyn::CellLayout> cells;
    for (const auto& path : sticks) {
        // Expand, route and write one cell
        std::cout << "avdyn: " << path << ": expanding" << std::endl;
        avdyn::StickCell stick = avdyn::parseStick(path);
        avdyn::Expansion expansion = avdyn::expand(stick, rules, tmpl, tracks);
        std::cout << "avdyn: " << stick.name << ": " << expansion.layout.width / tmpl.siteWidth << " sites wide, routing"
                  << std::endl;
        avdyn::RouteResult routed = avdyn::route(expansion, rules, tracks);
        finishPins(expansion.layout, routed);
        avdyn::writeGds(expansion.layout, outDir + "/gds/" + stick.name + ".gds");
        avdyn::writeLef({expansion.layout}, outDir + "/lef/" + stick.name + ".lef", true);
        std::cout << "avdyn: " << stick.name << ": wrote " << outDir << "/gds/" << stick.name << ".gds and LEF" << std::endl;
        cells.push_back(expansion.layout);
    }
    // The library LEF also defines the double-height site, two kit rows high
    if (!libraryLef.empty())
        avdyn::writeLef(cells, libraryLef, true, {{"AvdynDoubleSite", tmpl.siteWidth, 2 * tmpl.siteHeight}});
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty() || args[0] == "--help" || args[0] == "-h") {
            std::cout << kUsage;
            return args.empty() ? 2 : 0;
        }
        if (args[0] == "layout") return layoutCommand({args.begin() + 1, args.end()});
        throw avdyn::Error("unknown command '" + args[0] + "'\n" + kUsage);
    } catch (const avdyn::Error& e) {
        std::cerr << "avdyn: error: " << e.what() << std::endl;
        return 1;
    } catch (const std::exception& e) {
        std::cerr << "avdyn: internal error: " << e.what() << std::endl;
        return 3;
    }
}
