// ============================================================================
// layers.cpp : read the kit's layer properties file
// ============================================================================
#include "layers.hpp"

#include "error.hpp"

#include <cstdlib>
#include <fstream>
#include <sstream>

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
    auto tag = [](const std::string& line, const std::string& name) -> std::string {
        std::string open = "<" + name + ">", close = "</" + name + ">";
        auto begin = line.find(open);
        auto end   = line.find(close);
        if (begin == std::string::npos || end == std::string::npos || end < begin)
            return "";
        return line.substr(begin + open.size(), end - begin - open.size());
    };
    std::string line, pending_name;
    long        number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string name = tag(line, "name");
        if (!name.empty()) {
            auto dot = name.find('.');
            pending_name = dot == std::string::npos ? ""
                         : name.substr(dot + 1) == "drawing" ? name.substr(0, dot) : name;
        }
        std::string source = tag(line, "source");
        if (source.empty() || pending_name.empty())
            continue;
        int layer = 0, datatype = 0;
        char slash = 0;
        std::istringstream fields(source);
        if (!(fields >> layer >> slash >> datatype) || slash != '/')
            throw InputError(path, number, pending_name, "source '" + source + "' is not LAYER/DATATYPE");
        map.add(pending_name, GdsLayer{layer, datatype});
        pending_name.clear();
    }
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
