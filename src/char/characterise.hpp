// Characterisation and Liberty
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "char/arcs.hpp"
#include "char/spice.hpp"
#include "liberty/liberty.hpp"

namespace avdyn::characterise {

using Table = std::vector<std::vector<Timing>>;   // [slew][load]

struct ArcResult {
    Arc arc;
    Table table;
};

struct Capacitance {
    double rise = 0, fall = 0;                    // pF, mean over the side states
    double riseMin = 0, riseMax = 0, fallMin = 0, fallMax = 0;
};

struct Leakage {
    State state;
    double power = 0;              // pW, every source
    double supply = 0;             // pW, VDD alone
    std::vector<double> outputs;   // V, in the order of the cell's outputs
};

struct CellResult {
    std::string name;
    double area = 0;     // um2
    CellLogic logic;
    std::vector<ArcResult> arcs;
    std::map<std::string, Capacitance> capacitance;
    std::vector<Leakage> leakage;
};

// What the kit's Liberty of a corner fixes: the grid, thresholds and limits
struct KitLibrary {
    Grid grid;
    double maxTransition = 0;   // ns
    double nomProcess = 1;

    static KitLibrary read(const liberty::Group& library, const Corner& corner, const std::string& source);
};

// At each point, the side state with the longest delay, with its own slew and energy
Table slowest(const std::vector<Table>& tables);

// Bilinear look-up in a table's values; a point outside the index range fails
double lookup(const std::vector<double>& index1, const std::vector<double>& index2,
              const std::vector<std::vector<double>>& values, double x1, double x2, const std::string& where);

// Leakage in pW and the output levels in each state, from the output levels, the supply current and each input
// source's current. The level must sit at the rail that the function gives, and in a cell judged by a testbench
// every output must sit at one rail or the other.
std::vector<Leakage> leakageResults(const std::vector<State>& states, const std::vector<std::vector<double>>& raw,
                                    const CellLogic& logic, double vdd, const std::string& where);

// Each input pin with the side states in which it toggles for its capacitance
std::vector<std::pair<std::string, State>> capacitanceRuns(const CellLogic& logic);

// Mean and range of the charge-over-swing figures of one pin, in pF
Capacitance summarise(const std::vector<double>& rises, const std::vector<double>& falls, const std::string& where);

std::string libraryName(const Corner& corner, const std::string& library = "avdyn");

void writeLiberty(const std::vector<CellResult>& cells, const Corner& corner, const KitLibrary& kit,
                  const std::string& path, const std::string& library = "avdyn");

struct Options {
    std::vector<Corner> corners;
    std::string netlists = "build/extracted";
    std::string lefs = "build/lef";
    std::string work = "build/char";
    std::string out = "build/views";
    std::string library = "avdyn";
    std::string ngspice = "ngspice";
    std::string pdkRoot;
    std::string kit = "ihp-sg13g2";
    unsigned jobs = 0;
};

// Writes, runs and reads every deck, then writes OUT/LIBRARY_CORNER.lib for each corner
void run(const std::vector<StickCell>& cells, const Options& options, const std::function<void(const std::string&)>& progress);

// Cell area from SIZE in its LEF, in um2
double lefArea(const std::string& path, const std::string& cell);

}  // namespace avdyn::characterise
