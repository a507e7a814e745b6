// ngspice decks and their results
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/arcs.hpp"

namespace avdyn::characterise {

struct Corner {
    std::string name, process;
    double vdd = 0, temp = 0;
    std::string kitLiberty;
};

// Where the kit's models and OSDI modules lie
struct Models {
    std::string cornerLib;             // cornerMOSlv.lib
    std::vector<std::string> osdi;     // absolute paths, from the kit's .spiceinit

    static Models fromKit(const std::string& pdkRoot, const std::string& kit);
};

// The cell as the extracted netlist declares it
struct Netlist {
    std::string path;
    std::string cell;
    std::vector<std::string> ports;

    static Netlist read(const std::string& path, const std::string& cell);
};

// Input levels of one run: before the first edge, after it, and after the second
struct Drive {
    std::map<std::string, std::vector<bool>> levels;   // pin -> 3 levels
};

struct TablePoint {
    std::size_t slew = 0, load = 0;
};

struct Timing {
    double delay = 0, transition = 0, energy = 0;   // ns, ns, pJ
};

struct Levels {
    double inputThreshold = 0.5, outputThreshold = 0.5, slewLower = 0.2, slewUpper = 0.8;
};

struct Grid {
    std::vector<double> slews, loads;   // ns, pF
    Levels rise, fall;                  // thresholds by the output's (or input's) edge
};

// Accepted time points at which ngspice stops a transient. The longest transient of the library takes 558
// (avd_nor2a_1, A rising in 18.6 ps into 300 fF at tt), and a crawling netlist reaches the bound in seconds.
constexpr std::size_t kTimePointBound = 100000;

// A deck's text and what its run prints, one result line per run
struct Deck {
    std::string name;
    std::string text;
    std::string tag;         // the result lines start with this word
    std::size_t runs = 0;    // result lines expected
    std::size_t fields = 0;  // numbers on each line after the run index
};

std::string spiceinit(const Models& models);

// Control lines of one transient: ngspice stops it at the bound, and a run that reaches the bound prints
// "avdyn_bound RUN BOUND" and quits with status 3. A reset clears the bound, so these lines follow every reset.
std::string boundedTransient(const std::string& arguments, std::size_t run, std::size_t bound = kTimePointBound);

// Full ramp time, in ns, of an input whose thresholds give the slew
double rampTime(double slew, const Levels& levels);

// Settling time after the input edge, in ns, for a load in pF. A chain's slow edge crosses every stage
// before the last one drives the load, so each stage adds the window that a single gate gets at the least load.
double settleTime(double load, int stages);

Deck tableDeck(const std::string& name, const Models& models, const Corner& corner, const Netlist& netlist,
               const CellLogic& logic, const Arc& arc, const State& side, const Grid& grid);

Deck capacitanceDeck(const std::string& name, const Models& models, const Corner& corner, const Netlist& netlist,
                     const CellLogic& logic, const std::vector<std::pair<std::string, State>>& runs, const Grid& grid);

Deck leakageDeck(const std::string& name, const Models& models, const Corner& corner, const Netlist& netlist,
                 const CellLogic& logic, const std::vector<State>& states);

// Why a failed run failed, from its log: the line showing that it did not converge, else the first error line
std::string failureReason(const std::string& log);

// Fails where the log shows a transient that did not converge
void checkConvergence(const std::string& log, const std::string& logPath);

// Fails where the log shows a transient that reached the time point bound
void checkBound(const std::string& log, const std::string& logPath);

// The numbers of every result line, by run index; fails on a missing, repeated or garbled line
std::vector<std::vector<double>> readResults(const Deck& deck, const std::string& log, const std::string& logPath);

// Time at which the input crosses its threshold, in ns
double inputCrossing(const Arc& arc, double slew, const Grid& grid);

// One table point from its raw numbers: output crossings in s, supply charge in C, final level in V
Timing tablePoint(const std::vector<double>& raw, const Arc& arc, double slew, double load, int stages, const Grid& grid,
                  const Corner& corner, double leakageWatts, const std::string& where);

}  // namespace avdyn::characterise
