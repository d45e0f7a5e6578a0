#include "library.hpp"
#include "tffpc/island.hpp"

namespace udm {

namespace {

using namespace row;

constexpr Coord island_space = 270;  // diff to diff
constexpr Coord end = 265;           // contact end of a diffusion
constexpr Coord strap_end = 390;     // contact end whose strap passes the next gate contact
constexpr Coord pad_shift = 50;      // a gate contact moved off the strap, over the rail contact
constexpr Coord short_strap_end = strap_end - pad_shift;
constexpr Coord inner = 330;         // gate contacts of both neighbours centred
constexpr Coord through = 530;       // li1 through the middle band between two gate contacts

// horizontal wiring: met1 below and above the gate contacts, met2 likewise
constexpr Coord t1 = 495;
constexpr Coord t2 = 850;
constexpr Coord band = 1240;
constexpr Coord t4 = 1870;
constexpr Coord t5 = 2210;
constexpr Coord u1 = 510;
constexpr Coord u3 = 1860;
constexpr Coord u5 = 2210;
constexpr Coord channel_y0 = 1495;  // bottom of the li1 channel between the gate contacts and the p contacts

constexpr Coord via_pad_long = 320;
constexpr Coord via_pad_short = 260;

Coord centre(const Rect& r) { return (r.x0 + r.x1) / 2; }

// mcon, via and their landings on met1 and met2
void stack(Cell& cell, Coord x, Coord y, const std::string& net)
{
    mcon(cell, x, y, net);
    via(cell, x, y, net);
    const Rect pad{x - via_pad_long / 2, y - via_pad_short / 2, x + via_pad_long / 2, y + via_pad_short / 2};
    cell.rect("met1", pad, net);
    cell.rect("met2", pad, net);
}

void met1(Cell& cell, std::vector<Point> points, const std::string& net) { wire(cell, "met1", met1_width, points, net); }
void met2(Cell& cell, std::vector<Point> points, const std::string& net) { wire(cell, "met2", met1_width, points, net); }
void li(Cell& cell, std::vector<Point> points, const std::string& net) { wire(cell, "li1", cut, points, net); }

// a gate contact to a met1 track below or above it
void pad_to_met1(Cell& cell, const Rect& pad, Coord track, const std::string& net)
{
    const Coord x = centre(pad);
    mcon_pad(cell, x, band, net);
    met1(cell, {{x, band}, {x, track}}, net);
}

// a gate contact to a met2 track below or above it
void pad_to_met2(Cell& cell, const Rect& pad, Coord track, const std::string& net)
{
    const Coord x = centre(pad);
    stack(cell, x, band, net);
    met2(cell, {{x, band}, {x, track}}, net);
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
    for (const char* net : {"clkn", "pre", "clr", "m", "mf", "qn", "s", "sf"})
        cell.net(net);
    frame(cell);

    Coord x = 135;
    auto next = [&](const PlacedIsland& placed) { x = placed.x1 + island_space; };

    // local inverted clock and the master: transmission gate from the inner copy of Q_N and keeper,
    // paired so that each column has one clock; the inverter's VGND contact is the keeper's
    Island b;
    b.x0 = x;
    b.regions = {{"clkn", "clkn", strap_end, true}, {"VGND", "VPWR", inner}, {"~", "qn", inner},
                 {"m", "m", through, true},                 {"qn", "~", through},    {"", "VPWR", end}};
    b.columns = {{"CLK", "CLK", 0, "CLK"},           {"mf", "", 0, "mf"},     {"CLK", "CLK", 0, "CLK"},
                 {"clkn", "clkn", 0, "clkn"},        {"", "mf", 0, "mf"}};
    const PlacedIsland master = island(cell, b);
    next(master);

    // master forward gate mf = !(pre | m & CLR_B), pre split over two p devices, and the slave,
    // sharing mf and a VPWR contact
    Island c;
    c.x0 = x;
    c.regions = {{"mf", "VPWR", strap_end}, {"VGND", "~", inner}, {"~", "mf", inner}, {"mf", "~", through},
                 {"~", "VPWR", inner},      {"~", "~", 430},      {"s", "s", through, true}, {"~", "mf", inner},
                 {"VGND", "", end}};
    c.columns = {{"pre", "pre", 0, "pre"},    {"m", "m", 0, "m"},   {"CLR_B", "CLR_B", 0, "CLR_B"},
                 {"", "pre", 0, "pre"},       {"", "sf", 0, "sf"},  {"CLK", "CLK", -100, "CLK"},
                 {"clkn", "clkn", 0, "clkn"}, {"sf", "", 0, "sf"}};
    const PlacedIsland latch = island(cell, c);
    next(latch);

    // preset and clear inverters
    Island r;
    r.x0 = x;
    r.n_width = 420;
    r.p_width = 420;
    // CLR_B's contact leans away from the clr strap, whose met2 stack sits beside it
    r.regions = {{"pre", "pre", strap_end, true}, {"VGND", "VPWR", 450}, {"clr", "clr", strap_end, true}};
    r.columns = {{"PRE_B", "PRE_B", 0, "PRE_B"}, {"CLR_B", "CLR_B", -120, "CLR_B"}};
    const PlacedIsland controls = island(cell, r);
    next(controls);

    // slave forward gate sf = !(PRE_B & (s | clr)), PRE_B split over two n devices
    Island e;
    e.x0 = x;
    e.regions = {{"VGND", "VPWR", end}, {"~", "sf", 370}, {"sf", "~", inner}, {"~", "VPWR", 370}, {"VGND", "", end}};
    e.columns = {{"PRE_B", "PRE_B", -100, "PRE_B"}, {"s", "s", -100, "s"}, {"clr", "clr", 100, "clr"},
                 {"PRE_B", "", 60, "PRE_B"}};
    const PlacedIsland forward = island(cell, e);
    next(forward);

    // Q output
    Island g;
    g.x0 = x;
    g.p_width = 420;
    g.regions = {{"VGND", "VPWR", end}, {"Q", "Q", short_strap_end, true}};
    g.columns = {{"s", "s", -pad_shift, "s"}};
    const PlacedIsland q = island(cell, g);
    next(q);

    // Q_N output and the master's inner copy of it, both gates joined on one contact between them
    Island h;
    h.x0 = x;
    h.n_width = 550;
    h.p_width = 1000;
    h.regions = {{"qn", "qn", end, true}, {"VGND", "VPWR", inner}, {"Q_N", "Q_N", end, true}};
    const Coord joint = gate_length / 2 + inner / 2;
    h.columns = {{"sf", "sf", joint, "sf"}, {"sf", "sf", -joint, "sf"}};
    const PlacedIsland q_n = island(cell, h);
    if (q_n.x1 + island_space / 2 > cell.width())
        throw DescriptionError("udm_tffpc_1: the last diffusion ends at " + std::to_string(q_n.x1) +
                               ", too near the cell edge");

    // CLK on met1 above the gate contacts
    const Coord clk_in = centre(master.pads[0]);
    const Coord clk_slave = centre(latch.pads[5]);
    for (const Rect* pad : {&master.pads[0], &master.pads[2], &latch.pads[5]})
        pad_to_met1(cell, *pad, t4, "CLK");
    met1(cell, {{clk_in, t4}, {clk_slave, t4}}, "CLK");

    // clkn on met2 above, from the inverter's strap
    const Coord clkn_out = master.contact_x[0];
    stack(cell, clkn_out, t2, "clkn");
    met2(cell, {{clkn_out, t2}, {clkn_out, u3}, {centre(latch.pads[6]), u3}}, "clkn");
    pad_to_met2(cell, master.pads[3], u3, "clkn");
    pad_to_met2(cell, latch.pads[6], u3, "clkn");

    // mf: keeper gates of the master on met1 below, to the forward gate's strap
    const Coord mf_out = latch.contact_x[0];
    pad_to_met1(cell, master.pads[1], t2, "mf");
    pad_to_met1(cell, master.pads[4], t2, "mf");
    mcon(cell, mf_out, t2, "mf");
    cell.rect("met1", mf_out - met1_pad_short / 2, t2 - met1_pad_long / 2, mf_out + met1_pad_short / 2,
              t2 + met1_pad_long / 2, "mf");
    met1(cell, {{centre(master.pads[1]), t2}, {mf_out, t2}}, "mf");

    // mf inside the latch island: along the li1 channel over the gate contacts as far as the
    // slave's strap, and on met1 over the p contacts to the slave's transmission gate
    {
        const Rect& left = latch.n_strips[0];
        const Rect& down = latch.n_strips[3];
        const Rect& up = latch.p_strips[2];
        li(cell, {{centre(left), left.y0 + cut / 2}, {centre(left), channel_y0 + cut / 2}}, "mf");
        li(cell, {{centre(down), down.y0 + cut / 2}, {centre(down), channel_y0 + cut / 2}}, "mf");
        li(cell, {{centre(up), channel_y0 + cut / 2}, {centre(up), up.y0 + cut / 2}}, "mf");
        li(cell, {{centre(left), channel_y0 + cut / 2}, {centre(down), channel_y0 + cut / 2}}, "mf");
        const Coord tg = centre(latch.p_strips[7]);
        mcon_pad(cell, centre(up), t5, "mf");
        mcon_pad(cell, tg, t5, "mf");
        met1(cell, {{centre(up), t5}, {tg, t5}}, "mf");
    }

    // m from the master's strap on met2 below, to the forward gate
    const Coord m_node = master.contact_x[3];
    stack(cell, m_node, u1, "m");
    met2(cell, {{m_node, u1}, {centre(latch.pads[1]), u1}}, "m");
    pad_to_met2(cell, latch.pads[1], u1, "m");

    // qn: the master's p contact and its n contact, through an li1 drop over the uncontacted p
    // diffusion, joined on met1; then met2 over the p contacts to the inner inverter's strap
    {
        const Rect& p = master.p_strips[2];
        const Rect& n = master.n_strips[4];
        li(cell, {{centre(n), n.y0 + cut / 2}, {centre(n), t5 + cut / 2}}, "qn");
        mcon_pad(cell, centre(n), t5, "qn");
        mcon_pad(cell, centre(p), t5, "qn");
        met1(cell, {{centre(p), t5}, {centre(n), t5}}, "qn");
        const Coord out = q_n.contact_x[0];
        stack(cell, centre(p), u5, "qn");
        stack(cell, out, u5, "qn");
        met2(cell, {{centre(p), u5}, {out, u5}}, "qn");
    }

    // pre on met1 at the bottom, from the inverter's strap to both pre gates
    {
        const Coord out = controls.contact_x[0];
        mcon_pad(cell, out, t1, "pre");
        for (const Rect* pad : {&latch.pads[0], &latch.pads[3]})
            pad_to_met1(cell, *pad, t1, "pre");
        met1(cell, {{centre(latch.pads[0]), t1}, {out, t1}}, "pre");
    }

    // CLR_B on met2 below
    pad_to_met2(cell, controls.pads[1], u1, "CLR_B");
    pad_to_met2(cell, latch.pads[2], u1, "CLR_B");
    met2(cell, {{centre(latch.pads[2]), u1}, {centre(controls.pads[1]), u1}}, "CLR_B");

    // clr on met2 below, from the inverter's strap
    {
        const Coord out = controls.contact_x[2];
        stack(cell, out, u1, "clr");
        pad_to_met2(cell, forward.pads[2], u1, "clr");
        met2(cell, {{out, u1}, {centre(forward.pads[2]), u1}}, "clr");
    }

    // PRE_B on met2 above
    for (const Rect* pad : {&controls.pads[0], &forward.pads[0], &forward.pads[3]})
        pad_to_met2(cell, *pad, u3, "PRE_B");
    met2(cell, {{centre(controls.pads[0]), u3}, {centre(forward.pads[3]), u3}}, "PRE_B");

    // s on met1 above, from the slave's strap
    mcon_pad(cell, latch.contact_x[6], t4, "s");
    for (const Rect* pad : {&forward.pads[1], &q.pads[0]})
        pad_to_met1(cell, *pad, t4, "s");
    met1(cell, {{latch.contact_x[6], t4}, {centre(q.pads[0]), t4}}, "s");

    // sf: the forward gate's n and p contacts along the li1 channel, then met1 below to the
    // slave's keeper gates and the Q_N inverter
    {
        const Rect& n = forward.n_strips[2];
        const Rect& p = forward.p_strips[1];
        li(cell, {{centre(n), n.y0 + cut / 2}, {centre(n), channel_y0 + cut / 2}, {centre(p), channel_y0 + cut / 2},
                  {centre(p), p.y0 + cut / 2}},
           "sf");
        mcon_pad(cell, centre(n), t2, "sf");
        for (const Rect* pad : {&latch.pads[4], &latch.pads[7], &q_n.pads[0]})
            pad_to_met1(cell, *pad, t2, "sf");
        met1(cell, {{centre(latch.pads[4]), t2}, {centre(q_n.pads[0]), t2}}, "sf");
    }

    auto pin_on = [&](const std::string& net, const Rect& li) { cell.pin(net, "li1", li.x0, li.y0, li.x1, li.y1); };
    pin_on("CLK", master.pads[0]);
    pin_on("PRE_B", controls.pads[0]);
    pin_on("CLR_B", controls.pads[1]);
    pin_on("Q", q.n_strips[1]);
    pin_on("Q_N", q_n.n_strips[2]);

    // the inputs' own wiring covers their li1 pads, so a router reaches CLK on met1 and the
    // asynchronous inputs on their met2 tracks
    cell.pin("CLK", "met1", clk_in - met1_width / 2, band, clk_in + met1_width / 2, t4);
    cell.pin("PRE_B", "met2", centre(controls.pads[0]), u3 - met1_width / 2, centre(forward.pads[3]), u3 + met1_width / 2);
    cell.pin("CLR_B", "met2", centre(latch.pads[2]), u1 - met1_width / 2, centre(controls.pads[1]), u1 + met1_width / 2);
    return cell;
}

}  // namespace udm
