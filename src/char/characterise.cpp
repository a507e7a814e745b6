// Characterisation and Liberty
#include "char/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <thread>

#include "char/runner.hpp"
#include "geom/error.hpp"

namespace avdyn::characterise {

namespace {

std::string format(double value) {
    std::ostringstream out;
    out << std::setprecision(6) << value;
    return out.str();
}

std::string list(const std::vector<double>& values) {
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + format(values[i]);
    return text;
}

std::string readFile(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read " + path);
    std::ostringstream content;
    content << in.rdbuf();
    return content.str();
}

void writeFile(const std::string& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out) throw Error("cannot write " + path);
}

// A folder name for a side state, such as nB_CLK for !B&CLK
std::string folderName(const std::string& condition) {
    std::string name;
    for (char c : condition) {
        if (c == '!') name += 'n';
        else if (c == '&') name += '_';
        else name += c;
    }
    return name.empty() ? "all" : name;
}

std::string unitText(const liberty::Group& library, const std::string& name) {
    const liberty::Attribute* a = library.attribute(name);
    if (!a) throw Error(library.title() + " has no " + name);
    std::string text;
    for (const auto& v : a->values) text += v;
    return text;
}

struct CellPlan {
    CellLogic logic;
    Netlist netlist;
    double area = 0;
    std::vector<State> states;
    std::vector<Arc> arcs;
    std::vector<std::pair<std::string, State>> capacitanceRuns;
};

struct DeckRun {
    Deck deck;
    std::string folder;
    std::size_t corner = 0, cell = 0;
    int arc = -1;            // index into the cell's arcs, or -1
    std::size_t side = 0;    // index into the arc's side states
};

}  // namespace

std::vector<std::pair<std::string, State>> capacitanceRuns(const CellLogic& logic) {
    std::vector<std::pair<std::string, State>> runs;
    for (const auto& pin : logic.inputs) {
        std::vector<std::string> side;
        for (const auto& other : logic.inputs)
            if (other != pin) side.push_back(other);

        // Hold the other inputs of a cell judged by a testbench all low, then all high. No function tells which side
        // states matter, and every one of them would take 2^(n-1) runs per pin, where the two extremes take two and
        // still give the Liberty a range.
        if (!logic.function) {
            State low, high;
            for (const auto& other : side) {
                low[other] = false;
                high[other] = true;
            }
            runs.push_back({pin, low});
            if (!side.empty()) runs.push_back({pin, high});
            continue;
        }

        for (std::size_t code = 0; code < (std::size_t{1} << side.size()); ++code) {
            State state;
            for (std::size_t i = 0; i < side.size(); ++i) state[side[i]] = (code >> (side.size() - 1 - i)) & 1;
            State low = state, high = state;
            low[pin] = false;
            high[pin] = true;
            if (logic.isLegal(low) && logic.isLegal(high)) runs.push_back({pin, state});
        }
    }
    return runs;
}

KitLibrary KitLibrary::read(const liberty::Group& library, const Corner& corner, const std::string& source) {
    // Units that the tables are written in
    const std::map<std::string, std::string> units = {
        {"time_unit", "1ns"}, {"voltage_unit", "1V"}, {"leakage_power_unit", "1pW"}, {"capacitive_load_unit", "1pf"}};
    for (const auto& [name, expected] : units) {
        std::string text = unitText(library, name);
        if (text != expected) throw Error(source + ": " + name + " is " + text + ", not " + expected);
    }
    if (std::fabs(library.number("nom_voltage") - corner.vdd) > 1e-9)
        throw Error(source + ": nom_voltage is " + library.value("nom_voltage") + " V, but corner " + corner.name +
                    " is at " + format(corner.vdd) + " V");
    if (std::fabs(library.number("nom_temperature") - corner.temp) > 1e-9)
        throw Error(source + ": nom_temperature is " + library.value("nom_temperature") + " C, but corner " +
                    corner.name + " is at " + format(corner.temp) + " C");
    if (library.number("slew_derate_from_library") != 1.0)
        throw Error(source + ": slew_derate_from_library is not 1, which the ramp drive assumes");

    KitLibrary kit;
    kit.nomProcess = library.number("nom_process");
    kit.maxTransition = library.number("default_max_transition");
    for (const auto* group : library.children("lu_table_template")) {
        const auto* v1 = group->attribute("variable_1");
        const auto* v2 = group->attribute("variable_2");
        if (!v1 || !v2 || v1->values.front() != "input_net_transition" || v2->values.front() != "total_output_net_capacitance")
            continue;
        kit.grid.slews = liberty::numbers(group->attribute("index_1")->values.front(), source);
        kit.grid.loads = liberty::numbers(group->attribute("index_2")->values.front(), source);
        break;
    }
    if (kit.grid.slews.empty()) throw Error(source + " has no delay template over input slew and output load");
    for (std::size_t i = 1; i < kit.grid.slews.size(); ++i)
        if (kit.grid.slews[i] <= kit.grid.slews[i - 1]) throw Error(source + ": the slew index does not rise");
    for (std::size_t i = 1; i < kit.grid.loads.size(); ++i)
        if (kit.grid.loads[i] <= kit.grid.loads[i - 1]) throw Error(source + ": the load index does not rise");
    if (kit.grid.slews.back() > kit.maxTransition + 1e-12)
        throw Error(source + ": the slew index runs past default_max_transition");

    for (auto [levels, edge] : {std::pair<Levels*, std::string>{&kit.grid.rise, "rise"}, {&kit.grid.fall, "fall"}}) {
        levels->inputThreshold = library.number("input_threshold_pct_" + edge) / 100.0;
        levels->outputThreshold = library.number("output_threshold_pct_" + edge) / 100.0;
        levels->slewLower = library.number("slew_lower_threshold_pct_" + edge) / 100.0;
        levels->slewUpper = library.number("slew_upper_threshold_pct_" + edge) / 100.0;
        if (levels->slewUpper <= levels->slewLower) throw Error(source + ": the " + edge + " slew thresholds are reversed");
    }
    return kit;
}

Table slowest(const std::vector<Table>& tables) {
    if (tables.empty()) throw Error("no side state to choose from");
    Table result = tables.front();
    for (std::size_t t = 1; t < tables.size(); ++t) {
        if (tables[t].size() != result.size()) throw Error("side-state tables differ in size");
        for (std::size_t i = 0; i < result.size(); ++i) {
            if (tables[t][i].size() != result[i].size()) throw Error("side-state tables differ in size");
            for (std::size_t j = 0; j < result[i].size(); ++j)
                if (tables[t][i][j].delay > result[i][j].delay) result[i][j] = tables[t][i][j];
        }
    }
    return result;
}

double lookup(const std::vector<double>& index1, const std::vector<double>& index2,
              const std::vector<std::vector<double>>& values, double x1, double x2, const std::string& where) {
    auto bracket = [&](const std::vector<double>& index, double x, const char* what) {
        if (index.empty() || x < index.front() || x > index.back())
            throw Error(where + ": " + what + " " + format(x) + " is outside the index range " +
                        (index.empty() ? std::string("(none)") : format(index.front()) + " to " + format(index.back())));
        std::size_t i = 0;
        while (i + 2 < index.size() && x > index[i + 1]) ++i;
        return i;
    };
    const std::size_t i = bracket(index1, x1, "slew");
    const std::size_t j = bracket(index2, x2, "load");
    if (values.size() != index1.size()) throw Error(where + ": the table has " + std::to_string(values.size()) + " rows");
    for (const auto& row : values)
        if (row.size() != index2.size()) throw Error(where + ": a table row has " + std::to_string(row.size()) + " entries");
    if (index1.size() == 1 || index2.size() == 1) throw Error(where + ": a table needs two points in each index");
    const double u = (x1 - index1[i]) / (index1[i + 1] - index1[i]);
    const double v = (x2 - index2[j]) / (index2[j + 1] - index2[j]);
    return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1] +
           u * v * values[i + 1][j + 1];
}

std::vector<Leakage> leakageResults(const std::vector<State>& states, const std::vector<std::vector<double>>& raw,
                                    const CellLogic& logic, double vdd, const std::string& where) {
    if (raw.size() != states.size()) throw Error(where + ": " + std::to_string(raw.size()) + " leakage results for " +
                                                 std::to_string(states.size()) + " states");
    const std::size_t levels = logic.outputs.size();
    std::vector<Leakage> result;
    for (std::size_t k = 0; k < states.size(); ++k) {
        const std::string name = condition(states[k], logic.inputs);
        if (raw[k].size() != levels + 1 + logic.inputs.size())
            throw Error(where + ": the leakage result of state " + name + " has " + std::to_string(raw[k].size()) + " numbers");

        // Power from every source: the supply and each input held high
        const std::vector<double> outputs(raw[k].begin(), raw[k].begin() + static_cast<std::ptrdiff_t>(levels));
        const double supply = -raw[k][levels] * vdd * 1e12;
        double power = supply;
        for (std::size_t i = 0; i < logic.inputs.size(); ++i)
            if (states[k].at(logic.inputs[i])) power -= raw[k][levels + 1 + i] * vdd * 1e12;
        if (power < 0) throw Error(where + ": in state " + name + " the supply takes current in");

        // Check each output level against the function, or against both rails where the cell has none
        for (std::size_t o = 0; o < levels; ++o) {
            const std::string& pin = logic.outputs[o];
            if (logic.function) {
                const double rail = logic.outputAt(states[k]) ? vdd : 0.0;
                if (std::fabs(outputs[o] - rail) > 0.1 * vdd)
                    throw Error(where + ": in state " + name + " " + pin + " settles at " + format(outputs[o]) +
                                " V, not within 10% of " + format(rail) + " V as the function gives");
            } else if (std::fabs(outputs[o]) > 0.1 * vdd && std::fabs(outputs[o] - vdd) > 0.1 * vdd) {
                throw Error(where + ": in state " + name + " " + pin + " settles at " + format(outputs[o]) +
                            " V, within 10% of neither 0 V nor " + format(vdd) + " V");
            }
        }
        result.push_back({states[k], power, supply, outputs});
    }
    return result;
}

Capacitance summarise(const std::vector<double>& rises, const std::vector<double>& falls, const std::string& where) {
    if (rises.empty() || falls.empty()) throw Error(where + " has no capacitance run");
    for (double value : rises)
        if (value <= 0) throw Error(where + " draws no charge as it rises");
    for (double value : falls)
        if (value <= 0) throw Error(where + " returns no charge as it falls");
    Capacitance result;
    for (double value : rises) result.rise += value / static_cast<double>(rises.size());
    for (double value : falls) result.fall += value / static_cast<double>(falls.size());
    result.riseMin = *std::min_element(rises.begin(), rises.end());
    result.riseMax = *std::max_element(rises.begin(), rises.end());
    result.fallMin = *std::min_element(falls.begin(), falls.end());
    result.fallMax = *std::max_element(falls.begin(), falls.end());
    return result;
}

std::string libraryName(const Corner& corner, const std::string& library) {
    std::ostringstream name;
    name << library << "_" << corner.name << "_" << std::fixed << std::setprecision(2) << corner.vdd << "V_"
         << std::setprecision(0) << corner.temp << "C";
    std::string text = name.str();
    std::replace(text.begin(), text.end(), '.', 'p');
    std::replace(text.begin(), text.end(), '-', 'm');
    return text;
}

double lefArea(const std::string& path, const std::string& cell) {
    std::istringstream in(readFile(path));
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string word, name;
        words >> word;
        if (word == "MACRO") {
            words >> name;
            inside = name == cell;
        } else if (inside && word == "SIZE") {
            double width = 0, height = 0;
            std::string by;
            if (!(words >> width >> by >> height) || by != "BY") throw Error(path + ": cannot read '" + line + "'");
            return width * height;
        }
    }
    throw Error(path + " gives no SIZE for " + cell);
}

void writeLiberty(const std::vector<CellResult>& cells, const Corner& corner, const KitLibrary& kit,
                  const std::string& path, const std::string& library) {
    const std::string name = libraryName(corner, library);
    const Grid& grid = kit.grid;
    std::ostringstream lib;
    lib << "/* Generated by avdyn char from ngspice runs on the extracted netlists; do not edit */\n";
    lib << "library (" << name << ") {\n";
    lib << "  delay_model : table_lookup;\n";
    lib << "  time_unit : \"1ns\";\n";
    lib << "  voltage_unit : \"1V\";\n";
    lib << "  current_unit : \"1uA\";\n";
    lib << "  pulling_resistance_unit : \"1kohm\";\n";
    lib << "  leakage_power_unit : \"1pW\";\n";
    lib << "  capacitive_load_unit (1, pf);\n";
    lib << "  nom_process : " << format(kit.nomProcess) << ";\n";
    lib << "  nom_temperature : " << format(corner.temp) << ";\n";
    lib << "  nom_voltage : " << format(corner.vdd) << ";\n";
    for (auto [levels, edge] : {std::pair<const Levels*, std::string>{&grid.rise, "rise"}, {&grid.fall, "fall"}}) {
        lib << "  input_threshold_pct_" << edge << " : " << format(levels->inputThreshold * 100) << ";\n";
        lib << "  output_threshold_pct_" << edge << " : " << format(levels->outputThreshold * 100) << ";\n";
        lib << "  slew_lower_threshold_pct_" << edge << " : " << format(levels->slewLower * 100) << ";\n";
        lib << "  slew_upper_threshold_pct_" << edge << " : " << format(levels->slewUpper * 100) << ";\n";
    }
    lib << "  slew_derate_from_library : 1;\n";
    lib << "  default_max_transition : " << format(kit.maxTransition) << ";\n";
    lib << "  operating_conditions (" << name << ") {\n";
    lib << "    process : " << format(kit.nomProcess) << ";\n";
    lib << "    temperature : " << format(corner.temp) << ";\n";
    lib << "    voltage : " << format(corner.vdd) << ";\n";
    lib << "  }\n";
    lib << "  default_operating_conditions : " << name << ";\n";
    lib << "  lu_table_template (avdyn_delay) {\n";
    lib << "    variable_1 : input_net_transition;\n";
    lib << "    variable_2 : total_output_net_capacitance;\n";
    lib << "    index_1 (\"" << list(grid.slews) << "\");\n";
    lib << "    index_2 (\"" << list(grid.loads) << "\");\n";
    lib << "  }\n";
    lib << "  power_lut_template (avdyn_energy) {\n";
    lib << "    variable_1 : input_transition_time;\n";
    lib << "    variable_2 : total_output_net_capacitance;\n";
    lib << "    index_1 (\"" << list(grid.slews) << "\");\n";
    lib << "    index_2 (\"" << list(grid.loads) << "\");\n";
    lib << "  }\n";

    auto table = [&](const std::string& indent, const std::string& kind, const std::string& tmpl, const Table& values,
                     double Timing::*field) {
        lib << indent << kind << " (" << tmpl << ") {\n";
        lib << indent << "  values ( \\\n";
        for (std::size_t i = 0; i < values.size(); ++i) {
            std::vector<double> row;
            for (const auto& point : values[i]) row.push_back(point.*field);
            lib << indent << "    \"" << list(row) << "\"" << (i + 1 < values.size() ? ", \\\n" : " \\\n");
        }
        lib << indent << "  );\n";
        lib << indent << "}\n";
    };

    for (const auto& cell : cells) {
        lib << "  cell (" << cell.name << ") {\n";
        if (!cell.logic.bench.empty())
            lib << "    /* Judged by testbench " << cell.logic.bench << ", so it has no function and no timing arcs */\n";
        lib << "    area : " << format(cell.area) << ";\n";
        double total = 0;
        for (const auto& leak : cell.leakage) total += leak.power;
        lib << "    cell_leakage_power : " << format(total / static_cast<double>(cell.leakage.size())) << ";\n";
        for (const auto& leak : cell.leakage) {
            lib << "    leakage_power () {\n";
            lib << "      value : " << format(leak.power) << ";\n";
            lib << "      when : \"" << condition(leak.state, cell.logic.inputs) << "\";\n";
            lib << "    }\n";
        }

        // Outputs: a cell judged by a testbench gets their directions alone, and any other cell one timing and
        // one internal_power group for each related pin and condition
        if (!cell.logic.function) {
            for (const auto& output : cell.logic.outputs) {
                lib << "    pin (" << output << ") {\n";
                lib << "      direction : output;\n";
                lib << "    }\n";
            }
        } else {
            lib << "    pin (" << cell.logic.output << ") {\n";
            lib << "      direction : output;\n";
            lib << "      function : \"" << cell.logic.function->text() << "\";\n";
            lib << "      min_capacitance : " << format(grid.loads.front()) << ";\n";
            lib << "      max_capacitance : " << format(grid.loads.back()) << ";\n";
            std::vector<std::pair<std::string, std::string>> groups;
            std::vector<Arc> arcList;
            for (const auto& result : cell.arcs) arcList.push_back(result.arc);
            for (const auto& result : cell.arcs) {
                std::pair<std::string, std::string> key{result.arc.pin, result.arc.when};
                if (std::find(groups.begin(), groups.end(), key) == groups.end()) groups.push_back(key);
            }
            for (const auto& [pin, when] : groups) {
                lib << "      timing () {\n";
                lib << "        related_pin : \"" << pin << "\";\n";
                lib << "        timing_sense : " << timingSense(arcList, pin) << ";\n";
                lib << "        timing_type : combinational;\n";
                lib << "        when : \"" << when << "\";\n";
                lib << "        sdf_cond : \"" << when << "\";\n";
                for (const auto& result : cell.arcs) {
                    if (result.arc.pin != pin || result.arc.when != when) continue;
                    const std::string edge = edgeName(result.arc.outputEdge);
                    table("        ", "cell_" + edge, "avdyn_delay", result.table, &Timing::delay);
                    table("        ", edge + "_transition", "avdyn_delay", result.table, &Timing::transition);
                }
                lib << "      }\n";
            }
            for (const auto& [pin, when] : groups) {
                lib << "      internal_power () {\n";
                lib << "        related_pin : \"" << pin << "\";\n";
                lib << "        when : \"" << when << "\";\n";
                for (const auto& result : cell.arcs) {
                    if (result.arc.pin != pin || result.arc.when != when) continue;
                    table("        ", std::string(edgeName(result.arc.outputEdge)) + "_power", "avdyn_energy", result.table,
                          &Timing::energy);
                }
                lib << "      }\n";
            }
            lib << "    }\n";
        }

        // Input pins; CLK is a plain input
        for (const auto& pin : cell.logic.inputs) {
            const Capacitance& c = cell.capacitance.at(pin);
            lib << "    pin (" << pin << ") {\n";
            lib << "      direction : input;\n";
            lib << "      capacitance : " << format((c.rise + c.fall) / 2) << ";\n";
            lib << "      rise_capacitance : " << format(c.rise) << ";\n";
            lib << "      rise_capacitance_range (" << format(c.riseMin) << ", " << format(c.riseMax) << ");\n";
            lib << "      fall_capacitance : " << format(c.fall) << ";\n";
            lib << "      fall_capacitance_range (" << format(c.fallMin) << ", " << format(c.fallMax) << ");\n";
            lib << "      max_transition : " << format(kit.maxTransition) << ";\n";
            lib << "    }\n";
        }
        lib << "  }\n";
    }
    lib << "}\n";
    writeFile(path, lib.str());
}

void run(const std::vector<StickCell>& sticks, const Options& options, const std::function<void(const std::string&)>& progress) {
    if (options.corners.empty()) throw Error("no corner given");
    for (std::size_t c = 0; c < options.corners.size(); ++c)
        for (std::size_t d = 0; d < c; ++d)
            if (options.corners[c].name == options.corners[d].name) throw Error("corner " + options.corners[c].name + " is given twice");
    for (std::size_t k = 0; k < sticks.size(); ++k)
        for (std::size_t j = 0; j < k; ++j)
            if (sticks[k].name == sticks[j].name)
                throw Error("cell " + sticks[k].name + " is defined in both " + sticks[j].file + " and " + sticks[k].file);
    const Models models = Models::fromKit(options.pdkRoot, options.kit);

    // Read every input before anything runs
    std::vector<CellPlan> plans;
    for (const auto& stick : sticks) {
        CellPlan plan;
        plan.logic = CellLogic::fromStick(stick);
        plan.netlist = Netlist::read(options.netlists + "/" + stick.name + ".spice", stick.name);
        plan.area = lefArea(options.lefs + "/" + stick.name + ".lef", stick.name);
        // A cell judged by a testbench gets no delay tables, and its leakage is taken in its two extreme states
        if (plan.logic.function) {
            plan.states = legalStates(plan.logic);
            plan.arcs = enumerateArcs(plan.logic);
        } else {
            plan.states = benchStates(plan.logic);
        }
        plan.capacitanceRuns = capacitanceRuns(plan.logic);
        for (const auto& pin : plan.logic.inputs) {
            bool found = false;
            for (const auto& run : plan.capacitanceRuns) found = found || run.first == pin;
            if (!found) throw Error(stick.file + ": pin " + pin + " cannot toggle in any legal state");
        }
        plans.push_back(std::move(plan));
    }
    std::vector<KitLibrary> kits;
    for (const auto& corner : options.corners) kits.push_back(KitLibrary::read(liberty::read(corner.kitLiberty), corner, corner.kitLiberty));

    // Write each deck in its own folder: the delay tables first, as they take longest
    std::vector<DeckRun> runs;
    for (std::size_t c = 0; c < options.corners.size(); ++c) {
        const Corner& corner = options.corners[c];
        for (std::size_t k = 0; k < plans.size(); ++k) {
            const CellPlan& plan = plans[k];
            const std::string base = options.work + "/" + corner.name + "/" + plan.logic.name + "/";
            for (std::size_t a = 0; a < plan.arcs.size(); ++a) {
                const Arc& arc = plan.arcs[a];
                for (std::size_t s = 0; s < arc.sideStates.size(); ++s) {
                    std::vector<std::string> side;
                    for (const auto& pin : plan.logic.inputs)
                        if (pin != arc.pin) side.push_back(pin);
                    const std::string name = arc.pin + "_" + edgeName(arc.inputEdge) + "_" + folderName(condition(arc.sideStates[s], side));
                    runs.push_back({tableDeck(name, models, corner, plan.netlist, plan.logic, arc, arc.sideStates[s], kits[c].grid),
                                    base + name, c, k, static_cast<int>(a), s});
                }
            }
        }
    }
    for (std::size_t c = 0; c < options.corners.size(); ++c) {
        for (std::size_t k = 0; k < plans.size(); ++k) {
            const CellPlan& plan = plans[k];
            const std::string base = options.work + "/" + options.corners[c].name + "/" + plan.logic.name + "/";
            runs.push_back({capacitanceDeck("capacitance", models, options.corners[c], plan.netlist, plan.logic,
                                            plan.capacitanceRuns, kits[c].grid),
                            base + "capacitance", c, k, -1, 0});
            runs.push_back({leakageDeck("leakage", models, options.corners[c], plan.netlist, plan.logic, plan.states),
                            base + "leakage", c, k, -1, 0});
        }
    }
    std::vector<Job> jobs;
    const std::string init = spiceinit(models);
    for (const auto& run : runs) {
        std::filesystem::create_directories(run.folder);
        writeFile(run.folder + "/deck.sp", run.deck.text);
        writeFile(run.folder + "/.spiceinit", init);
        jobs.push_back({run.folder, options.corners[run.corner].name + " " + plans[run.cell].logic.name + " " + run.deck.name});
    }

    // Run them, one thread each, as many at once as there are cores
    unsigned parallel = options.jobs ? options.jobs : std::max(1u, std::thread::hardware_concurrency());
    progress("running " + std::to_string(jobs.size()) + " ngspice decks, " + std::to_string(parallel) + " at once");
    const auto failures = runAll(jobs, options.ngspice, parallel, progress);
    if (!failures.empty()) {
        const Job& job = jobs[failures.front().job];
        const std::string log = job.folder + "/ngspice.log";
        std::string why = failureReason(readFile(log));
        if (why.empty()) why = failureReason(readFile(job.folder + "/ngspice.err"));
        throw Error(job.label + ": " + failures.front().problem + (why.empty() ? "" : " (" + why + ")") + "; see " + log);
    }

    // Read every result
    std::map<std::pair<std::size_t, std::size_t>, std::vector<std::vector<double>>> leakRaw, capRaw;
    std::map<std::tuple<std::size_t, std::size_t, int, std::size_t>, std::vector<std::vector<double>>> tableRaw;
    for (const auto& run : runs) {
        const std::string log = run.folder + "/ngspice.log";
        checkConvergence(readFile(run.folder + "/ngspice.err"), run.folder + "/ngspice.err");
        auto results = readResults(run.deck, readFile(log), log);
        if (run.arc >= 0) tableRaw[{run.corner, run.cell, run.arc, run.side}] = results;
        else if (run.deck.name == "capacitance") capRaw[{run.corner, run.cell}] = results;
        else leakRaw[{run.corner, run.cell}] = results;
    }

    // Turn the raw numbers into Liberty figures
    std::vector<std::vector<CellResult>> corners;
    for (std::size_t c = 0; c < options.corners.size(); ++c) {
        const Corner& corner = options.corners[c];
        const Grid& grid = kits[c].grid;
        std::vector<CellResult> cells;
        for (std::size_t k = 0; k < plans.size(); ++k) {
            const CellPlan& plan = plans[k];
            const std::string where = options.work + "/" + corner.name + "/" + plan.logic.name;
            CellResult cell;
            cell.name = plan.logic.name;
            cell.area = plan.area;
            cell.logic = plan.logic;
            cell.leakage = leakageResults(plan.states, leakRaw.at({c, k}), plan.logic, corner.vdd, where + "/leakage");
            // The energy integral counts VDD alone, so its leakage is VDD's alone
            auto leakageOf = [&](const State& state) {
                for (const auto& leak : cell.leakage)
                    if (leak.state == state) return leak.supply * 1e-12;
                throw Error(where + ": no leakage for state " + condition(state, plan.logic.inputs));
            };

            // Input capacitance: charge over swing on each edge, over the side states of its runs
            const auto& cap = capRaw.at({c, k});
            for (const auto& pin : plan.logic.inputs) {
                std::vector<double> rises, falls;
                for (std::size_t r = 0; r < plan.capacitanceRuns.size(); ++r) {
                    if (plan.capacitanceRuns[r].first != pin) continue;
                    rises.push_back(-cap[r].at(0) / corner.vdd * 1e12);
                    falls.push_back(cap[r].at(1) / corner.vdd * 1e12);
                }
                cell.capacitance[pin] = summarise(rises, falls, where + "/capacitance: pin " + pin);
            }

            // Delay tables: the slowest side state at each point
            for (std::size_t a = 0; a < plan.arcs.size(); ++a) {
                const Arc& arc = plan.arcs[a];
                std::vector<Table> tables;
                for (std::size_t s = 0; s < arc.sideStates.size(); ++s) {
                    State before = arc.sideStates[s], after = arc.sideStates[s];
                    before[arc.pin] = arc.inputEdge == Edge::Fall;
                    after[arc.pin] = arc.inputEdge == Edge::Rise;
                    const double leak = (leakageOf(before) + leakageOf(after)) / 2;
                    const auto& raw = tableRaw.at({c, k, static_cast<int>(a), s});
                    Table table(grid.slews.size(), std::vector<Timing>(grid.loads.size()));
                    std::size_t point = 0;
                    for (std::size_t i = 0; i < grid.slews.size(); ++i)
                        for (std::size_t j = 0; j < grid.loads.size(); ++j, ++point)
                            table[i][j] = tablePoint(raw[point], arc, grid.slews[i], grid.loads[j], plan.logic.stages, grid,
                                                     corner, leak,
                                                     where + " " + arc.pin + " " + edgeName(arc.inputEdge) + " point " +
                                                         std::to_string(point));
                    tables.push_back(table);
                }
                cell.arcs.push_back({arc, slowest(tables)});
            }
            cells.push_back(std::move(cell));
        }
        corners.push_back(std::move(cells));
    }

    // Write only once every corner has its figures
    std::filesystem::create_directories(options.out);
    for (std::size_t c = 0; c < options.corners.size(); ++c) {
        const std::string path = options.out + "/" + options.library + "_" + options.corners[c].name + ".lib";
        writeLiberty(corners[c], options.corners[c], kits[c], path, options.library);
        progress("wrote " + path);
    }
}

}  // namespace avdyn::characterise
