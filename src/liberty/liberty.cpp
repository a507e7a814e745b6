// Liberty reader
#include "liberty/liberty.hpp"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "geom/error.hpp"

namespace avdyn::liberty {

namespace {

struct Token {
    enum class Kind { Word, String, Punct, End };
    Kind kind = Kind::End;
    std::string text;
    int line = 0;
};

class Lexer {
public:
    Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    Token next() {
        skip();
        Token token;
        token.line = line_;
        if (at_ >= text_.size()) return token;
        char c = text_[at_];
        if (c == '"') {
            token.kind = Token::Kind::String;
            ++at_;
            while (at_ < text_.size() && text_[at_] != '"') {
                // A backslash before a line end continues the string
                if (text_[at_] == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
                    ++at_;
                    continue;
                }
                if (text_[at_] == '\n') ++line_;
                token.text += text_[at_++];
            }
            if (at_ >= text_.size()) fail(token.line, "a string is not closed");
            ++at_;
            return token;
        }
        if (std::string("(){}:;,").find(c) != std::string::npos) {
            token.kind = Token::Kind::Punct;
            token.text = std::string(1, c);
            ++at_;
            return token;
        }
        token.kind = Token::Kind::Word;
        while (at_ < text_.size()) {
            char d = text_[at_];
            if (std::isspace(static_cast<unsigned char>(d)) || std::string("(){}:;,\"").find(d) != std::string::npos) break;
            if (d == '\\') break;
            token.text += d;
            ++at_;
        }
        if (token.text.empty()) fail(line_, "unexpected character '" + std::string(1, c) + "'");
        return token;
    }

    [[noreturn]] void fail(int line, const std::string& problem) const {
        throw Error(source_ + ":" + std::to_string(line) + ": " + problem);
    }

private:
    // Skip blanks, comments and line continuations
    void skip() {
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (c == '\n') {
                ++line_;
                ++at_;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++at_;
            } else if (c == '\\') {
                ++at_;
            } else if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') {
                std::size_t end = text_.find("*/", at_ + 2);
                if (end == std::string::npos) fail(line_, "a comment is not closed");
                for (std::size_t i = at_; i < end; ++i)
                    if (text_[i] == '\n') ++line_;
                at_ = end + 2;
            } else if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '/') {
                while (at_ < text_.size() && text_[at_] != '\n') ++at_;
            } else {
                return;
            }
        }
    }

    const std::string& text_;
    std::string source_;
    std::size_t at_ = 0;
    int line_ = 1;
};

class Parser {
public:
    Parser(const std::string& text, const std::string& source) : lexer_(text, source) { advance(); }

    Group top() {
        if (current_.kind != Token::Kind::Word) lexer_.fail(current_.line, "no library group");
        Group group;
        std::string name = current_.text;
        int line = current_.line;
        advance();
        if (!isPunct("(")) lexer_.fail(line, "'" + name + "' is not a group");
        group = statementGroup(name, line);
        if (current_.kind != Token::Kind::End) lexer_.fail(current_.line, "text after the library group");
        return group;
    }

private:
    void advance() { current_ = lexer_.next(); }
    bool isPunct(const char* p) const { return current_.kind == Token::Kind::Punct && current_.text == p; }

    void expect(const char* p) {
        if (!isPunct(p)) {
            std::string seen = current_.kind == Token::Kind::End ? "the end of the file" : "'" + current_.text + "'";
            lexer_.fail(current_.line, std::string("expected '") + p + "', found " + seen);
        }
        advance();
    }

    std::string valueToken() {
        if (current_.kind != Token::Kind::Word && current_.kind != Token::Kind::String) {
            std::string seen = current_.kind == Token::Kind::End ? "the end of the file" : "'" + current_.text + "'";
            lexer_.fail(current_.line, "expected a value, found " + seen);
        }
        std::string text = current_.text;
        advance();
        return text;
    }

    // After NAME (: arguments, then either a body or a complex attribute
    Group statementGroup(const std::string& name, int line) {
        expect("(");
        std::vector<std::string> args;
        while (!isPunct(")")) {
            args.push_back(valueToken());
            if (isPunct(",")) advance();
        }
        advance();
        Group group;
        group.type = name;
        group.args = args;
        group.line = line;
        expect("{");
        body(group);
        expect("}");
        return group;
    }

    void body(Group& group) {
        while (!isPunct("}")) {
            if (current_.kind == Token::Kind::End) lexer_.fail(current_.line, "group " + group.title() + " is not closed");
            if (current_.kind != Token::Kind::Word) lexer_.fail(current_.line, "unexpected '" + current_.text + "'");
            std::string name = current_.text;
            int line = current_.line;
            advance();
            if (isPunct(":")) {
                advance();
                Attribute attribute{name, {valueToken()}, false, line};
                if (isPunct(";")) advance();
                group.attributes.push_back(attribute);
            } else if (isPunct("(")) {
                advance();
                std::vector<std::string> args;
                while (!isPunct(")")) {
                    args.push_back(valueToken());
                    if (isPunct(",")) advance();
                }
                advance();
                if (isPunct("{")) {
                    Group child;
                    child.type = name;
                    child.args = args;
                    child.line = line;
                    advance();
                    body(child);
                    expect("}");
                    group.groups.push_back(std::move(child));
                } else {
                    if (isPunct(";")) advance();
                    group.attributes.push_back({name, args, true, line});
                }
            } else {
                lexer_.fail(line, "'" + name + "' is neither an attribute nor a group");
            }
        }
    }

    Lexer lexer_;
    Token current_;
};

}  // namespace

const Attribute* Group::attribute(const std::string& name) const {
    for (const auto& a : attributes)
        if (a.name == name) return &a;
    return nullptr;
}

const std::string& Group::value(const std::string& name) const {
    const Attribute* a = attribute(name);
    if (!a || a->values.size() != 1) throw Error(title() + " has no " + name);
    return a->values.front();
}

double Group::number(const std::string& name) const {
    const std::string& text = value(name);
    char* end = nullptr;
    double result = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0') throw Error(title() + ": " + name + " '" + text + "' is not a number");
    return result;
}

std::vector<const Group*> Group::children(const std::string& kind) const {
    std::vector<const Group*> found;
    for (const auto& g : groups)
        if (g.type == kind) found.push_back(&g);
    return found;
}

const Group* Group::child(const std::string& kind, const std::string& arg) const {
    for (const auto& g : groups)
        if (g.type == kind && !g.args.empty() && g.args.front() == arg) return &g;
    return nullptr;
}

std::string Group::title() const {
    std::string text = type + " (";
    for (std::size_t i = 0; i < args.size(); ++i) text += (i ? ", " : "") + args[i];
    return text + ")";
}

Group parse(const std::string& text, const std::string& source) { return Parser(text, source).top(); }

Group read(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read Liberty file " + path);
    std::ostringstream content;
    content << in.rdbuf();
    return parse(content.str(), path);
}

std::vector<std::string> items(const std::string& list, const std::string& where) {
    std::vector<std::string> entries;
    std::string item;
    std::istringstream in(list);
    while (std::getline(in, item, ',')) {
        std::size_t first = item.find_first_not_of(" \t\r\n");
        std::size_t last = item.find_last_not_of(" \t\r\n");
        if (first == std::string::npos) throw Error(where + ": an empty entry in \"" + list + "\"");
        entries.push_back(item.substr(first, last - first + 1));
    }
    if (entries.empty()) throw Error(where + ": an empty list");
    return entries;
}

std::vector<double> numbers(const std::string& list, const std::string& where) {
    std::vector<double> values;
    for (const auto& item : items(list, where)) {
        char* end = nullptr;
        double value = std::strtod(item.c_str(), &end);
        if (*end != '\0') throw Error(where + ": '" + item + "' is not a number");
        values.push_back(value);
    }
    return values;
}

std::vector<std::vector<double>> table(const Group& group) {
    const Attribute* values = group.attribute("values");
    if (!values) throw Error(group.title() + " at line " + std::to_string(group.line) + " has no values");
    std::vector<std::vector<double>> rows;
    for (const auto& row : values->values) rows.push_back(numbers(row, group.title()));
    return rows;
}

}  // namespace avdyn::liberty
