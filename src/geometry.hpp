// ============================================================================
// geometry.hpp : cells of Manhattan shapes on the kit grid
// ============================================================================
#pragma once

#include "text.hpp"

#include <boost/polygon/polygon.hpp>

#include <map>
#include <string>
#include <vector>

namespace edtree {

namespace gtl = boost::polygon;

using Coord        = int;  // database units of 1 nm
using Polygon      = gtl::polygon_90_data<Coord>;
using PolygonSet   = gtl::polygon_90_set_data<Coord>;
using Rectangle    = gtl::rectangle_data<Coord>;

constexpr Coord kGrid = 5;

// Micrometres to database units, refusing values off the 5 nm grid and
// values that are not finite or do not fit a Coord.
Coord to_dbu(double micrometres, const std::string& what);
double to_um(Coord dbu);

// Shortest text of a number, and of a length in um (0.145, 1000).
std::string um_text(Coord dbu);

struct Box {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width()  const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool  empty()  const { return x1 <= x0 || y1 <= y0; }
    bool  contains(Coord x, Coord y) const { return x0 <= x && x <= x1 && y0 <= y && y <= y1; }
    bool  operator==(const Box& other) const
    {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

Box centred(Coord x, Coord y, Coord width, Coord height);

struct Label {
    std::string layer;
    std::string text;
    Coord       x = 0, y = 0;
};

class Cell {
public:
    explicit Cell(std::string name) : name_(std::move(name)) {}

    const std::string& name() const { return name_; }

    void add(const std::string& layer, const Box& box);
    void add(const std::string& layer, const PolygonSet& shapes);
    void label(const std::string& layer, const std::string& text, Coord x, Coord y);

    // Merged outlines; holes are cut open so every polygon is simple.
    std::vector<Polygon>   polygons(const std::string& layer) const;
    std::vector<Rectangle> rectangles(const std::string& layer) const;
    const PolygonSet&      shapes(const std::string& layer) const;
    std::vector<std::string> layers() const;
    const std::vector<Label>& labels() const { return labels_; }

    Box boundary() const { return boundary_; }
    void set_boundary(const Box& box) { boundary_ = box; }

private:
    std::string                       name_;
    std::map<std::string, PolygonSet> layers_;
    std::vector<Label>                labels_;
    Box                               boundary_;
};

}  // namespace edtree
