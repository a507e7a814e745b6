// Stick source parser
#include "stick/stick.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "geom/error.hpp"
#include "logic/expression.hpp"

namespace avdyn {

namespace {

[[noreturn]] void fail(const std::string& file, int line, const std::string& message) {
    throw Error(file + ":" + std::to_string(line) + ": " + message);
}

bool isName(const std::string& word) {
    if (word.empty() || !(std::isalpha(static_cast<unsigned char>(word[0])) || word[0] == '_')) return false;
    for (char c : word)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
    return true;
}

// Split a line into words; a double-quoted string is one word without its quotes.
std::vector<std::string> words(const std::string& text, const std::string& file, int line) {
    std::vector<std::string> out;
    std::size_t i = 0;
    while (i < text.size()) {
        if (std::isspace(static_cast<unsigned char>(text[i]))) { ++i; continue; }
        if (text[i] == '#') break;
        if (text[i] == '"') {
            std::size_t end = text.find('"', i + 1);
            if (end == std::string::npos) fail(file, line, "unterminated string");
            out.push_back(text.substr(i + 1, end - i - 1));
            i = end + 1;
            continue;
        }
        std::size_t end = i;
        while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '#') ++end;
        out.push_back(text.substr(i, end - i));
        i = end;
    }
    return out;
}

// Read the width exactly, so that no value is rounded onto the grid
Coord parseWidth(const std::string& text, const std::string& file, int line) {
    std::size_t dot = text.find('.');
    std::string whole = text.substr(0, dot);
    std::string fraction = dot == std::string::npos ? "" : text.substr(dot + 1);
    auto digits = [](const std::string& part) {
        for (char c : part)
            if (!std::isdigit(static_cast<unsigned char>(c))) return false;
        return true;
    };
    bool anyDigit = false;
    for (char c : text) anyDigit |= std::isdigit(static_cast<unsigned char>(c)) != 0;
    if (!anyDigit) fail(file, line, "width '" + text + "' is not a number");
    if (!digits(whole) || !digits(fraction) || whole.size() > 3) fail(file, line, "width '" + text + "' is not a width in um");

    while (fraction.size() > 3 && fraction.back() == '0') fraction.pop_back();
    if (fraction.size() > 3) fail(file, line, "width '" + text + "' is no whole number of nm, so it is off the 5 nm grid");
    fraction.resize(3, '0');
    Coord width = std::stoll(whole.empty() ? "0" : whole) * 1000 + std::stoll(fraction);
    if (width <= 0 || width > 100000) fail(file, line, "width '" + text + "' is not a width in um");
    if (width % 5 != 0) fail(file, line, "width '" + text + "' is off the 5 nm grid");
    return width;
}

// Read a whole number from 1 to most
int count(const std::string& text, const std::string& what, int most, const std::string& file, int line) {
    int value = 0;
    try {
        std::size_t used = 0;
        value = std::stoi(text, &used);
        if (used != text.size()) throw std::invalid_argument("trailing");
    } catch (const std::exception&) {
        fail(file, line, what + " '" + text + "' is not a whole number");
    }
    if (value < 1 || value > most) fail(file, line, what + " must lie between 1 and " + std::to_string(most));
    return value;
}

// Parse one strip: node gate node gate ... node.
std::vector<StickItem> parseStrip(const std::vector<std::string>& tokens, const std::string& file, int line) {
    std::vector<StickItem> items;
    for (std::size_t i = 1; i < tokens.size(); ++i) {
        const std::string& token = tokens[i];
        StickItem item;
        item.line = line;
        std::size_t slash = token.find('/');
        if (slash != std::string::npos) {
            item.kind = StickItem::Kind::Gate;
            item.net = token.substr(0, slash);
            item.width = parseWidth(token.substr(slash + 1), file, line);
        } else if (!token.empty() && token[0] == '~') {
            item.net = token.substr(1);
            item.contacted = false;
        } else {
            item.net = token;
            std::size_t under = token.rfind('_');
            if (under != std::string::npos) {
                std::string suffix = token.substr(under + 1);
                if (suffix == "out" || suffix == "in") {
                    item.net = token.substr(0, under);
                    item.contacts = suffix == "out" ? StickItem::Contacts::Outer : StickItem::Contacts::Inner;
                }
            }
        }
        if (!isName(item.net)) fail(file, line, "'" + token + "' is not a node, ~node or gate/width");
        bool expectGate = items.size() % 2 == 1;
        if ((item.kind == StickItem::Kind::Gate) != expectGate)
            fail(file, line, expectGate ? "expected a gate/width after '" + items.back().net + "', found '" + token + "'"
                                        : "expected a diffusion node, found gate '" + token + "'");
        items.push_back(item);
    }
    if (items.size() < 3) fail(file, line, "a strip needs at least one gate between two nodes");
    if (items.size() % 2 == 0) fail(file, line, "a strip must end with a diffusion node");
    return items;
}

bool isInput(const StickCell& cell, const std::string& name) {
    const StickPort* p = cell.port(name);
    return p && p->use == PinUse::Signal && p->direction != PinDirection::Output;
}

// Every name of the function, legal and precharge expressions must be an input pin
void checkExpressions(const StickCell& cell, int legalLine, int prechargeLine) {
    const std::string& file = cell.file;
    std::vector<std::string> outputs;
    for (const auto& p : cell.ports)
        if (p.use == PinUse::Signal && p.direction == PinDirection::Output) outputs.push_back(p.name);

    // Refuse the logic statements beside a testbench, which judges the outputs instead
    if (!cell.bench.empty()) {
        const std::string judged = "a cell judged by testbench " + cell.bench;
        if (!cell.function.empty())
            fail(file, cell.functionLine,
                 "'function' and 'bench' exclude each other, because " + judged + " has no Liberty function");
        if (!cell.legal.empty()) fail(file, legalLine, "'legal' needs a function, and " + judged + " has none");
        if (!cell.precharge.empty()) fail(file, prechargeLine, "'precharge' needs a function, and " + judged + " has none");
        return;
    }
    if (cell.function.empty()) {
        if (!outputs.empty()) throw Error(file + ": no 'function' statement for output pin " + outputs.front());
    } else {
        std::string output = cell.function.substr(0, cell.function.find(' '));
        const StickPort* p = cell.port(output);
        if (!p || p->use != PinUse::Signal || p->direction != PinDirection::Output)
            fail(file, cell.functionLine, "function of " + output + ", which is not an output pin");
        for (const auto& other : outputs)
            if (other != output) fail(file, cell.functionLine, "output pin " + other + " has no function");
    }

    auto check = [&](const std::string& text, int line, const std::string& what) {
        if (text.empty()) return;
        std::set<std::string> names;
        try {
            names = Expression::parse(text).names();
        } catch (const Error& e) {
            fail(file, line, what + ": " + e.what());
        }
        for (const auto& name : names)
            if (!isInput(cell, name)) fail(file, line, what + " names " + name + ", which is not an input pin");
    };
    if (!cell.function.empty())
        check(cell.function.substr(cell.function.find('=') + 2), cell.functionLine, "function");
    check(cell.legal, legalLine, "legal");
    check(cell.precharge, prechargeLine, "precharge");
}

// A signal pin must be a gate or a diffusion node, or it would be metal that drives nothing
void checkPinsReachDevices(const StickCell& cell) {
    std::set<std::string> gates, nodes;
    for (const auto* strip : cell.strips())
        for (const auto& item : *strip) (item.kind == StickItem::Kind::Gate ? gates : nodes).insert(item.net);
    for (const auto& p : cell.ports) {
        if (p.use != PinUse::Signal) continue;
        bool reached = nodes.count(p.name) > 0 || (p.direction != PinDirection::Output && gates.count(p.name) > 0);
        if (!reached)
            fail(cell.file, p.line, "pin " + p.name + " reaches no device: it is no " +
                                        (p.direction == PinDirection::Output ? "diffusion node" : "gate and no diffusion node"));
    }
}

// Every node that is no pin must pass current between two different pins. A misspelt
// output node otherwise leaves a network that leads only back to the rail it came from.
void checkNodesCarryCurrent(const StickCell& cell) {
    struct Device { std::string a, b; };
    std::vector<Device> devices;
    std::map<std::string, int> firstLine;
    for (const auto* strip : cell.strips())
        for (std::size_t i = 0; i < strip->size(); ++i) {
            const StickItem& item = (*strip)[i];
            if (item.kind == StickItem::Kind::Gate) devices.push_back({(*strip)[i - 1].net, (*strip)[i + 1].net});
            else firstLine.emplace(item.net, item.line);
        }

    // Pins reached from a net without passing the node or another pin
    auto pinsFrom = [&](const std::string& start, const std::string& node) {
        std::set<std::string> pins, seenNets{node, start};
        std::vector<std::string> open{start};
        while (!open.empty()) {
            std::string net = open.back();
            open.pop_back();
            if (cell.port(net)) { pins.insert(net); continue; }
            for (const auto& d : devices)
                for (const auto& [from, to] : {std::pair{d.a, d.b}, std::pair{d.b, d.a}})
                    if (from == net && seenNets.insert(to).second) open.push_back(to);
        }
        return pins;
    };

    std::vector<std::pair<int, std::string>> problems;
    for (const auto& [net, line] : firstLine) {
        if (cell.port(net)) continue;
        std::vector<std::set<std::string>> sides;
        for (const auto& d : devices) {
            if (d.a == d.b) continue;
            if (d.a == net) sides.push_back(pinsFrom(d.b, net));
            if (d.b == net) sides.push_back(pinsFrom(d.a, net));
        }
        if (sides.size() < 2) {
            problems.emplace_back(line, "node " + net + " is no pin and touches only one device terminal");
            continue;
        }
        bool joins = false;
        std::set<std::string> reached;
        for (std::size_t i = 0; i < sides.size(); ++i) {
            reached.insert(sides[i].begin(), sides[i].end());
            for (std::size_t j = i + 1; j < sides.size() && !joins; ++j)
                for (const auto& p : sides[i])
                    for (const auto& q : sides[j]) joins |= p != q;
        }
        if (joins) continue;
        std::string where = reached.empty() ? "to no pin" : "only to " + *reached.begin();
        problems.emplace_back(line, "node " + net + " is no pin and leads " + where + ", so it joins no two pins");
    }
    if (problems.empty()) return;
    std::sort(problems.begin(), problems.end());
    std::string message;
    for (const auto& [line, text] : problems)
        message += (message.empty() ? "" : "\n") + cell.file + ":" + std::to_string(line) + ": " + text;
    throw Error(message);
}

}  // namespace

const StickPort* StickCell::port(const std::string& portName) const {
    for (const auto& p : ports)
        if (p.name == portName) return &p;
    return nullptr;
}

StickCell parseStickText(const std::string& text, const std::string& file) {
    StickCell cell;
    cell.file = file;
    std::istringstream in(text);
    std::string raw;
    int line = 0;
    std::set<std::string> seen;
    int legalLine = 0, prechargeLine = 0;

    while (std::getline(in, raw)) {
        ++line;
        std::vector<std::string> tokens = words(raw, file, line);
        if (tokens.empty()) continue;
        const std::string& key = tokens[0];
        bool single = key != "pin" && key != "pdiff" && key != "ndiff" && key != "upper";
        if (single && !seen.insert(key).second) fail(file, line, "'" + key + "' given twice");

        if (key == "cell") {
            if (tokens.size() != 2 || !isName(tokens[1])) fail(file, line, "usage: cell NAME");
            cell.name = tokens[1];
            cell.cellLine = line;
        } else if (key == "sites") {
            if (tokens.size() != 2) fail(file, line, "usage: sites COUNT");
            cell.sites = count(tokens[1], "site count", 200, file, line);
            cell.sitesLine = line;
        } else if (key == "site") {
            if (tokens.size() != 2 || !isName(tokens[1])) fail(file, line, "usage: site NAME");
            cell.site = tokens[1];
            cell.siteLine = line;
        } else if (key == "ties") {
            if (tokens.size() != 1) fail(file, line, "usage: ties");
            cell.ties = true;
            cell.tiesLine = line;
        } else if (key == "pin") {
            if (tokens.size() != 3 || !isName(tokens[1])) fail(file, line, "usage: pin NAME input|output|inout|power|ground");
            StickPort port;
            port.name = tokens[1];
            port.line = line;
            const std::string& kind = tokens[2];
            if (kind == "input") port.direction = PinDirection::Input;
            else if (kind == "output") port.direction = PinDirection::Output;
            else if (kind == "inout") port.direction = PinDirection::InOut;
            else if (kind == "power") { port.direction = PinDirection::InOut; port.use = PinUse::Power; }
            else if (kind == "ground") { port.direction = PinDirection::InOut; port.use = PinUse::Ground; }
            else fail(file, line, "unknown pin kind '" + kind + "'");
            if (cell.port(port.name)) fail(file, line, "pin " + port.name + " given twice");
            cell.ports.push_back(port);
        } else if (key == "function") {
            if (tokens.size() != 4 || tokens[2] != "=" || !isName(tokens[1])) fail(file, line, "usage: function PIN = \"EXPRESSION\"");
            cell.function = tokens[1] + " = " + tokens[3];
            cell.functionLine = line;
        } else if (key == "bench") {
            if (tokens.size() != 2 || !isName(tokens[1])) fail(file, line, "usage: bench NAME");
            cell.bench = tokens[1];
            cell.benchLine = line;
        } else if (key == "legal" || key == "precharge") {
            if (tokens.size() != 2) fail(file, line, "usage: " + key + " \"EXPRESSION\"");
            (key == "legal" ? cell.legal : cell.precharge) = tokens[1];
            (key == "legal" ? legalLine : prechargeLine) = line;
        } else if (key == "stages") {
            if (tokens.size() != 2) fail(file, line, "usage: stages COUNT");
            cell.stages = count(tokens[1], "stage count", 64, file, line);
            cell.stagesLine = line;
        } else if (key == "pdiff" || key == "ndiff") {
            auto& strip = key == "pdiff" ? cell.pdiff : cell.ndiff;
            if (!strip.empty()) fail(file, line, "'" + key + "' given twice");
            strip = parseStrip(tokens, file, line);
            (key == "pdiff" ? cell.pdiffLine : cell.ndiffLine) = line;
        } else if (key == "upper") {
            if (tokens.size() < 2 || (tokens[1] != "pdiff" && tokens[1] != "ndiff"))
                fail(file, line, "usage: upper pdiff|ndiff NODE GATE NODE ... NODE");
            auto& strip = tokens[1] == "pdiff" ? cell.upperPdiff : cell.upperNdiff;
            if (!strip.empty()) fail(file, line, "'upper " + tokens[1] + "' given twice");
            strip = parseStrip(std::vector<std::string>(tokens.begin() + 1, tokens.end()), file, line);
            if (cell.upperLine == 0) cell.upperLine = line;
        } else {
            fail(file, line, "unknown statement '" + key + "'");
        }
    }

    // Check completeness
    if (cell.name.empty()) throw Error(file + ": no 'cell' statement");
    if (cell.pdiff.empty() != cell.ndiff.empty()) throw Error(file + ": both 'pdiff' and 'ndiff' strips are needed");
    if (cell.upperPdiff.empty() != cell.upperNdiff.empty())
        fail(file, cell.upperLine, "both 'upper pdiff' and 'upper ndiff' strips are needed");
    if (cell.hasUpperHalf() && !cell.hasStrips())
        fail(file, cell.upperLine, "the upper half needs the lower half's 'pdiff' and 'ndiff' strips");
    if (cell.hasUpperHalf() && cell.site.empty())
        fail(file, cell.upperLine, "a cell with an upper half needs the 'site' of its double-height template");
    if (!cell.hasStrips() && cell.sites == 0)
        throw Error(file + ": a cell without diffusion strips needs a 'sites' statement");
    if (cell.hasStrips() && cell.ties)
        fail(file, cell.tiesLine, "'ties' is for a cell without diffusion strips; a single-height cell with strips "
                                  "always has its ties, and a double-height one has none");
    bool hasPower = false, hasGround = false;
    for (const auto& p : cell.ports) {
        hasPower |= p.use == PinUse::Power;
        hasGround |= p.use == PinUse::Ground;
    }
    if (!hasPower || !hasGround) throw Error(file + ": the cell needs a power and a ground pin");

    // Check that every gate is an input pin, a supply or a node driven inside the cell
    std::set<std::string> nodes;
    for (const auto* strip : cell.strips())
        for (const auto& item : *strip)
            if (item.kind == StickItem::Kind::Node) nodes.insert(item.net);
    for (const auto* strip : cell.strips())
        for (const auto& item : *strip)
            if (item.kind == StickItem::Kind::Gate) {
                const StickPort* p = cell.port(item.net);
                bool input = p && p->direction != PinDirection::Output;
                if (!input && !nodes.count(item.net))
                    fail(file, item.line, "gate '" + item.net + "' is no input pin, supply or node of the cell");
            }

    checkExpressions(cell, legalLine, prechargeLine);
    if (!cell.connectionsWaitForTemplate()) checkConnections(cell);
    return cell;
}

void checkConnections(const StickCell& cell) {
    checkPinsReachDevices(cell);
    checkNodesCarryCurrent(cell);
}

StickCell parseStick(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot read the stick source");
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parseStickText(buffer.str(), path);
}

}  // namespace avdyn
