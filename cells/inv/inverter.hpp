#pragma once

#include "udm/row.hpp"

#include <string>

namespace udm {

struct InverterSize {
    int sites = 3;
    int p_fingers = 2;
    Coord p_width = 1000;
    int n_fingers = 2;   // at most p_fingers; n gates sit under the first p gates
    Coord n_width = 650;
};

// fingers with sources on the rails, drains joined by an li1 bar in the middle band,
// every gate on one poly bar with its contact at the left end
inline Cell inverter(const std::string& name, const InverterSize& size)
{
    using namespace row;
    Cell cell(name, size.sites);
    cell.port("A", Direction::input, Use::signal);
    supplies(cell);
    cell.port("Y", Direction::output, Use::signal);
    frame(cell);

    const Coord x0 = 135;
    auto regions = [](int fingers, const std::string& rail, std::string& across) {
        std::vector<std::string> nets;
        across.clear();
        for (int i = 0; i <= fingers; ++i) {
            nets.push_back(i % 2 ? "Y" : rail);
            across.push_back(i % 2 ? 'x' : 'y');
        }
        return nets;
    };

    MosSpec pspec;
    pspec.type = 'p';
    pspec.x0 = x0;
    pspec.w = size.p_width;
    pspec.regions = regions(size.p_fingers, "VPWR", pspec.across);
    MosSpec nspec;
    nspec.type = 'n';
    nspec.x0 = x0;
    nspec.w = size.n_width;
    nspec.regions = regions(size.n_fingers, "VGND", nspec.across);
    // one contact under the gate contact, so that the source li1 clears the A pad
    nspec.cuts.push_back(1);
    const MosRow p = mos_row(cell, pspec);
    const MosRow n = mos_row(cell, nspec);

    // sources to the rails
    for (std::size_t i = 0; i < p.strips.size(); i += 2)
        cell.rect("li1", p.strips[i].x0, p.strips[i].y0, p.strips[i].x1, height, "VPWR");
    for (std::size_t i = 0; i < n.strips.size(); i += 2)
        cell.rect("li1", n.strips[i].x0, 0, n.strips[i].x1, n.strips[i].y1, "VGND");

    // drains down and up to the bar, as narrow as their contacts
    const Coord bar_y0 = gate_cut_y0;
    const Coord bar_y1 = gate_cut_y1;
    auto column = [](const Rect& strip) { return strip.x0 + li_cut_end; };
    for (std::size_t i = 1; i < p.strips.size(); i += 2)
        cell.rect("li1", column(p.strips[i]), bar_y0, column(p.strips[i]) + cut, p.strips[i].y1, "Y");
    for (std::size_t i = 1; i < n.strips.size(); i += 2)
        cell.rect("li1", column(n.strips[i]), n.strips[i].y0, column(n.strips[i]) + cut, bar_y1, "Y");
    std::size_t last = p.strips.size() - 1;
    if (last % 2 == 0)
        --last;
    const Coord first_drain = column(p.strips[1]);
    const Coord last_drain = column(p.strips[last]);
    cell.rect("li1", first_drain, bar_y0, last_drain + cut, bar_y1, "Y");

    // gates
    const Coord poly_bar_y0 = (gate_cut_y0 + gate_cut_y1 - gate_length) / 2;
    const Coord poly_bar_y1 = poly_bar_y0 + gate_length;
    for (std::size_t i = 0; i < p.gates.size(); ++i) {
        const Coord bottom = i < n.gates.size() ? n.gates[i].y1 : poly_bar_y0;
        cell.rect("poly", p.gates[i].x0, bottom, p.gates[i].x1, p.gates[i].y0);
    }
    cell.rect("poly", p.gates.front().x0, poly_bar_y0, p.gates.back().x1, poly_bar_y1);
    const Rect a = gate_contact(cell, first_drain - li_space - cut / 2, "A");

    // the pad reaches back over the first li1 track, where a router can drop its mcon
    const Coord track = track_x(0) - cut / 2;
    const Coord pin_y = track_y(3) - cut / 2;
    cell.rect("li1", track, a.y0, a.x1, a.y1, "A");
    cell.pin("A", "li1", track, pin_y, a.x1, pin_y + cut);
    cell.pin("Y", "li1", first_drain, pin_y, first_drain + cut, pin_y + cut);
    return cell;
}

}  // namespace udm
