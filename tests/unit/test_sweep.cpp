// Width sweep of the library cells
#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "pending.hpp"
#include "kit.hpp"
#include "geom/error.hpp"
#include "metal_checks.hpp"
#include "route/route.hpp"

using namespace avdyn;

namespace {

using kit::rules;
using kit::tmpl;
using kit::tracks;

// Devices of one strip drawn at one width in the source, such as the series pair of a NOR2
struct DeviceClass {
    std::string name;
    bool inP = false;
    std::vector<std::size_t> items;
};

std::vector<DeviceClass> classes(const StickCell& cell) {
    std::map<std::pair<bool, Coord>, DeviceClass> found;
    for (bool inP : {true, false}) {
        const auto& strip = inP ? cell.pdiff : cell.ndiff;
        for (std::size_t i = 0; i < strip.size(); ++i) {
            if (strip[i].kind != StickItem::Kind::Gate) continue;
            DeviceClass& c = found[{inP, strip[i].width}];
            c.inP = inP;
            c.name += (c.name.empty() ? std::string(inP ? "pdiff" : "ndiff") : "") + "_" + strip[i].net;
            c.items.push_back(i);
        }
    }
    std::vector<DeviceClass> out;
    for (auto& [key, c] : found) out.push_back(c);
    return out;
}

// Rows plan:sweep:CELL:CLASS:WIDTH of the pending list
std::set<std::string> listedMisses() {
    std::set<std::string> keys = pending::keys("plan:sweep:");
    for (const std::string& key : keys)
        if (std::count(key.begin(), key.end(), ':') != 2) check::fail("garbled sweep row in signoff/pending: plan:sweep:" + key);
    return keys;
}

// Build the cell and report the first problem, or an empty string
std::string build(const StickCell& cell) {
    try {
        Expansion e = expand(cell, rules(), tmpl(), tracks());
        route(e, rules(), tracks());
        return metal::firstSpacingError(e.layout, rules());
    } catch (const Error& e) {
        return e.what();
    }
}

std::string widthKey(Coord width) {
    std::string text = formatMicrons(width);
    return text.find('.') == std::string::npos ? text + ".0" : text;
}

}  // namespace

// Every width from Act_a to the strip's room in 0.05 um steps, and the room itself, must build.
// One step past the room must be refused.
TEST_CASE("every device class builds at every width that its strip allows") {
    std::set<std::string> listed = listedMisses(), tried;
    std::vector<std::string> sources;
    for (const auto& entry : std::filesystem::directory_iterator("cells"))
        if (entry.path().extension() == ".stick") sources.push_back(entry.path().string());
    std::sort(sources.begin(), sources.end());
    if (sources.empty()) check::fail("no stick sources in cells/");

    int built = 0, misses = 0;
    std::vector<std::string> failures;
    for (const auto& path : sources) {
        const StickCell nominal = parseStick(path);

        // Skip tap and fill cells, which have no device to sweep
        if (!nominal.hasStrips()) {
            std::cout << "sweep: " << nominal.name << ": no devices" << std::endl;
            continue;
        }

        // Leave out double-height cells, whose every build routes a whole slice
        if (nominal.hasUpperHalf()) {
            std::cout << "sweep: " << nominal.name << ": double height, not swept" << std::endl;
            continue;
        }
        const Expansion reference = expand(nominal, rules(), tmpl(), tracks());
        for (const auto& c : classes(nominal)) {
            const Coord room = c.inP ? reference.pTop - reference.pBottom : reference.nTop - reference.nBottom;
            std::vector<Coord> widths;
            for (Coord w = rules().nm("Act_a"); w < room; w += 50) widths.push_back(w);
            widths.push_back(room);
            std::cout << "sweep: " << nominal.name << " " << c.name << ": " << widths.size() << " widths up to "
                      << formatMicrons(room) << " um" << std::endl;

            for (Coord width : widths) {
                StickCell cell = nominal;
                for (std::size_t i : c.items) (c.inP ? cell.pdiff : cell.ndiff)[i].width = width;
                const std::string key = nominal.name + ":" + c.name + ":" + widthKey(width);
                tried.insert(key);
                const std::string problem = build(cell);
                if (problem.empty() && listed.count(key))
                    failures.push_back(key + " builds now; remove its row from signoff/pending");
                else if (!problem.empty() && listed.count(key)) {
                    std::cout << "sweep: listed miss " << key << ": " << problem << std::endl;
                    ++misses;
                } else if (!problem.empty())
                    failures.push_back(key + ": " + problem);
                else
                    ++built;
            }

            StickCell past = nominal;
            for (std::size_t i : c.items) (c.inP ? past.pdiff : past.ndiff)[i].width = room + 5;
            const std::string refusal = build(past);
            if (refusal.find("is too wide for the") == std::string::npos)
                failures.push_back(nominal.name + ":" + c.name + ": " + formatMicrons(room + 5) + " um was not refused (" +
                                   (refusal.empty() ? "built" : refusal) + ")");
        }
    }
    for (const auto& key : listed)
        if (!tried.count(key)) failures.push_back("signoff/pending lists " + key + ", which the sweep does not try");

    std::cout << "sweep: " << built << " widths built, " << misses << " listed misses, " << failures.size() << " failures" << std::endl;
    for (const auto& f : failures) std::cout << "sweep: FAILED " << f << std::endl;
    EXPECT(failures.empty());
}

TEST_MAIN("sweep")
