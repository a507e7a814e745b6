// Boolean expression parser
#include "logic/expression.hpp"

#include <cctype>
#include <vector>

#include "geom/error.hpp"

namespace avdyn {

struct Expression::Node {
    char op = 0;   // 'n' name, 'c' constant, '!', '&', '^', '|'
    std::string name;
    bool constant = false;
    std::vector<std::shared_ptr<const Node>> operands;
};

namespace {

using NodePtr = std::shared_ptr<const Expression::Node>;

class Parser {
public:
    Parser(const std::string& text, std::set<std::string>& names) : text_(text), names_(names) {}

    NodePtr run() {
        NodePtr root = binary(0);
        skipSpace();
        if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return root;
    }

private:
    [[noreturn]] void fail(const std::string& problem) const {
        throw Error("expression \"" + text_ + "\": " + problem + " at character " + std::to_string(at_ + 1));
    }

    void skipSpace() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    // Operators by level, loosest first
    NodePtr binary(int level) {
        static const char kOperators[] = {'|', '^', '&'};
        if (level == 3) return unary();
        NodePtr left = binary(level + 1);
        while (true) {
            skipSpace();
            if (at_ >= text_.size() || text_[at_] != kOperators[level]) return left;
            ++at_;
            auto node = std::make_shared<Expression::Node>();
            node->op = kOperators[level];
            node->operands = {left, binary(level + 1)};
            left = node;
        }
    }

    NodePtr unary() {
        skipSpace();
        if (at_ >= text_.size()) fail("an operand is missing");
        char c = text_[at_];
        if (c == '!') {
            ++at_;
            auto node = std::make_shared<Expression::Node>();
            node->op = '!';
            node->operands = {unary()};
            return node;
        }
        if (c == '(') {
            ++at_;
            NodePtr inner = binary(0);
            skipSpace();
            if (at_ >= text_.size() || text_[at_] != ')') fail("')' is missing");
            ++at_;
            return inner;
        }
        if (c == '0' || c == '1') {
            ++at_;
            auto node = std::make_shared<Expression::Node>();
            node->op = 'c';
            node->constant = c == '1';
            return node;
        }
        if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
            std::size_t start = at_;
            while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
            auto node = std::make_shared<Expression::Node>();
            node->op = 'n';
            node->name = text_.substr(start, at_ - start);
            names_.insert(node->name);
            return node;
        }
        fail("unexpected '" + std::string(1, c) + "'");
    }

    const std::string& text_;
    std::set<std::string>& names_;
    std::size_t at_ = 0;
};

bool evaluateNode(const Expression::Node& node, const std::map<std::string, bool>& values) {
    switch (node.op) {
    case 'c': return node.constant;
    case 'n': {
        auto found = values.find(node.name);
        if (found == values.end()) throw Error("no value for " + node.name);
        return found->second;
    }
    case '!': return !evaluateNode(*node.operands[0], values);
    case '&': return evaluateNode(*node.operands[0], values) && evaluateNode(*node.operands[1], values);
    case '^': return evaluateNode(*node.operands[0], values) != evaluateNode(*node.operands[1], values);
    default: return evaluateNode(*node.operands[0], values) || evaluateNode(*node.operands[1], values);
    }
}

}  // namespace

Expression Expression::parse(const std::string& text) {
    Expression expression;
    expression.text_ = text;
    expression.root_ = Parser(text, expression.names_).run();
    return expression;
}

bool Expression::evaluate(const std::map<std::string, bool>& values) const { return evaluateNode(*root_, values); }

}  // namespace avdyn
