#include "udm/cell.hpp"

#include "udm/row.hpp"

#include <algorithm>

namespace udm {

Cell::Cell(std::string name, int sites) : name_(std::move(name)), sites_(sites) {}

Coord Cell::width() const { return static_cast<Coord>(sites_) * row::site; }

Coord Cell::height() const { return row::height; }

void Cell::port(const std::string& name, Direction direction, Use use, bool abutment)
{
    ports_.push_back({name, direction, use, abutment});
    nets_.push_back(name);
}

void Cell::net(const std::string& name) { nets_.push_back(name); }

void Cell::rect(const std::string& layer, Coord x0, Coord y0, Coord x1, Coord y1, const std::string& net)
{
    shapes_.push_back({layer, {{x0, y0}, {x1, y0}, {x1, y1}, {x0, y1}}, net});
}

void Cell::rect(const std::string& layer, const Rect& r, const std::string& net)
{
    rect(layer, r.x0, r.y0, r.x1, r.y1, net);
}

void Cell::polygon(const std::string& layer, std::vector<Point> points, const std::string& net)
{
    shapes_.push_back({layer, std::move(points), net});
}

void Cell::pin(const std::string& net, const std::string& layer, Coord x0, Coord y0, Coord x1, Coord y1)
{
    pins_.push_back({net, layer, {x0, y0, x1, y1}});
}

const Port* Cell::find_port(const std::string& name) const
{
    for (const auto& p : ports_)
        if (p.name == name)
            return &p;
    return nullptr;
}

bool Cell::has_net(const std::string& name) const
{
    return std::find(nets_.begin(), nets_.end(), name) != nets_.end();
}

}  // namespace udm
