// Timing arcs from a cell's function and legal inputs
#include "char/arcs.hpp"

#include "geom/error.hpp"

namespace avdyn::characterise {

const char* edgeName(Edge edge) { return edge == Edge::Rise ? "rise" : "fall"; }

CellLogic CellLogic::fromStick(const StickCell& cell) {
    CellLogic logic;
    logic.name = cell.name;
    logic.stages = cell.stages;
    logic.bench = cell.bench;
    for (const auto& port : cell.ports) {
        if (port.use != PinUse::Signal) continue;
        if (port.direction == PinDirection::Input) logic.inputs.push_back(port.name);
        else if (port.direction == PinDirection::Output) logic.outputs.push_back(port.name);
        else if (!cell.bench.empty())
            throw Error(cell.file + ": pin " + port.name + " of cell " + cell.name +
                        " is inout, and avdyn char can neither drive nor load it");
    }
    if (!cell.bench.empty()) return logic;

    if (cell.function.empty()) throw Error(cell.file + ": cell " + cell.name + " has no function to characterise");
    std::size_t equals = cell.function.find(" = ");
    logic.output = cell.function.substr(0, equals);
    logic.function = Expression::parse(cell.function.substr(equals + 3));
    if (!cell.legal.empty()) logic.legal = Expression::parse(cell.legal);
    return logic;
}

bool CellLogic::isLegal(const State& state) const { return !legal || legal->evaluate(state); }

const Expression& CellLogic::requireFunction(const std::string& need) const {
    if (!function) {
        const std::string judge = bench.empty() ? "" : " is judged by testbench " + bench + " and";
        throw Error("cell " + name + judge + " has no function, so it has no " + need);
    }
    return *function;
}

std::vector<State> legalStates(const CellLogic& logic) {
    std::vector<State> states;
    const std::size_t count = std::size_t{1} << logic.inputs.size();
    for (std::size_t code = 0; code < count; ++code) {
        State state;
        for (std::size_t i = 0; i < logic.inputs.size(); ++i) state[logic.inputs[i]] = (code >> (logic.inputs.size() - 1 - i)) & 1;
        if (logic.isLegal(state)) states.push_back(state);
    }
    return states;
}

std::vector<State> benchStates(const CellLogic& logic) {
    State low, high;
    for (const auto& pin : logic.inputs) {
        low[pin] = false;
        high[pin] = true;
    }
    if (logic.inputs.empty()) return {low};
    return {low, high};
}

std::string condition(const State& state, const std::vector<std::string>& order) {
    std::string text;
    for (const auto& pin : order) {
        auto found = state.find(pin);
        if (found == state.end()) continue;
        if (!text.empty()) text += "&";
        text += (found->second ? "" : "!") + pin;
    }
    return text;
}

std::vector<Arc> enumerateArcs(const CellLogic& logic) {
    logic.requireFunction("timing arcs");
    std::vector<Arc> arcs;
    for (const auto& pin : logic.inputs) {
        std::vector<std::string> side;
        for (const auto& other : logic.inputs)
            if (other != pin) side.push_back(other);
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            // Side states in which this edge moves the output, grouped by the output's edge
            std::map<Edge, Arc> found;
            const std::size_t count = std::size_t{1} << side.size();
            for (std::size_t code = 0; code < count; ++code) {
                State before, after;
                for (std::size_t i = 0; i < side.size(); ++i) before[side[i]] = after[side[i]] = (code >> (side.size() - 1 - i)) & 1;
                before[pin] = edge == Edge::Fall;
                after[pin] = edge == Edge::Rise;
                if (!logic.isLegal(before) || !logic.isLegal(after)) continue;
                bool from = logic.outputAt(before), to = logic.outputAt(after);
                if (from == to) continue;
                Arc& arc = found[to ? Edge::Rise : Edge::Fall];
                arc.pin = pin;
                arc.inputEdge = edge;
                arc.outputEdge = to ? Edge::Rise : Edge::Fall;
                State sideState = before;
                sideState.erase(pin);
                arc.sideStates.push_back(sideState);
            }
            for (auto& [outputEdge, arc] : found) {
                (void)outputEdge;
                for (std::size_t i = 0; i < arc.sideStates.size(); ++i)
                    arc.when += (i ? "|" : "") + condition(arc.sideStates[i], side);
                arcs.push_back(arc);
            }
        }
    }
    return arcs;
}

std::string timingSense(const std::vector<Arc>& arcs, const std::string& pin) {
    bool positive = false, negative = false;
    for (const auto& arc : arcs) {
        if (arc.pin != pin) continue;
        if ((arc.inputEdge == Edge::Rise) == (arc.outputEdge == Edge::Rise)) positive = true;
        else negative = true;
    }
    if (positive && negative) return "non_unate";
    if (positive) return "positive_unate";
    if (negative) return "negative_unate";
    throw Error("pin " + pin + " has no arc");
}

}  // namespace avdyn::characterise
