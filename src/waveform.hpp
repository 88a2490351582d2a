// ============================================================================
// waveform.hpp : transient results and their measurements
// ============================================================================
#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace edtree {

// A missing, short or unreadable result, or a measurement it cannot give.
class WaveformError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum class Edge { Rise, Fall };

const char* edge_name(Edge edge);
Edge        opposite(Edge edge);

class Waveform {
public:
    Waveform() = default;
    Waveform(std::vector<double> time, std::map<std::string, std::vector<double>> columns);

    // Reads the table that ngspice's wrdata writes with wr_singlescale and
    // wr_vecnames set; the header must list exactly the given vectors.
    static Waveform read_wrdata(const std::string& path, const std::vector<std::string>& vectors);

    const std::vector<double>& time() const { return time_; }
    const std::vector<double>& column(const std::string& name) const;
    double start() const { return time_.front(); }
    double end() const { return time_.back(); }
    double value_at(const std::string& name, double t) const;

    // t itself when it lies in the result, give or take rounding of the
    // printed end times; throws otherwise.
    double clamp(double t) const;

private:
    std::vector<double>                        time_;
    std::map<std::string, std::vector<double>> columns_;
};

// ----------------------------------------------------------------------------
// Measurements
// ----------------------------------------------------------------------------

// Times at which a column passes level in the direction of edge, within
// [from, to], linearly interpolated between time points.
std::vector<double>   crossings(const Waveform& wave, const std::string& name, double level, Edge edge,
                                double from, double to);
std::optional<double> first_crossing(const Waveform& wave, const std::string& name, double level,
                                     Edge edge, double from, double to);
std::optional<double> last_crossing(const Waveform& wave, const std::string& name, double level,
                                    Edge edge, double from, double to);

// Last time that positive - negative passes zero in the direction of edge.
std::optional<double> last_pair_crossing(const Waveform& wave, const std::string& positive,
                                         const std::string& negative, Edge edge, double from, double to);

// Output edge of a swing from 0 to vdd: the last 50 % crossing, and the
// 20 % to 80 % time around it.
struct Transition {
    double t50  = 0;
    double slew = 0;
};
Transition transition(const Waveform& wave, const std::string& name, double vdd, Edge edge,
                      double from, double to);

// Largest distance of a column from level within [from, to].
double largest_deviation(const Waveform& wave, const std::string& name, double level, double from,
                         double to);

// Trapezoidal integral of a column over [from, to], which must lie inside
// the table.
double integral(const Waveform& wave, const std::string& name, double from, double to);

}  // namespace edtree
