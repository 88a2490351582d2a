// ============================================================================
// test_sizing.cpp : sizing file reader and its errors
// ============================================================================
#include <boost/test/unit_test.hpp>

#include "error.hpp"
#include "sizing.hpp"
#include "sample_text.hpp"
#include "scratch.hpp"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

using namespace edtree;
namespace fs = std::filesystem;

namespace {

// ----------------------------------------------------------------------------
// Sizing file in a tmp folder
// ----------------------------------------------------------------------------

struct SizingFile : ScratchFile {
    explicit SizingFile(const std::string& text) : ScratchFile("test_inv_1.toml", text) {}
};

// Line numbers below are those of this text.
const std::string kInverter =
    "cell    = \"test_inv_1\"\n"
    "inputs  = [\"A\"]\n"
    "outputs = [\"Y\"]\n"
    "devices = [\n"
    "  [\"MP0\", \"sg13_lv_pmos\", 1.12, 0.13, 1, \"Y\", \"A\", \"VDD\", \"VDD\"],\n"
    "  [\"MN0\", \"sg13_lv_nmos\", 0.74, 0.13, 1, \"Y\", \"A\", \"VSS\", \"VSS\"],\n"
    "]\n"
    "[placement]\n"
    "pmos = [\"MP0\"]\n"
    "nmos = [\"MN0\"]\n";

std::string changed(const std::string& from, const std::string& to)
{
    return replaced(kInverter, from, to);
}

// Loads text that must be refused and checks where the error points.
void check_refused(const std::string& text, long line, const std::string& item,
                   const std::vector<std::string>& words = {})
{
    SizingFile file(text);
    try {
        load_sizing(file.path.string());
        BOOST_ERROR("accepted:\n" << text);
    } catch (const InputError& error) {
        std::string where = file.path.string() + (line > 0 ? ":" + std::to_string(line) : "");
        BOOST_TEST(error.file() == file.path.string());
        BOOST_TEST(error.line() == line);
        BOOST_TEST(error.item() == item);
        BOOST_TEST(has(error.what(), where));
        for (const std::string& word : words)
            BOOST_TEST(has(error.what(), word), "'" << word << "' missing from: " << error.what());
    }
}

// Two NMOS in series between Y and VSS through the inner net N1.
const std::string kStack =
    "cell    = \"test_inv_1\"\n"
    "inputs  = [\"A\", \"B\"]\n"
    "outputs = [\"Y\"]\n"
    "devices = [\n"
    "  [\"MP0\", \"sg13_lv_pmos\", 1.12, 0.13, 1, \"Y\",  \"A\", \"VDD\", \"VDD\"],\n"
    "  [\"MP1\", \"sg13_lv_pmos\", 1.12, 0.13, 1, \"Y\",  \"B\", \"VDD\", \"VDD\"],\n"
    "  [\"MN0\", \"sg13_lv_nmos\", 0.74, 0.13, 1, \"Y\",  \"A\", \"N1\",  \"VSS\"],\n"
    "  [\"MN1\", \"sg13_lv_nmos\", 0.74, 0.13, 1, \"N1\", \"B\", \"VSS\", \"VSS\"],\n"
    "]\n"
    "[placement]\n"
    "pmos = [\"MP0\", \"MP1\"]\n"
    "nmos = [\"MN0\", \"MN1\"]\n";

std::string stack_with(const std::string& from, const std::string& to)
{
    std::string text = kStack;
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::logic_error("sample lacks " + from);
    return text.replace(at, from.size(), to);
}

}  // namespace

BOOST_AUTO_TEST_SUITE(sizing)

BOOST_AUTO_TEST_CASE(good_file_loads)
{
    SizingFile file(kInverter);
    Sizing sizing = load_sizing(file.path.string());

    BOOST_TEST(sizing.cell == "test_inv_1");
    BOOST_TEST(sizing.path == file.path.string());
    BOOST_TEST(sizing.ports() == std::vector<std::string>({"A", "Y", "VDD", "VSS"}),
               boost::test_tools::per_element());
    BOOST_TEST_REQUIRE(sizing.devices.size() == 2u);

    const Device& p = sizing.device("MP0");
    BOOST_TEST(p.model == "sg13_lv_pmos");
    BOOST_TEST((p.polarity == Polarity::P));
    BOOST_TEST(p.width == 1120);
    BOOST_TEST(p.length == 130);
    BOOST_TEST(p.line == 5);

    const Device& n = sizing.device("MN0");
    BOOST_TEST((n.polarity == Polarity::N));
    BOOST_TEST(n.width == 740);
    BOOST_TEST(n.drain == "Y");
    BOOST_TEST(n.gate == "A");
    BOOST_TEST(n.source == "VSS");
    BOOST_TEST(n.line == 6);

    BOOST_TEST(sizing.pmos_row == std::vector<std::string>({"MP0"}), boost::test_tools::per_element());
    BOOST_TEST(sizing.nmos_row == std::vector<std::string>({"MN0"}), boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(on_grid_width_next_to_the_limit_loads)
{
    SizingFile file(changed("0.74, 0.13", "0.745, 0.13"));
    BOOST_TEST(load_sizing(file.path.string()).device("MN0").width == 745);
}

BOOST_AUTO_TEST_CASE(missing_file_is_named)
{
    SizingFile file(kInverter);
    fs::remove(file.path);
    try {
        load_sizing(file.path.string());
        BOOST_FAIL("a missing sizing file was loaded");
    } catch (const InputError& error) {
        BOOST_TEST(has(error.what(), file.path.string()));
    }
}

BOOST_AUTO_TEST_CASE(garbled_file_names_the_line)
{
    check_refused(changed("outputs = [\"Y\"]", "outputs = \"Y"), 3, "");
}

BOOST_AUTO_TEST_CASE(port_that_no_device_uses_is_refused)
{
    check_refused(changed("outputs = [\"Y\"]", "outputs = [\"Y\", \"Z\"]"), 3, "Z");
}

BOOST_AUTO_TEST_CASE(device_placed_twice_is_refused)
{
    std::string text = changed("pmos = [\"MP0\"]", "pmos = [\"MP0\", \"MP0\"]");
    text = text.replace(text.find("nmos = [\"MN0\"]"), 14, "nmos = [\"MN0\", \"\"]");
    check_refused(text, 9, "MP0");
}

BOOST_AUTO_TEST_CASE(off_grid_width_is_refused)
{
    check_refused(changed("0.74, 0.13", "0.741, 0.13"), 6, "MN0");
}

// ----------------------------------------------------------------------------
// Sizes
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(sizes_that_are_not_finite_are_refused)
{
    for (const char* value : {"inf", "+inf", "-inf", "nan", "+nan", "-nan"}) {
        std::string shown = value[0] == '+' ? value + 1 : value;
        check_refused(changed("0.74, 0.13", std::string(value) + ", 0.13"), 6, "MN0",
                      {"w ", " is not a finite number"});
        check_refused(changed("0.74, 0.13", "0.74, " + std::string(value)), 6, "MN0",
                      {"l ", " is not a finite number"});
    }
}

BOOST_AUTO_TEST_CASE(sizes_beyond_the_largest_are_refused)
{
    for (const char* value : {"1000.005", "1e300", "1.7976931348623157e308", "10000000000000"}) {
        check_refused(changed("0.74, 0.13", std::string(value) + ", 0.13"), 6, "MN0",
                      {"w ", " um is beyond the 1000 um that any size may reach"});
        check_refused(changed("0.74, 0.13", "0.74, " + std::string(value)), 6, "MN0",
                      {"l ", " um is beyond the 1000 um"});
    }
}

BOOST_AUTO_TEST_CASE(sizes_at_the_largest_load)
{
    for (const char* value : {"1000", "1000.0", "1e3"}) {
        SizingFile file(changed("0.74, 0.13", std::string(value) + ", " + value));
        Sizing sizing = load_sizing(file.path.string());
        BOOST_TEST(sizing.device("MN0").width == 1000000);
        BOOST_TEST(sizing.device("MN0").length == 1000000);
    }
}

BOOST_AUTO_TEST_CASE(off_grid_size_below_the_largest_names_the_grid)
{
    check_refused(changed("0.74, 0.13", "999.999, 0.13"), 6, "MN0", {"999.999 um is off the 5 nm grid"});
}

// ----------------------------------------------------------------------------
// Nets
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(inner_net_of_two_terminals_loads)
{
    SizingFile file(kStack);
    BOOST_TEST(load_sizing(file.path.string()).device("MN1").drain == "N1");
}

BOOST_AUTO_TEST_CASE(misspelt_gate_net_is_refused)
{
    check_refused(changed("\"Y\", \"A\", \"VSS\"", "\"Y\", \"Ax\", \"VSS\""), 6, "MN0",
                  {"net Ax reaches only the gate of MN0"});
}

BOOST_AUTO_TEST_CASE(misspelt_diffusion_net_names_the_first_device)
{
    // N1 of MN0 and N1x of MN1 are both left alone; MN0 comes first.
    check_refused(stack_with("[\"MN1\", \"sg13_lv_nmos\", 0.74, 0.13, 1, \"N1\"",
                             "[\"MN1\", \"sg13_lv_nmos\", 0.74, 0.13, 1, \"N1x\""),
                  7, "MN0", {"net N1 reaches only the source of MN0"});
}

BOOST_AUTO_TEST_CASE(net_on_drain_and_source_of_one_device_loads)
{
    // Both ends of MN1 on N1 count as two terminals, as in the drawing.
    SizingFile file(stack_with("\"N1\", \"B\", \"VSS\", \"VSS\"", "\"N1\", \"B\", \"N1\", \"VSS\""));
    BOOST_TEST(load_sizing(file.path.string()).device("MN1").source == "N1");
}

// ----------------------------------------------------------------------------
// Cell names
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(cell_names_hold_letters_digits_and_underscores)
{
    BOOST_TEST(is_cell_name("edtree_sel_1"));
    BOOST_TEST(is_cell_name("SEL_2x_09"));
    for (const char* name : {"", "../x", "a/b", "a b", "a.b", "a-b", "a\tb", "sel\xc3\xa9"})
        BOOST_TEST(!is_cell_name(name), "accepted \"" << name << "\"");
}

BOOST_AUTO_TEST_CASE(cell_name_with_a_space_is_refused)
{
    check_refused(changed("cell    = \"test_inv_1\"", "cell    = \"test inv_1\""), 1, "cell");
}

BOOST_AUTO_TEST_CASE(cell_name_with_a_path_is_refused)
{
    check_refused(changed("cell    = \"test_inv_1\"", "cell    = \"../test_inv_1\""), 1, "cell");
}

// ----------------------------------------------------------------------------
// Nets kept apart
// ----------------------------------------------------------------------------

// kStack ends on line 12; the apart line added below is line 13.
std::string stack_apart(const std::string& list)
{
    return kStack + "apart = " + list + "\n";
}

BOOST_AUTO_TEST_CASE(pairs_kept_apart_load_in_order)
{
    SizingFile file(stack_apart("[[\"Y\", \"A\"], [\"N1\", \"B\"]]"));
    Sizing sizing = load_sizing(file.path.string());
    BOOST_TEST(sizing.apart.size() == 2u);
    BOOST_TEST(sizing.apart[0].first == "Y");
    BOOST_TEST(sizing.apart[1].second == "B");
}

BOOST_AUTO_TEST_CASE(no_pairs_kept_apart_loads)
{
    SizingFile file(kStack);
    BOOST_TEST(load_sizing(file.path.string()).apart.empty());
}

BOOST_AUTO_TEST_CASE(garbled_pairs_kept_apart_are_refused)
{
    check_refused(stack_apart("\"Y\""), 13, "apart", {"list of net pairs"});
    check_refused(stack_apart("[[\"Y\", \"A\", \"B\"]]"), 13, "apart", {"pair of net names"});
    check_refused(stack_apart("[[\"Y\", 3]]"), 13, "apart", {"pair of net names"});
}

BOOST_AUTO_TEST_CASE(rail_kept_apart_is_refused)
{
    check_refused(stack_apart("[[\"Y\", \"VSS\"]]"), 13, "VSS", {"rail"});
}

BOOST_AUTO_TEST_CASE(unknown_net_kept_apart_is_refused)
{
    check_refused(stack_apart("[[\"Y\", \"Yx\"]]"), 13, "Yx", {"no device uses"});
}

BOOST_AUTO_TEST_CASE(net_kept_apart_from_itself_is_refused)
{
    check_refused(stack_apart("[[\"Y\", \"Y\"]]"), 13, "Y", {"itself"});
}

BOOST_AUTO_TEST_SUITE_END()
