// avdyn command line
#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include <unistd.h>

#include "char/characterise.hpp"
#include "expand/expand.hpp"
#include "gds/gds.hpp"
#include "geom/error.hpp"
#include "lef/lef.hpp"
#include "route/route.hpp"
#include "rules/rules.hpp"
#include "stick/stick.hpp"
#include "template/template.hpp"
#include "verilog/verilog.hpp"

namespace {

// Cells wider than this report each routed net as they go
constexpr long kProgressSites = 20;

const char* kUsage =
    "usage: avdyn layout [--kit NAME] [--rules FILE] [--template FILE] [--out DIR] [--library-lef FILE] STICK...\n"
    "  writes DIR/gds/CELL.gds and DIR/lef/CELL.lef for each stick source (DIR defaults to build).\n"
    "  The rule table defaults to the kit's under $PDK_ROOT, the templates to those installed with avdyn.\n"
    "  Give --template once for each site; a source without a site statement takes the first.\n"
    "usage: avdyn char --corner NAME,PROCESS,VDD,TEMP,KITLIB [--corner ...] [--netlists DIR] [--lef DIR]\n"
    "                  [--work DIR] [--out DIR] [--library NAME] [--jobs N] [--ngspice PATH] [--kit NAME] STICK...\n"
    "  simulates build/extracted/CELL.spice in ngspice and writes OUT/NAME_CORNER.lib (OUT defaults to build/views,\n"
    "  NAME to avdyn).\n"
    "  KITLIB is the kit's Liberty of the same corner, by path or by name under the kit's sg13g2_stdcell.\n"
    "usage: avdyn verilog --liberty FILE --out FILE STICK...\n"
    "  writes behavioural models whose specify delays are the Liberty's middle table entries.\n";

// Templates lie beside the tool in ../share/avdyn, in the build tree as after cmake --install
std::string installedTemplate(const std::string& name) {
    std::error_code code;
    std::filesystem::path exe = std::filesystem::read_symlink("/proc/self/exe", code);
    if (code) throw avdyn::Error("cannot find the avdyn executable to locate its template; give --template FILE");
    std::filesystem::path path = exe.parent_path().parent_path() / "share" / "avdyn" / name;
    if (!std::filesystem::exists(path))
        throw avdyn::Error("no template installed at " + path.string() + "; give --template FILE");
    return path.string();
}

int layoutCommand(const std::vector<std::string>& args) {
    std::string kit = "ihp-sg13g2", rulesPath, outDir = "build", libraryLef;
    std::vector<std::string> sticks, templatePaths;
    for (std::size_t i = 0; i < args.size(); ++i) {
        auto value = [&](const std::string& option) {
            if (i + 1 >= args.size()) throw avdyn::Error(option + " needs a value");
            return args[++i];
        };
        if (args[i] == "--kit") kit = value(args[i]);
        else if (args[i] == "--rules") rulesPath = value(args[i]);
        else if (args[i] == "--template") templatePaths.push_back(value(args[i]));
        else if (args[i] == "--out") outDir = value(args[i]);
        else if (args[i] == "--library-lef") libraryLef = value(args[i]);
        else if (!args[i].empty() && args[i][0] == '-') throw avdyn::Error("unknown option " + args[i] + "\n" + kUsage);
        else sticks.push_back(args[i]);
    }
    if (sticks.empty()) throw avdyn::Error(std::string("no stick source given\n") + kUsage);

    // Read the kit's rule table
    if (rulesPath.empty()) {
        const char* root = std::getenv("PDK_ROOT");
        rulesPath = avdyn::RuleTable::kitPath(root ? root : "", kit);
    }
    const avdyn::RuleTable rules = avdyn::RuleTable::load(rulesPath);

    // Read every source and refuse a cell name given twice
    std::vector<avdyn::StickCell> sources;
    std::map<std::string, const avdyn::StickCell*> byName;
    for (const auto& path : sticks) sources.push_back(avdyn::parseStick(path));
    for (const auto& source : sources) {
        auto [found, added] = byName.emplace(source.name, &source);
        if (!added)
            throw avdyn::Error(source.file + ":" + std::to_string(source.cellLine) + ": cell " + source.name +
                               " is also defined in " + found->second->file + ":" +
                               std::to_string(found->second->cellLine));
    }

    // Read the templates, by default the installed single-height one and, if a source names a site, the double-height one.
    // A source without a site statement takes the first.
    if (templatePaths.empty()) {
        templatePaths.push_back(installedTemplate("sg13g2_template.json"));
        for (const auto& source : sources)
            if (!source.site.empty()) {
                templatePaths.push_back(installedTemplate("sg13g2_template_dh.json"));
                break;
            }
    }
    std::vector<avdyn::Template> templates;
    for (const auto& path : templatePaths) {
        templates.push_back(avdyn::Template::load(path));
        const avdyn::Template& loaded = templates.back();
        if (loaded.kit != kit) throw avdyn::Error(path + ": template is for kit " + loaded.kit + ", not " + kit);
        for (std::size_t i = 0; i + 1 < templates.size(); ++i)
            if (templates[i].siteName == loaded.siteName)
                throw avdyn::Error(path + ": a template of site " + loaded.siteName + " is already given in " + templatePaths[i]);
    }
    const avdyn::Template& tmpl = templates.front();
    auto templateOf = [&](const avdyn::StickCell& source) -> const avdyn::Template& {
        if (source.site.empty()) return tmpl;
        for (const auto& candidate : templates)
            if (candidate.siteName == source.site) return candidate;
        throw avdyn::Error(source.file + ":" + std::to_string(source.siteLine) + ": no template of site " + source.site +
                           " is given; give --template FILE for it");
    };
    for (const auto& source : sources) templateOf(source);

    // Expand and route every cell before anything is written, so that a failure leaves no output
    std::vector<avdyn::CellLayout> cells;
    for (const auto& stick : sources) {
        const avdyn::Template& cellTemplate = templateOf(stick);
        const avdyn::TrackGrid tracks{cellTemplate.trackPitchX, cellTemplate.trackPitchY};
        std::cout << "avdyn: " << stick.file << ": expanding" << std::endl;
        avdyn::Expansion expansion = avdyn::expand(stick, rules, cellTemplate, tracks);
        const long sites = static_cast<long>(expansion.layout.width / cellTemplate.siteWidth);

        // A cell without strips has nothing to route, and its rails of one net stay apart
        if (!stick.hasStrips()) {
            std::cout << "avdyn: " << stick.name << ": " << sites << " sites wide in " << cellTemplate.siteName
                      << ", drawn from the template alone" << std::endl;
            avdyn::finishPins(expansion.layout, {});
            cells.push_back(expansion.layout);
            continue;
        }
        std::cout << "avdyn: " << stick.name << ": " << sites << " sites wide, routing" << std::endl;
        // Route on Via1 and Metal2 as well where a shared rail parts the cell into rows
        avdyn::RouteOptions options;
        options.metal2 = cellTemplate.multiRow();
        if (sites > kProgressSites)
            options.progress = [&](const std::string& line) { std::cout << "avdyn: " << stick.name << ": " << line << std::endl; };
        avdyn::RouteResult routed;
        try {
            routed = avdyn::route(expansion, rules, tracks, options);
        } catch (const avdyn::Error& e) {
            throw avdyn::Error(stick.file + ": " + e.what());
        }
        avdyn::restoreNets(expansion);
        avdyn::finishPins(expansion.layout, routed);
        cells.push_back(expansion.layout);
    }

    // Write the views. The library LEF defines the double-height site, two kit rows high, and so does the LEF of each
    // cell on that site, which the kit does not define.
    avdyn::SiteDefinition doubleSite{"AvdynDoubleSite", tmpl.siteWidth, 2 * tmpl.siteHeight};
    for (const auto& loaded : templates)
        if (loaded.siteName == doubleSite.name) doubleSite = {loaded.siteName, loaded.siteWidth, loaded.siteHeight};
    auto ownSites = [&](const avdyn::CellLayout& cell) {
        return cell.site == doubleSite.name ? std::vector<avdyn::SiteDefinition>{doubleSite} : std::vector<avdyn::SiteDefinition>{};
    };

    // Write every LEF to a scratch folder first, because the LEF writer can still refuse a pin, and a refused
    // run must leave no view of any cell behind
    const std::filesystem::path scratch =
        std::filesystem::temp_directory_path() / ("avdyn_lef_" + std::to_string(::getpid()));
    std::filesystem::create_directories(scratch);
    try {
        for (const auto& cell : cells) avdyn::writeLef({cell}, (scratch / (cell.name + ".lef")).string(), true, rules, ownSites(cell));
    } catch (...) {
        std::filesystem::remove_all(scratch);
        throw;
    }
    std::filesystem::remove_all(scratch);

    std::filesystem::create_directories(outDir + "/gds");
    std::filesystem::create_directories(outDir + "/lef");
    for (const auto& cell : cells) {
        avdyn::writeGds(cell, outDir + "/gds/" + cell.name + ".gds");
        avdyn::writeLef({cell}, outDir + "/lef/" + cell.name + ".lef", true, rules, ownSites(cell));
        std::cout << "avdyn: " << cell.name << ": wrote " << outDir << "/gds/" << cell.name << ".gds and LEF" << std::endl;
    }
    if (!libraryLef.empty()) avdyn::writeLef(cells, libraryLef, true, rules, {doubleSite});
    return 0;
}

std::vector<avdyn::StickCell> readSticks(const std::vector<std::string>& paths) {
    if (paths.empty()) throw avdyn::Error(std::string("no stick source given\n") + kUsage);
    std::vector<avdyn::StickCell> cells;
    for (const auto& path : paths) {
        cells.push_back(avdyn::parseStick(path));

        // Make the pin and node checks that the layout command leaves to the expander
        if (cells.back().connectionsWaitForTemplate()) avdyn::checkConnections(cells.back());
    }
    return cells;
}

avdyn::characterise::Corner parseCorner(const std::string& text, const std::string& pdkRoot, const std::string& kit) {
    std::vector<std::string> fields;
    std::size_t start = 0;
    while (true) {
        std::size_t comma = text.find(',', start);
        fields.push_back(text.substr(start, comma - start));
        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    if (fields.size() != 5) throw avdyn::Error("--corner " + text + ": expected NAME,PROCESS,VDD,TEMP,KITLIB");
    auto number = [&](const std::string& field, const char* what) {
        char* end = nullptr;
        double value = std::strtod(field.c_str(), &end);
        if (field.empty() || *end != '\0') throw avdyn::Error("--corner " + text + ": " + what + " '" + field + "' is not a number");
        return value;
    };
    avdyn::characterise::Corner corner{fields[0], fields[1], number(fields[2], "VDD"), number(fields[3], "TEMP"), fields[4]};
    if (corner.kitLiberty.find('/') == std::string::npos)
        corner.kitLiberty = pdkRoot + "/" + kit + "/libs.ref/sg13g2_stdcell/lib/" + corner.kitLiberty + ".lib";
    return corner;
}

// Liberty library names start with a letter and hold letters, digits and underscores
bool isLibraryName(const std::string& text) {
    if (text.empty() || !std::isalpha(static_cast<unsigned char>(text[0]))) return false;
    return std::all_of(text.begin(), text.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

int charCommand(const std::vector<std::string>& args) {
    avdyn::characterise::Options options;
    const char* root = std::getenv("PDK_ROOT");
    options.pdkRoot = root ? root : "";
    std::vector<std::string> cornerTexts, sticks;
    for (std::size_t i = 0; i < args.size(); ++i) {
        auto value = [&](const std::string& option) {
            if (i + 1 >= args.size()) throw avdyn::Error(option + " needs a value");
            return args[++i];
        };
        if (args[i] == "--corner") cornerTexts.push_back(value(args[i]));
        else if (args[i] == "--netlists") options.netlists = value(args[i]);
        else if (args[i] == "--lef") options.lefs = value(args[i]);
        else if (args[i] == "--work") options.work = value(args[i]);
        else if (args[i] == "--out") options.out = value(args[i]);
        else if (args[i] == "--library") {
            options.library = value(args[i]);
            if (!isLibraryName(options.library))
                throw avdyn::Error("--library " + options.library + " is no name: use letters, digits and underscores, "
                                   "starting with a letter");
        } else if (args[i] == "--ngspice") options.ngspice = value(args[i]);
        else if (args[i] == "--kit") options.kit = value(args[i]);
        else if (args[i] == "--jobs") {
            const std::string text = value(args[i]);
            char* end = nullptr;
            long jobs = std::strtol(text.c_str(), &end, 10);
            if (text.empty() || *end != '\0' || jobs < 1) throw avdyn::Error("--jobs " + text + " is not a positive count");
            options.jobs = static_cast<unsigned>(jobs);
        } else if (!args[i].empty() && args[i][0] == '-') throw avdyn::Error("unknown option " + args[i] + "\n" + kUsage);
        else sticks.push_back(args[i]);
    }
    if (options.pdkRoot.empty()) throw avdyn::Error("PDK_ROOT is not set");
    for (const auto& text : cornerTexts) options.corners.push_back(parseCorner(text, options.pdkRoot, options.kit));
    const auto cells = readSticks(sticks);
    avdyn::characterise::run(cells, options, [](const std::string& line) { std::cout << "avdyn char: " << line << std::endl; });
    return 0;
}

int verilogCommand(const std::vector<std::string>& args) {
    std::string libertyPath, outPath;
    std::vector<std::string> sticks;
    for (std::size_t i = 0; i < args.size(); ++i) {
        auto value = [&](const std::string& option) {
            if (i + 1 >= args.size()) throw avdyn::Error(option + " needs a value");
            return args[++i];
        };
        if (args[i] == "--liberty") libertyPath = value(args[i]);
        else if (args[i] == "--out") outPath = value(args[i]);
        else if (!args[i].empty() && args[i][0] == '-') throw avdyn::Error("unknown option " + args[i] + "\n" + kUsage);
        else sticks.push_back(args[i]);
    }
    if (libertyPath.empty() || outPath.empty()) throw avdyn::Error(std::string("--liberty and --out are needed\n") + kUsage);
    const auto cells = readSticks(sticks);
    const std::string text = avdyn::verilogModels(cells, avdyn::liberty::read(libertyPath));
    std::ofstream out(outPath, std::ios::binary);
    out << text;
    if (!out) throw avdyn::Error("cannot write " + outPath);
    std::cout << "avdyn verilog: wrote " << outPath << std::endl;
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
        if (args[0] == "char") return charCommand({args.begin() + 1, args.end()});
        if (args[0] == "verilog") return verilogCommand({args.begin() + 1, args.end()});
        throw avdyn::Error("unknown command '" + args[0] + "'\n" + kUsage);
    } catch (const avdyn::Error& e) {
        std::cerr << "avdyn: error: " << e.what() << std::endl;
        return 1;
    } catch (const std::exception& e) {
        std::cerr << "avdyn: internal error: " << e.what() << std::endl;
        return 3;
    }
}
