// ============================================================================
// judge.hpp : pass or fail of a trial, and the slowest of several
// ============================================================================
#pragma once

#include "waveform.hpp"

#include <limits>
#include <string>
#include <vector>

namespace edtree {

// One output leg of a trial: its saved vector and its logic value before
// and after the trial's edges.
struct LegExpectation {
    std::string vector;
    bool        before = false;
    bool        after  = false;
};

// Limits in shares of the supply, or of the far reference delay.
struct JudgeLimits {
    double rail_band = 0.10;
    double glitch    = 0.10;
    double push_out  = 0.10;
};

struct Judgement {
    bool        pass  = false;
    double      delay = std::numeric_limits<double>::quiet_NaN();  // slowest switching leg
    std::string reason;
};

// Every leg ends within rail_band of the rail of its value at to; a leg
// that keeps its value stays within glitch of its rail over [from, to];
// the delay of a leg that switches runs from launch to its last 50 %
// crossing, and the slowest is returned. Being at a limit passes.
Judgement judge(const Waveform& wave, const std::vector<LegExpectation>& legs, double vdd, double from,
                double to, double launch, const JudgeLimits& limits = {});

// A delay within push_out of the reference; at the limit passes, and a
// trial without a switching leg (NaN delay) has nothing to push out.
bool within_push_out(double delay, double reference, const JudgeLimits& limits = {});

// Index of the greatest value, the first one on ties; values must not be
// empty.
size_t slowest(const std::vector<double>& values);

}  // namespace edtree
