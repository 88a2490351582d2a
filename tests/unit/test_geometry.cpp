// ============================================================================
// test_geometry.cpp : grid conversion and polygon merging
// ============================================================================
#include <boost/test/unit_test.hpp>

#include "geometry.hpp"

#include <limits>
#include <stdexcept>
#include <string>

using namespace edtree;

BOOST_AUTO_TEST_SUITE(geometry)

// ----------------------------------------------------------------------------
// Grid
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(to_dbu_converts_on_grid_values)
{
    BOOST_TEST(to_dbu(0.13, "l") == 130);
    BOOST_TEST(to_dbu(0.135, "l") == 135);
    BOOST_TEST(to_dbu(3.78, "height") == 3780);
    BOOST_TEST(to_dbu(-0.24, "overhang") == -240);
}

BOOST_AUTO_TEST_CASE(to_dbu_refuses_values_off_the_grid)
{
    BOOST_CHECK_THROW(to_dbu(0.131, "w"), std::invalid_argument);
    BOOST_CHECK_THROW(to_dbu(0.134, "w"), std::invalid_argument);
    BOOST_CHECK_THROW(to_dbu(0.1305, "w"), std::invalid_argument);
}

BOOST_AUTO_TEST_CASE(to_dbu_names_the_value_it_refuses)
{
    try {
        to_dbu(0.552, "MN1 w");
        BOOST_FAIL("0.552 um was accepted");
    } catch (const std::invalid_argument& error) {
        BOOST_TEST(std::string(error.what()).find("MN1 w") != std::string::npos);
    }
}

BOOST_AUTO_TEST_CASE(to_dbu_refuses_values_that_are_not_finite)
{
    for (double value : {std::numeric_limits<double>::infinity(), -std::numeric_limits<double>::infinity(),
                         std::numeric_limits<double>::quiet_NaN()}) {
        try {
            to_dbu(value, "MN0 w");
            BOOST_ERROR(value << " was accepted");
        } catch (const std::invalid_argument& error) {
            BOOST_TEST(std::string(error.what()).find("is not a finite number") != std::string::npos);
        }
    }
}

BOOST_AUTO_TEST_CASE(to_dbu_takes_the_largest_coordinate_on_the_grid)
{
    BOOST_TEST(to_dbu(2147483.645, "w") == 2147483645);
    BOOST_TEST(to_dbu(-2147483.645, "w") == -2147483645);
}

BOOST_AUTO_TEST_CASE(to_dbu_refuses_values_past_the_largest_coordinate)
{
    for (double value : {2147483.65, -2147483.65, 1e300, std::numeric_limits<double>::max()}) {
        try {
            to_dbu(value, "MN0 w");
            BOOST_ERROR(value << " was accepted");
        } catch (const std::invalid_argument& error) {
            BOOST_TEST(std::string(error.what()).find("too large for a coordinate") != std::string::npos,
                       error.what());
        }
    }
}

// ----------------------------------------------------------------------------
// Merging
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(overlapping_boxes_merge_into_one_polygon)
{
    Cell cell("merge");
    cell.add("Metal1", Box{0, 0, 400, 200});
    cell.add("Metal1", Box{300, 100, 700, 600});

    auto polygons = cell.polygons("Metal1");
    BOOST_TEST_REQUIRE(polygons.size() == 1u);
    BOOST_TEST(gtl::area(polygons[0]) == 400 * 200 + 400 * 500 - 100 * 100);
}

BOOST_AUTO_TEST_CASE(abutting_boxes_merge_into_one_polygon)
{
    Cell cell("abut");
    cell.add("Metal1", Box{0, 0, 400, 200});
    cell.add("Metal1", Box{400, 0, 800, 200});

    auto polygons = cell.polygons("Metal1");
    BOOST_TEST_REQUIRE(polygons.size() == 1u);
    BOOST_TEST(gtl::area(polygons[0]) == 800 * 200);
}

BOOST_AUTO_TEST_CASE(boxes_one_grid_step_apart_stay_separate)
{
    Cell cell("apart");
    cell.add("Metal1", Box{0, 0, 400, 200});
    cell.add("Metal1", Box{400 + kGrid, 0, 800, 200});

    BOOST_TEST(cell.polygons("Metal1").size() == 2u);
}

BOOST_AUTO_TEST_CASE(layers_are_merged_apart)
{
    Cell cell("layers");
    cell.add("Metal1", Box{0, 0, 400, 200});
    cell.add("Metal2", Box{0, 0, 400, 200});

    BOOST_TEST(cell.polygons("Metal1").size() == 1u);
    BOOST_TEST(cell.polygons("Metal2").size() == 1u);
    BOOST_TEST(cell.layers().size() == 2u);
    BOOST_TEST(cell.polygons("Activ").empty());
}

BOOST_AUTO_TEST_CASE(off_grid_and_empty_boxes_are_refused)
{
    Cell cell("refuse");
    BOOST_CHECK_THROW(cell.add("Metal1", Box{0, 0, 401, 200}), std::logic_error);
    BOOST_CHECK_THROW(cell.add("Metal1", Box{0, 0, 0, 200}), std::logic_error);
    BOOST_TEST(cell.polygons("Metal1").empty());
}

BOOST_AUTO_TEST_SUITE_END()
