// ============================================================================
// layers.hpp : kit layer names mapped to GDS numbers
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <utility>

namespace edtree {

struct GdsLayer {
    int layer    = 0;
    int datatype = 0;
    bool operator<(const GdsLayer& other) const
    {
        return std::make_pair(layer, datatype) < std::make_pair(other.layer, other.datatype);
    }
    bool operator==(const GdsLayer& other) const
    {
        return layer == other.layer && datatype == other.datatype;
    }
};

// Names are "Activ" (drawing purpose) or "Metal1.pin", as in the kit's layer
// properties file.
class LayerMap {
public:
    static LayerMap load(const std::string& path);
    static std::string kit_path();

    void     add(const std::string& name, GdsLayer layer);
    GdsLayer lookup(const std::string& name) const;
    bool     has(const std::string& name) const;
    const std::string& source() const { return source_; }

private:
    std::map<std::string, GdsLayer> layers_;
    std::string                     source_;
};

}  // namespace edtree
