// Characteriser tests
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "char/arcs.hpp"
#include "char/characterise.hpp"
#include "char/runner.hpp"
#include "char/spice.hpp"
#include "check.hpp"
#include "geom/error.hpp"
#include "liberty/liberty.hpp"
#include "scratch.hpp"
#include "stick/stick.hpp"

using namespace avdyn::characterise;

namespace {

std::string kitLiberty(const std::string& name) {
    const char* root = std::getenv("PDK_ROOT");
    return std::string(root ? root : "") + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/" + name + ".lib";
}

const Corner kTypical{"tt", "tt", 1.2, 25, kitLiberty("sg13g2_stdcell_typ_1p20V_25C")};

CellLogic logicOf(const std::string& function, const std::string& legal) {
    std::string text = "cell test_cell\npin Y output\npin A input\npin B input\npin CLK input\npin VDD power\npin VSS ground\n";
    text += "function Y = \"" + function + "\"\n";
    if (!legal.empty()) text += "legal \"" + legal + "\"\n";
    text += "pdiff VDD A/0.30 ~n1 B/0.30 Y_in CLK/0.74 VDD_out\nndiff VSS_out A/0.74 Y B/0.74 VSS_out\n";
    return CellLogic::fromStick(avdyn::parseStickText(text, "test.stick"));
}

const Arc* find(const std::vector<Arc>& arcs, const std::string& pin, Edge edge) {
    for (const auto& arc : arcs)
        if (arc.pin == pin && arc.inputEdge == edge) return &arc;
    return nullptr;
}

Table uniform(double delay, double transition, double energy) {
    return Table(2, std::vector<Timing>(2, Timing{delay, transition, energy}));
}

const KitLibrary& typicalKit() {
    static KitLibrary kit = KitLibrary::read(avdyn::liberty::read(kTypical.kitLiberty), kTypical, kTypical.kitLiberty);
    return kit;
}

Arc risingArc() {
    Arc arc;
    arc.pin = "A";
    arc.inputEdge = Edge::Fall;
    arc.outputEdge = Edge::Rise;
    return arc;
}

}  // namespace

TEST_CASE("the unfooted Type-A NOR has data arcs on both edges and no CLK arc") {
    CellLogic logic = logicOf("!((A|B)&CLK)", "CLK|!(A|B)");
    auto arcs = enumerateArcs(logic);
    EXPECT(arcs.size() == 4);
    const Arc* aRise = find(arcs, "A", Edge::Rise);
    EXPECT(aRise && aRise->outputEdge == Edge::Fall && aRise->when == "!B&CLK");
    const Arc* aFall = find(arcs, "A", Edge::Fall);
    EXPECT(aFall && aFall->outputEdge == Edge::Rise && aFall->when == "!B&CLK");
    EXPECT(find(arcs, "B", Edge::Rise) && find(arcs, "B", Edge::Rise)->when == "!A&CLK");
    EXPECT(!find(arcs, "CLK", Edge::Rise));
    EXPECT(!find(arcs, "CLK", Edge::Fall));
    EXPECT(timingSense(arcs, "A") == "negative_unate");
    EXPECT(legalStates(logic).size() == 5);
}

TEST_CASE("the unheaded Type-B NAND has data arcs only while CLK is low") {
    auto arcs = enumerateArcs(logicOf("!((A&B)|CLK)", "!CLK|(A&B)"));
    EXPECT(arcs.size() == 4);
    EXPECT(find(arcs, "A", Edge::Rise)->when == "B&!CLK");
    EXPECT(find(arcs, "B", Edge::Fall)->when == "A&!CLK");
    EXPECT(!find(arcs, "CLK", Edge::Rise));
    EXPECT(!find(arcs, "CLK", Edge::Fall));
}

TEST_CASE("a footed NOR with no legal restriction gets both CLK edges over three side states") {
    auto arcs = enumerateArcs(logicOf("!((A|B)&CLK)", ""));
    const Arc* clkRise = find(arcs, "CLK", Edge::Rise);
    EXPECT(clkRise && clkRise->outputEdge == Edge::Fall);
    EXPECT(clkRise->sideStates.size() == 3);
    EXPECT(clkRise->when == "!A&B|A&!B|A&B");
    const Arc* clkFall = find(arcs, "CLK", Edge::Fall);
    EXPECT(clkFall && clkFall->outputEdge == Edge::Rise && clkFall->sideStates.size() == 3);
}

TEST_CASE("an XOR input is non-unate") {
    auto arcs = enumerateArcs(logicOf("A^B", ""));
    EXPECT(timingSense(arcs, "A") == "non_unate");
    EXPECT(timingSense(arcs, "B") == "non_unate");
    EXPECT_ERROR(timingSense(arcs, "CLK"), "has no arc");
}

TEST_CASE("the slowest side state is written, whichever comes first") {
    Table slow = uniform(0.30, 0.20, 0.004), fast = uniform(0.10, 0.05, 0.002);
    for (const auto& order : {std::vector<Table>{slow, fast}, std::vector<Table>{fast, slow}}) {
        Table chosen = slowest(order);
        EXPECT_NEAR(chosen[1][1].delay, 0.30, 1e-12);
        EXPECT_NEAR(chosen[1][1].transition, 0.20, 1e-12);
        EXPECT_NEAR(chosen[1][1].energy, 0.004, 1e-12);
    }
}

TEST_CASE("the slowest side state is chosen point by point") {
    Table first = uniform(0.30, 0.20, 0.004), second = uniform(0.10, 0.05, 0.002);
    second[0][1] = Timing{0.50, 0.40, 0.006};
    Table chosen = slowest({first, second});
    EXPECT_NEAR(chosen[0][1].delay, 0.50, 1e-12);
    EXPECT_NEAR(chosen[0][1].transition, 0.40, 1e-12);
    EXPECT_NEAR(chosen[0][0].delay, 0.30, 1e-12);
    EXPECT_ERROR(slowest({}), "no side state");
}

TEST_CASE("a look-up just past the slew index range fails") {
    const KitLibrary& kit = typicalKit();
    std::vector<std::vector<double>> values(kit.grid.slews.size(), std::vector<double>(kit.grid.loads.size(), 1.0));
    values[6][6] = 2.0;
    EXPECT_NEAR(lookup(kit.grid.slews, kit.grid.loads, values, 2.5074, 0.3, "t"), 2.0, 1e-12);
    EXPECT_ERROR(lookup(kit.grid.slews, kit.grid.loads, values, 2.5075, 0.3, "t"), "slew 2.5075 is outside the index range");
    EXPECT_ERROR(lookup(kit.grid.slews, kit.grid.loads, values, 0.0185, 0.3, "t"), "outside the index range");
    EXPECT_ERROR(lookup(kit.grid.slews, kit.grid.loads, values, 1.0, 0.3001, "t"), "load 0.3001 is outside");
}

TEST_CASE("the kit's typical Liberty gives the 7 x 7 grid and its thresholds") {
    const KitLibrary& kit = typicalKit();
    EXPECT(kit.grid.slews.size() == 7 && kit.grid.loads.size() == 7);
    EXPECT_NEAR(kit.grid.slews.front(), 0.0186, 1e-12);
    EXPECT_NEAR(kit.grid.loads.back(), 0.3, 1e-12);
    EXPECT_NEAR(kit.grid.rise.slewLower, 0.2, 1e-12);
    EXPECT_NEAR(kit.grid.fall.slewUpper, 0.8, 1e-12);
    EXPECT_NEAR(kit.maxTransition, 2.5074, 1e-12);
    EXPECT_NEAR(rampTime(0.3294, kit.grid.rise), 0.549, 1e-9);
}

TEST_CASE("a kit Liberty of another corner is refused") {
    Corner slow = kTypical;
    slow.vdd = 1.08;
    EXPECT_ERROR(KitLibrary::read(avdyn::liberty::read(kTypical.kitLiberty), slow, "typ"), "nom_voltage is 1.2 V, but corner tt is at 1.08 V");
}

TEST_CASE("a kit Liberty whose slew index runs just past its limit is refused") {
    EXPECT_ERROR(KitLibrary::read(avdyn::liberty::read("tests/cases/char/slew_past_limit.lib"), kTypical, "case"),
                 "slew index runs past default_max_transition");
}

TEST_CASE("a Liberty with a garbled group fails with its line") {
    EXPECT_ERROR(avdyn::liberty::parse("library (x) {\n  a : 1;\n  cell (y) {\n    b : ;\n  }\n}\n", "case.lib"), "case.lib:4: expected a value");
    EXPECT_ERROR(avdyn::liberty::parse("library (x) {\n  a : 1;\n", "case.lib"), "is not closed");
    EXPECT_ERROR(avdyn::liberty::read("tests/cases/char/no_such.lib"), "cannot read Liberty file");
}

TEST_CASE("result lines are read by run index") {
    Deck deck{"case", "", "avdyn_point", 2, 2};
    auto results = readResults(deck, "noise\navdyn_point 1 3e-10 4\navdyn_point 0 1e-10 2\n", "case.log");
    EXPECT_NEAR(results[0][0], 1e-10, 1e-20);
    EXPECT_NEAR(results[1][1], 4, 1e-12);
}

TEST_CASE("a garbled, short, repeated or missing result line fails") {
    Deck deck{"case", "", "avdyn_point", 2, 2};
    EXPECT_ERROR(readResults(deck, "avdyn_point 0 1e-10 2\navdyn_point 1 3e-1O 4\n", "case.log"), "case.log:2: '3e-1O' is not a number");
    EXPECT_ERROR(readResults(deck, "avdyn_point 0 1e-10 \navdyn_point 1 3e-10 4\n", "case.log"), "case.log:1: expected a run index and 2 numbers");
    EXPECT_ERROR(readResults(deck, "avdyn_point 0 1e-10 2\navdyn_point 0 3e-10 4\n", "case.log"), "reported twice");
    EXPECT_ERROR(readResults(deck, "avdyn_point 0 1e-10 2\n", "case.log"), "no result for run 1");
    EXPECT_ERROR(readResults(deck, "avdyn_point 2 1e-10 2\n", "case.log"), "out of range");
}

TEST_CASE("a deck that does not converge fails") {
    Deck deck{"case", "", "avdyn_point", 1, 2};
    EXPECT_ERROR(readResults(deck, "doAnalyses: TRAN:  Timestep too small; time = 1e-10\navdyn_point 0 1 2\n", "case.log"),
                 "did not converge");
}

TEST_CASE("a run that reaches the time point bound fails with its run and the bound") {
    Deck deck{"case", "", "avdyn_point", 1, 2};
    EXPECT_ERROR(readResults(deck, "avdyn_point 0 1 2\navdyn_bound 0 100000\n", "case.log"),
                 "case.log:2: run 0 reached the bound of 100000 time points");
    EXPECT_ERROR(readResults(deck, " Reference value :  1.1e-10\ravdyn_bound 0 100000\n", "case.log"),
                 "run 0 reached the bound of 100000 time points");
    EXPECT_ERROR(readResults(deck, "avdyn_point 0 1 2\navdyn_bound\n", "case.log"), "reached the time point bound");
    EXPECT(failureReason("tran simulation interrupted\n Reference value :  1e-10\ravdyn_bound 3 100000\n") ==
           "run 3 reached the bound of 100000 time points");
}

TEST_CASE("a result line after ngspice's progress notes is read") {
    Deck deck{"case", "", "avdyn_point", 1, 2};
    auto results = readResults(deck, " Reference value :  1e-10\r Reference value :  2e-10\ravdyn_point 0 1e-10 2\n", "case.log");
    EXPECT_NEAR(results[0][1], 2, 1e-12);
}

TEST_CASE("every transient of a delay and a capacitance deck is bounded") {
    const char* root = std::getenv("PDK_ROOT");
    const Models models = Models::fromKit(root ? root : "", "ihp-sg13g2");
    const Netlist netlist = Netlist::read("tests/cases/char/nonconverge/avd_nor2a_1.spice", "avd_nor2a_1");
    const CellLogic logic = logicOf("!((A|B)&CLK)", "CLK | !(A|B)");
    const std::vector<Arc> arcs = enumerateArcs(logic);
    const Arc* arc = find(arcs, "A", Edge::Rise);
    EXPECT(arc != nullptr);
    auto count = [](const std::string& text, const std::string& what) {
        std::size_t n = 0;
        for (std::size_t at = text.find(what); at != std::string::npos; at = text.find(what, at + 1)) ++n;
        return n;
    };
    const Deck table = tableDeck("table", models, kTypical, netlist, logic, *arc, arc->sideStates.front(), typicalKit().grid);
    EXPECT(table.runs == 49);
    EXPECT(count(table.text, "\ntran ") == 49);
    EXPECT(count(table.text, "\nreset\nstop after 100000\ntran ") == 49);
    EXPECT(count(table.text, "\nif length(time) >= 100000\n") == 49);
    State side;
    side["B"] = false;
    side["CLK"] = true;
    const std::vector<std::pair<std::string, State>> runs = {{"A", side}};
    const Deck capacitance = capacitanceDeck("capacitance", models, kTypical, netlist, logic, runs, typicalKit().grid);
    EXPECT(count(capacitance.text, "\ntran ") == 1);
    EXPECT(count(capacitance.text, "\nreset\nstop after 100000\ntran ") == 1);
}

TEST_CASE("ngspice finishes a transient just under the bound and stops one at the bound") {
    scratch::Folder folder("avdyn_bound_");
    const Deck counted{"rc", "", "avdyn_count", 1, 1};
    auto simulate = [&](std::size_t bound) {
        const std::string run = scratch::file(folder, std::to_string(bound));
        std::filesystem::create_directories(run);
        scratch::write(run + "/deck.sp", "* rc under a ramp\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.control\nreset\n" +
                                             boundedTransient("1e-12 5e-9", 0, bound) +
                                             "let points = length(time)\necho \"avdyn_count 0 $&points\"\n.endc\n.end\n");
        const auto failures = runAll({{run, "rc"}}, "ngspice", 1, nullptr);
        return std::make_pair(failures.size(), scratch::read(run + "/ngspice.log"));
    };

    // The points that the transient takes with no bound in reach
    const auto [freeFailures, freeLog] = simulate(1000000);
    EXPECT(freeFailures == 0);
    const auto points = static_cast<std::size_t>(readResults(counted, freeLog, "free.log")[0][0]);
    EXPECT(points > 10);

    const auto [underFailures, underLog] = simulate(points + 1);
    EXPECT(underFailures == 0);
    EXPECT_NEAR(readResults(counted, underLog, "under.log")[0][0], static_cast<double>(points), 0.5);

    const auto [atFailures, atLog] = simulate(points);
    EXPECT(atFailures == 1);
    EXPECT_ERROR(readResults(counted, atLog, "at.log"), "run 0 reached the bound of " + std::to_string(points) + " time points");
}

TEST_CASE("a table point turns crossings into delay, slew and energy") {
    const Grid& grid = typicalKit().grid;
    Arc arc = risingArc();
    // Input crosses 50% at 0.2 + 0.549 / 2 ns; output 50% 0.5 ns later, 20% to 80% in 0.3 ns
    const double crossing = inputCrossing(arc, 0.3294, grid);
    EXPECT_NEAR(crossing, 0.2 + 0.2745, 1e-9);
    const double mid = (crossing + 0.5) * 1e-9;
    Timing timing = tablePoint({mid, mid - 0.15e-9, mid + 0.15e-9, -1e-13, 1.2}, arc, 0.3294, 0.0648, 1, grid, kTypical, 0.0, "case");
    EXPECT_NEAR(timing.delay, 0.5, 1e-9);
    EXPECT_NEAR(timing.transition, 0.3, 1e-9);
    // 0.12 pJ from the supply, less C V^2 = 0.0648 pF * 1.44 V^2
    EXPECT_NEAR(timing.energy, 0.12 - 0.0648 * 1.44, 1e-9);
}

TEST_CASE("the settling window grows with the stage count") {
    EXPECT_NEAR(settleTime(0.001, 1), 2.3, 1e-12);
    EXPECT_NEAR(settleTime(0.001, 8), 16.3, 1e-12);
    EXPECT_NEAR(settleTime(0.3, 64), 218.0, 1e-12);
    EXPECT_ERROR(settleTime(0.001, 0), "stage count 0 is not a count of stages");
    EXPECT_ERROR(settleTime(0.001, -1), "stage count -1 is not a count of stages");

    // The leakage is taken off over the whole window, 14 ns longer for eight stages than for one
    const Grid& grid = typicalKit().grid;
    Arc arc = risingArc();
    const double mid = (inputCrossing(arc, 0.3294, grid) + 0.5) * 1e-9;
    const std::vector<double> raw = {mid, mid - 0.15e-9, mid + 0.15e-9, -1e-13, 1.2};
    const double one = tablePoint(raw, arc, 0.3294, 0.0648, 1, grid, kTypical, 1e-6, "case").energy;
    const double eight = tablePoint(raw, arc, 0.3294, 0.0648, 8, grid, kTypical, 1e-6, "case").energy;
    EXPECT_NEAR(one - eight, 1e-6 * 14e-9 * 1e12, 1e-9);
    EXPECT_ERROR(tablePoint(raw, arc, 0.3294, 0.0648, 0, grid, kTypical, 1e-6, "case"), "not a count of stages");
}

TEST_CASE("a DCO slice has data and CLK arcs on both edges and a window of eight stages") {
    const std::string pins = "cell slice\npin OUT output\npin IN input\npin EN input\npin CLK input\npin VDD power\n"
                             "pin VSS ground\nfunction OUT = \"!CLK | (IN & EN)\"\nprecharge \"!CLK\"\n";
    const std::string strips = "pdiff VDD IN/1.12 OUT EN/1.12 VDD\nndiff VSS CLK/0.74 OUT\n";
    const CellLogic logic = CellLogic::fromStick(avdyn::parseStickText(pins + "stages 8\n" + strips, "slice.stick"));
    EXPECT(logic.stages == 8);
    EXPECT(CellLogic::fromStick(avdyn::parseStickText(pins + strips, "slice.stick")).stages == 1);
    EXPECT(legalStates(logic).size() == 8);

    const std::vector<Arc> arcs = enumerateArcs(logic);
    EXPECT(arcs.size() == 6);
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const Arc* in = find(arcs, "IN", edge);
        const Arc* enable = find(arcs, "EN", edge);
        const Arc* clock = find(arcs, "CLK", edge);
        EXPECT(in && enable && clock);
        EXPECT(in->outputEdge == edge && in->when == "EN&CLK");
        EXPECT(enable->outputEdge == edge && enable->when == "IN&CLK");
        EXPECT(clock->outputEdge != edge && clock->when == "!IN&!EN|!IN&EN|IN&!EN");
        EXPECT(clock->sideStates.size() == 3);
    }
    EXPECT(timingSense(arcs, "IN") == "positive_unate");
    EXPECT(timingSense(arcs, "CLK") == "negative_unate");

    // The first point runs for the 31 ps ramp of the 18.6 ps slew and 16.3 ns after it
    const char* root = std::getenv("PDK_ROOT");
    const Models models = Models::fromKit(root ? root : "", "ihp-sg13g2");
    Netlist netlist{"slice.spice", "slice", {"OUT", "IN", "EN", "CLK", "VDD", "VSS"}};
    const Arc* slow = find(arcs, "IN", Edge::Rise);
    const Deck table = tableDeck("table", models, kTypical, netlist, logic, *slow, slow->sideStates.front(), typicalKit().grid);
    EXPECT(table.text.find("\ntran 1e-12 1.6531e-08 0 ") != std::string::npos);

    // The capacitance run falls back after the 161 ps ramp of the grid's second slew and the same 16.3 ns
    State side;
    side["EN"] = true;
    side["CLK"] = true;
    const Deck capacitance = capacitanceDeck("capacitance", models, kTypical, netlist, logic, {{"IN", side}}, typicalKit().grid);
    EXPECT(capacitance.text.find("alterparam t1=1.6661e-08\n") != std::string::npos);
}

TEST_CASE("an output that does not settle or crosses in the wrong order fails") {
    const Grid& grid = typicalKit().grid;
    Arc arc = risingArc();
    EXPECT_ERROR(tablePoint({1e-9, 0.9e-9, 1.1e-9, -1e-13, 1.0}, arc, 0.3294, 0.0648, 1, grid, kTypical, 0.0, "case"), "not within 1%");
    EXPECT_ERROR(tablePoint({1e-9, 1.1e-9, 0.9e-9, -1e-13, 1.2}, arc, 0.3294, 0.0648, 1, grid, kTypical, 0.0, "case"), "wrong order");
}

TEST_CASE("leakage counts every source and the output must sit at its rail") {
    CellLogic logic = logicOf("!((A|B)&CLK)", "CLK|!(A|B)");
    std::vector<State> states = {{{"A", false}, {"B", false}, {"CLK", true}}, {{"A", true}, {"B", false}, {"CLK", true}}};
    // Output level, supply current, then the currents of A, B and CLK
    auto result = leakageResults(states, {{1.2, -40e-12, 0, 0, -5e-12}, {0.0, -30e-12, -2e-12, 0, -5e-12}}, logic, 1.2, "case");
    EXPECT_NEAR(result[0].power, 54.0, 1e-9);
    EXPECT_NEAR(result[0].supply, 48.0, 1e-9);
    EXPECT_NEAR(result[1].power, 44.4, 1e-9);
    EXPECT_NEAR(result[1].supply, 36.0, 1e-9);
    EXPECT_ERROR(leakageResults(states, {{0.5, -40e-12, 0, 0, 0}, {0.0, -30e-12, 0, 0, 0}}, logic, 1.2, "case"), "not within 10%");
    EXPECT_ERROR(leakageResults(states, {{1.2, 40e-12, 0, 0, 0}, {0.0, -30e-12, 0, 0, 0}}, logic, 1.2, "case"), "takes current in");
    EXPECT_ERROR(leakageResults(states, {{1.2, -40e-12}, {0.0, -30e-12, 0, 0, 0}}, logic, 1.2, "case"), "has 2 numbers");
}

TEST_CASE("a missing netlist or subcircuit fails") {
    EXPECT_ERROR(Netlist::read("tests/cases/char/no_such.spice", "avd_nor2a_1"), "run signoff extract first");
    scratch::Folder folder("avdyn_char_");
    const std::string path = scratch::file(folder, "other.spice");
    scratch::write(path, "* other\n.subckt other_cell Y A\n.ends\n");
    EXPECT_ERROR(Netlist::read(path, "avd_nor2a_1"), "has no subcircuit avd_nor2a_1");
    scratch::write(path, "* other\n.subckt avd_nor2a_1 Y A B VDD VSS\n.ends\n");
    Netlist netlist = Netlist::read(path, "avd_nor2a_1");
    EXPECT(netlist.ports.size() == 5);
    CellLogic logic = logicOf("!((A|B)&CLK)", "CLK|!(A|B)");
    EXPECT_ERROR(leakageDeck("leakage", Models{}, kTypical, netlist, logic, legalStates(logic)), "has no port CLK");
}

TEST_CASE("capacitance keeps the least and greatest side state, whichever comes first") {
    for (const auto& rises : {std::vector<double>{0.0016, 0.0020}, std::vector<double>{0.0020, 0.0016}}) {
        Capacitance c = summarise(rises, {0.0019, 0.0017}, "case");
        EXPECT_NEAR(c.rise, 0.0018, 1e-12);
        EXPECT_NEAR(c.riseMin, 0.0016, 1e-12);
        EXPECT_NEAR(c.riseMax, 0.0020, 1e-12);
        EXPECT_NEAR(c.fallMin, 0.0017, 1e-12);
        EXPECT_NEAR(c.fallMax, 0.0019, 1e-12);
    }
    EXPECT_ERROR(summarise({0.0016, -0.0001}, {0.0019}, "pin A"), "pin A draws no charge as it rises");
    EXPECT_ERROR(summarise({}, {0.0019}, "pin A"), "has no capacitance run");
}

namespace {

const std::string kBenchCell = "cell judged\npin A input\npin B input\npin Y output\npin Z output\npin VDD power\n"
                               "pin VSS ground\nbench dco\npdiff Y A/0.74 VDD B/0.74 Z\nndiff Y A/0.5 VSS B/0.5 Z\n";

CellLogic benchLogic() { return CellLogic::fromStick(avdyn::parseStickText(kBenchCell, "judged.stick")); }

}  // namespace

TEST_CASE("a cell judged by a testbench has its pins and no function") {
    const CellLogic logic = benchLogic();
    EXPECT(logic.bench == "dco");
    EXPECT(!logic.function && logic.output.empty());
    EXPECT((logic.inputs == std::vector<std::string>{"A", "B"}));
    EXPECT((logic.outputs == std::vector<std::string>{"Y", "Z"}));
    EXPECT((logicOf("!((A|B)&CLK)", "").outputs == std::vector<std::string>{"Y"}));

    // Refuse an inout signal pin, which no deck drives or loads
    std::string inout = kBenchCell;
    inout.replace(inout.find("pin B input"), 11, "pin B inout");
    EXPECT_ERROR(CellLogic::fromStick(avdyn::parseStickText(inout, "judged.stick")),
                 "judged.stick: pin B of cell judged is inout, and avdyn char can neither drive nor load it");
}

TEST_CASE("a cell judged by a testbench reaches no arc, table or output level") {
    const CellLogic logic = benchLogic();
    EXPECT_ERROR(enumerateArcs(logic), "cell judged is judged by testbench dco and has no function, so it has no timing arcs");
    EXPECT_ERROR(logic.outputAt({{"A", false}, {"B", false}}), "so it has no output level");
    const Netlist netlist{"judged.spice", "judged", {"A", "B", "Y", "Z", "VDD", "VSS"}};
    EXPECT_ERROR(tableDeck("table", Models{}, kTypical, netlist, logic, risingArc(), {{"B", false}}, typicalKit().grid),
                 "so it has no delay table");
}

TEST_CASE("a cell judged by a testbench toggles each input with the others all low, then all high") {
    const auto runs = capacitanceRuns(benchLogic());
    EXPECT(runs.size() == 4);
    EXPECT(runs[0].first == "A" && runs[0].second == (State{{"B", false}}));
    EXPECT(runs[1].first == "A" && runs[1].second == (State{{"B", true}}));
    EXPECT(runs[3].first == "B" && runs[3].second == (State{{"A", true}}));
    const auto states = benchStates(benchLogic());
    EXPECT(states.size() == 2);
    EXPECT(states[0] == (State{{"A", false}, {"B", false}}));
    EXPECT(states[1] == (State{{"A", true}, {"B", true}}));

    // Check that a single input toggles once, with no side state
    const std::string single = "cell one\npin A input\npin Y output\npin VDD power\npin VSS ground\nbench dco\n"
                               "pdiff Y A/0.74 VDD\nndiff Y A/0.5 VSS\n";
    const CellLogic one = CellLogic::fromStick(avdyn::parseStickText(single, "one.stick"));
    EXPECT(capacitanceRuns(one).size() == 1 && capacitanceRuns(one)[0].second.empty());
    EXPECT(benchStates(one).size() == 2);
}

TEST_CASE("the decks of a cell judged by a testbench load and read every output") {
    const char* root = std::getenv("PDK_ROOT");
    const Models models = Models::fromKit(root ? root : "", "ihp-sg13g2");
    const CellLogic logic = benchLogic();
    const Netlist netlist{"judged.spice", "judged", {"A", "B", "Y", "Z", "VDD", "VSS"}};
    const Deck leakage = leakageDeck("leakage", models, kTypical, netlist, logic, benchStates(logic));
    EXPECT(leakage.runs == 2 && leakage.fields == 5);
    EXPECT(leakage.text.find("cload_y y 0 {load}\ncload_z z 0 {load}\n") != std::string::npos);
    EXPECT(leakage.text.find("echo \"avdyn_leak 1 $&v(y) $&v(z) $&vvdd#branch $&va#branch $&vb#branch\"") != std::string::npos);

    // A netlist without one of the outputs is refused
    const Netlist partial{"judged.spice", "judged", {"A", "B", "Y", "VDD", "VSS"}};
    EXPECT_ERROR(capacitanceDeck("capacitance", models, kTypical, partial, logic, capacitanceRuns(logic), typicalKit().grid),
                 "has no port Z");
}

TEST_CASE("every output of a cell judged by a testbench must sit within 10% of a rail") {
    const CellLogic logic = benchLogic();
    const auto states = benchStates(logic);
    // Levels of Y and Z, the supply current, then the currents of A and B
    auto result = leakageResults(states, {{1.2, 1.2, -40e-12, 0, 0}, {0.1199, 1.0801, -30e-12, -1e-12, -2e-12}}, logic, 1.2, "case");
    EXPECT_NEAR(result[0].power, 48.0, 1e-9);
    EXPECT_NEAR(result[1].power, 36.0 + 3.6, 1e-9);
    EXPECT((result[1].outputs == std::vector<double>{0.1199, 1.0801}));
    EXPECT_ERROR(leakageResults(states, {{1.2, 1.2, -40e-12, 0, 0}, {0.1201, 0, -30e-12, 0, 0}}, logic, 1.2, "case"),
                 "case: in state A&B Y settles at 0.1201 V, within 10% of neither 0 V nor 1.2 V");
    EXPECT_ERROR(leakageResults(states, {{1.2, 1.0799, -40e-12, 0, 0}, {0, 0, -30e-12, 0, 0}}, logic, 1.2, "case"),
                 "in state !A&!B Z settles at 1.0799 V");
    EXPECT_ERROR(leakageResults(states, {{1.2, -40e-12, 0, 0}, {0, 0, -30e-12, 0, 0}}, logic, 1.2, "case"), "has 4 numbers");
}

TEST_CASE("the Liberty of a cell judged by a testbench gives its pins, capacitance and leakage only") {
    CellResult cell;
    cell.name = "judged";
    cell.area = 7.2576;
    cell.logic = benchLogic();
    cell.leakage = leakageResults(benchStates(cell.logic), {{1.2, 1.2, -40e-12, 0, 0}, {0, 0, -30e-12, 0, 0}}, cell.logic,
                                  1.2, "case");
    cell.capacitance["A"] = summarise({0.0025, 0.0027}, {0.0024, 0.0026}, "pin A");
    cell.capacitance["B"] = summarise({0.0025, 0.0025}, {0.0024, 0.0024}, "pin B");
    scratch::Folder folder("avdyn_bench_lib_");
    const std::string path = scratch::file(folder, "bench.lib");
    writeLiberty({cell}, kTypical, typicalKit(), path);

    const std::string text = scratch::read(path);
    EXPECT(text.find("    /* Judged by testbench dco, so it has no function and no timing arcs */\n") != std::string::npos);
    for (const char* absent : {"function :", "timing (", "internal_power (", "max_capacitance :"})
        if (text.find(absent) != std::string::npos) check::fail(std::string("the Liberty has '") + absent + "'");

    const auto library = avdyn::liberty::read(path);
    const auto* group = library.child("cell", "judged");
    EXPECT(group != nullptr);
    EXPECT_NEAR(group->number("area"), 7.2576, 1e-9);
    EXPECT_NEAR(group->number("cell_leakage_power"), 42.0, 1e-9);
    EXPECT(group->children("leakage_power").size() == 2);
    EXPECT(group->children("pin").size() == 4);
    for (const char* name : {"Y", "Z"}) {
        const auto* pin = group->child("pin", name);
        EXPECT(pin && pin->value("direction") == "output" && pin->attributes.size() == 1 && pin->groups.empty());
    }
    const auto* a = group->child("pin", "A");
    EXPECT(a && a->value("direction") == "input");
    EXPECT_NEAR(a->number("capacitance"), 0.00255, 1e-12);
    EXPECT(a->attribute("rise_capacitance_range")->values == (std::vector<std::string>{"0.0025", "0.0027"}));
}

TEST_CASE("library names carry the corner, supply and temperature") {
    EXPECT(libraryName(kTypical) == "avdyn_tt_1p20V_25C");
    EXPECT(libraryName(Corner{"ss", "ss", 1.08, 125, ""}) == "avdyn_ss_1p08V_125C");
    EXPECT(libraryName(kTypical, "avdyn_dco") == "avdyn_dco_tt_1p20V_25C");
}

TEST_MAIN("char")
