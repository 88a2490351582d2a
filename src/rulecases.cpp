// ============================================================================
// rulecases.cpp : windows at and past each rule's limit
// ============================================================================
#include "rulecases.hpp"

#include "error.hpp"
#include "files.hpp"
#include "gds.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace edtree {

namespace {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------------
// Spacing
// ----------------------------------------------------------------------------

constexpr Coord kLine     = 2000;    // length of a line under test
constexpr Coord kEase     = 100;     // slack over every limit not under test
constexpr Coord kTieGap   = 3000;    // substrate tie to the structure under test
constexpr Coord kPartGap  = 800;     // between parts of one window
constexpr Coord kFrame    = 1000;    // window margin around its shapes
constexpr Coord kGap      = 25000;   // free space between windows
constexpr Coord kRowWidth = 150000;  // windows wrap to a new row past this

const char* kTopCell = "rulecases";

// Rounds up to an even number of grid steps, so that centred boxes stay on grid.
Coord even(Coord value)
{
    Coord step = 2 * kGrid;
    return (value + step - 1) / step * step;
}

Box corner(Coord x, Coord y, Coord width, Coord height)
{
    return Box{x, y, x + width, y + height};
}

// ----------------------------------------------------------------------------
// Sketch of one window in its own coordinates
// ----------------------------------------------------------------------------

struct Part {
    std::string layer;
    Box         box;
};

class Sketch {
public:
    void add(const std::string& layer, const Box& box)
    {
        if (box.empty())
            throw std::logic_error("rule case: empty box on " + layer);
        parts_.push_back(Part{layer, box});
    }

    Box extent() const
    {
        Box all = parts_.front().box;
        for (const Part& part : parts_) {
            all.x0 = std::min(all.x0, part.box.x0);
            all.y0 = std::min(all.y0, part.box.y0);
            all.x1 = std::max(all.x1, part.box.x1);
            all.y1 = std::max(all.y1, part.box.y1);
        }
        return all;
    }

    const std::vector<Part>& parts() const { return parts_; }

private:
    std::vector<Part> parts_;
};

// ----------------------------------------------------------------------------
// Sizes of the parts that are not under test
// ----------------------------------------------------------------------------

struct Sizes {
    Coord cont;          // Cont side
    Coord diffusion;     // Activ side around one Cont
    Coord contact_pad;   // Metal1 side over one Cont
    Coord via;           // Via1 side
    Coord via_pad;       // Metal1 and Metal2 side over one Via1
    Coord gate;          // gate length
    Coord endcap;        // GatPoly beyond Activ
    Coord drain;         // source or drain holding a Cont
    Coord bare_drain;    // source or drain without a Cont
    Coord gate_to_cont;  // gate edge to Cont on Activ
    Coord implant;       // pSD beyond P+ Activ
    Coord well;          // NWell beyond Activ
    Coord side;          // sides of a line that ends in an end cap
};

// Side of a square pad of at least the given area, with some slack.
Coord side_for_area(double area_um2, Coord least)
{
    Coord side = static_cast<Coord>(std::ceil(std::sqrt(area_um2 * 1.25) * 1000.0));
    return even(std::max(side, least));
}

// Length of a line of the given width and at least the given area, with some slack.
Coord length_for_area(double area_um2, Coord width)
{
    return even(static_cast<Coord>(std::ceil(area_um2 * 1.25 * 1e6 / width)));
}

Sizes sizes_from(const RuleTable& rules)
{
    double metal_area = std::max(rules.area_um2("M1.d"), rules.area_um2("M2.d"));
    Coord  via_margin = std::max(rules.dbu("V1.c1"), rules.dbu("M2.c1")) + kEase;

    Sizes size;
    size.cont         = rules.dbu("Cnt.a");
    size.diffusion    = even(size.cont + 2 * (rules.dbu("Cnt.c") + kEase));
    size.contact_pad  = side_for_area(rules.area_um2("M1.d"),
                                      even(size.cont + 2 * (rules.dbu("M1.c1") + kEase)));
    size.via          = rules.dbu("V1.a");
    size.via_pad      = side_for_area(metal_area, even(size.via + 2 * via_margin));
    size.gate         = rules.dbu("Gat.a");
    size.endcap       = rules.dbu("Gat.c") + kEase;
    size.gate_to_cont = rules.dbu("Cnt.f") + kEase;
    size.drain        = size.gate_to_cont + size.cont + rules.dbu("Cnt.c") + kEase;
    size.bare_drain   = rules.dbu("Act.c") + kEase;
    size.implant      = rules.dbu("pSD.c") + kEase;
    size.well         = rules.dbu("NW.c") + kEase;

    // Below every end cap rule, so that both sides count as sides and not as ends.
    Coord endcap = std::min({rules.dbu("M1.c1"), rules.dbu("V1.c1"), rules.dbu("M2.c1")});
    size.side    = std::max({endcap / 2 / kGrid * kGrid, rules.dbu("V1.c"), rules.dbu("M2.c")});
    if (size.side >= endcap)
        throw InputError(rules.path(), 0, "M1.c1", "end cap leaves no room for a narrower side");
    return size;
}

// ----------------------------------------------------------------------------
// Parts
// ----------------------------------------------------------------------------

class Drawer {
public:
    explicit Drawer(const RuleTable& rules) : rules_(rules), size_(sizes_from(rules)) {}

    // One window; value is the dimension under test, already moved past the limit.
    void draw(Sketch& sketch, const std::string& rule, Coord value, bool past) const;
    bool knows(const std::string& rule) const { return windows().count(rule) != 0; }

private:
    using Window = void (Drawer::*)(Sketch&, Coord, bool) const;
    static const std::map<std::string, Window>& windows();

    Coord dbu(const char* rule) const { return rules_.dbu(rule); }

    // Cont with its lower left corner at (x, y), under a Metal1 pad.
    void contact(Sketch& sketch, Coord x, Coord y, Coord side) const
    {
        sketch.add("Cont", corner(x, y, side, side));
        Coord middle_x = x + size_.cont / 2;
        Coord middle_y = y + size_.cont / 2;
        sketch.add("Metal1", centred(middle_x, middle_y, size_.contact_pad, size_.contact_pad));
    }

    // Contacted Activ centred at (x, y), P+ with pSD or else N+.
    void diffusion(Sketch& sketch, Coord x, Coord y, bool p_type) const
    {
        sketch.add("Activ", centred(x, y, size_.diffusion, size_.diffusion));
        contact(sketch, x - size_.cont / 2, y - size_.cont / 2, size_.cont);
        if (p_type) {
            Coord implant = size_.diffusion + 2 * size_.implant;
            sketch.add("pSD", centred(x, y, implant, implant));
        }
    }

    void substrate_tie(Sketch& sketch, Coord x, Coord y) const { diffusion(sketch, x, y, true); }

    // N+ tie centred at (x, y); the caller draws the NWell around it.
    void well_tie(Sketch& sketch, Coord x, Coord y) const { diffusion(sketch, x, y, false); }

    // The usual substrate tie, left of the structure under test.
    void tie_left(Sketch& sketch) const { substrate_tie(sketch, -kTieGap, 0); }

    struct Transistor {
        Coord length;
        Coord width;
        Coord drain_left;
        Coord drain_right;
        Coord cap_low;
        Coord cap_high;
        bool  contact_left;
        bool  contact_right;
    };

    // Gate over x 0..length, channel over y -width/2..width/2.
    void transistor(Sketch& sketch, const Transistor& device) const
    {
        Coord half  = device.width / 2;
        Coord right = device.length + device.drain_right;
        Coord top   = half + device.cap_high;
        Coord low   = -size_.cont / 2;
        sketch.add("Activ", Box{-device.drain_left, -half, right, half});
        sketch.add("GatPoly", Box{0, -half - device.cap_low, device.length, top});
        if (device.contact_left)
            contact(sketch, -size_.gate_to_cont - size_.cont, low, size_.cont);
        if (device.contact_right)
            contact(sketch, device.length + size_.gate_to_cont, low, size_.cont);
    }

    Transistor plain_transistor() const
    {
        return Transistor{size_.gate, size_.diffusion, size_.drain, size_.drain,
                          size_.endcap, size_.endcap, true, true};
    }

    // Two rectangles of one layer side by side, space apart.
    void pair(Sketch& sketch, const char* layer, Coord width, Coord height, Coord space) const
    {
        sketch.add(layer, corner(-width, -height / 2, width, height));
        sketch.add(layer, corner(space, -height / 2, width, height));
    }

    // Rectangle of exactly the area of the rule, or one grid step shorter.
    void area_window(Sketch& sketch, const char* rule, const char* layer, const char* width_rule,
                     bool past) const;

    // Windows, one per rule
    void activ_width(Sketch&, Coord, bool) const;
    void activ_space(Sketch&, Coord, bool) const;
    void activ_extension(Sketch&, Coord, bool) const;
    void gate_width(Sketch&, Coord, bool) const;
    void gate_space(Sketch&, Coord, bool) const;
    void gate_endcap(Sketch&, Coord, bool) const;
    void gate_to_activ(Sketch&, Coord, bool) const;
    void cont_size(Sketch&, Coord, bool) const;
    void cont_space(Sketch&, Coord, bool) const;
    void activ_around_cont(Sketch&, Coord, bool) const;
    void gate_around_cont(Sketch&, Coord, bool) const;
    void gate_cont_to_activ(Sketch&, Coord, bool) const;
    void activ_cont_to_gate(Sketch&, Coord, bool) const;
    void metal1_width(Sketch&, Coord, bool) const;
    void metal1_space(Sketch&, Coord, bool) const;
    void metal1_endcap(Sketch&, Coord, bool) const;
    void metal1_area(Sketch&, Coord, bool) const;
    void via1_size(Sketch&, Coord, bool) const;
    void via1_space(Sketch&, Coord, bool) const;
    void metal1_around_via(Sketch&, Coord, bool) const;
    void metal1_via_endcap(Sketch&, Coord, bool) const;
    void metal2_width(Sketch&, Coord, bool) const;
    void metal2_space(Sketch&, Coord, bool) const;
    void metal2_around_via(Sketch&, Coord, bool) const;
    void metal2_via_endcap(Sketch&, Coord, bool) const;
    void metal2_area(Sketch&, Coord, bool) const;
    void well_around_pactiv(Sketch&, Coord, bool) const;
    void well_to_nactiv(Sketch&, Coord, bool) const;
    void implant_around_pactiv(Sketch&, Coord, bool) const;
    void implant_around_pgate(Sketch&, Coord, bool) const;
    void implant_to_ngate(Sketch&, Coord, bool) const;
    void well_tie_distance(Sketch&, Coord, bool) const;
    void substrate_tie_distance(Sketch&, Coord, bool) const;

    const RuleTable& rules_;
    Sizes            size_;
};

const std::map<std::string, Drawer::Window>& Drawer::windows()
{
    static const std::map<std::string, Window> table = {
        {"Act.a",  &Drawer::activ_width},
        {"Act.b",  &Drawer::activ_space},
        {"Act.c",  &Drawer::activ_extension},
        {"Gat.a",  &Drawer::gate_width},
        {"Gat.b",  &Drawer::gate_space},
        {"Gat.c",  &Drawer::gate_endcap},
        {"Gat.d",  &Drawer::gate_to_activ},
        {"Cnt.a",  &Drawer::cont_size},
        {"Cnt.b",  &Drawer::cont_space},
        {"Cnt.c",  &Drawer::activ_around_cont},
        {"Cnt.d",  &Drawer::gate_around_cont},
        {"Cnt.e",  &Drawer::gate_cont_to_activ},
        {"Cnt.f",  &Drawer::activ_cont_to_gate},
        {"M1.a",   &Drawer::metal1_width},
        {"M1.b",   &Drawer::metal1_space},
        {"M1.c1",  &Drawer::metal1_endcap},
        {"M1.d",   &Drawer::metal1_area},
        {"V1.a",   &Drawer::via1_size},
        {"V1.b",   &Drawer::via1_space},
        {"V1.c",   &Drawer::metal1_around_via},
        {"V1.c1",  &Drawer::metal1_via_endcap},
        {"M2.a",   &Drawer::metal2_width},
        {"M2.b",   &Drawer::metal2_space},
        {"M2.c",   &Drawer::metal2_around_via},
        {"M2.c1",  &Drawer::metal2_via_endcap},
        {"M2.d",   &Drawer::metal2_area},
        {"NW.c",   &Drawer::well_around_pactiv},
        {"NW.d",   &Drawer::well_to_nactiv},
        {"pSD.c",  &Drawer::implant_around_pactiv},
        {"pSD.i",  &Drawer::implant_around_pgate},
        {"pSD.j",  &Drawer::implant_to_ngate},
        {"LU.a",   &Drawer::well_tie_distance},
        {"LU.b",   &Drawer::substrate_tie_distance},
    };
    return table;
}

void Drawer::draw(Sketch& sketch, const std::string& rule, Coord value, bool past) const
{
    (this->*windows().at(rule))(sketch, value, past);
}

// ----------------------------------------------------------------------------
// Activ and GatPoly
// ----------------------------------------------------------------------------

// Bare N+ strip.
void Drawer::activ_width(Sketch& sketch, Coord width, bool) const
{
    sketch.add("Activ", corner(0, -kLine / 2, width, kLine));
    tie_left(sketch);
}

void Drawer::activ_space(Sketch& sketch, Coord space, bool) const
{
    pair(sketch, "Activ", size_.diffusion, 2 * size_.diffusion, space);
    tie_left(sketch);
}

// NFET whose left source ends short of a Cont.
void Drawer::activ_extension(Sketch& sketch, Coord extension, bool) const
{
    Transistor device = plain_transistor();
    device.drain_left   = extension;
    device.contact_left = false;
    transistor(sketch, device);
    tie_left(sketch);
}

// GatPoly lines on field.
void Drawer::gate_width(Sketch& sketch, Coord width, bool) const
{
    sketch.add("GatPoly", corner(0, -kLine / 2, width, kLine));
    tie_left(sketch);
}

void Drawer::gate_space(Sketch& sketch, Coord space, bool) const
{
    pair(sketch, "GatPoly", 2 * size_.gate, 2 * size_.diffusion, space);
    tie_left(sketch);
}

void Drawer::gate_endcap(Sketch& sketch, Coord endcap, bool) const
{
    Transistor device = plain_transistor();
    device.cap_high = endcap;
    transistor(sketch, device);
    tie_left(sketch);
}

// Field GatPoly beside bare N+ Activ.
void Drawer::gate_to_activ(Sketch& sketch, Coord space, bool) const
{
    Coord side = size_.diffusion;
    sketch.add("Activ", corner(-side, -side, side, 2 * side));
    sketch.add("GatPoly", corner(space, -side, 2 * size_.gate, 2 * side));
    tie_left(sketch);
}

// ----------------------------------------------------------------------------
// Cont
// ----------------------------------------------------------------------------

void Drawer::cont_size(Sketch& sketch, Coord side, bool) const
{
    sketch.add("Activ", centred(0, 0, size_.diffusion, size_.diffusion));
    contact(sketch, -size_.cont / 2, -size_.cont / 2, side);
    tie_left(sketch);
}

void Drawer::cont_space(Sketch& sketch, Coord space, bool) const
{
    Coord margin = (size_.diffusion - size_.cont) / 2;
    Coord low    = -size_.cont;
    Coord high   = space + size_.cont;
    Coord half   = size_.diffusion / 2;
    sketch.add("Activ", Box{-half, low - margin, half, high + margin});
    contact(sketch, -size_.cont / 2, low, size_.cont);
    contact(sketch, -size_.cont / 2, space, size_.cont);
    tie_left(sketch);
}

void Drawer::activ_around_cont(Sketch& sketch, Coord enclosure, bool) const
{
    sketch.add("Activ", centred(0, 0, size_.diffusion, size_.diffusion));
    contact(sketch, -size_.diffusion / 2 + enclosure, -size_.cont / 2, size_.cont);
    tie_left(sketch);
}

// Contacted GatPoly pad on field.
void Drawer::gate_around_cont(Sketch& sketch, Coord enclosure, bool) const
{
    sketch.add("GatPoly", centred(0, 0, size_.diffusion, size_.diffusion));
    contact(sketch, -size_.diffusion / 2 + enclosure, -size_.cont / 2, size_.cont);
    tie_left(sketch);
}

// NFET whose gate, as wide as its Cont needs, runs straight on to the Cont.
void Drawer::gate_cont_to_activ(Sketch& sketch, Coord space, bool) const
{
    Coord length = even(size_.cont + 2 * (dbu("Cnt.d") + kEase));
    Coord half   = size_.diffusion / 2;
    Coord cap    = space + size_.cont + dbu("Cnt.d") + kEase;
    Transistor device{length, size_.diffusion, size_.bare_drain, size_.bare_drain,
                      size_.endcap, cap, false, false};
    transistor(sketch, device);
    contact(sketch, (length - size_.cont) / 2, half + space, size_.cont);
    tie_left(sketch);
}

// NFET with its drain Cont close to the gate; the source Cont moves away so
// that the two Metal1 pads keep their space.
void Drawer::activ_cont_to_gate(Sketch& sketch, Coord space, bool) const
{
    Coord cnt_c = dbu("Cnt.c") + kEase;
    Transistor device = plain_transistor();
    device.drain_left    = size_.drain + size_.contact_pad;
    device.drain_right   = space + size_.cont + cnt_c;
    device.contact_left  = false;
    device.contact_right = false;
    transistor(sketch, device);
    contact(sketch, -device.drain_left + cnt_c, -size_.cont / 2, size_.cont);
    contact(sketch, size_.gate + space, -size_.cont / 2, size_.cont);
    tie_left(sketch);
}

// ----------------------------------------------------------------------------
// Metal1, Via1 and Metal2
// ----------------------------------------------------------------------------

void Drawer::metal1_width(Sketch& sketch, Coord width, bool) const
{
    sketch.add("Metal1", corner(0, -kLine / 2, width, kLine));
    tie_left(sketch);
}

// Lines kept below the width that brings in the wide-line space rule.
void Drawer::metal1_space(Sketch& sketch, Coord space, bool) const
{
    pair(sketch, "Metal1", dbu("M1.a") + kEase, 2 * size_.diffusion, space);
    tie_left(sketch);
}

// Metal1 line over the Cont of an N+ diffusion, ending close below it.
void Drawer::metal1_endcap(Sketch& sketch, Coord endcap, bool) const
{
    sketch.add("Activ", centred(0, 0, size_.diffusion, size_.diffusion));
    sketch.add("Cont", centred(0, 0, size_.cont, size_.cont));
    Coord width  = size_.cont + 2 * size_.side;
    Coord length = length_for_area(rules_.area_um2("M1.d"), width);
    sketch.add("Metal1", corner(-width / 2, -size_.cont / 2 - endcap, width, length));
    tie_left(sketch);
}

void Drawer::area_window(Sketch& sketch, const char* rule, const char* layer,
                         const char* width_rule, bool past) const
{
    long  area  = std::lround(rules_.area_um2(rule) * 1e6);
    Coord least = std::max(dbu(width_rule),
                           static_cast<Coord>(std::ceil(std::sqrt(static_cast<double>(area)))));
    least = (least + kGrid - 1) / kGrid * kGrid;
    for (Coord width = least; width <= 2 * least; width += kGrid) {
        if (area % width != 0 || (area / width) % kGrid != 0)
            continue;
        Coord height = static_cast<Coord>(area / width) - (past ? kGrid : 0);
        sketch.add(layer, corner(0, -height / kGrid / 2 * kGrid, width, height));
        tie_left(sketch);
        return;
    }
    throw InputError(rules_.path(), 0, rule, "area is no product of two grid lengths");
}

void Drawer::metal1_area(Sketch& sketch, Coord, bool past) const
{
    area_window(sketch, "M1.d", "Metal1", "M1.a", past);
}

void Drawer::via1_size(Sketch& sketch, Coord side, bool) const
{
    sketch.add("Via1", corner(-size_.via / 2, -size_.via / 2, side, side));
    sketch.add("Metal1", centred(0, 0, size_.via_pad, size_.via_pad));
    sketch.add("Metal2", centred(0, 0, size_.via_pad, size_.via_pad));
    tie_left(sketch);
}

void Drawer::via1_space(Sketch& sketch, Coord space, bool) const
{
    Coord margin = (size_.via_pad - size_.via) / 2;
    Coord half   = size_.via_pad / 2;
    Box   pads{-half, -size_.via - margin, half, space + size_.via + margin};
    sketch.add("Via1", corner(-size_.via / 2, -size_.via, size_.via, size_.via));
    sketch.add("Via1", corner(-size_.via / 2, space, size_.via, size_.via));
    sketch.add("Metal1", pads);
    sketch.add("Metal2", pads);
    tie_left(sketch);
}

// Metal1 short of the Via1 on its left side only.
void Drawer::metal1_around_via(Sketch& sketch, Coord enclosure, bool) const
{
    Coord half = size_.via_pad / 2;
    sketch.add("Via1", centred(0, 0, size_.via, size_.via));
    sketch.add("Metal1", Box{-size_.via / 2 - enclosure, -half, half, half});
    sketch.add("Metal2", centred(0, 0, size_.via_pad, size_.via_pad));
    tie_left(sketch);
}

void Drawer::metal1_via_endcap(Sketch& sketch, Coord endcap, bool) const
{
    Coord width  = size_.via + 2 * size_.side;
    Coord length = length_for_area(rules_.area_um2("M1.d"), width);
    sketch.add("Via1", centred(0, 0, size_.via, size_.via));
    sketch.add("Metal1", corner(-width / 2, -size_.via / 2 - endcap, width, length));
    sketch.add("Metal2", centred(0, 0, size_.via_pad, size_.via_pad));
    tie_left(sketch);
}

void Drawer::metal2_width(Sketch& sketch, Coord width, bool) const
{
    sketch.add("Metal2", corner(0, -kLine / 2, width, kLine));
    tie_left(sketch);
}

void Drawer::metal2_space(Sketch& sketch, Coord space, bool) const
{
    pair(sketch, "Metal2", dbu("M2.a") + kEase, 2 * size_.diffusion, space);
    tie_left(sketch);
}

void Drawer::metal2_around_via(Sketch& sketch, Coord enclosure, bool) const
{
    Coord half = size_.via_pad / 2;
    sketch.add("Via1", centred(0, 0, size_.via, size_.via));
    sketch.add("Metal1", centred(0, 0, size_.via_pad, size_.via_pad));
    sketch.add("Metal2", Box{-size_.via / 2 - enclosure, -half, half, half});
    tie_left(sketch);
}

void Drawer::metal2_via_endcap(Sketch& sketch, Coord endcap, bool) const
{
    Coord width  = size_.via + 2 * size_.side;
    Coord length = length_for_area(rules_.area_um2("M2.d"), width);
    sketch.add("Via1", centred(0, 0, size_.via, size_.via));
    sketch.add("Metal1", centred(0, 0, size_.via_pad, size_.via_pad));
    sketch.add("Metal2", corner(-width / 2, -size_.via / 2 - endcap, width, length));
    tie_left(sketch);
}

void Drawer::metal2_area(Sketch& sketch, Coord, bool past) const
{
    area_window(sketch, "M2.d", "Metal2", "M2.a", past);
}

// ----------------------------------------------------------------------------
// NWell and pSD
// ----------------------------------------------------------------------------

// Centre of a well tie right of P+ Activ that ends at right_of.
Coord well_tie_x(const Sizes& size, Coord right_of)
{
    return even(right_of + size.implant + kPartGap + size.diffusion / 2);
}

void Drawer::well_around_pactiv(Sketch& sketch, Coord enclosure, bool) const
{
    Coord half = size_.diffusion / 2;
    Coord tie  = well_tie_x(size_, half);
    diffusion(sketch, 0, 0, true);
    well_tie(sketch, tie, 0);
    Coord well = size_.well;
    sketch.add("NWell", Box{-half - enclosure, -half - well, tie + half + well, half + well});
    tie_left(sketch);
}

// N+ diffusion outside an NWell that holds its own well tie.
void Drawer::well_to_nactiv(Sketch& sketch, Coord space, bool) const
{
    Coord half = size_.diffusion / 2;
    diffusion(sketch, -half, 0, false);
    well_tie(sketch, space + size_.well + half, 0);
    Coord well = size_.well;
    sketch.add("NWell", Box{space, -half - well, space + 2 * (well + half), half + well});
    tie_left(sketch);
}

void Drawer::implant_around_pactiv(Sketch& sketch, Coord enclosure, bool) const
{
    Coord half = size_.diffusion / 2;
    Coord tie  = well_tie_x(size_, half);
    sketch.add("Activ", centred(0, 0, size_.diffusion, size_.diffusion));
    contact(sketch, -size_.cont / 2, -size_.cont / 2, size_.cont);
    Coord implant = half + size_.implant;
    Coord well    = half + size_.well;
    sketch.add("pSD", Box{-half - enclosure, -implant, implant, implant});
    well_tie(sketch, tie, 0);
    sketch.add("NWell", Box{-well, -well, tie + well, well});
    tie_left(sketch);
}

// PFET in NWell whose pSD ends close above the gate.
void Drawer::implant_around_pgate(Sketch& sketch, Coord enclosure, bool) const
{
    Transistor device = plain_transistor();
    Coord half  = device.width / 2;
    Coord left  = -device.drain_left;
    Coord right = device.length + device.drain_right;
    Coord tie   = well_tie_x(size_, right);
    transistor(sketch, device);
    sketch.add("pSD", Box{left - size_.implant, -half - std::max(size_.implant, enclosure + kEase),
                          right + size_.implant, half + enclosure});
    well_tie(sketch, tie, 0);
    Coord top = std::max(half + size_.well, half + device.cap_high + kEase);
    sketch.add("NWell", Box{left - size_.well, -top, tie + size_.diffusion / 2 + size_.well, top});
    tie_left(sketch);
}

// NFET under the pSD of its own substrate tie.
void Drawer::implant_to_ngate(Sketch& sketch, Coord space, bool) const
{
    Transistor device = plain_transistor();
    Coord half   = device.width / 2;
    Coord middle = even(device.length) / 2;
    transistor(sketch, device);
    Coord implant_low = half + space;
    substrate_tie(sketch, middle, implant_low + size_.implant + size_.diffusion / 2);
    tie_left(sketch);
}

// ----------------------------------------------------------------------------
// Latch-up
// ----------------------------------------------------------------------------

// NWell strip with a well tie at its left end and P+ Activ ending the rule's
// distance from the tie.
void Drawer::well_tie_distance(Sketch& sketch, Coord distance, bool) const
{
    Coord half    = size_.diffusion / 2;
    Coord far     = half + distance;
    Coord implant = size_.implant;
    Coord well    = size_.well;
    well_tie(sketch, 0, 0);
    sketch.add("Activ", Box{far - size_.diffusion, -half, far, half});
    contact(sketch, far - half - size_.cont / 2, -size_.cont / 2, size_.cont);
    Coord near    = far - size_.diffusion;
    sketch.add("pSD", Box{near - implant, -half - implant, far + implant, half + implant});
    sketch.add("NWell", Box{-half - well, -half - well, far + well, half + well});
    tie_left(sketch);
}

// Substrate tie and an N+ diffusion whose near edge lies the rule's distance away.
void Drawer::substrate_tie_distance(Sketch& sketch, Coord distance, bool) const
{
    Coord half   = size_.diffusion / 2;
    Coord centre = half + distance + half;
    substrate_tie(sketch, 0, 0);
    sketch.add("Activ", centred(centre, 0, size_.diffusion, size_.diffusion));
    contact(sketch, centre - size_.cont / 2, -size_.cont / 2, size_.cont);
}

// ----------------------------------------------------------------------------
// Output
// ----------------------------------------------------------------------------

struct Placed {
    std::string rule;
    bool        past;
    Box         box;
};

std::string manifest(const std::vector<Placed>& windows, const RuleTable& rules)
{
    std::ostringstream out;
    out << "# Generated by `edtree rulecases` from " << rules.path() << "; do not edit.\n"
        << "# rule    case   x0 y0 x1 y1 of the window, um\n";
    for (const Placed& window : windows) {
        char line[160];
        std::snprintf(line, sizeof line, "%-8s  %-4s  %.3f %.3f %.3f %.3f\n",
                      window.rule.c_str(), window.past ? "past" : "at",
                      to_um(window.box.x0), to_um(window.box.y0),
                      to_um(window.box.x1), to_um(window.box.y1));
        out << line;
    }
    return out.str();
}

}  // namespace

// ----------------------------------------------------------------------------
// Rule cases
// ----------------------------------------------------------------------------

void write_rulecases(const std::string& prefix, const RuleTable& rules, const LayerMap& layers)
{
    Drawer drawer(rules);

    // Every rule of the generator, in table order, and no other
    std::vector<std::string> names;
    for (const RuleSpec& spec : rule_specs()) {
        if (!rules.has(spec.name))
            throw InputError(rules.path(), 0, spec.name, "rule missing from rule table");
        if (!drawer.knows(spec.name))
            throw InputError(rules.path(), 0, spec.name, "no rule case is drawn for this rule");
        names.push_back(spec.name);
    }
    for (const std::string& name : rules.names())
        if (std::find(names.begin(), names.end(), name) == names.end())
            throw InputError(rules.path(), 0, name, "no rule case is drawn for this rule");

    Cell top(kTopCell);
    std::vector<Placed> placed;
    Coord x = 0, y = 0, row_height = 0;
    for (const std::string& name : names) {
        RuleKind kind  = rule_spec(name).kind;
        Coord    limit = kind == RuleKind::Area ? 0 : rules.dbu(name);
        for (bool past : {true, false}) {
            Coord value = limit;
            if (past)
                value += kind == RuleKind::Distance ? kGrid : -kGrid;

            Sketch sketch;
            drawer.draw(sketch, name, value, past);
            Box extent = sketch.extent();

            if (x > 0 && x + extent.width() + 2 * kFrame > kRowWidth) {
                x = 0;
                y += row_height + kGap;
                row_height = 0;
            }
            Coord shift_x = x + kFrame - extent.x0;
            Coord shift_y = y + kFrame - extent.y0;
            for (const Part& part : sketch.parts()) {
                const Box& box = part.box;
                top.add(part.layer, Box{box.x0 + shift_x, box.y0 + shift_y,
                                        box.x1 + shift_x, box.y1 + shift_y});
            }
            Box frame{x, y, x + extent.width() + 2 * kFrame, y + extent.height() + 2 * kFrame};
            placed.push_back(Placed{name, past, frame});

            x += frame.width() + kGap;
            row_height = std::max(row_height, frame.height());
        }
    }

    write_gds(prefix + ".gds", kTopCell, {&top}, layers);
    write_atomic(prefix + ".windows", manifest(placed, rules));
}

}  // namespace edtree
