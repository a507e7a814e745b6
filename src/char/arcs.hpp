// Timing arcs from a cell's function and legal inputs
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "logic/expression.hpp"
#include "stick/stick.hpp"

namespace avdyn::characterise {

using State = std::map<std::string, bool>;

enum class Edge { Rise, Fall };

const char* edgeName(Edge edge);

struct CellLogic {
    std::string name;
    std::string output;                // the output of the function, none in a cell judged by a testbench
    std::vector<std::string> inputs;   // in the stick source's pin order
    std::vector<std::string> outputs;  // likewise
    std::optional<Expression> function;
    std::optional<Expression> legal;
    int stages = 1;                    // stages on the longest path from an input to the output
    std::string bench;                 // the testbench that judges a cell without a function

    static CellLogic fromStick(const StickCell& cell);
    bool isLegal(const State& state) const;
    bool outputAt(const State& state) const { return requireFunction("output level").evaluate(state); }
    // The function; a cell judged by a testbench fails, naming what needed it
    const Expression& requireFunction(const std::string& need) const;
};

// One edge of one input, with every side state in which it moves the output
struct Arc {
    std::string pin;
    Edge inputEdge = Edge::Rise;
    Edge outputEdge = Edge::Fall;
    std::vector<State> sideStates;
    std::string when;   // the side states as a Liberty condition
};

// Every state of the inputs that the legal expression allows, in binary order of the input list
std::vector<State> legalStates(const CellLogic& logic);

// The states of a cell judged by a testbench: every input low, then every input high
std::vector<State> benchStates(const CellLogic& logic);

// An arc exists where the pin's edge moves the output and the state is legal on both sides of the edge
std::vector<Arc> enumerateArcs(const CellLogic& logic);

// A state as a Liberty condition over the given pins, such as "!B&CLK"
std::string condition(const State& state, const std::vector<std::string>& order);

// positive_unate, negative_unate or non_unate for the arcs of one pin
std::string timingSense(const std::vector<Arc>& arcs, const std::string& pin);

}  // namespace avdyn::characterise
