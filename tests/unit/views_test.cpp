#include "support.hpp"

#include "library.hpp"
#include "udm/layers.hpp"
#include "udm/writers.hpp"

#include <gtest/gtest.h>

#include <map>
#include <regex>

namespace fs = std::filesystem;
using namespace boost::polygon::operators;

namespace {

// every shape and label of a description, as gds_compare.py reads them
std::string shape_list(const udm::Cell& cell)
{
    std::ostringstream out;
    for (const auto& shape : cell.shapes()) {
        const auto* info = udm::find_layer(shape.layer);
        out << "BOX " << info->drawing.layer << " " << info->drawing.datatype;
        for (const auto& p : shape.points)
            out << " " << p.x << " " << p.y;
        out << "\n";
    }
    for (const auto& pin : cell.pins()) {
        const auto* info = udm::find_layer(pin.layer);
        const auto& r = pin.rect;
        out << "BOX " << info->pin.layer << " " << info->pin.datatype << " " << r.x0 << " " << r.y0 << " " << r.x1
            << " " << r.y0 << " " << r.x1 << " " << r.y1 << " " << r.x0 << " " << r.y1 << "\n";
        out << "TEXT " << info->label.layer << " " << info->label.datatype << " " << (r.x0 + r.x1) / 2 / 5 * 5 << " "
            << (r.y0 + r.y1) / 2 / 5 * 5 << " " << pin.net << "\n";
    }
    return out.str();
}

struct LefMacro {
    std::map<std::string, std::map<std::string, udm::PolygonSet>> pins;  // pin, layer
    std::map<std::string, udm::PolygonSet> obstructions;
    double width = 0;
    double height = 0;
};

udm::Coord nm(const std::string& um) { return static_cast<udm::Coord>(std::llround(std::stod(um) * 1000)); }

LefMacro parse_lef(const std::string& text)
{
    LefMacro macro;
    std::istringstream in(text);
    std::string line;
    std::string pin;
    std::string layer;
    bool obs = false;
    const std::regex rect(R"(\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*)");
    const std::regex size(R"(\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*)");
    std::smatch m;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        if (first == "PIN") {
            pin = second;
            obs = false;
        } else if (first == "OBS") {
            obs = true;
            pin.clear();
        } else if (first == "LAYER") {
            layer = second;
        } else if (std::regex_match(line, m, size)) {
            macro.width = std::stod(m[1]);
            macro.height = std::stod(m[2]);
        } else if (std::regex_match(line, m, rect)) {
            boost::polygon::rectangle_data<udm::Coord> r(nm(m[1]), nm(m[2]), nm(m[3]), nm(m[4]));
            if (obs)
                macro.obstructions[layer].insert(r);
            else if (!pin.empty())
                macro.pins[pin][layer].insert(r);
            else
                ADD_FAILURE() << "RECT outside a PIN or OBS: " << line;
        } else if (first == "RECT") {
            ADD_FAILURE() << "unparsed RECT line: " << line;
        }
    }
    return macro;
}

bool same(const udm::PolygonSet& a, const udm::PolygonSet& b)
{
    udm::PolygonSet x = a;
    x ^= b;
    return x.empty();
}

class LibraryCell : public testing::TestWithParam<std::string> {
protected:
    udm::Cell build() const
    {
        for (const auto& entry : udm::library())
            if (entry.name == GetParam())
                return entry.build();
        throw std::runtime_error("no cell " + GetParam());
    }
};

}  // namespace

TEST_P(LibraryCell, GdsReadBackHoldsTheDescription)
{
    const auto cell = build();
    const fs::path dir = test::fresh_dir("gds_" + cell.name());
    udm::write_views(cell, dir.string());
    const fs::path list = dir / "shapes.txt";
    std::ofstream(list) << shape_list(cell);
    const std::string command = test::python() + " " UDM_SOURCE_DIR "/tests/scripts/gds_compare.py '" +
                                list.string() + "' '" + (dir / "gds" / (cell.name() + ".gds")).string() + "'";
    EXPECT_EQ(test::run(command, dir / "compare.log"), 0) << test::read(dir / "compare.log");
}

TEST_P(LibraryCell, MagicWritesTheSameGdsFromTheMagView)
{
    const auto cell = build();
    const fs::path dir = test::fresh_dir("mag_" + cell.name());
    udm::write_views(cell, dir.string());
    const fs::path magic_gds = dir / "magic.gds";
    const std::string magic = "cd '" + dir.string() + "' && UDM_MAG='" +
                              (dir / "mag" / (cell.name() + ".mag")).string() + "' UDM_GDS='" +
                              magic_gds.string() + "' magic -dnull -noconsole -rcfile " + test::pdk_root() +
                              "/sky130A/libs.tech/magic/sky130A.magicrc " UDM_SOURCE_DIR
                              "/tests/scripts/mag_to_gds.tcl < /dev/null";
    ASSERT_EQ(test::run(magic, dir / "magic.log"), 0) << test::read(dir / "magic.log");
    ASSERT_TRUE(fs::exists(magic_gds)) << test::read(dir / "magic.log");
    const std::string xor_command = test::python() + " " UDM_SOURCE_DIR "/tests/scripts/gds_xor.py '" +
                                    (dir / "gds" / (cell.name() + ".gds")).string() + "' '" + magic_gds.string() +
                                    "'";
    EXPECT_EQ(test::run(xor_command, dir / "xor.log"), 0) << test::read(dir / "xor.log");
}

TEST_P(LibraryCell, LefPinsAndObstructionsMatchTheLayout)
{
    const auto cell = build();
    const auto merged = udm::merge(cell);
    const LefMacro lef = parse_lef(udm::lef_view(cell, merged));

    EXPECT_DOUBLE_EQ(lef.width, cell.width() / 1000.0);
    EXPECT_DOUBLE_EQ(lef.height, 2.72);
    ASSERT_EQ(lef.pins.size(), cell.ports().size());

    std::map<std::string, udm::PolygonSet> covered;
    for (const auto& pin : cell.pins()) {
        ASSERT_TRUE(lef.pins.count(pin.net)) << pin.net;
        const auto& layers = lef.pins.at(pin.net);
        ASSERT_TRUE(layers.count(pin.layer)) << pin.net << " on " << pin.layer;
        if (pin.layer == "pwell")
            continue;
        EXPECT_TRUE(same(layers.at(pin.layer), merged.on(pin.layer, pin.net))) << pin.net << " on " << pin.layer;
        covered[pin.layer] += layers.at(pin.layer);
    }
    for (const char* layer : {"li1", "met1", "met2"}) {
        udm::PolygonSet all = covered[layer];
        if (lef.obstructions.count(layer))
            all += lef.obstructions.at(layer);
        EXPECT_TRUE(same(all, merged.on(layer))) << "pins and OBS on " << layer << " differ from the layout";
    }
}

TEST_P(LibraryCell, RebuildIsByteIdentical)
{
    const fs::path first = test::fresh_dir("first_" + GetParam());
    const fs::path second = test::fresh_dir("second_" + GetParam());
    udm::write_views(build(), first.string());
    udm::write_views(build(), second.string());
    for (const char* kind : {"gds", "mag", "lef"}) {
        const fs::path name = fs::path(kind) / (GetParam() + "." + kind);
        const std::string a = test::read(first / name);
        EXPECT_FALSE(a.empty()) << name;
        EXPECT_EQ(a, test::read(second / name)) << name;
    }
}

INSTANTIATE_TEST_SUITE_P(Library, LibraryCell, testing::Values("udm_inv_1", "udm_inv_4", "udm_nand2_1", "udm_tffpc_1"),
                         [](const auto& info) { return info.param; });

TEST(Library, EveryCellIsTested)
{
    std::vector<std::string> names;
    for (const auto& entry : udm::library())
        names.push_back(entry.name);
    EXPECT_EQ(names, (std::vector<std::string>{"udm_inv_1", "udm_inv_4", "udm_nand2_1", "udm_tffpc_1"}));
}

TEST(Antenna, InverterAreasMatchTheirFingers)
{
    // udm_inv_1: gates (2 x 1.00 + 0.57) x 0.15; drains 0.28 x 1.00 shared p and 0.265 x 0.57 end n
    const std::string one = udm::lef_view(udm::udm_inv_1(), udm::merge(udm::udm_inv_1()));
    EXPECT_NE(one.find("ANTENNAGATEAREA 0.385500 ;"), std::string::npos) << one;
    EXPECT_NE(one.find("ANTENNADIFFAREA 0.431050 ;"), std::string::npos) << one;

    // udm_inv_4: gates (5 x 1.00 + 3 x 0.50) x 0.15; drains (2 x 0.28 + 0.265) x 1.00 p and (0.28 + 0.265) x 0.50 n
    const std::string four = udm::lef_view(udm::udm_inv_4(), udm::merge(udm::udm_inv_4()));
    EXPECT_NE(four.find("ANTENNAGATEAREA 0.975000 ;"), std::string::npos) << four;
    EXPECT_NE(four.find("ANTENNADIFFAREA 1.097500 ;"), std::string::npos) << four;
}

TEST(Antenna, NandAreasLeaveOutTheStackNode)
{
    const std::string lef = udm::lef_view(udm::udm_nand2_1(), udm::merge(udm::udm_nand2_1()));
    auto pin = [&lef](const std::string& name) {
        const auto begin = lef.find("PIN " + name + "\n");
        const auto end = lef.find("END " + name + "\n", begin);
        return begin == std::string::npos || end == std::string::npos ? std::string() : lef.substr(begin, end - begin);
    };

    // each input: (1.00 + 0.50) x 0.15; Y: 0.28 x 1.00 shared p and 0.265 x 0.50 end n
    EXPECT_NE(pin("A").find("ANTENNAGATEAREA 0.225000 ;"), std::string::npos) << lef;
    EXPECT_NE(pin("B").find("ANTENNAGATEAREA 0.225000 ;"), std::string::npos) << lef;
    EXPECT_NE(pin("Y").find("ANTENNADIFFAREA 0.412500 ;"), std::string::npos) << lef;
}

TEST(Antenna, OnlyPolyThatTheNetReachesCounts)
{
    auto cell = test::small_cell("t_antenna");
    cell.rect("diff", 135, 235, 785, 655);
    cell.rect("poly", 300, 105, 450, 995);    // reached by A through its pad
    cell.rect("poly", 600, 105, 750, 785);    // floating
    cell.rect("poly", 220, 995, 490, 1325);
    cell.rect("licon1", 270, 1075, 440, 1245, "A");
    const auto area = udm::antenna_area(udm::merge(cell), "A");
    EXPECT_EQ(area.gate, 150LL * 420);
    EXPECT_EQ(area.diff, 0);
}

TEST(Tffpc, OutputsOfferAVia1Landing)
{
    // a via1 with its met1 enclosure (0.32 by 0.26), and 0.14 of met1 space around it
    const auto cell = udm::udm_tffpc_1();
    const LefMacro lef = parse_lef(udm::lef_view(cell, udm::merge(cell)));
    for (const char* output : {"Q", "Q_N"}) {
        ASSERT_TRUE(lef.pins.count(output) && lef.pins.at(output).count("met1")) << output << " has no met1";
        std::vector<boost::polygon::rectangle_data<udm::Coord>> landings;
        lef.pins.at(output).at("met1").get_rectangles(landings);
        udm::PolygonSet others;
        if (lef.obstructions.count("met1"))
            others += lef.obstructions.at("met1");
        for (const auto& [pin, layers] : lef.pins)
            if (pin != output && layers.count("met1"))
                others += layers.at("met1");

        bool found = false;
        for (const auto& r : landings) {
            const bool size = boost::polygon::delta(r, boost::polygon::HORIZONTAL) >= 320 &&
                              boost::polygon::delta(r, boost::polygon::VERTICAL) >= 260;
            auto grown = r;
            boost::polygon::bloat(grown, 139);
            udm::PolygonSet halo;
            halo.insert(grown);
            halo &= others;
            found = found || (size && halo.empty());
        }
        EXPECT_TRUE(found) << output << " has no met1 landing for a via1 clear of the cell's other met1";
    }
}
