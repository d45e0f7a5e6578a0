#include "udm/layers.hpp"
#include "udm/writers.hpp"

#include <cstdio>
#include <set>
#include <sstream>

using namespace boost::polygon::operators;

namespace udm {

namespace {

std::string um(Coord v)
{
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.3f", v / 1000.0);
    return buf;
}

std::string um2(long long v)
{
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.6f", v / 1e6);
    return buf;
}

std::string rect_line(const Rect& r)
{
    return "RECT " + um(r.x0) + " " + um(r.y0) + " " + um(r.x1) + " " + um(r.y1) + " ;";
}

}  // namespace

std::string lef_view(const Cell& cell, const MergedCell& m)
{
    std::ostringstream out;
    const std::string& name = cell.name();
    out << "# written by udmgen from the description of " << name << "\n"
        << "VERSION 5.8 ;\n"
        << "BUSBITCHARS \"[]\" ;\n"
        << "DIVIDERCHAR \"/\" ;\n"
        << "MACRO " << name << "\n"
        << "  CLASS CORE ;\n"
        << "  FOREIGN " << name << " ;\n"
        << "  ORIGIN 0.000 0.000 ;\n"
        << "  SIZE " << um(cell.width()) << " BY " << um(cell.height()) << " ;\n"
        << "  SYMMETRY X Y ;\n"
        << "  SITE unithd ;\n";

    // a pin carries all of its net's metal on the layers that it has pins on
    std::map<std::string, PolygonSet> pinned;
    for (const auto& port : cell.ports()) {
        std::set<std::string> pin_layers;
        for (const auto& pin : cell.pins())
            if (pin.net == port.name)
                pin_layers.insert(pin.layer);

        const char* direction = port.direction == Direction::input    ? "INPUT"
                                : port.direction == Direction::output ? "OUTPUT"
                                                                      : "INOUT";
        const char* use = port.use == Use::power ? "POWER" : port.use == Use::ground ? "GROUND" : "SIGNAL";
        out << "  PIN " << port.name << "\n"
            << "    DIRECTION " << direction << " ;\n"
            << "    USE " << use << " ;\n";
        if (port.abutment)
            out << "    SHAPE ABUTMENT ;\n";
        if (port.use == Use::signal) {
            const AntennaArea area = antenna_area(m, port.name);
            if (port.direction == Direction::input && area.gate > 0)
                out << "    ANTENNAGATEAREA " << um2(area.gate) << " ;\n";
            if (port.direction != Direction::input && area.diff > 0)
                out << "    ANTENNADIFFAREA " << um2(area.diff) << " ;\n";
        }
        out << "    PORT\n";
        for (const auto& info : layers()) {
            if (!pin_layers.count(info.name))
                continue;
            std::vector<Rect> rects;
            if (info.name == "pwell") {
                for (const auto& pin : cell.pins())
                    if (pin.net == port.name && pin.layer == "pwell")
                        rects.push_back(pin.rect);
            } else {
                const PolygonSet set = m.on(info.name, port.name);
                pinned[info.name] += set;
                rects = rectangles(set);
            }
            out << "      LAYER " << info.name << " ;\n";
            for (const auto& r : rects)
                out << "        " << rect_line(r) << "\n";
        }
        out << "    END\n"
            << "  END " << port.name << "\n";
    }

    std::ostringstream obs;
    for (const auto& info : layers()) {
        if (!info.routing)
            continue;
        const std::string& layer = info.name;
        PolygonSet rest = m.on(layer);
        rest -= pinned[layer];
        const auto rects = rectangles(rest);
        if (rects.empty())
            continue;
        obs << "    LAYER " << layer << " ;\n";
        for (const auto& r : rects)
            obs << "      " << rect_line(r) << "\n";
    }
    if (!obs.str().empty())
        out << "  OBS\n" << obs.str() << "  END\n";

    out << "END " << name << "\n"
        << "END LIBRARY\n";
    return out.str();
}

}  // namespace udm
