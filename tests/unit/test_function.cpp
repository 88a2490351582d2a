// ============================================================================
// test_function.cpp : pin functions and the [function] table of a sizing file
// ============================================================================
#include <boost/test/unit_test.hpp>

#include "error.hpp"
#include "logic.hpp"
#include "sample_text.hpp"
#include "scratch.hpp"
#include "sizing.hpp"

#include <string>
#include <vector>

using namespace edtree;

namespace {

// ----------------------------------------------------------------------------
// Samples
// ----------------------------------------------------------------------------

const std::string kCell =
    "cell    = \"test_pair_1\"\n"
    "inputs  = [\"A\", \"AN\", \"B\", \"BN\"]\n"
    "outputs = [\"Y\", \"YN\"]\n"
    "devices = [\n"
    "  [\"MP0\", \"sg13_lv_pmos\", 1.12, 0.13, 1, \"Y\",  \"AN\", \"VDD\", \"VDD\"],\n"
    "  [\"MN0\", \"sg13_lv_nmos\", 0.74, 0.13, 1, \"Y\",  \"AN\", \"VSS\", \"VSS\"],\n"
    "  [\"MP1\", \"sg13_lv_pmos\", 1.12, 0.13, 1, \"YN\", \"A\",  \"VDD\", \"VDD\"],\n"
    "  [\"MN1\", \"sg13_lv_nmos\", 0.74, 0.13, 1, \"YN\", \"A\",  \"VSS\", \"VSS\"],\n"
    "  [\"MP2\", \"sg13_lv_pmos\", 1.12, 0.13, 1, \"Y\",  \"B\",  \"VDD\", \"VDD\"],\n"
    "  [\"MN2\", \"sg13_lv_nmos\", 0.74, 0.13, 1, \"YN\", \"BN\", \"VSS\", \"VSS\"],\n"
    "]\n"
    "[placement]\n"
    "pmos = [\"MP0\", \"MP1\", \"MP2\"]\n"
    "nmos = [\"MN0\", \"MN1\", \"MN2\"]\n";

const std::string kGate = kCell +
    "[function]\n"
    "pairs = [[\"A\", \"AN\"], [\"B\", \"BN\"], [\"Y\", \"YN\"]]\n"
    "[function.outputs]\n"
    "Y  = \"A & B\"\n"
    "YN = \"!(A & B)\"\n";

const std::string kLatch = kCell +
    "[function]\n"
    "pairs   = [[\"A\", \"AN\"], [\"B\", \"BN\"], [\"Y\", \"YN\"]]\n"
    "storage = \"latch\"\n"
    "clock   = \"B\"\n"
    "data    = \"A\"\n"
    "[function.outputs]\n"
    "Y  = \"IQ\"\n"
    "YN = \"!IQ\"\n";

// Line number of the first line holding fragment.
long line_of(const std::string& text, const std::string& fragment)
{
    auto at = text.find(fragment);
    if (at == std::string::npos)
        throw std::logic_error("sample lacks " + fragment);
    return 1 + static_cast<long>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
}

void check_refused(const std::string& text, long line, const std::string& item,
                   const std::vector<std::string>& words)
{
    ScratchFile file("test_pair_1.toml", text);
    try {
        load_sizing(file.path.string());
        BOOST_ERROR("accepted:\n" << text);
    } catch (const InputError& error) {
        BOOST_TEST(error.file() == file.path.string());
        BOOST_TEST(error.line() == line, "line " << error.line() << " for: " << error.what());
        BOOST_TEST(error.item() == item, "item " << error.item() << " for: " << error.what());
        for (const std::string& word : words)
            BOOST_TEST(has(error.what(), word), "'" << word << "' missing from: " << error.what());
    }
}

// One edit of a sample, refused at the last line of the new text.
void check_edit(const std::string& sample, const std::string& from, const std::string& to,
                const std::string& item, const std::vector<std::string>& words)
{
    std::string text = replaced(sample, from, to);
    std::string last = to.substr(0, to.find_last_not_of('\n') + 1);
    last = last.substr(last.find_last_of('\n') + 1);
    check_refused(text, line_of(text, last), item, words);
}

}  // namespace

// ----------------------------------------------------------------------------
// Expressions
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_SUITE(expression)

BOOST_AUTO_TEST_CASE(precedence_and_constants)
{
    Expression or_and = Expression::parse("A | B & C");
    BOOST_TEST(or_and.evaluate({{"A", false}, {"B", true}, {"C", false}}) == false);
    BOOST_TEST(or_and.evaluate({{"A", true}, {"B", false}, {"C", false}}) == true);

    Expression not_xor = Expression::parse("!A ^ B");
    BOOST_TEST(not_xor.evaluate({{"A", true}, {"B", true}}) == true);
    BOOST_TEST(not_xor.evaluate({{"A", false}, {"B", true}}) == false);

    Expression select = Expression::parse("(S & A) | (!S & B)");
    BOOST_TEST(select.evaluate({{"S", true}, {"A", true}, {"B", false}}) == true);
    BOOST_TEST(select.evaluate({{"S", false}, {"A", true}, {"B", false}}) == false);
    BOOST_TEST((select.names() == std::set<std::string>{"A", "B", "S"}));

    // Xor binds tighter than and, as in every Liberty reader.
    Expression xor_and = Expression::parse("A ^ B & C");
    BOOST_TEST(xor_and.evaluate({{"A", true}, {"B", false}, {"C", false}}) == false);
    BOOST_TEST(xor_and.evaluate({{"A", false}, {"B", true}, {"C", true}}) == true);

    BOOST_TEST(Expression::parse("1 & !0").evaluate({}) == true);
    BOOST_TEST(Expression::parse(" IQ ").names().count("IQ") == 1u);
}

BOOST_AUTO_TEST_CASE(bad_text_is_refused)
{
    for (const char* text : {"", "A &", "(A", "A)", "A B", "A $ B", "!", "&A", "2", "A * B", "A + B", "A'"})
        BOOST_CHECK_THROW(Expression::parse(text), ExpressionError);
}

BOOST_AUTO_TEST_CASE(missing_value_is_refused)
{
    BOOST_CHECK_THROW(Expression::parse("A & B").evaluate({{"A", true}}), ExpressionError);
}

BOOST_AUTO_TEST_SUITE_END()

// ----------------------------------------------------------------------------
// [function]
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_SUITE(function_table)

BOOST_AUTO_TEST_CASE(gate_loads)
{
    ScratchFile file("test_pair_1.toml", kGate);
    Sizing sizing = load_sizing(file.path.string());
    const Function& function = sizing.function;
    BOOST_TEST(function.present);
    BOOST_TEST((function.storage == Storage::None));
    BOOST_TEST_REQUIRE(function.pairs.size() == 3u);
    BOOST_TEST(function.pairs[1].positive == "B");
    BOOST_TEST(function.pairs[1].negative == "BN");
    BOOST_TEST(function.is_negative_leg("YN"));
    BOOST_TEST(!function.is_negative_leg("Y"));
    BOOST_TEST_REQUIRE(function.outputs.size() == 2u);
    BOOST_TEST(function.outputs[0].pin == "Y");
    BOOST_TEST(function.output("YN").expression.text() == "!(A & B)");
}

BOOST_AUTO_TEST_CASE(latch_loads)
{
    ScratchFile file("test_pair_1.toml", kLatch);
    Sizing sizing = load_sizing(file.path.string());
    BOOST_TEST((sizing.function.storage == Storage::Latch));
    BOOST_TEST(sizing.function.clock == "B");
    BOOST_TEST(sizing.function.data == "A");

    ScratchFile flop("test_pair_1.toml", replaced(kLatch, "\"latch\"", "\"flip_flop\""));
    BOOST_TEST((load_sizing(flop.path.string()).function.storage == Storage::FlipFlop));
}

BOOST_AUTO_TEST_CASE(file_without_function_loads)
{
    ScratchFile file("test_pair_1.toml", kCell);
    BOOST_TEST(!load_sizing(file.path.string()).function.present);
}

BOOST_AUTO_TEST_CASE(unpaired_pins_load)
{
    std::string text = replaced(kGate, "pairs = [[\"A\", \"AN\"], [\"B\", \"BN\"], [\"Y\", \"YN\"]]\n", "");
    text = replaced(text, "YN = \"!(A & B)\"", "YN = \"!(A & B) & AN & BN\"");
    ScratchFile file("test_pair_1.toml", text);
    BOOST_TEST(load_sizing(file.path.string()).function.pairs.empty());
}

BOOST_AUTO_TEST_CASE(table_faults_are_refused)
{
    check_edit(kGate, "[function]\n", "[function]\nspeed = 1\n", "speed", {"unknown key"});
    std::string scalar = replaced(kCell, "[placement]", "function = 3\n[placement]");
    check_refused(scalar, line_of(scalar, "function = 3"), "function", {"expected a table"});
    check_refused(replaced(kGate, "[function.outputs]\nY  = \"A & B\"\nYN = \"!(A & B)\"\n", ""), 0,
                  "function.outputs", {"table missing"});
}

BOOST_AUTO_TEST_CASE(pair_faults_are_refused)
{
    const std::string pairs = "pairs = [[\"A\", \"AN\"], [\"B\", \"BN\"], [\"Y\", \"YN\"]]";
    check_edit(kGate, pairs, "pairs = [[\"A\", \"AX\"], [\"B\", \"BN\"], [\"Y\", \"YN\"]]", "AX",
               {"not a port"});
    check_edit(kGate, pairs, "pairs = [[\"A\", \"VDD\"], [\"B\", \"BN\"], [\"Y\", \"YN\"]]", "VDD",
               {"supply"});
    check_edit(kGate, pairs, "pairs = [[\"A\", \"AN\"], [\"A\", \"BN\"], [\"Y\", \"YN\"]]", "A",
               {"two pairs"});
    check_edit(kGate, pairs, "pairs = [[\"A\", \"A\"], [\"B\", \"BN\"], [\"Y\", \"YN\"]]", "A",
               {"two pairs, or twice in one"});
    check_edit(kGate, pairs, "pairs = [[\"A\", \"YN\"], [\"B\", \"BN\"]]", "A",
               {"joins an input and an output"});
    check_edit(kGate, pairs, "pairs = [\"A\", \"AN\"]", "pairs", {"[positive, negative]"});
    check_edit(kGate, pairs, "pairs = [[\"A\", \"AN\", \"B\"]]", "pairs", {"[positive, negative]"});
    check_edit(kGate, pairs, "pairs = \"A AN\"", "pairs", {"[positive, negative]"});
}

BOOST_AUTO_TEST_CASE(storage_faults_are_refused)
{
    check_edit(kLatch, "storage = \"latch\"", "storage = \"register\"", "storage", {"\"latch\" or \"flip_flop\""});
    check_refused(replaced(kLatch, "clock   = \"B\"\n", ""), 0, "clock", {"must name its clock"});
    check_refused(replaced(kLatch, "data    = \"A\"\n", ""), 0, "data", {"must name its data"});
    check_edit(kLatch, "clock   = \"B\"", "clock   = \"BN\"", "clock", {"negative leg of B"});
    check_edit(kLatch, "clock   = \"B\"", "clock   = \"Y\"", "clock", {"not an input"});
    check_edit(kLatch, "data    = \"A\"", "data    = \"B\"", "data", {"one pin"});
    check_edit(kGate, "[function]\n", "[function]\nclock = \"B\"\n", "clock", {"only a latch or flip-flop"});
    check_edit(kLatch, "Y  = \"IQ\"", "Y  = \"IQ & A\"", "Y", {"follows IQ only"});

    // A third input pair of a latch is neither its clock nor its data.
    std::string three = replaced(kLatch, "inputs  = [\"A\", \"AN\", \"B\", \"BN\"]",
                                 "inputs  = [\"A\", \"AN\", \"B\", \"BN\", \"C\"]");
    three = replaced(three, "\"Y\",  \"B\",  \"VDD\"", "\"Y\",  \"C\",  \"VDD\"");
    three = replaced(three, "\"YN\", \"BN\", \"VSS\"", "\"YN\", \"B\",  \"VSS\"");
    three = replaced(three, "[\"MN2\"", "[\"MN3\", \"sg13_lv_nmos\", 0.74, 0.13, 1, \"YN\", \"BN\", \"VSS\", \"VSS\"],\n  [\"MN2\"");
    three = replaced(three, "nmos = [\"MN0\", \"MN1\", \"MN2\"]", "nmos = [\"MN0\", \"MN1\", \"MN2\", \"MN3\"]");
    three = replaced(three, "pmos = [\"MP0\", \"MP1\", \"MP2\"]", "pmos = [\"MP0\", \"MP1\", \"MP2\", \"\"]");
    check_refused(three, 0, "C", {"neither its clock nor its data"});
}

BOOST_AUTO_TEST_CASE(output_faults_are_refused)
{
    check_refused(replaced(kGate, "YN = \"!(A & B)\"\n", ""), line_of(kGate, "[function.outputs]"), "YN",
                  {"output without a function"});
    check_edit(kGate, "YN = \"!(A & B)\"", "YN = \"!(A & B)\"\nZ  = \"A\"", "Z", {"not an output"});
    check_edit(kGate, "Y  = \"A & B\"", "Y  = \"A & (B\"", "Y", {"bad expression", "missing ')'"});
    check_edit(kGate, "Y  = \"A & B\"", "Y  = 1", "Y", {"expected a function as text"});
    check_edit(kGate, "Y  = \"A & B\"", "Y  = \"A & C\"", "Y", {"C, which is not an input"});
    check_edit(kGate, "Y  = \"A & B\"", "Y  = \"A & !BN\"", "Y", {"negative leg of B", "use !B"});
    check_edit(kGate, "Y  = \"A & B\"", "Y  = \"A & B & IQ\"", "Y", {"stores nothing"});
    check_refused(replaced(kGate, "YN = \"!(A & B)\"", "YN = \"A & B\""), line_of(kGate, "[function.outputs]"),
                  "YN", {"not the complement of Y"});
    check_refused(replaced(kLatch, "YN = \"!IQ\"", "YN = \"IQ\""), line_of(kLatch, "[function.outputs]"), "YN",
                  {"not the complement of Y"});
    std::string unused = replaced(replaced(kGate, "Y  = \"A & B\"", "Y  = \"A\""), "YN = \"!(A & B)\"", "YN = \"!A\"");
    check_refused(unused, 0, "B", {"no output function names"});
}

BOOST_AUTO_TEST_SUITE_END()
