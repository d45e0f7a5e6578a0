#pragma once

#include "udm/row.hpp"

#include <string>
#include <vector>

namespace udm {

// One diffusion region between two gates, or between a gate and the end of a row.
// A net names a contacted region, "~" an uncontacted one and "" no diffusion in that row.
struct Region {
    std::string n;
    std::string p;
    Coord width = 0;
    bool strap = false;  // li1 from the n contact up to the p contact, through the middle band
};

// A poly column; "" where the row has no device under it. The pad is the gate contact in
// the npc strip, offset from the gate centre by pad; a column with no pad net has none.
struct Column {
    std::string n;
    std::string p;
    Coord pad = 0;
    std::string pad_net;
};

struct Island {
    Coord x0 = 0;
    Coord n_width = 650;
    Coord p_width = 650;
    std::vector<Region> regions;  // one more than columns
    std::vector<Column> columns;
};

struct PlacedIsland {
    std::vector<Coord> gate_x;     // left edge of each column's poly
    std::vector<Coord> contact_x;  // centre of each region's contacts, per row where contacted
    std::vector<Rect> n_strips;    // li1 over each region's n contacts; empty where none
    std::vector<Rect> p_strips;
    std::vector<Rect> pads;        // li1 of each column's gate contact; empty where none
    Coord x1 = 0;                  // right end of the last region
};

// draws diffusion, gates, contacts, li1 strips, rail ties, straps and gate contacts
PlacedIsland island(Cell& cell, const Island& spec);

}  // namespace udm
