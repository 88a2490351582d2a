// ============================================================================
// sizing.cpp : read and check a sizing file
// ============================================================================
#include "sizing.hpp"

#include "error.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>

namespace edtree {

namespace {

long line_of(const toml::node& node)
{
    return static_cast<long>(node.source().begin.line);
}

std::vector<std::string> string_list(const std::string& path, const toml::table& table,
                                     const std::string& key, bool allow_empty_entries)
{
    const toml::node* node = table.get(key);
    if (!node)
        throw InputError(path, 0, key, "key missing");
    const toml::array* array = node->as_array();
    if (!array)
        throw InputError(path, line_of(*node), key, "expected a list of names");
    std::vector<std::string> result;
    for (const toml::node& entry : *array) {
        auto text = entry.value<std::string>();
        if (!text || (!allow_empty_entries && text->empty()))
            throw InputError(path, line_of(entry), key, "expected a non-empty name");
        result.push_back(*text);
    }
    return result;
}

std::string text_field(const std::string& path, const toml::array& row, size_t index,
                       const std::string& device, const char* what)
{
    auto value = row[index].value<std::string>();
    if (!value || value->empty())
        throw InputError(path, line_of(row[index]), device, std::string(what) + " must be a net name");
    return *value;
}

// A row is 3.78 um high and a tapless cell 36 um wide, so no size comes
// near this bound; it keeps every sum of sizes far inside a Coord.
constexpr double kLargestSize = 1000.0;  // um

Coord size_field(const std::string& path, const toml::array& row, size_t index,
                 const std::string& device, const char* what)
{
    long line  = line_of(row[index]);
    auto value = row[index].value<double>();
    if (!value)
        throw InputError(path, line, device, std::string(what) + " must be a positive number in um");
    if (!std::isfinite(*value))
        throw InputError(path, line, device, std::string(what) + " " + number_text(*value)
                                             + " is not a finite number");
    if (*value <= 0)
        throw InputError(path, line, device, std::string(what) + " must be a positive number in um");
    if (*value > kLargestSize)
        throw InputError(path, line, device, std::string(what) + " " + number_text(*value)
                                             + " um is beyond the " + number_text(kLargestSize)
                                             + " um that any size may reach");
    try {
        return to_dbu(*value, device + " " + what);
    } catch (const std::invalid_argument& error) {
        throw InputError(path, line, device, error.what());
    }
}

// ----------------------------------------------------------------------------
// Logic function
// ----------------------------------------------------------------------------

constexpr const char* kFunctionKeys[] = {"pairs", "storage", "clock", "data", "outputs"};

bool contains(const std::vector<std::string>& list, const std::string& item)
{
    return std::find(list.begin(), list.end(), item) != list.end();
}

// Every assignment of the named variables, in counting order.
std::vector<Assignment> assignments(const std::vector<std::string>& names)
{
    std::vector<Assignment> result;
    for (unsigned long code = 0; code < (1ul << names.size()); ++code) {
        Assignment values;
        for (size_t i = 0; i < names.size(); ++i)
            values[names[i]] = (code >> (names.size() - 1 - i)) & 1;
        result.push_back(values);
    }
    return result;
}

void read_pairs(const std::string& path, const toml::table& function, Sizing& sizing)
{
    const toml::node* node = function.get("pairs");
    if (!node)
        return;
    const toml::array* pairs = node->as_array();
    if (!pairs)
        throw InputError(path, line_of(*node), "pairs", "expected a list of [positive, negative] pins");
    std::set<std::string> paired;
    for (const toml::node& entry : *pairs) {
        long line = line_of(entry);
        const toml::array* pair = entry.as_array();
        if (!pair || pair->size() != 2 || !(*pair)[0].is_string() || !(*pair)[1].is_string())
            throw InputError(path, line, "pairs", "expected a list of [positive, negative] pins");
        PinPair legs{*(*pair)[0].value<std::string>(), *(*pair)[1].value<std::string>()};
        for (const std::string& pin : {legs.positive, legs.negative}) {
            if (pin == kSupply || pin == kGround)
                throw InputError(path, line, pin, "a supply cannot be a pair leg");
            if (!sizing.is_port(pin))
                throw InputError(path, line, pin, "pair leg that is not a port of the cell");
            if (!paired.insert(pin).second)
                throw InputError(path, line, pin, "pin in two pairs, or twice in one");
        }
        if (contains(sizing.inputs, legs.positive) != contains(sizing.inputs, legs.negative))
            throw InputError(path, line, legs.positive,
                             "pair " + legs.positive + ", " + legs.negative + " joins an input and an output");
        sizing.function.pairs.push_back(legs);
    }
}

std::string read_name(const std::string& path, const toml::table& function, const char* key)
{
    const toml::node* node = function.get(key);
    if (!node)
        return "";
    auto text = node->value<std::string>();
    if (!text || text->empty())
        throw InputError(path, line_of(*node), key, "expected a pin name");
    return *text;
}

void read_storage(const std::string& path, const toml::table& function, Sizing& sizing)
{
    Function& logic = sizing.function;
    if (const toml::node* node = function.get("storage")) {
        auto kind = node->value<std::string>();
        if (kind && *kind == "latch")
            logic.storage = Storage::Latch;
        else if (kind && *kind == "flip_flop")
            logic.storage = Storage::FlipFlop;
        else
            throw InputError(path, line_of(*node), "storage", "expected \"latch\" or \"flip_flop\"");
    }
    logic.clock = read_name(path, function, "clock");
    logic.data  = read_name(path, function, "data");

    for (const char* key : {"clock", "data"}) {
        const std::string& pin  = std::string(key) == "clock" ? logic.clock : logic.data;
        const toml::node*  node = function.get(key);
        if (logic.storage == Storage::None) {
            if (node)
                throw InputError(path, line_of(*node), key, "only a latch or flip-flop names a " + std::string(key));
            continue;
        }
        if (!node)
            throw InputError(path, 0, key, "a latch or flip-flop must name its " + std::string(key) + " pin");
        if (!contains(sizing.inputs, pin))
            throw InputError(path, line_of(*node), key, pin + " is not an input");
        if (logic.is_negative_leg(pin))
            throw InputError(path, line_of(*node), key,
                             pin + " is the negative leg of " + logic.pair_of(pin)->positive + "; name the positive leg");
    }
    if (logic.storage != Storage::None && logic.clock == logic.data)
        throw InputError(path, line_of(*function.get("data")), "data", "data and clock are one pin");
}

void read_outputs(const std::string& path, const toml::table& function, Sizing& sizing)
{
    Function& logic = sizing.function;
    const toml::node* node = function.get("outputs");
    if (!node)
        throw InputError(path, 0, "function.outputs", "table missing");
    const toml::table* outputs = node->as_table();
    if (!outputs)
        throw InputError(path, line_of(*node), "function.outputs", "expected a table of output functions");

    std::map<std::string, std::pair<Expression, long>> parsed;
    for (const auto& [key, value] : *outputs) {
        std::string pin(key.str());
        long line = line_of(value);
        if (!contains(sizing.outputs, pin))
            throw InputError(path, line, pin, "function given for a pin that is not an output");
        auto text = value.value<std::string>();
        if (!text)
            throw InputError(path, line, pin, "expected a function as text");
        Expression expression;
        try {
            expression = Expression::parse(*text);
        } catch (const ExpressionError& error) {
            throw InputError(path, line, pin, std::string("bad expression ") + error.what());
        }
        for (const std::string& name : expression.names()) {
            if (name == kStoredState) {
                if (logic.storage == Storage::None)
                    throw InputError(path, line, pin,
                                     std::string(kStoredState) + " is the stored state of a latch or flip-flop, "
                                     "and this cell stores nothing");
                continue;
            }
            if (!contains(sizing.inputs, name))
                throw InputError(path, line, pin, "function names " + name + ", which is not an input");
            if (logic.is_negative_leg(name))
                throw InputError(path, line, pin, "function names " + name + ", the negative leg of "
                                                  + logic.pair_of(name)->positive + "; use !"
                                                  + logic.pair_of(name)->positive);
            if (logic.storage != Storage::None)
                throw InputError(path, line, pin, "a latch or flip-flop output follows "
                                                  + std::string(kStoredState) + " only, not " + name);
        }
        parsed[pin] = {expression, line};
    }
    for (const std::string& pin : sizing.outputs) {
        auto found = parsed.find(pin);
        if (found == parsed.end())
            throw InputError(path, line_of(*node), pin, "output without a function");
        logic.outputs.push_back({pin, found->second.first});
    }
}

// Logical inputs: unpaired inputs and the positive legs of input pairs.
std::vector<std::string> logical_inputs(const Sizing& sizing)
{
    std::vector<std::string> names;
    for (const std::string& pin : sizing.inputs)
        if (!sizing.function.is_negative_leg(pin))
            names.push_back(pin);
    return names;
}

void check_function(const std::string& path, const toml::table& function, const Sizing& sizing)
{
    const Function& logic = sizing.function;
    std::vector<std::string> inputs = logical_inputs(sizing);

    if (logic.storage != Storage::None) {
        for (const std::string& pin : inputs)
            if (pin != logic.clock && pin != logic.data)
                throw InputError(path, 0, pin, "input of a latch or flip-flop that is neither its clock nor its data");
    } else {
        for (const std::string& pin : inputs) {
            bool used = false;
            for (const OutputFunction& output : logic.outputs)
                used = used || output.expression.names().count(pin);
            if (!used)
                throw InputError(path, 0, pin, "input that no output function names");
        }
    }

    // The negative leg of an output pair is the complement of its positive leg.
    std::vector<std::string> names = inputs;
    if (logic.storage != Storage::None)
        names.push_back(kStoredState);
    long line = line_of(*function.get("outputs"));
    for (const PinPair& pair : logic.pairs) {
        if (!contains(sizing.outputs, pair.positive))
            continue;
        const Expression& positive = logic.output(pair.positive).expression;
        const Expression& negative = logic.output(pair.negative).expression;
        for (const Assignment& values : assignments(names))
            if (positive.evaluate(values) == negative.evaluate(values))
                throw InputError(path, line, pair.negative,
                                 "function is not the complement of " + pair.positive + "'s");
    }
}

void read_function(const std::string& path, const toml::table& table, Sizing& sizing)
{
    const toml::node* node = table.get("function");
    if (!node)
        return;
    const toml::table* function = node->as_table();
    if (!function)
        throw InputError(path, line_of(*node), "function", "expected a table");
    for (const auto& [key, value] : *function)
        if (std::find(std::begin(kFunctionKeys), std::end(kFunctionKeys), key.str()) == std::end(kFunctionKeys))
            throw InputError(path, line_of(value), std::string(key.str()), "unknown key of [function]");

    sizing.function.present = true;
    read_pairs(path, *function, sizing);
    read_storage(path, *function, sizing);
    read_outputs(path, *function, sizing);
    check_function(path, *function, sizing);
}

}  // namespace

// ----------------------------------------------------------------------------
// Sizing
// ----------------------------------------------------------------------------

const PinPair* Function::pair_of(const std::string& pin) const
{
    for (const PinPair& pair : pairs)
        if (pair.positive == pin || pair.negative == pin)
            return &pair;
    return nullptr;
}

bool Function::is_negative_leg(const std::string& pin) const
{
    const PinPair* pair = pair_of(pin);
    return pair && pair->negative == pin;
}

const OutputFunction& Function::output(const std::string& pin) const
{
    for (const OutputFunction& candidate : outputs)
        if (candidate.pin == pin)
            return candidate;
    throw std::out_of_range("no function for output " + pin);
}

std::vector<std::string> Sizing::ports() const
{
    std::vector<std::string> result = inputs;
    result.insert(result.end(), outputs.begin(), outputs.end());
    result.push_back(kSupply);
    result.push_back(kGround);
    return result;
}

const Device& Sizing::device(const std::string& name) const
{
    for (const Device& candidate : devices)
        if (candidate.name == name)
            return candidate;
    throw InputError(path, 0, name, "no such device");
}

bool Sizing::is_port(const std::string& net) const
{
    auto all = ports();
    return std::find(all.begin(), all.end(), net) != all.end();
}

bool is_cell_name(const std::string& name)
{
    if (name.empty())
        return false;
    for (char c : name) {
        bool letter = (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z');
        bool digit  = c >= '0' && c <= '9';
        if (!letter && !digit && c != '_')
            return false;
    }
    return true;
}

// ----------------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------------

Sizing load_sizing(const std::string& path)
{
    std::ifstream probe(path);
    if (!probe)
        throw InputError(path, 0, "", "cannot read sizing file");

    toml::table table;
    try {
        table = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw InputError(path, static_cast<long>(error.source().begin.line), "",
                         std::string(error.description()));
    }

    Sizing sizing;
    sizing.path = path;

    auto cell = table["cell"].value<std::string>();
    if (!cell || cell->empty())
        throw InputError(path, 0, "cell", "key missing or not a name");
    if (!is_cell_name(*cell))
        throw InputError(path, line_of(*table.get("cell")), "cell", "\"" + *cell + "\" " + kCellNameRule);
    sizing.cell  = *cell;
    sizing.about = table["about"].value_or(std::string());
    sizing.inputs  = string_list(path, table, "inputs", false);
    sizing.outputs = string_list(path, table, "outputs", false);

    // devices
    const toml::node* devices = table.get("devices");
    if (!devices || !devices->as_array())
        throw InputError(path, devices ? line_of(*devices) : 0, "devices", "expected a list of devices");
    std::set<std::string> names;
    for (const toml::node& entry : *devices->as_array()) {
        const toml::array* row = entry.as_array();
        if (!row || row->size() != 9)
            throw InputError(path, line_of(entry), "devices",
                             "expected [name, model, w, l, fingers, drain, gate, source, bulk]");
        Device device;
        device.line = line_of(entry);
        auto name = (*row)[0].value<std::string>();
        if (!name || name->empty())
            throw InputError(path, device.line, "devices", "device name missing");
        device.name = *name;
        if (!names.insert(device.name).second)
            throw InputError(path, device.line, device.name, "device given twice");

        auto model = (*row)[1].value<std::string>();
        if (!model || (*model != "sg13_lv_nmos" && *model != "sg13_lv_pmos"))
            throw InputError(path, device.line, device.name,
                             "model must be sg13_lv_nmos or sg13_lv_pmos");
        device.model    = *model;
        device.polarity = *model == "sg13_lv_pmos" ? Polarity::P : Polarity::N;
        device.width    = size_field(path, *row, 2, device.name, "w");
        device.length   = size_field(path, *row, 3, device.name, "l");
        auto fingers = (*row)[4].value<int64_t>();
        if (!fingers || *fingers != 1)
            throw InputError(path, line_of((*row)[4]), device.name, "fingers must be 1");
        device.fingers = 1;
        device.drain  = text_field(path, *row, 5, device.name, "drain");
        device.gate   = text_field(path, *row, 6, device.name, "gate");
        device.source = text_field(path, *row, 7, device.name, "source");
        device.bulk   = text_field(path, *row, 8, device.name, "bulk");
        std::string body = device.polarity == Polarity::P ? kSupply : kGround;
        if (device.bulk != body)
            throw InputError(path, device.line, device.name, "bulk must be " + body);
        sizing.devices.push_back(device);
    }
    if (sizing.devices.empty())
        throw InputError(path, line_of(*devices), "devices", "no device");

    // ports
    auto port_line = [&](const std::string& port) -> long {
        for (const char* key : {"inputs", "outputs"})
            for (const toml::node& entry : *table.get(key)->as_array())
                if (entry.value<std::string>() == port)
                    return line_of(entry);
        return 0;
    };
    std::set<std::string> ports;
    for (const std::string& port : sizing.ports())
        if (!ports.insert(port).second)
            throw InputError(path, port_line(port), port, "port given twice");
    std::set<std::string> used;
    for (const Device& device : sizing.devices)
        for (const std::string* net : {&device.drain, &device.gate, &device.source, &device.bulk})
            used.insert(*net);
    for (const std::string& port : sizing.ports())
        if (!used.count(port))
            throw InputError(path, port_line(port), port, "net that no device uses");

    // nets of one terminal, mostly misspelt names
    std::map<std::string, int> terminals;
    for (const Device& device : sizing.devices)
        for (const std::string* net : {&device.drain, &device.gate, &device.source})
            ++terminals[*net];
    for (const Device& device : sizing.devices) {
        const std::pair<const char*, const std::string*> uses[] = {
            {"drain", &device.drain}, {"gate", &device.gate}, {"source", &device.source}};
        for (const auto& [terminal, net] : uses)
            if (terminals[*net] < 2 && !sizing.is_port(*net))
                throw InputError(path, device.line, device.name,
                                 "net " + *net + " reaches only the " + terminal + " of "
                                 + device.name + "; no other terminal or port uses it");
    }

    // placement
    const toml::table* placement = table["placement"].as_table();
    if (!placement)
        throw InputError(path, 0, "placement", "table missing");
    sizing.pmos_row = string_list(path, *placement, "pmos", true);
    sizing.nmos_row = string_list(path, *placement, "nmos", true);
    if (sizing.pmos_row.size() != sizing.nmos_row.size())
        throw InputError(path, line_of(*placement->get("nmos")), "placement",
                         "pmos and nmos rows differ in length");
    std::map<std::string, int> placed;
    for (int row = 0; row < 2; ++row) {
        const auto& order = row == 0 ? sizing.pmos_row : sizing.nmos_row;
        Polarity expected = row == 0 ? Polarity::P : Polarity::N;
        long line = line_of(*placement->get(row == 0 ? "pmos" : "nmos"));
        for (const std::string& name : order) {
            if (name.empty())
                continue;
            if (!names.count(name))
                throw InputError(path, line, name, "placed device is not in the netlist");
            if (sizing.device(name).polarity != expected)
                throw InputError(path, line, name, "device placed in the wrong row");
            if (++placed[name] > 1)
                throw InputError(path, line, name, "device placed twice");
        }
    }
    for (const Device& device : sizing.devices)
        if (!placed.count(device.name))
            throw InputError(path, device.line, device.name, "device not placed");

    // nets kept apart
    if (const toml::node* node = placement->get("apart")) {
        const toml::array* pairs = node->as_array();
        if (!pairs)
            throw InputError(path, line_of(*node), "apart", "expected a list of net pairs");
        for (const toml::node& entry : *pairs) {
            const toml::array* pair = entry.as_array();
            long line = line_of(entry);
            if (!pair || pair->size() != 2 || !(*pair)[0].is_string() || !(*pair)[1].is_string())
                throw InputError(path, line, "apart", "expected a pair of net names");
            std::string first  = *(*pair)[0].value<std::string>();
            std::string second = *(*pair)[1].value<std::string>();
            for (const std::string& net : {first, second}) {
                if (net == kSupply || net == kGround)
                    throw InputError(path, line, net, "a rail cannot be kept apart");
                if (!used.count(net))
                    throw InputError(path, line, net, "net that no device uses");
            }
            if (first == second)
                throw InputError(path, line, first, "a net cannot be kept apart from itself");
            sizing.apart.emplace_back(first, second);
        }
    }

    read_function(path, table, sizing);
    return sizing;
}

}  // namespace edtree
