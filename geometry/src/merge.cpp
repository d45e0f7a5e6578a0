#include "udm/merge.hpp"

#include "udm/layers.hpp"
#include "udm/row.hpp"

#include <algorithm>
#include <set>
#include <tuple>

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

namespace udm {

namespace {

[[noreturn]] void refuse(const Cell& cell, const std::string& what)
{
    throw DescriptionError(cell.name() + ": " + what);
}

std::string item(std::size_t index, const Shape& shape)
{
    std::string text = "shape " + std::to_string(index) + " on " + shape.layer;
    if (!shape.net.empty())
        text += " (net " + shape.net + ")";
    return text;
}

bool on_grid(Coord v) { return v % grid == 0; }

void check_shape(const Cell& cell, std::size_t index, const Shape& shape)
{
    const LayerInfo* info = find_layer(shape.layer);
    if (!info)
        refuse(cell, "unknown layer '" + shape.layer + "' in " + item(index, shape));
    if (!info->drawing.valid())
        refuse(cell, "layer " + shape.layer + " takes pins only, in " + item(index, shape));
    if (!shape.net.empty() && !cell.has_net(shape.net))
        refuse(cell, "unknown net '" + shape.net + "' in " + item(index, shape));
    if (info->routing && shape.net.empty())
        refuse(cell, item(index, shape) + " has no net");

    const auto& pts = shape.points;
    if (pts.size() < 4)
        refuse(cell, item(index, shape) + " has fewer than four points");
    for (const auto& p : pts)
        if (!on_grid(p.x) || !on_grid(p.y))
            refuse(cell, "off-grid point (" + std::to_string(p.x) + ", " + std::to_string(p.y) +
                             ") nm in " + item(index, shape));
    for (std::size_t i = 0; i < pts.size(); ++i) {
        const Point& a = pts[i];
        const Point& b = pts[(i + 1) % pts.size()];
        if (a.x != b.x && a.y != b.y)
            refuse(cell, "non-Manhattan edge (" + std::to_string(a.x) + ", " + std::to_string(a.y) +
                             ") to (" + std::to_string(b.x) + ", " + std::to_string(b.y) + ") in " +
                             item(index, shape));
    }
}

PolygonSet to_set(const Shape& shape)
{
    PolygonSet set;
    std::vector<gtl::point_data<Coord>> pts;
    for (const auto& p : shape.points)
        pts.emplace_back(p.x, p.y);
    gtl::polygon_90_data<Coord> poly;
    gtl::set_points(poly, pts.begin(), pts.end());
    set.insert(poly);
    return set;
}

bool inside(const PolygonSet& inner, const PolygonSet& outer)
{
    PolygonSet rest;
    rest += inner;
    rest -= outer;
    return rest.empty();
}

void check_pins(const Cell& cell, const MergedCell& merged)
{
    for (const auto& pin : cell.pins()) {
        const std::string what = "pin " + pin.net + " on " + pin.layer;
        const LayerInfo* info = find_layer(pin.layer);
        if (!info)
            refuse(cell, "unknown layer '" + pin.layer + "' in " + what);
        if (!info->pin.valid())
            refuse(cell, what + ": the layer takes no pins");
        if (!cell.find_port(pin.net))
            refuse(cell, "unknown port '" + pin.net + "' in " + what);
        const Rect& r = pin.rect;
        if (!on_grid(r.x0) || !on_grid(r.y0) || !on_grid(r.x1) || !on_grid(r.y1))
            refuse(cell, "off-grid corner in " + what);
        if (r.x1 <= r.x0 || r.y1 <= r.y0)
            refuse(cell, what + " has no area");
        if (pin.layer == "pwell")
            continue;
        PolygonSet box;
        box.insert(gtl::rectangle_data<Coord>(r.x0, r.y0, r.x1, r.y1));
        if (!inside(box, merged.on(pin.layer, pin.net)))
            refuse(cell, what + " has no shape of its net under it");
    }
    for (const auto& port : cell.ports()) {
        bool found = false;
        for (const auto& pin : cell.pins())
            found = found || pin.net == port.name;
        if (!found)
            refuse(cell, "port " + port.name + " has no pin");
    }
}

// what the .mag view needs to carry the same shapes: every cut inside its layers
void check_cuts(const Cell& cell, const MergedCell& m)
{
    const PolygonSet licon = m.on("licon1");
    PolygonSet base = m.on("diff");
    base += m.on("tap");
    base += m.on("poly");
    if (!inside(licon, m.on("li1")))
        refuse(cell, "licon1 outside li1");
    if (!inside(licon, base))
        refuse(cell, "licon1 outside diff, tap and poly");
    PolygonSet both = m.on("poly");
    both &= m.on("diff");
    PolygonSet gate_cut = licon;
    gate_cut &= both;
    if (!gate_cut.empty())
        refuse(cell, "licon1 on a gate");

    const PolygonSet mcon = m.on("mcon");
    if (!inside(mcon, m.on("li1")) || !inside(mcon, m.on("met1")))
        refuse(cell, "mcon outside li1 or met1");

    const PolygonSet via = grown(m.on("via"), row::via_pad);
    if (!inside(via, m.on("met1")) || !inside(via, m.on("met2")))
        refuse(cell, "via without 55 nm of met1 and met2 around it");

    PolygonSet pgate = both;
    pgate &= m.on("psdm");
    if (!inside(pgate, m.on("hvtp")))
        refuse(cell, "pfet gate outside hvtp");
    PolygonSet ngate = both;
    ngate &= m.on("nsdm");
    PolygonSet mixed = ngate;
    mixed &= m.on("psdm");
    if (!mixed.empty())
        refuse(cell, "gate under both nsdm and psdm");
    PolygonSet either = m.on("nsdm");
    either += m.on("psdm");
    if (!inside(both, either))
        refuse(cell, "gate under neither nsdm nor psdm");
}

}  // namespace

PolygonSet MergedCell::on(const std::string& layer) const
{
    auto it = layers.find(layer);
    return it == layers.end() ? PolygonSet() : it->second;
}

PolygonSet MergedCell::on(const std::string& layer, const std::string& net) const
{
    auto it = nets.find(layer);
    if (it == nets.end())
        return PolygonSet();
    auto jt = it->second.find(net);
    return jt == it->second.end() ? PolygonSet() : jt->second;
}

MergedCell merge(const Cell& cell)
{
    if (cell.sites() <= 0)
        refuse(cell, "width of " + std::to_string(cell.sites()) + " sites");
    std::set<std::string> seen;
    for (const auto& port : cell.ports()) {
        if (!seen.insert(port.name).second)
            refuse(cell, "port " + port.name + " declared twice");
    }
    for (const auto& net : cell.nets())
        if (!cell.find_port(net) && !seen.insert(net).second)
            refuse(cell, "net " + net + " declared twice");

    MergedCell merged;
    const auto& shapes = cell.shapes();
    for (std::size_t i = 0; i < shapes.size(); ++i) {
        check_shape(cell, i, shapes[i]);
        const PolygonSet one = to_set(shapes[i]);
        if (one.empty())
            refuse(cell, item(i, shapes[i]) + " has no area");
        merged.layers[shapes[i].layer] += one;
        if (!shapes[i].net.empty())
            merged.nets[shapes[i].layer][shapes[i].net] += one;
    }

    for (auto& [layer, set] : merged.layers)
        set.clean();
    check_pins(cell, merged);
    check_cuts(cell, merged);
    return merged;
}

std::vector<Rect> rectangles(const PolygonSet& set)
{
    std::vector<gtl::rectangle_data<Coord>> raw;
    set.get_rectangles(raw);
    std::vector<Rect> out;
    for (const auto& r : raw)
        out.push_back({gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)});
    std::sort(out.begin(), out.end(), [](const Rect& a, const Rect& b) {
        return std::tie(a.y0, a.x0, a.y1, a.x1) < std::tie(b.y0, b.x0, b.y1, b.x1);
    });
    return out;
}

std::vector<std::vector<Point>> outlines(const PolygonSet& set)
{
    std::vector<gtl::polygon_90_data<Coord>> raw;
    set.get(raw);
    std::vector<std::vector<Point>> out;
    for (const auto& poly : raw) {
        std::vector<Point> pts;
        for (auto it = gtl::begin_points(poly); it != gtl::end_points(poly); ++it)
            pts.push_back({gtl::x(*it), gtl::y(*it)});
        // start at the lowest, leftmost corner so that the order is fixed
        auto first = std::min_element(pts.begin(), pts.end(), [](const Point& a, const Point& b) {
            return std::tie(a.y, a.x) < std::tie(b.y, b.x);
        });
        std::rotate(pts.begin(), first, pts.end());
        out.push_back(std::move(pts));
    }
    std::sort(out.begin(), out.end(), [](const auto& a, const auto& b) {
        return std::tie(a[0].y, a[0].x, a[1].y, a[1].x) < std::tie(b[0].y, b[0].x, b[1].y, b[1].x);
    });
    return out;
}

PolygonSet grown(const PolygonSet& set, Coord by)
{
    PolygonSet out = set;
    out.bloat(by, by, by, by);
    return out;
}

}  // namespace udm

namespace udm {

namespace {

std::vector<PolygonSet> pieces(const PolygonSet& set)
{
    std::vector<gtl::polygon_90_with_holes_data<Coord>> raw;
    set.get(raw);
    std::vector<PolygonSet> out;
    for (const auto& poly : raw) {
        PolygonSet one;
        one.insert(poly);
        out.push_back(one);
    }
    return out;
}

bool touches(const PolygonSet& a, const PolygonSet& b)
{
    PolygonSet both = a;
    both &= b;
    return !both.empty();
}

}  // namespace

AntennaArea antenna_area(const MergedCell& merged, const std::string& net)
{
    PolygonSet contacts = merged.on("licon1");
    contacts &= merged.on("li1", net);

    AntennaArea out;
    const PolygonSet diff = merged.on("diff");
    for (const auto& poly : pieces(merged.on("poly"))) {
        if (!touches(poly, contacts))
            continue;
        PolygonSet gate = poly;
        gate &= diff;
        out.gate += gtl::area(gate);
    }
    PolygonSet sides = diff;
    sides -= merged.on("poly");
    for (const auto& region : pieces(sides))
        if (touches(region, contacts))
            out.diff += gtl::area(region);
    return out;
}

}  // namespace udm
