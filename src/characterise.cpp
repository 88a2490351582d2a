// ============================================================================
// characterise.cpp : tables, searches and figures of edtree char
// ============================================================================
#include "characterise.hpp"

#include "bisection.hpp"
#include "char_cell.hpp"
#include "error.hpp"
#include "files.hpp"
#include "judge.hpp"
#include "liberty_write.hpp"
#include "spice_run.hpp"
#include "text.hpp"

#include <sys/resource.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <memory>
#include <optional>
#include <sstream>

namespace edtree {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------------
// Corners
// ----------------------------------------------------------------------------

const std::vector<Corner>& known_corners()
{
    static const std::vector<Corner> corners = {
        {"tt", "mos_tt", 1.20, 25, "edtree_typ_1p20V_25C"},
        {"ss", "mos_ss", 1.08, 125, "edtree_slow_1p08V_125C"},
    };
    return corners;
}

const Corner& find_corner(const std::string& name)
{
    for (const Corner& corner : known_corners())
        if (corner.name == name)
            return corner;
    throw std::invalid_argument("unknown corner " + name + "; known corners are tt and ss");
}

namespace {

// ----------------------------------------------------------------------------
// Conditions
// ----------------------------------------------------------------------------

// Index values, trimmed from the kit's templates to the tree's slews and loads
const std::vector<double> kSlews           = {0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9};
const std::vector<double> kLoads           = {0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12};
const std::vector<double> kConstraintSlews = {0.0186e-9, 0.0966e-9, 0.3294e-9};

// Timeline of a trial
constexpr double kFirstEdge     = 0.2e-9;
constexpr double kPrepSpacing   = 1e-9;
constexpr double kPrepSlew      = 0.05e-9;
constexpr double kSettle        = 2e-9;
constexpr double kSaveLead      = 0.1e-9;
// Floating stack nodes that a clock or data edge kicks past a rail settle
// through junction and gate leakage over milliseconds, and the input
// pins' gate leakage moves with them by some 10 %. Leakage is therefore
// averaged only after a settle of milliseconds, in steps of up to
// kLeakageStep, which costs a few hundred time points.
constexpr double kLeakageSettle = 5e-3;
constexpr double kLeakageWindow = 1e-3;
constexpr double kLeakageStep   = 100e-6;

// Band around a rail within which an output has ended
constexpr double kRailBand = 0.10;

// Constraint searches
constexpr double kWideLow       = -0.5e-9;
constexpr double kWideHigh      = 1.0e-9;
constexpr double kFarConstraint = 1.5e-9;
constexpr double kWarmHalfWidth = 20e-12;
constexpr int    kWidenLimit    = 5;
constexpr double kResolution    = 1e-12;

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

const char* kSupplyCurrent = "i(vsupply)";

std::string fixed(double value, int digits)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::string voltage(const std::string& pin) { return "v(" + lower_text(pin) + ")"; }
std::string current(const std::string& pin) { return "i(vpin_" + lower_text(pin) + ")"; }

std::string state_text(const Assignment& state, const std::vector<std::string>& names)
{
    std::string text;
    for (const std::string& name : names)
        text += (text.empty() ? "" : " ") + name + "=" + (state.at(name) ? "1" : "0");
    return text;
}

// ----------------------------------------------------------------------------
// Deck parts
// ----------------------------------------------------------------------------

// Simulator options of each kind of deck. Delay and energy decks keep the
// truncation error small (trtol), because a default trtol moves delays by
// up to 2.5 ps. Constraint decks only judge pass or fail against their own
// far reference, so they take the default trtol at half the cost. Leakage
// decks measure a few hundred pA and need the default 1 pA current
// tolerance.
const char* kTimingOptions     = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09";
const char* kConstraintOptions = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1.2e-09";
const char* kLeakageOptions    = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12";

std::string circuit_text(const CharCell& cell, const Corner& corner, const std::string& pdk_root,
                         const std::string& deck, const char* options)
{
    fs::path models = fs::path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib";
    std::ostringstream text;
    text << "* edtree char " << cell.name() << " at " << corner.name << ", deck " << deck << "\n"
         << ".lib " << models.string() << " " << corner.section << "\n"
         << ".include " << fs::absolute(cell.netlist()).string() << "\n"
         << ".temp " << number_text(corner.temp) << "\n"
         << ".option " << options << "\n"
         << "\n"
         << "vsupply vdd 0 " << number_text(corner.vdd) << "\n"
         << "vground vss 0 0\n";
    for (const Group& input : cell.inputs())
        for (const std::string& leg : input.legs())
            text << "vpin_" << lower_text(leg) << " " << lower_text(leg) << " 0 pwl(0 0 1 0)\n";
    text << "xdut";
    for (const std::string& port : cell.ports())
        text << " " << lower_text(port);
    text << " " << cell.name() << "\n";
    for (const Group& output : cell.outputs())
        for (const std::string& leg : output.legs())
            text << "cload_" << lower_text(leg) << " " << lower_text(leg) << " 0 1e-15\n";
    text << "\n";
    return text.str();
}

std::vector<std::string> deck_vectors(const CharCell& cell)
{
    std::vector<std::string> vectors;
    for (const Group& input : cell.inputs())
        for (const std::string& leg : input.legs())
            vectors.push_back(voltage(leg));
    for (const Group& output : cell.outputs())
        for (const std::string& leg : output.legs())
            vectors.push_back(voltage(leg));
    vectors.push_back(kSupplyCurrent);
    for (const Group& input : cell.inputs())
        for (const std::string& leg : input.legs())
            vectors.push_back(current(leg));
    return vectors;
}

std::string alter_commands(const CharCell& cell, const Stimulus& stimulus, double vdd, double load)
{
    std::string text;
    for (const Group& input : cell.inputs()) {
        text += "alter @vpin_" + lower_text(input.name) + "[pwl] = " + pwl_points(stimulus, input, false, vdd) + "\n";
        if (!input.negative.empty())
            text += "alter @vpin_" + lower_text(input.negative) + "[pwl] = " + pwl_points(stimulus, input, true, vdd)
                    + "\n";
    }
    for (const Group& output : cell.outputs())
        for (const std::string& leg : output.legs())
            text += "alter cload_" + lower_text(leg) + " = " + number_text(load) + "\n";
    return text;
}

// Logic level of one leg of a group in a state.
bool leg_value(const CharCell& cell, const Group& output, const std::string& leg, const Assignment& state)
{
    bool value = cell.output(output, state);
    return leg == output.name ? value : !value;
}

// Every output ends within the band of the rail of its logic value.
std::string wrong_rail(const CharCell& cell, const Corner& corner, const Waveform& wave, const Assignment& state,
                       double at)
{
    for (const Group& output : cell.outputs())
        for (const std::string& leg : output.legs()) {
            double rail  = leg_value(cell, output, leg, state) ? corner.vdd : 0.0;
            double value = wave.value_at(voltage(leg), at);
            if (std::abs(value - rail) > kRailBand * corner.vdd)
                return leg + " ends at " + fixed(value, 3) + " V, not at " + fixed(rail, 2) + " V";
        }
    return "";
}

// ----------------------------------------------------------------------------
// Event trials
// ----------------------------------------------------------------------------

struct EventTrial {
    size_t event = 0, slew = 0, load = 0;
    double start = 0, ramp = 0, tstop = 0;
};

struct EventFigures {
    std::map<std::string, double> delay, transition;  // by output leg that switches
    std::map<std::string, Edge>   edge;
    std::map<std::string, double> pair_delay;    // by output group, from the input pair's crossing
    std::map<std::string, double> input_charge;  // by leg of the switching input
    double supply_charge = 0;
    double window        = 0;
    int    switching     = 0;
};

Trial event_trial(const CharCell& cell, const Corner& corner, const Event& event, size_t event_index,
                  size_t slew, size_t load, EventTrial& info)
{
    Stimulus stimulus = prepare(cell, event.before, kFirstEdge, kPrepSpacing, kPrepSlew);
    Step     edge{stimulus.ready, event.input, !event.before.at(event.input), kSlews[slew]};
    stimulus.steps.push_back(edge);

    info = {event_index, slew, load, edge.start, edge.ramp(), edge.end() + kSettle};
    Trial trial;
    trial.label = event.input + " " + edge_name(event.edge) + " from " + state_text(event.before, cell.state_names())
                  + ", slew " + number_text(kSlews[slew] * 1e9) + " ns, load " + number_text(kLoads[load] * 1e12) + " pF";
    trial.commands = alter_commands(cell, stimulus, corner.vdd, kLoads[load]);
    trial.tstart   = std::max(0.0, info.start - kSaveLead);
    trial.tstop    = info.tstop;
    return trial;
}

EventFigures measure_event(const CharCell& cell, const Corner& corner, const Event& event, const EventTrial& info,
                           const Waveform& wave)
{
    const Group& input = cell.input(event.input);
    double       vdd   = corner.vdd;
    auto input_middle = first_crossing(wave, voltage(input.name), 0.5 * vdd, event.edge, info.start,
                                       info.start + info.ramp);
    if (!input_middle)
        throw WaveformError(input.name + " never crosses 50 % of the supply");

    EventFigures figures;
    std::string wrong = wrong_rail(cell, corner, wave, event.after, info.tstop);
    if (!wrong.empty())
        throw WaveformError(wrong);
    for (const Group& output : cell.outputs()) {
        for (const std::string& leg : output.legs()) {
            bool before = leg_value(cell, output, leg, event.before);
            bool after  = leg_value(cell, output, leg, event.after);
            if (before == after)
                continue;
            Edge edge = after ? Edge::Rise : Edge::Fall;
            Transition found = transition(wave, voltage(leg), vdd, edge, info.start, info.tstop);
            figures.edge[leg]       = edge;
            figures.delay[leg]      = found.t50 - *input_middle;
            figures.transition[leg] = found.slew;
            ++figures.switching;
        }
        if (output.negative.empty() || input.negative.empty()
            || cell.output(output, event.before) == cell.output(output, event.after))
            continue;
        Edge output_edge = cell.output(output, event.after) ? Edge::Rise : Edge::Fall;
        auto input_cross = last_pair_crossing(wave, voltage(input.name), voltage(input.negative), event.edge,
                                              info.start, info.start + info.ramp);
        auto output_cross = last_pair_crossing(wave, voltage(output.name), voltage(output.negative), output_edge,
                                               info.start, info.tstop);
        if (!input_cross || !output_cross)
            throw WaveformError("the pair " + (input_cross ? output.name + "/" + output.negative
                                                           : input.name + "/" + input.negative)
                                + " never crosses");
        figures.pair_delay[output.name] = *output_cross - *input_cross;
    }

    figures.window        = info.tstop - info.start;
    figures.supply_charge = -integral(wave, kSupplyCurrent, info.start, info.tstop);
    for (const std::string& leg : input.legs())
        figures.input_charge[leg] = -integral(wave, current(leg), info.start, info.tstop);
    return figures;
}

// ----------------------------------------------------------------------------
// Leakage trials
// ----------------------------------------------------------------------------

struct LeakageTrial {
    size_t state = 0;
    double from = 0, to = 0;
};

Trial leakage_trial(const CharCell& cell, const Corner& corner, const Assignment& state, size_t index,
                    LeakageTrial& info)
{
    Stimulus stimulus = prepare(cell, state, kFirstEdge, kPrepSpacing, kPrepSlew);
    double   settled  = stimulus.ready + kLeakageSettle;
    info = {index, settled, settled + kLeakageWindow};

    Trial trial;
    trial.label    = "leakage at " + state_text(state, cell.state_names());
    trial.commands = alter_commands(cell, stimulus, corner.vdd, kLoads.front());
    trial.tstart   = settled - 2 * kLeakageStep;
    trial.tstop    = info.to;
    return trial;
}

double measure_leakage(const CharCell& cell, const Corner& corner, const Assignment& state, const LeakageTrial& info,
                       const Waveform& wave)
{
    std::string wrong = wrong_rail(cell, corner, wave, state, info.to);
    if (!wrong.empty())
        throw WaveformError(wrong);

    // Every source's power, so the gate leakage that the input drivers
    // supply is counted too.
    double span  = info.to - info.from;
    double power = -corner.vdd * integral(wave, kSupplyCurrent, info.from, info.to) / span;
    for (const Group& input : cell.inputs())
        for (const std::string& leg : input.legs()) {
            double level = wave.value_at(voltage(leg), info.to);
            power -= level * integral(wave, current(leg), info.from, info.to) / span;
        }
    if (!(power > 0))
        throw WaveformError("supply power " + number_text(power) + " W is not positive");
    return power;
}

// ----------------------------------------------------------------------------
// Constraint trials
// ----------------------------------------------------------------------------

enum class Check { Setup, Hold };

struct ConstraintTrial {
    size_t     i = 0, j = 0;
    double     value     = 0;
    bool       reference = false;
    double     ready = 0, tstop = 0;
    double     launch = kNaN;  // 50 % time of the edge after which the outputs switch
    Assignment before, after;
};


// A latch closes on the falling clock and a flip-flop captures on the
// rising one. Setup data moves before that edge and hold data after it.
// Every trial starts with the stored value equal to the old data, so a
// setup trial switches the outputs and a hold trial must leave them still.
Trial constraint_trial(const CharCell& cell, const Corner& corner, Check check, Edge data_edge, size_t i, size_t j,
                       double value, bool reference, ConstraintTrial& info)
{
    bool latch    = cell.storage() == Storage::Latch;
    bool fresh    = data_edge == Edge::Rise;
    bool old      = !fresh;
    bool captured = check == Check::Setup ? fresh : old;

    Assignment before;
    before[cell.data()]   = old;
    before[cell.clock()]  = latch;
    before[kStoredState]  = old;
    Assignment after      = before;
    after[cell.data()]    = fresh;
    after[cell.clock()]   = !latch;
    after[kStoredState]   = captured;

    Stimulus stimulus = prepare(cell, before, kFirstEdge, kPrepSpacing, kPrepSlew);
    Step clock{0, cell.clock(), !latch, kConstraintSlews[j]};
    Step data{0, cell.data(), fresh, kConstraintSlews[i]};
    double clock_start = -clock.ramp() / 2;
    double data_start  = (check == Check::Setup ? -value : value) - data.ramp() / 2;
    double base        = stimulus.ready - std::min(clock_start, data_start);
    clock.start = base + clock_start;
    data.start  = base + data_start;
    stimulus.steps.push_back(clock);
    stimulus.steps.push_back(data);

    info           = {};
    info.i         = i;
    info.j         = j;
    info.value     = value;
    info.reference = reference;
    info.ready     = stimulus.ready;
    info.tstop     = std::max(clock.end(), data.end()) + kSettle;
    info.before    = before;
    info.after     = after;
    if (check == Check::Setup)
        info.launch = latch ? data.middle() : clock.middle();

    Trial trial;
    trial.label = std::string(check == Check::Setup ? "setup" : "hold") + " " + edge_name(data_edge) + " at "
                  + number_text(value * 1e12) + " ps" + (reference ? " (far reference)" : "") + ", " + cell.data()
                  + " slew " + number_text(kConstraintSlews[i] * 1e9) + " ns, " + cell.clock() + " slew "
                  + number_text(kConstraintSlews[j] * 1e9) + " ns";
    trial.commands = alter_commands(cell, stimulus, corner.vdd, kLoads.front());
    trial.tstart   = std::max(0.0, stimulus.ready - kSaveLead);
    trial.tstop    = info.tstop;
    return trial;
}

std::vector<LegExpectation> expectations(const CharCell& cell, const Assignment& before, const Assignment& after)
{
    std::vector<LegExpectation> legs;
    for (const Group& output : cell.outputs())
        for (const std::string& leg : output.legs())
            legs.push_back({voltage(leg), leg_value(cell, output, leg, before), leg_value(cell, output, leg, after)});
    return legs;
}

// ----------------------------------------------------------------------------
// Constraint searches
// ----------------------------------------------------------------------------

struct ConstraintPoint {
    std::optional<BoundarySearch> search;
    double reference = kNaN;
    double value     = 0;
    bool   done      = false;
};

struct ConstraintSearch {
    Check check     = Check::Setup;
    Edge  data_edge = Edge::Rise;
    int   round     = 0;
    bool  referenced = false;
    std::vector<std::vector<ConstraintPoint>> points;

    std::string name() const
    {
        return std::string(check == Check::Setup ? "setup_" : "hold_") + edge_name(data_edge);
    }
    bool done() const
    {
        for (const auto& row : points)
            for (const ConstraintPoint& point : row)
                if (!point.done)
                    return false;
        return true;
    }
};

int sign(long value) { return (value > 0) - (value < 0); }

// ----------------------------------------------------------------------------
// One cell at one corner
// ----------------------------------------------------------------------------

struct PendingDeck {
    Deck                                                   deck;
    std::function<void(const Deck&, const DeckResult&)> handle;
};

class Job {
public:
    Job(const CharCell& cell, const Corner& corner, std::string pdk_root)
        : cell_(cell), corner_(corner), pdk_root_(std::move(pdk_root)), events_(cell.events()),
          states_(cell.legal_states())
    {
        if (cell.storage() != Storage::None)
            for (Check check : {Check::Setup, Check::Hold})
                for (Edge edge : {Edge::Rise, Edge::Fall}) {
                    ConstraintSearch search;
                    search.check     = check;
                    search.data_edge = edge;
                    search.points.assign(kConstraintSlews.size(),
                                         std::vector<ConstraintPoint>(kConstraintSlews.size()));
                    searches_.push_back(search);
                }
    }

    const CharCell& cell() const { return cell_; }
    const Corner&   corner() const { return corner_; }

    std::vector<PendingDeck> first_decks();
    std::vector<PendingDeck> constraint_decks();
    CellResult               result() const;
    std::vector<std::string> summary() const;

private:
    Deck new_deck(const std::string& name, const char* options = kTimingOptions, double max_step = 100e-12) const
    {
        Deck deck;
        deck.cell    = cell_.name();
        deck.corner  = corner_.name;
        deck.name    = name;
        deck.circuit = circuit_text(cell_, corner_, pdk_root_, name, options);
        deck.vectors = deck_vectors(cell_);
        deck.max_step = max_step;
        return deck;
    }

    PendingDeck event_deck(const std::string& name, const std::vector<size_t>& events, bool grid);
    PendingDeck leakage_deck();
    std::optional<PendingDeck> search_deck(ConstraintSearch& search);

    const EventFigures& figures(size_t event, size_t slew, size_t load) const;
    double              energy(const EventFigures& figures, double load) const;
    std::vector<size_t> active_events(const std::string& input, const Group* output) const;
    std::vector<size_t> passive_events(const std::string& input) const;
    std::vector<std::vector<size_t>> arc_classes(const std::string& input, const Group& output) const;
    std::string sense(const std::vector<size_t>& events, const Group& output) const;
    TimingArc   arc(const std::vector<size_t>& events, const std::string& leg) const;
    void        add_input_pins(CellResult& result) const;
    void        add_output_pins(CellResult& result) const;

    const CharCell&         cell_;
    const Corner&           corner_;
    std::string             pdk_root_;
    std::vector<Event>      events_;
    std::vector<Assignment> states_;
    std::map<std::tuple<size_t, size_t, size_t>, EventFigures> figures_;
    std::vector<double>           leakage_;
    std::vector<ConstraintSearch> searches_;
};

PendingDeck Job::event_deck(const std::string& name, const std::vector<size_t>& events, bool grid)
{
    PendingDeck pending{new_deck(name), nullptr};
    auto infos = std::make_shared<std::vector<EventTrial>>();
    for (size_t event : events)
        for (size_t slew = 0; slew < kSlews.size(); ++slew)
            for (size_t load = 0; load < (grid ? kLoads.size() : 1); ++load) {
                EventTrial info;
                pending.deck.trials.push_back(event_trial(cell_, corner_, events_[event], event, slew, load, info));
                infos->push_back(info);
            }
    pending.handle = [this, infos](const Deck& deck, const DeckResult& result) {
        for (size_t k = 0; k < infos->size(); ++k) {
            const EventTrial& info = (*infos)[k];
            try {
                figures_[{info.event, info.slew, info.load}] =
                    measure_event(cell_, corner_, events_[info.event], info, result.waves[k]);
            } catch (const WaveformError& error) {
                throw RunError(deck.where(k) + ": " + error.what());
            }
        }
    };
    return pending;
}

PendingDeck Job::leakage_deck()
{
    PendingDeck pending{new_deck("leakage", kLeakageOptions, kLeakageStep), nullptr};
    auto infos = std::make_shared<std::vector<LeakageTrial>>();
    for (size_t index = 0; index < states_.size(); ++index) {
        LeakageTrial info;
        pending.deck.trials.push_back(leakage_trial(cell_, corner_, states_[index], index, info));
        infos->push_back(info);
    }
    pending.handle = [this, infos](const Deck& deck, const DeckResult& result) {
        leakage_.assign(states_.size(), 0);
        for (size_t k = 0; k < infos->size(); ++k) {
            const LeakageTrial& info = (*infos)[k];
            try {
                leakage_[info.state] = measure_leakage(cell_, corner_, states_[info.state], info, result.waves[k]);
            } catch (const WaveformError& error) {
                throw RunError(deck.where(k) + ": " + error.what());
            }
        }
    };
    return pending;
}

std::vector<PendingDeck> Job::first_decks()
{
    std::vector<PendingDeck> decks;
    for (const Group& input : cell_.inputs()) {
        std::vector<size_t> active = active_events(input.name, nullptr);
        if (!active.empty())
            decks.push_back(event_deck("delay_" + input.name, active, true));
    }
    std::vector<size_t> passive;
    for (const Group& input : cell_.inputs())
        for (size_t event : passive_events(input.name))
            passive.push_back(event);
    if (!passive.empty())
        decks.push_back(event_deck("passive", passive, false));
    decks.push_back(leakage_deck());
    return decks;
}

std::optional<PendingDeck> Job::search_deck(ConstraintSearch& search)
{
    if (search.done())
        return std::nullopt;

    // The centre point searches the wide bracket; every other point starts
    // from its finished neighbour towards the centre.
    long centre = static_cast<long>(kConstraintSlews.size() / 2);
    for (long i = 0; i < static_cast<long>(search.points.size()); ++i)
        for (long j = 0; j < static_cast<long>(search.points[i].size()); ++j) {
            ConstraintPoint& point = search.points[i][j];
            if (point.search || point.done)
                continue;
            if (i == centre && j == centre) {
                point.search.emplace(kWideLow, kWideHigh, kResolution, 0);
                continue;
            }
            const ConstraintPoint& neighbour = search.points[i - sign(i - centre)][j - sign(j - centre)];
            if (neighbour.done)
                point.search.emplace(neighbour.value - kWarmHalfWidth, neighbour.value + kWarmHalfWidth,
                                     kResolution, kWidenLimit);
        }

    std::string name = search.name() + ".r" + std::to_string(search.round++);
    PendingDeck pending{new_deck(name, kConstraintOptions), nullptr};
    auto infos = std::make_shared<std::vector<ConstraintTrial>>();
    auto add = [&](size_t i, size_t j, double value, bool reference) {
        ConstraintTrial info;
        pending.deck.trials.push_back(
            constraint_trial(cell_, corner_, search.check, search.data_edge, i, j, value, reference, info));
        infos->push_back(info);
    };
    for (size_t i = 0; i < search.points.size(); ++i)
        for (size_t j = 0; j < search.points[i].size(); ++j) {
            if (!search.referenced)
                add(i, j, kFarConstraint, true);
            const ConstraintPoint& point = search.points[i][j];
            if (point.search && !point.done)
                for (double x : point.search->probes())
                    add(i, j, x, false);
        }
    search.referenced = true;
    if (pending.deck.trials.empty())
        throw std::logic_error("constraint search without a trial");

    ConstraintSearch* target = &search;
    pending.handle = [this, infos, target](const Deck& deck, const DeckResult& result) {
        for (size_t k = 0; k < infos->size(); ++k) {
            const ConstraintTrial& info  = (*infos)[k];
            ConstraintPoint&       point = target->points[info.i][info.j];
            try {
                Judgement outcome = judge(result.waves[k], expectations(cell_, info.before, info.after),
                                          corner_.vdd, info.ready, info.tstop, info.launch);
                if (info.reference) {
                    if (!outcome.pass)
                        throw WaveformError("the cell fails at the far constraint: " + outcome.reason);
                    point.reference = outcome.delay;
                    continue;
                }
                bool pass = outcome.pass && within_push_out(outcome.delay, point.reference);
                point.search->record(info.value, pass);
                if (point.search->done()) {
                    point.value = point.search->result();
                    point.done  = true;
                }
            } catch (const WaveformError& error) {
                throw RunError(deck.where(k) + ": " + error.what());
            } catch (const SearchError& error) {
                throw RunError(deck.where(k) + ": search does not converge: " + error.what());
            }
        }
    };
    return pending;
}

std::vector<PendingDeck> Job::constraint_decks()
{
    std::vector<PendingDeck> decks;
    for (ConstraintSearch& search : searches_)
        if (auto deck = search_deck(search))
            decks.push_back(std::move(*deck));
    return decks;
}

// ----------------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------------

const EventFigures& Job::figures(size_t event, size_t slew, size_t load) const
{
    auto found = figures_.find({event, slew, load});
    if (found == figures_.end())
        throw std::logic_error("figures of a trial that did not run");
    return found->second;
}

// Energy drawn from the supply, less leakage over the window and the
// energy stored in each load that switches.
double Job::energy(const EventFigures& figures, double load) const
{
    double leakage = 0;
    for (double power : leakage_)
        leakage += power / static_cast<double>(leakage_.size());
    return corner_.vdd * figures.supply_charge - leakage * figures.window
           - figures.switching * load * corner_.vdd * corner_.vdd / 2;
}

std::vector<size_t> Job::active_events(const std::string& input, const Group* output) const
{
    std::vector<size_t> result;
    for (size_t k = 0; k < events_.size(); ++k) {
        const Event& event = events_[k];
        if (event.input != input || !event.active)
            continue;
        if (output && cell_.output(*output, event.before) == cell_.output(*output, event.after))
            continue;
        result.push_back(k);
    }
    return result;
}

std::vector<size_t> Job::passive_events(const std::string& input) const
{
    std::vector<size_t> result;
    for (size_t k = 0; k < events_.size(); ++k)
        if (events_[k].input == input && !events_[k].active)
            result.push_back(k);
    return result;
}

// Events of one arc, split by side state where the arc is not unate, as
// the kit splits its selector's select arcs with when.
std::vector<std::vector<size_t>> Job::arc_classes(const std::string& input, const Group& output) const
{
    std::vector<size_t> events = active_events(input, &output);
    if (events.empty())
        return {};
    bool edge_arc = cell_.storage() != Storage::None && input == cell_.clock();
    if (edge_arc || sense(events, output) != "non_unate")
        return {events};
    std::map<std::string, std::vector<size_t>> classes;
    std::vector<std::string> sides;
    for (const std::string& name : cell_.state_names())
        if (name != input)
            sides.push_back(name);
    for (size_t event : events)
        classes[when_text(events_[event].before, sides)].push_back(event);
    std::vector<std::vector<size_t>> result;
    for (const auto& [when, members] : classes)
        result.push_back(members);
    return result;
}

std::string Job::sense(const std::vector<size_t>& events, const Group& output) const
{
    bool positive = false, negative = false;
    for (size_t event : events) {
        bool input_rises  = events_[event].edge == Edge::Rise;
        bool output_rises = cell_.output(output, events_[event].after);
        (input_rises == output_rises ? positive : negative) = true;
    }
    return positive && negative ? "non_unate" : positive ? "positive_unate" : "negative_unate";
}

// Delay and slew tables of one output leg over the given events: the delay
// of the slowest event, and the slew of that same event.
TimingArc Job::arc(const std::vector<size_t>& events, const std::string& leg) const
{
    TimingArc result;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        Table delay{kSlews, kLoads, {}}, slew{kSlews, kLoads, {}};
        for (size_t i = 0; i < kSlews.size(); ++i) {
            delay.values.emplace_back();
            slew.values.emplace_back();
            for (size_t j = 0; j < kLoads.size(); ++j) {
                std::vector<const EventFigures*> found;
                std::vector<double>              delays;
                for (size_t event : events) {
                    const EventFigures& figure = figures(event, i, j);
                    auto at = figure.edge.find(leg);
                    if (at == figure.edge.end() || at->second != edge)
                        continue;
                    found.push_back(&figure);
                    delays.push_back(figure.delay.at(leg));
                }
                if (found.empty())
                    throw RunError(cell_.name() + " at " + corner_.name + ": no " + edge_name(edge) + " of " + leg
                                   + " from " + events_[events.front()].input + " in any side state");
                const EventFigures& worst = *found[slowest(delays)];
                delay.values.back().push_back(worst.delay.at(leg));
                slew.values.back().push_back(worst.transition.at(leg));
            }
        }
        if (edge == Edge::Rise) {
            result.cell_rise       = delay;
            result.rise_transition = slew;
        } else {
            result.cell_fall       = delay;
            result.fall_transition = slew;
        }
    }
    return result;
}

void Job::add_input_pins(CellResult& result) const
{
    for (const Group& input : cell_.inputs()) {
        std::vector<size_t> active  = active_events(input.name, nullptr);
        std::vector<size_t> passive = passive_events(input.name);
        double legs = static_cast<double>(input.legs().size());

        for (const std::string& leg : input.legs()) {
            PinResult pin;
            pin.name           = leg;
            pin.input          = true;
            pin.clock          = cell_.storage() != Storage::None && input.name == cell_.clock();
            pin.max_transition = kSlews.back();
            bool negative      = leg != input.name;

            // Capacitance: charge over swing at the quickest slew and the
            // lightest load, over every side state.
            std::vector<double> rise, fall;
            auto take = [&](size_t event, const EventFigures& found) {
                bool rises = (events_[event].edge == Edge::Rise) != negative;
                double charge = found.input_charge.at(leg) / corner_.vdd;
                (rises ? rise : fall).push_back(rises ? charge : -charge);
            };
            for (size_t event : active)
                take(event, figures(event, 0, 0));
            for (size_t event : passive)
                take(event, figures(event, 0, 0));
            if (rise.empty() || fall.empty())
                throw RunError(cell_.name() + " at " + corner_.name + ": " + leg + " never both rises and falls");
            auto mean = [](const std::vector<double>& values) {
                double sum = 0;
                for (double value : values)
                    sum += value;
                return sum / static_cast<double>(values.size());
            };
            pin.rise_capacitance = mean(rise);
            pin.fall_capacitance = mean(fall);
            pin.capacitance      = (pin.rise_capacitance + pin.fall_capacitance) / 2;

            // Passive energy, shared by the legs of a pair
            std::vector<double> rise_energy(kSlews.size()), fall_energy(kSlews.size());
            bool rises_seen = false, falls_seen = false;
            for (size_t slew = 0; slew < kSlews.size(); ++slew) {
                std::vector<double> up, down;
                for (size_t event : passive) {
                    bool rises = (events_[event].edge == Edge::Rise) != negative;
                    (rises ? up : down).push_back(energy(figures(event, slew, 0), kLoads.front()) / legs);
                }
                rises_seen = !up.empty();
                falls_seen = !down.empty();
                rise_energy[slew] = rises_seen ? mean(up) : 0;
                fall_energy[slew] = falls_seen ? mean(down) : 0;
            }
            if (rises_seen && falls_seen)
                pin.power.push_back({"", {kSlews, {}, {rise_energy}}, {kSlews, {}, {fall_energy}}});

            // Setup and hold on the data pin, from both legs of the clock pair
            if (cell_.storage() != Storage::None && leg == cell_.data()) {
                const Group& clock = cell_.input(cell_.clock());
                bool latch = cell_.storage() == Storage::Latch;
                for (const std::string& related : clock.legs()) {
                    // A latch closes on the falling CK, a flip-flop captures on the rising CK.
                    bool falling = latch != (related != clock.name);
                    for (Check check : {Check::Setup, Check::Hold}) {
                        ConstraintArc constraint;
                        constraint.related = related;
                        constraint.type    = std::string(check == Check::Setup ? "setup_" : "hold_")
                                          + (falling ? "falling" : "rising");
                        for (const ConstraintSearch& search : searches_) {
                            if (search.check != check)
                                continue;
                            Table table{kConstraintSlews, kConstraintSlews, {}};
                            for (const auto& row : search.points) {
                                table.values.emplace_back();
                                for (const ConstraintPoint& point : row)
                                    table.values.back().push_back(point.value);
                            }
                            (search.data_edge == Edge::Rise ? constraint.rise : constraint.fall) = table;
                        }
                        pin.constraints.push_back(constraint);
                    }
                }
            }
            result.pins.push_back(pin);
        }
    }
}

void Job::add_output_pins(CellResult& result) const
{
    for (const Group& output : cell_.outputs()) {
        for (const std::string& leg : output.legs()) {
            bool negative = leg != output.name;
            PinResult pin;
            pin.name            = leg;
            pin.input           = false;
            pin.max_capacitance = kLoads.back();
            if (cell_.storage() == Storage::None) {
                pin.function = cell_.sizing().function.output(leg).expression.text();
            } else {
                Assignment stored{{kStoredState, true}};
                for (const Group& input : cell_.inputs())
                    stored[input.name] = false;
                pin.function = leg_value(cell_, output, leg, stored) ? "IQ" : "IQN";
            }

            for (const Group& input : cell_.inputs()) {
                std::vector<std::vector<size_t>> classes = arc_classes(input.name, output);
                if (classes.empty())
                    continue;
                bool edge_arc = cell_.storage() != Storage::None && input.name == cell_.clock();
                std::vector<std::string> sides;
                for (const std::string& name : cell_.state_names())
                    if (name != input.name)
                        sides.push_back(name);

                for (const std::vector<size_t>& members : classes) {
                    TimingArc timing = arc(members, leg);
                    timing.related = input.name;
                    std::string positive_sense = sense(members, output);
                    if (edge_arc) {
                        Edge edge = events_[members.front()].edge;
                        for (size_t event : members)
                            if (events_[event].edge != edge)
                                throw RunError(cell_.name() + ": clock " + input.name
                                               + " switches the outputs on both edges");
                        timing.type  = edge == Edge::Rise ? "rising_edge" : "falling_edge";
                        timing.sense = "non_unate";
                    } else {
                        timing.type  = "combinational";
                        timing.sense = !negative || positive_sense == "non_unate"
                                           ? positive_sense
                                           : positive_sense == "positive_unate" ? "negative_unate" : "positive_unate";
                        if (classes.size() > 1)
                            timing.when = when_text(events_[members.front()].before, sides);
                    }
                    pin.timing.push_back(timing);

                    // The negative clock leg switches with CK, on the opposite edge.
                    if (edge_arc && !input.negative.empty()) {
                        TimingArc twin = timing;
                        twin.related = input.negative;
                        twin.type    = timing.type == "rising_edge" ? "falling_edge" : "rising_edge";
                        pin.timing.push_back(twin);
                    }
                }

                // Internal energy of the arc's events, half on each leg of a pair
                std::vector<size_t> members = active_events(input.name, &output);
                PowerGroup power;
                power.related = input.name;
                for (Edge edge : {Edge::Rise, Edge::Fall}) {
                    Table table{kSlews, kLoads, {}};
                    for (size_t i = 0; i < kSlews.size(); ++i) {
                        table.values.emplace_back();
                        for (size_t j = 0; j < kLoads.size(); ++j) {
                            double sum = 0;
                            int    count = 0;
                            for (size_t event : members) {
                                const EventFigures& found = figures(event, i, j);
                                if (found.edge.at(leg) != edge)
                                    continue;
                                sum += energy(found, kLoads[j]) / found.switching;
                                ++count;
                            }
                            if (count == 0)
                                throw RunError(cell_.name() + " at " + corner_.name + ": no " + edge_name(edge)
                                               + " of " + leg + " from " + input.name);
                            table.values.back().push_back(sum / count);
                        }
                    }
                    (edge == Edge::Rise ? power.rise : power.fall) = table;
                }
                pin.power.push_back(power);
            }
            result.pins.push_back(pin);
        }
    }
}

CellResult Job::result() const
{
    CellResult result;
    result.name    = cell_.name();
    result.area    = cell_.area();
    result.storage = cell_.storage();
    result.clock   = cell_.clock();
    result.data    = cell_.data();
    double sum = 0;
    for (size_t k = 0; k < states_.size(); ++k) {
        result.leakage.push_back({when_text(states_[k], cell_.state_names()), leakage_[k]});
        sum += leakage_[k];
    }
    result.leakage_mean = sum / static_cast<double>(states_.size());
    add_input_pins(result);
    add_output_pins(result);
    return result;
}

// Pair-crossing delays beside each leg's own 50 % delays, slowest side
// state of every arc.
std::vector<std::string> Job::summary() const
{
    std::vector<std::string> lines;
    for (const Group& input : cell_.inputs()) {
        if (input.negative.empty())
            continue;
        for (const Group& output : cell_.outputs()) {
            if (output.negative.empty())
                continue;
            std::vector<std::string> sides;
            for (const std::string& name : cell_.state_names())
                if (name != input.name)
                    sides.push_back(name);
            std::vector<std::vector<size_t>> classes = arc_classes(input.name, output);
            for (const std::vector<size_t>& members : classes) {
                std::string when = classes.size() > 1 ? when_text(events_[members.front()].before, sides) : "-";
                TimingArc positive = arc(members, output.name);
                TimingArc negative = arc(members, output.negative);
                for (Edge edge : {Edge::Rise, Edge::Fall})
                    for (size_t i = 0; i < kSlews.size(); ++i)
                        for (size_t j = 0; j < kLoads.size(); ++j) {
                            std::vector<double> crossings;
                            for (size_t event : members) {
                                const EventFigures& found = figures(event, i, j);
                                if (found.edge.at(output.name) == edge)
                                    crossings.push_back(found.pair_delay.at(output.name));
                            }
                            double crossing = crossings[slowest(crossings)];
                            const Table& own   = edge == Edge::Rise ? positive.cell_rise : positive.cell_fall;
                            const Table& other = edge == Edge::Rise ? negative.cell_fall : negative.cell_rise;
                            char text[200];
                            std::snprintf(text, sizeof text, "%-16s %-4s %-4s %-14s %-4s %8.4f %8.4f %10.2f %10.2f %10.2f",
                                          cell_.name().c_str(), input.name.c_str(), output.name.c_str(), when.c_str(),
                                          edge_name(edge), kSlews[i] * 1e9, kLoads[j] * 1e12, crossing * 1e12,
                                          own.values[i][j] * 1e12, other.values[i][j] * 1e12);
                            lines.push_back(text);
                        }
            }
        }
    }
    return lines;
}

// ----------------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------------

double cpu_seconds(int who)
{
    struct rusage usage {};
    ::getrusage(who, &usage);
    return static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec)
           + 1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

CharCell load_cell(const CharOptions& options, const std::string& name)
{
    Sizing sizing = load_sizing((fs::path(options.sizing) / (name + ".toml")).string());
    if (sizing.cell != name)
        throw InputError(sizing.path, 0, "cell", "names " + sizing.cell + ", not " + name);
    std::string netlist = (fs::path(options.netlists) / (name + ".spice")).string();
    std::vector<std::string> ports = netlist_ports(netlist, name);
    double area = lef_area((fs::path(options.lef) / (name + ".lef")).string(), name);
    return CharCell(std::move(sizing), std::move(ports), netlist, area);
}

std::string summary_text(const Corner& corner, const std::vector<std::string>& lines)
{
    std::string text = "# edtree char summary at " + corner.name + " (" + fixed(corner.vdd, 2) + " V, "
                       + number_text(corner.temp) + " C)\n"
                       "# Delays in ps from the input's 50 % point, or from the input pair's crossing for\n"
                       "# crossing_ps, which ends where the output pair crosses. The slowest side state\n"
                       "# is taken for each; edge is that of the positive output leg.\n";
    char header[200];
    std::snprintf(header, sizeof header, "%-16s %-4s %-4s %-14s %-4s %8s %8s %10s %10s %10s", "cell", "from", "to",
                  "when", "edge", "slew_ns", "load_pf", "crossing_ps", "positive_ps", "negative_ps");
    text += header;
    text += "\n";
    for (const std::string& line : lines)
        text += line + "\n";
    return text;
}

}  // namespace

void characterise(const CharOptions& options)
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw InputError("PDK_ROOT", 0, "", "environment variable is not set");
    std::string pdk_root = root;

    std::vector<const Corner*> corners;
    for (const std::string& name : options.corners)
        corners.push_back(&find_corner(name));

    // Every input is read before the first simulation.
    std::vector<std::unique_ptr<CharCell>> cells;
    for (const std::string& name : options.cells)
        cells.push_back(std::make_unique<CharCell>(load_cell(options, name)));

    SpicePool pool(options.work, options.jobs, spiceinit_text(pdk_root));
    std::vector<std::unique_ptr<Job>> jobs;
    for (const Corner* corner : corners) {
        fs::remove_all(fs::path(options.work) / corner->name);
        for (const auto& cell : cells)
            jobs.push_back(std::make_unique<Job>(*cell, *corner, pdk_root));
    }

    // Rounds: every table's first deck and each search's first round, then
    // one deck per search that is still running.
    std::vector<PendingDeck> pending;
    for (const auto& job : jobs) {
        for (PendingDeck& deck : job->first_decks())
            pending.push_back(std::move(deck));
        for (PendingDeck& deck : job->constraint_decks())
            pending.push_back(std::move(deck));
    }
    int round = 0;
    while (!pending.empty()) {
        std::cout << "edtree char: round " << ++round << ", " << pending.size() << " decks" << std::endl;
        std::vector<Deck> decks;
        for (const PendingDeck& entry : pending)
            decks.push_back(entry.deck);
        std::vector<DeckResult> results = pool.run(decks);
        for (size_t k = 0; k < pending.size(); ++k)
            pending[k].handle(pending[k].deck, results[k]);
        pending.clear();
        for (const auto& job : jobs)
            for (PendingDeck& deck : job->constraint_decks())
                pending.push_back(std::move(deck));
    }

    // Liberty and summary of each corner
    for (const Corner* corner : corners) {
        std::vector<CellResult>  results;
        std::vector<std::string> lines;
        for (const auto& job : jobs) {
            if (&job->corner() != corner)
                continue;
            results.push_back(job->result());
            for (const std::string& line : job->summary())
                lines.push_back(line);
        }
        LibraryHeader header{corner->library, corner->vdd, corner->temp, kSlews, kLoads, kConstraintSlews};
        std::string lib = (fs::path(options.out) / (corner->library + ".lib")).string();
        write_atomic(lib, "/* Generated by edtree char from the extracted netlists; do not edit. */\n"
                              + liberty_text(header, results));
        std::string summary = (fs::path(options.out) / ("summary." + corner->name + ".txt")).string();
        write_atomic(summary, summary_text(*corner, lines));
        std::cout << "wrote " << lib << " and " << summary << "\n";
    }

    std::map<std::string, RunCount> counts = pool.counts();
    long total = 0;
    for (const Corner* corner : corners) {
        const RunCount& count = counts[corner->name];
        total += count.simulations;

        // CPU time of every deck, summed over the rounds of each table
        std::map<std::string, std::pair<int, double>> tables;
        for (const auto& [stem, cpu] : count.deck_cpu) {
            auto& entry = tables[stem.substr(0, stem.find(".r"))];
            entry.first += 1;
            entry.second += cpu;
        }
        std::string text = "# ngspice CPU time of each table at " + corner->name + "\n# table  decks  cpu_s\n";
        for (const auto& [table, entry] : tables)
            text += table + " " + std::to_string(entry.first) + " " + fixed(entry.second, 2) + "\n";
        write_atomic((fs::path(options.work) / corner->name / "cpu.txt").string(), text);

        std::cout << "edtree char: " << corner->name << ": " << count.simulations << " simulations in "
                  << count.decks << " decks, " << fixed(count.cpu, 1) << " s of ngspice CPU\n";
    }
    double own      = cpu_seconds(RUSAGE_SELF);
    double children = cpu_seconds(RUSAGE_CHILDREN);
    std::cout << "edtree char: " << total << " simulations, " << fixed(own + children, 1) << " s CPU ("
              << fixed(own, 1) << " s own, " << fixed(children, 1) << " s ngspice)" << std::endl;
}

}  // namespace edtree
