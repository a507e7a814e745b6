// Verilog model tests
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>

#include "check.hpp"
#include "geom/error.hpp"
#include "liberty/liberty.hpp"
#include "stick/stick.hpp"
#include "verilog/verilog.hpp"

namespace {

std::string readText(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) check::fail("cannot read " + path);
    std::ostringstream content;
    content << in.rdbuf();
    return content.str();
}

const char* kTable = "library (t) { cell (c) { pin (Y) { direction : output; timing () { related_pin : \"A\"; when : \"!B\";"
                     " cell_rise (d) { values (\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\"); }"
                     " cell_fall (d) { values (\"10, 20, 30\", \"40, 50, 60\", \"70, 80, 90\"); } } } } }";

}  // namespace

TEST_CASE("the middle entry of a 3 x 3 table is the centre") {
    auto library = avdyn::liberty::parse(kTable, "case");
    auto paths = avdyn::specifyPaths(*library.child("cell", "c"));
    EXPECT(paths.size() == 1);
    EXPECT(paths[0].pin == "A" && paths[0].condition == "!B");
    EXPECT(paths[0].rise == "5");
    EXPECT(paths[0].fall == "50");
}

TEST_CASE("a garbled or ragged table fails") {
    std::string ragged = kTable;
    ragged.replace(ragged.find("\"4, 5, 6\""), 9, "\"4, 5\"");
    EXPECT_ERROR(avdyn::specifyPaths(*avdyn::liberty::parse(ragged, "case").child("cell", "c")), "rows of unequal length");
    std::string garbled = kTable;
    garbled.replace(garbled.find("\"40, 50, 60\""), 12, "\"40, 5O, 60\"");
    EXPECT_ERROR(avdyn::specifyPaths(*avdyn::liberty::parse(garbled, "case").child("cell", "c")), "'5O' is not a number");
}

// Each specify delay of the committed models is the committed tt table's entry at the middle slew and load
TEST_CASE("every specify delay of views/avdyn.v is the middle entry of views/avdyn_tt.lib") {
    const auto library = avdyn::liberty::read("views/avdyn_tt.lib");
    const std::string models = readText("views/avdyn.v");
    const std::regex moduleLine(R"(module\s+(\w+)\s*\()");
    const std::regex pathLine(R"(if\s*\(([^)]*)\)\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([^,]+),\s*([^)]+)\);)");
    std::string module;
    std::map<std::string, int> checked;
    std::istringstream lines(models);
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (std::regex_search(line, match, moduleLine)) module = match[1];
        if (!std::regex_search(line, match, pathLine)) continue;
        const auto* cell = library.child("cell", module);
        if (!cell) check::fail("no Liberty cell " + module);
        const avdyn::liberty::Group* timing = nullptr;
        for (const auto* pin : cell->children("pin"))
            for (const auto* group : pin->children("timing"))
                if (pin->args[0] == std::string(match[3]) && group->value("related_pin") == std::string(match[2]) &&
                    group->value("when") == std::string(match[1]))
                    timing = group;
        if (!timing) check::fail(module + ": no timing group for '" + line + "'");
        for (const auto& [kind, value] : {std::pair<std::string, std::string>{"cell_rise", match[4]}, {"cell_fall", match[5]}}) {
            const avdyn::liberty::Group* table = nullptr;
            for (const auto& group : timing->groups)
                if (group.type == kind) table = &group;
            if (!table) check::fail(module + ": no " + kind + " for '" + line + "'");
            const auto rows = avdyn::liberty::table(*table);
            const double entry = rows[(rows.size() - 1) / 2][(rows.front().size() - 1) / 2];
            EXPECT_NEAR(std::stod(value), entry, 1e-12);
        }
        ++checked[module];
    }

    // Every timing group has its path
    for (const auto& cell : library.children("cell")) {
        int groups = 0;
        for (const auto* pin : cell->children("pin")) groups += static_cast<int>(pin->children("timing").size());
        EXPECT(groups > 0);
        if (checked[cell->args[0]] != groups)
            check::fail(cell->args[0] + ": " + std::to_string(checked[cell->args[0]]) + " specify paths for " +
                        std::to_string(groups) + " timing groups");
    }
}

TEST_CASE("the model gives X outside the legal inputs") {
    auto cell = avdyn::parseStick("cells/avd_nor2a_1.stick");
    const std::string text = avdyn::verilogModels({cell}, avdyn::liberty::read("views/avdyn_tt.lib"));
    EXPECT(text.find("assign Y = (CLK|!(A|B)) ? (!((A|B)&CLK)) : 1'bx;") != std::string::npos);
    EXPECT(text.find("if (!B&CLK) (A => Y)") != std::string::npos);
}

TEST_CASE("a cell missing from the Liberty fails") {
    auto cell = avdyn::parseStick("cells/avd_nor2a_1.stick");
    EXPECT_ERROR(avdyn::verilogModels({cell}, avdyn::liberty::parse(kTable, "case")), "has no cell avd_nor2a_1");
}

TEST_CASE("a cell judged by a testbench gets its ports in the stick order and no behaviour") {
    auto cell = avdyn::parseStick("tests/cases/bench/avd_bench_case.stick");
    const auto library = avdyn::liberty::read("tests/cases/bench/avd_bench_case_tt.lib");
    const std::string text = avdyn::verilogModels({cell}, library);
    const std::string module = "module avd_bench_case (A, B, Y, Z);\n"
                               "  // Judged by testbench somebench, so it has no logic model\n"
                               "  input A;\n  input B;\n  output Y;\n  output Z;\nendmodule\n";
    EXPECT(text.find("`celldefine\n" + module + "`endcelldefine\n") != std::string::npos);
    EXPECT(text.find("assign") == std::string::npos && text.find("specify") == std::string::npos);

    // Refuse a Liberty without the cell, or one that gives it a function
    EXPECT_ERROR(avdyn::verilogModels({cell}, avdyn::liberty::read("views/avdyn_tt.lib")), "has no cell avd_bench_case");
    EXPECT_ERROR(avdyn::verilogModels({cell}, avdyn::liberty::read("tests/cases/bench/with_function.lib")),
                 "tests/cases/bench/avd_bench_case.stick: cell avd_bench_case is judged by testbench somebench, but pin Y of "
                 "its Liberty cell has a function or timing");
}

TEST_MAIN("verilog")
