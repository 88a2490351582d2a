// ============================================================================
// char_cell.cpp : logical model, stimuli and views of a cell
// ============================================================================
#include "char_cell.hpp"

#include "error.hpp"
#include "text.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace edtree {

namespace {

std::vector<Group> groups(const Sizing& sizing, const std::vector<std::string>& pins)
{
    std::vector<Group> result;
    for (const std::string& pin : pins) {
        if (sizing.function.is_negative_leg(pin))
            continue;
        const PinPair* pair = sizing.function.pair_of(pin);
        result.push_back({pin, pair ? pair->negative : ""});
    }
    return result;
}

}  // namespace

std::vector<std::string> Group::legs() const
{
    if (negative.empty())
        return {name};
    return {name, negative};
}

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

CharCell::CharCell(Sizing sizing, std::vector<std::string> ports, std::string netlist, double area)
    : sizing_(std::move(sizing)), ports_(std::move(ports)), netlist_(std::move(netlist)), area_(area)
{
    if (!sizing_.function.present)
        throw InputError(sizing_.path, 0, "function", "table missing; the characteriser needs the cell's logic");

    std::vector<std::string> wanted = sizing_.ports(), found = ports_;
    std::sort(wanted.begin(), wanted.end());
    std::sort(found.begin(), found.end());
    if (wanted != found) {
        std::string have, need;
        for (const std::string& port : ports_)
            have += " " + port;
        for (const std::string& port : sizing_.ports())
            need += " " + port;
        throw InputError(netlist_, 0, sizing_.cell, "ports" + have + " differ from the sizing file's" + need);
    }

    inputs_  = groups(sizing_, sizing_.inputs);
    outputs_ = groups(sizing_, sizing_.outputs);
    for (const Group& group : inputs_)
        state_names_.push_back(group.name);
    if (storage() != Storage::None)
        state_names_.push_back(kStoredState);
}

const Group& CharCell::input(const std::string& name) const
{
    for (const Group& group : inputs_)
        if (group.name == name)
            return group;
    throw std::out_of_range("no input " + name);
}

bool CharCell::legal(const Assignment& state) const
{
    if (storage() == Storage::Latch && state.at(clock()))
        return state.at(kStoredState) == state.at(data());
    return true;
}

std::vector<Assignment> CharCell::legal_states() const
{
    std::vector<Assignment> result;
    size_t count = state_names_.size();
    for (unsigned long code = 0; code < (1ul << count); ++code) {
        Assignment state;
        for (size_t i = 0; i < count; ++i)
            state[state_names_[i]] = (code >> (count - 1 - i)) & 1;
        if (legal(state))
            result.push_back(state);
    }
    return result;
}

bool CharCell::output(const Group& output, const Assignment& state) const
{
    return sizing_.function.output(output.name).expression.evaluate(state);
}

Assignment CharCell::next(const Assignment& before, const std::string& input) const
{
    Assignment after = before;
    after[input] = !before.at(input);
    if (storage() == Storage::Latch && after.at(clock()))
        after[kStoredState] = after.at(data());
    if (storage() == Storage::FlipFlop && input == clock() && after.at(clock()))
        after[kStoredState] = before.at(data());
    return after;
}

std::vector<Event> CharCell::events() const
{
    std::vector<Event> result;
    std::vector<Assignment> states = legal_states();
    for (const Group& input : inputs_)
        for (const Assignment& state : states) {
            Event event;
            event.input  = input.name;
            event.edge   = state.at(input.name) ? Edge::Fall : Edge::Rise;
            event.before = state;
            event.after  = next(state, input.name);
            for (const Group& group : outputs_)
                event.active = event.active || output(group, event.before) != output(group, event.after);
            result.push_back(event);
        }
    return result;
}

std::string when_text(const Assignment& state, const std::vector<std::string>& names)
{
    std::string text;
    for (const std::string& name : names) {
        if (!text.empty())
            text += "&";
        text += (state.at(name) ? "" : "!") + name;
    }
    return text;
}

// ----------------------------------------------------------------------------
// Stimulus
// ----------------------------------------------------------------------------

Stimulus prepare(const CharCell& cell, const Assignment& state, double first_edge, double spacing,
                 double slew)
{
    Stimulus stimulus;
    for (const Group& input : cell.inputs())
        stimulus.initial[input.name] = state.at(input.name);

    double time = first_edge;
    auto step = [&](const std::string& input, bool value) {
        stimulus.steps.push_back({time, input, value, slew});
        time += spacing;
    };

    // A latch is written while transparent and a flip-flop by one rising
    // clock, so no stored value rests on the initial operating point.
    if (cell.storage() == Storage::Latch && !state.at(cell.clock())) {
        stimulus.initial[cell.clock()] = true;
        stimulus.initial[cell.data()]  = state.at(kStoredState);
        step(cell.clock(), false);
        if (state.at(cell.data()) != state.at(kStoredState))
            step(cell.data(), state.at(cell.data()));
    } else if (cell.storage() == Storage::FlipFlop) {
        stimulus.initial[cell.clock()] = false;
        stimulus.initial[cell.data()]  = state.at(kStoredState);
        step(cell.clock(), true);
        if (!state.at(cell.clock()))
            step(cell.clock(), false);
        if (state.at(cell.data()) != state.at(kStoredState))
            step(cell.data(), state.at(cell.data()));
    }
    stimulus.ready = time;
    return stimulus;
}

std::string pwl_points(const Stimulus& stimulus, const Group& input, bool negative, double vdd)
{
    auto level = [&](bool value) { return value != negative ? vdd : 0.0; };
    std::vector<Step> steps;
    for (const Step& step : stimulus.steps)
        if (step.input == input.name)
            steps.push_back(step);
    std::sort(steps.begin(), steps.end(), [](const Step& a, const Step& b) { return a.start < b.start; });

    bool   value = stimulus.initial.at(input.name);
    double free  = 0;
    std::string text = "[ 0 " + number_text(level(value));
    for (const Step& step : steps) {
        if (step.start < free || step.start <= 0)
            throw std::logic_error("steps of " + input.name + " overlap");
        if (step.value == value)
            throw std::logic_error("a step of " + input.name + " does not change it");
        text += " " + number_text(step.start) + " " + number_text(level(value));
        value = step.value;
        text += " " + number_text(step.end()) + " " + number_text(level(value));
        free = step.end();
    }
    return text + " 1 " + number_text(level(value)) + " ]";
}

// ----------------------------------------------------------------------------
// Views read
// ----------------------------------------------------------------------------

std::vector<std::string> netlist_ports(const std::string& path, const std::string& cell)
{
    std::ifstream input(path);
    if (!input)
        throw InputError(path, 0, cell, "netlist missing; run signoff extract signoff/edtree.toml " + cell);

    // Joined lines, each with the number of its first line.
    std::vector<std::pair<long, std::string>> lines;
    long number = 0;
    for (std::string line; std::getline(input, line);) {
        ++number;
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back().second += " " + line.substr(1);
        else
            lines.emplace_back(number, line);
    }

    std::vector<std::string> ports;
    long subckt = 0;
    for (const auto& [line_number, line] : lines) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        keyword = lower_text(keyword);
        if (subckt == 0 && keyword == ".subckt" && name == cell) {
            subckt = line_number;
            for (std::string port; words >> port;) {
                if (port.find('=') != std::string::npos)
                    break;
                ports.push_back(port);
            }
        } else if (subckt && keyword == ".ends") {
            if (ports.empty())
                throw InputError(path, subckt, cell, ".subckt line without ports");
            std::set<std::string> unique(ports.begin(), ports.end());
            if (unique.size() != ports.size())
                throw InputError(path, subckt, cell, ".subckt line names a port twice");
            return ports;
        }
    }
    if (!subckt)
        throw InputError(path, 0, cell, "no .subckt line for the cell");
    throw InputError(path, subckt, cell, ".subckt without .ends; the netlist is cut short");
}

double lef_area(const std::string& path, const std::string& cell)
{
    std::ifstream input(path);
    if (!input)
        throw InputError(path, 0, cell, "LEF missing");
    bool   inside = false;
    long   number = 0;
    for (std::string line; std::getline(input, line);) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;)
            tokens.push_back(word);
        if (tokens.size() >= 2 && tokens[0] == "MACRO" && tokens[1] == cell)
            inside = true;
        else if (inside && tokens.size() >= 2 && tokens[0] == "END" && tokens[1] == cell)
            break;
        else if (inside && !tokens.empty() && tokens[0] == "SIZE") {
            double width = 0, height = 0;
            char*  end   = nullptr;
            if (tokens.size() == 5 && tokens[2] == "BY" && tokens[4] == ";") {
                width  = std::strtod(tokens[1].c_str(), &end);
                bool width_read = *end == 0;
                height = std::strtod(tokens[3].c_str(), &end);
                if (width_read && *end == 0 && std::isfinite(width) && std::isfinite(height) && width > 0
                    && height > 0)
                    return width * height;
            }
            throw InputError(path, number, cell, "garbled SIZE line: " + line);
        }
    }
    throw InputError(path, 0, cell, "no SIZE line in the cell's MACRO");
}

}  // namespace edtree
