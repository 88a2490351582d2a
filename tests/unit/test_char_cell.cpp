// ============================================================================
// test_char_cell.cpp : cell logic, stimuli, views read and deck results
// ============================================================================
#include <boost/test/unit_test.hpp>

#include "char_cell.hpp"
#include "error.hpp"
#include "liberty_write.hpp"
#include "sample_text.hpp"
#include "scratch.hpp"
#include "spice_run.hpp"

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

using namespace edtree;
namespace fs = std::filesystem;

namespace {

// ----------------------------------------------------------------------------
// Samples
// ----------------------------------------------------------------------------

// Devices only make the file load; the function is what is tested.
const std::string kDevices =
    "devices = [\n"
    "  [\"MP0\", \"sg13_lv_pmos\", 1.12, 0.13, 1, \"Y\",  \"AN\", \"VDD\", \"VDD\"],\n"
    "  [\"MN0\", \"sg13_lv_nmos\", 0.74, 0.13, 1, \"Y\",  \"AN\", \"VSS\", \"VSS\"],\n"
    "  [\"MP1\", \"sg13_lv_pmos\", 1.12, 0.13, 1, \"YN\", \"A\",  \"VDD\", \"VDD\"],\n"
    "  [\"MN1\", \"sg13_lv_nmos\", 0.74, 0.13, 1, \"YN\", \"A\",  \"VSS\", \"VSS\"],\n"
    "  [\"MP2\", \"sg13_lv_pmos\", 1.12, 0.13, 1, \"Y\",  \"B\",  \"VDD\", \"VDD\"],\n"
    "  [\"MN2\", \"sg13_lv_nmos\", 0.74, 0.13, 1, \"YN\", \"BN\", \"VSS\", \"VSS\"],\n"
    "  [\"MP3\", \"sg13_lv_pmos\", 1.12, 0.13, 1, \"Y\",  \"S\",  \"VDD\", \"VDD\"],\n"
    "  [\"MN3\", \"sg13_lv_nmos\", 0.74, 0.13, 1, \"YN\", \"SN\", \"VSS\", \"VSS\"],\n"
    "]\n"
    "[placement]\n"
    "pmos = [\"MP0\", \"MP1\", \"MP2\", \"MP3\"]\n"
    "nmos = [\"MN0\", \"MN1\", \"MN2\", \"MN3\"]\n";

const std::string kSelector =
    "cell    = \"test_cell_1\"\n"
    "inputs  = [\"A\", \"AN\", \"B\", \"BN\", \"S\", \"SN\"]\n"
    "outputs = [\"Y\", \"YN\"]\n" + kDevices +
    "[function]\n"
    "pairs = [[\"A\", \"AN\"], [\"B\", \"BN\"], [\"S\", \"SN\"], [\"Y\", \"YN\"]]\n"
    "[function.outputs]\n"
    "Y  = \"(S & A) | (!S & B)\"\n"
    "YN = \"!((S & A) | (!S & B))\"\n";

// The pins keep the sample's names: A is the data pair and B the clock pair.
std::string storage(const std::string& kind)
{
    std::string devices = kDevices;
    devices.replace(devices.find("  [\"MP3\""), devices.find("]\n[placement]") - devices.find("  [\"MP3\""), "");
    devices.replace(devices.find(", \"MP3\""), 7, "");
    devices.replace(devices.find(", \"MN3\""), 7, "");
    return "cell    = \"test_cell_1\"\n"
           "inputs  = [\"A\", \"AN\", \"B\", \"BN\"]\n"
           "outputs = [\"Y\", \"YN\"]\n" + devices +
           "[function]\n"
           "pairs   = [[\"A\", \"AN\"], [\"B\", \"BN\"], [\"Y\", \"YN\"]]\n"
           "storage = \"" + kind + "\"\n"
           "clock   = \"B\"\n"
           "data    = \"A\"\n"
           "[function.outputs]\n"
           "Y  = \"IQ\"\n"
           "YN = \"!IQ\"\n";
}

CharCell cell_of(const std::string& text, std::vector<std::string> ports)
{
    ScratchFile file("test_cell_1.toml", text);
    return CharCell(load_sizing(file.path.string()), std::move(ports), "test_cell_1.spice", 1.0);
}

CharCell selector()
{
    return cell_of(kSelector, {"A", "AN", "B", "BN", "S", "SN", "Y", "YN", "VDD", "VSS"});
}

CharCell storage_cell(const std::string& kind)
{
    return cell_of(storage(kind), {"A", "AN", "B", "BN", "Y", "YN", "VDD", "VSS"});
}

int count_active(const std::vector<Event>& events, const std::string& input, bool active)
{
    int count = 0;
    for (const Event& event : events)
        count += event.input == input && event.active == active;
    return count;
}

}  // namespace

// ----------------------------------------------------------------------------
// Logic
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_SUITE(char_cell)

BOOST_AUTO_TEST_CASE(selector_events)
{
    CharCell cell = selector();
    BOOST_TEST(cell.inputs().size() == 3u);
    BOOST_TEST(cell.inputs()[2].negative == "SN");
    BOOST_TEST(cell.legal_states().size() == 8u);
    std::vector<Event> events = cell.events();
    BOOST_TEST(events.size() == 24u);
    for (const char* input : {"A", "B", "S"}) {
        BOOST_TEST(count_active(events, input, true) == 4, input);
        BOOST_TEST(count_active(events, input, false) == 4, input);
    }
}

BOOST_AUTO_TEST_CASE(latch_events)
{
    CharCell cell = storage_cell("latch");
    BOOST_TEST(cell.state_names() == std::vector<std::string>({"A", "B", "IQ"}), boost::test_tools::per_element());
    BOOST_TEST(cell.legal_states().size() == 6u);  // a transparent latch holds its data
    std::vector<Event> events = cell.events();
    BOOST_TEST(count_active(events, "A", true) == 2);   // data while the clock is high
    BOOST_TEST(count_active(events, "A", false) == 4);  // data while the clock is low
    BOOST_TEST(count_active(events, "B", true) == 2);   // rising clock onto new data
    for (const Event& event : events)
        if (event.input == "B" && event.active)
            BOOST_TEST((event.edge == Edge::Rise));
}

BOOST_AUTO_TEST_CASE(flip_flop_events)
{
    CharCell cell = storage_cell("flip_flop");
    BOOST_TEST(cell.legal_states().size() == 8u);
    std::vector<Event> events = cell.events();
    BOOST_TEST(count_active(events, "A", true) == 0);
    BOOST_TEST(count_active(events, "B", true) == 2);

    // Data moving while the clock is high leaves the stored value.
    Assignment high{{"A", false}, {"B", true}, {"IQ", true}};
    BOOST_TEST(cell.next(high, "A").at("IQ") == true);
    // The rising clock takes the data from before the edge.
    Assignment low{{"A", true}, {"B", false}, {"IQ", false}};
    BOOST_TEST(cell.next(low, "B").at("IQ") == true);
    BOOST_TEST(cell.next(cell.next(low, "B"), "B").at("IQ") == true);
}

BOOST_AUTO_TEST_CASE(when_text_names_every_listed_pin)
{
    Assignment state{{"A", true}, {"B", false}, {"S", true}};
    BOOST_TEST(when_text(state, {"A", "B", "S"}) == "A&!B&S");
    BOOST_TEST(when_text(state, {"B"}) == "!B");
}

// ----------------------------------------------------------------------------
// Stimuli
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(flip_flop_state_is_clocked_in)
{
    CharCell cell = storage_cell("flip_flop");
    Stimulus stimulus = prepare(cell, {{"A", false}, {"B", false}, {"IQ", true}}, 0.2e-9, 2e-9, 0.05e-9);
    BOOST_TEST(stimulus.initial.at("B") == false);
    BOOST_TEST(stimulus.initial.at("A") == true);
    BOOST_TEST_REQUIRE(stimulus.steps.size() == 3u);
    BOOST_TEST(stimulus.steps[0].input == "B");
    BOOST_TEST(stimulus.steps[0].value == true);
    BOOST_TEST(stimulus.steps[1].input == "B");
    BOOST_TEST(stimulus.steps[2].input == "A");
    BOOST_TEST(stimulus.steps[2].value == false);
    BOOST_TEST(std::abs(stimulus.ready - 6.2e-9) < 1e-18);
}

BOOST_AUTO_TEST_CASE(latch_state_is_written_while_transparent)
{
    CharCell cell = storage_cell("latch");
    Stimulus open = prepare(cell, {{"A", true}, {"B", true}, {"IQ", true}}, 0.2e-9, 2e-9, 0.05e-9);
    BOOST_TEST(open.steps.empty());
    BOOST_TEST(std::abs(open.ready - 0.2e-9) < 1e-18);

    Stimulus closed = prepare(cell, {{"A", true}, {"B", false}, {"IQ", false}}, 0.2e-9, 2e-9, 0.05e-9);
    BOOST_TEST(closed.initial.at("B") == true);
    BOOST_TEST(closed.initial.at("A") == false);
    BOOST_TEST_REQUIRE(closed.steps.size() == 2u);
    BOOST_TEST(closed.steps[0].input == "B");
    BOOST_TEST(closed.steps[1].input == "A");
}

BOOST_AUTO_TEST_CASE(pwl_of_both_legs)
{
    CharCell cell = selector();
    Stimulus stimulus;
    stimulus.initial = {{"A", false}, {"B", false}, {"S", true}};
    stimulus.steps.push_back({1e-9, "A", true, 0.06e-9});  // 0.1 ns ramp
    BOOST_TEST(pwl_points(stimulus, cell.input("A"), false, 1.2) == "[ 0 0 1e-09 0 1.1e-09 1.2 1 1.2 ]");
    BOOST_TEST(pwl_points(stimulus, cell.input("A"), true, 1.2) == "[ 0 1.2 1e-09 1.2 1.1e-09 0 1 0 ]");
    BOOST_TEST(pwl_points(stimulus, cell.input("S"), false, 1.2) == "[ 0 1.2 1 1.2 ]");

    stimulus.steps.push_back({1.05e-9, "A", false, 0.06e-9});
    BOOST_CHECK_THROW(pwl_points(stimulus, cell.input("A"), false, 1.2), std::logic_error);
}

// ----------------------------------------------------------------------------
// Views read
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(netlist_ports_in_subckt_order)
{
    ScratchFile file("c.spice", "* cell\n.subckt other X Y\n.ends\n.SUBCKT test_cell_1 A AN\n+ Y YN VDD VSS\n"
                                "X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n");
    BOOST_TEST(netlist_ports(file.path.string(), "test_cell_1")
                   == std::vector<std::string>({"A", "AN", "Y", "YN", "VDD", "VSS"}),
               boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(bad_netlists_are_refused)
{
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"* cell\n.subckt other A\n.ends\n", "no .subckt line"},
        {".subckt test_cell_1 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos\n", "cut short"},
        {".subckt test_cell_1\n.ends\n", "without ports"},
        {".subckt test_cell_1 A A VDD VSS\n.ends\n", "twice"},
    };
    for (const auto& [text, words] : cases) {
        ScratchFile file("c.spice", text);
        try {
            netlist_ports(file.path.string(), "test_cell_1");
            BOOST_ERROR("accepted:\n" << text);
        } catch (const InputError& error) {
            BOOST_TEST(has(error.what(), words), error.what());
            BOOST_TEST(has(error.what(), file.path.string()));
        }
    }
    ScratchFile file("c.spice", "");
    BOOST_CHECK_THROW(netlist_ports((file.folder / "absent.spice").string(), "test_cell_1"), InputError);
}

BOOST_AUTO_TEST_CASE(ports_that_differ_from_the_sizing_file_are_refused)
{
    BOOST_CHECK_THROW(cell_of(kSelector, {"A", "AN", "B", "BN", "S", "Y", "YN", "VDD", "VSS"}), InputError);
    BOOST_CHECK_THROW(cell_of(kSelector, {"A", "AN", "B", "BN", "S", "SN", "Q", "YN", "VDD", "VSS"}), InputError);
}

BOOST_AUTO_TEST_CASE(lef_area_from_the_size_line)
{
    ScratchFile file("c.lef", "MACRO other\n  SIZE 1 BY 3.78 ;\nEND other\nMACRO test_cell_1\n  CLASS CORE ;\n"
                              "  SIZE 8.64 BY 3.78 ;\nEND test_cell_1\n");
    BOOST_TEST(std::abs(lef_area(file.path.string(), "test_cell_1") - 8.64 * 3.78) < 1e-12);
}

BOOST_AUTO_TEST_CASE(bad_lef_is_refused)
{
    for (const char* text : {"MACRO test_cell_1\n  SIZE 8.64 BY ;\nEND test_cell_1\n",
                             "MACRO test_cell_1\n  SIZE 8.64x BY 3.78 ;\nEND test_cell_1\n",
                             "MACRO test_cell_1\n  SIZE -1 BY 3.78 ;\nEND test_cell_1\n",
                             "MACRO test_cell_1\nEND test_cell_1\n  SIZE 8.64 BY 3.78 ;\n",
                             "MACRO other\n  SIZE 8.64 BY 3.78 ;\nEND other\n"}) {
        ScratchFile file("c.lef", text);
        BOOST_CHECK_THROW(lef_area(file.path.string(), "test_cell_1"), InputError);
    }
}

BOOST_AUTO_TEST_SUITE_END()

// ----------------------------------------------------------------------------
// Deck results
// ----------------------------------------------------------------------------

namespace {

Deck two_trials()
{
    Deck deck;
    deck.cell    = "test_cell_1";
    deck.corner  = "tt";
    deck.name    = "delay_A";
    deck.vectors = {"v(y)"};
    for (int k = 0; k < 2; ++k) {
        Trial trial;
        trial.label  = "A rise " + std::to_string(k);
        trial.tstart = 0;
        trial.tstop  = 2e-10;
        deck.trials.push_back(trial);
    }
    return deck;
}

const std::string kResult = " time v(y)\n 0 0\n 1e-10 0.6\n 2e-10 1.2\n";

void write(const fs::path& path, const std::string& text)
{
    std::ofstream(path) << text;
}

void check_run_error(const Deck& deck, const fs::path& folder, const std::string& log, int status,
                     const std::vector<std::string>& words)
{
    try {
        read_results(deck, folder.string(), log, status);
        BOOST_ERROR("results accepted");
    } catch (const RunError& error) {
        for (const std::string& word : words)
            BOOST_TEST(has(error.what(), word), "'" << word << "' missing from: " << error.what());
    }
}

}  // namespace

BOOST_AUTO_TEST_SUITE(deck_results)

BOOST_AUTO_TEST_CASE(deck_text_runs_and_writes_each_trial)
{
    std::string text = deck_text(two_trials());
    BOOST_TEST(has(text, "set wr_singlescale\nset wr_vecnames\nsave v(y)\n"));
    BOOST_TEST(has(text, "tran 1e-11 2e-10 0 1e-10\nwrdata test_cell_1.delay_A.0.txt v(y)\ndestroy all\n"));
    BOOST_TEST(has(text, "wrdata test_cell_1.delay_A.1.txt v(y)\n"));
    BOOST_TEST(has(text, "quit\n.endc\n.end\n"));
}

BOOST_AUTO_TEST_CASE(complete_results_read)
{
    ScratchFile scratch("test_cell_1.delay_A.0.txt", kResult);
    write(scratch.folder / "test_cell_1.delay_A.1.txt", kResult);
    DeckResult result = read_results(two_trials(), scratch.folder.string(), "No. of Data Rows : 3\n", 0);
    BOOST_TEST(result.waves.size() == 2u);
}

BOOST_AUTO_TEST_CASE(missing_result_names_deck_and_trial)
{
    ScratchFile scratch("test_cell_1.delay_A.0.txt", kResult);
    check_run_error(two_trials(), scratch.folder, "", 0,
                    {"test_cell_1 at tt, deck delay_A, trial 1 (A rise 1)", "missing"});
}

BOOST_AUTO_TEST_CASE(garbled_and_short_results_are_refused)
{
    ScratchFile scratch("test_cell_1.delay_A.0.txt", " time v(y)\n 0 0\n 1e-10 x\n");
    write(scratch.folder / "test_cell_1.delay_A.1.txt", kResult);
    check_run_error(two_trials(), scratch.folder, "", 0, {"trial 0 (A rise 0)", "not a finite number"});

    write(scratch.folder / "test_cell_1.delay_A.0.txt", " time v(y)\n 0 0\n 1e-10 0.6\n");
    check_run_error(two_trials(), scratch.folder, "", 0, {"trial 0", "holds"});
}

BOOST_AUTO_TEST_CASE(ngspice_failures_are_refused)
{
    ScratchFile scratch("test_cell_1.delay_A.0.txt", kResult);
    write(scratch.folder / "test_cell_1.delay_A.1.txt", kResult);
    check_run_error(two_trials(), scratch.folder, "Error: no such vector y\n", 0,
                    {"deck delay_A", "ngspice reported: Error: no such vector y"});
    check_run_error(two_trials(), scratch.folder, "doAnalyses: TRAN:  Timestep too small\n", 0,
                    {"Timestep too small"});
    check_run_error(two_trials(), scratch.folder, "", 1, {"exited with status 1"});
    check_run_error(two_trials(), scratch.folder, "", -1, {"exited with status -1"});
}

BOOST_AUTO_TEST_CASE(spiceinit_needs_the_kit_models)
{
    ScratchFile scratch("placeholder", "");
    BOOST_CHECK_THROW(spiceinit_text(scratch.folder.string()), RunError);

    fs::path osdi = scratch.folder / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi";
    fs::create_directories(osdi);
    for (const char* name : {"psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"})
        write(osdi / name, "");
    std::string text = spiceinit_text(scratch.folder.string());
    BOOST_TEST(has(text, "set num_threads=1\n"));
    BOOST_TEST(has(text, "psp103_nqs.osdi'\n"));
}

BOOST_AUTO_TEST_SUITE_END()

// ----------------------------------------------------------------------------
// Liberty text
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_SUITE(liberty_writer)

BOOST_AUTO_TEST_CASE(units_and_groups)
{
    LibraryHeader header{"test_typ", 1.2, 25, {0.0186e-9, 0.0966e-9}, {0.001e-12, 0.0234e-12}, {0.0186e-9}};
    CellResult cell;
    cell.name         = "test_cell_1";
    cell.area         = 32.6592;
    cell.storage      = Storage::Latch;
    cell.clock        = "B";
    cell.data         = "A";
    cell.leakage      = {{"A&B&IQ", 200e-12}};
    cell.leakage_mean = 200e-12;
    PinResult output;
    output.name            = "Y";
    output.input           = false;
    output.function        = "IQ";
    output.max_capacitance = 0.0234e-12;
    TimingArc arc;
    arc.related = "B";
    arc.type    = "rising_edge";
    arc.sense   = "non_unate";
    Table delay{header.slews, header.loads, {{100e-12, 200e-12}, {150e-12, 250e-12}}};
    arc.cell_rise = arc.rise_transition = arc.cell_fall = arc.fall_transition = delay;
    output.timing.push_back(arc);
    cell.pins.push_back(output);

    std::string text = liberty_text(header, {cell});
    BOOST_TEST(has(text, "library (test_typ) {"));
    BOOST_TEST(has(text, "nom_voltage : 1.2;"));
    BOOST_TEST(has(text, "operating_conditions (test_typ) {"));
    BOOST_TEST(has(text, "lu_table_template (TIMING_DELAY_2x2) {"));
    BOOST_TEST(has(text, "index_2 (\"0.001, 0.0234\");"));
    BOOST_TEST(has(text, "cell_leakage_power : 200;"));
    BOOST_TEST(has(text, "\"0.1, 0.2\", \\\n"));
    BOOST_TEST(has(text, "\"0.15, 0.25\" \\\n"));
    BOOST_TEST(has(text, "latch (IQ, IQN) {\n      enable : \"B\";\n      data_in : \"A\";"));
    BOOST_TEST(std::count(text.begin(), text.end(), '{') == std::count(text.begin(), text.end(), '}'));
}

BOOST_AUTO_TEST_SUITE_END()
