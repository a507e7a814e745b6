// Boolean expressions of cell functions
#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>

namespace avdyn {

// A parsed expression in the Liberty style: names, 0, 1, !, &, ^, | and parentheses,
// with ! binding tightest and | loosest.
class Expression {
public:
    static Expression parse(const std::string& text);

    const std::set<std::string>& names() const { return names_; }
    bool evaluate(const std::map<std::string, bool>& values) const;
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::set<std::string> names_;
    std::shared_ptr<const Node> root_;
};

}  // namespace avdyn
