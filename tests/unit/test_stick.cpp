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
    "cell t\nsites 5\npin Y output\npin A input\npin B input\npin VDD power\npin VSS ground\nfunction Y = \"!(A|B)\"\n";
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
    EXPECT(cell.pdiff[1].kind == StickItem::Kind::Gate && cell.pdiff[1].width == 150);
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
    EXPECT_ERROR(parse(kHeader + "wire A B\n" + kStrips), "case.stick:9: unknown statement 'wire'");
}

TEST_CASE("a gate where a node belongs fails") {
    EXPECT_ERROR(parse(kHeader + "pdiff A/0.3 VDD B/0.3 Y\nndiff VSS A/0.74 Y\n"), "case.stick:9: expected a diffusion node");
}

TEST_CASE("two nodes in a row fail") {
    EXPECT_ERROR(parse(kHeader + "pdiff VDD Y A/0.3 Y\nndiff VSS A/0.74 Y\n"), "expected a gate/width after 'VDD'");
}

TEST_CASE("a strip ending in a gate fails") {
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/0.3 Y B/0.3\nndiff VSS A/0.74 Y\n"), "must end with a diffusion node");
}

TEST_CASE("an uncontacted end node is read as such") {
    auto cell = parse(kHeader + "pdiff ~VDD A/0.3 Y B/0.3 VDD\nndiff VSS A/0.74 Y B/0.74 ~VSS\n");
    EXPECT(!cell.pdiff.front().contacted && cell.pdiff.front().net == "VDD");
    EXPECT(!cell.ndiff.back().contacted && cell.ndiff.back().net == "VSS");
    EXPECT(cell.pdiff.back().contacted);
}

TEST_CASE("a garbled width fails") {
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/abc Y\nndiff VSS A/0.74 Y\n"), "width 'abc' is not a number");
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/0.3x Y\nndiff VSS A/0.74 Y\n"), "is not a width");
}

TEST_CASE("a width just off the 5 nm grid fails") {
    auto cell = parse(kHeader + "pdiff VDD A/0.305 Y\nndiff VSS A/0.74 Y B/0.74 VSS\n");
    EXPECT(cell.pdiff[1].width == 305);
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/0.304 Y\nndiff VSS A/0.74 Y B/0.74 VSS\n"), "off the 5 nm grid");
}

TEST_CASE("the site count is bounded") {
    std::string body = kHeader.substr(kHeader.find("pin"));
    EXPECT(parse("cell t\nsites 200\n" + body + kStrips).sites == 200);
    EXPECT_ERROR(parse("cell t\nsites 201\n" + body + kStrips), "between 1 and 200");
    EXPECT_ERROR(parse("cell t\nsites 0\n" + body + kStrips), "between 1 and 200");
    EXPECT_ERROR(parse("cell t\nsites 5.5\n" + body + kStrips), "not a whole number");
    EXPECT(parse("cell t\n" + body + kStrips).sites == 0);
}

TEST_CASE("a gate that is no input pin, supply or node fails") {
    EXPECT_ERROR(parse(kHeader + "pdiff VDD Q/0.3 Y\nndiff VSS A/0.74 Y\n"), "gate 'Q' is no input pin, supply or node of the cell");
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/0.3 ~m B/0.3 Y\nndiff VSS A/0.74 Y B/0.74 VSS q/0.74 VSS\n"),
                 "gate 'q' is no input pin, supply or node of the cell");
}

TEST_CASE("gates may be supplies and inner nodes") {
    auto cell = parse(kHeader + "pdiff VDD A/0.3 m m/0.3 Y VSS/0.3 VDD\nndiff VSS B/0.74 m m/0.74 Y VDD/0.74 VSS\n");
    EXPECT(cell.pdiff[3].net == "m" && cell.pdiff[3].kind == StickItem::Kind::Gate);
    EXPECT(cell.ndiff[5].net == "VDD" && cell.ndiff[5].kind == StickItem::Kind::Gate);
    EXPECT(parse(kHeader + "pdiff VDD Y/0.3 Y\nndiff VSS A/0.74 Y B/0.74 VSS\n").pdiff[1].net == "Y");
}

TEST_CASE("reads the stage count") {
    EXPECT(parse(kHeader + kStrips).stages == 1);
    EXPECT(parse(kHeader + "stages 8\n" + kStrips).stages == 8);
    EXPECT(parse(kHeader + "stages 64\n" + kStrips).stages == 64);
    EXPECT_ERROR(parse(kHeader + "stages 65\n" + kStrips), "between 1 and 64");
    EXPECT_ERROR(parse(kHeader + "stages 0\n" + kStrips), "between 1 and 64");
    EXPECT_ERROR(parse(kHeader + "stages eight\n" + kStrips), "not a whole number");
    EXPECT_ERROR(parse(kHeader + "stages 2\nstages 2\n" + kStrips), "'stages' given twice");
}

TEST_CASE("reads the upper half of a double-height source") {
    const std::string pins = "cell t\nsite AvdynDoubleSite\npin Y output\npin A input\npin VDD power\npin VSS ground\n"
                             "function Y = \"A\"\n";
    const std::string lower = "pdiff VDD A/0.3 m\nndiff VSS A/0.3 m\n";
    const std::string upper = "upper pdiff VDD m/0.3 Y\nupper ndiff VSS m/0.3 Y\n";
    auto cell = parse(pins + lower + upper);
    EXPECT(cell.hasUpperHalf());
    EXPECT(cell.upperPdiff.size() == 3 && cell.upperPdiff[1].net == "m");
    EXPECT(cell.upperNdiff[2].net == "Y");
    EXPECT(cell.upperLine == 10);
    EXPECT_ERROR(parse(pins + lower + "upper pdiff VDD m/0.3 Y\n"), "case.stick:10: both 'upper pdiff' and 'upper ndiff'");
    EXPECT_ERROR(parse(pins + upper), "the upper half needs the lower half");
    EXPECT_ERROR(parse(pins + lower + upper + "upper ndiff VSS m/0.3 Y\n"), "'upper ndiff' given twice");
    EXPECT_ERROR(parse(pins + lower + "upper xdiff VDD m/0.3 Y\n"), "usage: upper pdiff|ndiff");
    EXPECT_ERROR(parse("cell t\n" + pins.substr(pins.find("pin")) + lower + upper), "needs the 'site'");
    EXPECT(parse(pins + "sites 9\n" + lower + upper).sites == 9);
    // The output must be driven in one half at least
    EXPECT_ERROR(parse(pins + lower + "upper pdiff VDD m/0.3 Z\nupper ndiff VSS m/0.3 Z\n"), "pin Y reaches no device");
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
    EXPECT_ERROR(parse(kHeader + "legal \"A|B\n" + kStrips), "case.stick:9: unterminated string");
}

TEST_CASE("widths are read exactly, never rounded onto the grid") {
    const std::string n = "\nndiff VSS A/0.74 Y B/0.74 VSS\n";
    EXPECT(parse(kHeader + "pdiff VDD A/0.74000 Y" + n).pdiff[1].width == 740);
    EXPECT(parse(kHeader + "pdiff VDD A/.5 Y" + n).pdiff[1].width == 500);
    EXPECT(parse(kHeader + "pdiff VDD A/1. Y" + n).pdiff[1].width == 1000);
    EXPECT(parse(kHeader + "pdiff VDD A/0.745 Y" + n).pdiff[1].width == 745);
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/0.7402 Y" + n), "case.stick:9: width '0.7402' is no whole number of nm");
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/0.7450001 Y" + n), "no whole number of nm");
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/0.743 Y" + n), "case.stick:9: width '0.743' is off the 5 nm grid");
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/0.74.0 Y" + n), "is not a width");
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/-0.5 Y" + n), "is not a width");
    EXPECT_ERROR(parse(kHeader + "pdiff VDD A/0 Y" + n), "is not a width");
}

const std::string kPins = "cell t\npin Y output\npin A input\npin B input\npin VDD power\npin VSS ground\n";

TEST_CASE("an output pin needs a function") {
    EXPECT_ERROR(parse(kPins + kStrips), "case.stick: no 'function' statement for output pin Y");
    EXPECT_ERROR(parse(kPins + "function A = \"!B\"\n" + kStrips), "case.stick:7: function of A, which is not an output pin");
    EXPECT_ERROR(parse(kPins + "pin Z output\nfunction Y = \"!(A|B)\"\n" + kStrips), "case.stick:8: output pin Z has no function");
}

const std::string kBenchPins = "cell t\npin A input\npin B input\npin C input\npin Y output\npin Z output\npin W output\n"
                               "pin VDD power\npin VSS ground\n";
const std::string kBenchStrips = "pdiff Y A/0.5 VDD B/0.5 Z VDD/0.5 W C/0.5 VDD\nndiff Y A/0.5 VSS B/0.5 Z VSS/0.5 W C/0.5 VSS\n";

TEST_CASE("a cell judged by a testbench has several outputs and no function") {
    auto cell = parse(kBenchPins + "bench dco\n" + kBenchStrips);
    EXPECT(cell.bench == "dco");
    EXPECT(cell.benchLine == 10);
    EXPECT(cell.function.empty());
    EXPECT(cell.port("W")->direction == avdyn::PinDirection::Output);
    EXPECT(parse(kBenchPins + "bench dco\nstages 3\n" + kBenchStrips).stages == 3);

    // Check that a single output needs no function either, and that the pin checks still run
    EXPECT(parse(kPins + "bench somebench\n" + kStrips).bench == "somebench");
    EXPECT_ERROR(parse(kBenchPins + "bench dco\npdiff Y A/0.5 VDD B/0.5 Z\nndiff Y A/0.5 VSS B/0.5 Z\n"),
                 "case.stick:4: pin C reaches no device");
}

TEST_CASE("several outputs without a testbench are refused as before") {
    EXPECT_ERROR(parse(kBenchPins + kBenchStrips), "case.stick: no 'function' statement for output pin Y");
    EXPECT_ERROR(parse(kBenchPins + "function Y = \"!A\"\n" + kBenchStrips), "case.stick:10: output pin Z has no function");
}

TEST_CASE("a testbench refuses the logic statements beside it") {
    EXPECT_ERROR(parse(kBenchPins + "bench dco\nfunction Y = \"!A\"\n" + kBenchStrips),
                 "case.stick:11: 'function' and 'bench' exclude each other, because a cell judged by testbench dco has no "
                 "Liberty function");
    EXPECT_ERROR(parse(kBenchPins + "function Y = \"!A\"\nbench dco\n" + kBenchStrips), "case.stick:10: 'function' and 'bench'");
    EXPECT_ERROR(parse(kBenchPins + "bench dco\nlegal \"A|B\"\n" + kBenchStrips),
                 "case.stick:11: 'legal' needs a function, and a cell judged by testbench dco has none");
    EXPECT_ERROR(parse(kBenchPins + "bench dco\nprecharge \"!C\"\n" + kBenchStrips),
                 "case.stick:11: 'precharge' needs a function, and a cell judged by testbench dco has none");
}

TEST_CASE("a garbled or repeated bench statement fails") {
    for (const std::string line : {"bench", "bench dco extra", "bench 1dco", "bench dco-4", "bench \"\""})
        EXPECT_ERROR(parse(kBenchPins + line + "\n" + kBenchStrips), "case.stick:10: usage: bench NAME");
    EXPECT_ERROR(parse(kBenchPins + "bench dco\nbench dco\n" + kBenchStrips), "case.stick:11: 'bench' given twice");
}

TEST_CASE("expressions name input pins only") {
    EXPECT_ERROR(parse(kPins + "function Y = \"!(A|C)\"\n" + kStrips), "case.stick:7: function names C, which is not an input pin");
    EXPECT_ERROR(parse(kPins + "function Y = \"!(A|Y)\"\n" + kStrips), "function names Y, which is not an input pin");
    EXPECT_ERROR(parse(kPins + "function Y = \"!(A|B)\"\nlegal \"A|VDD\"\n" + kStrips),
                 "case.stick:8: legal names VDD, which is not an input pin");
    EXPECT_ERROR(parse(kPins + "function Y = \"!(A|B)\"\nprecharge \"!Q\"\n" + kStrips),
                 "case.stick:8: precharge names Q, which is not an input pin");
    EXPECT_ERROR(parse(kPins + "function Y = \"!(A|\"\n" + kStrips), "case.stick:7: function: expression \"!(A|\": an operand is missing");
}

TEST_CASE("a pin that reaches no device fails with its line") {
    EXPECT_ERROR(parse(kPins + "pin CLK input\nfunction Y = \"!(A|B)\"\n" + kStrips),
                 "case.stick:7: pin CLK reaches no device: it is no gate and no diffusion node");
    EXPECT_ERROR(parse(kPins + "function Y = \"!(A|B)\"\npdiff VDD A/0.3 VDD\nndiff VSS B/0.3 VSS\n"),
                 "case.stick:2: pin Y reaches no device: it is no diffusion node");
}

TEST_CASE("a node that leads back to one pin fails") {
    const std::string head = kPins + "function Y = \"!(A|B)\"\n";
    EXPECT_ERROR(parse(head + "pdiff VDD A/0.30 ~m B/0.30 Y\nndiff VSS A/0.74 Z B/0.74 VSS\n"),
                 "case.stick:9: node Z is no pin and leads only to VSS, so it joins no two pins");
    EXPECT_ERROR(parse(head + "pdiff VDD A/0.30 ~m B/0.30 Q VDD/0.3 VDD\nndiff VSS A/0.74 Y B/0.74 VSS\n"),
                 "case.stick:8: node Q is no pin and leads only to VDD");
    EXPECT_ERROR(parse(head + "pdiff VDD A/0.30 ~m B/0.30 Q A/0.3 VDD\nndiff VSS A/0.74 Y B/0.74 VSS\n"),
                 "case.stick:8: node Q is no pin and leads only to VDD");
    EXPECT_ERROR(parse(head + "pdiff VDD A/0.30 ~m B/0.30 Y\nndiff VSS A/0.74 Y B/0.74 W\n"),
                 "case.stick:9: node W is no pin and touches only one device terminal");
}

TEST_CASE("a series node between two pins passes, in either order") {
    const std::string head = kPins + "function Y = \"!(A|B)\"\n";
    EXPECT(parse(head + "pdiff VDD A/0.30 n1 B/0.50 Y\nndiff VSS A/0.74 Y B/0.74 VSS\n").pdiff.size() == 5);
    EXPECT(parse(head + "pdiff Y B/0.50 n1 A/0.30 VDD\nndiff VSS A/0.74 Y B/0.74 VSS\n").pdiff.size() == 5);
}

TEST_CASE("every node that fails is named") {
    const std::string head = kPins + "function Y = \"!(A|B)\"\n";
    try {
        parse(head + "pdiff VDD A/0.30 ~m B/0.30 Q A/0.3 VDD\nndiff VSS A/0.74 Y B/0.74 VSS\n");
        check::fail("no error");
    } catch (const avdyn::Error& e) {
        std::string text = e.what();
        EXPECT(text.find("node Q is no pin") != std::string::npos);
        EXPECT(text.find("node m is no pin") != std::string::npos);
    }
}

TEST_CASE("ties beside strips are refused in single- and double-height sources") {
    const std::string text = "'ties' is for a cell without diffusion strips; a single-height cell with strips always has "
                             "its ties, and a double-height one has none";
    EXPECT_ERROR(parse("cell t\nties\n" + kHeader.substr(kHeader.find("sites")) + kStrips), "case.stick:2: " + text);

    const std::string pins = "cell t\nsite AvdynDoubleSite\nties\npin Y output\npin A input\npin VDD power\n"
                             "pin VSS ground\nfunction Y = \"A\"\n";
    EXPECT_ERROR(parse(pins + "pdiff VDD A/0.3 m\nndiff VSS A/0.3 m\nupper pdiff VDD m/0.3 Y\nupper ndiff VSS m/0.3 Y\n"),
                 "case.stick:3: " + text);

    // Check that a tap keeps its ties
    EXPECT(parse("cell f\nsites 1\nties\npin VDD power\npin VSS ground\n").ties);
}

TEST_CASE("a source with a site and no upper half leaves its pin and node checks to the expander") {
    const std::string pins = "cell t\npin OUT output\npin A input\npin VDD power\npin VSS ground\nfunction OUT = \"A\"\n";
    const std::string lower = "pdiff VDD A/0.3 m\nndiff VSS A/0.3 m\n";

    // Read the lower half alone when the source names a site
    auto cell = parse(pins + "site AvdynDoubleSite\n" + lower);
    EXPECT(cell.connectionsWaitForTemplate());
    EXPECT_ERROR(avdyn::checkConnections(cell), "case.stick:2: pin OUT reaches no device: it is no diffusion node");
    EXPECT(parse(pins + "site CoreSite\n" + lower).connectionsWaitForTemplate());

    // Refuse the same strips at once without a site or beside an upper half
    EXPECT_ERROR(parse(pins + lower), "case.stick:2: pin OUT reaches no device");
    EXPECT_ERROR(parse(pins + "site AvdynDoubleSite\n" + lower + "upper pdiff VDD m/0.3 Z\nupper ndiff VSS m/0.3 Z\n"),
                 "case.stick:2: pin OUT reaches no device");

    // Check a complete source, which passes either way
    auto whole = parse(pins + "site AvdynDoubleSite\n" + lower + "upper pdiff VDD m/0.3 OUT\nupper ndiff VSS m/0.3 OUT\n");
    EXPECT(!whole.connectionsWaitForTemplate());
    avdyn::checkConnections(whole);
}

TEST_MAIN("stick")
