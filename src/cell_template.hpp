// ============================================================================
// cell_template.hpp : row template shared with sg13g2_stdcell
// ============================================================================
#pragma once

#include "geometry.hpp"

namespace edtree {

// Read from the kit's GDS and LEF; tests/test_template.py re-reads them.
struct CellTemplate {
    Coord height          = 3780;
    Coord site_width      = 480;
    Coord rail_width      = 440;
    Coord nwell_bottom    = 1750;
    Coord nwell_top       = 4170;
    Coord nwell_overhang  = 240;
    Coord psd_bottom      = 1760;
    Coord psd_top         = 3600;
    Coord psd_overhang    = 70;
    Coord psd_rail_half   = 180;   // pSD over the ground rail, where kit cells tie
    Coord track_pitch     = 420;   // horizontal Metal1 tracks, pin access rows
    Coord tapless_width   = 36000; // widest cell between taps at LU.a and LU.b
};

inline const CellTemplate& cell_template()
{
    static const CellTemplate values;
    return values;
}

}  // namespace edtree
