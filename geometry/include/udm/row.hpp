#pragma once

#include "udm/cell.hpp"

#include <string>
#include <vector>

namespace udm::row {

// sky130_fd_sc_hd unithd row
constexpr Coord height = 2720;
constexpr Coord site = 460;
constexpr Coord rail_half = 240;
constexpr Coord li_rail_half = 85;

// full-width strips at the kit's heights
constexpr Coord nwell_y0 = 1305;
constexpr Coord nwell_y1 = 2910;
constexpr Coord nwell_overhang = 190;
constexpr Coord nsdm_y0 = -190;
constexpr Coord nsdm_y1 = 1015;
constexpr Coord psdm_y0 = 1355;
constexpr Coord psdm_y1 = 2910;
constexpr Coord hvtp_y0 = 1250;
constexpr Coord hvtp_y1 = 2720;
constexpr Coord npc_y0 = 975;
constexpr Coord npc_y1 = 1345;

// diffusion bands
constexpr Coord ndiff_y0 = 235;
constexpr Coord ndiff_y1 = 885;
constexpr Coord pdiff_y0 = 1485;
constexpr Coord pdiff_y1 = 2485;

// devices and contacts
constexpr Coord gate_length = 150;
constexpr Coord poly_endcap = 130;
constexpr Coord cut = 170;            // licon1 and mcon
constexpr Coord cut_pitch = 340;
constexpr Coord diff_cut_side = 40;   // diff enclosure of licon1 across the gate
constexpr Coord diff_cut_end = 60;    // and along it
constexpr Coord cut_gate = 55;        // licon1 to gate
constexpr Coord poly_space = 210;
constexpr Coord li_cut_end = 80;      // li1 past licon1 on two opposite sides
constexpr Coord li_space = 170;
constexpr Coord gate_cut_y0 = 1075;   // poly licon1 row, inside the npc strip by 100
constexpr Coord gate_cut_y1 = 1245;
constexpr Coord poly_cut_side = 50;
constexpr Coord poly_cut_end = 80;
constexpr Coord via_cut = 150;
constexpr Coord via_pad = 55;         // met1 and met2 past the via cut, at least

// sky130_fd_sc_hd li1 and met1 tracks
constexpr Coord track_x(int i) { return site / 2 + i * site; }
constexpr Coord track_y(int j) { return 170 + j * 340; }

// declares VGND VNB VPB VPWR, in the kit's order
void supplies(Cell& cell);

// rails with li1 and mcon, n-well, implant strips, markers and the supply pins
void frame(Cell& cell);

struct MosSpec {
    char type = 'n';                  // 'n': nfet_01v8, 'p': pfet_01v8_hvt
    Coord x0 = 0;                     // left edge of the diffusion
    Coord w = 0;                      // finger width
    std::vector<std::string> regions; // a net per diffusion region, "" where uncontacted
    Coord y0 = -1;                    // diffusion bottom; default: towards the rail
    std::string across;               // 'x' where a region's li1 reaches past its contacts sideways, not lengthways
    std::vector<int> cuts;            // most contacts in a region; 0 or missing: as many as fit
};

struct MosRow {
    Rect diff;
    std::vector<Rect> gates;   // gate poly with both end caps
    std::vector<Rect> strips;  // li1 over each region's contacts; empty where uncontacted
};

// fingers with shared diffusion; gate count is regions.size() - 1. Contacts stack from
// the rail side of the diffusion.
MosRow mos_row(Cell& cell, const MosSpec& spec);

// poly pad, licon1 and li1 pad of a gate contact centred at x in the npc strip; returns the li1 pad
Rect gate_contact(Cell& cell, Coord cx, const std::string& net);

void mcon(Cell& cell, Coord cx, Coord cy, const std::string& net);
void via(Cell& cell, Coord cx, Coord cy, const std::string& net);

// met1 wires inside a cell
constexpr Coord met1_width = 140;
constexpr Coord met1_pad_long = 290;   // mcon plus 60 on two opposite sides
constexpr Coord met1_pad_short = 230;  // and 30 on the other two

// a Manhattan path of the given width through the points, each end carried on by half the
// width so that corners and ends are square; a diagonal step, an odd width or fewer than
// two points are refused
void wire(Cell& cell, const std::string& layer, Coord width, const std::vector<Point>& points,
          const std::string& net);

// mcon at (cx, cy) with its met1 landing, long in x; returns the landing
Rect mcon_pad(Cell& cell, Coord cx, Coord cy, const std::string& net);

}  // namespace udm::row
