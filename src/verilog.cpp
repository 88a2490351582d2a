// ============================================================================
// verilog.cpp : Verilog model with specify delays from Liberty
// ============================================================================
#include "verilog.hpp"

#include "error.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <filesystem>
#include <iterator>
#include <map>
#include <optional>
#include <set>
#include <sstream>

namespace edtree {

namespace {

// ----------------------------------------------------------------------------
// Names and numbers
// ----------------------------------------------------------------------------

const std::set<std::string> kVerilogWords = {
    "always", "and", "assign", "begin", "buf", "case", "default", "else", "end", "endmodule",
    "endspecify", "for", "if", "ifnone", "initial", "inout", "input", "module", "nand", "negedge",
    "nor", "not", "or", "output", "posedge", "reg", "specify", "supply0", "supply1", "wire", "xnor",
    "xor",
};

bool is_verilog_name(const std::string& name)
{
    if (name.empty() || kVerilogWords.count(name))
        return false;
    if (!std::isalpha(static_cast<unsigned char>(name[0])) && name[0] != '_')
        return false;
    return std::all_of(name.begin(), name.end(), [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    });
}

std::string joined(const std::vector<std::string>& words)
{
    std::string text;
    for (size_t k = 0; k < words.size(); ++k) {
        if (k > 0)
            text += k + 1 == words.size() ? " and " : ", ";
        text += words[k];
    }
    return text;
}

const char* const kOrdinals[] = {"first", "second", "third", "fourth", "fifth"};

static_assert(kDelaySlewPoint < 5 && kDelayLoadPoint < 5 && kConstraintPoint < 5,
              "the header names the grid point by its ordinal");

std::string ordinal(size_t point)
{
    return kOrdinals[point];
}

// ----------------------------------------------------------------------------
// Expressions
// ----------------------------------------------------------------------------

std::string verilog_expression(const LibertyFunction& expression, bool nested = false)
{
    using Kind = LibertyFunction::Kind;
    switch (expression.kind) {
    case Kind::Name:
        return expression.name;
    case Kind::Constant:
        return expression.value ? "1'b1" : "1'b0";
    case Kind::Not: {
        const LibertyFunction& inner = expression.operands.front();
        bool simple = inner.kind == Kind::Name || inner.kind == Kind::Constant;
        return simple ? "~" + verilog_expression(inner) : "~(" + verilog_expression(inner) + ")";
    }
    default: {
        const char* symbol = expression.kind == Kind::And ? " & " : expression.kind == Kind::Or ? " | " : " ^ ";
        std::string text = verilog_expression(expression.operands[0], true) + symbol
                         + verilog_expression(expression.operands[1], true);
        return nested ? "(" + text + ")" : text;
    }
    }
}

// ----------------------------------------------------------------------------
// Cell model
// ----------------------------------------------------------------------------

struct Pin {
    std::string         name;
    bool                input = true;
    const LibertyGroup* group = nullptr;
};

enum class StateKind { None, Latch, Flop };

struct State {
    StateKind   kind = StateKind::None;
    std::string name;
    std::string inverse;
    LibertyFunction  trigger;
    LibertyFunction  data;
};

struct Arc {
    std::string               from;
    std::string               to;
    std::string               type;
    std::optional<LibertyFunction> when;
    std::optional<double>     rise;
    std::optional<double>     fall;
    long                      line = 0;
};

const std::set<std::string> kDelayTypes      = {"combinational", "rising_edge", "falling_edge"};
const std::set<std::string> kConstraintTypes = {"setup_rising", "setup_falling", "hold_rising", "hold_falling"};

class CellModel {
public:
    CellModel(const Liberty& liberty, const LibertyGroup& cell)
        : liberty_(liberty), cell_(cell), file_(liberty.path())
    {
        read_pins();
        read_state();
        read_functions();
        read_arcs();
    }

    std::string text() const
    {
        std::ostringstream out;
        write_header(out);
        out << "`timescale 1ns/1ps\n\n";
        write_ports(out);
        write_state(out);
        write_outputs(out);
        write_specify(out);
        out << "endmodule\n";
        return out.str();
    }

private:
    [[noreturn]] void fail(long line, const std::string& item, const std::string& message) const
    {
        throw InputError(file_, line, item, message);
    }

    const Pin* pin(const std::string& name) const
    {
        for (const Pin& candidate : pins_)
            if (candidate.name == name)
                return &candidate;
        return nullptr;
    }

    bool is_input(const std::string& name) const
    {
        const Pin* found = pin(name);
        return found && found->input;
    }

    // ------------------------------------------------------------------------
    // Reading
    // ------------------------------------------------------------------------

    void read_pins()
    {
        for (const LibertyGroup& group : cell_.groups) {
            if (group.type == "bus" || group.type == "bundle" || group.type == "statetable"
                || group.type == "ff_bank" || group.type == "latch_bank")
                fail(group.line, group.type, "is not modelled by the Verilog view");
            if (group.type != "pin")
                continue;
            if (group.names.empty())
                fail(group.line, "pin", "has no name");
            std::string direction = group.text("direction");
            if (direction != "input" && direction != "output")
                fail(group.line, "pin " + group.name(),
                     "direction '" + direction + "' is not modelled; only input and output are");
            if (group.attribute("three_state"))
                fail(group.line, "pin " + group.name(), "three-state output is not modelled");
            for (const std::string& name : group.names) {
                if (!is_verilog_name(name))
                    fail(group.line, "pin " + name, "is not a plain Verilog name");
                if (pin(name))
                    fail(group.line, "pin " + name, "is defined twice");
                pins_.push_back({name, direction == "input", &group});
            }
        }
        if (pins_.empty())
            fail(cell_.line, cell_.name(), "cell has no pins");
    }

    LibertyFunction function(const LibertyGroup& group, const std::string& key, const std::string& item) const
    {
        const LibertyAttribute* attribute = group.attribute(key);
        if (!attribute || attribute->complex)
            fail(group.line, item, key + " is missing");
        return parse_function(attribute->values.front(), file_, attribute->line);
    }

    // A function may read the state as well as the inputs; a clock, data
    // input or when condition reads inputs only.
    void check_reads(const LibertyFunction& expression, long line, const std::string& item, bool state_allowed) const
    {
        std::vector<std::string> names;
        expression.names(names);
        for (const std::string& name : names) {
            bool state = state_allowed && state_.kind != StateKind::None
                      && (name == state_.name || (!state_.inverse.empty() && name == state_.inverse));
            if (!state && !is_input(name))
                fail(line, item, "reads " + name + ", which is no input pin" + (state_allowed ? " and no state" : ""));
        }
    }

    void note_reads(const LibertyFunction& expression)
    {
        std::vector<std::string> names;
        expression.names(names);
        reads_.insert(names.begin(), names.end());
    }

    void read_state()
    {
        std::vector<const LibertyGroup*> found = cell_.children("latch");
        for (const LibertyGroup* flop : cell_.children("ff"))
            found.push_back(flop);
        if (found.empty())
            return;
        if (found.size() > 1)
            fail(found[1]->line, found[1]->type, "a cell with more than one latch or ff group is not modelled");

        const LibertyGroup& group = *found.front();
        bool latch = group.type == "latch";
        std::string item = group.type + " (" + group.name() + ")";
        const char* trigger = latch ? "enable" : "clocked_on";
        const char* data    = latch ? "data_in" : "next_state";
        for (const LibertyAttribute& attribute : group.attributes)
            if (attribute.name != trigger && attribute.name != data)
                fail(attribute.line, item, attribute.name + " is not modelled by the Verilog view");
        if (group.names.empty() || group.names.size() > 2)
            fail(group.line, item, "needs one or two state names");
        for (const std::string& name : group.names)
            if (!is_verilog_name(name) || pin(name))
                fail(group.line, item, "state name " + name + " must be a plain Verilog name apart from every pin");

        state_.kind    = latch ? StateKind::Latch : StateKind::Flop;
        state_.name    = group.names[0];
        state_.inverse = group.names.size() > 1 ? group.names[1] : "";
        state_.trigger = function(group, trigger, item);
        state_.data    = function(group, data, item);
        check_reads(state_.trigger, group.attribute(trigger)->line, item, false);
        check_reads(state_.data, group.attribute(data)->line, item, false);
        note_reads(state_.trigger);
        note_reads(state_.data);

        // A clock is a pin or its inverse, so that one edge of one pin triggers.
        if (!latch) {
            const LibertyFunction& clock = state_.trigger;
            bool plain    = clock.kind == LibertyFunction::Kind::Name;
            bool inverted = clock.kind == LibertyFunction::Kind::Not
                         && clock.operands.front().kind == LibertyFunction::Kind::Name;
            if (!plain && !inverted)
                fail(group.attribute(trigger)->line, item, "clocked_on must be one pin or its inverse");
        }
    }

    void read_functions()
    {
        for (const Pin& output : pins_) {
            if (output.input)
                continue;
            std::string item = "pin " + output.name;
            LibertyFunction  expression = function(*output.group, "function", item);
            check_reads(expression, output.group->attribute("function")->line, item, true);
            note_reads(expression);
            functions_[output.name] = expression;
        }
    }

    // Entry of a delay table at the stated input slew and output load.
    double delay_entry(const LibertyGroup& group)
    {
        LibertyTable table = liberty_.table(group);
        std::string  item  = group.type + " (" + group.name() + ")";
        auto slew = std::find(table.variables.begin(), table.variables.end(), "input_net_transition");
        auto load = std::find(table.variables.begin(), table.variables.end(), "total_output_net_capacitance");
        if (table.variables.size() != 2 || slew == table.variables.end() || load == table.variables.end())
            fail(group.line, item, "the Verilog view needs a table of input_net_transition by "
                                   "total_output_net_capacitance");
        size_t slew_axis = slew - table.variables.begin();
        size_t load_axis = load - table.variables.begin();
        std::vector<size_t> point(2);
        point[slew_axis] = kDelaySlewPoint;
        point[load_axis] = kDelayLoadPoint;
        check_point(table, point, item);
        slews_.insert(table.indices[slew_axis][kDelaySlewPoint]);
        loads_.insert(table.indices[load_axis][kDelayLoadPoint]);
        double value = table.at(point);
        if (value < 0)
            fail(group.line, item, "delay " + exact_number(value) + " ns is negative and cannot be a path delay");
        return value;
    }

    // Entry of a constraint table at the stated point of both axes.
    double constraint_entry(const LibertyGroup& group)
    {
        LibertyTable table = liberty_.table(group);
        std::string  item  = group.type + " (" + group.name() + ")";
        std::set<std::string> variables(table.variables.begin(), table.variables.end());
        std::set<std::string> expected = {"constrained_pin_transition", "related_pin_transition"};
        if (table.variables.size() != 2 || variables != expected)
            fail(group.line, item, "the Verilog view needs a table of constrained_pin_transition by "
                                   "related_pin_transition");
        std::vector<size_t> point = {kConstraintPoint, kConstraintPoint};
        check_point(table, point, item);
        constraint_slews_.insert(table.indices[0][kConstraintPoint]);
        constraint_slews_.insert(table.indices[1][kConstraintPoint]);
        return table.at(point);
    }

    void check_point(const LibertyTable& table, const std::vector<size_t>& point, const std::string& item) const
    {
        for (size_t axis = 0; axis < point.size(); ++axis)
            if (point[axis] >= table.indices[axis].size())
                fail(table.line, item,
                     table.variables[axis] + " has " + std::to_string(table.indices[axis].size())
                         + " points, and the Verilog view reads point " + std::to_string(point[axis] + 1));
    }

    std::optional<double> entry(const LibertyGroup& timing, const char* type, bool constraint)
    {
        std::vector<const LibertyGroup*> tables = timing.children(type);
        if (tables.empty())
            return std::nullopt;
        if (tables.size() > 1)
            fail(tables[1]->line, type, "table is given twice in one timing group");
        return constraint ? constraint_entry(*tables.front()) : delay_entry(*tables.front());
    }

    void read_arcs()
    {
        for (const Pin& owner : pins_) {
            for (const LibertyGroup* timing : owner.group->children("timing")) {
                std::string type = timing->text("timing_type");
                if (type.empty())
                    type = "combinational";
                std::string item = "timing of pin " + owner.name;
                bool delay = kDelayTypes.count(type) > 0;
                bool check = kConstraintTypes.count(type) > 0;
                if (!delay && !check)
                    fail(timing->line, item, "timing_type " + type + " is not written to the Verilog view");
                if (delay && owner.input)
                    fail(timing->line, item, type + " arc on an input pin");
                if (check && !owner.input)
                    fail(timing->line, item, type + " arc on an output pin");
                if (type != "combinational" && state_.kind == StateKind::None)
                    fail(timing->line, item, type + " arc in a cell with no latch or ff group");

                const LibertyAttribute* related = timing->attribute("related_pin");
                if (!related || related->complex)
                    fail(timing->line, item, "related_pin is missing");
                std::istringstream words(related->values.front());
                std::vector<std::string> sources{std::istream_iterator<std::string>(words),
                                                 std::istream_iterator<std::string>()};
                if (sources.empty())
                    fail(related->line, item, "related_pin is empty");

                Arc arc;
                arc.to   = owner.name;
                arc.type = type;
                arc.line = timing->line;
                if (const LibertyAttribute* when = timing->attribute("when")) {
                    if (when->complex)
                        fail(when->line, item, "when must be a simple attribute");
                    if (check)
                        fail(when->line, item, "a when condition on a setup or hold arc is not written");
                    arc.when = parse_function(when->values.front(), file_, when->line);
                    check_reads(*arc.when, when->line, item, false);
                }
                arc.rise = entry(*timing, delay ? "cell_rise" : "rise_constraint", check);
                arc.fall = entry(*timing, delay ? "cell_fall" : "fall_constraint", check);
                if (delay && (!arc.rise || !arc.fall))
                    fail(timing->line, item, "a delay arc needs both cell_rise and cell_fall");
                if (check && !arc.rise && !arc.fall)
                    fail(timing->line, item, "a setup or hold arc needs rise_constraint or fall_constraint");

                for (const std::string& source : sources) {
                    if (!is_input(source))
                        fail(related->line, item, "related_pin " + source + " is no input pin");
                    arc.from = source;
                    (delay ? paths_ : checks_).push_back(arc);
                }
            }
        }
        check_conditions();
    }

    // Arcs of one pair and type are either one plain path or paths under
    // when conditions, with at most one unconditioned arc for ifnone.
    void check_conditions() const
    {
        std::map<std::string, std::vector<const Arc*>> groups;
        for (const Arc& arc : paths_)
            groups[arc.from + " " + arc.to + " " + arc.type].push_back(&arc);
        for (const auto& [key, arcs] : groups) {
            if (arcs.size() < 2)
                continue;
            const Arc* plain = nullptr;
            for (const Arc* arc : arcs) {
                if (arc->when)
                    continue;
                if (plain)
                    fail(arc->line, "timing of pin " + arc->to,
                         arc->type + " arc from " + arc->from + " is given twice without when");
                if (arc->type != "combinational")
                    fail(arc->line, "timing of pin " + arc->to,
                         "an unconditioned edge arc beside conditioned ones is not written");
                plain = arc;
            }
        }
    }

    // ------------------------------------------------------------------------
    // Writing
    // ------------------------------------------------------------------------

    static std::string join_numbers(const std::set<double>& values, const char* unit)
    {
        std::vector<std::string> words;
        for (double value : values)
            words.push_back(exact_number(value) + " " + unit);
        return joined(words);
    }

    void write_header(std::ostringstream& out) const
    {
        std::string source = std::filesystem::path(file_).filename().string();
        out << "// Generated by edtree verilog from " << source << ". Do not edit.\n"
            << "// ============================================================================\n"
            << "// " << cell_.name() << ".v : behavioural model with Liberty delays\n"
            << "// ============================================================================\n";

        std::string note;
        if (!paths_.empty())
            note += "Each path delay is the Liberty entry at the " + ordinal(kDelaySlewPoint)
                  + " input slew and the " + ordinal(kDelayLoadPoint) + " output load ("
                  + join_numbers(slews_, "ns") + ", " + join_numbers(loads_, "pF") + ") of library "
                  + liberty_.library().name() + ". ";
        if (!checks_.empty())
            note += "Each setup and hold limit is the entry at the " + ordinal(kConstraintPoint)
                  + " point of both axes (" + join_numbers(constraint_slews_, "ns") + "). ";

        std::vector<std::string> legs, others;
        for (const Pin& input : pins_) {
            if (!input.input || reads_.count(input.name))
                continue;
            bool leg = input.name.size() > 1 && input.name.back() == 'N'
                    && is_input(input.name.substr(0, input.name.size() - 1));
            (leg ? legs : others).push_back(input.name);
        }
        if (legs.size() == 1)
            note += legs.front() + " is the negative leg of its pair and is not read by the model. ";
        else if (!legs.empty())
            note += joined(legs) + " are the negative legs of their pairs and are not read by the model. ";
        if (!others.empty())
            note += joined(others) + (others.size() == 1 ? " is" : " are")
                  + " read by no Liberty function and not by the model. ";
        out << wrapped(note) << "\n";
    }

    // Comment lines of at most 78 characters.
    static std::string wrapped(const std::string& text)
    {
        std::istringstream words(text);
        std::string        result, line, word;
        while (words >> word) {
            if (!line.empty() && line.size() + 1 + word.size() > 75) {
                result += "// " + line + "\n";
                line.clear();
            }
            line += (line.empty() ? "" : " ") + word;
        }
        if (!line.empty())
            result += "// " + line + "\n";
        return result;
    }

    void write_ports(std::ostringstream& out) const
    {
        std::vector<std::string> all, inputs, outputs;
        for (const Pin& entry : pins_) {
            all.push_back(entry.name);
            (entry.input ? inputs : outputs).push_back(entry.name);
        }
        auto list = [](const std::vector<std::string>& names) {
            std::string text;
            for (const std::string& name : names)
                text += (text.empty() ? "" : ", ") + name;
            return text;
        };
        out << "module " << cell_.name() << " (" << list(all) << ");\n";
        if (!inputs.empty())
            out << "  input  " << list(inputs) << ";\n";
        if (!outputs.empty())
            out << "  output " << list(outputs) << ";\n";
        out << "\n";
    }

    void write_state(std::ostringstream& out) const
    {
        if (state_.kind == StateKind::None)
            return;
        out << "  // State\n"
            << "  reg  " << state_.name << ";\n";
        if (!state_.inverse.empty())
            out << "  wire " << state_.inverse << ";\n";
        out << "\n";
        if (state_.kind == StateKind::Latch) {
            out << "  always @*\n"
                << "    if (" << verilog_expression(state_.trigger) << ")\n"
                << "      " << state_.name << " = " << verilog_expression(state_.data) << ";\n";
        } else {
            const LibertyFunction& clock = state_.trigger;
            bool        rising = clock.kind == LibertyFunction::Kind::Name;
            std::string name   = rising ? clock.name : clock.operands.front().name;
            out << "  always @(" << (rising ? "posedge " : "negedge ") << name << ")\n"
                << "    " << state_.name << " <= " << verilog_expression(state_.data) << ";\n";
        }
        if (!state_.inverse.empty())
            out << "\n  assign " << state_.inverse << " = ~" << state_.name << ";\n";
        out << "\n";
    }

    void write_outputs(std::ostringstream& out) const
    {
        size_t width = 0;
        for (const Pin& output : pins_)
            if (!output.input)
                width = std::max(width, output.name.size());
        out << "  // Outputs\n";
        for (const Pin& output : pins_) {
            if (output.input)
                continue;
            out << "  assign " << output.name << std::string(width - output.name.size(), ' ') << " = "
                << verilog_expression(functions_.at(output.name)) << ";\n";
        }
        out << "\n";
    }

    std::string data_source() const
    {
        return verilog_expression(state_.data, true);
    }

    void write_specify(std::ostringstream& out) const
    {
        if (paths_.empty() && checks_.empty())
            return;
        out << "  // Timing\n"
            << "  specify\n";

        std::set<std::string> conditioned;
        for (const Arc& arc : paths_)
            if (arc.when)
                conditioned.insert(arc.from + " " + arc.to + " " + arc.type);

        for (const Arc& arc : paths_) {
            std::string values = "(" + exact_number(*arc.rise) + ", " + exact_number(*arc.fall) + ");\n";
            std::string prefix = "    ";
            if (arc.when)
                prefix += "if (" + verilog_expression(*arc.when) + ") ";
            else if (conditioned.count(arc.from + " " + arc.to + " " + arc.type))
                prefix += "ifnone ";
            if (arc.type == "combinational")
                out << prefix << "(" << arc.from << " => " << arc.to << ") = " << values;
            else
                out << prefix << "(" << (arc.type == "rising_edge" ? "posedge " : "negedge ") << arc.from
                    << " => (" << arc.to << " : " << data_source() << ")) = " << values;
        }

        for (const Arc& arc : checks_) {
            bool        setup = arc.type.rfind("setup", 0) == 0;
            std::string clock = (arc.type.find("rising") != std::string::npos ? "posedge " : "negedge ") + arc.from;
            std::vector<std::pair<std::string, double>> limits;
            if (arc.rise && arc.fall && *arc.rise == *arc.fall) {
                limits.push_back({arc.to, *arc.rise});
            } else {
                if (arc.rise)
                    limits.push_back({"posedge " + arc.to, *arc.rise});
                if (arc.fall)
                    limits.push_back({"negedge " + arc.to, *arc.fall});
            }
            for (const auto& [data, limit] : limits) {
                if (setup)
                    out << "    $setup(" << data << ", " << clock << ", " << exact_number(limit) << ");\n";
                else
                    out << "    $hold(" << clock << ", " << data << ", " << exact_number(limit) << ");\n";
            }
        }
        out << "  endspecify\n";
    }

    const Liberty&      liberty_;
    const LibertyGroup& cell_;
    std::string         file_;

    std::vector<Pin>                  pins_;
    State                             state_;
    std::map<std::string, LibertyFunction> functions_;
    std::set<std::string>             reads_;
    std::vector<Arc>                  paths_;
    std::vector<Arc>                  checks_;
    std::set<double>                  slews_, loads_, constraint_slews_;
};

}  // namespace

std::string exact_number(double value)
{
    if (value == 0)
        return "0";
    char buffer[400];
    auto [end, error] = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::fixed);
    if (error != std::errc())
        throw std::runtime_error("number cannot be written");
    return std::string(buffer, end);
}

std::string verilog_text(const Liberty& liberty, const std::string& cell)
{
    return CellModel(liberty, liberty.cell(cell)).text();
}

}  // namespace edtree
