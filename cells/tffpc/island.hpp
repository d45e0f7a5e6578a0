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
    Coord shift = 0;     // contacts moved sideways from their usual place, in both rows
    int p_cuts = 0;      // most p contacts; 0: as many as fit
};

// A poly column; "" where the row has no device under it. The pad is the gate contact,
// offset sideways from the gate centre by pad and with its licon1 from pad_y up (0: the
// npc strip); a column with no pad net has none. A width of 0 takes the island's.
struct Column {
    std::string n;
    std::string p;
    Coord pad = 0;
    std::string pad_net;
    Coord pad_y = 0;
    Coord n_width = 0;
    Coord p_width = 0;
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

// licon1 from y up with its poly and li1 pads, centred at x; returns the li1 pad
Rect gate_contact_at(Cell& cell, Coord cx, Coord y, const std::string& net);

// npc over the gate contacts (licon1 rectangles), beside the frame's strip
void npc_around(Cell& cell, const std::vector<Rect>& cuts);

// draws diffusion, gates, contacts, li1 strips, rail ties, straps and gate contacts
PlacedIsland island(Cell& cell, const Island& spec);

}  // namespace udm
