// ============================================================================
// liberty.hpp : Liberty file reader
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace edtree {

// ----------------------------------------------------------------------------
// Syntax tree
// ----------------------------------------------------------------------------

// A simple attribute (name : value;) holds one value, a complex attribute
// (name (value, value);) any number. Quotes are removed from the values.
struct LibertyAttribute {
    std::string              name;
    std::vector<std::string> values;
    std::vector<long>        value_lines;
    bool                     complex = false;
    long                     line    = 0;
};

struct LibertyGroup {
    std::string                   type;
    std::vector<std::string>      names;
    std::vector<LibertyAttribute> attributes;
    std::vector<LibertyGroup>     groups;
    long                          line = 0;

    std::string                      name() const;
    const LibertyAttribute*          attribute(const std::string& name) const;
    std::vector<const LibertyGroup*> children(const std::string& type) const;
    const LibertyGroup*              child(const std::string& type) const;

    // Value of a simple attribute, or empty when the attribute is absent.
    std::string text(const std::string& name) const;
};

// ----------------------------------------------------------------------------
// Lookup tables
// ----------------------------------------------------------------------------

// Variables and indices come from the template unless the table gives its
// own indices. Values are stored with the last index running fastest.
struct LibertyTable {
    std::string                      type;
    std::string                      template_name;
    std::vector<std::string>         variables;
    std::vector<std::vector<double>> indices;
    std::vector<double>              values;
    long                             line = 0;

    double at(const std::vector<size_t>& point) const;
};

// ----------------------------------------------------------------------------
// Boolean functions
// ----------------------------------------------------------------------------

struct LibertyFunction {
    enum class Kind { Name, Constant, Not, And, Or, Xor };

    Kind                    kind  = Kind::Constant;
    std::string             name;
    bool                    value = false;
    std::vector<LibertyFunction> operands;

    void names(std::vector<std::string>& found) const;
};

// Liberty forms: ! and ' invert, ^ is xor, & * and a space are and, | and +
// are or, in that order of precedence. Plain forms keep to ! ^ & | with the
// same precedence, as sizing files write them.
enum class FunctionForms { Liberty, Plain };

LibertyFunction parse_function(const std::string& text, const std::string& file, long line,
                               FunctionForms forms = FunctionForms::Liberty);

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

class Liberty {
public:
    // Every table of the file is checked against its template on loading.
    static Liberty load(const std::string& path);
    static Liberty parse(const std::string& path, const std::string& text);

    const std::string&  path() const { return path_; }
    const LibertyGroup& library() const { return library_; }
    std::vector<std::string> cell_names() const;
    const LibertyGroup& cell(const std::string& name) const;
    LibertyTable        table(const LibertyGroup& group) const;

private:
    struct Template {
        std::vector<std::string>         variables;
        std::vector<std::vector<double>> indices;
        long                             line = 0;
    };

    void read_templates();
    void check_tables(const LibertyGroup& group) const;

    std::string                     path_;
    LibertyGroup                    library_;
    std::map<std::string, Template> templates_;
};

// Numbers of a quoted list such as "0.0186, 0.0966"; a word that is no
// finite number is refused.
std::vector<double> number_list(const std::string& text, const std::string& file, long line,
                                const std::string& item);

}  // namespace edtree
