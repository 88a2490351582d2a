// ============================================================================
// geometry.cpp : cells of Manhattan shapes on the kit grid
// ============================================================================
#include "geometry.hpp"

#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>

namespace edtree {

Coord to_dbu(double micrometres, const std::string& what)
{
    if (!std::isfinite(micrometres))
        throw std::invalid_argument(what + ": " + number_text(micrometres) + " is not a finite number");
    double nanometres = micrometres * 1000.0;
    if (std::fabs(nanometres) > std::numeric_limits<Coord>::max())
        throw std::invalid_argument(what + ": " + number_text(micrometres)
                                    + " um is too large for a coordinate in nm");
    long rounded = std::lround(nanometres);
    if (std::fabs(nanometres - rounded) > 1e-6 || rounded % kGrid != 0)
        throw std::invalid_argument(what + ": " + number_text(micrometres)
                                    + " um is off the 5 nm grid");
    return static_cast<Coord>(rounded);
}

double to_um(Coord dbu)
{
    return dbu / 1000.0;
}

std::string um_text(Coord dbu)
{
    return number_text(to_um(dbu));
}

Box centred(Coord x, Coord y, Coord width, Coord height)
{
    return Box{x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height};
}

void Cell::add(const std::string& layer, const Box& box)
{
    if (box.empty())
        throw std::logic_error(name_ + ": empty box on " + layer);
    for (Coord value : {box.x0, box.y0, box.x1, box.y1})
        if (value % kGrid != 0)
            throw std::logic_error(name_ + ": off-grid box on " + layer);
    layers_[layer].insert(Rectangle(box.x0, box.y0, box.x1, box.y1));
}

void Cell::add(const std::string& layer, const PolygonSet& shapes)
{
    layers_[layer].insert(shapes);
}

void Cell::label(const std::string& layer, const std::string& text, Coord x, Coord y)
{
    labels_.push_back(Label{layer, text, x, y});
}

const PolygonSet& Cell::shapes(const std::string& layer) const
{
    static const PolygonSet none;
    auto found = layers_.find(layer);
    return found == layers_.end() ? none : found->second;
}

std::vector<Polygon> Cell::polygons(const std::string& layer) const
{
    std::vector<Polygon> result;
    auto found = layers_.find(layer);
    if (found != layers_.end())
        found->second.get(result);
    return result;
}

std::vector<Rectangle> Cell::rectangles(const std::string& layer) const
{
    std::vector<Rectangle> result;
    auto found = layers_.find(layer);
    if (found != layers_.end())
        found->second.get_rectangles(result);
    return result;
}

std::vector<std::string> Cell::layers() const
{
    std::vector<std::string> names;
    for (const auto& entry : layers_)
        if (!entry.second.empty())
            names.push_back(entry.first);
    return names;
}

}  // namespace edtree
