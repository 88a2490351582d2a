// ============================================================================
// layers.cpp : read the kit's layer properties file
// ============================================================================
#include "layers.hpp"

#include "error.hpp"

#include <cstdlib>
#include <fstream>
#include <regex>

namespace edtree {

std::string LayerMap::kit_path()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw InputError("PDK_ROOT", 0, "", "environment variable is not set");
    return std::string(root) + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp";
}

LayerMap LayerMap::load(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw InputError(path, 0, "", "cannot read layer properties file");

    LayerMap map;
    map.source_ = path;

    // <name>Activ.drawing</name> ... <source>1/0</source>
    static const std::regex name_tag(R"(<name>([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)</name>)");
    static const std::regex source_tag(R"(<source>(\d+)/(\d+)(@\d+)?</source>)");
    std::string line, pending_name;
    long        pending_line = 0, number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::smatch match;
        if (std::regex_search(line, match, name_tag)) {
            std::string layer   = match[1];
            std::string purpose = match[2];
            pending_name = purpose == "drawing" ? layer : layer + "." + purpose;
            pending_line = number;
        }
        if (std::regex_search(line, match, source_tag)) {
            if (pending_name.empty())
                continue;
            map.add(pending_name, GdsLayer{std::stoi(match[1]), std::stoi(match[2])});
            pending_name.clear();
        }
    }
    (void)pending_line;
    if (map.layers_.empty())
        throw InputError(path, 0, "", "no layer found in layer properties file");
    return map;
}

void LayerMap::add(const std::string& name, GdsLayer layer)
{
    layers_.emplace(name, layer);
}

bool LayerMap::has(const std::string& name) const
{
    return layers_.count(name) != 0;
}

GdsLayer LayerMap::lookup(const std::string& name) const
{
    auto found = layers_.find(name);
    if (found == layers_.end())
        throw InputError(source_, 0, name, "unknown layer");
    return found->second;
}

}  // namespace edtree
