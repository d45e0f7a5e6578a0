#include "tffpc/island.hpp"

#include <algorithm>

namespace udm {

namespace {

using namespace row;

constexpr Coord end_span = diff_cut_side + cut + cut_gate;
constexpr Coord island_gap = 270;       // diff to diff
constexpr Coord n_signal_cut_y0 = 335;  // keeps a signal strip 170 clear of the VGND rail
constexpr Coord p_rail_cut_y0 = 1575;   // keeps a VPWR strip 170 clear of the gate contacts
constexpr Coord jog_reach = 250;        // poly.7, diffusion past a gate
constexpr Coord npc_margin = 100;
constexpr Coord npc_space = 270;
constexpr Coord npc_slack = 10;         // Magic's bridges stand a few nm past the box of the pair

bool contacted(const std::string& net) { return !net.empty() && net != "~"; }

// middle of a region, rounded down onto the grid
Coord middle(Coord x0, Coord x1) { return (x0 + x1) / 2 / grid * grid; }

struct Extent {
    std::size_t first = 0;
    std::size_t last = 0;
    Coord x0 = 0;
    Coord x1 = 0;
};

}  // namespace

Rect gate_contact_at(Cell& cell, Coord cx, Coord y, const std::string& net)
{
    const Coord h = cut / 2;
    cell.rect("licon1", cx - h, y, cx + h, y + cut, net);
    cell.rect("poly", cx - h - poly_cut_side, y - poly_cut_end, cx + h + poly_cut_side, y + cut + poly_cut_end);
    Rect pad{cx - h, y - li_cut_end, cx + h, y + cut + li_cut_end};
    cell.rect("li1", pad, net);
    return pad;
}

void npc_around(Cell& cell, const std::vector<Rect>& cuts)
{
    // Magic grows npc around each contact and bridges any two growths nearer than the npc spacing; drawing
    // the box of every such pair as well keeps its output within the description's own npc
    std::vector<Rect> boxes;
    for (const Rect& c : cuts)
        boxes.push_back({c.x0 - npc_margin, c.y0 - npc_margin, c.x1 + npc_margin, c.y1 + npc_margin});
    for (std::size_t i = 0; i < boxes.size(); ++i) {
        const Rect& a = boxes[i];
        cell.rect("npc", a);
        for (std::size_t k = i + 1; k < boxes.size(); ++k) {
            const Rect& b = boxes[k];
            const Coord gap_x = std::max(a.x0, b.x0) - std::min(a.x1, b.x1);
            const Coord gap_y = std::max(a.y0, b.y0) - std::min(a.y1, b.y1);
            if (std::max(gap_x, gap_y) < npc_space)
                cell.rect("npc", std::min(a.x0, b.x0) - npc_slack, std::min(a.y0, b.y0) - npc_slack,
                          std::max(a.x1, b.x1) + npc_slack, std::max(a.y1, b.y1) + npc_slack);
        }
    }
}

PlacedIsland island(Cell& cell, const Island& spec)
{
    const std::size_t count = spec.regions.size();
    const std::string where = " of the island at x " + std::to_string(spec.x0);
    if (count != spec.columns.size() + 1)
        throw DescriptionError(cell.name() + ": island at x " + std::to_string(spec.x0) +
                               " needs one region more than columns");

    PlacedIsland out;
    std::vector<Coord> rx0(count), rx1(count);
    Coord x = spec.x0;
    for (std::size_t i = 0; i < count; ++i) {
        rx0[i] = x;
        x += spec.regions[i].width;
        rx1[i] = x;
        if (i + 1 < count) {
            out.gate_x.push_back(x);
            x += gate_length;
        }
    }
    out.x1 = x;

    auto centred = [&](std::size_t i) { return spec.regions[i].width >= 2 * end_span; };
    auto net_of = [&](std::size_t i, char row) -> const std::string& {
        return row == 'n' ? spec.regions[i].n : spec.regions[i].p;
    };
    auto gate_of = [&](std::size_t i, char row) -> const std::string& {
        return row == 'n' ? spec.columns[i].n : spec.columns[i].p;
    };
    auto own_width = [&](std::size_t i, char row) {
        const Coord w = row == 'n' ? spec.columns[i].n_width : spec.columns[i].p_width;
        return w > 0 ? w : (row == 'n' ? spec.n_width : spec.p_width);
    };

    // the diffusions of each row: runs of regions that have one, each with a contact at both ends and a
    // gate over every column inside it; a column whose poly stops at its pad may stand over the other row
    const Coord mid_reach = cut / 2 + diff_cut_side;
    auto segments = [&](char row) {
        std::vector<Extent> runs;
        // a column with no device in this row ends the row's diffusion there when contacts stand on
        // both sides of it, and lets it pass under where the diffusion goes on uncontacted
        auto splits = [&](std::size_t i) {
            return i > 0 && gate_of(i - 1, row).empty() && contacted(net_of(i - 1, row)) && contacted(net_of(i, row));
        };
        for (std::size_t i = 0; i < count; ++i) {
            if (net_of(i, row).empty())
                continue;
            if (runs.empty() || runs.back().last + 1 != i || splits(i)) {
                runs.push_back({});
                runs.back().first = i;
            }
            runs.back().last = i;
        }
        for (Extent& e : runs) {
            if (!contacted(net_of(e.first, row)) || !contacted(net_of(e.last, row)))
                throw DescriptionError(cell.name() + ": an end of a " + std::string(1, row) + " diffusion" + where +
                                       " has no contact");
            // a wide end region inside the island takes its contact in the middle, clear of both gate contacts
            if (e.first == 0)
                e.x0 = rx0[0];
            else if (centred(e.first))
                e.x0 = middle(rx0[e.first], rx1[e.first]) - mid_reach + spec.regions[e.first].shift;
            else
                e.x0 = out.gate_x[e.first] - end_span;
            if (e.last == count - 1)
                e.x1 = rx1[count - 1];
            else if (centred(e.last))
                e.x1 = middle(rx0[e.last], rx1[e.last]) + mid_reach + spec.regions[e.last].shift;
            else
                e.x1 = out.gate_x[e.last - 1] + gate_length + end_span;
        }
        for (std::size_t k = 1; k < runs.size(); ++k)
            if (runs[k].x0 - runs[k - 1].x1 < island_gap)
                throw DescriptionError(cell.name() + ": two " + std::string(1, row) + " diffusions" + where +
                                       " are closer than " + std::to_string(island_gap));
        for (std::size_t i = 0; i + 1 < count; ++i) {
            bool inside = false;
            for (const Extent& e : runs)
                inside = inside || (i >= e.first && i < e.last);
            const std::string& other = gate_of(i, row == 'n' ? 'p' : 'n');
            const bool passes_under = inside && gate_of(i, row).empty() && !other.empty() &&
                                      !spec.columns[i].pad_net.empty();
            if (!passes_under && inside != !gate_of(i, row).empty())
                throw DescriptionError(cell.name() + ": column " + std::to_string(i) + where +
                                       " does not match its " + row + " diffusion");
        }
        return runs;
    };
    const std::vector<Extent> n_runs = segments('n');
    const std::vector<Extent> p_runs = segments('p');

    // widths along each run: a gate takes its own, a column that the diffusion passes under the narrower
    // of the nearest gates; beside a narrower gate a wider diffusion reaches 250 past its own gate and
    // no further, so a region between two widths needs 325
    auto run_widths = [&](const Extent& e, char row) {
        std::vector<Coord> w(count - 1, 0);
        for (std::size_t j = e.first; j < e.last; ++j)
            if (!gate_of(j, row).empty())
                w[j] = own_width(j, row);
        for (std::size_t j = e.first; j < e.last; ++j) {
            if (w[j] > 0)
                continue;
            Coord narrow = 0;
            for (std::size_t k = j; k-- > e.first;)
                if (!gate_of(k, row).empty()) {
                    narrow = w[k];
                    break;
                }
            for (std::size_t k = j + 1; k < e.last; ++k)
                if (!gate_of(k, row).empty()) {
                    narrow = narrow > 0 ? std::min(narrow, w[k]) : w[k];
                    break;
                }
            w[j] = narrow > 0 ? narrow : (row == 'n' ? spec.n_width : spec.p_width);
        }
        return w;
    };
    auto draw_diffusion = [&](const Extent& e, char row) {
        const std::vector<Coord> w = run_widths(e, row);
        auto band = [&](Coord x0, Coord x1, Coord width) {
            if (row == 'n')
                cell.rect("diff", x0, ndiff_y0, x1, ndiff_y0 + width);
            else
                cell.rect("diff", x0, pdiff_y1 - width, x1, pdiff_y1);
        };
        if (e.first == e.last) {
            band(e.x0, e.x1, row == 'n' ? spec.n_width : spec.p_width);
            return;
        }
        for (std::size_t j = e.first; j < e.last; ++j) {
            const Coord gx = out.gate_x[j];
            Coord left = j == e.first ? e.x0 : rx0[j];
            Coord right = j + 1 == e.last ? e.x1 : rx1[j + 1];
            if (j > e.first && !gate_of(j - 1, row).empty() && w[j - 1] < w[j])
                left = std::max(left, gx - jog_reach);
            if (j + 1 < e.last && !gate_of(j + 1, row).empty() && w[j + 1] < w[j])
                right = std::min(right, gx + gate_length + jog_reach);
            band(std::min(left, gx), std::max(right, gx + gate_length), w[j]);
        }
    };
    for (const Extent& e : n_runs)
        draw_diffusion(e, 'n');
    for (const Extent& e : p_runs)
        draw_diffusion(e, 'p');
    auto run_of = [](const std::vector<Extent>& runs, std::size_t i) -> const Extent& {
        for (const Extent& e : runs)
            if (i >= e.first && i <= e.last)
                return e;
        return runs.front();
    };
    // the narrower diffusion beside a region, which its contacts must fit
    auto region_width = [&](std::size_t i, char row) {
        const Extent& e = run_of(row == 'n' ? n_runs : p_runs, i);
        const std::vector<Coord> w = run_widths(e, row);
        Coord narrow = 0;
        if (i > e.first)
            narrow = w[i - 1];
        if (i < e.last)
            narrow = narrow > 0 ? std::min(narrow, w[i]) : w[i];
        return narrow > 0 ? narrow : (row == 'n' ? spec.n_width : spec.p_width);
    };

    // contacts and li1 strips
    out.contact_x.assign(count, 0);
    out.n_strips.assign(count, {});
    out.p_strips.assign(count, {});
    auto cut_x0 = [&](std::size_t i, const Extent& e) {
        if (i == e.first && (i == 0 || !centred(i)))
            return e.x0 + diff_cut_side;
        if (i == e.last && (i == count - 1 || !centred(i)))
            return e.x1 - diff_cut_side - cut;
        return middle(rx0[i], rx1[i]) - cut / 2 + spec.regions[i].shift;
    };
    for (std::size_t i = 0; i < count; ++i) {
        const Region& r = spec.regions[i];
        if (contacted(r.n)) {
            const Coord top = ndiff_y0 + region_width(i, 'n');
            const Coord cx = cut_x0(i, run_of(n_runs, i));
            const Coord cy = r.n == "VGND" ? ndiff_y0 + diff_cut_end : std::max(ndiff_y0 + diff_cut_end, n_signal_cut_y0);
            if (cy + cut + diff_cut_end > top)
                throw DescriptionError(cell.name() + ": n region " + std::to_string(i) + where +
                                       " is too narrow for its contact");
            cell.rect("licon1", cx, cy, cx + cut, cy + cut, r.n);
            Rect strip{cx, cy - li_cut_end, cx + cut, cy + cut + li_cut_end};
            if (r.n == "VGND")
                strip.y0 = 0;
            cell.rect("li1", strip, r.n);
            out.n_strips[i] = strip;
            out.contact_x[i] = cx + cut / 2;
        }
        if (contacted(r.p)) {
            const Coord bottom_edge = pdiff_y1 - region_width(i, 'p');
            const Coord cx = cut_x0(i, run_of(p_runs, i));
            const bool rail = r.p == "VPWR";
            const Coord top = pdiff_y1 - diff_cut_end;
            const Coord bottom = rail ? std::max(bottom_edge + diff_cut_end, p_rail_cut_y0) : bottom_edge + diff_cut_end;
            Coord cuts = (top - bottom + (cut_pitch - cut)) / cut_pitch;
            if (r.p_cuts > 0)
                cuts = std::min<Coord>(cuts, r.p_cuts);
            if (cuts < 1)
                throw DescriptionError(cell.name() + ": p region " + std::to_string(i) + where +
                                       " is too narrow for its contact");
            const Coord first = rail ? top - (cuts * cut_pitch - (cut_pitch - cut)) : bottom;
            for (Coord k = 0; k < cuts; ++k)
                cell.rect("licon1", cx, first + k * cut_pitch, cx + cut, first + k * cut_pitch + cut, r.p);
            // a rail strip runs lengthwise to the rail; a signal strip does too where its top stays clear
            // of the VPWR rail, and reaches out sideways where it would not
            const Coord stack_top = first + cuts * cut_pitch - (cut_pitch - cut);
            Rect strip = rail ? Rect{cx, first - li_cut_end, cx + cut, height}
                              : Rect{cx, first - li_cut_end, cx + cut, stack_top + li_cut_end};
            if (!rail && stack_top + li_cut_end > height - li_rail_half - li_space)
                strip = {cx - li_cut_end, first, cx + cut + li_cut_end, stack_top};
            cell.rect("li1", strip, r.p);
            out.p_strips[i] = strip;
            if (contacted(r.n) && out.contact_x[i] != cx + cut / 2 && r.strap)
                throw DescriptionError(cell.name() + ": strap of region " + std::to_string(i) + where +
                                       " joins contacts that are not in line");
            out.contact_x[i] = cx + cut / 2;
        }
        if (r.strap) {
            if (!contacted(r.n) || r.n != r.p)
                throw DescriptionError(cell.name() + ": strap of region " + std::to_string(i) + where +
                                       " needs one net in both rows");
            const Rect& a = out.n_strips[i];
            const Rect& b = out.p_strips[i];
            cell.rect("li1", a.x0, a.y0, a.x1, b.y0 + cut, r.n);
        }
    }

    // gates and their contacts
    out.pads.assign(spec.columns.size(), {});
    for (std::size_t i = 0; i < spec.columns.size(); ++i) {
        const Column& c = spec.columns[i];
        const Coord gx = out.gate_x[i];
        const bool has_pad = !c.pad_net.empty();
        const Coord cut_y = c.pad_y > 0 ? c.pad_y : gate_cut_y0;
        const Coord pad_y0 = cut_y - poly_cut_end;
        const Coord pad_y1 = cut_y + cut + poly_cut_end;
        const Coord n_top = ndiff_y0 + own_width(i, 'n') + poly_endcap;
        const Coord p_bottom = pdiff_y1 - own_width(i, 'p') - poly_endcap;
        if (!c.n.empty() && !c.p.empty()) {
            cell.rect("poly", gx, ndiff_y0 - poly_endcap, gx + gate_length, pdiff_y1 + poly_endcap);
        } else if (!c.n.empty()) {
            cell.rect("poly", gx, ndiff_y0 - poly_endcap, gx + gate_length, has_pad ? std::max(pad_y1, n_top) : n_top);
        } else {
            cell.rect("poly", gx, has_pad ? std::min(pad_y0, p_bottom) : p_bottom, gx + gate_length,
                      pdiff_y1 + poly_endcap);
        }
        if (!has_pad)
            continue;
        const Coord cx = gx + gate_length / 2 + c.pad;
        out.pads[i] = gate_contact_at(cell, cx, cut_y, c.pad_net);
        const Coord half = cut / 2 + poly_cut_side;
        cell.rect("poly", std::min(gx, cx - half), pad_y0, std::max(gx + gate_length, cx + half), pad_y1);
    }
    return out;
}

}  // namespace udm
