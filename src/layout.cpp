// ============================================================================
// layout.cpp : transistor row layout of one cell
// ============================================================================
#include "layout.hpp"

#include "cell_template.hpp"
#include "error.hpp"

#include <algorithm>
#include <array>
#include <climits>
#include <cstdint>
#include <cstdlib>
#include <functional>
#include <map>
#include <optional>
#include <set>

namespace edtree {

namespace {

// ----------------------------------------------------------------------------
// Derived dimensions
// ----------------------------------------------------------------------------

struct Dimensions {
    Coord pitch;           // column pitch, one site
    Coord track_pitch;     // Metal2 tracks
    Coord contact;         // Cnt.a
    Coord contact_space;   // Cnt.b
    Coord active_cover;    // Cnt.c
    Coord poly_cover;      // Cnt.d
    Coord poly_contact_to_active;  // Cnt.e
    Coord endcap;          // Gat.c
    Coord metal1_width;    // column strips, wide enough for Via1
    Coord metal1_space;    // M1.b
    Coord metal1_endcap;   // M1.c1
    Coord metal1_least_height;     // from M1.d
    Coord via;             // V1.a
    Coord via_metal1_side; // V1.c
    Coord via_metal1_end;  // V1.c1
    Coord via_metal2_side; // M2.c
    Coord via_metal2_end;  // M2.c1
    Coord metal2_space;    // M2.b
    Coord stub_half;       // half length of a one-column Metal2 pin, from M2.d
    Coord rail_half;
    Coord n_bottom;        // N active bottom edge
    Coord p_top;           // P active top edge
    Coord n_top_limit;     // highest N active edge (NW.d, pSD.j)
    Coord p_bottom_limit;  // lowest P active edge (NW.c, pSD.i)
    Coord n_metal_floor;   // lowest Metal1 of a net other than VSS
    Coord p_metal_ceiling; // highest Metal1 of a net other than VDD
};

Coord snap_down(Coord value)
{
    Coord remainder = ((value % kGrid) + kGrid) % kGrid;
    return value - remainder;
}

Coord snap_up(Coord value)
{
    return -snap_down(-value);
}

Dimensions dimensions(const RuleTable& rules)
{
    const CellTemplate& t = cell_template();
    Dimensions d{};
    d.pitch          = t.site_width;
    d.track_pitch    = t.track_pitch;
    d.contact        = rules.dbu("Cnt.a");
    d.contact_space  = rules.dbu("Cnt.b");
    d.active_cover   = rules.dbu("Cnt.c");
    d.poly_cover     = rules.dbu("Cnt.d");
    d.poly_contact_to_active = rules.dbu("Cnt.e");
    d.endcap         = rules.dbu("Gat.c");
    d.via            = rules.dbu("V1.a");
    d.via_metal1_side = rules.dbu("V1.c");
    d.via_metal1_end  = rules.dbu("V1.c1");
    d.via_metal2_side = rules.dbu("M2.c");
    d.via_metal2_end  = rules.dbu("M2.c1");
    d.metal2_space   = rules.dbu("M2.b");
    d.metal1_width   = std::max({rules.dbu("M1.a"), d.contact, d.via + 2 * d.via_metal1_side});
    d.metal1_space   = rules.dbu("M1.b");
    d.metal1_endcap  = rules.dbu("M1.c1");
    double area_nm2  = rules.area_um2("M1.d") * 1e6;
    d.metal1_least_height = snap_up(static_cast<Coord>(area_nm2 / d.metal1_width + 0.999));
    Coord trunk_width = d.via + 2 * d.via_metal2_side;
    Coord stub_length = snap_up(static_cast<Coord>(rules.area_um2("M2.d") * 1e6 / trunk_width + 0.999));
    d.stub_half = std::max(d.via / 2 + d.via_metal2_end, snap_up(stub_length / 2));
    d.rail_half      = t.rail_width / 2;

    d.n_metal_floor   = d.rail_half + d.metal1_space;
    d.p_metal_ceiling = t.height - d.rail_half - d.metal1_space;
    // Kit cells tie the substrate under the ground rail, so N gates keep pSD.j
    // from that pSD strip.
    d.n_bottom = std::max(d.n_metal_floor + d.metal1_endcap - d.active_cover,
                          t.psd_rail_half + rules.dbu("pSD.j"));
    d.p_top    = std::min(t.psd_top - rules.dbu("pSD.i"), t.nwell_top - rules.dbu("NW.c"));
    d.n_top_limit    = std::min(t.psd_bottom - rules.dbu("pSD.j"), t.nwell_bottom - rules.dbu("NW.d"));
    d.p_bottom_limit = std::max(t.psd_bottom + rules.dbu("pSD.i"), t.nwell_bottom + rules.dbu("NW.c"));

    // The row style meets these rules by construction; each is confirmed
    // here so a changed kit value stops the generator instead of the deck.
    Coord gate   = rules.dbu("Gat.a");
    Coord pad    = d.contact + 2 * d.poly_cover;
    Coord active = d.contact + 2 * d.active_cover;
    Coord trunk  = d.via + 2 * d.via_metal2_side;
    double trunk_area_um2 = to_um(trunk) * to_um(d.pitch + d.via + 2 * d.via_metal2_end);
    const std::vector<std::pair<const char*, bool>> checks = {
        {"Gat.b", d.pitch - pad >= rules.dbu("Gat.b")},
        {"M1.b",  d.pitch - d.metal1_width >= d.metal1_space},
        {"Cnt.f", d.pitch - gate / 2 - d.contact / 2 >= rules.dbu("Cnt.f")},
        {"Act.c", d.pitch - gate >= rules.dbu("Act.c")},
        {"Act.b", 2 * d.pitch - active >= rules.dbu("Act.b")},
        {"Gat.d", d.poly_contact_to_active - d.poly_cover >= rules.dbu("Gat.d")},
        {"V1.b",  std::min(d.pitch, t.track_pitch) - d.via >= rules.dbu("V1.b")},
        {"M2.a",  trunk >= rules.dbu("M2.a")},
        {"M2.d",  trunk_area_um2 >= rules.area_um2("M2.d")},
        {"pSD.c", d.p_bottom_limit - t.psd_bottom >= rules.dbu("pSD.c")},
        {"LU.a",  t.tapless_width <= 2 * rules.dbu("LU.a") - 2 * t.site_width},
        {"LU.b",  t.tapless_width <= 2 * rules.dbu("LU.b") - 2 * t.site_width},
    };
    for (const auto& [rule, holds] : checks)
        if (!holds)
            throw InputError(rules.path(), 0, rule, "the row style cannot meet this rule");
    return d;
}

// ----------------------------------------------------------------------------
// Columns
// ----------------------------------------------------------------------------

enum class Kind { Gate, Contact, Empty };

struct RowColumn {
    const Device* device = nullptr;  // gate columns
    bool          diffusion = false;
    bool          contacted = false;
    std::string   net;               // diffusion net of contact and empty columns
    Coord         height = 0;        // active height
};

struct Column {
    Kind      kind = Kind::Empty;
    Coord     x    = 0;
    RowColumn row[2];  // 0 = P, 1 = N
};

struct Oriented {
    const Device* device = nullptr;
    std::string   left, right;
};

enum class Need { None, Single, Triple };

using ContactTest = std::function<bool(const std::string&)>;

// Diffusion between two neighbouring slots of one row.
Need gap_need(const Oriented* left, const Oriented* right, const ContactTest& needs_contact)
{
    if (!left && !right)
        return Need::None;
    if (!left || !right)
        return Need::Single;
    if (left->right == right->left)
        return needs_contact(left->right) ? Need::Single : Need::None;
    return Need::Triple;
}

size_t gap_columns(Need p, Need n)
{
    if (p == Need::Triple || n == Need::Triple)
        return 3;
    return (p == Need::Single || n == Need::Single) ? 1 : 0;
}

// Flip devices so that both rows together need the fewest columns. A break
// in one row costs two columns unless the other row breaks there too, so the
// rows are oriented jointly. Among equal widths, nets that drive gates get
// the fewest diffusion columns, because that diffusion loads a switching node.
std::array<std::vector<Oriented>, 2> orient_rows(const std::array<std::vector<const Device*>, 2>& slots,
                                                 const ContactTest& needs_contact,
                                                 const ContactTest& drives_gate)
{
    size_t count = slots[0].size();
    auto oriented = [&](int row, size_t index, int state) -> Oriented {
        const Device* device = slots[row][index];
        if (!device)
            return Oriented{};
        bool flip = (state >> row) & 1;
        return flip ? Oriented{device, device->drain, device->source}
                    : Oriented{device, device->source, device->drain};
    };
    constexpr size_t kColumnCost = 1000;
    auto columns_between = [&](size_t index, int left_state, int right_state) {
        Need   need[2];
        size_t loaded = 0;
        for (int row = 0; row < 2; ++row) {
            Oriented left  = oriented(row, index - 1, left_state);
            Oriented right = oriented(row, index, right_state);
            need[row] = gap_need(left.device ? &left : nullptr, right.device ? &right : nullptr,
                                 needs_contact);
            std::set<std::string> nets;
            if (left.device)
                nets.insert(left.right);
            if (right.device)
                nets.insert(right.left);
            for (const std::string& net : nets)
                loaded += drives_gate(net) ? 1 : 0;
        }
        return kColumnCost * gap_columns(need[0], need[1]) + loaded;
    };

    constexpr int kStates = 4;  // bit 0 flips the PMOS, bit 1 the NMOS
    std::vector<std::array<size_t, kStates>> best(count);
    std::vector<std::array<int, kStates>>    from(count);
    for (size_t i = 0; i < count; ++i)
        for (int state = 0; state < kStates; ++state) {
            best[i][state] = 0;
            from[i][state] = 0;
            if (i == 0)
                continue;
            size_t least = SIZE_MAX;
            for (int previous = 0; previous < kStates; ++previous) {
                size_t value = best[i - 1][previous] + columns_between(i, previous, state);
                if (value < least) {
                    least = value;
                    from[i][state] = previous;
                }
            }
            best[i][state] = least;
        }

    std::array<std::vector<Oriented>, 2> result{std::vector<Oriented>(count), std::vector<Oriented>(count)};
    if (count == 0)
        return result;
    int state = 0;
    for (int candidate = 1; candidate < kStates; ++candidate)
        if (best[count - 1][candidate] < best[count - 1][state])
            state = candidate;
    for (size_t back = count; back-- > 0;) {
        for (int row = 0; row < 2; ++row)
            result[row][back] = oriented(row, back, state);
        state = from[back][state];
    }
    return result;
}

struct NetUse {
    int diffusion = 0;
    int gate      = 0;
};

// ----------------------------------------------------------------------------
// Metal1 segments and routing
// ----------------------------------------------------------------------------

constexpr int kTieReach = 8;   // columns from a tied gate to the rail contact it joins

bool is_rail_net(const std::string& net)
{
    return net == kSupply || net == kGround;
}

struct Segment {
    int         column = 0;
    std::string net;
    Coord       low = 0, high = 0;
    int         side = 0;   // +1 grows upward first, -1 downward
    bool        rail  = false;
    bool        strap = false;           // gate pad run to its own rail
    Coord       pin_low = 0, pin_high = 0;  // rail segments before routing
};

// One way to route a trunk: a track of its pool and, for a tied gate, the
// rail column that the track reaches. A tied gate's strap has no track.
struct Option {
    int  track   = -1;
    int  partner = -1;
    bool stub    = false;   // a pin's own Metal2 at its column
};

struct Trunk {
    std::string         net;
    std::vector<int>    columns;
    bool                metal2 = true;   // false: pin access point only
    const Device*       tie    = nullptr;  // device whose gate pad in columns is tied to net
    std::vector<Option> options;
};

// Rail Metal2 on a free track between two nets kept apart, joined by Via1
// to one rail contact whose Metal1 is stretched to the track.
struct Shield {
    std::string net;
    int         column = 0;
    Coord       y = 0, low = 0, high = 0;
};

class Router {
public:
    Router(const Dimensions& d, const std::vector<Column>& columns, std::vector<Segment> segments,
           std::vector<Trunk> trunks, std::vector<Coord> tracks, std::vector<Coord> access_tracks,
           const Sizing& sizing)
        : d_(d), columns_(columns), segments_(std::move(segments)), trunks_(std::move(trunks)),
          tracks_(std::move(tracks)), access_tracks_(std::move(access_tracks)), file_(sizing.path)
    {
        for (const auto& [first, second] : sizing.apart) {
            apart_.insert({first, second});
            apart_.insert({second, first});
        }
    }

    void solve()
    {
        std::sort(trunks_.begin(), trunks_.end(), [](const Trunk& a, const Trunk& b) {
            if (a.metal2 != b.metal2)
                return a.metal2;
            if (a.columns.size() != b.columns.size())
                return a.columns.size() > b.columns.size();
            if (a.net != b.net)
                return a.net < b.net;
            return a.columns < b.columns;
        });
        // A pin whose column leaves no access point clear takes a Metal2
        // stub on a trunk track instead, after every access point.
        for (Trunk& trunk : trunks_)
            if (trunk.options.empty()) {
                size_t count = (trunk.metal2 ? tracks_ : access_tracks_).size();
                for (size_t track = 0; track < count; ++track)
                    trunk.options.push_back(Option{static_cast<int>(track), -1});
                if (trunk.metal2)
                    continue;
                for (size_t track = 0; track < count; ++track)
                    if (std::find(tracks_.begin(), tracks_.end(), access_tracks_[track]) != tracks_.end())
                        trunk.options.push_back(Option{static_cast<int>(track), -1, true});
            }
        choice_.assign(trunks_.size(), -1);
        if (check() < 0)
            throw InputError(file_, 0, "placement", "no routing fits the placement; reorder the rows");
        settle_ties();

        // Trunks that cannot meet on Metal1 or Metal2 are searched apart, so
        // the steps add over groups instead of multiplying.
        std::vector<size_t> group = groups();
        std::vector<size_t> order(trunks_.size());
        for (size_t i = 0; i < order.size(); ++i)
            order[i] = i;
        std::stable_sort(order.begin(), order.end(),
                         [&](size_t a, size_t b) { return group[a] < group[b]; });
        std::vector<Trunk> sorted;
        std::vector<size_t> sorted_group;
        for (size_t i : order) {
            sorted.push_back(trunks_[i]);
            sorted_group.push_back(group[i]);
        }
        trunks_ = std::move(sorted);

        for (size_t begin = 0; begin < trunks_.size();) {
            size_t end = begin;
            while (end < trunks_.size() && sorted_group[end] == sorted_group[begin])
                ++end;
            best_cost_ = LLONG_MAX;
            search(begin, end);
            if (best_cost_ == LLONG_MAX)
                throw InputError(file_, 0, "placement",
                                 "no routing fits the placement; reorder the rows");
            choice_ = best_;
            begin = end;
        }
    }

    const std::vector<Trunk>& trunks() const { return trunks_; }

    const std::vector<Shield>& shields() const { return shields_; }

    // Shields go in after routing, on track stretches between the trunks of
    // a kept-apart pair that no trunk, pin access point or Metal2 spacing
    // claims, the middle track first. A shield loads both neighbours, so
    // only long exposed runs get one, and a stretch without a reachable
    // rail contact stays empty.
    void add_shields()
    {
        std::vector<Segment> built = build();
        for (size_t i = 0; i < trunks_.size(); ++i)
            for (size_t j = i + 1; j < trunks_.size(); ++j) {
                if (!on_metal2(i) || !on_metal2(j) || !apart_.count({trunks_[i].net, trunks_[j].net}))
                    continue;
                Coord below = std::min(track_of(i), track_of(j));
                Coord above = std::max(track_of(i), track_of(j));
                std::vector<Coord> between;
                for (Coord y : tracks_)
                    if (y > below && y < above)
                        between.push_back(y);
                std::stable_sort(between.begin(), between.end(), [&](Coord a, Coord b) {
                    return std::abs(2 * a - below - above) < std::abs(2 * b - below - above);
                });
                for (Coord y : between)
                    for (const auto& [low, high] : exposed(i, j))
                        if (high - low >= kShieldLeast)
                            shield(built, y, low, high);
            }
    }

    // Track of a routed trunk, or -1 for a strap.
    Coord track_of(size_t trunk) const
    {
        const Option& option = option_of(trunk);
        if (option.track < 0)
            return -1;
        return pool_of(trunk)[static_cast<size_t>(option.track)];
    }

    std::vector<int> columns_of(size_t trunk) const
    {
        const Trunk&  t      = trunks_[trunk];
        const Option& option = option_of(trunk);
        if (option.partner < 0)
            return t.columns;
        return {std::min(t.columns.front(), option.partner), std::max(t.columns.front(), option.partner)};
    }

    bool on_metal2(size_t trunk) const
    {
        const Option& option = option_of(trunk);
        return (trunks_[trunk].metal2 || option.stub) && option.track >= 0;
    }

    std::vector<Segment> final_segments() const
    {
        std::vector<Segment> result = build();
        for (const Shield& shield : shields_)
            for (Segment& segment : result)
                if (segment.rail && segment.column == shield.column && segment.net == shield.net) {
                    segment.low  = std::min(segment.low, shield.y - via_half_height());
                    segment.high = std::max(segment.high, shield.y + via_half_height());
                }
        return result;
    }

    std::pair<Coord, Coord> metal2_span(size_t trunk) const { return trunk_span(trunk); }

private:
    const Option& option_of(size_t trunk) const
    {
        return trunks_[trunk].options[static_cast<size_t>(choice_[trunk])];
    }

    const std::vector<Coord>& pool_of(size_t trunk) const
    {
        return trunks_[trunk].metal2 ? tracks_ : access_tracks_;
    }

    Coord via_half_height() const { return d_.via / 2 + d_.via_metal1_end; }

    // Segments with every assigned trunk drawn.
    std::vector<Segment> build() const
    {
        std::vector<Segment> result = segments_;
        for (size_t i = 0; i < trunks_.size(); ++i) {
            if (choice_[i] < 0)
                continue;
            const Trunk& trunk = trunks_[i];
            Coord y = track_of(i);
            for (int column : columns_of(i)) {
                bool found = false;
                for (Segment& segment : result) {
                    if (segment.column != column || segment.net != trunk.net)
                        continue;
                    found = true;
                    if (y < 0) {
                        segment.strap = true;
                        if (trunk.net == kGround)
                            segment.low = 0;
                        else
                            segment.high = cell_template().height;
                        continue;
                    }
                    segment.low  = std::min(segment.low, y - via_half_height());
                    segment.high = std::max(segment.high, y + via_half_height());
                }
                if (!found)
                    throw std::logic_error("trunk column without segment");
            }
        }
        merge(result);
        for (Segment& segment : result)
            grow(segment);
        return result;
    }

    static void merge(std::vector<Segment>& segments)
    {
        std::vector<Segment> merged;
        for (const Segment& segment : segments) {
            bool joined = false;
            for (Segment& other : merged) {
                if (other.column == segment.column && other.net == segment.net) {
                    other.low   = std::min(other.low, segment.low);
                    other.high  = std::max(other.high, segment.high);
                    other.rail  = other.rail || segment.rail;
                    other.strap = other.strap || segment.strap;
                    joined = true;
                }
            }
            if (!joined)
                merged.push_back(segment);
        }
        segments = merged;
    }

    void grow(Segment& segment) const
    {
        if (segment.rail || segment.strap || segment.high - segment.low >= d_.metal1_least_height)
            return;
        Coord missing = d_.metal1_least_height - (segment.high - segment.low);
        if (segment.side > 0) {
            Coord room = d_.p_metal_ceiling - segment.high;
            Coord up   = std::min(missing, std::max<Coord>(room, 0));
            segment.high += up;
            segment.low  -= missing - up;
        } else if (segment.side < 0) {
            Coord room = segment.low - d_.n_metal_floor;
            Coord down = std::min(missing, std::max<Coord>(room, 0));
            segment.low  -= down;
            segment.high += missing - down;
        } else {
            segment.low  -= snap_down(missing / 2);
            segment.high += missing - snap_down(missing / 2);
        }
    }

    // Cost of the assigned trunks, or -1 where two shapes clash.
    long long check() const
    {
        std::vector<Segment> built = build();
        long long cost = 0;
        for (const Segment& segment : built) {
            // Only Metal1 joined to a rail may reach it.
            bool reaches = segment.rail || segment.strap;
            bool low_ok  = segment.low >= d_.n_metal_floor || (reaches && segment.net == kGround);
            bool high_ok = segment.high <= d_.p_metal_ceiling || (reaches && segment.net == kSupply);
            if (!low_ok || !high_ok)
                return -1;
            cost += segment.high - segment.low;
        }
        for (size_t i = 0; i < built.size(); ++i)
            for (size_t j = i + 1; j < built.size(); ++j) {
                const Segment& a = built[i];
                const Segment& b = built[j];
                if (a.column != b.column)
                    continue;
                Coord gap = std::max(a.low, b.low) - std::min(a.high, b.high);
                if (gap < d_.metal1_space)
                    return -1;
            }

        // A pin's access point stays clear of other nets' Metal2, so a
        // router can land a via there with vertical Metal2.
        for (size_t i = 0; i < trunks_.size(); ++i) {
            if (choice_[i] < 0 || on_metal2(i))
                continue;
            Coord x = columns_[static_cast<size_t>(trunks_[i].columns.front())].x;
            Coord y = track_of(i);
            Coord side  = d_.via / 2 + d_.via_metal2_side + d_.metal2_space;
            Coord end   = d_.via / 2 + d_.via_metal2_end + d_.metal2_space;
            Coord trunk = d_.via / 2 + d_.via_metal2_side;
            for (size_t j = 0; j < trunks_.size(); ++j) {
                if (choice_[j] < 0 || !on_metal2(j))
                    continue;
                auto [low, high] = trunk_span(j);
                Coord track = track_of(j);
                bool across = low < x + side && high > x - side;
                bool near   = std::abs(track - y) < end + trunk;
                if (across && near)
                    return -1;
            }
        }

        // Metal2 of tied gates and pin stubs
        for (size_t i = 0; i < trunks_.size(); ++i)
            if (choice_[i] >= 0 && trunks_[i].tie && on_metal2(i)) {
                auto [low, high] = trunk_span(i);
                cost += high - low;
            }
        for (size_t i = 0; i < trunks_.size(); ++i)
            if (choice_[i] >= 0 && option_of(i).stub)
                cost += kStubCost;

        // Side-by-side runs
        for (size_t i = 0; i < built.size(); ++i)
            for (size_t j = i + 1; j < built.size(); ++j) {
                const Segment& a = built[i];
                const Segment& b = built[j];
                if (std::abs(a.column - b.column) != 1)
                    continue;
                cost += beside_cost(a.net, b.net, std::min(a.high, b.high) - std::max(a.low, b.low));
            }
        for (size_t i = 0; i < trunks_.size(); ++i) {
            if (choice_[i] < 0 || !on_metal2(i))
                continue;
            for (size_t j = i + 1; j < trunks_.size(); ++j) {
                if (choice_[j] < 0 || !on_metal2(j))
                    continue;
                Coord distance = std::abs(track_of(i) - track_of(j));
                auto [a0, a1] = trunk_span(i);
                auto [b0, b1] = trunk_span(j);
                Coord run = std::min(a1, b1) - std::max(a0, b0);
                if (distance == 0 || run <= 0)
                    continue;
                if (apart_.count({trunks_[i].net, trunks_[j].net})) {
                    Coord exposed = exposed_run(i, j);
                    if (distance <= kNearTracks * d_.track_pitch || exposed >= kFarLeast)
                        cost += beside_cost(trunks_[i].net, trunks_[j].net, far_share(distance, exposed));
                } else if (distance <= kNearTracks * d_.track_pitch)
                    cost += beside_cost(trunks_[i].net, trunks_[j].net,
                                        distance <= d_.track_pitch ? run : run / kNearShare);
            }
        }

        // Metal2 over the Metal1 of a net kept apart
        for (size_t i = 0; i < trunks_.size(); ++i) {
            if (choice_[i] < 0 || !on_metal2(i))
                continue;
            auto [low, high] = trunk_span(i);
            Coord y = track_of(i);
            Coord half = d_.via / 2 + d_.via_metal2_side;
            for (const Segment& segment : built) {
                Coord x = columns_[static_cast<size_t>(segment.column)].x;
                if (x < low || x > high || segment.low >= y + half || segment.high <= y - half)
                    continue;
                if (apart_.count({trunks_[i].net, segment.net}))
                    cost += kCrossRun * kApartWeight;
            }
        }

        // Metal2 trunks sharing a track
        for (size_t i = 0; i < trunks_.size(); ++i) {
            if (choice_[i] < 0 || !on_metal2(i))
                continue;
            for (size_t j = i + 1; j < trunks_.size(); ++j) {
                if (choice_[j] < 0 || !on_metal2(j) || track_of(i) != track_of(j))
                    continue;
                auto [a0, a1] = trunk_span(i);
                auto [b0, b1] = trunk_span(j);
                if (std::max(a0, b0) - std::min(a1, b1) < d_.metal2_space)
                    return -1;
            }
        }
        return cost;
    }

    // Coupling of a side-by-side run, weighted heavily for nets kept apart.
    // A rail net shields rather than couples.
    long long beside_cost(const std::string& first, const std::string& second, Coord run) const
    {
        if (run <= 0 || first == second || is_rail_net(first) || is_rail_net(second))
            return 0;
        return run * (apart_.count({first, second}) ? kApartWeight : kBesideWeight);
    }

    // Sidewall coupling falls roughly as one over the spacing, so a run
    // further out counts by the ratio of the neighbouring track's spacing.
    Coord far_share(Coord distance, Coord run) const
    {
        Coord width = d_.via + 2 * d_.via_metal2_side;
        return static_cast<Coord>(static_cast<long long>(run) * (d_.track_pitch - width)
                                  / (distance - width));
    }

    // A rail contact's Metal1 stretched to track y keeps M1.b from the
    // other Metal1 of its column.
    bool can_stretch(const std::vector<Segment>& built, const Segment& rail, Coord y) const
    {
        Coord low  = std::min(rail.low, y - via_half_height());
        Coord high = std::max(rail.high, y + via_half_height());
        if (low < d_.n_metal_floor && rail.net != kGround)
            return false;
        if (high > d_.p_metal_ceiling && rail.net != kSupply)
            return false;
        for (const Segment& other : built) {
            if (other.column != rail.column || &other == &rail)
                continue;
            if (std::max(low, other.low) - std::min(high, other.high) < d_.metal1_space)
                return false;
        }
        return true;
    }

    // Stretches where two trunks run with no other Metal2 between them.
    std::vector<std::pair<Coord, Coord>> exposed(size_t first, size_t second) const
    {
        auto [a0, a1] = trunk_span(first);
        auto [b0, b1] = trunk_span(second);
        Coord low = std::max(a0, b0), high = std::min(a1, b1);
        Coord below = std::min(track_of(first), track_of(second));
        Coord above = std::max(track_of(first), track_of(second));
        std::vector<std::pair<Coord, Coord>> covers;
        for (size_t k = 0; k < trunks_.size(); ++k) {
            if (k == first || k == second || choice_[k] < 0 || !on_metal2(k))
                continue;
            Coord y = track_of(k);
            if (y > below && y < above)
                covers.push_back(trunk_span(k));
        }
        for (const Shield& shield : shields_)
            if (shield.y > below && shield.y < above)
                covers.push_back({shield.low, shield.high});
        std::sort(covers.begin(), covers.end());
        std::vector<std::pair<Coord, Coord>> result;
        Coord reached = low;
        for (const auto& [c0, c1] : covers) {
            if (c1 <= reached)
                continue;
            if (c0 >= high)
                break;
            if (c0 > reached)
                result.push_back({reached, c0});
            reached = std::max(reached, c1);
        }
        if (reached < high)
            result.push_back({reached, high});
        return result;
    }

    Coord exposed_run(size_t first, size_t second) const
    {
        Coord run = 0;
        for (const auto& [low, high] : exposed(first, second))
            run += high - low;
        return run;
    }

    // A shield on track y over as much of [want_low, want_high] as the free
    // stretch around it allows, from the nearest rail contact that reaches y.
    void shield(const std::vector<Segment>& built, Coord y, Coord want_low, Coord want_high)
    {
        Coord trunk_half = d_.via / 2 + d_.via_metal2_side;
        Coord via_end    = d_.via / 2 + d_.via_metal2_end;

        // claimed stretches of the track
        std::vector<std::pair<Coord, Coord>> blocked;
        for (size_t k = 0; k < trunks_.size(); ++k) {
            if (choice_[k] < 0 || track_of(k) < 0)
                continue;
            Coord track = track_of(k);
            if (on_metal2(k)) {
                if (track != y)
                    continue;
                auto [c0, c1] = trunk_span(k);
                blocked.push_back({c0 - d_.metal2_space, c1 + d_.metal2_space});
            } else if (std::abs(track - y) < via_end + d_.metal2_space + trunk_half) {
                Coord x = columns_[static_cast<size_t>(trunks_[k].columns.front())].x;
                blocked.push_back({x - trunk_half - d_.metal2_space, x + trunk_half + d_.metal2_space});
            }
        }
        for (const Shield& other : shields_)
            if (other.y == y)
                blocked.push_back({other.low - d_.metal2_space, other.high + d_.metal2_space});

        // each free piece of the wanted range
        std::sort(blocked.begin(), blocked.end());
        Coord free_low = columns_.front().x - via_end, start = want_low;
        for (size_t k = 0; k <= blocked.size() && start < want_high; ++k) {
            Coord free_high = columns_.back().x + via_end;
            if (k < blocked.size()) {
                if (blocked[k].second <= start) {
                    free_low = std::max(free_low, blocked[k].second);
                    continue;
                }
                free_high = std::min(free_high, blocked[k].first);
            }
            if (free_high > start)
                place_shield(built, y, start, std::min(want_high, free_high),
                             std::max(free_low, start - kShieldReach * d_.pitch),
                             std::min(free_high, want_high + kShieldReach * d_.pitch));
            if (k < blocked.size()) {
                free_low = std::max(free_low, blocked[k].second);
                start    = std::max(start, blocked[k].second);
            }
        }
    }

    void place_shield(const std::vector<Segment>& built, Coord y, Coord want_low, Coord want_high,
                      Coord free_low, Coord free_high)
    {
        Coord via_end = d_.via / 2 + d_.via_metal2_end;

        // nearest reachable rail contact
        std::optional<Shield> best;
        for (const Segment& segment : built) {
            if (!segment.rail)
                continue;
            Coord x = columns_[static_cast<size_t>(segment.column)].x;
            if (x - via_end < free_low || x + via_end > free_high || !can_stretch(built, segment, y))
                continue;
            Coord low  = std::min(want_low, x - via_end);
            Coord high = std::max(want_high, x + via_end);
            if (!best || high - low < best->high - best->low)
                best = Shield{segment.net, segment.column, y, low, high};
        }
        if (!best)
            return;
        Coord least = 2 * d_.stub_half;
        if (best->high - best->low < least) {
            best->low  = std::max(free_low, best->high - least);
            best->high = best->low + least;
            if (best->high > free_high)
                return;
        }
        shields_.push_back(*best);
    }

    std::pair<Coord, Coord> trunk_span(size_t trunk) const
    {
        Coord low = INT_MAX, high = INT_MIN;
        for (int column : columns_of(trunk)) {
            low  = std::min(low, columns_[static_cast<size_t>(column)].x);
            high = std::max(high, columns_[static_cast<size_t>(column)].x);
        }
        Coord end = option_of(trunk).stub ? d_.stub_half : d_.via / 2 + d_.via_metal2_end;
        return {low - end, high + end};
    }

    // Trunks whose columns, over all their options, come within two columns
    // of each other share a group. Shapes further apart neither clash nor
    // count as side by side, so the groups are searched independently.
    std::vector<size_t> groups() const
    {
        size_t count = trunks_.size();
        std::vector<std::pair<int, int>> reach(count);
        for (size_t i = 0; i < count; ++i) {
            int low = INT_MAX, high = INT_MIN;
            for (int column : trunks_[i].columns) {
                low  = std::min(low, column);
                high = std::max(high, column);
            }
            for (const Option& option : trunks_[i].options)
                if (option.partner >= 0) {
                    low  = std::min(low, option.partner);
                    high = std::max(high, option.partner);
                }
            reach[i] = {low - 1, high + 1};
        }
        std::vector<size_t> parent(count);
        for (size_t i = 0; i < count; ++i)
            parent[i] = i;
        std::function<size_t(size_t)> root = [&](size_t i) {
            return parent[i] == i ? i : parent[i] = root(parent[i]);
        };
        for (size_t i = 0; i < count; ++i)
            for (size_t j = i + 1; j < count; ++j)
                if (reach[i].first <= reach[j].second && reach[j].first <= reach[i].second) {
                    size_t a = root(i), b = root(j);
                    parent[std::max(a, b)] = std::min(a, b);
                }
        std::vector<size_t> group(count);
        for (size_t i = 0; i < count; ++i)
            group[i] = root(i);
        return group;
    }

    // A strap touches no other net's Metal1 and no Metal2, so a tied gate
    // whose own column is clear takes it and offers the search nothing
    // else. A tied gate that no option reaches alone is named here.
    void settle_ties()
    {
        for (size_t i = 0; i < trunks_.size(); ++i) {
            const Device* device = trunks_[i].tie;
            if (!device)
                continue;
            std::vector<Option> reachable;
            for (size_t k = 0; k < trunks_[i].options.size(); ++k) {
                choice_[i] = static_cast<int>(k);
                if (check() >= 0)
                    reachable.push_back(trunks_[i].options[k]);
            }
            choice_[i] = -1;
            if (reachable.empty())
                throw InputError(file_, device->line, device->name,
                                 "gate tied to " + trunks_[i].net + " reaches it neither by Metal1 in its"
                                 " own column nor over Metal2 to a " + trunks_[i].net + " contact within "
                                 + std::to_string(kTieReach) + " columns, each keeping M1.b from other"
                                 " Metal1; reorder the rows");
            if (reachable.front().track < 0)
                reachable.resize(1);
            trunks_[i].options = reachable;
        }
    }

    void search(size_t index, size_t end)
    {
        if (++visited_ > kSearchLimit)
            throw InputError(file_, 0, "placement",
                             "routing search passed " + std::to_string(kSearchLimit)
                             + " steps; reorder the rows");
        long long cost = check();
        if (cost < 0 || cost >= best_cost_)
            return;
        if (index == end) {
            best_cost_ = cost;
            best_      = choice_;
            return;
        }
        for (size_t k = 0; k < trunks_[index].options.size(); ++k) {
            choice_[index] = static_cast<int>(k);
            search(index + 1, end);
        }
        choice_[index] = -1;
    }

    const Dimensions&           d_;
    const std::vector<Column>&  columns_;
    std::vector<Segment>        segments_;
    std::vector<Trunk>          trunks_;
    std::vector<Coord>          tracks_;
    std::vector<Coord>          access_tracks_;
    std::string                 file_;
    std::set<std::pair<std::string, std::string>> apart_;
    std::vector<int>            choice_, best_;
    std::vector<Shield>         shields_;
    long long                   best_cost_ = LLONG_MAX;
    long long                   visited_   = 0;
    static constexpr long long  kSearchLimit  = 200000;
    static constexpr long long  kBesideWeight = 1;    // per nm of run, against 1 per nm of Metal1
    static constexpr long long  kApartWeight  = 50;
    static constexpr Coord      kNearTracks   = 2;    // Metal2 runs this many tracks apart still count
    static constexpr Coord      kNearShare    = 4;    // a run two tracks apart counts a quarter
    static constexpr Coord      kFarLeast     = 2000; // shorter runs three or more tracks apart are left out
    static constexpr Coord      kCrossRun     = 160;  // a crossing couples as 0.16 um of run beside it
    static constexpr long long  kStubCost     = 200000;
    static constexpr Coord      kShieldReach  = 4;    // columns a shield may run past its stretch to a rail contact
    static constexpr Coord      kShieldLeast  = 3000; // shorter exposed runs couple less than a shield loads
};

}  // namespace

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

CellLayout draw_cell(const Sizing& sizing, const RuleTable& rules)
{
    const CellTemplate& t = cell_template();
    const Dimensions d = dimensions(rules);
    const std::string& file = sizing.path;

    // device sizes against the row
    Coord gate_least   = rules.dbu("Gat.a");
    Coord active_least = rules.dbu("Act.a");

    // Gate columns are one site apart, so a long gate closes the spaces that
    // dimensions() confirms for Gat.a; the tightest of them bounds l.
    const std::vector<std::pair<const char*, Coord>> gate_limits = {
        {"Act.c", d.pitch - rules.dbu("Act.c")},
        {"Gat.b", d.pitch - rules.dbu("Gat.b")},
        {"Cnt.f", 2 * (d.pitch - d.contact / 2 - rules.dbu("Cnt.f"))},
    };
    auto gate_most = *std::min_element(gate_limits.begin(), gate_limits.end(),
                                       [](const auto& a, const auto& b) { return a.second < b.second; });

    const Device* widest_n = nullptr;
    const Device* widest_p = nullptr;
    for (const Device& device : sizing.devices) {
        if (device.length < gate_least)
            throw InputError(file, device.line, device.name,
                             "l " + um_text(device.length) + " um is below Gat.a ("
                             + um_text(gate_least) + " um)");
        if (device.length % (2 * kGrid) != 0)
            throw InputError(file, device.line, device.name,
                             "l " + um_text(device.length) + " um is not a multiple of "
                             + um_text(2 * kGrid) + " um, so the gate cannot be centred on its column");
        if (device.length > gate_most.second)
            throw InputError(file, device.line, device.name,
                             "l " + um_text(device.length) + " um is above the "
                             + um_text(gate_most.second) + " um that " + gate_most.first
                             + " allows between gate columns one site apart");
        if (device.width < active_least)
            throw InputError(file, device.line, device.name,
                             "w " + um_text(device.width) + " um is below Act.a ("
                             + um_text(active_least) + " um)");
        const Device*& widest = device.polarity == Polarity::P ? widest_p : widest_n;
        if (!widest || device.width > widest->width)
            widest = &device;
    }
    Coord n_width = widest_n ? widest_n->width : 0;
    Coord p_width = widest_p ? widest_p->width : 0;

    // Each row names its widest device, the first in the file where widths tie.
    auto too_wide = [&](const Device* widest, const std::string& message) {
        if (!widest)
            return InputError(file, 0, "devices", message);
        return InputError(file, widest->line, widest->name,
                          "w " + um_text(widest->width) + " um, the widest in its row, " + message);
    };
    Coord contact_height = d.contact + 2 * d.active_cover;
    Coord n_top    = d.n_bottom + std::max(n_width, contact_height);
    Coord p_bottom = d.p_top - std::max(p_width, contact_height);
    if (n_top > d.n_top_limit)
        throw too_wide(widest_n, "does not fit the NMOS row; NW.d and pSD.j allow "
                                 + um_text(d.n_top_limit - d.n_bottom) + " um");
    if (p_bottom < d.p_bottom_limit)
        throw too_wide(widest_p, "does not fit the PMOS row; NW.c and pSD.i allow "
                                 + um_text(d.p_top - d.p_bottom_limit) + " um");

    // gate contact rows
    Coord n_pad = n_top + d.poly_contact_to_active + d.contact / 2;
    Coord p_pad = p_bottom - d.poly_contact_to_active - d.contact / 2;
    Coord shared_pad = snap_down((n_pad + p_pad) / 2);
    Coord pad_poly_half = d.contact / 2 + d.poly_cover;
    Coord pad_room = (p_pad - pad_poly_half) - (n_pad + pad_poly_half);
    if (pad_room < rules.dbu("Gat.b")) {
        std::string partner = widest_n && widest_p
                            ? " with w " + um_text(p_width) + " um of " + widest_p->name
                              + " (line " + std::to_string(widest_p->line) + ")"
                            : "";
        throw too_wide(widest_n ? widest_n : widest_p,
                       "leaves no room for gate contacts" + partner + " (Gat.b, Cnt.e); "
                       + um_text(rules.dbu("Gat.b") - pad_room) + " um too wide together");
    }

    // devices sharing a gate column
    for (size_t slot = 0; slot < sizing.pmos_row.size() && slot < sizing.nmos_row.size(); ++slot) {
        if (sizing.pmos_row[slot].empty() || sizing.nmos_row[slot].empty())
            continue;
        const Device& p = sizing.device(sizing.pmos_row[slot]);
        const Device& n = sizing.device(sizing.nmos_row[slot]);
        if (p.length != n.length)
            throw InputError(file, p.line, p.name,
                             "l " + um_text(p.length) + " um differs from l " + um_text(n.length)
                             + " um of " + n.name + " (line " + std::to_string(n.line)
                             + "), which shares its gate column");
    }

    // net use
    std::map<std::string, NetUse> use;
    for (const Device& device : sizing.devices) {
        ++use[device.drain].diffusion;
        ++use[device.source].diffusion;
        ++use[device.gate].gate;
    }
    auto needs_contact = [&](const std::string& net) {
        const NetUse& u = use[net];
        return sizing.is_port(net) || u.gate > 0 || u.diffusion > 2;
    };
    for (const Device& device : sizing.devices) {
        for (const std::string* net : {&device.drain, &device.source}) {
            bool wrong = device.polarity == Polarity::P ? *net == kGround : *net == kSupply;
            if (wrong)
                throw InputError(file, device.line, device.name,
                                 "diffusion on the opposite rail is not drawn");
        }
    }

    // rows to columns
    size_t slots = sizing.pmos_row.size();
    std::array<std::vector<const Device*>, 2> row_slots;
    for (int r = 0; r < 2; ++r) {
        const auto& names = r == 0 ? sizing.pmos_row : sizing.nmos_row;
        for (const std::string& name : names)
            row_slots[r].push_back(name.empty() ? nullptr : &sizing.device(name));
    }
    auto drives_gate = [&](const std::string& net) {
        return net != kSupply && net != kGround && use[net].gate > 0;
    };
    std::array<std::vector<Oriented>, 2> oriented = orient_rows(row_slots, needs_contact, drives_gate);

    std::vector<Column> columns;
    for (size_t gap = 0; gap <= slots; ++gap) {
        Need need[2];
        for (int r = 0; r < 2; ++r) {
            const Oriented* left  = gap > 0 && oriented[r][gap - 1].device ? &oriented[r][gap - 1] : nullptr;
            const Oriented* right = gap < slots && oriented[r][gap].device ? &oriented[r][gap] : nullptr;
            need[r] = gap_need(left, right, needs_contact);
        }
        size_t count = gap_columns(need[0], need[1]);

        for (size_t k = 0; k < count; ++k) {
            Column column;
            column.kind = (count == 3 && k == 1) ? Kind::Empty : Kind::Contact;
            for (int r = 0; r < 2; ++r) {
                const Oriented* left  = gap > 0 && oriented[r][gap - 1].device ? &oriented[r][gap - 1] : nullptr;
                const Oriented* right = gap < slots && oriented[r][gap].device ? &oriented[r][gap] : nullptr;
                RowColumn& cell = column.row[r];
                Coord widest = std::max(left ? left->device->width : 0, right ? right->device->width : 0);
                if (need[r] == Need::Triple) {
                    if (k == 0) {
                        cell = RowColumn{nullptr, true, true, left->right, std::max(left->device->width, contact_height)};
                    } else if (k == count - 1) {
                        cell = RowColumn{nullptr, true, true, right->left, std::max(right->device->width, contact_height)};
                    }
                } else if (left && right) {
                    bool contacted = need[r] == Need::Single && k == 0;
                    cell = RowColumn{nullptr, true, contacted, left->right,
                                     contacted ? std::max(widest, contact_height) : widest};
                } else if (left) {
                    if (k == 0)
                        cell = RowColumn{nullptr, true, true, left->right, std::max(widest, contact_height)};
                } else if (right) {
                    if (k == count - 1)
                        cell = RowColumn{nullptr, true, true, right->left, std::max(widest, contact_height)};
                }
            }
            columns.push_back(column);
        }

        if (gap < slots) {
            Column column;
            column.kind = Kind::Gate;
            for (int r = 0; r < 2; ++r) {
                if (oriented[r][gap].device)
                    column.row[r] = RowColumn{oriented[r][gap].device, true, false, "",
                                              oriented[r][gap].device->width};
            }
            columns.push_back(column);
        }
    }

    // Contact and empty columns between diffusion keep the larger neighbour's
    // height, so the active outline steps only beside a gate.
    for (size_t i = 0; i < columns.size(); ++i)
        columns[i].x = d.pitch * static_cast<Coord>(i + 1);
    Coord width = d.pitch * static_cast<Coord>(columns.size() + 1);
    if (width > t.tapless_width)
        throw InputError(file, 0, "placement", "cell is wider than a tapless cell may be");

    CellLayout layout;
    layout.cell   = Cell(sizing.cell);
    layout.width  = width;
    layout.height = t.height;
    Cell& cell = layout.cell;

    // ------------------------------------------------------------------------
    // Wells, implant, boundary
    // ------------------------------------------------------------------------

    cell.add("NWell", Box{-t.nwell_overhang, t.nwell_bottom, width + t.nwell_overhang, t.nwell_top});
    cell.add("pSD", Box{-t.psd_overhang, t.psd_bottom, width + t.psd_overhang, t.psd_top});
    cell.add("pSD", Box{-t.psd_overhang, -t.psd_rail_half, width + t.psd_overhang, t.psd_rail_half});
    cell.add("prBoundary.boundary", Box{0, 0, width, t.height});

    // ------------------------------------------------------------------------
    // Active and diffusion contacts
    // ------------------------------------------------------------------------

    Coord half_pitch = d.pitch / 2;
    Coord end_extent = d.contact / 2 + d.active_cover;
    std::vector<Segment> segments;
    for (size_t i = 0; i < columns.size(); ++i) {
        const Column& column = columns[i];
        for (int r = 0; r < 2; ++r) {
            const RowColumn& here = column.row[r];
            if (!here.diffusion)
                continue;
            bool left_open  = i == 0 || !columns[i - 1].row[r].diffusion;
            bool right_open = i + 1 == columns.size() || !columns[i + 1].row[r].diffusion;
            Coord x0 = column.x - (left_open ? end_extent : half_pitch);
            Coord x1 = column.x + (right_open ? end_extent : half_pitch);
            Coord y0 = r == 0 ? d.p_top - here.height : d.n_bottom;
            Coord y1 = r == 0 ? d.p_top : d.n_bottom + here.height;
            cell.add("Activ", Box{x0, y0, x1, y1});
            if (!here.contacted)
                continue;

            bool rail = here.net == (r == 0 ? kSupply : kGround);
            Coord low  = y0 + d.active_cover;
            Coord high = y1 - d.active_cover;
            if (!rail && r == 1)
                low = std::max(low, d.n_metal_floor + d.metal1_endcap);
            if (!rail && r == 0)
                high = std::min(high, d.p_metal_ceiling - d.metal1_endcap);
            Coord span = high - low;
            if (span < d.contact)
                throw InputError(file, 0, here.net, "no room for a diffusion contact");
            int count = 1 + (span - d.contact) / (d.contact + d.contact_space);
            Coord total = d.contact + (count - 1) * (d.contact + d.contact_space);
            Coord start = low + snap_down((span - total) / 2);
            for (int k = 0; k < count; ++k) {
                Coord y = start + k * (d.contact + d.contact_space);
                cell.add("Cont", Box{column.x - d.contact / 2, y, column.x + d.contact / 2, y + d.contact});
            }
            Segment segment;
            segment.column = static_cast<int>(i);
            segment.net    = here.net;
            segment.low    = start - d.metal1_endcap;
            segment.high   = start + total + d.metal1_endcap;
            segment.side   = r == 0 ? -1 : +1;
            if (rail) {
                segment.rail = true;
                if (r == 0)
                    segment.high = t.height;
                else
                    segment.low = 0;
                segment.pin_low  = segment.low;
                segment.pin_high = segment.high;
            }
            segments.push_back(segment);
        }
    }

    // ------------------------------------------------------------------------
    // Gates and gate contacts
    // ------------------------------------------------------------------------

    std::vector<std::pair<int, const Device*>> ties;  // pad column and the device it names
    for (size_t i = 0; i < columns.size(); ++i) {
        const Column& column = columns[i];
        if (column.kind != Kind::Gate)
            continue;
        const Device* p = column.row[0].device;
        const Device* n = column.row[1].device;

        auto pad = [&](Coord y, const Device* device, int side) {
            const std::string& net = device->gate;
            cell.add("GatPoly", centred(column.x, y, 2 * pad_poly_half, 2 * pad_poly_half));
            cell.add("Cont", centred(column.x, y, d.contact, d.contact));
            Segment segment;
            segment.column = static_cast<int>(i);
            segment.net    = net;
            segment.low    = y - d.contact / 2 - d.metal1_endcap;
            segment.high   = y + d.contact / 2 + d.metal1_endcap;
            segment.side   = side;
            segments.push_back(segment);
            if (is_rail_net(net))
                ties.push_back({static_cast<int>(i), device});
        };

        if (p && n && p->gate == n->gate) {
            Coord half = p->length / 2;
            cell.add("GatPoly", Box{column.x - half, d.n_bottom - d.endcap,
                                    column.x + p->length - half, d.p_top + d.endcap});
            pad(shared_pad, p->line < n->line ? p : n, 0);
            continue;
        }
        if (p) {
            Coord half = p->length / 2;
            cell.add("GatPoly", Box{column.x - half, p_pad, column.x + p->length - half, d.p_top + d.endcap});
            pad(p_pad, p, +1);
        }
        if (n) {
            Coord half = n->length / 2;
            cell.add("GatPoly", Box{column.x - half, d.n_bottom - d.endcap, column.x + n->length - half, n_pad});
            pad(n_pad, n, -1);
        }
    }

    // ------------------------------------------------------------------------
    // Routing
    // ------------------------------------------------------------------------

    std::map<std::string, std::set<int>> net_columns;
    for (const Segment& segment : segments)
        if (!is_rail_net(segment.net))
            net_columns[segment.net].insert(segment.column);
    std::vector<Trunk> trunks;
    for (const auto& [net, used] : net_columns) {
        Trunk trunk;
        trunk.net     = net;
        trunk.columns = std::vector<int>(used.begin(), used.end());
        if (used.size() > 1)
            trunks.push_back(trunk);
        else if (sizing.is_port(net)) {
            trunk.metal2 = false;
            trunks.push_back(trunk);
        }
    }
    for (const std::string& port : sizing.ports())
        if (port != kSupply && port != kGround && !net_columns.count(port))
            throw InputError(file, 0, port, "port reaches no Metal1; it only joins diffusion");

    // Metal2 stays clear of the rails' via stacks; pin access may use any row.
    std::vector<Coord> tracks, access;
    for (Coord y = t.track_pitch; y < t.height; y += t.track_pitch) {
        access.push_back(y);
        if (y >= 2 * t.track_pitch && y <= t.height - 2 * t.track_pitch)
            tracks.push_back(y);
    }

    // A gate tied to a rail is strapped in its own column, or joined over
    // Metal2 to a nearby contact on that rail whose Metal1 is stretched to
    // the track, nearest contact first.
    for (const auto& [pad_column, device] : ties) {
        Trunk trunk;
        trunk.net     = device->gate;
        trunk.columns.push_back(pad_column);
        trunk.tie     = device;
        trunk.options.push_back(Option{});
        std::vector<int> partners;
        for (const Segment& segment : segments)
            if (segment.rail && segment.net == trunk.net
                && std::abs(segment.column - pad_column) <= kTieReach)
                partners.push_back(segment.column);
        std::stable_sort(partners.begin(), partners.end(), [&](int a, int b) {
            return std::abs(a - pad_column) < std::abs(b - pad_column);
        });
        for (int partner : partners)
            for (size_t track = 0; track < tracks.size(); ++track)
                trunk.options.push_back(Option{static_cast<int>(track), partner});
        trunks.push_back(trunk);
    }
    Router router(d, columns, segments, trunks, tracks, access, sizing);
    router.solve();
    router.add_shields();
    std::vector<Segment> routed = router.final_segments();

    Coord strip_half = d.metal1_width / 2;
    for (const Segment& segment : routed) {
        Coord x = columns[static_cast<size_t>(segment.column)].x;
        Box box{x - strip_half, segment.low, x - strip_half + d.metal1_width, segment.high};
        cell.add("Metal1", box);
        if (segment.rail)
            continue;
        if (sizing.is_port(segment.net) && !is_rail_net(segment.net))
            layout.pins[segment.net].push_back(box);
        else
            layout.metal1_obs.push_back(box);
    }

    Coord trunk_half = d.via / 2 + d.via_metal2_side;
    const std::vector<Trunk>& placed = router.trunks();
    std::map<std::string, std::pair<Coord, Coord>> label_at;
    for (size_t k = 0; k < placed.size(); ++k) {
        const Trunk& trunk = placed[k];
        Coord y = router.track_of(k);
        bool metal2 = router.on_metal2(k);
        bool pin    = sizing.is_port(trunk.net) && !is_rail_net(trunk.net);
        Coord low = INT_MAX, high = INT_MIN;
        for (int column : router.columns_of(k)) {
            Coord x = columns[static_cast<size_t>(column)].x;
            low  = std::min(low, x);
            high = std::max(high, x);
            if (!metal2)
                continue;
            Box cut = centred(x, y, d.via, d.via);
            cell.add("Via1", cut);
            if (pin)
                layout.via1_pins[trunk.net].push_back(cut);
            else
                layout.via1_obs.push_back(cut);
        }
        if (metal2) {
            auto [left, right] = router.metal2_span(k);
            Box box{left, y - trunk_half, right, y + trunk_half};
            cell.add("Metal2", box);
            if (pin) {
                cell.add("Metal2.pin", box);
                layout.metal2_pins[trunk.net].push_back(box);
            } else {
                layout.metal2_obs.push_back(box);
            }
        }
        if (!is_rail_net(trunk.net))
            label_at[trunk.net] = {columns[static_cast<size_t>(trunk.columns.front())].x, y};
    }
    for (const Shield& shield : router.shields()) {
        Box cut = centred(columns[static_cast<size_t>(shield.column)].x, shield.y, d.via, d.via);
        Box box{shield.low, shield.y - trunk_half, shield.high, shield.y + trunk_half};
        cell.add("Via1", cut);
        cell.add("Metal2", box);
        layout.via1_obs.push_back(cut);
        layout.metal2_obs.push_back(box);
    }

    // ------------------------------------------------------------------------
    // Rails and pins
    // ------------------------------------------------------------------------

    Box ground{0, -d.rail_half, width, d.rail_half};
    Box supply{0, t.height - d.rail_half, width, t.height + d.rail_half};
    cell.add("Metal1", ground);
    cell.add("Metal1", supply);
    layout.pins[kGround].push_back(ground);
    layout.pins[kSupply].push_back(supply);
    // A rail contact stretched to a tied gate's track keeps its pin shape;
    // the stretch goes to OBS, so pins of VDD and VSS stay at the rails.
    for (const Segment& segment : routed) {
        if (!segment.rail)
            continue;
        Coord x0 = columns[static_cast<size_t>(segment.column)].x - strip_half;
        Coord x1 = x0 + d.metal1_width;
        Coord low  = segment.net == kGround ? -d.rail_half : segment.pin_low;
        Coord high = segment.net == kSupply ? t.height + d.rail_half : segment.pin_high;
        layout.pins[segment.net].push_back(Box{x0, low, x1, high});
        if (segment.low < segment.pin_low)
            layout.metal1_obs.push_back(Box{x0, segment.low, x1, segment.pin_low});
        if (segment.high > segment.pin_high)
            layout.metal1_obs.push_back(Box{x0, segment.pin_high, x1, segment.high});
    }

    for (const auto& [net, boxes] : layout.pins) {
        for (const Box& box : boxes)
            cell.add("Metal1.pin", box);
        if (net == kSupply || net == kGround) {
            const Box& rail = boxes.front();
            cell.label("Metal1.text", net, (rail.x0 + rail.x1) / 2, (rail.y0 + rail.y1) / 2);
        } else {
            auto found = label_at.find(net);
            cell.label("Metal1.text", net, found->second.first, found->second.second);
        }
    }
    return layout;
}

}  // namespace edtree
