// ============================================================================
// logic.hpp : Boolean pin functions of a cell
// ============================================================================
#pragma once

#include <map>
#include <memory>
#include <set>
#include <stdexcept>
#include <string>

namespace edtree {

// Raised for text that is not an expression; the message names the place.
class ExpressionError : public std::invalid_argument {
public:
    using std::invalid_argument::invalid_argument;
};

using Assignment = std::map<std::string, bool>;

// Operators, by rising precedence: | ^ & !, with parentheses and the
// constants 0 and 1. These are the forms that Liberty's function accepts.
class Expression {
public:
    Expression() = default;
    static Expression parse(const std::string& text);

    bool                  evaluate(const Assignment& values) const;
    std::set<std::string> names() const;
    const std::string&    text() const { return text_; }

    struct Node;

private:
    std::string           text_;
    std::shared_ptr<Node> root_;
};

}  // namespace edtree
