// ngspice decks and their results
#include "char/spice.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "geom/error.hpp"

namespace avdyn::characterise {

namespace {

// Start of the first input edge, ns
constexpr double kStart = 0.2;
// Longest time step, ns; finer steps come from the truncation error control
constexpr double kMaxStep = 0.2;

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string seconds(double ns) {
    std::ostringstream out;
    out << std::setprecision(9) << ns * 1e-9;
    return out.str();
}

std::string number(double value) {
    std::ostringstream out;
    out << std::setprecision(9) << value;
    return out.str();
}

std::string levelName(const std::string& pin, int index) { return "lvl_" + lower(pin) + "_" + std::to_string(index); }

// Title, models, the cell between its supplies, one PWL source per input and a load on each output
std::string header(const std::string& title, const Models& models, const Corner& corner, const Netlist& netlist,
                   const CellLogic& logic) {
    std::ostringstream deck;
    deck << "* " << title << "\n";
    deck << ".lib " << models.cornerLib << " mos_" << corner.process << "\n";
    deck << ".include " << netlist.path << "\n";
    deck << ".temp " << number(corner.temp) << "\n";
    deck << ".option reltol=1e-4 trtol=1 chgtol=1e-16\n";
    deck << ".param vdd=" << number(corner.vdd) << " ramp=" << seconds(0.05) << " load=1e-15"
         << " t0=" << seconds(kStart) << " t1=" << seconds(10.0) << "\n";
    for (const auto& pin : logic.inputs) {
        deck << ".param";
        for (int i = 0; i < 3; ++i) deck << " " << levelName(pin, i) << "=0";
        deck << "\n";
    }
    deck << "\n";
    deck << "vvdd vdd 0 {vdd}\n";
    deck << "vvss vss 0 0\n";
    for (const auto& pin : logic.inputs) {
        const std::string node = lower(pin);
        deck << "v" << node << " " << node << " 0 pwl(0 {" << levelName(pin, 0) << "} {t0} {" << levelName(pin, 0)
             << "} {t0+ramp} {" << levelName(pin, 1) << "} {t1} {" << levelName(pin, 1) << "} {t1+ramp} {"
             << levelName(pin, 2) << "})\n";
    }
    for (const auto& output : logic.outputs) {
        const std::string suffix = logic.outputs.size() > 1 ? "_" + lower(output) : "";
        deck << "cload" << suffix << " " << lower(output) << " 0 {load}\n";
    }
    deck << "xdut";
    for (const auto& port : netlist.ports) deck << " " << lower(port);
    deck << " " << netlist.cell << "\n\n";
    deck << ".control\n";
    deck << "set num_threads=1\n";
    return deck.str();
}

void setLevels(std::ostringstream& deck, const CellLogic& logic, const Drive& drive, double vdd) {
    for (const auto& pin : logic.inputs) {
        auto found = drive.levels.find(pin);
        if (found == drive.levels.end() || found->second.size() != 3) throw Error("no drive for pin " + pin);
        for (int i = 0; i < 3; ++i) deck << "alterparam " << levelName(pin, i) << "=" << (found->second[i] ? number(vdd) : "0") << "\n";
    }
}

void checkPorts(const Netlist& netlist, const CellLogic& logic) {
    auto has = [&](const std::string& name) {
        return std::any_of(netlist.ports.begin(), netlist.ports.end(),
                           [&](const std::string& port) { return lower(port) == lower(name); });
    };
    std::vector<std::string> needed = logic.inputs;
    needed.insert(needed.end(), logic.outputs.begin(), logic.outputs.end());
    needed.push_back("VDD");
    needed.push_back("VSS");
    for (const auto& name : needed)
        if (!has(name)) throw Error(netlist.path + ": subcircuit " + netlist.cell + " has no port " + name);
}

}  // namespace

Models Models::fromKit(const std::string& pdkRoot, const std::string& kit) {
    if (pdkRoot.empty()) throw Error("PDK_ROOT is not set");
    const std::filesystem::path tech = std::filesystem::path(pdkRoot) / kit / "libs.tech" / "ngspice";
    Models models;
    models.cornerLib = (tech / "models" / "cornerMOSlv.lib").string();
    if (!std::filesystem::exists(models.cornerLib)) throw Error("no model library " + models.cornerLib);

    // The OSDI modules that the kit's .spiceinit loads, with its variables resolved
    const std::string init = (tech / ".spiceinit").string();
    std::ifstream in(init);
    if (!in) throw Error("cannot read the kit's " + init);
    std::string line;
    while (std::getline(in, line)) {
        std::size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line.compare(first, 5, "osdi ") != 0) continue;
        std::size_t open = line.find('\'', first), close = line.rfind('\'');
        if (open == std::string::npos || close <= open) throw Error(init + ": cannot read '" + line + "'");
        std::string path = line.substr(open + 1, close - open - 1);
        for (const auto& [variable, value] : {std::pair<std::string, std::string>{"$PDK_ROOT", pdkRoot}, {"$PDK", kit}}) {
            std::size_t at;
            while ((at = path.find(variable)) != std::string::npos) path.replace(at, variable.size(), value);
        }
        if (!std::filesystem::exists(path)) throw Error(init + ": OSDI module " + path + " does not exist");
        models.osdi.push_back(path);
    }
    if (models.osdi.empty()) throw Error(init + " loads no OSDI module");
    return models;
}

Netlist Netlist::read(const std::string& path, const std::string& cell) {
    std::ifstream in(path);
    if (!in) throw Error("no extracted netlist " + path + " for " + cell + "; run signoff extract first");
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (lower(keyword) != ".subckt" || name != cell) continue;
        Netlist netlist{std::filesystem::absolute(path).string(), cell, {}};
        std::string port;
        while (words >> port)
            if (port.find('=') == std::string::npos) netlist.ports.push_back(port);
        return netlist;
    }
    throw Error(path + " has no subcircuit " + cell);
}

std::string boundedTransient(const std::string& arguments, std::size_t run, std::size_t bound) {
    const std::string count = std::to_string(bound);
    std::ostringstream lines;
    lines << "stop after " << count << "\n";
    lines << "tran " << arguments << "\n";
    lines << "if length(time) >= " << count << "\n";
    lines << "echo \"avdyn_bound " << run << " " << count << "\"\n";
    lines << "quit 3\n";
    lines << "end\n";
    return lines.str();
}

std::string spiceinit(const Models& models) {
    std::string text;
    for (const auto& path : models.osdi) text += "osdi '" + path + "'\n";
    return text;
}

double rampTime(double slew, const Levels& levels) { return slew / (levels.slewUpper - levels.slewLower); }

double settleTime(double load, int stages) {
    if (stages < 1) throw Error("stage count " + std::to_string(stages) + " is not a count of stages");
    return 2.0 * stages + 300.0 * load;
}

double inputCrossing(const Arc& arc, double slew, const Grid& grid) {
    const Levels& input = arc.inputEdge == Edge::Rise ? grid.rise : grid.fall;
    const double ramp = rampTime(slew, input);
    const double share = arc.inputEdge == Edge::Rise ? input.inputThreshold : 1.0 - input.inputThreshold;
    return kStart + ramp * share;
}

Deck tableDeck(const std::string& name, const Models& models, const Corner& corner, const Netlist& netlist,
               const CellLogic& logic, const Arc& arc, const State& side, const Grid& grid) {
    logic.requireFunction("delay table");
    checkPorts(netlist, logic);
    std::ostringstream deck;
    deck << header(netlist.cell + " " + arc.pin + " " + edgeName(arc.inputEdge) + " " + condition(side, logic.inputs) +
                       " at " + corner.name,
                   models, corner, netlist, logic);

    // The pin moves once, the side inputs hold
    Drive drive;
    for (const auto& pin : logic.inputs) {
        if (pin == arc.pin) {
            bool start = arc.inputEdge == Edge::Fall;
            drive.levels[pin] = {start, !start, !start};
        } else {
            bool level = side.at(pin);
            drive.levels[pin] = {level, level, level};
        }
    }
    setLevels(deck, logic, drive, corner.vdd);

    const Levels& input = arc.inputEdge == Edge::Rise ? grid.rise : grid.fall;
    const Levels& output = arc.outputEdge == Edge::Rise ? grid.rise : grid.fall;
    const std::string edge = arc.outputEdge == Edge::Rise ? "rise" : "fall";
    const std::string y = "v(" + lower(logic.output) + ")";
    std::size_t run = 0;
    for (std::size_t i = 0; i < grid.slews.size(); ++i) {
        for (std::size_t j = 0; j < grid.loads.size(); ++j, ++run) {
            const double ramp = rampTime(grid.slews[i], input);
            const double stop = kStart + ramp + settleTime(grid.loads[j], logic.stages);
            deck << "alterparam ramp=" << seconds(ramp) << "\n";
            deck << "alterparam load=" << number(grid.loads[j] * 1e-12) << "\n";
            deck << "alterparam t1=" << seconds(2 * stop) << "\n";
            deck << "reset\n";
            deck << boundedTransient("1e-12 " + seconds(stop) + " 0 " + seconds(kMaxStep), run);
            deck << "meas tran out_mid when " << y << "=" << number(output.outputThreshold * corner.vdd) << " " << edge << "=LAST\n";
            deck << "meas tran out_low when " << y << "=" << number(output.slewLower * corner.vdd) << " " << edge << "=LAST\n";
            deck << "meas tran out_high when " << y << "=" << number(output.slewUpper * corner.vdd) << " " << edge << "=LAST\n";
            deck << "meas tran charge integ i(vvdd) from=0 to=" << seconds(stop) << "\n";
            // The last output point lies a hair before the stop time
            deck << "meas tran final find " << y << " at=" << seconds(stop * 0.999) << "\n";
            deck << "echo \"avdyn_point " << run << " $&out_mid $&out_low $&out_high $&charge $&final\"\n";
        }
    }
    deck << ".endc\n.end\n";
    return {name, deck.str(), "avdyn_point", run, 5};
}

Deck capacitanceDeck(const std::string& name, const Models& models, const Corner& corner, const Netlist& netlist,
                     const CellLogic& logic, const std::vector<std::pair<std::string, State>>& runs, const Grid& grid) {
    checkPorts(netlist, logic);
    std::ostringstream deck;
    deck << header(netlist.cell + " input capacitance at " + corner.name, models, corner, netlist, logic);

    // The pin rises, settles and falls at the second slew of the grid, into the least load
    const double slew = grid.slews.at(std::min<std::size_t>(1, grid.slews.size() - 1));
    const double rampRise = rampTime(slew, grid.rise);
    const double load = grid.loads.front();
    const double t1 = kStart + rampRise + settleTime(load, logic.stages);
    const double stop = t1 + rampRise + settleTime(load, logic.stages);
    deck << "alterparam ramp=" << seconds(rampRise) << "\n";
    deck << "alterparam load=" << number(load * 1e-12) << "\n";
    deck << "alterparam t1=" << seconds(t1) << "\n";
    std::size_t run = 0;
    for (const auto& [pin, side] : runs) {
        Drive drive;
        for (const auto& input : logic.inputs) {
            if (input == pin) drive.levels[input] = {false, true, false};
            else drive.levels[input] = {side.at(input), side.at(input), side.at(input)};
        }
        setLevels(deck, logic, drive, corner.vdd);
        const std::string source = "i(v" + lower(pin) + ")";
        deck << "reset\n";
        deck << boundedTransient("1e-12 " + seconds(stop) + " 0 " + seconds(kMaxStep), run);
        deck << "meas tran charge_rise integ " << source << " from=0 to=" << seconds(t1) << "\n";
        deck << "meas tran charge_fall integ " << source << " from=" << seconds(t1) << " to=" << seconds(stop) << "\n";
        deck << "echo \"avdyn_cap " << run++ << " $&charge_rise $&charge_fall\"\n";
    }
    deck << ".endc\n.end\n";
    return {name, deck.str(), "avdyn_cap", run, 2};
}

Deck leakageDeck(const std::string& name, const Models& models, const Corner& corner, const Netlist& netlist,
                 const CellLogic& logic, const std::vector<State>& states) {
    checkPorts(netlist, logic);
    std::ostringstream deck;
    deck << header(netlist.cell + " leakage at " + corner.name, models, corner, netlist, logic);
    deck << "alterparam load=" << number(1e-15) << "\n";
    std::size_t run = 0;
    for (const auto& state : states) {
        Drive drive;
        for (const auto& pin : logic.inputs) drive.levels[pin] = {state.at(pin), state.at(pin), state.at(pin)};
        setLevels(deck, logic, drive, corner.vdd);
        deck << "reset\n";
        deck << "op\n";
        // The output levels, then the current of the supply and of each input's source
        deck << "echo \"avdyn_leak " << run++;
        for (const auto& output : logic.outputs) deck << " $&v(" << lower(output) << ")";
        deck << " $&vvdd#branch";
        for (const auto& pin : logic.inputs) deck << " $&v" << lower(pin) << "#branch";
        deck << "\"\n";
    }
    deck << ".endc\n.end\n";
    return {name, deck.str(), "avdyn_leak", run, logic.outputs.size() + 1 + logic.inputs.size()};
}

namespace {

// What a terminal shows of a log line, as ngspice ends each progress note with a carriage return
std::string shown(const std::string& line) {
    const std::size_t at = line.rfind('\r');
    return at == std::string::npos ? line : line.substr(at + 1);
}

// The message of a line that says a transient reached the time point bound
bool boundReached(const std::string& line, std::string& message) {
    std::istringstream words(shown(line));
    std::string tag, run, bound;
    if (!(words >> tag) || tag != "avdyn_bound") return false;
    if (words >> run >> bound) message = "run " + run + " reached the bound of " + bound + " time points";
    else message = "a run reached the time point bound ('" + shown(line) + "')";
    return true;
}

}  // namespace

std::string failureReason(const std::string& log) {
    std::istringstream lines(log);
    std::string line, message;
    while (std::getline(lines, line))
        if (boundReached(line, message)) return message;
    lines.clear();
    lines.str(log);
    while (std::getline(lines, line)) {
        if (line.find("Timestep too small") != std::string::npos) return "the simulation did not converge: " + line;
        if (line.find("No convergence") != std::string::npos || line.find("no convergence") != std::string::npos)
            return "the simulation did not converge: " + line;
    }
    lines.clear();
    lines.str(log);
    while (std::getline(lines, line))
        if (line.find("Error") != std::string::npos || line.find("error") != std::string::npos) return line;
    return "";
}

void checkConvergence(const std::string& log, const std::string& logPath) {
    std::istringstream lines(log);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (line.find("Timestep too small") != std::string::npos || line.find("simulation(s) aborted") != std::string::npos)
            throw Error(logPath + ":" + std::to_string(number) + ": the simulation did not converge (" + line + ")");
    }
}

void checkBound(const std::string& log, const std::string& logPath) {
    std::istringstream lines(log);
    std::string line, message;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (boundReached(line, message)) throw Error(logPath + ":" + std::to_string(number) + ": " + message);
    }
}

std::vector<std::vector<double>> readResults(const Deck& deck, const std::string& log, const std::string& logPath) {
    checkBound(log, logPath);
    checkConvergence(log, logPath);
    std::vector<std::vector<double>> results(deck.runs);
    std::vector<bool> seen(deck.runs, false);
    std::istringstream lines(log);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const std::string where = logPath + ":" + std::to_string(number);
        const std::string text = shown(line);
        std::istringstream words(text);
        std::string tag;
        if (!(words >> tag) || tag != deck.tag) continue;
        std::vector<std::string> fields;
        std::string field;
        while (words >> field) fields.push_back(field);
        if (fields.size() != deck.fields + 1)
            throw Error(where + ": expected a run index and " + std::to_string(deck.fields) + " numbers, read '" + text + "'");
        std::vector<double> values;
        for (const auto& word : fields) {
            char* end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (word.empty() || *end != '\0' || !std::isfinite(value))
                throw Error(where + ": '" + word + "' is not a number in '" + text + "'");
            values.push_back(value);
        }
        const double index = values.front();
        if (index < 0 || index >= static_cast<double>(deck.runs) || index != std::floor(index))
            throw Error(where + ": run index " + fields.front() + " is out of range");
        const std::size_t run = static_cast<std::size_t>(index);
        if (seen[run]) throw Error(where + ": run " + fields.front() + " is reported twice");
        seen[run] = true;
        results[run].assign(values.begin() + 1, values.end());
    }
    for (std::size_t run = 0; run < deck.runs; ++run)
        if (!seen[run]) throw Error(logPath + ": no result for run " + std::to_string(run) + " of " + deck.name);
    return results;
}

Timing tablePoint(const std::vector<double>& raw, const Arc& arc, double slew, double load, int stages, const Grid& grid,
                  const Corner& corner, double leakageWatts, const std::string& where) {
    const Levels& input = arc.inputEdge == Edge::Rise ? grid.rise : grid.fall;
    const double middle = raw.at(0) * 1e9, low = raw.at(1) * 1e9, high = raw.at(2) * 1e9;
    const double charge = raw.at(3), final = raw.at(4);

    // The output must end at its rail
    const double target = arc.outputEdge == Edge::Rise ? corner.vdd : 0.0;
    if (std::fabs(final - target) > 0.01 * corner.vdd)
        throw Error(where + ": the output ends at " + number(final) + " V, not within 1% of " + number(target) + " V");

    Timing timing;
    timing.delay = middle - inputCrossing(arc, slew, grid);
    timing.transition = arc.outputEdge == Edge::Rise ? high - low : low - high;
    if (timing.transition <= 0)
        throw Error(where + ": the output's " + std::string(edgeName(arc.outputEdge)) + " crosses its slew thresholds in the wrong order");

    // Energy from the supply, less leakage and the load's C V^2 where the supply charges it
    const double stop = kStart + rampTime(slew, input) + settleTime(load, stages);
    double energy = -charge * corner.vdd - leakageWatts * stop * 1e-9;
    if (arc.outputEdge == Edge::Rise) energy -= load * 1e-12 * corner.vdd * corner.vdd;
    timing.energy = energy * 1e12;
    return timing;
}

}  // namespace avdyn::characterise
