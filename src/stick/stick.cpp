// Stick source parser
#include "stick/stick.hpp"

#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

#include "geom/error.hpp"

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

Coord parseWidth(const std::string& text, const std::string& file, int line) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        fail(file, line, "width '" + text + "' is not a number");
    }
    if (used != text.size() || !(value > 0) || value > 100) fail(file, line, "width '" + text + "' is not a width in um");
    Coord width = nm(value);
    if (width % 5 != 0) fail(file, line, "width '" + text + "' is off the 5 nm grid");
    return width;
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
    if (!items.front().contacted || !items.back().contacted)
        fail(file, line, "a strip must start and end with a contacted node");
    return items;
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

    while (std::getline(in, raw)) {
        ++line;
        std::vector<std::string> tokens = words(raw, file, line);
        if (tokens.empty()) continue;
        const std::string& key = tokens[0];
        bool single = key != "pin" && key != "pdiff" && key != "ndiff";
        if (single && !seen.insert(key).second) fail(file, line, "'" + key + "' given twice");

        if (key == "cell") {
            if (tokens.size() != 2 || !isName(tokens[1])) fail(file, line, "usage: cell NAME");
            cell.name = tokens[1];
        } else if (key == "sites") {
            if (tokens.size() != 2) fail(file, line, "usage: sites COUNT");
            try {
                std::size_t used = 0;
                cell.sites = std::stoi(tokens[1], &used);
                if (used != tokens[1].size()) throw std::invalid_argument("trailing");
            } catch (const std::exception&) {
                fail(file, line, "site count '" + tokens[1] + "' is not a whole number");
            }
            if (cell.sites < 1 || cell.sites > 200) fail(file, line, "site count must lie between 1 and 200");
        } else if (key == "pin") {
            if (tokens.size() != 3 || !isName(tokens[1])) fail(file, line, "usage: pin NAME input|output|inout|power|ground");
            StickPort port;
            port.name = tokens[1];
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
        } else if (key == "legal" || key == "precharge") {
            if (tokens.size() != 2) fail(file, line, "usage: " + key + " \"EXPRESSION\"");
            (key == "legal" ? cell.legal : cell.precharge) = tokens[1];
        } else if (key == "pdiff" || key == "ndiff") {
            auto& strip = key == "pdiff" ? cell.pdiff : cell.ndiff;
            if (!strip.empty()) fail(file, line, "'" + key + "' given twice");
            strip = parseStrip(tokens, file, line);
        } else {
            fail(file, line, "unknown statement '" + key + "'");
        }
    }

    // Check completeness
    if (cell.name.empty()) fail(file, line, "no 'cell' statement");
    if (cell.pdiff.empty() || cell.ndiff.empty()) fail(file, line, "both 'pdiff' and 'ndiff' strips are needed");
    bool hasPower = false, hasGround = false;
    for (const auto& p : cell.ports) {
        hasPower |= p.use == PinUse::Power;
        hasGround |= p.use == PinUse::Ground;
    }
    if (!hasPower || !hasGround) fail(file, line, "the cell needs a power and a ground pin");

    // Check that every gate input is a pin
    for (const auto* strip : {&cell.pdiff, &cell.ndiff})
        for (const auto& item : *strip)
            if (item.kind == StickItem::Kind::Gate) {
                const StickPort* p = cell.port(item.net);
                if (!p || p->use != PinUse::Signal || p->direction == PinDirection::Output)
                    fail(file, item.line, "gate '" + item.net + "' is not an input pin");
            }
    return cell;
}

StickCell parseStick(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot read the stick source");
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parseStickText(buffer.str(), path);
}

}  // namespace avdyn
