// ============================================================================
// liberty_write.cpp : write a Liberty library in the kit's units
// ============================================================================
#include "liberty_write.hpp"

#include <cstdio>
#include <sstream>

namespace edtree {

namespace {

constexpr double kNs = 1e9;   // s to ns
constexpr double kPf = 1e12;  // F to pF
constexpr double kPw = 1e12;  // W to pW
constexpr double kPj = 1e12;  // J to pJ

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    std::string result = text;
    return result == "-0" ? "0" : result;
}

std::string list(const std::vector<double>& values, double scale)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + number(value * scale);
    return text;
}

std::string dimensions(size_t first, size_t second)
{
    return std::to_string(first) + "x" + std::to_string(second);
}

class Writer {
public:
    explicit Writer(const LibraryHeader& header) : header_(header)
    {
        delay_      = "TIMING_DELAY_" + dimensions(header.slews.size(), header.loads.size());
        power_      = "POWER_" + dimensions(header.slews.size(), header.loads.size());
        passive_    = "passive_POWER_" + dimensions(header.slews.size(), 1);
        constraint_ = "CONSTRAINT_" + dimensions(header.constraint_slews.size(), header.constraint_slews.size());
    }

    std::string text(const std::vector<CellResult>& cells)
    {
        write_header();
        for (const CellResult& cell : cells)
            write_cell(cell);
        out_ << "}\n";
        return out_.str();
    }

private:
    void line(int depth, const std::string& text) { out_ << std::string(2 * depth, ' ') << text << "\n"; }

    void write_header()
    {
        const LibraryHeader& h = header_;
        line(0, "library (" + h.name + ") {");
        for (const char* text : {
                 "delay_model : table_lookup;",
                 "capacitive_load_unit (1,pf);",
                 "current_unit : \"1uA\";",
                 "leakage_power_unit : \"1pW\";",
                 "pulling_resistance_unit : \"1kohm\";",
                 "time_unit : \"1ns\";",
                 "voltage_unit : \"1V\";",
                 "default_cell_leakage_power : 0;",
                 "default_fanout_load : 1;",
                 "default_inout_pin_cap : 0.006;",
                 "default_input_pin_cap : 0.006;",
                 "default_output_pin_cap : 0;",
                 "input_threshold_pct_fall : 50;",
                 "input_threshold_pct_rise : 50;",
                 "output_threshold_pct_fall : 50;",
                 "output_threshold_pct_rise : 50;",
                 "slew_derate_from_library : 1;",
                 "slew_lower_threshold_pct_fall : 20;",
                 "slew_lower_threshold_pct_rise : 20;",
                 "slew_upper_threshold_pct_fall : 80;",
                 "slew_upper_threshold_pct_rise : 80;",
             })
            line(1, text);
        line(1, "nom_process : 1;");
        line(1, "nom_temperature : " + number(h.temp) + ";");
        line(1, "nom_voltage : " + number(h.vdd) + ";");
        line(1, "operating_conditions (" + h.name + ") {");
        line(2, "process : 1;");
        line(2, "temperature : " + number(h.temp) + ";");
        line(2, "voltage : " + number(h.vdd) + ";");
        line(1, "}");
        line(1, "default_operating_conditions : " + h.name + ";");

        line(1, "lu_table_template (" + delay_ + ") {");
        line(2, "variable_1 : input_net_transition;");
        line(2, "variable_2 : total_output_net_capacitance;");
        line(2, "index_1 (\"" + list(h.slews, kNs) + "\");");
        line(2, "index_2 (\"" + list(h.loads, kPf) + "\");");
        line(1, "}");
        line(1, "lu_table_template (" + constraint_ + ") {");
        line(2, "variable_1 : constrained_pin_transition;");
        line(2, "variable_2 : related_pin_transition;");
        line(2, "index_1 (\"" + list(h.constraint_slews, kNs) + "\");");
        line(2, "index_2 (\"" + list(h.constraint_slews, kNs) + "\");");
        line(1, "}");
        line(1, "power_lut_template (" + power_ + ") {");
        line(2, "variable_1 : input_transition_time;");
        line(2, "variable_2 : total_output_net_capacitance;");
        line(2, "index_1 (\"" + list(h.slews, kNs) + "\");");
        line(2, "index_2 (\"" + list(h.loads, kPf) + "\");");
        line(1, "}");
        line(1, "power_lut_template (" + passive_ + ") {");
        line(2, "variable_1 : input_transition_time;");
        line(2, "index_1 (\"" + list(h.slews, kNs) + "\");");
        line(1, "}");
    }

    void write_table(int depth, const std::string& kind, const std::string& templ, const Table& table,
                     double scale, double scale1, double scale2)
    {
        line(depth, kind + " (" + templ + ") {");
        line(depth + 1, "index_1 (\"" + list(table.index1, scale1) + "\");");
        if (!table.index2.empty())
            line(depth + 1, "index_2 (\"" + list(table.index2, scale2) + "\");");
        line(depth + 1, "values ( \\");
        for (size_t row = 0; row < table.values.size(); ++row)
            line(depth + 2, "\"" + list(table.values[row], scale) + "\""
                                + (row + 1 < table.values.size() ? ", \\" : " \\"));
        line(depth + 1, ");");
        line(depth, "}");
    }

    void write_cell(const CellResult& cell)
    {
        line(1, "cell (" + cell.name + ") {");
        line(2, "area : " + number(cell.area) + ";");
        line(2, "cell_leakage_power : " + number(cell.leakage_mean * kPw) + ";");
        for (const LeakageState& state : cell.leakage) {
            line(2, "leakage_power () {");
            line(3, "value : " + number(state.power * kPw) + ";");
            line(3, "when : \"" + state.when + "\";");
            line(2, "}");
        }
        for (const PinResult& pin : cell.pins)
            write_pin(pin);
        if (cell.storage == Storage::Latch) {
            line(2, "latch (IQ, IQN) {");
            line(3, "enable : \"" + cell.clock + "\";");
            line(3, "data_in : \"" + cell.data + "\";");
            line(2, "}");
        } else if (cell.storage == Storage::FlipFlop) {
            line(2, "ff (IQ, IQN) {");
            line(3, "clocked_on : \"" + cell.clock + "\";");
            line(3, "next_state : \"" + cell.data + "\";");
            line(2, "}");
        }
        line(1, "}");
    }

    void write_pin(const PinResult& pin)
    {
        line(2, "pin (" + pin.name + ") {");
        line(3, std::string("direction : ") + (pin.input ? "input" : "output") + ";");
        if (pin.input) {
            if (pin.clock)
                line(3, "clock : true;");
            line(3, "capacitance : " + number(pin.capacitance * kPf) + ";");
            line(3, "rise_capacitance : " + number(pin.rise_capacitance * kPf) + ";");
            line(3, "fall_capacitance : " + number(pin.fall_capacitance * kPf) + ";");
            line(3, "max_transition : " + number(pin.max_transition * kNs) + ";");
        } else {
            line(3, "function : \"" + pin.function + "\";");
            line(3, "max_capacitance : " + number(pin.max_capacitance * kPf) + ";");
        }

        for (const ConstraintArc& arc : pin.constraints) {
            line(3, "timing () {");
            line(4, "related_pin : \"" + arc.related + "\";");
            line(4, "timing_type : " + arc.type + ";");
            write_table(4, "rise_constraint", constraint_, arc.rise, kNs, kNs, kNs);
            write_table(4, "fall_constraint", constraint_, arc.fall, kNs, kNs, kNs);
            line(3, "}");
        }
        for (const TimingArc& arc : pin.timing) {
            line(3, "timing () {");
            line(4, "related_pin : \"" + arc.related + "\";");
            line(4, "timing_sense : " + arc.sense + ";");
            line(4, "timing_type : " + arc.type + ";");
            if (!arc.when.empty())
                line(4, "when : \"" + arc.when + "\";");
            write_table(4, "cell_rise", delay_, arc.cell_rise, kNs, kNs, kPf);
            write_table(4, "rise_transition", delay_, arc.rise_transition, kNs, kNs, kPf);
            write_table(4, "cell_fall", delay_, arc.cell_fall, kNs, kNs, kPf);
            write_table(4, "fall_transition", delay_, arc.fall_transition, kNs, kNs, kPf);
            line(3, "}");
        }
        for (const PowerGroup& group : pin.power) {
            line(3, "internal_power () {");
            const std::string& templ = group.related.empty() ? passive_ : power_;
            if (!group.related.empty())
                line(4, "related_pin : \"" + group.related + "\";");
            write_table(4, "rise_power", templ, group.rise, kPj, kNs, kPf);
            write_table(4, "fall_power", templ, group.fall, kPj, kNs, kPf);
            line(3, "}");
        }
        line(2, "}");
    }

    const LibraryHeader& header_;
    std::ostringstream   out_;
    std::string          delay_, power_, passive_, constraint_;
};

}  // namespace

std::string liberty_text(const LibraryHeader& header, const std::vector<CellResult>& cells)
{
    return Writer(header).text(cells);
}

}  // namespace edtree
