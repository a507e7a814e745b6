// Template reader tests
#include <boost/json.hpp>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

#include "check.hpp"
#include "geom/error.hpp"
#include "template/template.hpp"

namespace fs = std::filesystem;
namespace json = boost::json;

using avdyn::Template;

namespace {

const std::string goodCase = "tests/cases/template/reader_good.json";

struct Scratch {
    fs::path path = fs::temp_directory_path() / ("avdyn_test_template_" + std::to_string(::getpid()));
    Scratch() { fs::create_directories(path); }
    ~Scratch() { fs::remove_all(path); }
};

const fs::path& scratchFolder() {
    static const Scratch scratch;
    return scratch.path;
}

json::value readJson(const std::string& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return json::parse(text.str());
}

std::string writeCase(const std::string& name, const json::value& document) {
    fs::path path = scratchFolder() / name;
    std::ofstream(path) << json::serialize(document);
    return path.string();
}

// Collect the dotted path of every required key. Entries under edge and overhang
// are layer names, which are free, so only those two keys themselves are required.
void requiredKeys(const json::object& object, const std::string& prefix, std::vector<std::string>& keys) {
    for (const auto& entry : object) {
        std::string key = prefix.empty() ? std::string(entry.key()) : prefix + "." + std::string(entry.key());
        keys.push_back(key);
        if (entry.value().is_object() && key != "edge" && key != "overhang")
            requiredKeys(entry.value().get_object(), key, keys);
    }
}

// Remove or replace a value at a dotted path
json::object& parentOf(json::value& document, const std::string& key, std::string& leaf) {
    json::object* object = &document.as_object();
    std::string rest = key;
    for (std::size_t dot = rest.find('.'); dot != std::string::npos; dot = rest.find('.')) {
        object = &object->at(rest.substr(0, dot)).as_object();
        rest = rest.substr(dot + 1);
    }
    leaf = rest;
    return *object;
}

std::string caseWith(const std::string& name, const std::string& key, const json::value& replacement) {
    json::value document = readJson(goodCase);
    std::string leaf;
    parentOf(document, key, leaf)[leaf] = replacement;
    return writeCase(name, document);
}

}  // namespace

TEST_CASE("good case loads in nanometres") {
    Template cell = Template::load(goodCase);
    EXPECT(cell.kit == "ihp-sg13g2");
    EXPECT(cell.library == "sg13g2_stdcell");
    EXPECT(cell.siteName == "CoreSite");
    EXPECT(cell.siteWidth == 480);
    EXPECT(cell.siteHeight == 3780);

    EXPECT(cell.edge.size() == 4);
    EXPECT(cell.edge.at("Metal1").size() == 2);
    EXPECT(cell.edge.at("Metal1")[0].lo == -220 && cell.edge.at("Metal1")[0].hi == 220);
    EXPECT(cell.edge.at("Metal1")[1].lo == 3560 && cell.edge.at("Metal1")[1].hi == 4000);
    EXPECT(cell.edge.at("NWell").size() == 1 && cell.edge.at("NWell")[0].hi == 4170);
    EXPECT(cell.overhang.at("NWell") == 240);
    EXPECT(cell.overhang.at("pSD") == 70);

    EXPECT(cell.railVss.lo == -220 && cell.railVss.hi == 220);
    EXPECT(cell.railVdd.lo == 3560 && cell.railVdd.hi == 4000);

    EXPECT(cell.tieVss.activ.lo == -150 && cell.tieVss.cont.hi == 80);
    EXPECT(cell.tieVss.contSize == 160 && cell.tieVss.contFirstX == 240 && cell.tieVss.pitch == 480);
    EXPECT(cell.tieVss.implant == "pSD");
    EXPECT(cell.tieVdd.cont.lo == 3700 && cell.tieVdd.cont.hi == 3860);
    EXPECT(cell.tieVdd.implant.empty());
    EXPECT(cell.trackPitchX == 480 && cell.trackPitchY == 420);
}

TEST_CASE("each missing key fails naming the key") {
    std::vector<std::string> keys;
    requiredKeys(readJson(goodCase).as_object(), "", keys);
    EXPECT(keys.size() == 32);

    for (const std::string& key : keys) {
        json::value document = readJson(goodCase);
        std::string leaf;
        parentOf(document, key, leaf).erase(leaf);
        std::string path = writeCase("missing.json", document);
        EXPECT_ERROR(Template::load(path), "key '" + key + "' is missing");
        EXPECT_ERROR(Template::load(path), path);
    }
    std::cout << "(" << keys.size() << " keys) " << std::flush;
}

TEST_CASE("wrong types fail naming the key") {
    EXPECT_ERROR(Template::load(caseWith("type.json", "site.width", "0.48")), "key 'site.width' is not a number");
    EXPECT_ERROR(Template::load(caseWith("type.json", "site", json::array{0.48, 3.78})), "key 'site' is not an object");
    EXPECT_ERROR(Template::load(caseWith("type.json", "ties.VSS.implant", 1)), "key 'ties.VSS.implant' is not a string");
    EXPECT_ERROR(Template::load(caseWith("type.json", "edge", json::object{{"Activ", 0.15}})), "key 'edge.Activ'");
    EXPECT_ERROR(Template::load(caseWith("type.json", "rails.VSS", json::array{-0.22})), "key 'rails.VSS'");
    EXPECT_ERROR(Template::load(caseWith("type.json", "notes", json::array{"text", 2})), "key 'notes[1]'");
    EXPECT_ERROR(Template::load(caseWith("type.json", "cells_measured", 8.5)), "key 'cells_measured'");
}

TEST_CASE("interval with lo >= hi fails in either order") {
    EXPECT_ERROR(Template::load("tests/cases/template/reader_lo_hi.json"), "key 'rails.VDD' has lo >= hi");
    EXPECT_ERROR(Template::load("tests/cases/template/reader_lo_hi.json"), "reader_lo_hi.json");

    json::array equal{1.75, 1.75};
    EXPECT_ERROR(Template::load(caseWith("equal.json", "edge.NWell", json::array{equal})), "key 'edge.NWell[0]' has lo >= hi");
    EXPECT_ERROR(Template::load(caseWith("equal.json", "ties.VDD.cont", json::array{3.86, 3.7})), "key 'ties.VDD.cont'");

    Template narrow = Template::load(caseWith("narrow.json", "rails.VSS", json::array{0.219, 0.22}));
    EXPECT(narrow.railVss.hi - narrow.railVss.lo == 1);
}

TEST_CASE("site size must be positive") {
    EXPECT_ERROR(Template::load(caseWith("site.json", "site.width", 0)), "key 'site.width' must be positive");
    EXPECT_ERROR(Template::load(caseWith("site.json", "site.height", -3.78)), "key 'site.height' must be positive");
    EXPECT(Template::load(caseWith("site.json", "site.width", 0.001)).siteWidth == 1);
}

TEST_CASE("wrong kit fails naming the kit") {
    EXPECT_ERROR(Template::load("tests/cases/template/reader_nokit.json"), "key 'kit' names kit 'nokit'");
    EXPECT_ERROR(Template::load("tests/cases/template/reader_nokit.json"), "reader_nokit.json");
}

TEST_CASE("missing or garbled file fails naming it") {
    EXPECT_ERROR(Template::load("tests/cases/template/reader_missing.json"), "tests/cases/template/reader_missing.json");

    fs::path garbled = scratchFolder() / "garbled.json";
    std::ofstream(garbled) << "{\"kit\": \"ihp-sg13g2\",";
    EXPECT_ERROR(Template::load(garbled.string()), garbled.string());
}

TEST_CASE("the committed measured template loads") {
    const std::string measured = "tech/sg13g2_template.json";
    Template cell = Template::load(measured);
    EXPECT(cell.kit == "ihp-sg13g2");
    EXPECT(cell.siteWidth > 0 && cell.siteHeight > 0);
}

TEST_MAIN("template")
