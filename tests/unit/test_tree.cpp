// ============================================================================
// test_tree.cpp : tree description, lane order and net loads
// ============================================================================
#include <boost/test/unit_test.hpp>

#include "error.hpp"
#include "liberty.hpp"
#include "sample_text.hpp"
#include "tree.hpp"

#include <set>
#include <string>

using namespace edtree;

namespace {

// ----------------------------------------------------------------------------
// Samples
// ----------------------------------------------------------------------------

// A 4:1 tree: stage 1 on CK3, stage 2 on CK2 through one td2, retimer on CK1
// through two. Line numbers below are those of this text.
const std::string kTree =
    "lanes = 4\n"                                                                   //  1
    "[[stage]]\n"                                                                   //  2
    "modules = 2\n"                                                                 //  3
    "clock   = \"ck3\"\n"                                                           //  4
    "phase   = \"straight\"\n"                                                      //  5
    "[[stage]]\n"                                                                   //  6
    "modules = 1\n"                                                                 //  7
    "clock   = \"ck2_td2\"\n"                                                       //  8
    "phase   = \"crossed\"\n"                                                       //  9
    "[retimer]\n"                                                                   // 10
    "clock = \"ck1_td2b\"\n"                                                        // 11
    "phase = \"crossed\"\n"                                                         // 12
    "[module]\n"                                                                    // 13
    "ffa = \"straight\"\n"                                                          // 14
    "ffb = \"straight\"\n"                                                          // 15
    "lat = \"crossed\"\n"                                                           // 16
    "td1 = \"straight\"\n"                                                          // 17
    "[distributor]\n"                                                               // 18
    "input = \"CK\"\n"                                                              // 19
    "ck1 = [\"delay\", \"delay\", \"buffer\"]\n"                                    // 20
    "ck2 = [\"divider\", \"delay\", \"buffer\"]\n"                                  // 21
    "ck3 = [\"divider\", \"divider\", \"buffer\"]\n"                                // 22
    "shared_level_a = [\"ck2\", \"ck3\"]\n"                                         // 23
    "[distributor.dummy_dividers]\n"                                                // 24
    "dccd_a1 = 1\n"                                                                 // 25
    "dccd_b1 = 1\n"                                                                 // 26
    "dccd_b2 = 1\n"                                                                 // 27
    "dccd_b3 = 1\n"                                                                 // 28
    "[[line]]\n"                                                                    // 29
    "name = \"ck2_td2\"\n"                                                          // 30
    "from = \"ck2\"\n"                                                              // 31
    "role = \"td2\"\n"                                                              // 32
    "instance = \"s2_td2\"\n"                                                       // 33
    "[[line]]\n"                                                                    // 34
    "name = \"ck1_td2a\"\n"                                                         // 35
    "from = \"ck1\"\n"                                                              // 36
    "role = \"td2\"\n"                                                              // 37
    "instance = \"s3_td2a\"\n"                                                      // 38
    "[[line]]\n"                                                                    // 39
    "name = \"ck1_td2b\"\n"                                                         // 40
    "from = \"ck1_td2a\"\n"                                                         // 41
    "role = \"td2\"\n"                                                              // 42
    "instance = \"s3_td2b\"\n"                                                      // 43
    "[[load]]\n"                                                                    // 44
    "name = \"dccd_load1\"\n"                                                       // 45
    "line = \"ck1\"\n"                                                              // 46
    "cells = [{ role = \"flipflop\", count = 1, phase = \"straight\" }]\n"          // 47
    "[build.edtree]\n"                                                              // 48
    "kind = \"compensated\"\n"                                                      // 49
    "module = \"t_ser4\"\n"                                                         // 50
    "flipflop = \"t_dff\"\n"                                                        // 51
    "divider = \"t_dff\"\n"                                                         // 52
    "latch = \"t_dff\"\n"                                                           // 53
    "selector = \"t_sel\"\n"                                                        // 54
    "td1 = \"t_dly\"\n"                                                             // 55
    "delay = \"t_dly\"\n"                                                           // 56
    "td2 = \"t_td2\"\n"                                                             // 57
    "buffer = \"t_buf\"\n"                                                          // 58
    "gaps = [\"t_td2\"]\n";                                                         // 59

// Capacitances in fF, each pin its own value.
const std::string kLibrary =
    "library (t) {\n"
    "  capacitive_load_unit (1, ff);\n"
    "  cell (t_dff) {\n"
    "    pin (D) { direction : input; capacitance : 1; }\n"
    "    pin (DN) { direction : input; capacitance : 2; }\n"
    "    pin (CK) { direction : input; capacitance : 10; }\n"
    "    pin (CKN) { direction : input; capacitance : 11; }\n"
    "    pin (Q) { direction : output; }\n"
    "    pin (QN) { direction : output; }\n"
    "  }\n"
    "  cell (t_dly) {\n"
    "    pin (A) { direction : input; capacitance : 3; }\n"
    "    pin (AN) { direction : input; capacitance : 4; }\n"
    "    pin (Y) { direction : output; }\n"
    "    pin (YN) { direction : output; }\n"
    "  }\n"
    "  cell (t_sel) {\n"
    "    pin (A) { direction : input; capacitance : 0.5; }\n"
    "    pin (AN) { direction : input; capacitance : 0.5; }\n"
    "    pin (B) { direction : input; capacitance : 0.5; }\n"
    "    pin (BN) { direction : input; capacitance : 0.5; }\n"
    "    pin (S) { direction : input; capacitance : 7; }\n"
    "    pin (SN) { direction : input; capacitance : 6; }\n"
    "    pin (Y) { direction : output; }\n"
    "    pin (YN) { direction : output; }\n"
    "  }\n"
    "}\n";

const std::string kKit =
    "library (k) {\n"
    "  capacitive_load_unit (1, pf);\n"
    "  cell (t_buf) {\n"
    "    pin (A) { direction : input; capacitance : 0.005; }\n"
    "    pin (X) { direction : output; }\n"
    "  }\n"
    "}\n";

void check_refused(const std::string& text, long line, const std::string& item, const std::string& words)
{
    try {
        parse_tree("t.toml", text);
        BOOST_ERROR("accepted:\n" << text);
    } catch (const InputError& error) {
        BOOST_TEST(error.line() == line);
        BOOST_TEST(error.item() == item);
        BOOST_TEST(has(error.message(), words), error.message());
    }
}

}  // namespace

BOOST_AUTO_TEST_SUITE(tree)

// ----------------------------------------------------------------------------
// Lane order
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(lanes_reach_their_modules)
{
    BOOST_TEST(lane_module(0, 4) == 0);
    BOOST_TEST(lane_module(1, 4) == 4);
    BOOST_TEST(lane_module(2, 4) == 2);
    BOOST_TEST(lane_module(6, 4) == 3);
    BOOST_TEST(lane_module(9, 4) == 4);
    BOOST_TEST(lane_input(7, 4) == 0);
    BOOST_TEST(lane_input(8, 4) == 1);

    std::set<std::pair<int, int>> seen;
    for (int lane = 0; lane < 16; ++lane)
        seen.insert({lane_module(lane, 4), lane_input(lane, 4)});
    BOOST_TEST(seen.size() == 16u);
}

// ----------------------------------------------------------------------------
// Loads
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(loads_leave_out_the_driver_and_the_gap)
{
    TreeDescription description = parse_tree("t.toml", kTree);
    Liberty         cells       = Liberty::parse("t.lib", kLibrary);
    Liberty         kit         = Liberty::parse("k.lib", kKit);
    TreeLibraries   libraries{&cells, &kit};
    Netlist         netlist     = build_netlist(description, description.build("edtree"), libraries);
    auto            loads       = net_loads(netlist, libraries);

    // The shared divider's own D and DN are not counted on its outputs.
    BOOST_TEST(*loads.at("dccd_a23") == 3.0 + 10.0);
    BOOST_TEST(*loads.at("dccd_a23n") == 4.0 + 11.0);
    BOOST_TEST(*loads.at("dccd_b3") == 5.0 + 10.0);

    // The stage-2 module takes the td2 line crossed and its latch straight.
    BOOST_TEST(*loads.at("ck2_td2") == 11.0 + 11.0 + 10.0 + 4.0);
    BOOST_TEST(!loads.at("ck2").has_value());
    BOOST_TEST(!loads.at("ck1_td2a").has_value());
    BOOST_TEST(*loads.at("D[0]") == 1.0);
}

BOOST_AUTO_TEST_CASE(pin_without_capacitance_is_refused)
{
    TreeDescription description = parse_tree("t.toml", kTree);
    Liberty cells = Liberty::parse("t.lib", replaced(kLibrary, "capacitance : 7;", "max_transition : 1;"));
    Liberty kit   = Liberty::parse("k.lib", kKit);
    TreeLibraries libraries{&cells, &kit};
    Netlist netlist = build_netlist(description, description.build("edtree"), libraries);
    BOOST_CHECK_THROW(net_loads(netlist, libraries), InputError);
}

BOOST_AUTO_TEST_CASE(cell_missing_from_both_libraries_is_refused)
{
    TreeDescription description = parse_tree("t.toml", replaced(kTree, "gaps = [\"t_td2\"]\n", ""));
    Liberty cells = Liberty::parse("t.lib", kLibrary);
    Liberty kit   = Liberty::parse("k.lib", kKit);
    try {
        build_netlist(description, description.build("edtree"), {&cells, &kit});
        BOOST_ERROR("t_td2 accepted without Liberty");
    } catch (const InputError& error) {
        BOOST_TEST(error.line() == 57);
        BOOST_TEST(error.item() == "build.edtree.td2");
    }
}

// ----------------------------------------------------------------------------
// Refusals
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(sample_is_accepted)
{
    TreeDescription description = parse_tree("t.toml", kTree);
    BOOST_TEST(description.stages.size() == 2u);
    BOOST_TEST(description.delay_lines.size() == 3u);
}

BOOST_AUTO_TEST_CASE(inconsistent_descriptions_are_refused)
{
    check_refused(replaced(kTree, "modules = 1\n", "modules = 2\n"), 7, "stage.modules", "do not halve");
    check_refused(replaced(kTree, "lanes = 4", "lanes = 8"), 1, "lanes", "8 lanes do not fit 2 stages");
    check_refused(replaced(kTree, "dccd_b1 = 1", "dccd_b1 = -1"), 26, "distributor.dummy_dividers.dccd_b1",
                  "is negative");
    check_refused(replaced(kTree, "count = 1", "count = -1"), 47, "load.cells.count", "is negative");
    check_refused(replaced(kTree, "lat = \"crossed\"", "lat = \"across\""), 16, "module.lat", "is no phase");
    check_refused(replaced(kTree, "clock   = \"ck2_td2\"", "clock   = \"ck2\""), 30, "line.name", "feeds no stage");
    check_refused(replaced(kTree, "name = \"ck1_td2a\"", "name = \"ck2_td2\""), 35, "line.name", "named twice");
    check_refused(replaced(kTree, "ck3 = [\"divider\", \"divider\", \"buffer\"]\n", ""), 18, "distributor.ck3",
                  "distributor path missing");
    check_refused(replaced(kTree, "dccd_a1 = 1\n", ""), 24, "distributor.dummy_dividers.dccd_a1",
                  "0 divider clock inputs");
    check_refused(replaced(kTree, "td2 = \"t_td2\"\n", "td3 = \"t_td2\"\n"), 57, "build.edtree.td3", "unknown role");
    check_refused(replaced(kTree, "lanes = 4\n", "lanes = [4\n"), 2, "", "");
}

BOOST_AUTO_TEST_SUITE_END()
