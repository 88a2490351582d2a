// ============================================================================
// tree.cpp : 16:1 tree description and its netlists
// ============================================================================
#include "tree.hpp"

#include "char_cell.hpp"
#include "error.hpp"
#include "files.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace edtree {

namespace {

// ----------------------------------------------------------------------------
// Roles
// ----------------------------------------------------------------------------

struct RolePins {
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
};

const std::map<std::string, RolePins>& compensated_roles()
{
    static const std::map<std::string, RolePins> roles = {
        {"flipflop", {{"D", "DN", "CK", "CKN"}, {"Q", "QN"}}},
        {"divider",  {{"D", "DN", "CK", "CKN"}, {"Q", "QN"}}},
        {"latch",    {{"D", "DN", "CK", "CKN"}, {"Q", "QN"}}},
        {"selector", {{"A", "AN", "B", "BN", "S", "SN"}, {"Y", "YN"}}},
        {"td1",      {{"A", "AN"}, {"Y", "YN"}}},
        {"td2",      {{"A", "AN"}, {"Y", "YN"}}},
        {"delay",    {{"A", "AN"}, {"Y", "YN"}}},
    };
    return roles;
}

const std::map<std::string, RolePins>& conventional_roles()
{
    static const std::map<std::string, RolePins> roles = {
        {"flipflop", {{"D", "CLK", "RESET_B"}, {"Q", "Q_N"}}},
        {"divider",  {{"D", "CLK", "RESET_B"}, {"Q", "Q_N"}}},
        {"latch",    {{"D", "GATE"}, {"Q"}}},
        {"selector", {{"A0", "A1", "S"}, {"X"}}},
    };
    return roles;
}

const RolePins kBufferPins = {{"A"}, {"X"}};

bool is_buffer_role(const std::string& role)
{
    return role.rfind("buffer", 0) == 0;
}

bool is_pass_role(const std::string& role)
{
    return role == "td1" || role == "td2" || role == "delay";
}

const RolePins* role_pins(const std::string& kind, const std::string& role)
{
    if (kind == "compensated" && is_buffer_role(role))
        return &kBufferPins;
    const auto& roles = kind == "compensated" ? compensated_roles() : conventional_roles();
    auto found = roles.find(role);
    return found == roles.end() ? nullptr : &found->second;
}

const std::set<std::string> kLoadRoles = {"flipflop", "latch", "td1"};
const std::set<std::string> kModuleCells = {"ffa", "ffb", "lat", "td1"};

// ----------------------------------------------------------------------------
// Names
// ----------------------------------------------------------------------------

bool is_net_name(const std::string& name)
{
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_'))
        return false;
    return std::all_of(name.begin(), name.end(), [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    });
}

// The negative leg takes n, or N after a name in capitals (CK, CKN).
std::string negative(const std::string& name)
{
    bool lower = std::any_of(name.begin(), name.end(), [](char c) {
        return std::islower(static_cast<unsigned char>(c));
    });
    return name + (lower ? "n" : "N");
}

std::string bit(const std::string& bus, int index)
{
    return bus + "[" + std::to_string(index) + "]";
}

std::string path_digits(const std::string& output)
{
    return output.substr(2);
}

std::string counted(int count, const std::string& noun)
{
    return std::to_string(count) + " " + noun + (count == 1 ? "" : "s");
}

std::string rate_text(int exponent)
{
    return exponent == 0 ? "R" : "R/" + std::to_string(1 << exponent);
}

const std::vector<std::string> kPathNames = {"ck1", "ck2", "ck3"};

// ----------------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------------

long line_of(const toml::node& node)
{
    return static_cast<long>(node.source().begin.line);
}

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path) {}

    [[noreturn]] void fail(long line, const std::string& key, const std::string& message) const
    {
        throw InputError(path_, line, key, message);
    }

    void only_keys(const toml::table& table, const std::set<std::string>& allowed, const std::string& label) const
    {
        for (const auto& [key, node] : table) {
            std::string name(key.str());
            if (!allowed.count(name))
                fail(line_of(node), label.empty() ? name : label + "." + name, "unknown key");
        }
    }

    const toml::table& table(const toml::table& parent, const std::string& key, const std::string& label,
                             long line) const
    {
        const toml::node* node = parent.get(key);
        if (!node)
            fail(line, label, "missing");
        if (!node->is_table())
            fail(line_of(*node), label, "expected a table");
        return *node->as_table();
    }

    const toml::array& array(const toml::table& parent, const std::string& key, const std::string& label,
                             long line) const
    {
        const toml::node* node = parent.get(key);
        if (!node)
            fail(line, label, "missing");
        if (!node->is_array())
            fail(line_of(*node), label, "expected a list");
        return *node->as_array();
    }

    std::string text(const toml::table& parent, const std::string& key, const std::string& label,
                     long line) const
    {
        const toml::node* node = parent.get(key);
        if (!node)
            fail(line, label, "missing");
        auto value = node->value<std::string>();
        if (!value || value->empty())
            fail(line_of(*node), label, "expected a name");
        return *value;
    }

    std::string name(const toml::table& parent, const std::string& key, const std::string& label,
                     long line) const
    {
        std::string value = text(parent, key, label, line);
        if (!is_net_name(value))
            fail(line_of(*parent.get(key)), label,
                 "\"" + value + "\" is not a name; use letters, digits and underscores");
        return value;
    }

    // Every key of a table of names, and no other
    std::map<std::string, std::string> fields(const toml::table& entry, const std::string& section,
                                              const std::vector<std::string>& keys) const
    {
        only_keys(entry, std::set<std::string>(keys.begin(), keys.end()), section);
        std::map<std::string, std::string> result;
        for (const std::string& key : keys)
            result[key] = name(entry, key, section + "." + key, line_of(entry));
        return result;
    }

    int whole(const toml::node& node, const std::string& label) const
    {
        if (!node.is_integer())
            fail(line_of(node), label, "expected a whole number");
        int64_t value = *node.value<int64_t>();
        if (value > 1 << 20 || value < -(1 << 20))
            fail(line_of(node), label, "is out of range");
        return static_cast<int>(value);
    }

    int whole(const toml::table& parent, const std::string& key, const std::string& label, long line) const
    {
        const toml::node* node = parent.get(key);
        if (!node)
            fail(line, label, "missing");
        return whole(*node, label);
    }

    Phase phase(const toml::table& parent, const std::string& key, const std::string& label, long line) const
    {
        std::string value = text(parent, key, label, line);
        if (value == "straight")
            return Phase::Straight;
        if (value == "crossed")
            return Phase::Crossed;
        fail(line_of(*parent.get(key)), label, "\"" + value + "\" is no phase; use straight or crossed");
    }

    std::vector<std::string> names(const toml::node& node, const std::string& label) const
    {
        const toml::array* list = node.as_array();
        if (!list)
            fail(line_of(node), label, "expected a list of names");
        std::vector<std::string> result;
        for (const toml::node& entry : *list) {
            auto value = entry.value<std::string>();
            if (!value || value->empty())
                fail(line_of(entry), label, "expected a list of names");
            result.push_back(*value);
        }
        return result;
    }

    std::vector<const toml::table*> tables(const toml::table& parent, const std::string& key, long line) const
    {
        const toml::array& list = array(parent, key, key, line);
        std::vector<const toml::table*> result;
        for (const toml::node& entry : list) {
            if (!entry.is_table())
                fail(line_of(entry), key, "expected a list of tables");
            result.push_back(entry.as_table());
        }
        return result;
    }

private:
    std::string path_;
};

// ----------------------------------------------------------------------------
// Sections
// ----------------------------------------------------------------------------

void read_stages(const Reader& reader, const toml::table& top, TreeDescription& tree)
{
    for (const toml::table* entry : reader.tables(top, "stage", 0)) {
        long line = line_of(*entry);
        reader.only_keys(*entry, {"modules", "clock", "phase"}, "stage");
        TreeStage stage;
        stage.modules = reader.whole(*entry, "modules", "stage.modules", line);
        stage.clock   = reader.name(*entry, "clock", "stage.clock", line);
        stage.phase   = reader.phase(*entry, "phase", "stage.phase", line);
        stage.line       = line_of(*entry->get("modules"));
        stage.clock_line = line_of(*entry->get("clock"));
        tree.stages.push_back(stage);
    }
    if (tree.stages.empty())
        reader.fail(0, "stage", "the tree needs at least one stage");

    // Module counts
    for (size_t k = 0; k < tree.stages.size(); ++k) {
        const TreeStage& stage = tree.stages[k];
        std::string      label = "stage " + std::to_string(k + 1);
        if (stage.modules < 1)
            reader.fail(stage.line, "stage.modules", label + " needs at least one module");
        if (k > 0 && stage.modules * 2 != tree.stages[k - 1].modules)
            reader.fail(stage.line, "stage.modules",
                        std::to_string(stage.modules) + " modules in " + label + " do not halve the "
                            + std::to_string(tree.stages[k - 1].modules) + " of stage " + std::to_string(k));
    }
    if (tree.stages.back().modules != 1)
        reader.fail(tree.stages.back().line, "stage.modules",
                    "the last stage must have one module, not " + std::to_string(tree.stages.back().modules));
    if (tree.stages.size() > 10 || tree.lanes != 1 << tree.stages.size())
        reader.fail(tree.lanes_line, "lanes",
                    std::to_string(tree.lanes) + " lanes do not fit " + std::to_string(tree.stages.size())
                        + " stages of 2:1 modules, which take " + std::to_string(1 << std::min<size_t>(tree.stages.size(), 30))
                        + " lanes");
}

void read_module(const Reader& reader, const toml::table& top, TreeDescription& tree)
{
    const toml::table& module = reader.table(top, "module", "module", 0);
    reader.only_keys(module, kModuleCells, "module");
    for (const std::string& cell : kModuleCells)
        tree.module_phases[cell] = reader.phase(module, cell, "module." + cell, line_of(module));
}

std::string level_a_net(const TreeDescription& tree, const std::string& path)
{
    if (std::find(tree.shared_level_a.begin(), tree.shared_level_a.end(), path) == tree.shared_level_a.end())
        return "dccd_a" + path_digits(path);
    std::string digits;
    for (const std::string& name : kPathNames)
        if (std::find(tree.shared_level_a.begin(), tree.shared_level_a.end(), name) != tree.shared_level_a.end())
            digits += path_digits(name);
    return "dccd_a" + digits;
}

const DistributorPath& path_named(const TreeDescription& tree, const std::string& name)
{
    for (const DistributorPath& path : tree.paths)
        if (path.output == name)
            return path;
    throw std::logic_error("no distributor path " + name);
}

void read_distributor(const Reader& reader, const toml::table& top, TreeDescription& tree)
{
    const toml::table& table = reader.table(top, "distributor", "distributor", 0);
    long line = line_of(table);
    tree.distributor_line = line;
    reader.only_keys(table, {"input", "ck1", "ck2", "ck3", "shared_level_a", "dummy_dividers"}, "distributor");
    tree.clock_input = reader.name(table, "input", "distributor.input", line);

    // Paths
    for (const std::string& name : kPathNames) {
        std::string label = "distributor." + name;
        const toml::node* node = table.get(name);
        if (!node)
            reader.fail(line, label, "distributor path missing; CK1, CK2 and CK3 each need one");
        DistributorPath path;
        path.output = name;
        path.line   = line_of(*node);
        path.levels = reader.names(*node, label);
        if (path.levels.size() != 3)
            reader.fail(path.line, label, "a path is level a, level b and a buffer, not "
                                              + std::to_string(path.levels.size()) + " cells");
        for (size_t level = 0; level < 2; ++level)
            if (path.levels[level] != "delay" && path.levels[level] != "divider")
                reader.fail(path.line, label, "level " + std::string(level ? "b" : "a") + " must be delay or divider, not "
                                                  + path.levels[level]);
        if (path.levels[2] != "buffer")
            reader.fail(path.line, label, "a path ends in a buffer, not " + path.levels[2]);
        tree.paths.push_back(path);
    }

    // Shared level-a cell
    if (const toml::node* node = table.get("shared_level_a")) {
        tree.shared_level_a = reader.names(*node, "distributor.shared_level_a");
        std::set<std::string> seen;
        for (const std::string& name : tree.shared_level_a) {
            if (std::find(kPathNames.begin(), kPathNames.end(), name) == kPathNames.end())
                reader.fail(line_of(*node), "distributor.shared_level_a", name + " is no distributor path");
            if (!seen.insert(name).second)
                reader.fail(line_of(*node), "distributor.shared_level_a", name + " is named twice");
            if (path_named(tree, name).levels[0] != path_named(tree, tree.shared_level_a.front()).levels[0])
                reader.fail(line_of(*node), "distributor.shared_level_a", "paths that share a level-a cell need the same cell");
        }
        if (tree.shared_level_a.size() == 1)
            reader.fail(line_of(*node), "distributor.shared_level_a", "one path cannot share its cell");
    }

    // Dummy dividers
    std::set<std::string> nodes;
    for (const DistributorPath& path : tree.paths) {
        nodes.insert(level_a_net(tree, path.output));
        nodes.insert("dccd_b" + path_digits(path.output));
    }
    tree.dummy_line = line;
    if (const toml::node* node = table.get("dummy_dividers")) {
        if (!node->is_table())
            reader.fail(line_of(*node), "distributor.dummy_dividers", "expected a table of counts");
        tree.dummy_line = line_of(*node);
        for (const auto& [key, count] : *node->as_table()) {
            std::string name(key.str());
            std::string label = "distributor.dummy_dividers." + name;
            if (!nodes.count(name))
                reader.fail(line_of(count), label, "is no level-a or level-b output of the distributor");
            int value = reader.whole(count, label);
            if (value < 0)
                reader.fail(line_of(count), label, "dummy count " + std::to_string(value) + " is negative");
            tree.dummy_dividers[name] = value;
        }
    }

    // Balance of every level
    auto dummy_line = [&](const std::string& net) {
        const toml::node* node = table.get("dummy_dividers");
        if (node && node->is_table())
            if (const toml::node* entry = node->as_table()->get(net))
                return line_of(*entry);
        return tree.dummy_line;
    };
    auto dummies = [&](const std::string& net) {
        auto found = tree.dummy_dividers.find(net);
        return found == tree.dummy_dividers.end() ? 0 : found->second;
    };
    for (const std::string& net : nodes) {
        bool level_a  = net.compare(0, 6, "dccd_a") == 0;
        int  dividers = dummies(net);
        int  delays   = 0;
        int  buffers  = 0;
        for (const DistributorPath& path : tree.paths) {
            if (level_a && level_a_net(tree, path.output) == net)
                (path.levels[1] == "divider" ? dividers : delays) += 1;
            if (!level_a && "dccd_b" + path_digits(path.output) == net)
                buffers += 1;
        }
        std::string label = "distributor.dummy_dividers." + net;
        if (level_a && (dividers != 1 || delays != 1))
            reader.fail(dummy_line(net), label,
                        net + " drives " + counted(dividers, "divider clock input") + " and "
                            + counted(delays, "delay-cell input") + "; every level-a output drives one of each");
        if (!level_a && (dividers != 1 || buffers != 1))
            reader.fail(dummy_line(net), label,
                        net + " drives " + counted(buffers, "buffer") + " and " + counted(dividers, "divider clock input")
                            + "; every level-b output drives one of each");
    }
}

void read_lines(const Reader& reader, const toml::table& top, TreeDescription& tree)
{
    if (top.get("line"))
        for (const toml::table* entry : reader.tables(top, "line", 0)) {
            auto fields = reader.fields(*entry, "line", {"name", "from", "role", "instance"});
            DelayLine delay{fields["name"], fields["from"], fields["role"], fields["instance"],
                            line_of(*entry->get("name"))};
            if (!is_pass_role(delay.role))
                reader.fail(line_of(*entry->get("role")), "line.role",
                            "a clock line passes through td1, td2 or delay, not " + delay.role);
            tree.delay_lines.push_back(delay);
        }
    if (top.get("divider"))
        for (const toml::table* entry : reader.tables(top, "divider", 0)) {
            auto fields = reader.fields(*entry, "divider", {"name", "clock", "output", "buffer"});
            DividerLine divider{fields["name"], fields["clock"], fields["output"], fields["buffer"],
                                line_of(*entry->get("output"))};
            if (!is_buffer_role(divider.buffer))
                reader.fail(line_of(*entry->get("buffer")), "divider.buffer",
                            "names a role whose name begins with buffer, not " + divider.buffer);
            tree.dividers.push_back(divider);
        }
    if (top.get("load"))
        for (const toml::table* entry : reader.tables(top, "load", 0)) {
            long line = line_of(*entry);
            reader.only_keys(*entry, {"name", "line", "cells"}, "load");
            DummyLoad load;
            load.name  = reader.name(*entry, "name", "load.name", line);
            load.clock = reader.name(*entry, "line", "load.line", line);
            load.line  = line_of(*entry->get("line"));
            for (const toml::node& node : reader.array(*entry, "cells", "load.cells", line)) {
                const toml::table* cells = node.as_table();
                if (!cells)
                    reader.fail(line_of(node), "load.cells", "expected a list of {role, count, phase} tables");
                reader.only_keys(*cells, {"role", "count", "phase"}, "load.cells");
                LoadCells group;
                group.line  = line_of(node);
                group.role  = reader.name(*cells, "role", "load.cells.role", group.line);
                group.count = reader.whole(*cells, "count", "load.cells.count", group.line);
                group.phase = reader.phase(*cells, "phase", "load.cells.phase", group.line);
                if (!kLoadRoles.count(group.role))
                    reader.fail(group.line, "load.cells.role",
                                "a dummy load is built of flipflop, latch and td1 cells, not " + group.role);
                if (group.count < 0)
                    reader.fail(group.line, "load.cells.count",
                                "dummy count " + std::to_string(group.count) + " is negative");
                load.cells.push_back(group);
            }
            tree.loads.push_back(load);
        }
}

void read_builds(const Reader& reader, const toml::table& top, TreeDescription& tree)
{
    const toml::table& builds = reader.table(top, "build", "build", 0);
    std::set<std::string> buffer_roles = {"buffer"};
    for (const DividerLine& divider : tree.dividers)
        buffer_roles.insert(divider.buffer);

    for (const auto& [key, node] : builds) {
        TreeBuild build;
        build.name = std::string(key.str());
        std::string label = "build." + build.name;
        if (!node.is_table())
            reader.fail(line_of(node), label, "expected a table");
        const toml::table& table = *node.as_table();
        build.line   = line_of(node);
        build.kind   = reader.text(table, "kind", label + ".kind", build.line);
        build.module = reader.name(table, "module", label + ".module", build.line);
        if (build.kind != "compensated" && build.kind != "conventional")
            reader.fail(line_of(*table.get("kind")), label + ".kind",
                        "\"" + build.kind + "\" is no kind; use compensated or conventional");
        if (const toml::node* gaps = table.get("gaps"))
            build.gaps = reader.names(*gaps, label + ".gaps");

        for (const auto& [role_key, value] : table) {
            std::string role(role_key.str());
            if (role == "kind" || role == "module" || role == "gaps")
                continue;
            std::string item = label + "." + role;
            bool known = build.kind == "compensated" ? (compensated_roles().count(role) || buffer_roles.count(role))
                                                     : conventional_roles().count(role) > 0;
            if (!known)
                reader.fail(line_of(value), item, "unknown role for a " + build.kind + " build");
            auto cell = value.value<std::string>();
            if (!cell || cell->empty())
                reader.fail(line_of(value), item, "expected a cell name");
            build.roles[role]      = *cell;
            build.role_lines[role] = line_of(value);
        }

        // Every role the build uses
        std::set<std::string> needed = {"flipflop", "latch", "selector", "divider"};
        if (build.kind == "compensated") {
            needed.insert({"td1", "buffer"});
            for (const DistributorPath& path : tree.paths)
                needed.insert(path.levels.begin(), path.levels.end());
            for (const DelayLine& delay : tree.delay_lines)
                needed.insert(delay.role);
            needed.insert(buffer_roles.begin(), buffer_roles.end());
        }
        for (const std::string& role : needed)
            if (!build.roles.count(role))
                reader.fail(build.line, label + "." + role, "role missing");

        for (const std::string& gap : build.gaps) {
            bool used = false;
            for (const auto& [role, cell] : build.roles)
                if (cell == gap) {
                    used = true;
                    if (!is_pass_role(role))
                        reader.fail(line_of(*table.get("gaps")), label + ".gaps",
                                    gap + " is the " + role + " cell; only td1, td2 and delay cells can be wired through");
                }
            if (!used)
                reader.fail(line_of(*table.get("gaps")), label + ".gaps", gap + " is no cell of this build");
        }
        tree.builds.push_back(build);
    }
    int compensated = 0;
    for (const TreeBuild& build : tree.builds)
        compensated += build.kind == "compensated";
    if (compensated != 1)
        reader.fail(line_of(builds), "build", "exactly one compensated build is needed, not " + std::to_string(compensated));
}

// ----------------------------------------------------------------------------
// Clock lines
// ----------------------------------------------------------------------------

struct LineInfo {
    std::string source;    // line it is taken from, empty for a distributor output
    int         step = 0;  // dividers added on the way
    long        line = 0;
    std::string label;
    int         exponent = -1;
};

void check_lines(const Reader& reader, TreeDescription& tree)
{
    std::map<std::string, LineInfo> lines;
    auto define = [&](const std::string& name, LineInfo info) {
        if (name == tree.clock_input || name == negative(tree.clock_input) || lines.count(name))
            reader.fail(info.line, info.label, "clock line " + name + " is named twice");
        lines[name] = info;
    };
    for (const DistributorPath& path : tree.paths) {
        int dividers = std::count(path.levels.begin(), path.levels.end(), std::string("divider"));
        define(path.output, {"", dividers, path.line, "distributor." + path.output, dividers});
    }
    for (const DelayLine& delay : tree.delay_lines)
        define(delay.name, {delay.from, 0, delay.line, "line.name"});
    for (const DividerLine& divider : tree.dividers)
        define(divider.output, {divider.clock, 1, divider.line, "divider.output"});

    // Sources and rates
    for (const DelayLine& delay : tree.delay_lines)
        if (!lines.count(delay.from))
            reader.fail(delay.line, "line.from", delay.from + " is no clock line");
    for (const DividerLine& divider : tree.dividers)
        if (!lines.count(divider.clock))
            reader.fail(divider.line, "divider.clock", divider.clock + " is no clock line");
    std::function<int(const std::string&, size_t)> exponent = [&](const std::string& name, size_t depth) -> int {
        LineInfo& info = lines[name];
        if (info.exponent >= 0)
            return info.exponent;
        if (depth > lines.size())
            reader.fail(info.line, info.label, "clock line " + name + " is taken from itself");
        info.exponent = exponent(info.source, depth + 1) + info.step;
        return info.exponent;
    };
    for (auto& [name, info] : lines)
        exponent(name, 0);

    // Consumers
    std::map<std::string, int> consumers;
    for (const TreeStage& stage : tree.stages)
        consumers[stage.clock] += 1;
    consumers[tree.retimer.clock] += 1;
    for (const DelayLine& delay : tree.delay_lines)
        consumers[delay.from] += 1;
    for (const DividerLine& divider : tree.dividers)
        consumers[divider.clock] += 1;
    for (const auto& [name, info] : lines)
        if (!consumers.count(name))
            reader.fail(info.line, info.label, "clock line " + name + " feeds no stage, retimer, line or divider");

    // Stage clocks
    size_t count = tree.stages.size();
    for (size_t k = 0; k <= count; ++k) {
        const TreeStage& stage = k < count ? tree.stages[k] : tree.retimer;
        std::string label = k < count ? "stage.clock" : "retimer.clock";
        std::string which = k < count ? "stage " + std::to_string(k + 1) : "the retimer";
        auto found = lines.find(stage.clock);
        if (found == lines.end())
            reader.fail(stage.clock_line, label, stage.clock + " is no clock line");
        int needed = static_cast<int>(count - k);
        if (found->second.exponent != needed)
            reader.fail(stage.clock_line, label,
                        which + " runs at " + rate_text(needed) + ", but " + stage.clock + " carries "
                            + rate_text(found->second.exponent));
    }
    for (const DummyLoad& load : tree.loads)
        if (!lines.count(load.clock))
            reader.fail(load.line, "load.line", load.clock + " is no clock line");
}

}  // namespace

// ----------------------------------------------------------------------------
// Description
// ----------------------------------------------------------------------------

const TreeBuild& TreeDescription::build(const std::string& name) const
{
    for (const TreeBuild& candidate : builds)
        if (candidate.name == name)
            return candidate;
    throw InputError(path, 0, "build." + name, "no such build");
}

TreeDescription parse_tree(const std::string& path, const std::string& text)
{
    toml::table top;
    try {
        top = toml::parse(text, path);
    } catch (const toml::parse_error& error) {
        throw InputError(path, static_cast<long>(error.source().begin.line), "", std::string(error.description()));
    }

    Reader          reader(path);
    TreeDescription tree;
    tree.path = path;
    reader.only_keys(top, {"lanes", "stage", "retimer", "module", "distributor", "line", "divider", "load", "build"}, "");

    const toml::node* lanes = top.get("lanes");
    if (!lanes)
        reader.fail(0, "lanes", "missing");
    tree.lanes      = reader.whole(*lanes, "lanes");
    tree.lanes_line = line_of(*lanes);
    read_stages(reader, top, tree);

    const toml::table& retimer = reader.table(top, "retimer", "retimer", 0);
    reader.only_keys(retimer, {"clock", "phase"}, "retimer");
    tree.retimer.line    = line_of(retimer);
    tree.retimer.modules = 1;
    tree.retimer.clock   = reader.name(retimer, "clock", "retimer.clock", tree.retimer.line);
    tree.retimer.phase   = reader.phase(retimer, "phase", "retimer.phase", tree.retimer.line);
    tree.retimer.clock_line = line_of(*retimer.get("clock"));

    read_module(reader, top, tree);
    read_distributor(reader, top, tree);
    read_lines(reader, top, tree);
    check_lines(reader, tree);
    read_builds(reader, top, tree);

    std::set<std::string> load_names;
    for (const DummyLoad& load : tree.loads)
        if (!load_names.insert(load.name).second)
            reader.fail(load.line, "load.name", load.name + " is named twice");
    return tree;
}

TreeDescription load_tree(const std::string& path)
{
    return parse_tree(path, read_whole(path, "cannot read the tree description"));
}

int lane_module(int lane, int stages)
{
    int module = 0;
    for (int position = 0; position + 1 < stages; ++position)
        module = module * 2 + ((lane >> position) & 1);
    return module;
}

int lane_input(int lane, int stages)
{
    return (lane >> (stages - 1)) & 1;
}

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------

const Connection* Instance::pin(const std::string& name) const
{
    for (const Connection& connection : pins)
        if (connection.pin == name)
            return &connection;
    return nullptr;
}

std::vector<std::string> Netlist::nets() const
{
    std::vector<std::string> result;
    std::set<std::string>    seen;
    auto add = [&](const std::string& net) {
        if (!net.empty() && net != kTieLow && net != kTieHigh && seen.insert(net).second)
            result.push_back(net);
    };
    for (const NetlistPort& port : ports) {
        if (port.width == 1)
            add(port.name);
        else
            for (int index = 0; index < port.width; ++index)
                add(bit(port.name, index));
    }
    for (const Instance& instance : instances)
        for (const Connection& connection : instance.pins)
            add(connection.net);
    return result;
}

namespace {

const LibertyGroup* find_cell(const Liberty* liberty, const std::string& name)
{
    if (!liberty)
        return nullptr;
    for (const LibertyGroup* cell : liberty->library().children("cell"))
        if (cell->name() == name)
            return cell;
    return nullptr;
}

const LibertyGroup* find_pin(const LibertyGroup& cell, const std::string& name)
{
    for (const LibertyGroup* pin : cell.children("pin"))
        if (std::find(pin->names.begin(), pin->names.end(), name) != pin->names.end())
            return pin;
    return nullptr;
}

class Builder {
public:
    Builder(const TreeDescription& tree, const TreeBuild& build, const TreeLibraries& libraries)
        : tree_(tree), build_(build), libraries_(libraries)
    {
        netlist_.module = build.module;
        check_cells();
    }

    Netlist compensated();
    Netlist conventional();

private:
    // Cells and their pins
    void check_cells()
    {
        for (const auto& [role, cell] : build_.roles) {
            std::string item = "build." + build_.name + "." + role;
            long        line = build_.role_lines.at(role);
            if (std::find(build_.gaps.begin(), build_.gaps.end(), cell) != build_.gaps.end())
                continue;
            const LibertyGroup* found = find_cell(libraries_.cells, cell);
            if (!found)
                found = find_cell(libraries_.kit, cell);
            if (!found)
                throw InputError(tree_.path, line, item, "cell " + cell + " is in neither Liberty and is no gap");
            const RolePins* pins = role_pins(build_.kind, role);
            for (int output = 0; output < 2; ++output)
                for (const std::string& pin : output ? pins->outputs : pins->inputs) {
                    const LibertyGroup* group = find_pin(*found, pin);
                    std::string direction = output ? "output" : "input";
                    if (!group || group->text("direction") != direction)
                        throw InputError(tree_.path, line, item,
                                         "cell " + cell + " has no " + direction + " pin " + pin + ", which a "
                                             + role + " needs");
                }
        }
    }

    Instance& add(const std::string& name, const std::string& role, const std::string& group)
    {
        if (!names_.insert(name).second)
            throw InputError(tree_.path, 0, name, "instance name is used twice");
        Instance instance;
        instance.name   = name;
        instance.role   = role;
        instance.master = build_.roles.at(role);
        instance.group  = group;
        instance.gap    = std::find(build_.gaps.begin(), build_.gaps.end(), instance.master) != build_.gaps.end();
        netlist_.instances.push_back(instance);
        if (instance.gap
            && std::find(netlist_.gaps.begin(), netlist_.gaps.end(), instance.master) == netlist_.gaps.end())
            netlist_.gaps.push_back(instance.master);
        return netlist_.instances.back();
    }

    static void in(Instance& instance, const std::string& pin, const std::string& net)
    {
        instance.pins.push_back({pin, net, false});
    }

    static void out(Instance& instance, const std::string& pin, const std::string& net)
    {
        instance.pins.push_back({pin, net, true});
    }

    // Positive and negative clock pin nets of a line
    static std::pair<std::string, std::string> clock_of(const std::string& line, Phase phase)
    {
        if (phase == Phase::Crossed)
            return {negative(line), line};
        return {line, negative(line)};
    }

    void pass(const std::string& name, const std::string& role, const std::string& group,
              const std::string& from, Phase phase, const std::string& to)
    {
        auto [positive, negative_leg] = clock_of(from, phase);
        Instance& cell = add(name, role, group);
        in(cell, "A", positive);
        in(cell, "AN", negative_leg);
        out(cell, "Y", to);
        out(cell, "YN", negative(to));
    }

    void storage(const std::string& name, const std::string& role, const std::string& group,
                 const std::string& data, const std::string& data_negative, const std::string& clock,
                 Phase phase, const std::string& q)
    {
        auto [positive, negative_leg] = clock_of(clock, phase);
        Instance& cell = add(name, role, group);
        in(cell, "D", data);
        in(cell, "DN", data_negative);
        in(cell, "CK", positive);
        in(cell, "CKN", negative_leg);
        out(cell, "Q", q);
        out(cell, "QN", negative(q));
    }

    void divider(const std::string& name, const std::string& group, const std::string& clock, const std::string& q)
    {
        storage(name, "divider", group, negative(q), q, clock, Phase::Straight, q);
    }

    void buffers(const std::string& name, const std::string& role, const std::string& group,
                 const std::string& from, const std::string& to)
    {
        Instance& positive = add(name, role, group);
        in(positive, "A", from);
        out(positive, "X", to);
        Instance& negative_leg = add(name + "n", role, group);
        in(negative_leg, "A", negative(from));
        out(negative_leg, "X", negative(to));
    }

    void distributor();
    void load(const DummyLoad& load, const std::string& group);
    void module_compensated(int stage, int index, const std::string& d0, const std::string& d1,
                            const std::string& clock, Phase phase);
    void stage_inputs(int stage, int index, std::string& d0, std::string& d1) const;

    const TreeDescription& tree_;
    const TreeBuild&       build_;
    const TreeLibraries&   libraries_;
    Netlist                netlist_;
    std::set<std::string>  names_;
};

void Builder::distributor()
{
    const std::string group = "Distributor";
    const std::string input = tree_.clock_input;
    auto suffix = [](const std::string& role) { return role == "divider" ? "_div" : "_dly"; };

    // Level a
    for (const DistributorPath& path : tree_.paths) {
        std::string net = level_a_net(tree_, path.output);
        if (names_.count(net + suffix(path.levels[0])))
            continue;
        if (path.levels[0] == "divider")
            divider(net + suffix("divider"), group, input, net);
        else
            pass(net + suffix("delay"), "delay", group, input, Phase::Straight, net);
    }

    // Level b
    for (const DistributorPath& path : tree_.paths) {
        std::string from = level_a_net(tree_, path.output);
        std::string net  = "dccd_b" + path_digits(path.output);
        if (path.levels[1] == "divider")
            divider(net + suffix("divider"), group, from, net);
        else
            pass(net + suffix("delay"), "delay", group, from, Phase::Straight, net);
    }

    // Buffers
    for (const DistributorPath& path : tree_.paths)
        buffers("dccd_buf" + path_digits(path.output), "buffer", group, "dccd_b" + path_digits(path.output),
                path.output);

    // Dummy dividers
    for (const DistributorPath& path : tree_.paths)
        for (const std::string& net : {level_a_net(tree_, path.output), "dccd_b" + path_digits(path.output)}) {
            auto found = tree_.dummy_dividers.find(net);
            std::string base = "dccd_dummy_" + net.substr(5);
            if (found == tree_.dummy_dividers.end() || names_.count(base) || names_.count(base + "_0"))
                continue;
            for (int k = 0; k < found->second; ++k) {
                std::string name = found->second == 1 ? base : base + "_" + std::to_string(k);
                divider(name, group, net, name + "_q");
            }
        }
}

void Builder::load(const DummyLoad& load, const std::string& group)
{
    int index = 0;
    for (const LoadCells& cells : load.cells)
        for (int k = 0; k < cells.count; ++k) {
            std::string name = load.name + "_" + std::to_string(index++);
            if (cells.role == "td1")
                pass(name, "td1", group, load.clock, cells.phase, name + "_y");
            else
                storage(name, cells.role, group, kTieLow, kTieHigh, load.clock, cells.phase, name + "_q");
        }
}

void Builder::stage_inputs(int stage, int index, std::string& d0, std::string& d1) const
{
    if (stage == 1) {
        int stages = static_cast<int>(tree_.stages.size());
        for (int lane = 0; lane < tree_.lanes; ++lane)
            if (lane_module(lane, stages) == index)
                (lane_input(lane, stages) ? d1 : d0) = bit("D", lane);
        return;
    }
    std::string previous = "s" + std::to_string(stage - 1) + "_m";
    d0 = previous + std::to_string(2 * index) + "_y";
    d1 = previous + std::to_string(2 * index + 1) + "_y";
}

void Builder::module_compensated(int stage, int index, const std::string& d0, const std::string& d1,
                                 const std::string& clock, Phase phase)
{
    std::string base  = "s" + std::to_string(stage) + "_m" + std::to_string(index);
    std::string group = "Stage " + std::to_string(stage);

    // A cell crossed against a crossed module clock takes the line straight.
    auto phase_of = [&](const std::string& cell) {
        return (tree_.module_phases.at(cell) == Phase::Crossed) != (phase == Phase::Crossed) ? Phase::Crossed
                                                                                            : Phase::Straight;
    };
    auto d_negative = [](const std::string& data) {
        if (data.back() == ']')
            return data.substr(0, data.find('[')) + "N" + data.substr(data.find('['));
        return negative(data);
    };

    storage(base + "_ffa", "flipflop", group, d0, d_negative(d0), clock, phase_of("ffa"), base + "_a");
    storage(base + "_ffb", "flipflop", group, d1, d_negative(d1), clock, phase_of("ffb"), base + "_b");
    storage(base + "_lat", "latch", group, base + "_b", base + "_bn", clock, phase_of("lat"), base + "_l");
    pass(base + "_td1", "td1", group, clock, phase_of("td1"), base + "_s");

    Instance& sel = add(base + "_sel", "selector", group);
    in(sel, "A", base + "_a");
    in(sel, "AN", base + "_an");
    in(sel, "B", base + "_l");
    in(sel, "BN", base + "_ln");
    in(sel, "S", base + "_s");
    in(sel, "SN", base + "_sn");
    out(sel, "Y", base + "_y");
    out(sel, "YN", base + "_yn");
}

Netlist Builder::compensated()
{
    int stages = static_cast<int>(tree_.stages.size());
    std::string lane_clock = tree_.stages.front().clock;
    netlist_.ports = {
        {"D", false, tree_.lanes},
        {"DN", false, tree_.lanes},
        {tree_.clock_input, false, 1},
        {negative(tree_.clock_input), false, 1},
        {"Q", true, 1},
        {"QN", true, 1},
        {lane_clock, true, 1},
        {negative(lane_clock), true, 1},
    };

    distributor();
    for (const DummyLoad& entry : tree_.loads)
        if (std::find(kPathNames.begin(), kPathNames.end(), entry.clock) != kPathNames.end())
            load(entry, "Distributor dummy loads");
    for (const DelayLine& delay : tree_.delay_lines)
        pass(delay.instance, delay.role, "td2 lines", delay.from, Phase::Straight, delay.name);
    for (const DummyLoad& entry : tree_.loads)
        if (std::find(kPathNames.begin(), kPathNames.end(), entry.clock) == kPathNames.end())
            load(entry, "td2 line dummy loads");
    for (const DividerLine& line : tree_.dividers) {
        divider(line.name, "Divided clocks", line.clock, line.name + "_q");
        buffers(line.name + "_buf", line.buffer, "Divided clocks", line.name + "_q", line.output);
    }

    for (int stage = 1; stage <= stages; ++stage) {
        const TreeStage& entry = tree_.stages[stage - 1];
        for (int index = 0; index < entry.modules; ++index) {
            std::string d0, d1;
            stage_inputs(stage, index, d0, d1);
            module_compensated(stage, index, d0, d1, entry.clock, entry.phase);
        }
    }

    std::string last = "s" + std::to_string(stages) + "_m0_y";
    storage("s" + std::to_string(stages + 1) + "_ret", "flipflop", "Stage " + std::to_string(stages + 1) + " retimer",
            last, negative(last), tree_.retimer.clock, tree_.retimer.phase, "Q");
    return netlist_;
}

Netlist Builder::conventional()
{
    int stages = static_cast<int>(tree_.stages.size());
    std::string lane_clock = tree_.stages.front().clock;
    const std::string reset = "RESET_B";
    netlist_.ports = {
        {"D", false, tree_.lanes},
        {tree_.clock_input, false, 1},
        {reset, false, 1},
        {"Q", true, 1},
        {lane_clock, true, 1},
    };

    // Divider chain, R/2 first
    std::vector<std::pair<std::string, std::string>> divided;
    std::string clock = tree_.clock_input;
    for (int step = 1; step <= stages; ++step) {
        std::string name = "div" + std::to_string(1 << step);
        std::string q    = step == stages ? lane_clock : name + "_q";
        Instance& cell = add(name, "divider", "Divided clocks");
        in(cell, "D", name + "_qn");
        in(cell, "CLK", clock);
        in(cell, "RESET_B", reset);
        out(cell, "Q", q);
        out(cell, "Q_N", name + "_qn");
        divided.push_back({q, name + "_qn"});
        clock = q;
    }

    for (int stage = 1; stage <= stages; ++stage) {
        const TreeStage& entry = tree_.stages[stage - 1];
        auto [module_clock, module_clock_n] = divided[stages - stage];
        auto pin_clock = [&, module_clock = module_clock, module_clock_n = module_clock_n](const std::string& cell) {
            return tree_.module_phases.at(cell) == Phase::Crossed ? module_clock_n : module_clock;
        };
        std::string group = "Stage " + std::to_string(stage);
        for (int index = 0; index < entry.modules; ++index) {
            std::string d0, d1;
            stage_inputs(stage, index, d0, d1);
            std::string base = "s" + std::to_string(stage) + "_m" + std::to_string(index);
            for (const auto& [cell, data] : {std::make_pair(std::string("ffa"), d0), std::make_pair(std::string("ffb"), d1)}) {
                Instance& flop = add(base + "_" + cell, "flipflop", group);
                in(flop, "D", data);
                in(flop, "CLK", pin_clock(cell));
                in(flop, "RESET_B", reset);
                out(flop, "Q", base + "_" + cell.substr(2));
                out(flop, "Q_N", "");
            }
            Instance& latch = add(base + "_lat", "latch", group);
            in(latch, "D", base + "_b");
            in(latch, "GATE", pin_clock("lat"));
            out(latch, "Q", base + "_l");
            Instance& select = add(base + "_sel", "selector", group);
            in(select, "A0", base + "_l");
            in(select, "A1", base + "_a");
            in(select, "S", module_clock);
            out(select, "X", base + "_y");
        }
    }

    Instance& retimer = add("s" + std::to_string(stages + 1) + "_ret", "flipflop",
                            "Stage " + std::to_string(stages + 1) + " retimer");
    in(retimer, "D", "s" + std::to_string(stages) + "_m0_y");
    in(retimer, "CLK", tree_.clock_input);
    in(retimer, "RESET_B", reset);
    out(retimer, "Q", "Q");
    out(retimer, "Q_N", "");
    return netlist_;
}

}  // namespace

Netlist build_netlist(const TreeDescription& tree, const TreeBuild& build, const TreeLibraries& libraries)
{
    Builder builder(tree, build, libraries);
    return build.kind == "compensated" ? builder.compensated() : builder.conventional();
}

// ----------------------------------------------------------------------------
// Loads
// ----------------------------------------------------------------------------

namespace {

double femtofarads_per_unit(const Liberty& liberty)
{
    const LibertyAttribute* unit = liberty.library().attribute("capacitive_load_unit");
    if (!unit || !unit->complex || unit->values.size() != 2)
        throw InputError(liberty.path(), liberty.library().line, "capacitive_load_unit", "missing or not (number, unit)");
    double scale = 0;
    try {
        scale = std::stod(unit->values[0]);
    } catch (const std::exception&) {
        throw InputError(liberty.path(), unit->line, "capacitive_load_unit", "'" + unit->values[0] + "' is no number");
    }
    std::string name = unit->values[1];
    std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
    if (name == "ff")
        return scale;
    if (name == "pf")
        return scale * 1000.0;
    throw InputError(liberty.path(), unit->line, "capacitive_load_unit", "unit '" + unit->values[1] + "' is neither ff nor pf");
}

}  // namespace

double pin_capacitance(const TreeLibraries& libraries, const std::string& cell, const std::string& pin)
{
    for (const Liberty* liberty : {libraries.cells, libraries.kit}) {
        const LibertyGroup* found = find_cell(liberty, cell);
        if (!found)
            continue;
        const LibertyGroup* group = find_pin(*found, pin);
        if (!group)
            throw InputError(liberty->path(), found->line, cell, "has no pin " + pin);
        std::string value = group->text("capacitance");
        if (value.empty())
            throw InputError(liberty->path(), group->line, cell + " " + pin, "pin has no capacitance");
        std::vector<double> numbers = number_list(value, liberty->path(), group->line, cell + " " + pin);
        if (numbers.size() != 1 || numbers[0] < 0)
            throw InputError(liberty->path(), group->line, cell + " " + pin, "capacitance must be one number, not below zero");
        return numbers[0] * femtofarads_per_unit(*liberty);
    }
    throw InputError(libraries.cells ? libraries.cells->path() : "", 0, cell, "cell is in neither Liberty");
}

std::map<std::string, std::optional<double>> net_loads(const Netlist& netlist, const TreeLibraries& libraries)
{
    std::map<std::string, std::string> drivers;
    for (const Instance& instance : netlist.instances)
        for (const Connection& connection : instance.pins)
            if (connection.output && !connection.net.empty())
                drivers[connection.net] = instance.name;

    std::map<std::string, std::optional<double>> loads;
    for (const std::string& net : netlist.nets())
        loads[net] = 0.0;
    for (const Instance& instance : netlist.instances)
        for (const Connection& connection : instance.pins) {
            if (connection.output || !loads.count(connection.net))
                continue;
            auto driver = drivers.find(connection.net);
            if (driver != drivers.end() && driver->second == instance.name)
                continue;
            std::optional<double>& load = loads[connection.net];
            if (instance.gap)
                load.reset();
            else if (load)
                *load += pin_capacitance(libraries, instance.master, connection.pin);
        }
    return loads;
}

// ----------------------------------------------------------------------------
// Writers
// ----------------------------------------------------------------------------

namespace {

const std::string kRule = std::string(76, '=');

std::string notice(const std::string& comment, const std::string& tree_path)
{
    return comment + " Generated by edtree tree from " + tree_path + ". Do not edit.\n";
}

std::string banner(const std::string& comment, const std::string& file, const std::string& about)
{
    return comment + " " + kRule + "\n" + comment + " " + file + " : " + about + "\n" + comment + " " + kRule + "\n";
}

std::string lane_rule(int lanes, int stages)
{
    std::string sum;
    for (int position = 0; position + 1 < stages; ++position) {
        int weight = 1 << (stages - 2 - position);
        if (!sum.empty())
            sum += " + ";
        sum += (weight == 1 ? "" : std::to_string(weight) + "*") + "k[" + std::to_string(position) + "]";
    }
    if (sum.empty())
        sum = "0";
    return "Lane k of D is bit k of each word in time, and lane 0 leaves first. It enters stage-1 module "
           + sum + ", at D0 for k < " + std::to_string(lanes / 2) + " and at D1 otherwise.";
}

// Comment text folded to lines of at most 78 characters
std::string folded(const std::string& comment, const std::string& text)
{
    std::istringstream words(text);
    std::string        word, line, result;
    while (words >> word) {
        if (!line.empty() && line.size() + 1 + word.size() > 78 - comment.size() - 1) {
            result += comment + " " + line + "\n";
            line.clear();
        }
        line += (line.empty() ? "" : " ") + word;
    }
    if (!line.empty())
        result += comment + " " + line + "\n";
    return result;
}

// Each negative leg right after its positive leg
std::vector<std::string> paired(const std::vector<std::string>& nets)
{
    std::set<std::string>    all(nets.begin(), nets.end());
    std::set<std::string>    placed;
    std::vector<std::string> result;
    for (const std::string& net : nets) {
        if (placed.count(net))
            continue;
        std::string base     = net.substr(0, net.size() - 1);
        std::string positive = all.count(base) && negative(base) == net ? base : net;
        for (const std::string& leg : {positive, negative(positive)})
            if (all.count(leg) && placed.insert(leg).second)
                result.push_back(leg);
        if (placed.insert(net).second)
            result.push_back(net);
    }
    return result;
}

std::string spice_net(const std::string& net)
{
    std::string result;
    for (char c : net)
        if (c == '[')
            result += '_';
        else if (c != ']')
            result += c;
    return result;
}

}  // namespace

std::string verilog_netlist(const Netlist& netlist, const TreeDescription& tree, const std::string& notice_text)
{
    std::ostringstream out;
    bool compensated = std::any_of(netlist.ports.begin(), netlist.ports.end(),
                                   [](const NetlistPort& port) { return port.name == "DN"; });
    int  stages = static_cast<int>(tree.stages.size());
    out << notice_text;
    out << banner("//", netlist.module + ".v",
                  std::to_string(tree.lanes) + ":1 binary-tree serialiser, "
                      + (compensated ? "edtree cells, delay-compensated" : "kit cells, conventional"));
    out << folded("//", lane_rule(tree.lanes, stages));
    if (!netlist.gaps.empty()) {
        std::string gaps;
        for (const std::string& gap : netlist.gaps)
            gaps += (gaps.empty() ? "" : ", ") + gap;
        out << folded("//", "Not built yet, so wired through: " + gaps + ".");
    }

    // Ports
    out << "module " << netlist.module << " (";
    for (size_t k = 0; k < netlist.ports.size(); ++k)
        out << (k ? ", " : "") << netlist.ports[k].name;
    out << ");\n\n";
    for (const NetlistPort& port : netlist.ports) {
        std::string range = port.width > 1 ? "[" + std::to_string(port.width - 1) + ":0]" : "";
        char line[160];
        std::snprintf(line, sizeof line, "  %-6s %-6s %s;\n", port.output ? "output" : "input", range.c_str(),
                      port.name.c_str());
        out << line;
    }

    // Wires
    std::set<std::string> ports;
    for (const NetlistPort& port : netlist.ports)
        ports.insert(port.name);
    std::vector<std::string> wires;
    for (const std::string& net : netlist.nets())
        if (!ports.count(net) && net.find('[') == std::string::npos)
            wires.push_back(net);
    out << "\n";
    wires = paired(wires);
    for (size_t k = 0; k < wires.size(); ++k) {
        if (k + 1 < wires.size() && wires[k + 1] == negative(wires[k])) {
            out << "  wire " << wires[k] << ", " << wires[k + 1] << ";\n";
            ++k;
        } else {
            out << "  wire " << wires[k] << ";\n";
        }
    }

    // Instances
    size_t width = 0;
    for (const Instance& instance : netlist.instances)
        width = std::max(width, instance.master.size());
    std::string group;
    for (const Instance& instance : netlist.instances) {
        if (instance.group != group) {
            group = instance.group;
            out << "\n  // " << group << "\n";
        }
        if (instance.gap) {
            const Connection* a  = instance.pin("A");
            const Connection* an = instance.pin("AN");
            const Connection* y  = instance.pin("Y");
            const Connection* yn = instance.pin("YN");
            out << "  // " << instance.name << ": " << instance.master << " is a gap, wired through\n";
            size_t pad = std::max(y->net.size(), yn->net.size());
            out << "  assign " << y->net << std::string(pad - y->net.size(), ' ') << " = " << a->net << ";\n";
            out << "  assign " << yn->net << std::string(pad - yn->net.size(), ' ') << " = " << an->net << ";\n";
            continue;
        }
        // Without keep, Yosys removes the dummy loads, whose outputs are
        // never read.
        if (compensated)
            out << "  (* keep *)\n";
        out << "  " << instance.master << std::string(width - instance.master.size() + 1, ' ') << instance.name << " (";
        for (size_t k = 0; k < instance.pins.size(); ++k)
            out << (k ? ", " : "") << "." << instance.pins[k].pin << "(" << instance.pins[k].net << ")";
        out << ");\n";
    }
    out << "\nendmodule\n";
    return out.str();
}

namespace {

std::string distributor_subckt(const Netlist& netlist, const TreeDescription& tree, const TreeInputs& inputs,
                               const TreeLibraries& libraries)
{
    std::map<std::string, std::string> ports;
    std::vector<std::string> order = {tree.clock_input, negative(tree.clock_input)};
    for (const std::string& path : kPathNames) {
        std::string name = "CK" + path_digits(path);
        ports[path]           = name;
        ports[negative(path)] = name + "N";
        order.push_back(name);
        order.push_back(name + "N");
    }

    std::ostringstream out;
    out << notice("*", inputs.tree_path);
    out << banner("*", "edtree_dccd.spice", "delay-compensated clock distributor");
    out << ".subckt edtree_dccd";
    for (const std::string& port : order)
        out << " " << port;
    out << " VDD VSS\n";

    std::map<std::string, std::vector<std::string>> port_orders;
    for (const Instance& instance : netlist.instances) {
        if (instance.group.rfind("Distributor", 0) != 0)
            continue;
        if (instance.gap)
            throw InputError(inputs.tree_path, 0, instance.name, instance.master + " is a gap and cannot stand in the distributor");
        if (!port_orders.count(instance.master)) {
            bool ours = find_cell(libraries.cells, instance.master) != nullptr;
            std::string cdl = ours ? inputs.cdl + "/" + instance.master + ".cdl" : inputs.kit_cdl;
            if (!std::ifstream(cdl))
                throw InputError(cdl, 0, instance.master, "cannot read the CDL netlist");
            port_orders[instance.master] = netlist_ports(cdl, instance.master);
        }
        out << "X" << instance.name;
        for (const std::string& port : port_orders[instance.master]) {
            if (port == "VDD" || port == "VSS") {
                out << " " << port;
                continue;
            }
            const Connection* connection = instance.pin(port);
            if (!connection || connection->net.empty())
                throw InputError(inputs.cdl, 0, instance.master, "CDL port " + port + " is not connected in " + instance.name);
            std::string net = connection->net;
            if (net == kTieLow)
                net = "VSS";
            else if (net == kTieHigh)
                net = "VDD";
            else if (ports.count(net))
                net = ports[net];
            out << " " << net;
        }
        out << " " << instance.master << "\n";
    }
    out << ".ends edtree_dccd\n";
    return out.str();
}

std::string load_params(const Netlist& netlist, const TreeInputs& inputs, const TreeLibraries& libraries)
{
    std::map<std::string, std::optional<double>> loads = net_loads(netlist, libraries);
    std::ostringstream out;
    out << notice("*", inputs.tree_path);
    out << banner("*", "loads.spice", "typical Liberty pin capacitance per net, in fF");

    std::vector<std::string> nets = paired(netlist.nets());
    std::vector<std::string> unknown;
    std::set<std::string>    names;
    for (const std::string& net : nets) {
        if (!loads.at(net)) {
            unknown.push_back(net);
            continue;
        }
        // ngspice folds case, so two nets that differ only in case would share one parameter.
        std::string name = "load_" + spice_net(net);
        std::string folded_name = name;
        std::transform(folded_name.begin(), folded_name.end(), folded_name.begin(),
                       [](unsigned char c) { return std::tolower(c); });
        if (!names.insert(folded_name).second)
            throw InputError(inputs.tree_path, 0, net, "parameter " + name + " differs from another only in case");
    }
    if (!unknown.empty()) {
        std::string gaps;
        for (const std::string& gap : netlist.gaps)
            gaps += (gaps.empty() ? "" : ", ") + gap;
        std::string list;
        for (const std::string& net : unknown)
            list += " " + net;
        out << folded("*", "Left out, with a pin of a gap cell (" + gaps + "):" + list);
    }
    out << folded("*", "Bus bits D[k] are written D_k.");
    for (const std::string& net : nets) {
        if (!loads.at(net))
            continue;
        char value[64];
        std::snprintf(value, sizeof value, "%.4f", *loads.at(net));
        out << ".param load_" << spice_net(net) << " = " << value << "f\n";
    }
    return out.str();
}

}  // namespace

TreeOutputs build_tree_outputs(const TreeInputs& inputs)
{
    TreeDescription tree    = load_tree(inputs.tree_path);
    Liberty         cells   = Liberty::load(inputs.liberty);
    Liberty         kit     = Liberty::load(inputs.kit_liberty);
    TreeLibraries   libraries{&cells, &kit};
    TreeOutputs     outputs;

    std::string header = notice("//", inputs.tree_path);
    for (const TreeBuild& build : tree.builds) {
        Netlist netlist = build_netlist(tree, build, libraries);
        outputs.files[build.module + ".v"] = verilog_netlist(netlist, tree, header);
        if (build.kind != "compensated")
            continue;
        outputs.files["edtree_dccd.spice"] = distributor_subckt(netlist, tree, inputs, libraries);
        outputs.files["loads.spice"]       = load_params(netlist, inputs, libraries);
        for (const std::string& gap : netlist.gaps) {
            int positions = 0;
            for (const Instance& instance : netlist.instances)
                positions += instance.master == gap;
            outputs.messages.push_back(gap + " is a gap in build " + build.name + ": " + std::to_string(positions)
                                       + " positions wired through, their pins left out of loads.spice");
        }
    }
    return outputs;
}

}  // namespace edtree
