// ============================================================================
// test_verilog.cpp : Verilog model and specify writer
// ============================================================================
#include <boost/test/unit_test.hpp>

#include "error.hpp"
#include "liberty.hpp"
#include "sample_text.hpp"
#include "verilog.hpp"

#include <string>
#include <vector>

using namespace edtree;

namespace {

// ----------------------------------------------------------------------------
// Sample library
// ----------------------------------------------------------------------------

// Every entry differs, and the entries at the stated point end in 5, so a
// neighbouring entry is never taken for it.
const std::string kHeader =
    "library (sample_typ) {\n"
    "  lu_table_template (DELAY) {\n"
    "    variable_1 : input_net_transition;\n"
    "    variable_2 : total_output_net_capacitance;\n"
    "    index_1 (\"0.01, 0.1, 1\");\n"
    "    index_2 (\"0.001, 0.02, 0.3\");\n"
    "  }\n"
    "  lu_table_template (DELAY_SWAPPED) {\n"
    "    variable_1 : total_output_net_capacitance;\n"
    "    variable_2 : input_net_transition;\n"
    "    index_1 (\"0.001, 0.02, 0.3\");\n"
    "    index_2 (\"0.01, 0.1, 1\");\n"
    "  }\n"
    "  lu_table_template (CHECK) {\n"
    "    variable_1 : constrained_pin_transition;\n"
    "    variable_2 : related_pin_transition;\n"
    "    index_1 (\"0.01, 0.1, 1\");\n"
    "    index_2 (\"0.01, 0.1, 1\");\n"
    "  }\n";

std::string delay_table(const std::string& type, const std::string& point, const std::string& name = "DELAY")
{
    return "        " + type + " (" + name + ") {\n"
           "          values (\"0.01, 0.02, 0.03\", \"0.04, " + point + ", 0.06\", \"0.07, 0.08, 0.09\");\n"
           "        }\n";
}

std::string check_table(const std::string& type, const std::string& point)
{
    return "        " + type + " (CHECK) {\n"
           "          values (\"0.001, 0.002, 0.003\", \"0.004, " + point + ", 0.006\", \"0.007, 0.008, 0.009\");\n"
           "        }\n";
}

std::string delay_arc(const std::string& related, const std::string& type, const std::string& rise,
                      const std::string& fall, const std::string& extra = "")
{
    return "      timing () {\n"
           "        related_pin : \"" + related + "\";\n"
           "        timing_type : " + type + ";\n" + extra
           + delay_table("cell_rise", rise) + delay_table("cell_fall", fall)
           + "      }\n";
}

std::string check_arc(const std::string& related, const std::string& type, const std::string& rise,
                      const std::string& fall)
{
    return "      timing () {\n"
           "        related_pin : \"" + related + "\";\n"
           "        timing_type : " + type + ";\n"
           + check_table("rise_constraint", rise) + check_table("fall_constraint", fall)
           + "      }\n";
}

std::string input(const std::string& name, const std::string& timing = "")
{
    return "    pin (" + name + ") {\n      direction : input;\n" + timing + "    }\n";
}

std::string output(const std::string& name, const std::string& function, const std::string& timing)
{
    return "    pin (" + name + ") {\n      direction : output;\n      function : \"" + function + "\";\n"
           + timing + "    }\n";
}

std::string library(const std::string& cells)
{
    return kHeader + cells + "}\n";
}

std::string buffer_cell(const std::string& timing = delay_arc("A", "combinational", "0.155", "0.165"))
{
    return "  cell (buf) {\n" + input("A") + input("AN") + output("Y", "A", timing) + "  }\n";
}

std::string latch_cell(const std::string& d_timing, const std::string& state_extra = "")
{
    return "  cell (lat) {\n"
           "    latch (IQ, IQN) {\n      enable : \"CK\";\n      data_in : \"D\";\n" + state_extra + "    }\n"
           + input("D", d_timing) + input("DN") + input("CK") + input("CKN")
           + output("Q", "IQ", delay_arc("D", "combinational", "0.105", "0.115")
                                   + delay_arc("CK", "rising_edge", "0.125", "0.135")
                                   + delay_arc("CKN", "falling_edge", "0.145", "0.175"))
           + output("QN", "IQN", "")
           + "  }\n";
}

std::string flop_cell(const std::string& clock = "CK")
{
    return "  cell (dff) {\n"
           "    ff (IQ, IQN) {\n      clocked_on : \"" + clock + "\";\n      next_state : \"D\";\n    }\n"
           + input("D", check_arc("CK", "setup_rising", "0.0505", "0.0605")
                            + check_arc("CK", "hold_rising", "-0.0105", "-0.0205")
                            + check_arc("CKN", "setup_falling", "0.0705", "0.0705")
                            + check_arc("CKN", "hold_falling", "0.0305", "0.0405"))
           + input("DN") + input("CK") + input("CKN")
           + output("Q", "IQ", delay_arc("CK", "rising_edge", "0.215", "0.225")
                                   + delay_arc("CKN", "falling_edge", "0.235", "0.245"))
           + output("QN", "IQN", "")
           + "  }\n";
}

std::string mux_cell(const std::string& s_arcs)
{
    return "  cell (mux) {\n" + input("A") + input("B") + input("S")
           + output("Y", "(S&A)|(!S&B)", delay_arc("A", "combinational", "0.305", "0.315") + s_arcs)
           + "  }\n";
}

std::string written(const std::string& text, const std::string& cell)
{
    return verilog_text(Liberty::parse("sample_typ.lib", text), cell);
}

// Header comment as one line of prose.
std::string prose(std::string text)
{
    for (size_t at = text.find("\n// "); at != std::string::npos; at = text.find("\n// ", at))
        text.replace(at, 4, " ");
    return text;
}

size_t count(const std::string& text, const std::string& part)
{
    size_t found = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++found;
    return found;
}

void check_refused(const std::string& text, const std::string& cell, const std::vector<std::string>& words)
{
    try {
        written(text, cell);
        BOOST_ERROR("written:\n" << text);
    } catch (const InputError& error) {
        BOOST_TEST(has(error.what(), "sample_typ.lib:"), error.what());
        BOOST_TEST(error.line() > 0, error.what());
        for (const std::string& word : words)
            BOOST_TEST(has(error.what(), word), "'" << word << "' missing from: " << error.what());
    }
}

}  // namespace

BOOST_AUTO_TEST_SUITE(verilog)

// ----------------------------------------------------------------------------
// Models
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(buffer_model)
{
    std::string text = written(library(buffer_cell()), "buf");
    BOOST_TEST(text.rfind("// Generated by edtree verilog from sample_typ.lib. Do not edit.\n", 0) == 0, text);
    BOOST_TEST(has(text, "`timescale 1ns/1ps\n"));
    BOOST_TEST(has(text, "module buf (A, AN, Y);\n"));
    BOOST_TEST(has(text, "  input  A, AN;\n  output Y;\n"));
    BOOST_TEST(has(text, "  assign Y = A;\n"));
    BOOST_TEST(has(text, "    (A => Y) = (0.155, 0.165);\n"), text);
    BOOST_TEST(has(prose(text), "AN is the negative leg of its pair and is not read by the model."), text);
    BOOST_TEST(has(prose(text), "Each path delay is the Liberty entry at the second input slew and the "
                                "second output load (0.1 ns, 0.02 pF) of library sample_typ."), text);
    BOOST_TEST(!has(text, "setup and hold"));
    BOOST_TEST(has(text, "endmodule\n"));
}

BOOST_AUTO_TEST_CASE(latch_model)
{
    std::string text = written(library(latch_cell("")), "lat");
    BOOST_TEST(has(text, "  reg  IQ;\n  wire IQN;\n"), text);
    BOOST_TEST(has(text, "  always @*\n    if (CK)\n      IQ = D;\n"), text);
    BOOST_TEST(has(text, "  assign IQN = ~IQ;\n"));
    BOOST_TEST(has(text, "  assign Q  = IQ;\n  assign QN = IQN;\n"), text);
    BOOST_TEST(has(text, "    (D => Q) = (0.105, 0.115);\n"), text);
    BOOST_TEST(has(text, "    (posedge CK => (Q : D)) = (0.125, 0.135);\n"), text);
    BOOST_TEST(has(text, "    (negedge CKN => (Q : D)) = (0.145, 0.175);\n"), text);
    BOOST_TEST(has(prose(text), "DN and CKN are the negative legs of their pairs and are not read"), text);
}

BOOST_AUTO_TEST_CASE(flop_model_and_checks)
{
    std::string text = written(library(flop_cell()), "dff");
    BOOST_TEST(has(text, "  always @(posedge CK)\n    IQ <= D;\n"), text);
    BOOST_TEST(has(text, "    (posedge CK => (Q : D)) = (0.215, 0.225);\n"), text);
    BOOST_TEST(has(text, "    (negedge CKN => (Q : D)) = (0.235, 0.245);\n"), text);

    // Rise and fall limits that differ are split by the data edge, in both orders.
    BOOST_TEST(has(text, "    $setup(posedge D, posedge CK, 0.0505);\n    $setup(negedge D, posedge CK, 0.0605);\n"), text);
    BOOST_TEST(has(text, "    $hold(posedge CK, posedge D, -0.0105);\n    $hold(posedge CK, negedge D, -0.0205);\n"), text);
    BOOST_TEST(has(text, "    $setup(D, negedge CKN, 0.0705);\n"), text);
    BOOST_TEST(has(text, "    $hold(negedge CKN, posedge D, 0.0305);\n    $hold(negedge CKN, negedge D, 0.0405);\n"), text);
    BOOST_TEST(count(text, "$setup") == 3u);
    BOOST_TEST(count(text, "$hold") == 4u);
    BOOST_TEST(has(prose(text), "Each setup and hold limit is the entry at the second point of both axes "
                                "(0.1 ns)."), text);
}

BOOST_AUTO_TEST_CASE(flop_on_the_falling_clock)
{
    std::string text = written(library(flop_cell("!CK")), "dff");
    BOOST_TEST(has(text, "  always @(negedge CK)\n"), text);
}

BOOST_AUTO_TEST_CASE(conditioned_arcs)
{
    std::string arcs = delay_arc("S", "combinational", "0.405", "0.415", "        when : \"A&!B\";\n")
                     + delay_arc("S", "combinational", "0.425", "0.435", "        when : \"!A B\";\n");
    std::string text = written(library(mux_cell(arcs)), "mux");
    BOOST_TEST(has(text, "  assign Y = (S & A) | (~S & B);\n"), text);
    BOOST_TEST(has(text, "    if (A & ~B) (S => Y) = (0.405, 0.415);\n"), text);
    BOOST_TEST(has(text, "    if (~A & B) (S => Y) = (0.425, 0.435);\n"), text);
    BOOST_TEST(!has(text, "ifnone"));
}

BOOST_AUTO_TEST_CASE(unconditioned_arc_beside_conditioned_ones)
{
    std::string arcs = delay_arc("S", "combinational", "0.405", "0.415", "        when : \"A&!B\";\n")
                     + delay_arc("S", "combinational", "0.445", "0.455");
    std::string text = written(library(mux_cell(arcs)), "mux");
    BOOST_TEST(has(text, "    ifnone (S => Y) = (0.445, 0.455);\n"), text);
}

BOOST_AUTO_TEST_CASE(swapped_axes_name_the_same_point)
{
    std::string cell = "  cell (buf) {\n" + input("A")
                     + output("Y", "A", "      timing () {\n        related_pin : \"A\";\n"
                                        + delay_table("cell_rise", "0.155", "DELAY_SWAPPED")
                                        + delay_table("cell_fall", "0.165", "DELAY_SWAPPED") + "      }\n")
                     + "  }\n";
    std::string text = written(library(cell), "buf");
    BOOST_TEST(has(text, "    (A => Y) = (0.155, 0.165);\n"), text);
    BOOST_TEST(has(prose(text), "(0.1 ns, 0.02 pF)"), text);
}

BOOST_AUTO_TEST_CASE(every_cell_of_a_library)
{
    Liberty liberty = Liberty::parse("sample_typ.lib", library(buffer_cell() + flop_cell()));
    BOOST_TEST(liberty.cell_names() == (std::vector<std::string>{"buf", "dff"}), boost::test_tools::per_element());
    BOOST_CHECK_NO_THROW(verilog_text(liberty, "dff"));
    BOOST_CHECK_THROW(verilog_text(liberty, "lat"), InputError);
}

// ----------------------------------------------------------------------------
// Numbers
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(numbers_read_back_exactly)
{
    BOOST_TEST(exact_number(0.1) == "0.1");
    BOOST_TEST(exact_number(2.3543E-1) == "0.23543");
    BOOST_TEST(exact_number(-0.00717) == "-0.00717");
    BOOST_TEST(exact_number(1e-7) == "0.0000001");
    BOOST_TEST(exact_number(0.0) == "0");
    BOOST_TEST(exact_number(-0.0) == "0");
    BOOST_TEST(exact_number(0.0777625) == "0.0777625");

    // A change of 1 % shows in the text.
    for (double value : {0.0186, 0.1, 0.3294, 1.25})
        BOOST_TEST(exact_number(value) != exact_number(value * 1.01));
}

// ----------------------------------------------------------------------------
// Grid point at and past the table's size
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(two_point_table_is_read)
{
    std::string two = library(buffer_cell());
    two = replaced(two, "index_1 (\"0.01, 0.1, 1\");\n    index_2 (\"0.001, 0.02, 0.3\")",
                  "index_1 (\"0.01, 0.1\");\n    index_2 (\"0.001, 0.02\")");
    for (const char* type : {"cell_rise", "cell_fall"}) {
        std::string table = std::string(type) + " (DELAY) {\n          values (";
        size_t at = two.find(table) + table.size();
        size_t end = two.find(");", at);
        two.replace(at, end - at, std::string(type) == "cell_rise" ? "\"0.01, 0.02\", \"0.04, 0.155\""
                                                                     : "\"0.01, 0.02\", \"0.04, 0.165\"");
    }
    BOOST_TEST(has(written(two, "buf"), "    (A => Y) = (0.155, 0.165);\n"));
}

BOOST_AUTO_TEST_CASE(one_point_table_is_refused)
{
    std::string one = library(buffer_cell());
    one = replaced(one, "index_1 (\"0.01, 0.1, 1\");", "index_1 (\"0.01\");");
    for (const char* type : {"cell_rise", "cell_fall"}) {
        std::string table = std::string(type) + " (DELAY) {\n          values (";
        size_t at = one.find(table) + table.size();
        size_t end = one.find(");", at);
        one.replace(at, end - at, "\"0.01, 0.02, 0.03\"");
    }
    check_refused(one, "buf", {"input_net_transition has 1 points", "reads point 2"});
}

// ----------------------------------------------------------------------------
// Refused cells
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(cell_not_in_the_library)
{
    check_refused(library(buffer_cell()), "nand2", {"nand2", "cell is not in library sample_typ"});
}

BOOST_AUTO_TEST_CASE(unmodelled_state_attribute)
{
    check_refused(library(latch_cell("", "      clear : \"!RN\";\n")), "lat", {"clear is not modelled"});
}

BOOST_AUTO_TEST_CASE(unwritten_timing_type)
{
    std::string arc = delay_arc("A", "three_state_enable", "0.155", "0.165");
    check_refused(library(buffer_cell(arc)), "buf", {"timing_type three_state_enable is not written"});
}

BOOST_AUTO_TEST_CASE(negative_delay)
{
    check_refused(library(buffer_cell(delay_arc("A", "combinational", "-0.155", "0.165"))), "buf",
                  {"delay -0.155 ns is negative"});
}

BOOST_AUTO_TEST_CASE(zero_delay_is_written)
{
    std::string text = written(library(buffer_cell(delay_arc("A", "combinational", "0", "0.165"))), "buf");
    BOOST_TEST(has(text, "    (A => Y) = (0, 0.165);\n"), text);
}

BOOST_AUTO_TEST_CASE(delay_arc_without_fall_table)
{
    std::string arc = "      timing () {\n        related_pin : \"A\";\n" + delay_table("cell_rise", "0.155") + "      }\n";
    check_refused(library(buffer_cell(arc)), "buf", {"needs both cell_rise and cell_fall"});
}

BOOST_AUTO_TEST_CASE(delay_table_of_other_variables)
{
    std::string arc = delay_arc("A", "combinational", "0.155", "0.165");
    arc = replaced(arc, "cell_rise (DELAY)", "cell_rise (CHECK)");
    check_refused(library(buffer_cell(arc)), "buf", {"input_net_transition by total_output_net_capacitance"});
}

BOOST_AUTO_TEST_CASE(function_reading_an_unknown_pin)
{
    std::string cell = buffer_cell();
    cell = replaced(cell, "function : \"A\"", "function : \"A&E\"");
    check_refused(library(cell), "buf", {"reads E, which is no input pin and no state"});
}

BOOST_AUTO_TEST_CASE(output_without_function)
{
    std::string cell = buffer_cell();
    cell = replaced(cell, "      function : \"A\";\n", "");
    check_refused(library(cell), "buf", {"function is missing"});
}

BOOST_AUTO_TEST_CASE(garbled_function)
{
    std::string cell = buffer_cell();
    cell = replaced(cell, "function : \"A\"", "function : \"A&\"");
    check_refused(library(cell), "buf", {"function \"A&\""});
}

BOOST_AUTO_TEST_CASE(inout_pin)
{
    std::string cell = buffer_cell();
    cell = replaced(cell, "    pin (AN) {\n      direction : input;", "    pin (AN) {\n      direction : inout;");
    check_refused(library(cell), "buf", {"direction 'inout' is not modelled"});
}

BOOST_AUTO_TEST_CASE(three_state_output)
{
    std::string cell = replaced(buffer_cell(), "      function : \"A\";\n",
                               "      function : \"A\";\n      three_state : \"!AN\";\n");
    check_refused(library(cell), "buf", {"three-state output is not modelled"});
}

BOOST_AUTO_TEST_CASE(related_pin_that_is_no_input)
{
    check_refused(library(buffer_cell(delay_arc("Z", "combinational", "0.155", "0.165"))), "buf",
                  {"related_pin Z is no input pin"});
}

BOOST_AUTO_TEST_CASE(two_unconditioned_arcs_of_one_pair)
{
    std::string arcs = delay_arc("S", "combinational", "0.405", "0.415")
                     + delay_arc("S", "combinational", "0.425", "0.435");
    check_refused(library(mux_cell(arcs)), "mux", {"combinational arc from S is given twice without when"});
}

BOOST_AUTO_TEST_CASE(condition_on_a_constraint)
{
    std::string cell = flop_cell();
    cell = replaced(cell, "        timing_type : setup_rising;\n",
                   "        timing_type : setup_rising;\n        when : \"DN\";\n");
    check_refused(library(cell), "dff", {"when condition on a setup or hold arc"});
}

BOOST_AUTO_TEST_CASE(edge_arc_without_state)
{
    check_refused(library(buffer_cell(delay_arc("A", "rising_edge", "0.155", "0.165"))), "buf",
                  {"rising_edge arc in a cell with no latch or ff group"});
}

BOOST_AUTO_TEST_CASE(clock_that_is_an_expression)
{
    check_refused(library(flop_cell("CK&D")), "dff", {"clocked_on must be one pin or its inverse"});
}

BOOST_AUTO_TEST_CASE(constraint_on_an_output)
{
    std::string cell = buffer_cell(check_arc("A", "setup_rising", "0.0505", "0.0605"));
    check_refused(library(cell), "buf", {"setup_rising arc on an output pin"});
}

BOOST_AUTO_TEST_SUITE_END()
