// ============================================================================
// logic.cpp : parse and evaluate pin functions
// ============================================================================
#include "logic.hpp"

#include <cctype>
#include <vector>

namespace edtree {

struct Expression::Node {
    char                  op = 0;  // 'n' name, 'c' constant, '!', '&', '^', '|'
    std::string           name;
    bool                  constant = false;
    std::shared_ptr<Node> left, right;
};

namespace {

using Node = Expression::Node;

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    std::shared_ptr<Node> parse()
    {
        auto root = parse_binary(0);
        skip_space();
        if (at_ < text_.size())
            fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return root;
    }

private:
    static constexpr char kLevels[] = {'|', '^', '&'};

    std::shared_ptr<Node> parse_binary(size_t level)
    {
        if (level == sizeof(kLevels))
            return parse_unary();
        auto left = parse_binary(level + 1);
        while (peek() == kLevels[level]) {
            ++at_;
            auto node   = std::make_shared<Node>();
            node->op    = kLevels[level];
            node->left  = left;
            node->right = parse_binary(level + 1);
            left = node;
        }
        return left;
    }

    std::shared_ptr<Node> parse_unary()
    {
        char next = peek();
        if (next == '!') {
            ++at_;
            auto node  = std::make_shared<Node>();
            node->op   = '!';
            node->left = parse_unary();
            return node;
        }
        if (next == '(') {
            ++at_;
            auto inner = parse_binary(0);
            if (peek() != ')')
                fail("missing ')'");
            ++at_;
            return inner;
        }
        if (next == '0' || next == '1') {
            ++at_;
            auto node      = std::make_shared<Node>();
            node->op       = 'c';
            node->constant = next == '1';
            return node;
        }
        if (std::isalpha(static_cast<unsigned char>(next))) {
            size_t start = at_;
            while (at_ < text_.size()
                   && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
                ++at_;
            auto node  = std::make_shared<Node>();
            node->op   = 'n';
            node->name = text_.substr(start, at_ - start);
            return node;
        }
        if (next == 0)
            fail("expression ends early");
        fail("unexpected '" + std::string(1, next) + "'");
        return nullptr;
    }

    char peek()
    {
        skip_space();
        return at_ < text_.size() ? text_[at_] : 0;
    }

    void skip_space()
    {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    [[noreturn]] void fail(const std::string& what)
    {
        throw ExpressionError("\"" + text_ + "\": " + what + " at character " + std::to_string(at_ + 1));
    }

    const std::string& text_;
    size_t             at_ = 0;
};

bool evaluate_node(const Node& node, const Assignment& values)
{
    switch (node.op) {
    case 'c': return node.constant;
    case '!': return !evaluate_node(*node.left, values);
    case '&': return evaluate_node(*node.left, values) && evaluate_node(*node.right, values);
    case '^': return evaluate_node(*node.left, values) != evaluate_node(*node.right, values);
    case '|': return evaluate_node(*node.left, values) || evaluate_node(*node.right, values);
    default: {
        auto found = values.find(node.name);
        if (found == values.end())
            throw ExpressionError("no value for " + node.name);
        return found->second;
    }
    }
}

void collect_names(const Node& node, std::set<std::string>& names)
{
    if (node.op == 'n')
        names.insert(node.name);
    if (node.left)
        collect_names(*node.left, names);
    if (node.right)
        collect_names(*node.right, names);
}

}  // namespace

Expression Expression::parse(const std::string& text)
{
    Expression expression;
    expression.text_ = text;
    expression.root_ = Parser(text).parse();
    return expression;
}

bool Expression::evaluate(const Assignment& values) const
{
    if (!root_)
        throw ExpressionError("empty expression");
    return evaluate_node(*root_, values);
}

std::set<std::string> Expression::names() const
{
    std::set<std::string> result;
    if (root_)
        collect_names(*root_, result);
    return result;
}

}  // namespace edtree
