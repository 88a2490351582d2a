// ============================================================================
// logic.cpp : parse and evaluate pin functions
// ============================================================================
#include "logic.hpp"

#include "error.hpp"

#include <vector>

namespace edtree {

namespace {

bool evaluate_node(const LibertyFunction& node, const Assignment& values)
{
    using Kind = LibertyFunction::Kind;
    const auto& operands = node.operands;
    switch (node.kind) {
    case Kind::Constant: return node.value;
    case Kind::Not:      return !evaluate_node(operands.at(0), values);
    case Kind::And:      return evaluate_node(operands.at(0), values) && evaluate_node(operands.at(1), values);
    case Kind::Or:       return evaluate_node(operands.at(0), values) || evaluate_node(operands.at(1), values);
    case Kind::Xor:      return evaluate_node(operands.at(0), values) != evaluate_node(operands.at(1), values);
    case Kind::Name:     break;
    }
    auto found = values.find(node.name);
    if (found == values.end())
        throw ExpressionError("no value for " + node.name);
    return found->second;
}

}  // namespace

Expression Expression::parse(const std::string& text)
{
    Expression expression;
    expression.text_ = text;
    try {
        expression.root_ = std::make_shared<const LibertyFunction>(
            parse_function(text, "", 0, FunctionForms::Plain));
    } catch (const InputError& error) {
        throw ExpressionError("\"" + text + "\": " + error.message());
    }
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
    std::vector<std::string> found;
    if (root_)
        root_->names(found);
    return {found.begin(), found.end()};
}

}  // namespace edtree
