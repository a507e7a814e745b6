// Cell template reader
#include "template/template.hpp"

// Declarations only: the library itself is compiled in rules.cpp.
#include <boost/json.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <tuple>

#include "geom/error.hpp"

namespace avdyn {

namespace {

namespace json = boost::json;

const std::string supportedKit = "ihp-sg13g2";

// Typed access to the document, each failure naming the file and the dotted key
class Reader {
public:
    explicit Reader(std::string file) : file_(std::move(file)) {}

    [[noreturn]] void fail(const std::string& key, const std::string& problem) const {
        throw Error("template " + file_ + ": key '" + key + "' " + problem);
    }

    const json::value& member(const json::object& parent, const std::string& parentKey,
                              const std::string& name) const {
        const json::value* found = parent.if_contains(name);
        if (!found) fail(join(parentKey, name), "is missing");
        return *found;
    }

    const json::object& object(const json::value& value, const std::string& key) const {
        if (!value.is_object()) fail(key, "is not an object");
        return value.get_object();
    }

    const json::array& array(const json::value& value, const std::string& key) const {
        if (!value.is_array()) fail(key, "is not a list");
        return value.get_array();
    }

    std::string text(const json::value& value, const std::string& key) const {
        if (!value.is_string()) fail(key, "is not a string");
        return std::string(value.get_string());
    }

    double number(const json::value& value, const std::string& key) const {
        if (!value.is_number()) fail(key, "is not a number");
        return value.to_number<double>();
    }

    Coord length(const json::value& value, const std::string& key) const { return nm(number(value, key)); }

    Coord positive(const json::value& value, const std::string& key) const {
        Coord result = length(value, key);
        if (result <= 0) fail(key, "must be positive");
        return result;
    }

    Interval interval(const json::value& value, const std::string& key) const {
        const json::array& bounds = array(value, key);
        if (bounds.size() != 2) fail(key, "is not a [lo, hi] pair");
        Interval result{length(bounds[0], key + "[0]"), length(bounds[1], key + "[1]")};
        if (result.lo >= result.hi) fail(key, "has lo >= hi");
        return result;
    }

    static std::string join(const std::string& parentKey, const std::string& name) {
        return parentKey.empty() ? name : parentKey + "." + name;
    }

private:
    std::string file_;
};

Tie readTie(const Reader& reader, const json::value& value, const std::string& key) {
    const json::object& tie = reader.object(value, key);

    Tie result;
    result.activ = reader.interval(reader.member(tie, key, "activ"), key + ".activ");
    result.cont = reader.interval(reader.member(tie, key, "cont"), key + ".cont");
    result.contSize = reader.positive(reader.member(tie, key, "cont_size"), key + ".cont_size");
    result.contFirstX = reader.length(reader.member(tie, key, "cont_first_x"), key + ".cont_first_x");
    result.pitch = reader.positive(reader.member(tie, key, "pitch"), key + ".pitch");
    result.implant = reader.text(reader.member(tie, key, "implant"), key + ".implant");
    return result;
}

// A list of pairs is the stacked form, which a double-height template uses
bool isIntervalList(const json::value& value) {
    return value.is_array() && !value.get_array().empty() && value.get_array().front().is_array();
}

std::vector<Interval> readRails(const Reader& reader, const json::object& rails, const std::string& net) {
    const std::string key = "rails." + net;
    const json::value& value = reader.member(rails, "rails", net);
    if (!isIntervalList(value)) return {reader.interval(value, key)};

    std::vector<Interval> result;
    const json::array& list = value.get_array();
    for (std::size_t i = 0; i < list.size(); ++i) {
        const std::string item = key + "[" + std::to_string(i) + "]";
        result.push_back(reader.interval(list[i], item));
        if (i > 0 && result[i].lo < result[i - 1].hi)
            reader.fail(item, "does not lie above " + key + "[" + std::to_string(i - 1) + "]");
    }
    return result;
}

std::vector<Tie> readTies(const Reader& reader, const json::object& ties, const std::string& net) {
    const std::string key = "ties." + net;
    const json::value& value = reader.member(ties, "ties", net);
    if (value.is_object()) return {readTie(reader, value, key)};
    if (!value.is_array()) reader.fail(key, "is neither an object nor a list of objects");

    const json::array& list = value.get_array();
    if (list.empty()) reader.fail(key, "is an empty list");
    std::vector<Tie> result;
    for (std::size_t i = 0; i < list.size(); ++i) result.push_back(readTie(reader, list[i], key + "[" + std::to_string(i) + "]"));
    return result;
}

}  // namespace

Template Template::load(const std::string& path) {
    // Read and parse
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("template " + path + " cannot be read");
    std::ostringstream content;
    content << in.rdbuf();

    boost::system::error_code code;
    json::value document = json::parse(content.str(), code);
    if (code) throw Error("template " + path + " is not valid JSON (" + code.message() + ")");
    if (!document.is_object()) throw Error("template " + path + " is not a JSON object");

    Reader reader(path);
    const json::object& top = document.get_object();
    Template result;

    // Check provenance
    reader.text(reader.member(top, "", "generated_by"), "generated_by");
    result.kit = reader.text(reader.member(top, "", "kit"), "kit");
    if (result.kit != supportedKit) reader.fail("kit", "names kit '" + result.kit + "', which is not supported");
    result.library = reader.text(reader.member(top, "", "library"), "library");

    // A stacked template is derived from the measured one, so it may leave out the count and the notes
    const json::object& rails = reader.object(reader.member(top, "", "rails"), "rails");
    const bool derived = std::any_of(rails.begin(), rails.end(), [](const auto& rail) { return isIntervalList(rail.value()); });
    if (!derived || top.contains("cells_measured")) {
        double measured = reader.number(reader.member(top, "", "cells_measured"), "cells_measured");
        if (measured < 1 || measured != std::floor(measured)) reader.fail("cells_measured", "is not a positive count");
    }

    // Read the site
    const json::object& site = reader.object(reader.member(top, "", "site"), "site");
    result.siteName = reader.text(reader.member(site, "site", "name"), "site.name");
    result.siteWidth = reader.positive(reader.member(site, "site", "width"), "site.width");
    result.siteHeight = reader.positive(reader.member(site, "site", "height"), "site.height");

    // Read the routing track pitches
    const json::object& tracks = reader.object(reader.member(top, "", "tracks"), "tracks");
    result.trackPitchX = reader.positive(reader.member(tracks, "tracks", "vertical"), "tracks.vertical");
    result.trackPitchY = reader.positive(reader.member(tracks, "tracks", "horizontal"), "tracks.horizontal");

    // Read the edge profiles
    const json::object& edge = reader.object(reader.member(top, "", "edge"), "edge");
    for (const auto& entry : edge) {
        const std::string layer(entry.key());
        const std::string key = "edge." + layer;
        const json::array& intervals = reader.array(entry.value(), key);
        std::vector<Interval>& target = result.edge[layer];
        for (std::size_t i = 0; i < intervals.size(); ++i)
            target.push_back(reader.interval(intervals[i], key + "[" + std::to_string(i) + "]"));
    }

    const json::object& overhang = reader.object(reader.member(top, "", "overhang"), "overhang");
    for (const auto& entry : overhang) {
        const std::string layer(entry.key());
        result.overhang[layer] = reader.length(entry.value(), "overhang." + layer);
    }

    // Read the rails and ties
    result.railsVss = readRails(reader, rails, "VSS");
    result.railsVdd = readRails(reader, rails, "VDD");
    const json::object& ties = reader.object(reader.member(top, "", "ties"), "ties");
    result.tiesVss = readTies(reader, ties, "VSS");
    result.tiesVdd = readTies(reader, ties, "VDD");

    // Pair every tie with a rail of its own net
    for (const auto& [net, railCount, tieCount] :
         {std::tuple{"VSS", result.railsVss.size(), result.tiesVss.size()},
          std::tuple{"VDD", result.railsVdd.size(), result.tiesVdd.size()}})
        if (railCount != tieCount)
            reader.fail(std::string("ties.") + net, "lists " + std::to_string(tieCount) + " ties for " +
                                                        std::to_string(railCount) + " rails");
    result.railVss = result.railsVss.front();
    result.railVdd = result.railsVdd.front();
    result.tieVss = result.tiesVss.front();
    result.tieVdd = result.tiesVdd.front();

    // Check the notes
    if (!derived || top.contains("notes")) {
        const json::array& notes = reader.array(reader.member(top, "", "notes"), "notes");
        for (std::size_t i = 0; i < notes.size(); ++i) reader.text(notes[i], "notes[" + std::to_string(i) + "]");
    }

    return result;
}

}  // namespace avdyn
