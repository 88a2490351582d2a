// ============================================================================
// bisection.cpp : boundary search with a fixed number of steps
// ============================================================================
#include "bisection.hpp"

#include <cmath>
#include <sstream>

namespace edtree {

namespace {

std::string ps(double seconds)
{
    std::ostringstream text;
    text << seconds * 1e12 << " ps";
    return text.str();
}

}  // namespace

BoundarySearch::BoundarySearch(double low, double high, double resolution, int widen_limit)
    : stage_(Stage::Ends), low_(low), high_(high), resolution_(resolution), widen_limit_(widen_limit)
{
    if (!(low < high) || !(resolution > 0) || widen_limit < 0 || !std::isfinite(low) || !std::isfinite(high))
        throw std::invalid_argument("a search needs low < high and a positive resolution");
}

int BoundarySearch::steps_for(double width, double resolution)
{
    int steps = 0;
    while (width >= resolution) {
        width /= 2;
        ++steps;
    }
    return steps;
}

std::vector<double> BoundarySearch::probes() const
{
    switch (stage_) {
    case Stage::Ends: {
        std::vector<double> points;
        if (!low_known_)
            points.push_back(low_);
        if (!high_known_)
            points.push_back(high_);
        return points;
    }
    case Stage::Bisect:
        return {0.5 * (low_ + high_)};
    default:
        return {};
    }
}

void BoundarySearch::record(double x, bool pass)
{
    if (stage_ == Stage::Ends) {
        if (!low_known_ && x == low_) {
            low_known_  = true;
            low_passes_ = pass;
        } else if (!high_known_ && x == high_) {
            high_known_  = true;
            high_passes_ = pass;
        } else {
            throw std::logic_error("result for a point that the search did not ask for");
        }
        if (low_known_ && high_known_)
            settle_ends();
        return;
    }
    if (stage_ != Stage::Bisect || x != 0.5 * (low_ + high_))
        throw std::logic_error("result for a point that the search did not ask for");
    (pass ? high_ : low_) = x;
    if (--steps_left_ == 0)
        stage_ = Stage::Done;
}

void BoundarySearch::settle_ends()
{
    double width = high_ - low_;
    if (low_passes_ && !high_passes_)
        throw SearchError("passes at " + ps(low_) + " and fails at " + ps(high_) + ", so the test is not "
                          "monotonic");
    if (low_passes_ || !high_passes_) {
        if (widened_ >= widen_limit_)
            throw SearchError(std::string("the bracket ") + ps(low_) + " to " + ps(high_) + " "
                              + (low_passes_ ? "passes at both ends" : "fails at both ends")
                              + " after " + std::to_string(widened_) + " widenings");
        ++widened_;
        if (low_passes_) {
            high_        = low_;
            high_passes_ = true;
            low_         = low_ - 2 * width;
            low_known_   = false;
        } else {
            low_         = high_;
            low_passes_  = false;
            high_        = high_ + 2 * width;
            high_known_  = false;
        }
        return;
    }
    steps_      = steps_for(width, resolution_);
    steps_left_ = steps_;
    stage_      = steps_ == 0 ? Stage::Done : Stage::Bisect;
}

double BoundarySearch::result() const
{
    if (stage_ != Stage::Done)
        throw std::logic_error("the search has not finished");
    return high_;
}

}  // namespace edtree
