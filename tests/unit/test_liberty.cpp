// ============================================================================
// test_liberty.cpp : Liberty reader and its errors
// ============================================================================
#include <boost/test/unit_test.hpp>

#include "error.hpp"
#include "liberty.hpp"
#include "sample_text.hpp"
#include "scratch.hpp"

#include <string>
#include <vector>

using namespace edtree;

namespace {

// ----------------------------------------------------------------------------
// Sample library
// ----------------------------------------------------------------------------

// Line numbers below are those of this text.
const std::string kLibrary =
    "/* sample\n"                                                   //  1
    "   library */\n"                                               //  2
    "library (sample) {\n"                                          //  3
    "  time_unit : \"1ns\";\n"                                      //  4
    "  capacitive_load_unit (1, pf);\n"                             //  5
    "  lu_table_template (DELAY_3x2) {\n"                           //  6
    "    variable_1 : input_net_transition;\n"                      //  7
    "    variable_2 : total_output_net_capacitance;\n"              //  8
    "    index_1 (\"0.01, 0.1, 1\");\n"                             //  9
    "    index_2 (\"0.001, 0.01\");\n"                              // 10
    "  }\n"                                                         // 11
    "  cell (inv) {\n"                                              // 12
    "    area : 1.5e+1;\n"                                          // 13
    "    pin (A) { direction : input; }\n"                          // 14
    "    pin (Y) {\n"                                               // 15
    "      direction : output;\n"                                   // 16
    "      function : \"!A\";\n"                                    // 17
    "      timing () {\n"                                           // 18
    "        related_pin : \"A\";\n"                                // 19
    "        cell_rise (DELAY_3x2) {\n"                             // 20
    "          values ( \\\n"                                       // 21
    "            \"0.11, 0.12\", \\\n"                              // 22
    "            \"0.21, 0.22\", \\\n"                              // 23
    "            \"0.31, 3.2E-1\" \\\n"                             // 24
    "          );\n"                                                // 25
    "        }\n"                                                   // 26
    "        cell_fall (DELAY_3x2) {\n"                             // 27
    "          index_1 (\"0.02, 0.2, 2\");\n"                       // 28
    "          values (\"1, 2\", \"3, 4\", \"5, 6\");\n"            // 29
    "        }\n"                                                   // 30
    "      }\n"                                                     // 31
    "    }\n"                                                       // 32
    "  }\n"                                                         // 33
    "}\n";                                                          // 34

const std::string kFile = "sample.lib";

std::string changed(const std::string& from, const std::string& to)
{
    return replaced(kLibrary, from, to);
}

// Parses text that must be refused and checks where the error points.
void check_refused(const std::string& text, long line, const std::vector<std::string>& words)
{
    try {
        Liberty::parse(kFile, text);
        BOOST_ERROR("accepted:\n" << text);
    } catch (const InputError& error) {
        BOOST_TEST(error.file() == kFile);
        BOOST_TEST(error.line() == line, "line " << error.line() << " in: " << error.what());
        std::string where = kFile + (line > 0 ? ":" + std::to_string(line) : "");
        BOOST_TEST(has(error.what(), where), error.what());
        for (const std::string& word : words)
            BOOST_TEST(has(error.what(), word), "'" << word << "' missing from: " << error.what());
    }
}

const LibertyGroup& timing_of_y(const Liberty& liberty)
{
    const LibertyGroup& cell = liberty.cell("inv");
    return *cell.children("pin")[1]->child("timing");
}

}  // namespace

BOOST_AUTO_TEST_SUITE(liberty)

// ----------------------------------------------------------------------------
// Tree
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(groups_and_attributes_with_lines)
{
    Liberty liberty = Liberty::parse(kFile, kLibrary);
    const LibertyGroup& library = liberty.library();
    BOOST_TEST(library.type == "library");
    BOOST_TEST(library.name() == "sample");
    BOOST_TEST(library.line == 3);
    BOOST_TEST(library.text("time_unit") == "1ns");
    BOOST_TEST(library.attribute("time_unit")->line == 4);

    const LibertyAttribute* unit = library.attribute("capacitive_load_unit");
    BOOST_REQUIRE(unit);
    BOOST_TEST(unit->complex);
    BOOST_TEST(unit->values == (std::vector<std::string>{"1", "pf"}), boost::test_tools::per_element());

    const LibertyGroup& cell = liberty.cell("inv");
    BOOST_TEST(cell.line == 12);
    BOOST_TEST(cell.text("area") == "1.5e+1");
    BOOST_TEST(cell.children("pin").size() == 2u);
    BOOST_TEST(cell.children("pin")[1]->text("function") == "!A");
    BOOST_TEST(timing_of_y(liberty).line == 18);
    BOOST_TEST(liberty.cell_names() == (std::vector<std::string>{"inv"}), boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(continued_values_keep_their_lines)
{
    Liberty liberty = Liberty::parse(kFile, kLibrary);
    const LibertyAttribute* values = timing_of_y(liberty).child("cell_rise")->attribute("values");
    BOOST_REQUIRE(values);
    BOOST_TEST(values->line == 21);
    BOOST_TEST(values->value_lines == (std::vector<long>{22, 23, 24}), boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(quoted_text_keeps_spaces_and_escaped_quotes)
{
    Liberty liberty = Liberty::parse(kFile, changed("\"1ns\"", "\"a \\\"b\\\" c\""));
    BOOST_TEST(liberty.library().text("time_unit") == "a \"b\" c");
}

BOOST_AUTO_TEST_CASE(string_continued_on_the_next_line)
{
    Liberty liberty = Liberty::parse(kFile, changed("\"1ns\";\n", "\"1\\\n ns\";\n"));
    BOOST_TEST(liberty.library().text("time_unit") == "1 ns");
    BOOST_TEST(liberty.cell("inv").line == 13);
}

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(table_from_template)
{
    Liberty      liberty = Liberty::parse(kFile, kLibrary);
    LibertyTable table   = liberty.table(*timing_of_y(liberty).child("cell_rise"));
    BOOST_TEST(table.template_name == "DELAY_3x2");
    BOOST_TEST(table.variables.size() == 2u);
    BOOST_TEST(table.indices[0] == (std::vector<double>{0.01, 0.1, 1}), boost::test_tools::per_element());
    BOOST_TEST(table.indices[1] == (std::vector<double>{0.001, 0.01}), boost::test_tools::per_element());
    BOOST_TEST(table.at({0, 0}) == 0.11);
    BOOST_TEST(table.at({1, 0}) == 0.21);
    BOOST_TEST(table.at({0, 1}) == 0.12);
    BOOST_TEST(table.at({2, 1}) == 0.32);
    BOOST_CHECK_THROW(table.at({3, 0}), std::out_of_range);
    BOOST_CHECK_THROW(table.at({0}), std::out_of_range);
}

BOOST_AUTO_TEST_CASE(table_index_overrides_template)
{
    Liberty      liberty = Liberty::parse(kFile, kLibrary);
    LibertyTable table   = liberty.table(*timing_of_y(liberty).child("cell_fall"));
    BOOST_TEST(table.indices[0] == (std::vector<double>{0.02, 0.2, 2}), boost::test_tools::per_element());
    BOOST_TEST(table.at({2, 1}) == 6.0);
}

BOOST_AUTO_TEST_CASE(one_axis_and_scalar_tables)
{
    const std::string text =
        "library (lines) {\n"
        "  power_lut_template (POWER_3) {\n"
        "    variable_1 : input_transition_time;\n"
        "    index_1 (\"0.01, 0.1, 1\");\n"
        "  }\n"
        "  cell (buf) {\n"
        "    pin (A) {\n"
        "      direction : input;\n"
        "      internal_power () {\n"
        "        rise_power (POWER_3) { values (\"0.11, 0.12, 0.13\"); }\n"
        "        fall_power (scalar) { values (\"0.5\"); }\n"
        "      }\n"
        "    }\n"
        "  }\n"
        "}\n";
    Liberty             liberty = Liberty::parse(kFile, text);
    const LibertyGroup& power   = *liberty.cell("buf").child("pin")->child("internal_power");

    LibertyTable line = liberty.table(*power.child("rise_power"));
    BOOST_TEST(line.indices.size() == 1u);
    BOOST_TEST(line.at({2}) == 0.13);

    LibertyTable scalar = liberty.table(*power.child("fall_power"));
    BOOST_TEST(scalar.indices.empty());
    BOOST_TEST(scalar.at({}) == 0.5);

    std::string wide = text;
    wide.replace(wide.find("\"0.11, 0.12, 0.13\""), 18, "\"0.11, 0.12\", \"0.13\"");
    check_refused(wide, 10, {"2 rows, not the 1"});
}

BOOST_AUTO_TEST_CASE(number_lists)
{
    BOOST_TEST(number_list("0.0186, 0.0966", kFile, 1, "x") == (std::vector<double>{0.0186, 0.0966}),
               boost::test_tools::per_element());
    BOOST_TEST(number_list("1e-3,2.5E+2 , +3, -4", kFile, 1, "x") == (std::vector<double>{1e-3, 250, 3, -4}),
               boost::test_tools::per_element());
    BOOST_TEST(number_list("", kFile, 1, "x").empty());
    for (const char* bad : {"1,,2", "1, 2,", "1, 2, ", "0.1x", "nan", "inf", "1 2", "--1", "0x10"})
        BOOST_CHECK_THROW(number_list(bad, kFile, 1, "x"), InputError);
}

// ----------------------------------------------------------------------------
// Functions
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(function_precedence)
{
    using Kind = LibertyFunction::Kind;
    LibertyFunction mux = parse_function("(S&A)|(!S&B)", kFile, 1);
    BOOST_TEST((mux.kind == Kind::Or));
    BOOST_TEST((mux.operands[0].kind == Kind::And));
    BOOST_TEST((mux.operands[1].operands[0].kind == Kind::Not));

    // Xor binds tighter than and, and and tighter than or.
    LibertyFunction mixed = parse_function("A+B*C^D", kFile, 1);
    BOOST_TEST((mixed.kind == Kind::Or));
    BOOST_TEST((mixed.operands[1].kind == Kind::And));
    BOOST_TEST((mixed.operands[1].operands[1].kind == Kind::Xor));

    LibertyFunction spaced = parse_function("A B'", kFile, 1);
    BOOST_TEST((spaced.kind == Kind::And));
    BOOST_TEST((spaced.operands[1].kind == Kind::Not));
    BOOST_TEST(spaced.operands[1].operands[0].name == "B");

    LibertyFunction constant = parse_function(" 1 ", kFile, 1);
    BOOST_TEST((constant.kind == Kind::Constant));
    BOOST_TEST(constant.value);

    std::vector<std::string> names;
    parse_function("!((S&A)|(!S&B))", kFile, 1).names(names);
    BOOST_TEST(names == (std::vector<std::string>{"S", "A", "S", "B"}), boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(garbled_functions)
{
    for (const char* bad : {"", "  ", "A &", "(A", "A)", "A $ B", "2A", "!", "A | | B"}) {
        try {
            parse_function(bad, kFile, 7);
            BOOST_ERROR("accepted function: " << bad);
        } catch (const InputError& error) {
            BOOST_TEST(error.line() == 7);
            BOOST_TEST(has(error.what(), "sample.lib:7"));
        }
    }
}

// ----------------------------------------------------------------------------
// Garbled files
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(group_not_closed)
{
    std::string text = kLibrary.substr(0, kLibrary.rfind("  }\n}\n"));
    check_refused(text, 12, {"cell (inv)", "not closed"});
}

BOOST_AUTO_TEST_CASE(brace_closing_no_group)
{
    check_refused(kLibrary + "}\n", 35, {"closes no group"});
}

BOOST_AUTO_TEST_CASE(inner_brace_missing)
{
    // The pin Y group takes the cell's brace, so the library is left open.
    check_refused(changed("      }\n    }\n", "      }\n"), 3, {"library (sample)", "not closed"});
}

BOOST_AUTO_TEST_CASE(simple_attribute_without_semicolon)
{
    check_refused(changed("direction : output;", "direction : output"), 16, {"direction", "missing ';'"});
}

BOOST_AUTO_TEST_CASE(complex_attribute_without_semicolon)
{
    check_refused(changed("index_1 (\"0.02, 0.2, 2\");", "index_1 (\"0.02, 0.2, 2\")"), 28,
                  {"index_1", "missing ';'"});
}

BOOST_AUTO_TEST_CASE(unknown_table_template)
{
    check_refused(changed("cell_fall (DELAY_3x2)", "cell_fall (DELAY_9x9)"), 27,
                  {"unknown table template DELAY_9x9"});
}

BOOST_AUTO_TEST_CASE(values_row_too_short)
{
    check_refused(changed("\"0.21, 0.22\"", "\"0.21\""), 23, {"values row 2", "holds 1 numbers, not the 2"});
}

BOOST_AUTO_TEST_CASE(values_row_too_long)
{
    check_refused(changed("\"0.31, 3.2E-1\"", "\"0.31, 3.2E-1, 0.4\""), 24, {"values row 3", "holds 3 numbers"});
}

BOOST_AUTO_TEST_CASE(values_rows_missing)
{
    check_refused(changed("values (\"1, 2\", \"3, 4\", \"5, 6\")", "values (\"1, 2\", \"3, 4\")"), 29,
                  {"2 rows, not the 3"});
}

BOOST_AUTO_TEST_CASE(value_that_is_no_number)
{
    check_refused(changed("\"3, 4\"", "\"3, four\""), 29, {"'four' is not a finite number"});
}

BOOST_AUTO_TEST_CASE(index_that_does_not_increase)
{
    check_refused(changed("\"0.02, 0.2, 2\"", "\"0.02, 2, 0.2\""), 27, {"index_1 does not increase"});
}

BOOST_AUTO_TEST_CASE(index_beyond_template)
{
    check_refused(changed("index_1 (\"0.02, 0.2, 2\");", "index_3 (\"0.02, 0.2, 2\");"), 28,
                  {"index_3 is beyond the 2 variables"});
}

BOOST_AUTO_TEST_CASE(table_without_values)
{
    check_refused(changed("          values (\"1, 2\", \"3, 4\", \"5, 6\");\n", ""), 27, {"table has no values"});
}

BOOST_AUTO_TEST_CASE(cell_not_in_file)
{
    Liberty liberty = Liberty::parse(kFile, kLibrary);
    try {
        liberty.cell("nand2");
        BOOST_ERROR("found a cell that is not in the file");
    } catch (const InputError& error) {
        BOOST_TEST(error.line() == 3);
        BOOST_TEST(has(error.what(), "sample.lib:3: nand2: cell is not in library sample"), error.what());
    }
}

BOOST_AUTO_TEST_CASE(cell_defined_twice)
{
    check_refused(changed("  cell (inv) {\n", "  cell (inv) { }\n  cell (inv) {\n"), 13, {"defined twice"});
}

BOOST_AUTO_TEST_CASE(string_not_closed)
{
    check_refused(changed("\"!A\"", "\"!A"), 17, {"not closed"});
}

BOOST_AUTO_TEST_CASE(comment_not_closed)
{
    check_refused(changed("/* sample\n   library */\n", "/* sample\n   library\n"), 1, {"comment is not closed"});
}

BOOST_AUTO_TEST_CASE(backslash_inside_a_line)
{
    check_refused(changed("area : 1.5e+1;", "area : 1.5e+1; \\ x"), 13, {"backslash must end its line"});
}

BOOST_AUTO_TEST_CASE(text_after_the_library)
{
    check_refused(kLibrary + "cell (x) { }\n", 35, {"text after the library"});
}

BOOST_AUTO_TEST_CASE(file_without_library)
{
    check_refused("", 0, {"no library group"});
    check_refused("/* only a comment */\n", 0, {"no library group"});
    check_refused("cell (inv) { }\n", 1, {"must begin with a library"});
    check_refused("time_unit : \"1ns\";\n", 1, {"must begin with a library"});
}

BOOST_AUTO_TEST_CASE(list_without_comma)
{
    check_refused(changed("(1, pf)", "(1 pf)"), 5, {"expected ',' or ')'"});
}

BOOST_AUTO_TEST_CASE(template_defined_twice)
{
    std::string twice = changed("  cell (inv) {\n", "  lu_table_template (DELAY_3x2) { variable_1 : input_net_transition; }\n"
                                                     "  cell (inv) {\n");
    check_refused(twice, 12, {"template is defined twice"});
}

// A file nested as deep as the reader allows is read, and one group deeper is refused.
BOOST_AUTO_TEST_CASE(nesting_limit)
{
    auto nested = [](int depth) {
        std::string text;
        for (int k = 0; k < depth; ++k)
            text += (k == 0 ? "library (deep) {\n" : "g () {\n");
        for (int k = 0; k < depth; ++k)
            text += "}\n";
        return text;
    };
    BOOST_CHECK_NO_THROW(Liberty::parse(kFile, nested(64)));
    check_refused(nested(65), 65, {"nested deeper than 64"});
}

BOOST_AUTO_TEST_CASE(missing_file)
{
    try {
        Liberty::load("no/such/file.lib");
        BOOST_ERROR("read a missing file");
    } catch (const InputError& error) {
        BOOST_TEST(has(error.what(), "no/such/file.lib: cannot open"));
    }
}

BOOST_AUTO_TEST_CASE(load_reads_a_file)
{
    ScratchFile file("sample.lib", kLibrary);
    Liberty liberty = Liberty::load(file.path.string());
    BOOST_TEST(liberty.path() == file.path.string());
    BOOST_TEST(liberty.cell("inv").line == 12);
}

BOOST_AUTO_TEST_SUITE_END()
