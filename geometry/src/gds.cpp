#include "udm/layers.hpp"
#include "udm/writers.hpp"

#include <cmath>
#include <cstdint>

namespace udm {

namespace {

class Stream {
public:
    void record(int type, int datatype, const std::string& payload = "")
    {
        const std::size_t size = 4 + payload.size();
        put16(static_cast<std::uint16_t>(size));
        bytes_.push_back(static_cast<char>(type));
        bytes_.push_back(static_cast<char>(datatype));
        bytes_ += payload;
    }
    const std::string& bytes() const { return bytes_; }

private:
    void put16(std::uint16_t v)
    {
        bytes_.push_back(static_cast<char>(v >> 8));
        bytes_.push_back(static_cast<char>(v & 0xff));
    }
    std::string bytes_;
};

std::string i16(std::int16_t v)
{
    const auto u = static_cast<std::uint16_t>(v);
    return {static_cast<char>(u >> 8), static_cast<char>(u & 0xff)};
}

std::string i32(std::int32_t v)
{
    const auto u = static_cast<std::uint32_t>(v);
    return {static_cast<char>(u >> 24), static_cast<char>((u >> 16) & 0xff), static_cast<char>((u >> 8) & 0xff),
            static_cast<char>(u & 0xff)};
}

// excess-64 base-16 real of GDSII
std::string real8(double v)
{
    std::string out(8, '\0');
    if (v == 0.0)
        return out;
    unsigned char sign = 0;
    if (v < 0) {
        sign = 0x80;
        v = -v;
    }
    int exponent = 64;
    while (v >= 1.0) {
        v /= 16.0;
        ++exponent;
    }
    while (v < 1.0 / 16.0) {
        v *= 16.0;
        --exponent;
    }
    auto mantissa = static_cast<std::uint64_t>(std::llround(v * std::pow(2.0, 56)));
    out[0] = static_cast<char>(sign | exponent);
    for (int i = 7; i >= 1; --i) {
        out[i] = static_cast<char>(mantissa & 0xff);
        mantissa >>= 8;
    }
    return out;
}

std::string text(const std::string& s)
{
    std::string out = s;
    if (out.size() % 2)
        out.push_back('\0');
    return out;
}

std::string dates()
{
    // fixed stamp, so that a rebuilt file is byte-identical
    std::string out;
    for (int v : {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0})
        out += i16(static_cast<std::int16_t>(v));
    return out;
}

enum Record {
    HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05,
    STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, TEXT = 0x0c, LAYER = 0x0d, DATATYPE = 0x0e,
    XY = 0x10, ENDEL = 0x11, TEXTTYPE = 0x16, PRESENTATION = 0x17, STRING = 0x19,
};

void boundary(Stream& s, GdsPair pair, const std::vector<Point>& pts)
{
    s.record(BOUNDARY, 0);
    s.record(LAYER, 2, i16(static_cast<std::int16_t>(pair.layer)));
    s.record(DATATYPE, 2, i16(static_cast<std::int16_t>(pair.datatype)));
    std::string xy;
    for (const auto& p : pts)
        xy += i32(p.x) + i32(p.y);
    xy += i32(pts.front().x) + i32(pts.front().y);
    s.record(XY, 3, xy);
    s.record(ENDEL, 0);
}

void label(Stream& s, GdsPair pair, Point at, const std::string& name)
{
    s.record(TEXT, 0);
    s.record(LAYER, 2, i16(static_cast<std::int16_t>(pair.layer)));
    s.record(TEXTTYPE, 2, i16(static_cast<std::int16_t>(pair.datatype)));
    s.record(PRESENTATION, 1, i16(5));  // centred
    s.record(XY, 3, i32(at.x) + i32(at.y));
    s.record(STRING, 6, text(name));
    s.record(ENDEL, 0);
}

}  // namespace

std::string gds_view(const Cell& cell, const MergedCell& merged)
{
    Stream s;
    s.record(HEADER, 2, i16(600));
    s.record(BGNLIB, 2, dates());
    s.record(LIBNAME, 6, text("udmon"));
    s.record(UNITS, 5, real8(1e-3) + real8(1e-9));
    s.record(BGNSTR, 2, dates());
    s.record(STRNAME, 6, text(cell.name()));

    for (const auto& info : layers()) {
        if (!info.drawing.valid())
            continue;
        for (const auto& outline : outlines(merged.on(info.name)))
            boundary(s, info.drawing, outline);
    }

    for (const auto& pin : cell.pins()) {
        const LayerInfo* info = find_layer(pin.layer);
        const Rect& r = pin.rect;
        boundary(s, info->pin, {{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}});
        label(s, info->label, {(r.x0 + r.x1) / 2 / grid * grid, (r.y0 + r.y1) / 2 / grid * grid}, pin.net);
    }

    s.record(ENDSTR, 0);
    s.record(ENDLIB, 0);
    return s.bytes();
}

}  // namespace udm
