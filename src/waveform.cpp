// ============================================================================
// waveform.cpp : read wrdata tables and measure edges
// ============================================================================
#include "waveform.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace edtree {

const char* edge_name(Edge edge)
{
    return edge == Edge::Rise ? "rise" : "fall";
}

Edge opposite(Edge edge)
{
    return edge == Edge::Rise ? Edge::Fall : Edge::Rise;
}

// ----------------------------------------------------------------------------
// Table
// ----------------------------------------------------------------------------

Waveform::Waveform(std::vector<double> time, std::map<std::string, std::vector<double>> columns)
    : time_(std::move(time)), columns_(std::move(columns))
{
    if (time_.size() < 2)
        throw WaveformError("a waveform needs two time points");
    for (size_t i = 1; i < time_.size(); ++i)
        if (!(time_[i] >= time_[i - 1]))
            throw WaveformError("time runs backwards at point " + std::to_string(i));
    if (!(time_.back() > time_.front()))
        throw WaveformError("a waveform needs a time span");
    for (const auto& [name, values] : columns_)
        if (values.size() != time_.size())
            throw WaveformError("column " + name + " has " + std::to_string(values.size())
                                + " values for " + std::to_string(time_.size()) + " time points");
}

namespace {

std::string seconds(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g s", value);
    return text;
}

bool parse_number(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    char*       end   = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == 0 && errno == 0 && std::isfinite(value);
}

}  // namespace

Waveform Waveform::read_wrdata(const std::string& path, const std::vector<std::string>& vectors)
{
    std::ifstream input(path);
    if (!input)
        throw WaveformError(path + ": result file missing");

    std::string line;
    long        number = 0;
    auto fail = [&](const std::string& what) -> WaveformError {
        return WaveformError(path + ":" + std::to_string(number) + ": " + what);
    };

    // header
    if (!std::getline(input, line))
        throw WaveformError(path + ": result file empty");
    ++number;
    std::istringstream header(line);
    std::vector<std::string> names;
    for (std::string word; header >> word;)
        names.push_back(word);
    std::vector<std::string> wanted = {"time"};
    wanted.insert(wanted.end(), vectors.begin(), vectors.end());
    if (names != wanted)
        throw fail("header \"" + line + "\" does not list time and the saved vectors");

    // rows
    std::vector<double>              time;
    std::vector<std::vector<double>> values(vectors.size());
    while (std::getline(input, line)) {
        ++number;
        std::istringstream row(line);
        std::vector<std::string> tokens;
        for (std::string token; row >> token;)
            tokens.push_back(token);
        if (tokens.empty())
            continue;
        if (tokens.size() != wanted.size())
            throw fail("expected " + std::to_string(wanted.size()) + " numbers, found "
                       + std::to_string(tokens.size()));
        double value = 0;
        for (size_t i = 0; i < tokens.size(); ++i) {
            if (!parse_number(tokens[i], value))
                throw fail("\"" + tokens[i] + "\" is not a finite number");
            if (i == 0)
                time.push_back(value);
            else
                values[i - 1].push_back(value);
        }
    }

    std::map<std::string, std::vector<double>> columns;
    for (size_t i = 0; i < vectors.size(); ++i)
        columns[vectors[i]] = std::move(values[i]);
    try {
        return Waveform(std::move(time), std::move(columns));
    } catch (const WaveformError& error) {
        throw WaveformError(path + ": " + error.what());
    }
}

double Waveform::clamp(double t) const
{
    double slack = 1e-9 * (time_.back() - time_.front());
    if (t < time_.front() - slack || t > time_.back() + slack)
        throw WaveformError("time " + seconds(t) + " lies outside the result, " + seconds(time_.front()) + " to "
                            + seconds(time_.back()));
    return std::min(std::max(t, time_.front()), time_.back());
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    auto found = columns_.find(name);
    if (found == columns_.end())
        throw WaveformError("no vector " + name + " in the result");
    return found->second;
}

double Waveform::value_at(const std::string& name, double t) const
{
    const std::vector<double>& values = column(name);
    t = clamp(t);
    size_t upper = std::upper_bound(time_.begin(), time_.end(), t) - time_.begin();
    if (upper >= time_.size())
        return values.back();
    size_t lower = upper - 1;
    double span  = time_[upper] - time_[lower];
    if (span <= 0)
        return values[upper];
    return values[lower] + (values[upper] - values[lower]) * (t - time_[lower]) / span;
}

// ----------------------------------------------------------------------------
// Crossings
// ----------------------------------------------------------------------------

namespace {

std::vector<double> level_crossings(const std::vector<double>& time, const std::vector<double>& values,
                                    double level, Edge edge, double from, double to)
{
    std::vector<double> result;
    for (size_t i = 0; i + 1 < time.size(); ++i) {
        if (time[i + 1] < from || time[i] > to)
            continue;
        double v0 = values[i], v1 = values[i + 1];
        bool passes = edge == Edge::Rise ? (v0 < level && v1 >= level) : (v0 > level && v1 <= level);
        if (!passes)
            continue;
        double t = time[i] + (level - v0) / (v1 - v0) * (time[i + 1] - time[i]);
        if (t >= from && t <= to)
            result.push_back(t);
    }
    return result;
}

}  // namespace

std::vector<double> crossings(const Waveform& wave, const std::string& name, double level, Edge edge,
                              double from, double to)
{
    return level_crossings(wave.time(), wave.column(name), level, edge, from, to);
}

std::optional<double> first_crossing(const Waveform& wave, const std::string& name, double level,
                                     Edge edge, double from, double to)
{
    std::vector<double> found = crossings(wave, name, level, edge, from, to);
    if (found.empty())
        return std::nullopt;
    return found.front();
}

std::optional<double> last_crossing(const Waveform& wave, const std::string& name, double level,
                                    Edge edge, double from, double to)
{
    std::vector<double> found = crossings(wave, name, level, edge, from, to);
    if (found.empty())
        return std::nullopt;
    return found.back();
}

std::optional<double> last_pair_crossing(const Waveform& wave, const std::string& positive,
                                         const std::string& negative, Edge edge, double from, double to)
{
    const std::vector<double>& high = wave.column(positive);
    const std::vector<double>& low  = wave.column(negative);
    std::vector<double> difference(high.size());
    for (size_t i = 0; i < high.size(); ++i)
        difference[i] = high[i] - low[i];
    std::vector<double> found = level_crossings(wave.time(), difference, 0.0, edge, from, to);
    if (found.empty())
        return std::nullopt;
    return found.back();
}

Transition transition(const Waveform& wave, const std::string& name, double vdd, Edge edge,
                      double from, double to)
{
    auto middle = last_crossing(wave, name, 0.5 * vdd, edge, from, to);
    if (!middle)
        throw WaveformError(name + " never crosses 50 % of the supply with a " + edge_name(edge));
    double before_level = edge == Edge::Rise ? 0.2 * vdd : 0.8 * vdd;
    double after_level  = edge == Edge::Rise ? 0.8 * vdd : 0.2 * vdd;
    auto before = last_crossing(wave, name, before_level, edge, from, *middle);
    auto after  = first_crossing(wave, name, after_level, edge, *middle, to);
    if (!before || !after)
        throw WaveformError(name + " " + edge_name(edge) + " does not pass both 20 % and 80 % "
                            "of the supply around its 50 % point");
    return {*middle, *after - *before};
}

// ----------------------------------------------------------------------------
// Levels and charge
// ----------------------------------------------------------------------------

double largest_deviation(const Waveform& wave, const std::string& name, double level, double from,
                         double to)
{
    const std::vector<double>& time   = wave.time();
    const std::vector<double>& values = wave.column(name);
    double largest = std::max(std::abs(wave.value_at(name, from) - level),
                              std::abs(wave.value_at(name, to) - level));
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] >= from && time[i] <= to)
            largest = std::max(largest, std::abs(values[i] - level));
    return largest;
}

double integral(const Waveform& wave, const std::string& name, double from, double to)
{
    from = wave.clamp(from);
    to   = wave.clamp(to);
    if (from > to)
        throw WaveformError("window from " + seconds(from) + " to " + seconds(to) + " runs backwards");
    const std::vector<double>& time   = wave.time();
    const std::vector<double>& values = wave.column(name);

    double sum    = 0;
    double last_t = from;
    double last_v = wave.value_at(name, from);
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from)
            continue;
        if (time[i] >= to)
            break;
        sum += 0.5 * (values[i] + last_v) * (time[i] - last_t);
        last_t = time[i];
        last_v = values[i];
    }
    sum += 0.5 * (wave.value_at(name, to) + last_v) * (to - last_t);
    return sum;
}

}  // namespace edtree
