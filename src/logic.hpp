// ============================================================================
// logic.hpp : Boolean pin functions of a cell
// ============================================================================
#pragma once

#include "liberty.hpp"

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

// A pin function in the plain Liberty forms (! ^ & | by falling precedence,
// parentheses, 0 and 1), read by the Liberty reader's own parser so that the
// characteriser and every Liberty reader give it the same meaning.
class Expression {
public:
    Expression() = default;
    static Expression parse(const std::string& text);

    bool                  evaluate(const Assignment& values) const;
    std::set<std::string> names() const;
    const std::string&    text() const { return text_; }

private:
    std::string                            text_;
    std::shared_ptr<const LibertyFunction> root_;
};

}  // namespace edtree
