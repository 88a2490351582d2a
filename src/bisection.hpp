// ============================================================================
// bisection.hpp : boundary search with a fixed number of steps
// ============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace edtree {

class SearchError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Finds the least x that passes, for a test that passes above a boundary
// and fails below it. The ends of the bracket are simulated first; an end
// on the wrong side moves the bracket outwards by twice its width, at most
// widen_limit times. Bisection then halves the bracket until it is narrower
// than resolution, so the step count follows from the bracket alone.
class BoundarySearch {
public:
    BoundarySearch(double low, double high, double resolution, int widen_limit);

    // Points to simulate in the next round; empty once done.
    std::vector<double> probes() const;
    void                record(double x, bool pass);

    bool   done() const { return stage_ == Stage::Done; }
    double result() const;  // the passing end of the final bracket
    double low() const { return low_; }
    double high() const { return high_; }
    int    widened() const { return widened_; }
    int    steps() const { return steps_; }

    // Steps of bisection that take a bracket of this width below resolution.
    static int steps_for(double width, double resolution);

private:
    enum class Stage { Ends, Bisect, Done };

    void settle_ends();

    Stage  stage_;
    double low_, high_;
    double resolution_;
    int    widen_limit_;
    int    widened_ = 0;
    int    steps_   = 0;
    int    steps_left_ = 0;
    bool   low_known_  = false, high_known_ = false;
    bool   low_passes_ = false, high_passes_ = false;
};

}  // namespace edtree
