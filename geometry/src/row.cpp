#include "udm/row.hpp"

#include <algorithm>

namespace udm::row {

void supplies(Cell& cell)
{
    cell.port("VGND", Direction::inout, Use::ground, true);
    cell.port("VNB", Direction::inout, Use::ground);
    cell.port("VPB", Direction::inout, Use::power);
    cell.port("VPWR", Direction::inout, Use::power, true);
}

void frame(Cell& cell)
{
    const Coord w = cell.width();

    cell.rect("met1", 0, -rail_half, w, rail_half, "VGND");
    cell.rect("met1", 0, height - rail_half, w, height + rail_half, "VPWR");
    cell.rect("li1", 0, -li_rail_half, w, li_rail_half, "VGND");
    cell.rect("li1", 0, height - li_rail_half, w, height + li_rail_half, "VPWR");
    for (Coord x = site / 2; x < w; x += site) {
        cell.rect("mcon", x - cut / 2, -cut / 2, x + cut / 2, cut / 2, "VGND");
        cell.rect("mcon", x - cut / 2, height - cut / 2, x + cut / 2, height + cut / 2, "VPWR");
    }

    cell.rect("nwell", -nwell_overhang, nwell_y0, w + nwell_overhang, nwell_y1, "VPB");
    cell.rect("nsdm", 0, nsdm_y0, w, nsdm_y1);
    cell.rect("psdm", 0, psdm_y0, w, psdm_y1);
    cell.rect("hvtp", 0, hvtp_y0, w, hvtp_y1);
    cell.rect("npc", 0, npc_y0, w, npc_y1);
    cell.rect("areaid.sc", 0, 0, w, height);
    cell.rect("prBoundary", 0, 0, w, height);

    // body labels sit on the first rail contact, as in the kit
    const Coord x = site / 2;
    cell.pin("VGND", "met1", 0, -rail_half, w, rail_half);
    cell.pin("VPWR", "met1", 0, height - rail_half, w, height + rail_half);
    cell.pin("VNB", "pwell", x - cut / 2, -cut / 2, x + cut / 2, cut / 2);
    cell.pin("VPB", "nwell", x - cut / 2, height - cut / 2, x + cut / 2, height + cut / 2);
}

MosRow mos_row(Cell& cell, const MosSpec& spec)
{
    MosRow out;
    const bool n = spec.type == 'n';
    Coord y0 = spec.y0;
    if (y0 < 0)
        y0 = n ? ndiff_y0 : pdiff_y1 - spec.w;
    const Coord y1 = y0 + spec.w;

    const std::size_t count = spec.regions.size();
    Coord x = spec.x0;
    for (std::size_t i = 0; i < count; ++i) {
        const bool contacted = !spec.regions[i].empty();
        const bool end = i == 0 || i + 1 == count;
        Coord span = contacted ? cut + 2 * cut_gate : poly_space;
        if (contacted && end)
            span = diff_cut_side + cut + cut_gate;
        const Coord cut_x0 = (i == 0) ? x + diff_cut_side : x + cut_gate;

        if (contacted) {
            Coord cuts = std::max<Coord>(1, (spec.w - 2 * diff_cut_end + (cut_pitch - cut)) / cut_pitch);
            if (i < spec.cuts.size() && spec.cuts[i] > 0)
                cuts = std::min<Coord>(cuts, spec.cuts[i]);
            const Coord stack = cuts * cut_pitch - (cut_pitch - cut);
            const Coord first = n ? y0 + diff_cut_end : y1 - diff_cut_end - stack;
            for (Coord k = 0; k < cuts; ++k) {
                const Coord cy = first + k * cut_pitch;
                cell.rect("licon1", cut_x0, cy, cut_x0 + cut, cy + cut, spec.regions[i]);
            }
            Rect strip{cut_x0, first - li_cut_end, cut_x0 + cut, first + stack + li_cut_end};
            if (i < spec.across.size() && spec.across[i] == 'x')
                strip = {cut_x0 - li_cut_end, first, cut_x0 + cut + li_cut_end, first + stack};
            cell.rect("li1", strip, spec.regions[i]);
            out.strips.push_back(strip);
        } else {
            out.strips.push_back({});
        }

        x += span;
        if (i + 1 < count) {
            Rect gate{x, y0 - poly_endcap, x + gate_length, y1 + poly_endcap};
            cell.rect("poly", gate);
            out.gates.push_back(gate);
            x += gate_length;
        }
    }
    out.diff = {spec.x0, y0, x, y1};
    cell.rect("diff", out.diff);
    return out;
}

Rect gate_contact(Cell& cell, Coord cx, const std::string& net)
{
    const Coord h = cut / 2;
    cell.rect("licon1", cx - h, gate_cut_y0, cx + h, gate_cut_y1, net);
    cell.rect("poly", cx - h - poly_cut_side, gate_cut_y0 - poly_cut_end, cx + h + poly_cut_side,
              gate_cut_y1 + poly_cut_end);
    Rect pad{cx - h, gate_cut_y0 - li_cut_end, cx + h, gate_cut_y1 + li_cut_end};
    cell.rect("li1", pad, net);
    return pad;
}

void mcon(Cell& cell, Coord cx, Coord cy, const std::string& net)
{
    cell.rect("mcon", cx - cut / 2, cy - cut / 2, cx + cut / 2, cy + cut / 2, net);
}

void via(Cell& cell, Coord cx, Coord cy, const std::string& net)
{
    cell.rect("via", cx - via_cut / 2, cy - via_cut / 2, cx + via_cut / 2, cy + via_cut / 2, net);
}

void wire(Cell& cell, const std::string& layer, Coord width, const std::vector<Point>& points,
          const std::string& net)
{
    if (points.size() < 2)
        throw DescriptionError(cell.name() + ": " + layer + " wire of " + net + " has fewer than two points");
    if (width <= 0 || width % 2)
        throw DescriptionError(cell.name() + ": " + layer + " wire of " + net + " has width " +
                               std::to_string(width) + ", not a positive even number");
    const Coord h = width / 2;
    for (std::size_t i = 1; i < points.size(); ++i) {
        const Point a = points[i - 1];
        const Point b = points[i];
        if (a.x != b.x && a.y != b.y)
            throw DescriptionError(cell.name() + ": " + layer + " wire of " + net + " steps diagonally from (" +
                                   std::to_string(a.x) + ", " + std::to_string(a.y) + ") to (" +
                                   std::to_string(b.x) + ", " + std::to_string(b.y) + ")");
        cell.rect(layer, std::min(a.x, b.x) - h, std::min(a.y, b.y) - h, std::max(a.x, b.x) + h,
                  std::max(a.y, b.y) + h, net);
    }
}

Rect mcon_pad(Cell& cell, Coord cx, Coord cy, const std::string& net)
{
    mcon(cell, cx, cy, net);
    Rect pad{cx - met1_pad_long / 2, cy - met1_pad_short / 2, cx + met1_pad_long / 2, cy + met1_pad_short / 2};
    cell.rect("met1", pad, net);
    return pad;
}

}  // namespace udm::row
