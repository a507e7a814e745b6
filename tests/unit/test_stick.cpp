// Stick parser tests
#include <string>

#include "check.hpp"
#include "geom/error.hpp"
#include "stick/stick.hpp"

using avdyn::parseStick;
using avdyn::parseStickText;
using avdyn::StickItem;

namespace {

const std::string kHeader =
    "cell t\nsites 5\npin Y output\npin A input\npin B input\npin VDD power\npin VSS ground\n";
const std::string kStrips = "pdiff VDD A/0.30 ~m B/0.30 Y\nndiff VSS A/0.74 Y B/0.74 VSS\n";

avdyn::StickCell parse(const std::string& body) { return parseStickText(body, "case.stick"); }

}  // namespace

TEST_CASE("reads the avd_nor2a_1 source") {
    auto cell = parseStick("cells/avd_nor2a_1.stick");
    EXPECT(cell.name == "avd_nor2a_1");
    EXPECT(cell.sites == 0);
    EXPECT(cell.ports.size() == 6);
    EXPECT(cell.ports[0].name == "Y" && cell.ports[0].direction == avdyn::PinDirection::Output);
    EXPECT(cell.port("VDD")->use == avdyn::PinUse::Power);
    EXPECT(cell.function == "Y = !((A|B)&CLK)");
    EXPECT(cell.legal == "CLK|!(A|B)");
    EXPECT(cell.precharge == "!CLK");
    EXPECT(cell.pdiff.size() == 7);
    EXPECT(cell.pdiff[1].kind == StickItem::Kind::Gate && cell.pdiff[1].width == 300);
    EXPECT(!cell.pdiff[2].contacted && cell.pdiff[2].net == "net1");
    EXPECT(cell.pdiff[4].net == "Y" && cell.pdiff[4].contacts == StickItem::Contacts::Inner);
    EXPECT(cell.pdiff[6].contacts == StickItem::Contacts::Outer);
    EXPECT(cell.ndiff[2].contacts == StickItem::Contacts::All);
}

TEST_CASE("reads a minimal source") {
    auto cell = parse(kHeader + kStrips);
    EXPECT(cell.ndiff[1].width == 740);
}

TEST_CASE("a missing file names the file") {
    EXPECT_ERROR(parseStick("tests/cases/stick/no_such.stick"), "no_such.stick");
}

TEST_CASE("an unknown statement names file and line") {
    EXPECT_ERROR(parse(kHeader + "wire A B\n" + kStrips), "case.stick:8: unknown statement 'wire'");
}

TEST_CASE("a gate where a node belongs fails") {
    EXPECT_ERROR(parse(kHeader + "pdiff A/0.3 VDD B/0.3 Y\nndiff VSS A/0.74 Y\n"), "case.stick:8: expected a diffusion node");
}

TEST_CASE("two nodes in a row fail") {
    EXPECT_ERROR(parse(kHeader + "pdiff VDD Y A/0.3 Y\nndiff VSS A/0.74 Y\n"), "expected a gate/width after 'VDD'");
}

TEST_CASE("a strip ending in a gate fails") {
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/0.3 Y B/0.3\nndiff VSS A/0.74 Y\n"), "must end with a diffusion node");
}

TEST_CASE("an uncontacted end node fails") {
    EXPECT_ERROR(parse(kHeader + "pdiff ~VDD A/0.3 Y\nndiff VSS A/0.74 Y\n"), "start and end with a contacted node");
}

TEST_CASE("a garbled width fails") {
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/abc Y\nndiff VSS A/0.74 Y\n"), "width 'abc' is not a number");
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/0.3x Y\nndiff VSS A/0.74 Y\n"), "is not a width");
}

TEST_CASE("a width just off the 5 nm grid fails") {
    auto cell = parse(kHeader + "pdiff VDD A/0.305 Y\nndiff VSS A/0.74 Y\n");
    EXPECT(cell.pdiff[1].width == 305);
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/0.304 Y\nndiff VSS A/0.74 Y\n"), "off the 5 nm grid");
}

TEST_CASE("the site count is bounded") {
    std::string body = kHeader.substr(kHeader.find("pin"));
    EXPECT(parse("cell t\nsites 200\n" + body + kStrips).sites == 200);
    EXPECT_ERROR(parse("cell t\nsites 201\n" + body + kStrips), "between 1 and 200");
    EXPECT_ERROR(parse("cell t\nsites 0\n" + body + kStrips), "between 1 and 200");
    EXPECT_ERROR(parse("cell t\nsites 5.5\n" + body + kStrips), "not a whole number");
    EXPECT(parse("cell t\n" + body + kStrips).sites == 0);
}

TEST_CASE("a gate that is no input pin fails") {
    EXPECT_ERROR(parse(kHeader + "pdiff VDD Q/0.3 Y\nndiff VSS A/0.74 Y\n"), "gate 'Q' is not an input pin");
    EXPECT_ERROR(parse(kHeader + "pdiff VDD Y/0.3 Y\nndiff VSS A/0.74 Y\n"), "gate 'Y' is not an input pin");
}

TEST_CASE("repeated statements fail") {
    EXPECT_ERROR(parse(kHeader + "pin A input\n" + kStrips), "pin A given twice");
    EXPECT_ERROR(parse(kHeader + kStrips + "pdiff VDD A/0.3 Y\n"), "'pdiff' given twice");
    EXPECT_ERROR(parse("cell t\n" + kHeader + kStrips), "'cell' given twice");
}

TEST_CASE("a source without supplies fails") {
    EXPECT_ERROR(parse("cell t\nsites 2\npin A input\npin Y output\n" + std::string("pdiff Y A/0.3 Y\nndiff Y A/0.3 Y\n")),
                 "power and a ground pin");
}

TEST_CASE("an unterminated string fails") {
    EXPECT_ERROR(parse(kHeader + "legal \"A|B\n" + kStrips), "case.stick:8: unterminated string");
}

TEST_MAIN("stick")
