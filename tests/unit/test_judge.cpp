// ============================================================================
// test_judge.cpp : trial limits at and just past each bound, slowest picks
// ============================================================================
#include <boost/test/unit_test.hpp>

#include "judge.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>

using namespace edtree;

namespace {

constexpr double kNs  = 1e-9;
constexpr double kVdd = 1.0;  // so that the limits are exact in binary

// Columns sampled at 0, 1, 1.2 and 3 ns: the launch edge is at 1 ns.
Waveform wave_of(std::map<std::string, std::vector<double>> columns)
{
    return Waveform({0, 1 * kNs, 1.2 * kNs, 3 * kNs}, std::move(columns));
}

const std::vector<double> kRise = {0, 0, kVdd, kVdd};

Waveform switching(double y_delay, double yn_delay)
{
    // Each leg ramps over 0.2 ns; its 50 % point is at 1 ns + delay.
    std::vector<double> time = {0, 1 * kNs};
    for (double delay : {y_delay, yn_delay}) {
        time.push_back(1 * kNs + delay - 0.1 * kNs);
        time.push_back(1 * kNs + delay + 0.1 * kNs);
    }
    time.push_back(3 * kNs);
    std::sort(time.begin(), time.end());
    auto ramp = [&](double delay, bool up) {
        std::vector<double> values;
        for (double t : time) {
            double share = std::clamp((t - (1 * kNs + delay - 0.1 * kNs)) / (0.2 * kNs), 0.0, 1.0);
            values.push_back(up ? share * kVdd : (1 - share) * kVdd);
        }
        return values;
    };
    return Waveform(time, {{"v(y)", ramp(y_delay, true)}, {"v(yn)", ramp(yn_delay, false)}});
}

const std::vector<LegExpectation> kPair = {{"v(y)", false, true}, {"v(yn)", true, false}};

}  // namespace

BOOST_AUTO_TEST_SUITE(judge_trials)

BOOST_AUTO_TEST_CASE(final_level_at_and_past_the_rail_band)
{
    std::vector<LegExpectation> high = {{"v(q)", false, true}};
    Waveform at   = wave_of({{"v(q)", {0, 0, kVdd, 0.9 * kVdd}}});
    Waveform past = wave_of({{"v(q)", {0, 0, kVdd, 0.899 * kVdd}}});
    BOOST_TEST(judge(at, high, kVdd, 0, 3 * kNs, 1 * kNs).pass);
    Judgement failed = judge(past, high, kVdd, 0, 3 * kNs, 1 * kNs);
    BOOST_TEST(!failed.pass);
    BOOST_TEST(failed.reason.find("v(q) ends at 0.899 V") != std::string::npos, failed.reason);

    std::vector<LegExpectation> low = {{"v(q)", false, false}};
    BOOST_TEST(judge(wave_of({{"v(q)", {0, 0, 0.1, 0.1}}}), low, kVdd, 0, 3 * kNs, kNs).pass);
    BOOST_TEST(!judge(wave_of({{"v(q)", {0, 0, 0.1, 0.101}}}), low, kVdd, 0, 3 * kNs, kNs).pass);
}

BOOST_AUTO_TEST_CASE(standing_glitch_at_and_past_its_limit)
{
    std::vector<LegExpectation> standing = {{"v(q)", true, true}};
    Waveform at   = wave_of({{"v(q)", {kVdd, kVdd, 0.9 * kVdd, kVdd}}});
    Waveform past = wave_of({{"v(q)", {kVdd, kVdd, 0.899 * kVdd, kVdd}}});
    BOOST_TEST(judge(at, standing, kVdd, 0, 3 * kNs, kNs).pass);
    Judgement failed = judge(past, standing, kVdd, 0, 3 * kNs, kNs);
    BOOST_TEST(!failed.pass);
    BOOST_TEST(failed.reason.find("off its rail") != std::string::npos, failed.reason);
    BOOST_TEST(std::isnan(judge(at, standing, kVdd, 0, 3 * kNs, kNs).delay));

    // A glitch outside the judged window does not count.
    BOOST_TEST(judge(past, standing, kVdd, 1.5 * kNs, 3 * kNs, kNs).pass);
}

BOOST_AUTO_TEST_CASE(slowest_switching_leg_in_both_orders)
{
    for (bool y_slower : {true, false}) {
        double   slow = 0.15 * kNs, fast = 0.10 * kNs;
        Waveform wave = y_slower ? switching(slow, fast) : switching(fast, slow);
        Judgement result = judge(wave, kPair, kVdd, 0, 3 * kNs, 1 * kNs);
        BOOST_TEST(result.pass);
        BOOST_TEST(std::abs(result.delay - slow) < 1e-15, "delay " << result.delay);

        std::vector<LegExpectation> reversed = {kPair[1], kPair[0]};
        BOOST_TEST(std::abs(judge(wave, reversed, kVdd, 0, 3 * kNs, 1 * kNs).delay - slow) < 1e-15);
    }
}

BOOST_AUTO_TEST_CASE(leg_that_never_switches_fails)
{
    std::vector<LegExpectation> expected = {{"v(q)", false, true}};
    Waveform stuck = wave_of({{"v(q)", {kVdd, kVdd, kVdd, kVdd}}});
    Judgement result = judge(stuck, expected, kVdd, 0, 3 * kNs, kNs);
    BOOST_TEST(!result.pass);
    BOOST_TEST(result.reason.find("never switches") != std::string::npos, result.reason);
}

BOOST_AUTO_TEST_CASE(missing_vector_is_an_error)
{
    std::vector<LegExpectation> expected = {{"v(z)", false, true}};
    BOOST_CHECK_THROW(judge(wave_of({{"v(q)", kRise}}), expected, kVdd, 0, 3 * kNs, kNs), WaveformError);
}

BOOST_AUTO_TEST_CASE(push_out_at_and_past_its_limit)
{
    BOOST_TEST(within_push_out(110e-12, 100e-12));
    BOOST_TEST(!within_push_out(110.001e-12, 100e-12));
    BOOST_TEST(within_push_out(90e-12, 100e-12));
    BOOST_TEST(within_push_out(std::numeric_limits<double>::quiet_NaN(), 100e-12));
    BOOST_TEST(!within_push_out(11e-12, 10e-12, {0.10, 0.10, 0.05}));
}

BOOST_AUTO_TEST_CASE(slowest_of_unequal_values_in_every_order)
{
    BOOST_TEST(slowest({1.0, 3.0, 2.0}) == 1u);
    BOOST_TEST(slowest({3.0, 1.0, 2.0}) == 0u);
    BOOST_TEST(slowest({2.0, 1.0, 3.0}) == 2u);
    BOOST_TEST(slowest({-2.0, -1.0}) == 1u);
    BOOST_TEST(slowest({-1.0, -2.0}) == 0u);
    BOOST_TEST(slowest({3.0, 3.0}) == 0u);
    BOOST_CHECK_THROW(slowest({}), std::invalid_argument);
}

BOOST_AUTO_TEST_SUITE_END()
