// ============================================================================
// judge.cpp : pass or fail of a trial, and the slowest of several
// ============================================================================
#include "judge.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace edtree {

namespace {

std::string volts(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3f V", value);
    return text;
}

}  // namespace

Judgement judge(const Waveform& wave, const std::vector<LegExpectation>& legs, double vdd, double from,
                double to, double launch, const JudgeLimits& limits)
{
    Judgement result;

    // final levels
    for (const LegExpectation& leg : legs) {
        double rail  = leg.after ? vdd : 0.0;
        double value = wave.value_at(leg.vector, to);
        if (std::abs(value - rail) > limits.rail_band * vdd) {
            result.reason = leg.vector + " ends at " + volts(value) + ", not at " + volts(rail);
            return result;
        }
    }

    // standing glitches and switching delays
    for (const LegExpectation& leg : legs) {
        if (leg.before == leg.after) {
            double rail   = leg.before ? vdd : 0.0;
            double glitch = largest_deviation(wave, leg.vector, rail, from, to);
            if (glitch > limits.glitch * vdd) {
                result.reason = leg.vector + " moves " + volts(glitch) + " off its rail";
                return result;
            }
            continue;
        }
        Edge edge   = leg.after ? Edge::Rise : Edge::Fall;
        auto middle = last_crossing(wave, leg.vector, 0.5 * vdd, edge, from, to);
        if (!middle) {
            result.reason = leg.vector + " never switches";
            return result;
        }
        double delay = *middle - launch;
        if (std::isnan(result.delay) || delay > result.delay)
            result.delay = delay;
    }
    result.pass = true;
    return result;
}

bool within_push_out(double delay, double reference, const JudgeLimits& limits)
{
    if (std::isnan(delay))
        return true;
    return delay <= (1 + limits.push_out) * reference;
}

size_t slowest(const std::vector<double>& values)
{
    if (values.empty())
        throw std::invalid_argument("no value to pick the slowest from");
    size_t best = 0;
    for (size_t k = 1; k < values.size(); ++k)
        if (values[k] > values[best])
            best = k;
    return best;
}

}  // namespace edtree
