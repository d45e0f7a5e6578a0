#include "library.hpp"
#include "udm/row.hpp"

namespace udm {

// a gates the n device next to Y and B the one next to VGND, so Y runs from the middle
// p drain to the left n drain, under the A pad.
Cell udm_nand2_1()
{
    using namespace row;
    Cell cell("udm_nand2_1", 3);
    cell.port("A", Direction::input, Use::signal);
    cell.port("B", Direction::input, Use::signal);
    supplies(cell);
    cell.port("Y", Direction::output, Use::signal);
    frame(cell);

    MosSpec pspec;
    pspec.type = 'p';
    pspec.x0 = 135;
    pspec.w = 1000;
    pspec.regions = {"VPWR", "Y", "VPWR"};
    pspec.across = "yxy";
    MosSpec nspec;
    nspec.type = 'n';
    nspec.x0 = 135;
    nspec.w = 500;
    nspec.regions = {"Y", "", "VGND"};
    nspec.across = "xyy";
    const MosRow p = mos_row(cell, pspec);
    const MosRow n = mos_row(cell, nspec);

    // sources to the rails
    cell.rect("li1", p.strips[0].x0, p.strips[0].y0, p.strips[0].x1, height, "VPWR");
    cell.rect("li1", p.strips[2].x0, p.strips[2].y0, p.strips[2].x1, height, "VPWR");
    cell.rect("li1", n.strips[2].x0, 0, n.strips[2].x1, n.strips[2].y1, "VGND");

    // output column from the p drain down to the n drain, under the middle li1 track
    const Coord column = p.strips[1].x0 + li_cut_end;
    const Rect& drain = n.strips[0];
    cell.rect("li1", column, drain.y0, column + cut, p.strips[1].y1, "Y");
    cell.rect("li1", drain.x0, drain.y0, column + cut, drain.y1, "Y");

    // gate A, contact left of the column
    const Coord a_x = column - li_space - cut / 2;
    cell.rect("poly", p.gates[0].x0, n.gates[0].y1, p.gates[0].x1, p.gates[0].y0);
    const Rect a = gate_contact(cell, a_x, "A");

    // gate B, contact right of the column
    // the stack node has no contact, so the n finger of B sits left of its p finger and the
    // poly pad is widened over both
    const Rect b = gate_contact(cell, cell.width() - a_x, "B");
    const Coord pad_y0 = gate_cut_y0 - poly_cut_end;
    const Coord pad_y1 = gate_cut_y1 + poly_cut_end;
    cell.rect("poly", n.gates[1].x0, pad_y0, b.x1 + poly_cut_side, pad_y1);
    cell.rect("poly", n.gates[1].x0, n.gates[1].y1, n.gates[1].x1, pad_y0);
    cell.rect("poly", p.gates[1].x0, pad_y1, p.gates[1].x1, p.gates[1].y0);

    // pads reach out over the outer li1 tracks, where a router can drop its mcon
    const Coord pin_y = track_y(3) - cut / 2;
    const Coord a_left = track_x(0) - cut / 2;
    const Coord b_right = track_x(2) + cut / 2;
    cell.rect("li1", a_left, a.y0, a.x1, a.y1, "A");
    cell.rect("li1", b.x0, b.y0, b_right, b.y1, "B");
    cell.pin("A", "li1", a_left, pin_y, a.x1, pin_y + cut);
    cell.pin("B", "li1", b.x0, pin_y, b_right, pin_y + cut);
    cell.pin("Y", "li1", column, pin_y, column + cut, pin_y + cut);
    return cell;
}

}  // namespace udm
