// DRC rule table
#include "rules/rules.hpp"

// Boost.JSON is compiled header-only in this file. Every other source must
// include <boost/json.hpp> only, or the library is defined twice at link time.
#include <boost/json/src.hpp>

#include <fstream>
#include <sstream>

#include "geom/error.hpp"

namespace avdyn {

namespace {

const std::string supportedKit = "ihp-sg13g2";
const std::string deckTable = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";

}  // namespace

RuleTable RuleTable::load(const std::string& path) {
    // Read the file
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("rule table " + path + " cannot be read");
    std::ostringstream text;
    text << in.rdbuf();

    // Parse the document
    boost::system::error_code code;
    boost::json::value document = boost::json::parse(text.str(), code);
    if (code) throw Error("rule table " + path + " is not valid JSON (" + code.message() + ")");

    const boost::json::object* top = document.if_object();
    const boost::json::value* rules = top ? top->if_contains("drc_rules") : nullptr;
    if (!rules || !rules->is_object()) throw Error("rule table " + path + " has no \"drc_rules\" object");

    // Keep string values and fail only when such a rule is asked for, because the
    // kit's own table has "No value" in place of a number for LBE_h.
    RuleTable table;
    table.source_ = path;
    for (const auto& entry : rules->get_object()) {
        std::string name(entry.key());
        const boost::json::value& value = entry.value();
        if (value.is_number())
            table.values_[name] = value.to_number<double>();
        else if (value.is_string())
            table.placeholders_[name] = std::string(value.get_string());
        else
            throw Error("rule table " + path + ": rule '" + name + "' is not a number");
    }
    return table;
}

std::string RuleTable::kitPath(const std::string& pdkRoot, const std::string& kit) {
    if (pdkRoot.empty()) throw Error("PDK_ROOT is not set, so the kit's rule table cannot be found");
    if (kit != supportedKit) throw Error("kit '" + kit + "' is not supported (only " + supportedKit + ")");

    std::string root = pdkRoot;
    while (root.size() > 1 && root.back() == '/') root.pop_back();
    return root + "/" + kit + "/" + deckTable;
}

double RuleTable::um(const std::string& rule) const {
    auto found = values_.find(rule);
    if (found != values_.end()) return found->second;

    auto placeholder = placeholders_.find(rule);
    if (placeholder != placeholders_.end())
        throw Error("rule '" + rule + "' in " + source_ + " is not a number ('" + placeholder->second + "')");
    throw Error("rule '" + rule + "' is not in " + source_);
}

Coord RuleTable::nm(const std::string& rule) const { return avdyn::nm(um(rule)); }

bool RuleTable::has(const std::string& rule) const {
    return values_.count(rule) > 0 || placeholders_.count(rule) > 0;
}

}  // namespace avdyn
