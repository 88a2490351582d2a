// ============================================================================
// test_bisection.cpp : boundary search against a synthetic pass/fail line
// ============================================================================
#include <boost/test/unit_test.hpp>

#include "bisection.hpp"

#include <cmath>

using namespace edtree;

namespace {

// Runs a search to its end against the boundary; counts rounds and trials.
struct Run {
    double result = 0;
    int    rounds = 0;
    int    trials = 0;
};

Run search(BoundarySearch& search, double boundary)
{
    Run run;
    while (!search.done()) {
        std::vector<double> probes = search.probes();
        BOOST_REQUIRE(!probes.empty());
        ++run.rounds;
        for (double x : probes) {
            ++run.trials;
            search.record(x, x >= boundary);
        }
        BOOST_REQUIRE(run.rounds < 100);
    }
    run.result = search.result();
    return run;
}

}  // namespace

BOOST_AUTO_TEST_SUITE(bisection)

BOOST_AUTO_TEST_CASE(wide_bracket_finds_the_boundary_to_the_resolution)
{
    double boundary = 0.3137;
    BoundarySearch wide(-1.0, 2.0, 1e-3, 0);
    Run run = search(wide, boundary);
    BOOST_TEST(run.result >= boundary);
    BOOST_TEST(run.result - boundary < 1e-3);
    BOOST_TEST(wide.high() - wide.low() < 1e-3);
    BOOST_TEST(wide.steps() == 12);  // 3 / 2^12 < 1e-3 <= 3 / 2^11
    BOOST_TEST(run.rounds == 13);    // both ends together, then one point a round
    BOOST_TEST(run.trials == 14);
}

BOOST_AUTO_TEST_CASE(step_count_at_and_past_the_resolution)
{
    BOOST_TEST(BoundarySearch::steps_for(1.0, 1.0) == 1);
    BOOST_TEST(BoundarySearch::steps_for(std::nextafter(1.0, 0.0), 1.0) == 0);
    BOOST_TEST(BoundarySearch::steps_for(2.0, 1.0) == 2);
    BOOST_TEST(BoundarySearch::steps_for(std::nextafter(2.0, 0.0), 1.0) == 1);
}

BOOST_AUTO_TEST_CASE(boundary_on_a_probe_reports_that_probe)
{
    BoundarySearch exact(0.0, 1.0, 0.1, 0);
    Run run = search(exact, 0.5);
    BOOST_TEST(run.result == 0.5);
}

BOOST_AUTO_TEST_CASE(warm_start_below_the_boundary_widens_upwards)
{
    BoundarySearch warm(0.50, 0.60, 1e-3, 5);
    Run run = search(warm, 0.9);
    BOOST_TEST(warm.widened() == 2);  // 0.6 to 0.8, then 0.8 to 1.2
    BOOST_TEST(run.result >= 0.9);
    BOOST_TEST(run.result - 0.9 < 1e-3);
}

BOOST_AUTO_TEST_CASE(warm_start_above_the_boundary_widens_downwards)
{
    BoundarySearch warm(0.50, 0.60, 1e-3, 5);
    Run run = search(warm, 0.1);
    BOOST_TEST(warm.widened() == 2);  // 0.3 to 0.5, then -0.1 to 0.3
    BOOST_TEST(run.result >= 0.1);
    BOOST_TEST(run.result - 0.1 < 1e-3);
}

BOOST_AUTO_TEST_CASE(widening_stops_at_its_limit)
{
    // Two widenings are needed: a limit of two passes, a limit of one fails.
    BoundarySearch enough(0.50, 0.60, 1e-3, 2);
    BOOST_TEST(search(enough, 0.9).result >= 0.9);

    BoundarySearch short_of(0.50, 0.60, 1e-3, 1);
    BOOST_CHECK_THROW(search(short_of, 0.9), SearchError);
    BoundarySearch short_below(0.50, 0.60, 1e-3, 1);
    BOOST_CHECK_THROW(search(short_below, 0.1), SearchError);
}

BOOST_AUTO_TEST_CASE(wide_bracket_that_misses_fails_at_once)
{
    BoundarySearch low(-0.5, 1.0, 1e-3, 0);
    BOOST_CHECK_THROW(search(low, 1.5), SearchError);
    BoundarySearch high(-0.5, 1.0, 1e-3, 0);
    BOOST_CHECK_THROW(search(high, -0.7), SearchError);
}

BOOST_AUTO_TEST_CASE(inverted_ends_are_not_monotonic)
{
    BoundarySearch inverted(0.0, 1.0, 1e-3, 5);
    inverted.record(0.0, true);
    BOOST_CHECK_THROW(inverted.record(1.0, false), SearchError);
}

BOOST_AUTO_TEST_CASE(results_for_other_points_are_refused)
{
    BoundarySearch asked(0.0, 1.0, 1e-3, 0);
    BOOST_CHECK_THROW(asked.record(0.5, true), std::logic_error);
    asked.record(0.0, false);
    asked.record(1.0, true);
    BOOST_CHECK_THROW(asked.record(0.25, true), std::logic_error);
    BOOST_CHECK_THROW(asked.result(), std::logic_error);
}

BOOST_AUTO_TEST_CASE(bad_brackets_are_refused)
{
    BOOST_CHECK_THROW(BoundarySearch(1.0, 1.0, 1e-3, 0), std::invalid_argument);
    BOOST_CHECK_THROW(BoundarySearch(1.0, 0.0, 1e-3, 0), std::invalid_argument);
    BOOST_CHECK_THROW(BoundarySearch(0.0, 1.0, 0.0, 0), std::invalid_argument);
    BOOST_CHECK_THROW(BoundarySearch(0.0, INFINITY, 1e-3, 0), std::invalid_argument);
}

BOOST_AUTO_TEST_SUITE_END()
