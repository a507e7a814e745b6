// Liberty reader
#pragma once

#include <string>
#include <vector>

namespace avdyn::liberty {

// A simple attribute (name : value;) or a complex one (name (v1, v2);), values unquoted
struct Attribute {
    std::string name;
    std::vector<std::string> values;
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;
    std::vector<std::string> args;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    const Attribute* attribute(const std::string& name) const;
    // The one value of a simple attribute; throws naming the group when it is missing
    const std::string& value(const std::string& name) const;
    double number(const std::string& name) const;
    std::vector<const Group*> children(const std::string& type) const;
    const Group* child(const std::string& type, const std::string& arg) const;
    std::string title() const;
};

Group parse(const std::string& text, const std::string& source);
Group read(const std::string& path);

// The entries of a quoted list such as "0.1, 0.2", trimmed
std::vector<std::string> items(const std::string& list, const std::string& where);

// The numbers of a quoted list such as "0.1, 0.2"
std::vector<double> numbers(const std::string& list, const std::string& where);

// A table's values ("row", "row", ...) as rows of numbers
std::vector<std::vector<double>> table(const Group& group);

}  // namespace avdyn::liberty
