#include "library.hpp"
#include "tffpc/island.hpp"

#include <algorithm>

namespace udm {

namespace {

using namespace row;

// device widths, as in the schematic
constexpr Coord clock_n = 650;
constexpr Coord clock_p = 840;
constexpr Coord control_n = 420;
constexpr Coord control_p = 420;
constexpr Coord pass_n = 650;
constexpr Coord pass_p = 650;
constexpr Coord keeper_n = 420;
constexpr Coord keeper_p = 420;
constexpr Coord forward_n = 650;
constexpr Coord forward_p = 840;
constexpr Coord true_n = 650;        // Q = !s
constexpr Coord true_p = 640;
constexpr Coord stage_n = 650;       // y = !s
constexpr Coord stage_p = 500;
constexpr Coord complement_n = 420;  // Q_N = !y
constexpr Coord complement_p = 1000;
constexpr Coord inner_n = 420;       // qn = !y
constexpr Coord inner_p = 640;

// island spacing (diff to diff) and gate contacts in the gaps, whose poly runs under a strap to the gate
constexpr Coord island_space = 270;
constexpr Coord contact_gap = 430;  // li1 of the contact 170 from both straps
constexpr Coord joined_gap = 295;   // contact joined to the strap on its left, its poly 210 from that gate
constexpr Coord end = 265;          // contact end of a diffusion
constexpr Coord lean = 125;         // a gate contact moved clear of the li1 beside its gate
constexpr Coord reach = end + gate_length / 2 + contact_gap / 2;  // gate centre to the contact in a gap

// met1 tracks, each landing clear of the next track's wire
constexpr Coord t0 = 510;
constexpr Coord t1 = 870;
constexpr Coord t2 = 1230;
constexpr Coord t3 = 1560;
constexpr Coord t4 = 1885;
constexpr Coord t5 = 2210;
constexpr Coord t0_low = rail_half + met1_width + met1_pad_short / 2;  // as low as the rail allows

// router landings for Q and Q_N on t5, sized for a via1, and t4 lowered beneath them
constexpr Coord via1_pad_x = via_cut + 2 * 85;  // via1 plus 85 on two opposite sides
constexpr Coord via1_pad_y = via_cut + 2 * via_pad;
constexpr Coord met1_space = 140;
constexpr Coord t4_clear = t5 - via1_pad_y / 2 - met1_space - met1_width / 2 - 10;
static_assert(height - rail_half - (t5 + via1_pad_y / 2) >= met1_space, "output landing too near VPWR");
static_assert(t4_clear - met1_width / 2 - (t3 + met1_width / 2) >= met1_space, "t4 jog too near t3");

// li1 rows under and over the gate contacts of the forward gates
constexpr Coord under = 715;
constexpr Coord over = 1565;

// gate contact heights (licon1 bottom); a poly contact keeps 190 from n diffusion and 235 from p
constexpr Coord pad_mid = t2 - cut / 2;
constexpr Coord pad_high = pdiff_y1 - pass_p - 235 - cut;
constexpr Coord pad_keeper = t3;  // clear above the contacts at pad_mid

Coord centre(const Rect& r) { return (r.x0 + r.x1) / 2; }

void met1(Cell& cell, std::vector<Point> points, const std::string& net) { wire(cell, "met1", met1_width, points, net); }

void li_box(Cell& cell, Coord x0, Coord y0, Coord x1, Coord y1, const std::string& net)
{
    cell.rect("li1", x0, y0, x1, y1, net);
}

// mcon with its met1 landing
void drop(Cell& cell, Coord x, Coord y, const std::string& net) { mcon_pad(cell, x, y, net); }

// mcon under a met1 landing that holds a via1, long in x; returns the landing
Rect output_landing(Cell& cell, Coord x, Coord y, const std::string& net)
{
    mcon(cell, x, y, net);
    const Rect landing{x - via1_pad_x / 2, y - via1_pad_y / 2, x + via1_pad_x / 2, y + via1_pad_y / 2};
    cell.rect("met1", landing.x0, landing.y0, landing.x1, landing.y1, net);
    return landing;
}

// every shape of a block, mirrored about x = axis
void place_mirrored(Cell& cell, const Cell& block, Coord axis)
{
    for (const Shape& shape : block.shapes()) {
        std::vector<Point> points(shape.points.rbegin(), shape.points.rend());
        for (Point& p : points)
            p.x = axis - p.x;
        cell.polygon(shape.layer, std::move(points), shape.net);
    }
}

// slave: transmission gate and keeper, the forward gate sf = !(PRE_B & (s | clr)) and the clear inverter,
// drawn from the transmission gate rightwards; the cell places it mirrored, gate towards the outputs
PlacedIsland slave(Cell& block)
{
    Island c;
    c.n_width = forward_n;
    c.p_width = forward_p;
    c.regions = {{"mf", "mf", end, true, 0, 1}, {"s", "~", 500, false, 100}, {"~", "s", 405, false, 65},
                 {"~", "~", 400},                {"VGND", "VPWR", 330},       {"~", "sf", 370},
                 {"sf", "~", 450, false, 40},     {"~", "VPWR", 415, false, 0, 1}, {"VGND", "~", 455},
                 {"clr", "clr", end, true}};
    c.columns = {{"clkp", "", lean, "clkp", pad_high, pass_n, 0},
                 {"clkn", "clkn", 0, "clkn", pad_mid - 80, keeper_n, pass_p},
                 {"", "clkp", lean, "clkp", pad_keeper, 0, keeper_p},
                 {"sf", "sf", 40, "sf", pad_mid, keeper_n, keeper_p},
                 {"PRE_B", "PRE_B", 40, "PRE_B", pad_mid},
                 {"s", "s", 0, "s", pad_mid},
                 {"clr", "clr", 85, "clr", pad_mid},
                 {"PRE_B", "", 0, "PRE_B", pad_mid},
                 {"CLR_B", "CLR_B", -lean, "CLR_B", 0, control_n, control_p}};
    const PlacedIsland placed = island(block, c);
    const auto& pads = placed.pads;

    // clkn: the keeper's gate contact, sideways and up to t4
    {
        const Rect& pad = pads[1];
        const Coord left = pad.x0 - lean;
        li_box(block, left, pad.y1 - cut, pad.x1, pad.y1, "clkn");
        li_box(block, left, pad.y1 - cut, left + cut, t4 + cut / 2 + li_cut_end, "clkn");
        drop(block, left + cut / 2, t4, "clkn");
    }

    // clkp: the transmission gate on t3 and the keeper up to it
    drop(block, centre(pads[0]), t3, "clkp");
    li_box(block, pads[2].x0, t3 - cut / 2, pads[2].x1, pads[2].y1, "clkp");
    drop(block, centre(pads[2]), t3, "clkp");

    // mf: the strap on t0
    drop(block, centre(placed.n_strips[0]), t0, "mf");

    // s: n contact over the keeper gate to the p contact, under the gate contacts to the forward gate,
    // and up to t5
    {
        const Rect& n = placed.n_strips[1];
        const Rect& p = placed.p_strips[2];
        const Coord riser = placed.contact_x[2];
        li_box(block, n.x0, n.y0 + li_cut_end, riser + cut / 2, n.y1 - li_cut_end, "s");
        li_box(block, riser - cut / 2, n.y0 + li_cut_end, riser + cut / 2, std::max(p.y1, t5 + cut / 2), "s");
        const Rect& pad = pads[5];
        li_box(block, riser - cut / 2, under, pad.x1, under + cut, "s");
        li_box(block, pad.x0, under, pad.x1, pad.y0 + cut, "s");
        drop(block, riser, t5, "s");
    }

    // sf: keeper gate over the gate contacts to the p contact and down to the n contact
    {
        const Rect& pad = pads[3];
        const Coord down = placed.contact_x[6];
        li_box(block, pad.x0, pad.y0, pad.x1, over + cut, "sf");
        li_box(block, pad.x0, over, down + cut / 2, over + cut, "sf");
        li_box(block, down - cut / 2, placed.n_strips[6].y0, down + cut / 2, over + cut, "sf");
    }

    // clr: the inverter's strap over the PRE_B and CLR_B gate contacts to the forward gate
    {
        const Rect& strap = placed.n_strips[9];
        const Rect& pad = pads[6];
        li_box(block, pad.x0, pad.y0, pad.x1, over + cut, "clr");
        li_box(block, pad.x0, over, strap.x1, over + cut, "clr");
    }

    // PRE_B on t2, and CLR_B down to t1
    drop(block, centre(pads[4]), t2, "PRE_B");
    drop(block, centre(pads[7]), t2, "PRE_B");
    li_box(block, pads[8].x0, t1 - cut / 2, pads[8].x1, pads[8].y1, "CLR_B");
    drop(block, centre(pads[8]), t1, "CLR_B");
    return placed;
}

}  // namespace

Cell udm_tffpc_1()
{
    Cell cell("udm_tffpc_1", 33);
    cell.port("CLK", Direction::input, Use::signal);
    cell.port("PRE_B", Direction::input, Use::signal);
    cell.port("CLR_B", Direction::input, Use::signal);
    supplies(cell);
    cell.port("Q", Direction::output, Use::signal);
    cell.port("Q_N", Direction::output, Use::signal);
    for (const char* net : {"clkn", "clkp", "pre", "clr", "m", "mf", "qn", "s", "sf", "y"})
        cell.net(net);
    frame(cell);

    // clock buffer: clkn = !CLK, clkp = !clkn; the CLK contact stands in the gap to the slave
    Island a;
    a.x0 = island_space / 2;
    a.n_width = clock_n;
    a.p_width = clock_p;
    a.regions = {{"clkp", "clkp", end, true}, {"VGND", "VPWR", 395}, {"clkn", "clkn", end, true}};
    a.columns = {{"clkn", "clkn", lean, "clkn"}, {"CLK", "CLK", reach, "CLK"}};
    const PlacedIsland clock = island(cell, a);

    // slave, mirrored so that its transmission gate faces the outputs; the block takes the cell's name for
    // the messages of island()
    Cell block(cell.name(), 0);
    const PlacedIsland local = slave(block);
    const Coord slave_x0 = clock.x1 + contact_gap;
    const Coord axis = slave_x0 + local.x1;
    place_mirrored(cell, block, axis);
    auto flip = [axis](Coord v) { return axis - v; };
    auto flipped = [axis](const Rect& r) { return Rect{axis - r.x1, r.y0, axis - r.x0, r.y1}; };

    // Q = !s and y = !s on one gate contact in the gap to the slave
    Island d;
    d.x0 = axis + contact_gap;
    d.n_width = true_n;
    d.p_width = true_p;
    d.regions = {{"Q", "Q", end, true, 0, 1}, {"VGND", "VPWR", 325, false, 25}, {"y", "y", end, true}};
    d.columns = {{"s", "s", -reach, "s", 0, true_n, true_p}, {"s", "s", 0, "", 0, stage_n, stage_p}};
    const PlacedIsland outputs = island(cell, d);

    // Q_N = !y and the inner copy qn = !y on one gate contact beside y, then the master: transmission gate
    // from qn, keeper with one clock in each column, the forward gate mf = !(pre | CLR_B & m) and the
    // preset inverter
    Island b;
    b.x0 = outputs.x1 + joined_gap;
    b.n_width = forward_n;
    b.p_width = forward_p;
    b.regions = {{"Q_N", "Q_N", end, true},        {"VGND", "VPWR", 325},  {"qn", "qn", 325, true, 0, 1},
                 {"m", "~", 400, false, 60},       {"~", "m", 470, false, 95}, {"~", "~", 400},
                 {"VGND", "VPWR", 330},            {"~", "~", 370},        {"~", "mf", 330},
                 {"mf", "~", 450, false, 40},      {"VGND", "VPWR", 415, false, 0, 1}, {"pre", "pre", 390, true}};
    b.columns = {{"y", "y", -reach, "y", 0, complement_n, complement_p},
                 {"y", "y", 0, "", 0, inner_n, inner_p},
                 {"clkn", "", lean, "clkn", pad_high, pass_n, 0},
                 {"clkp", "clkp", 60, "clkp", pad_high, keeper_n, pass_p},
                 {"", "clkn", lean, "clkn", pad_keeper, 0, keeper_p},
                 {"mf", "mf", 40, "mf", pad_mid, keeper_n, keeper_p},
                 {"m", "m", 40, "m", pad_mid},
                 {"", "pre", 0, "pre", pad_mid, 0, forward_p},
                 {"CLR_B", "CLR_B", 0, "CLR_B", pad_mid},
                 {"pre", "pre", 85, "pre", pad_mid},
                 {"PRE_B", "PRE_B", 0, "PRE_B", pad_mid, control_n, control_p}};
    const PlacedIsland master = island(cell, b);
    if (master.x1 + island_space / 2 > cell.width())
        throw DescriptionError("udm_tffpc_1: the last diffusion ends at " + std::to_string(master.x1) +
                               ", too near the cell edge");

    const auto& cp = clock.pads;
    const auto& op = outputs.pads;
    const auto& mp = master.pads;

    // clkn: the inverter's gate contact over the CLK gate to its strap, and t4 to the slave and the master
    {
        const Rect& pad = cp[0];
        const Rect& strap = clock.n_strips[2];
        li_box(cell, pad.x0, pad.y0 + li_cut_end, strap.x1, pad.y1 - li_cut_end, "clkn");
        drop(cell, centre(strap), t4, "clkn");
        for (const Rect* riser : {&mp[2], &mp[4]}) {
            li_box(cell, riser->x0, riser->y0, riser->x1, t4 + cut / 2 + li_cut_end, "clkn");
            drop(cell, centre(*riser), t4, "clkn");
        }
        // lowered past the output landings, clear of the slave's clkp landing on its left
        const Coord jog_left = centre(op[0]);
        const Coord jog_right = centre(master.n_strips[0]) + via1_pad_x / 2 + met1_space + met1_width / 2 + grid;
        met1(cell, {{centre(strap), t4}, {jog_left, t4}, {jog_left, t4_clear}, {jog_right, t4_clear},
                    {jog_right, t4}, {centre(mp[4]), t4}}, "clkn");
    }

    // clkp: the inverter's strap on t3 to the slave and the master
    {
        const Rect& strap = clock.n_strips[0];
        drop(cell, centre(strap), t3, "clkp");
        drop(cell, centre(mp[3]), t3, "clkp");
        met1(cell, {{centre(strap), t3}, {centre(mp[3]), t3}}, "clkp");
    }

    // s: the gate contact in the gap up to t5 and back to the slave's riser; its poly runs under the Q strap
    // to both gates
    {
        const Rect& pad = op[0];
        li_box(cell, pad.x0, pad.y0, pad.x1, t5 + cut / 2 + li_cut_end, "s");
        drop(cell, centre(pad), t5, "s");
        met1(cell, {{flip(local.contact_x[2]), t5}, {centre(pad), t5}}, "s");
        cell.rect("poly", outputs.gate_x[0], pad.y0, outputs.gate_x[1] + gate_length, pad.y1);
    }

    // Q: every track but t5 passes over the strap, and the s landing stands beside it there, so the strap
    // reaches out on t5 to a landing far enough from the s landing for a via1
    const Coord q_branch_end = outputs.p_strips[1].x0 - li_space;
    const Coord q_landing = centre(op[0]) + met1_pad_long / 2 + met1_space + via1_pad_x / 2;
    {
        const Rect& q = outputs.n_strips[0];
        li_box(cell, q.x0, t5 - cut / 2 - li_cut_end, q_branch_end, t5 + cut / 2 + li_cut_end, "Q");
        if (q_landing + cut / 2 > q_branch_end)
            throw DescriptionError("udm_tffpc_1: the Q landing leaves the li1 branch");
    }

    // y: the strap to the gate contact beside it, whose poly runs under the Q_N strap to both gates
    {
        const Rect& strap = outputs.n_strips[2];
        const Rect& pad = mp[0];
        li_box(cell, strap.x1, pad.y0, pad.x0, pad.y1, "y");
        cell.rect("poly", master.gate_x[0], pad.y0, master.gate_x[1] + gate_length, pad.y1);
    }

    // mf: keeper gate over the gate contacts to the p contact, over CLR_B and down to the n contact,
    // and t0 to the slave's strap
    {
        const Rect& pad = mp[5];
        const Coord down = master.contact_x[9];
        li_box(cell, pad.x0, pad.y0, pad.x1, over + cut, "mf");
        li_box(cell, pad.x0, over, down + cut / 2, over + cut, "mf");
        li_box(cell, down - cut / 2, master.n_strips[9].y0, down + cut / 2, over + cut, "mf");
        drop(cell, down, t0_low, "mf");  // clear of the CLR_B landing beside it
        met1(cell, {{flip(centre(local.n_strips[0])), t0}, {down, t0}}, "mf");
    }

    // m: n contact over the keeper gate to the p contact, then under the gate contacts to the forward gate
    {
        const Rect& n = master.n_strips[3];
        const Rect& p = master.p_strips[4];
        const Coord riser = master.contact_x[4];
        li_box(cell, n.x0, n.y0 + li_cut_end, riser + cut / 2, n.y1 - li_cut_end, "m");
        li_box(cell, riser - cut / 2, n.y0 + li_cut_end, riser + cut / 2, p.y1, "m");
        const Rect& pad = mp[6];
        li_box(cell, riser - cut / 2, under, pad.x1, under + cut, "m");
        li_box(cell, pad.x0, under, pad.x1, pad.y0 + cut, "m");
    }

    // pre: both gates on t2, and under the PRE_B contact to the inverter's strap
    {
        const Rect& pad = mp[9];
        drop(cell, centre(mp[7]), t2, "pre");
        drop(cell, centre(pad), t2, "pre");
        met1(cell, {{centre(mp[7]), t2}, {centre(pad), t2}}, "pre");
        const Rect& strap = master.n_strips[11];
        li_box(cell, pad.x0, under, pad.x1, pad.y0 + cut, "pre");
        li_box(cell, pad.x0, under, strap.x1, under + cut, "pre");
    }

    // CLR_B: down from the forward gate's contact to t1, along to the slave's clear inverter
    const Coord clear_x = flip(centre(local.pads[8]));
    {
        const Rect& pad = mp[8];
        li_box(cell, pad.x0, t1 - cut / 2, pad.x1, pad.y1, "CLR_B");
        drop(cell, centre(pad), t1, "CLR_B");
        met1(cell, {{clear_x, t1}, {centre(pad), t1}}, "CLR_B");
    }

    // PRE_B: the slave's gates on t2, up to t4 once the clocks have ended, and the preset inverter
    const Coord preset_x = flip(centre(local.pads[7]));
    const Coord jog = (centre(mp[4]) + centre(mp[6])) / 2 / grid * grid;
    {
        const Rect& pad = mp[10];
        li_box(cell, pad.x0, pad.y0, pad.x1, t4 + cut / 2, "PRE_B");  // no further, clear of the VPWR strip
        drop(cell, centre(pad), t4, "PRE_B");
        met1(cell, {{preset_x, t2}, {jog, t2}, {jog, t4}, {centre(pad), t4}}, "PRE_B");
    }

    // npc over every gate contact
    {
        std::vector<Rect> cuts;
        auto add = [&cuts](const Rect& pad) {
            if (pad.x1 > pad.x0)
                cuts.push_back({pad.x0, pad.y0 + li_cut_end, pad.x1, pad.y1 - li_cut_end});
        };
        for (const PlacedIsland* placed : {&clock, &outputs, &master})
            for (const Rect& pad : placed->pads)
                add(pad);
        for (const Rect& pad : local.pads)
            if (pad.x1 > pad.x0)
                add(flipped(pad));
        npc_around(cell, cuts);
    }

    cell.pin("CLK", "li1", cp[1].x0, cp[1].y0, cp[1].x1, cp[1].y1);
    const Coord half = met1_width / 2;
    cell.pin("PRE_B", "met1", preset_x, t2 - half, jog, t2 + half);
    cell.pin("PRE_B", "met1", jog, t4 - half, centre(mp[10]), t4 + half);
    cell.pin("CLR_B", "met1", clear_x, t1 - half, centre(mp[8]), t1 + half);
    const Rect& q = outputs.n_strips[0];
    const Rect& q_n = master.n_strips[0];
    cell.pin("Q", "li1", q.x0, q.y0, q.x1, outputs.p_strips[0].y1);
    cell.pin("Q_N", "li1", q_n.x0, q_n.y0, q_n.x1, master.p_strips[0].y1);
    const Rect q_pad = output_landing(cell, q_landing, t5, "Q");
    const Rect q_n_pad = output_landing(cell, centre(q_n), t5, "Q_N");
    cell.pin("Q", "met1", q_pad.x0, q_pad.y0, q_pad.x1, q_pad.y1);
    cell.pin("Q_N", "met1", q_n_pad.x0, q_n_pad.y0, q_n_pad.x1, q_n_pad.y1);
    return cell;
}

}  // namespace udm
