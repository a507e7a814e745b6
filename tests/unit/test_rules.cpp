// Rule table tests
#include <cstdlib>
#include <string>

#include "check.hpp"
#include "geom/error.hpp"
#include "rules/rules.hpp"

using avdyn::Coord;
using avdyn::RuleTable;

namespace {

RuleTable kitTable() {
    const char* root = std::getenv("PDK_ROOT");
    return RuleTable::load(RuleTable::kitPath(root ? root : "", "ihp-sg13g2"));
}

}  // namespace

TEST_CASE("kit table gives the Metal1 and Metal2 rules") {
    RuleTable rules = kitTable();
    EXPECT_NEAR(rules.um("M1_b"), 0.18, 1e-9);
    EXPECT_NEAR(rules.um("Mn_b"), 0.21, 1e-9);
    EXPECT_NEAR(rules.um("M1_e"), 0.22, 1e-9);
    EXPECT_NEAR(rules.um("M1_e_w"), 0.30, 1e-9);
    EXPECT_NEAR(rules.um("M1_e_cr"), 1.0, 1e-9);
}

TEST_CASE("nm rounds to whole nanometres") {
    RuleTable rules = kitTable();
    EXPECT(rules.nm("M1_b") == 180);
    EXPECT(rules.nm("Mn_b") == 210);
    EXPECT(rules.nm("M1_e_cr") == 1000);
}

TEST_CASE("spacing just past the M1_b limit") {
    RuleTable rules = kitTable();
    Coord limit = rules.nm("M1_b");
    auto legal = [&](Coord spacing) { return spacing >= limit; };
    EXPECT(!legal(179));
    EXPECT(legal(180));
    EXPECT(legal(181));
}

TEST_CASE("unknown rule fails naming the rule and the file") {
    RuleTable rules = kitTable();
    EXPECT(!rules.has("M2_b"));
    EXPECT(rules.has("M1_b"));
    EXPECT_ERROR(rules.um("M2_b"), "rule 'M2_b' is not in");
    EXPECT_ERROR(rules.nm("M2_b"), rules.source());
}

TEST_CASE("missing file fails naming it") {
    EXPECT_ERROR(RuleTable::load("tests/cases/rules/missing.json"), "tests/cases/rules/missing.json");
}

TEST_CASE("file that is not JSON fails naming it") {
    EXPECT_ERROR(RuleTable::load("tests/cases/rules/not_json.json"), "tests/cases/rules/not_json.json");
}

TEST_CASE("file without drc_rules fails naming it") {
    EXPECT_ERROR(RuleTable::load("tests/cases/rules/no_rules.json"), "tests/cases/rules/no_rules.json");
}

TEST_CASE("list value fails at load naming the file and the rule") {
    EXPECT_ERROR(RuleTable::load("tests/cases/rules/list_value.json"), "tests/cases/rules/list_value.json");
    EXPECT_ERROR(RuleTable::load("tests/cases/rules/list_value.json"), "M1_b");
}

TEST_CASE("string value fails on use naming the file and the rule") {
    RuleTable rules = RuleTable::load("tests/cases/rules/string_value.json");
    EXPECT(rules.source() == "tests/cases/rules/string_value.json");
    EXPECT(rules.has("M1_b"));
    EXPECT(rules.nm("M1_a") == 160);
    EXPECT_ERROR(rules.um("M1_b"), "tests/cases/rules/string_value.json");
    EXPECT_ERROR(rules.nm("M1_b"), "rule 'M1_b'");
}

TEST_CASE("kitPath builds the deck path and refuses other kits") {
    std::string path = RuleTable::kitPath("pdk/", "ihp-sg13g2");
    EXPECT(path == "pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
    EXPECT_ERROR(RuleTable::kitPath("pdk", "nokit"), "kit 'nokit' is not supported");
    EXPECT_ERROR(RuleTable::kitPath("", "ihp-sg13g2"), "PDK_ROOT is not set");
}

TEST_MAIN("rules")
