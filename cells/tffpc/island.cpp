#include "tffpc/island.hpp"

#include <algorithm>

namespace udm {

namespace {

using namespace row;

constexpr Coord end_span = diff_cut_side + cut + cut_gate;
constexpr Coord island_gap = 270;  // diff to diff
constexpr Coord n_signal_cut_y0 = 335;  // keeps a signal strip 170 clear of the VGND rail
constexpr Coord p_rail_cut_y0 = 1575;   // keeps a VPWR strip 170 clear of the gate contacts

bool contacted(const std::string& net) { return !net.empty() && net != "~"; }

struct Extent {
    std::size_t first = 0;
    std::size_t last = 0;
    bool present = false;
    Coord x0 = 0;
    Coord x1 = 0;
};

}  // namespace

PlacedIsland island(Cell& cell, const Island& spec)
{
    const std::size_t count = spec.regions.size();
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

    const Coord n_y0 = ndiff_y0;
    const Coord n_y1 = ndiff_y0 + spec.n_width;
    const Coord p_y1 = pdiff_y1;
    const Coord p_y0 = pdiff_y1 - spec.p_width;

    auto centred = [&](std::size_t i) { return spec.regions[i].width >= 2 * end_span; };
    auto net_of = [&](std::size_t i, char row) -> const std::string& {
        return row == 'n' ? spec.regions[i].n : spec.regions[i].p;
    };
    auto gate_of = [&](std::size_t i, char row) -> const std::string& {
        return row == 'n' ? spec.columns[i].n : spec.columns[i].p;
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
                runs.back().present = true;
            }
            runs.back().last = i;
        }
        for (Extent& e : runs) {
            if (!contacted(net_of(e.first, row)) || !contacted(net_of(e.last, row)))
                throw DescriptionError(cell.name() + ": an end of a " + std::string(1, row) +
                                       " diffusion of the island at x " + std::to_string(spec.x0) + " has no contact");
            // a wide end region inside the island takes its contact in the middle, clear of both gate contacts
            if (e.first == 0)
                e.x0 = rx0[0];
            else if (centred(e.first))
                e.x0 = (rx0[e.first] + rx1[e.first]) / 2 - mid_reach;
            else
                e.x0 = out.gate_x[e.first] - end_span;
            if (e.last == count - 1)
                e.x1 = rx1[count - 1];
            else if (centred(e.last))
                e.x1 = (rx0[e.last] + rx1[e.last]) / 2 + mid_reach;
            else
                e.x1 = out.gate_x[e.last - 1] + gate_length + end_span;
        }
        for (std::size_t k = 1; k < runs.size(); ++k)
            if (runs[k].x0 - runs[k - 1].x1 < island_gap)
                throw DescriptionError(cell.name() + ": two " + std::string(1, row) + " diffusions of the island at x " +
                                       std::to_string(spec.x0) + " are closer than " + std::to_string(island_gap));
        for (std::size_t i = 0; i + 1 < count; ++i) {
            bool inside = false;
            for (const Extent& e : runs)
                inside = inside || (i >= e.first && i < e.last);
            const std::string& other = gate_of(i, row == 'n' ? 'p' : 'n');
            const bool passes_under = inside && gate_of(i, row).empty() && !other.empty() &&
                                      !spec.columns[i].pad_net.empty();
            if (!passes_under && inside != !gate_of(i, row).empty())
                throw DescriptionError(cell.name() + ": column " + std::to_string(i) + " of the island at x " +
                                       std::to_string(spec.x0) + " does not match its " + row + " diffusion");
        }
        return runs;
    };
    const std::vector<Extent> n_runs = segments('n');
    const std::vector<Extent> p_runs = segments('p');
    for (const Extent& e : n_runs)
        cell.rect("diff", e.x0, n_y0, e.x1, n_y1);
    for (const Extent& e : p_runs)
        cell.rect("diff", e.x0, p_y0, e.x1, p_y1);
    auto run_of = [](const std::vector<Extent>& runs, std::size_t i) -> const Extent& {
        for (const Extent& e : runs)
            if (i >= e.first && i <= e.last)
                return e;
        return runs.front();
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
        return (rx0[i] + rx1[i]) / 2 - cut / 2;
    };
    for (std::size_t i = 0; i < count; ++i) {
        const Region& r = spec.regions[i];
        if (contacted(r.n)) {
            const Coord cx = cut_x0(i, run_of(n_runs, i));
            const Coord cy = r.n == "VGND" ? n_y0 + diff_cut_end : std::max(n_y0 + diff_cut_end, n_signal_cut_y0);
            if (cy + cut + diff_cut_end > n_y1)
                throw DescriptionError(cell.name() + ": n region " + std::to_string(i) + " of the island at x " +
                                       std::to_string(spec.x0) + " is too narrow for its contact");
            cell.rect("licon1", cx, cy, cx + cut, cy + cut, r.n);
            Rect strip{cx, cy - li_cut_end, cx + cut, cy + cut + li_cut_end};
            if (r.n == "VGND")
                strip.y0 = 0;
            cell.rect("li1", strip, r.n);
            out.n_strips[i] = strip;
            out.contact_x[i] = cx + cut / 2;
        }
        if (contacted(r.p)) {
            const Coord cx = cut_x0(i, run_of(p_runs, i));
            const bool rail = r.p == "VPWR";
            const Coord top = p_y1 - diff_cut_end;
            const Coord bottom = rail ? std::max(p_y0 + diff_cut_end, p_rail_cut_y0) : p_y0 + diff_cut_end;
            const Coord cuts = (top - bottom + (cut_pitch - cut)) / cut_pitch;
            if (cuts < 1)
                throw DescriptionError(cell.name() + ": p region " + std::to_string(i) + " of the island at x " +
                                       std::to_string(spec.x0) + " is too narrow for its contact");
            const Coord first = rail ? top - (cuts * cut_pitch - (cut_pitch - cut)) : bottom;
            for (Coord k = 0; k < cuts; ++k)
                cell.rect("licon1", cx, first + k * cut_pitch, cx + cut, first + k * cut_pitch + cut, r.p);
            // a rail strip runs lengthwise to the rail; a signal strip reaches out sideways, so that
            // its top stays clear of the VPWR rail
            Rect strip = rail ? Rect{cx, first - li_cut_end, cx + cut, height}
                              : Rect{cx - li_cut_end, first, cx + cut + li_cut_end,
                                     first + cuts * cut_pitch - (cut_pitch - cut)};
            cell.rect("li1", strip, r.p);
            out.p_strips[i] = strip;
            if (contacted(r.n) && out.contact_x[i] != cx + cut / 2 && r.strap)
                throw DescriptionError(cell.name() + ": strap of region " + std::to_string(i) + " of the island at x " +
                                       std::to_string(spec.x0) + " joins contacts that are not in line");
            out.contact_x[i] = cx + cut / 2;
        }
        if (r.strap) {
            if (!contacted(r.n) || r.n != r.p)
                throw DescriptionError(cell.name() + ": strap of region " + std::to_string(i) + " of the island at x " +
                                       std::to_string(spec.x0) + " needs one net in both rows");
            const Rect& a = out.n_strips[i];
            const Rect& b = out.p_strips[i];
            cell.rect("li1", a.x0, a.y0, a.x1, b.y0 + cut, r.n);
        }
    }

    // gates and their contacts
    const Coord pad_y0 = gate_cut_y0 - poly_cut_end;
    const Coord pad_y1 = gate_cut_y1 + poly_cut_end;
    out.pads.assign(spec.columns.size(), {});
    for (std::size_t i = 0; i < spec.columns.size(); ++i) {
        const Column& c = spec.columns[i];
        const Coord gx = out.gate_x[i];
        const bool has_pad = !c.pad_net.empty();
        const Coord y0 = c.n.empty() ? pad_y0 : n_y0 - poly_endcap;
        const Coord y1 = c.p.empty() ? (has_pad ? pad_y1 : n_y1 + poly_endcap) : p_y1 + poly_endcap;
        cell.rect("poly", gx, y0, gx + gate_length, y1);
        if (!has_pad)
            continue;
        const Coord cx = gx + gate_length / 2 + c.pad;
        out.pads[i] = gate_contact(cell, cx, c.pad_net);
        const Coord half = cut / 2 + poly_cut_side;
        cell.rect("poly", std::min(gx, cx - half), pad_y0, std::max(gx + gate_length, cx + half), pad_y1);
    }
    return out;
}

}  // namespace udm
