// ============================================================================
// liberty.cpp : Liberty file reader
// ============================================================================
#include "liberty.hpp"

#include "error.hpp"
#include "files.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace edtree {

namespace {

// ----------------------------------------------------------------------------
// Tokens
// ----------------------------------------------------------------------------

enum class TokenKind { Word, String, Punct, End };

struct Token {
    TokenKind   kind = TokenKind::End;
    std::string text;
    long        line = 0;
};

std::string shown(const Token& token)
{
    switch (token.kind) {
    case TokenKind::End:    return "the end of the file";
    case TokenKind::String: return "\"" + token.text + "\"";
    default:                return "'" + token.text + "'";
    }
}

class Lexer {
public:
    Lexer(const std::string& path, const std::string& text) : path_(path), text_(text) {}

    Token next()
    {
        skip_space();
        Token token;
        token.line = line_;
        if (at_ >= text_.size())
            return token;

        char c = text_[at_];
        if (c == '"')
            return quoted();
        if (c == '{' || c == '}' || c == '(' || c == ')' || c == ':' || c == ';' || c == ',') {
            ++at_;
            token.kind = TokenKind::Punct;
            token.text = std::string(1, c);
            return token;
        }
        token.kind = TokenKind::Word;
        while (at_ < text_.size() && !ends_word(at_))
            token.text += text_[at_++];
        return token;
    }

private:
    bool ends_word(size_t at) const
    {
        char c = text_[at];
        if (std::isspace(static_cast<unsigned char>(c)) || c == '"' || c == '\\')
            return true;
        if (c == '{' || c == '}' || c == '(' || c == ')' || c == ':' || c == ';' || c == ',')
            return true;
        return c == '/' && at + 1 < text_.size() && text_[at + 1] == '*';
    }

    // A backslash ends a line that continues on the next; spaces may sit
    // between the two.
    bool continuation(size_t at, size_t& after) const
    {
        size_t k = at + 1;
        while (k < text_.size() && (text_[k] == ' ' || text_[k] == '\t' || text_[k] == '\r'))
            ++k;
        if (k < text_.size() && text_[k] == '\n') {
            after = k + 1;
            return true;
        }
        return false;
    }

    void skip_space()
    {
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (c == '\n') {
                ++line_;
                ++at_;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++at_;
            } else if (c == '\\') {
                size_t after = 0;
                if (!continuation(at_, after))
                    throw InputError(path_, line_, "", "a backslash must end its line");
                at_ = after;
                ++line_;
            } else if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') {
                long   start = line_;
                size_t close = text_.find("*/", at_ + 2);
                if (close == std::string::npos)
                    throw InputError(path_, start, "", "comment is not closed");
                for (size_t k = at_; k < close; ++k)
                    line_ += text_[k] == '\n';
                at_ = close + 2;
            } else {
                return;
            }
        }
    }

    Token quoted()
    {
        Token token;
        token.kind = TokenKind::String;
        token.line = line_;
        ++at_;
        while (true) {
            if (at_ >= text_.size() || text_[at_] == '\n')
                throw InputError(path_, token.line, "", "quoted string is not closed on its line");
            char c = text_[at_];
            if (c == '"') {
                ++at_;
                return token;
            }
            size_t after = 0;
            if (c == '\\' && continuation(at_, after)) {
                at_ = after;
                ++line_;
                continue;
            }
            if (c == '\\' && at_ + 1 < text_.size() && text_[at_ + 1] == '"') {
                token.text += '"';
                at_ += 2;
                continue;
            }
            token.text += c;
            ++at_;
        }
    }

    const std::string& path_;
    const std::string& text_;
    size_t             at_   = 0;
    long               line_ = 1;
};

// ----------------------------------------------------------------------------
// Parser
// ----------------------------------------------------------------------------

// Far deeper than any library; it keeps a broken file from exhausting the stack.
constexpr int kDeepestGroup = 64;

class Parser {
public:
    Parser(const std::string& path, const std::string& text) : path_(path), lexer_(path, text)
    {
        advance();
    }

    LibertyGroup library()
    {
        if (token_.kind == TokenKind::End)
            throw InputError(path_, 0, "", "file holds no library group");
        Token name = token_;
        LibertyGroup top;
        if (!statement(top, 0) || top.groups.empty())
            throw InputError(path_, name.line, name.text, "the file must begin with a library group");
        LibertyGroup library = std::move(top.groups.front());
        if (library.type != "library")
            throw InputError(path_, library.line, library.type, "the file must begin with a library group");
        if (token_.kind != TokenKind::End) {
            if (token_.kind == TokenKind::Punct && token_.text == "}")
                throw InputError(path_, token_.line, "", "'}' closes no group");
            throw InputError(path_, token_.line, "", "text after the library group: " + shown(token_));
        }
        return library;
    }

private:
    void advance() { token_ = lexer_.next(); }

    bool is(const char* punct) const { return token_.kind == TokenKind::Punct && token_.text == punct; }

    bool is_value() const { return token_.kind == TokenKind::Word || token_.kind == TokenKind::String; }

    // Reads one attribute or group into parent; false for a word-less token.
    bool statement(LibertyGroup& parent, int depth)
    {
        if (token_.kind != TokenKind::Word)
            return false;
        Token name = token_;
        advance();

        // Simple attribute
        if (is(":")) {
            advance();
            if (!is_value())
                throw InputError(path_, name.line, name.text, "expected a value after ':', found " + shown(token_));
            LibertyAttribute attribute;
            attribute.name = name.text;
            attribute.line = name.line;
            attribute.values.push_back(token_.text);
            attribute.value_lines.push_back(token_.line);
            advance();
            if (!is(";"))
                throw InputError(path_, name.line, name.text, "missing ';' after the value, found " + shown(token_));
            advance();
            parent.attributes.push_back(std::move(attribute));
            return true;
        }
        if (!is("("))
            throw InputError(path_, name.line, name.text, "expected ':' or '(' after the name, found " + shown(token_));

        // Parameter list
        advance();
        std::vector<std::string> values;
        std::vector<long>        lines;
        if (!is(")")) {
            while (true) {
                if (!is_value())
                    throw InputError(path_, token_.line, name.text, "expected a value in the list, found " + shown(token_));
                values.push_back(token_.text);
                lines.push_back(token_.line);
                advance();
                if (is(")"))
                    break;
                if (!is(","))
                    throw InputError(path_, token_.line, name.text, "expected ',' or ')' in the list, found " + shown(token_));
                advance();
            }
        }
        advance();

        // Complex attribute
        if (is(";")) {
            advance();
            LibertyAttribute attribute;
            attribute.name        = name.text;
            attribute.line        = name.line;
            attribute.values      = std::move(values);
            attribute.value_lines = std::move(lines);
            attribute.complex     = true;
            parent.attributes.push_back(std::move(attribute));
            return true;
        }
        if (!is("{"))
            throw InputError(path_, name.line, name.text, "missing ';' after the list, found " + shown(token_));

        // Group
        if (depth >= kDeepestGroup)
            throw InputError(path_, name.line, name.text, "groups are nested deeper than " + std::to_string(kDeepestGroup));
        LibertyGroup group;
        group.type  = name.text;
        group.names = std::move(values);
        group.line  = name.line;
        advance();
        while (!is("}")) {
            if (token_.kind == TokenKind::End)
                throw InputError(path_, group.line, group_label(group), "group is not closed; a '}' is missing inside it");
            if (!statement(group, depth + 1))
                throw InputError(path_, token_.line, group_label(group), "expected an attribute or a group, found " + shown(token_));
        }
        advance();
        parent.groups.push_back(std::move(group));
        return true;
    }

    static std::string group_label(const LibertyGroup& group)
    {
        return group.type + " (" + group.name() + ")";
    }

    const std::string& path_;
    Lexer              lexer_;
    Token              token_;
};

std::string trimmed(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

// ----------------------------------------------------------------------------
// Function parser
// ----------------------------------------------------------------------------

class FunctionParser {
public:
    FunctionParser(const std::string& text, const std::string& file, long line, FunctionForms forms)
        : text_(text), file_(file), line_(line), liberty_(forms == FunctionForms::Liberty) {}

    LibertyFunction parse()
    {
        LibertyFunction result = either();
        skip_space();
        if (at_ < text_.size())
            fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return result;
    }

private:
    [[noreturn]] void fail(const std::string& message) const
    {
        throw InputError(file_, line_, "function \"" + text_ + "\"", message);
    }

    void skip_space()
    {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    bool peek(char c)
    {
        skip_space();
        return at_ < text_.size() && text_[at_] == c;
    }

    static bool name_char(char c)
    {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' || c == '.';
    }

    bool starts_operand()
    {
        skip_space();
        if (at_ >= text_.size())
            return false;
        char c = text_[at_];
        return name_char(c) || c == '(' || c == '!';
    }

    static LibertyFunction binary(LibertyFunction::Kind kind, LibertyFunction left, LibertyFunction right)
    {
        LibertyFunction node;
        node.kind = kind;
        node.operands.push_back(std::move(left));
        node.operands.push_back(std::move(right));
        return node;
    }

    LibertyFunction either()
    {
        LibertyFunction left = all();
        while (peek('|') || (liberty_ && peek('+'))) {
            ++at_;
            left = binary(LibertyFunction::Kind::Or, std::move(left), all());
        }
        return left;
    }

    // A space between two operands is an and, as is & or *.
    LibertyFunction all()
    {
        LibertyFunction left = exclusive();
        while (true) {
            if (peek('&') || (liberty_ && peek('*')))
                ++at_;
            else if (!liberty_ || !starts_operand())
                break;
            left = binary(LibertyFunction::Kind::And, std::move(left), exclusive());
        }
        return left;
    }

    LibertyFunction exclusive()
    {
        LibertyFunction left = inverted();
        while (peek('^')) {
            ++at_;
            left = binary(LibertyFunction::Kind::Xor, std::move(left), inverted());
        }
        return left;
    }

    LibertyFunction inverted()
    {
        if (peek('!')) {
            ++at_;
            LibertyFunction node;
            node.kind = LibertyFunction::Kind::Not;
            node.operands.push_back(inverted());
            return node;
        }
        LibertyFunction node = primary();
        while (liberty_ && peek('\'')) {
            ++at_;
            LibertyFunction outer;
            outer.kind = LibertyFunction::Kind::Not;
            outer.operands.push_back(std::move(node));
            node = std::move(outer);
        }
        return node;
    }

    LibertyFunction primary()
    {
        skip_space();
        if (at_ >= text_.size())
            fail("ends where an operand is expected");
        if (text_[at_] == '(') {
            ++at_;
            LibertyFunction inner = either();
            if (!peek(')'))
                fail("missing ')'");
            ++at_;
            return inner;
        }
        size_t start = at_;
        while (at_ < text_.size() && name_char(text_[at_]))
            ++at_;
        if (at_ == start)
            fail("unexpected '" + std::string(1, text_[at_]) + "'");
        LibertyFunction node;
        std::string word = text_.substr(start, at_ - start);
        if (word == "0" || word == "1") {
            node.kind  = LibertyFunction::Kind::Constant;
            node.value = word == "1";
        } else if (std::isdigit(static_cast<unsigned char>(word[0]))) {
            fail("'" + word + "' is neither a pin name nor 0 or 1");
        } else {
            node.kind = LibertyFunction::Kind::Name;
            node.name = word;
        }
        return node;
    }

    const std::string& text_;
    const std::string& file_;
    long               line_;
    bool               liberty_;
    size_t             at_ = 0;
};

const std::set<std::string> kTableTypes = {
    "cell_rise",       "cell_fall",       "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint", "rise_power",      "fall_power",
    "power",
};

bool is_template(const LibertyGroup& group)
{
    const std::string ending = "_template";
    return group.type.size() > ending.size()
        && group.type.compare(group.type.size() - ending.size(), ending.size(), ending) == 0;
}

}  // namespace

// ----------------------------------------------------------------------------
// Groups
// ----------------------------------------------------------------------------

std::string LibertyGroup::name() const
{
    return names.empty() ? "" : names.front();
}

const LibertyAttribute* LibertyGroup::attribute(const std::string& key) const
{
    for (const LibertyAttribute& candidate : attributes)
        if (candidate.name == key)
            return &candidate;
    return nullptr;
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& kind) const
{
    std::vector<const LibertyGroup*> found;
    for (const LibertyGroup& group : groups)
        if (group.type == kind)
            found.push_back(&group);
    return found;
}

const LibertyGroup* LibertyGroup::child(const std::string& kind) const
{
    for (const LibertyGroup& group : groups)
        if (group.type == kind)
            return &group;
    return nullptr;
}

std::string LibertyGroup::text(const std::string& key) const
{
    const LibertyAttribute* found = attribute(key);
    return found && !found->complex && !found->values.empty() ? found->values.front() : "";
}

void LibertyFunction::names(std::vector<std::string>& found) const
{
    if (kind == Kind::Name)
        found.push_back(name);
    for (const LibertyFunction& operand : operands)
        operand.names(found);
}

LibertyFunction parse_function(const std::string& text, const std::string& file, long line,
                               FunctionForms forms)
{
    if (trimmed(text).empty())
        throw InputError(file, line, "function", "is empty");
    return FunctionParser(text, file, line, forms).parse();
}

// ----------------------------------------------------------------------------
// Numbers and tables
// ----------------------------------------------------------------------------

std::vector<double> number_list(const std::string& text, const std::string& file, long line,
                                const std::string& item)
{
    std::vector<double> numbers;
    std::stringstream   stream(text);
    std::string         piece;
    while (std::getline(stream, piece, ',')) {
        std::string word = trimmed(piece);
        if (word.empty())
            throw InputError(file, line, item, "empty entry in \"" + text + "\"");
        const char* first = word.data() + (word[0] == '+' ? 1 : 0);
        const char* last  = word.data() + word.size();
        double      value = 0;
        auto [end, error] = std::from_chars(first, last, value);
        if (error != std::errc() || end != last || !std::isfinite(value))
            throw InputError(file, line, item, "'" + word + "' is not a finite number");
        numbers.push_back(value);
    }
    if (!text.empty() && text.back() == ',')
        throw InputError(file, line, item, "empty entry in \"" + text + "\"");
    return numbers;
}

double LibertyTable::at(const std::vector<size_t>& point) const
{
    if (point.size() != indices.size())
        throw std::out_of_range("table point has the wrong number of axes");
    size_t offset = 0;
    for (size_t axis = 0; axis < point.size(); ++axis) {
        if (point[axis] >= indices[axis].size())
            throw std::out_of_range("table point beyond its index");
        offset = offset * indices[axis].size() + point[axis];
    }
    return values.at(offset);
}

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

Liberty Liberty::load(const std::string& path)
{
    return parse(path, read_whole(path, "cannot open the Liberty file"));
}

Liberty Liberty::parse(const std::string& path, const std::string& text)
{
    Liberty liberty;
    liberty.path_    = path;
    liberty.library_ = Parser(path, text).library();
    liberty.read_templates();
    liberty.check_tables(liberty.library_);

    std::set<std::string> seen;
    for (const LibertyGroup* cell : liberty.library_.children("cell")) {
        if (cell->names.size() != 1)
            throw InputError(path, cell->line, "cell", "needs exactly one name");
        if (!seen.insert(cell->name()).second)
            throw InputError(path, cell->line, cell->name(), "cell is defined twice");
    }
    return liberty;
}

void Liberty::read_templates()
{
    for (const LibertyGroup& group : library_.groups) {
        if (!is_template(group))
            continue;
        std::string label = group.type + " (" + group.name() + ")";
        if (group.names.size() != 1)
            throw InputError(path_, group.line, group.type, "needs exactly one name");
        if (group.name() == "scalar")
            throw InputError(path_, group.line, label, "scalar is the built-in template and cannot be redefined");
        if (templates_.count(group.name()))
            throw InputError(path_, group.line, label, "template is defined twice");

        Template entry;
        entry.line = group.line;
        for (int k = 1; group.attribute("variable_" + std::to_string(k)); ++k)
            entry.variables.push_back(group.text("variable_" + std::to_string(k)));
        for (const LibertyAttribute& attribute : group.attributes) {
            bool variable = attribute.name.rfind("variable_", 0) == 0;
            bool index    = attribute.name.rfind("index_", 0) == 0;
            if (!variable && !index)
                continue;
            std::string number = attribute.name.substr(variable ? 9 : 6);
            size_t      axis   = number.size() == 1 && number[0] >= '1' && number[0] <= '3' ? number[0] - '0' : 0;
            if (axis == 0 || axis > entry.variables.size())
                throw InputError(path_, attribute.line, label,
                                 attribute.name + " does not follow variable_1 to variable_"
                                     + std::to_string(entry.variables.size()));
            if (variable && (attribute.complex || attribute.values.front().empty()))
                throw InputError(path_, attribute.line, label, attribute.name + " must name a variable");
        }
        for (size_t k = 1; k <= entry.variables.size(); ++k) {
            const LibertyAttribute* index = group.attribute("index_" + std::to_string(k));
            if (!index) {
                entry.indices.emplace_back();
                continue;
            }
            if (!index->complex || index->values.size() != 1)
                throw InputError(path_, index->line, label, index->name + " must be one quoted list");
            entry.indices.push_back(number_list(index->values.front(), path_, index->line, label + " " + index->name));
        }
        templates_[group.name()] = entry;
    }
}

void Liberty::check_tables(const LibertyGroup& group) const
{
    for (const LibertyGroup& child : group.groups) {
        if (is_template(child))
            continue;
        if (kTableTypes.count(child.type) || child.attribute("values"))
            table(child);
        else
            check_tables(child);
    }
}

LibertyTable Liberty::table(const LibertyGroup& group) const
{
    LibertyTable table;
    table.type  = group.type;
    table.line  = group.line;
    std::string label = group.type + " (" + group.name() + ")";
    if (group.names.size() != 1)
        throw InputError(path_, group.line, group.type, "table needs exactly one template name");
    table.template_name = group.name();

    // Template
    if (table.template_name != "scalar") {
        auto found = templates_.find(table.template_name);
        if (found == templates_.end())
            throw InputError(path_, group.line, label, "unknown table template " + table.template_name);
        table.variables = found->second.variables;
        table.indices   = found->second.indices;
    }

    // Indices
    for (const LibertyAttribute& attribute : group.attributes) {
        if (attribute.name.rfind("index_", 0) != 0)
            continue;
        std::string number = attribute.name.substr(6);
        size_t      axis   = number.size() == 1 && number[0] >= '1' && number[0] <= '3' ? number[0] - '0' : 0;
        if (axis == 0 || axis > table.variables.size())
            throw InputError(path_, attribute.line, label,
                             attribute.name + " is beyond the " + std::to_string(table.variables.size())
                                 + " variables of template " + table.template_name);
        if (!attribute.complex || attribute.values.size() != 1)
            throw InputError(path_, attribute.line, label, attribute.name + " must be one quoted list");
        table.indices[axis - 1] = number_list(attribute.values.front(), path_, attribute.line,
                                              label + " " + attribute.name);
    }
    for (size_t axis = 0; axis < table.indices.size(); ++axis) {
        const std::vector<double>& index = table.indices[axis];
        std::string name = "index_" + std::to_string(axis + 1);
        if (index.empty())
            throw InputError(path_, group.line, label, name + " is given neither here nor in template "
                                                           + table.template_name);
        for (size_t k = 1; k < index.size(); ++k)
            if (!(index[k] > index[k - 1]))
                throw InputError(path_, group.line, label, name + " does not increase");
    }

    // Values
    const LibertyAttribute* values = group.attribute("values");
    if (!values)
        throw InputError(path_, group.line, label, "table has no values");
    if (!values->complex)
        throw InputError(path_, values->line, label, "values must be a list of quoted rows");
    size_t row_length = table.indices.empty() ? 1 : table.indices.back().size();
    size_t rows       = 1;
    for (size_t axis = 0; axis + 1 < table.indices.size(); ++axis)
        rows *= table.indices[axis].size();
    if (values->values.size() != rows)
        throw InputError(path_, values->line, label,
                         "values hold " + std::to_string(values->values.size()) + " rows, not the "
                             + std::to_string(rows) + " that the indices need");
    for (size_t row = 0; row < rows; ++row) {
        long line = values->value_lines[row];
        std::vector<double> numbers = number_list(values->values[row], path_, line, label + " values");
        if (numbers.size() != row_length)
            throw InputError(path_, line, label,
                             "values row " + std::to_string(row + 1) + " holds " + std::to_string(numbers.size())
                                 + " numbers, not the " + std::to_string(row_length) + " of index_"
                                 + std::to_string(std::max<size_t>(table.indices.size(), 1)));
        table.values.insert(table.values.end(), numbers.begin(), numbers.end());
    }
    return table;
}

std::vector<std::string> Liberty::cell_names() const
{
    std::vector<std::string> names;
    for (const LibertyGroup* cell : library_.children("cell"))
        names.push_back(cell->name());
    return names;
}

const LibertyGroup& Liberty::cell(const std::string& name) const
{
    for (const LibertyGroup* cell : library_.children("cell"))
        if (cell->name() == name)
            return *cell;
    throw InputError(path_, library_.line, name, "cell is not in library " + library_.name());
}

}  // namespace edtree
