// ============================================================================
// test_waveform.cpp : crossings, slews, glitches, charge and wrdata reading
// ============================================================================
#include <boost/test/unit_test.hpp>

#include "scratch.hpp"
#include "waveform.hpp"

#include <cmath>
#include <string>
#include <vector>

using namespace edtree;

namespace {

constexpr double kNs  = 1e-9;
constexpr double kVdd = 1.2;

// Piecewise-linear column sampled at the given corner times, so every
// interpolated value is exact.
struct Corners {
    std::vector<double> time, value;
};

Waveform wave_of(const std::vector<std::pair<std::string, Corners>>& columns)
{
    std::vector<double> time;
    for (const auto& [name, corners] : columns)
        time.insert(time.end(), corners.time.begin(), corners.time.end());
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end()), time.end());

    std::map<std::string, std::vector<double>> values;
    for (const auto& [name, corners] : columns)
        for (double t : time) {
            size_t k = 0;
            while (k + 1 < corners.time.size() && corners.time[k + 1] < t)
                ++k;
            double t0 = corners.time[k], t1 = corners.time[std::min(k + 1, corners.time.size() - 1)];
            double v0 = corners.value[k], v1 = corners.value[std::min(k + 1, corners.value.size() - 1)];
            double v  = t <= t0 ? v0 : t >= t1 ? v1 : v0 + (v1 - v0) * (t - t0) / (t1 - t0);
            values[name].push_back(v);
        }
    return Waveform(time, values);
}

// A full-swing ramp whose 50 % point is at middle and whose 0-to-VDD time is ramp.
Corners ramp(double middle, double ramp, bool rising, double end = 5 * kNs)
{
    double low = rising ? 0 : kVdd, high = rising ? kVdd : 0;
    return {{0, middle - ramp / 2, middle + ramp / 2, end}, {low, low, high, high}};
}

bool near(double a, double b, double tolerance = 1e-15)
{
    return std::abs(a - b) <= tolerance;
}

}  // namespace

BOOST_AUTO_TEST_SUITE(waveform)

// ----------------------------------------------------------------------------
// Crossings and slews
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(half_supply_crossing_of_a_ramp)
{
    Waveform wave = wave_of({{"y", ramp(1.0 * kNs, 0.2 * kNs, true)}});
    auto rise = first_crossing(wave, "y", kVdd / 2, Edge::Rise, 0, 5 * kNs);
    BOOST_REQUIRE(rise);
    BOOST_TEST(near(*rise, 1.0 * kNs));
    BOOST_TEST(!first_crossing(wave, "y", kVdd / 2, Edge::Fall, 0, 5 * kNs));
}

BOOST_AUTO_TEST_CASE(slew_is_the_twenty_to_eighty_time)
{
    // A straight 0-to-VDD ramp of 0.5 ns has a 20-80 % time of 0.3 ns.
    Waveform   rising  = wave_of({{"y", ramp(1.0 * kNs, 0.5 * kNs, true)}});
    Transition up      = transition(rising, "y", kVdd, Edge::Rise, 0, 5 * kNs);
    BOOST_TEST(near(up.t50, 1.0 * kNs));
    BOOST_TEST(near(up.slew, 0.3 * kNs));

    Waveform   falling = wave_of({{"y", ramp(2.0 * kNs, 0.25 * kNs, false)}});
    Transition down    = transition(falling, "y", kVdd, Edge::Fall, 0, 5 * kNs);
    BOOST_TEST(near(down.t50, 2.0 * kNs));
    BOOST_TEST(near(down.slew, 0.15 * kNs));
}

BOOST_AUTO_TEST_CASE(first_and_last_crossing_of_a_bouncing_edge)
{
    // Rises, falls back and rises again: three crossings of 50 %.
    Corners bounce{{0, 1 * kNs, 1.2 * kNs, 2 * kNs, 2.2 * kNs, 3 * kNs, 3.2 * kNs, 5 * kNs},
                   {0, 0, kVdd, kVdd, 0, 0, kVdd, kVdd}};
    Waveform wave = wave_of({{"y", bounce}});
    BOOST_TEST(near(*first_crossing(wave, "y", kVdd / 2, Edge::Rise, 0, 5 * kNs), 1.1 * kNs));
    BOOST_TEST(near(*last_crossing(wave, "y", kVdd / 2, Edge::Rise, 0, 5 * kNs), 3.1 * kNs));
    BOOST_TEST(crossings(wave, "y", kVdd / 2, Edge::Rise, 0, 5 * kNs).size() == 2u);
    BOOST_TEST(crossings(wave, "y", kVdd / 2, Edge::Fall, 0, 5 * kNs).size() == 1u);

    // The transition is the settling edge, the last one.
    Transition settled = transition(wave, "y", kVdd, Edge::Rise, 0, 5 * kNs);
    BOOST_TEST(near(settled.t50, 3.1 * kNs));
    BOOST_TEST(near(settled.slew, 0.12 * kNs));

    // A window that ends before the last edge sees the first.
    BOOST_TEST(near(*last_crossing(wave, "y", kVdd / 2, Edge::Rise, 0, 2.5 * kNs), 1.1 * kNs));
}

BOOST_AUTO_TEST_CASE(an_edge_that_stops_short_has_no_transition)
{
    // Rises to 70 %: crosses 50 % but never 80 %.
    Corners partial{{0, 1 * kNs, 1.2 * kNs, 5 * kNs}, {0, 0, 0.7 * kVdd, 0.7 * kVdd}};
    Waveform wave = wave_of({{"y", partial}});
    BOOST_CHECK_THROW(transition(wave, "y", kVdd, Edge::Rise, 0, 5 * kNs), WaveformError);

    // Stays low: never crosses 50 %.
    Waveform flat = wave_of({{"y", Corners{{0, 5 * kNs}, {0, 0}}}});
    BOOST_CHECK_THROW(transition(flat, "y", kVdd, Edge::Rise, 0, 5 * kNs), WaveformError);
}

// ----------------------------------------------------------------------------
// Glitches
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(glitch_is_the_largest_distance_from_the_rail)
{
    // A 0.3 V bump on a low output between 2 and 2.4 ns.
    Corners bump{{0, 2 * kNs, 2.2 * kNs, 2.4 * kNs, 5 * kNs}, {0, 0, 0.3, 0, 0}};
    Waveform wave = wave_of({{"y", bump}});
    BOOST_TEST(near(largest_deviation(wave, "y", 0.0, 0, 5 * kNs), 0.3, 1e-12));
    BOOST_TEST(near(largest_deviation(wave, "y", 0.0, 2.1 * kNs, 2.15 * kNs), 0.225, 1e-12));
    BOOST_TEST(near(largest_deviation(wave, "y", 0.0, 3 * kNs, 5 * kNs), 0.0, 1e-12));
    BOOST_TEST(near(largest_deviation(wave, "y", kVdd, 0, 5 * kNs), kVdd, 1e-12));
}

// ----------------------------------------------------------------------------
// Pair crossing
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(pair_crossing_of_unequal_edges)
{
    // Y rises in 0.2 ns with its 50 % point at 1.1 ns; YN falls in 0.4 ns
    // with its 50 % point at 1.3 ns. 0.6 + 6 (t - 1.1) = 0.6 - 3 (t - 1.3)
    // gives t = 1.16667 ns.
    Waveform wave = wave_of({{"y", ramp(1.1 * kNs, 0.2 * kNs, true)}, {"yn", ramp(1.3 * kNs, 0.4 * kNs, false)}});
    auto crossing = last_pair_crossing(wave, "y", "yn", Edge::Rise, 0, 5 * kNs);
    BOOST_REQUIRE(crossing);
    BOOST_TEST(near(*crossing, 3.5 / 3 * kNs, 1e-15));
    BOOST_TEST(!last_pair_crossing(wave, "y", "yn", Edge::Fall, 0, 5 * kNs));
}

BOOST_AUTO_TEST_CASE(pair_crossing_lies_between_the_legs_in_both_orders)
{
    for (bool positive_first : {true, false}) {
        double   early = 1.0 * kNs, late = 1.2 * kNs;
        double   y_middle = positive_first ? early : late, yn_middle = positive_first ? late : early;
        Waveform wave = wave_of({{"y", ramp(y_middle, 0.3 * kNs, true)}, {"yn", ramp(yn_middle, 0.15 * kNs, false)}});
        double crossing = *last_pair_crossing(wave, "y", "yn", Edge::Rise, 0, 5 * kNs);
        BOOST_TEST(crossing > early);
        BOOST_TEST(crossing < late);
    }
}

BOOST_AUTO_TEST_CASE(a_faster_leg_moves_the_crossing_earlier)
{
    auto crossing = [](double y_middle, double yn_middle) {
        Waveform wave = wave_of({{"y", ramp(y_middle, 0.2 * kNs, false)}, {"yn", ramp(yn_middle, 0.3 * kNs, true)}});
        return *last_pair_crossing(wave, "y", "yn", Edge::Fall, 0, 5 * kNs);
    };
    double base = crossing(1.10 * kNs, 1.20 * kNs);
    BOOST_TEST(crossing(1.05 * kNs, 1.20 * kNs) < base);  // the falling leg earlier
    BOOST_TEST(crossing(1.10 * kNs, 1.15 * kNs) < base);  // the rising leg earlier
    BOOST_TEST(crossing(1.15 * kNs, 1.20 * kNs) > base);
    BOOST_TEST(crossing(1.10 * kNs, 1.25 * kNs) > base);
}

// ----------------------------------------------------------------------------
// Charge
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(charge_of_a_current_pulse)
{
    // 2 mA from 1 ns to 3 ns with 0.1 ns edges: 2 mA x 2 ns = 4 pC.
    Corners pulse{{0, 0.95 * kNs, 1.05 * kNs, 2.95 * kNs, 3.05 * kNs, 5 * kNs}, {0, 0, 2e-3, 2e-3, 0, 0}};
    Waveform wave = wave_of({{"i", pulse}});
    BOOST_TEST(near(integral(wave, "i", 0, 5 * kNs), 4e-12, 1e-24));
    BOOST_TEST(near(integral(wave, "i", 2 * kNs, 2.5 * kNs), 1e-12, 1e-24));
    BOOST_TEST(near(integral(wave, "i", 0.95 * kNs, 1.0 * kNs), 2.5e-14, 1e-24));
    BOOST_CHECK_THROW(integral(wave, "i", 0, 6 * kNs), WaveformError);
    BOOST_CHECK_THROW(integral(wave, "i", 3 * kNs, 2 * kNs), WaveformError);
}

// ----------------------------------------------------------------------------
// wrdata tables
// ----------------------------------------------------------------------------

const std::vector<std::string> kVectors = {"v(y)", "i(vsupply)"};
const std::string kHeader = " time              v(y)              i(vsupply)        \n";

BOOST_AUTO_TEST_CASE(wrdata_table_reads)
{
    ScratchFile file("t.txt", kHeader + " 0.0e+00 0.0 -1.0e-10 \n 1.0e-10 0.6 -2.0e-04\n 2.0e-10 1.2 -1.0e-10\n\n");
    Waveform wave = Waveform::read_wrdata(file.path.string(), kVectors);
    BOOST_TEST(wave.time().size() == 3u);
    BOOST_TEST(near(wave.end(), 2e-10));
    BOOST_TEST(near(wave.value_at("v(y)", 0.5e-10), 0.3, 1e-12));
    BOOST_CHECK_THROW(wave.column("v(q)"), WaveformError);
}

BOOST_AUTO_TEST_CASE(wrdata_faults_are_refused)
{
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"", "empty"},
        {kHeader, "two time points"},
        {" time v(y)\n 0 0\n 1e-10 1.2\n", "header"},
        {" time v(q) i(vsupply)\n 0 0 0\n 1e-10 1.2 0\n", "header"},
        {kHeader + " 0 0 0\n 1e-10 1.2\n", "expected 3 numbers"},
        {kHeader + " 0 0 0\n 1e-10 1.2 0 7\n", "expected 3 numbers"},
        {kHeader + " 0 0 0\n 1e-10 abc 0\n", "not a finite number"},
        {kHeader + " 0 0 0\n 1e-10 nan 0\n", "not a finite number"},
        {kHeader + " 0 0 0\n 1e-10 1.2x 0\n", "not a finite number"},
        {kHeader + " 2e-10 0 0\n 1e-10 1.2 0\n", "backwards"},
    };
    for (const auto& [text, words] : cases) {
        ScratchFile file("t.txt", text);
        try {
            Waveform::read_wrdata(file.path.string(), kVectors);
            BOOST_ERROR("accepted:\n" << text);
        } catch (const WaveformError& error) {
            std::string message = error.what();
            BOOST_TEST(message.find(file.path.string()) != std::string::npos, message);
            BOOST_TEST(message.find(words) != std::string::npos, "'" << words << "' missing from " << message);
        }
    }
}

BOOST_AUTO_TEST_CASE(wrdata_truncated_mid_line_is_refused)
{
    std::string whole = kHeader + " 0.0e+00 0.0 0.0\n 1.0e-10 0.6 -2.0e-04\n";
    ScratchFile file("t.txt", whole.substr(0, whole.size() - 8));
    BOOST_CHECK_THROW(Waveform::read_wrdata(file.path.string(), kVectors), WaveformError);
}

BOOST_AUTO_TEST_CASE(missing_wrdata_file_is_refused)
{
    ScratchFile file("present.txt", kHeader);
    std::string missing = (file.folder / "absent.txt").string();
    try {
        Waveform::read_wrdata(missing, kVectors);
        BOOST_ERROR("a missing file was read");
    } catch (const WaveformError& error) {
        BOOST_TEST(std::string(error.what()).find("missing") != std::string::npos);
    }
}

BOOST_AUTO_TEST_CASE(times_outside_the_result_are_refused)
{
    Waveform wave = wave_of({{"y", ramp(1.0 * kNs, 0.2 * kNs, true, 2 * kNs)}});
    BOOST_CHECK_THROW(wave.value_at("y", 2.1 * kNs), WaveformError);
    BOOST_CHECK_THROW(wave.value_at("y", -0.1 * kNs), WaveformError);
    BOOST_TEST(near(wave.value_at("y", 2 * kNs * (1 + 1e-12)), kVdd));
}

BOOST_AUTO_TEST_SUITE_END()
