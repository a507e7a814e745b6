// DRC rule table
#pragma once

#include <map>
#include <string>

#include "geom/layout.hpp"

namespace avdyn {

// Rule values of the kit's DRC deck, looked up under the deck's own names.
class RuleTable {
public:
    static RuleTable load(const std::string& path);
    static std::string kitPath(const std::string& pdkRoot, const std::string& kit);

    double um(const std::string& rule) const;
    Coord nm(const std::string& rule) const;

    // True when the table names the rule, even if its value is not a number.
    bool has(const std::string& rule) const;

    const std::string& source() const { return source_; }

private:
    std::string source_;
    std::map<std::string, double> values_;
    std::map<std::string, std::string> placeholders_;
};

}  // namespace avdyn
