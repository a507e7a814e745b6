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
const std::string stackedCase = "tests/cases/template/reader_dh_good.json";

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

std::string caseWith(const std::string& name, const std::string& key, const json::value& replacement,
                     const std::string& base = goodCase) {
    json::value document = readJson(base);
    std::string leaf;
    parentOf(document, key, leaf)[leaf] = replacement;
    return writeCase(name, document);
}

std::string stackedWith(const std::string& name, const std::string& key, const json::value& replacement) {
    return caseWith(name, key, replacement, stackedCase);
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

TEST_CASE("a single-height template gives one rail and one tie of each supply") {
    Template cell = Template::load(goodCase);
    EXPECT(cell.railsVss.size() == 1 && cell.railsVdd.size() == 1);
    EXPECT(cell.tiesVss.size() == 1 && cell.tiesVdd.size() == 1);
    EXPECT(cell.railsVss[0].lo == cell.railVss.lo && cell.tiesVdd[0].cont.lo == cell.tieVdd.cont.lo);
}

TEST_CASE("the stacked form loads rails and ties as lists") {
    Template cell = Template::load(stackedCase);
    EXPECT(cell.siteName == "AvdynDoubleSite");
    EXPECT(cell.siteHeight == 7560);

    EXPECT(cell.railsVss.size() == 2 && cell.railsVdd.size() == 1);
    EXPECT(cell.railsVss[0].lo == -220 && cell.railsVss[0].hi == 220);
    EXPECT(cell.railsVss[1].lo == 7340 && cell.railsVss[1].hi == 7780);
    EXPECT(cell.railsVdd[0].lo == 3560 && cell.railsVdd[0].hi == 4000);

    EXPECT(cell.tiesVss.size() == 2 && cell.tiesVdd.size() == 1);
    EXPECT(cell.tiesVss[1].activ.lo == 7410 && cell.tiesVss[1].activ.hi == 7710);
    EXPECT(cell.tiesVss[1].cont.lo == 7480 && cell.tiesVss[1].cont.hi == 7640);
    EXPECT(cell.tiesVss[1].implant == "pSD");
    EXPECT(cell.tiesVdd[0].implant.empty());

    // The first entries stand for the lower half
    EXPECT(cell.railVss.hi == 220 && cell.tieVss.cont.lo == -80);
    EXPECT(cell.edge.at("pSD").size() == 4 && cell.edge.at("NWell")[0].hi == 5810);
}

TEST_CASE("the stacked form needs no cell count or notes, but checks them if given") {
    EXPECT(Template::load(stackedCase).railsVss.size() == 2);
    EXPECT_ERROR(Template::load(stackedWith("counted.json", "cells_measured", 0)), "key 'cells_measured' is not a positive count");
    EXPECT_ERROR(Template::load(stackedWith("noted.json", "notes", json::array{"text", 2})), "key 'notes[1]'");
    EXPECT(Template::load(stackedWith("noted.json", "notes", json::array{"derived"})).railsVss.size() == 2);
}

TEST_CASE("each missing key of the stacked form fails naming the key") {
    std::vector<std::string> keys;
    requiredKeys(readJson(stackedCase).as_object(), "", keys);
    for (const std::string& key : keys) {
        json::value document = readJson(stackedCase);
        std::string leaf;
        parentOf(document, key, leaf).erase(leaf);
        EXPECT_ERROR(Template::load(writeCase("missing.json", document)), "key '" + key + "' is missing");
    }

    // Keys of a tie in the list carry its index
    const std::vector<std::string> tieKeys{"activ", "cont", "cont_size", "cont_first_x", "pitch", "implant"};
    for (const std::string& key : tieKeys) {
        json::value document = readJson(stackedCase);
        document.at("ties").at("VSS").as_array().at(1).as_object().erase(key);
        EXPECT_ERROR(Template::load(writeCase("missing.json", document)), "key 'ties.VSS[1]." + key + "' is missing");
    }
    std::cout << "(" << keys.size() + tieKeys.size() << " keys) " << std::flush;
}

TEST_CASE("a garbled list fails naming the entry") {
    json::array lower{-0.22, 0.22}, upper{7.34, 7.78};
    EXPECT_ERROR(Template::load(stackedWith("garbled.json", "rails.VSS", json::array{lower, json::array{7.34}})),
                 "key 'rails.VSS[1]' is not a [lo, hi] pair");
    EXPECT_ERROR(Template::load(stackedWith("garbled.json", "rails.VSS", json::array{lower, "7.34"})),
                 "key 'rails.VSS[1]' is not a list");
    EXPECT_ERROR(Template::load(stackedWith("garbled.json", "rails.VSS", json::array{upper, lower})),
                 "key 'rails.VSS[1]' does not lie above rails.VSS[0]");
    EXPECT_ERROR(Template::load(stackedWith("garbled.json", "rails.VSS", json::array{lower, json::array{7.78, 7.34}})),
                 "key 'rails.VSS[1]' has lo >= hi");

    EXPECT_ERROR(Template::load(stackedWith("garbled.json", "ties.VSS", json::array{})), "key 'ties.VSS' is an empty list");
    EXPECT_ERROR(Template::load(stackedWith("garbled.json", "ties.VDD", json::array{1})), "key 'ties.VDD[0]' is not an object");
    EXPECT_ERROR(Template::load(stackedWith("garbled.json", "ties.VDD", "pSD")), "key 'ties.VDD' is neither an object nor a list");

    json::value document = readJson(stackedCase);
    document.at("ties").at("VSS").as_array().pop_back();
    EXPECT_ERROR(Template::load(writeCase("garbled.json", document)), "key 'ties.VSS' lists 1 ties for 2 rails");

    document = readJson(stackedCase);
    document.at("ties").at("VSS").as_array().at(1).as_object()["pitch"] = 0;
    EXPECT_ERROR(Template::load(writeCase("garbled.json", document)), "key 'ties.VSS[1].pitch' must be positive");
}

TEST_CASE("a missing or broken stacked file fails naming it") {
    EXPECT_ERROR(Template::load("tests/cases/template/reader_dh_missing.json"), "reader_dh_missing.json");

    std::ifstream in(stackedCase);
    std::ostringstream text;
    text << in.rdbuf();
    fs::path cut = scratchFolder() / "cut.json";
    std::ofstream(cut) << text.str().substr(0, text.str().find("\"ties\""));
    EXPECT_ERROR(Template::load(cut.string()), "is not valid JSON");
}

TEST_CASE("the committed double-height template loads") {
    Template cell = Template::load("tech/sg13g2_template_dh.json");
    EXPECT(cell.siteName == "AvdynDoubleSite");
    EXPECT(cell.siteHeight == 2 * Template::load("tech/sg13g2_template.json").siteHeight);
    EXPECT(cell.railsVss.size() == 2 && cell.railsVdd.size() == 1 && cell.tiesVss.size() == 2 && cell.tiesVdd.size() == 1);
}

TEST_MAIN("template")
