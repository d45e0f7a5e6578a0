#include "udm/layers.hpp"
#include "udm/writers.hpp"
#include "udm/row.hpp"

#include <sstream>
#include <utility>

using namespace boost::polygon::operators;

namespace udm {

namespace {

// Magic's internal unit in sky130A at magscale 1 2
constexpr Coord unit = 5;

PolygonSet both(const PolygonSet& a, const PolygonSet& b)
{
    PolygonSet out = a;
    out &= b;
    return out;
}

PolygonSet less(const PolygonSet& a, const PolygonSet& b)
{
    PolygonSet out = a;
    out -= b;
    return out;
}

std::string box(const Rect& r)
{
    return std::to_string(r.x0 / unit) + " " + std::to_string(r.y0 / unit) + " " + std::to_string(r.x1 / unit) +
           " " + std::to_string(r.y1 / unit);
}

std::string magic_type(const std::string& layer)
{
    if (layer == "li1")
        return "locali";
    if (layer == "met1")
        return "metal1";
    if (layer == "met2")
        return "metal2";
    return layer;  // nwell, pwell
}

std::string port_words(const Port& port)
{
    std::string use = port.use == Use::power ? "power" : port.use == Use::ground ? "ground" : "signal";
    std::string dir = port.direction == Direction::input    ? "input"
                      : port.direction == Direction::output ? "output"
                                                            : "bidirectional";
    return use + " " + dir + (port.abutment ? " abutment" : "");
}

}  // namespace

std::string mag_view(const Cell& cell, const MergedCell& m)
{
    // paint types from the kit layers; Magic grows implants back from these and adds the hints
    const PolygonSet diff = m.on("diff");
    const PolygonSet tap = m.on("tap");
    const PolygonSet poly = m.on("poly");
    const PolygonSet licon = m.on("licon1");
    const PolygonSet pplus = m.on("psdm");
    const PolygonSet mcon = m.on("mcon");
    const PolygonSet via = grown(m.on("via"), row::via_pad);

    const PolygonSet gate = both(diff, poly);
    const PolygonSet pdiff_all = both(diff, pplus);
    const PolygonSet ndiff_all = less(diff, pplus);
    const PolygonSet ptap_all = both(tap, pplus);
    const PolygonSet ntap_all = less(tap, pplus);
    PolygonSet diff_cut = licon;
    diff_cut -= poly;

    std::vector<std::pair<std::string, PolygonSet>> paint = {
        {"nwell", m.on("nwell")},
        {"scnmos", less(gate, pplus)},
        {"scpmoshvt", both(gate, pplus)},
        {"ndiff", less(less(ndiff_all, poly), licon)},
        {"pdiff", less(less(pdiff_all, poly), licon)},
        {"ndiffc", both(diff_cut, ndiff_all)},
        {"pdiffc", both(diff_cut, pdiff_all)},
        {"psubdiff", less(ptap_all, licon)},
        {"nsubdiff", less(ntap_all, licon)},
        {"psubdiffcont", both(licon, ptap_all)},
        {"nsubdiffcont", both(licon, ntap_all)},
        {"poly", less(less(poly, diff), licon)},
        {"polycont", both(licon, poly)},
        {"locali", less(less(m.on("li1"), licon), mcon)},
        {"viali", mcon},
        {"metal1", less(less(m.on("met1"), mcon), via)},
        {"via1", via},
        {"metal2", less(m.on("met2"), via)},
    };
    for (const auto& pin : cell.pins())
        if (pin.layer == "pwell") {
            PolygonSet mark;
            mark.insert(boost::polygon::rectangle_data<Coord>(pin.rect.x0, pin.rect.y0, pin.rect.x1, pin.rect.y1));
            paint.insert(paint.begin() + 1, {"pwell", mark});
        }

    std::ostringstream out;
    out << "magic\n"
        << "tech sky130A\n"
        << "magscale 1 2\n"
        << "timestamp 946684800\n";
    for (const auto& [type, set] : paint) {
        const auto rects = rectangles(set);
        if (rects.empty())
            continue;
        out << "<< " << type << " >>\n";
        for (const auto& r : rects)
            out << "rect " << box(r) << "\n";
    }

    out << "<< labels >>\n";
    const auto& ports = cell.ports();
    for (const auto& pin : cell.pins()) {
        std::size_t index = 0;
        while (ports[index].name != pin.net)
            ++index;
        out << "flabel " << magic_type(pin.layer) << " s " << box(pin.rect) << " 0 FreeSans 340 0 0 0 " << pin.net
            << "\n"
            << "port " << index + 1 << " nsew " << port_words(ports[index]) << "\n";
    }

    out << "<< properties >>\n"
        << "string FIXED_BBOX 0 0 " << cell.width() / unit << " " << cell.height() / unit << "\n"
        << "string LEFclass CORE\n"
        << "string LEFsite unithd\n"
        << "string LEFsymmetry X Y\n";
    const std::pair<const char*, const char*> hints[] = {
        {"nsdm", "NSDM"}, {"psdm", "PSDM"}, {"hvtp", "HVTP"}, {"npc", "NPC"}, {"areaid.sc", "STDCELL"}};
    for (const auto& [layer, name] : hints) {
        const auto rects = rectangles(m.on(layer));
        if (rects.empty())
            continue;
        out << "string MASKHINTS_" << name;
        for (const auto& r : rects)
            out << " " << box(r);
        out << "\n";
    }
    out << "<< end >>\n";
    return out.str();
}

}  // namespace udm
