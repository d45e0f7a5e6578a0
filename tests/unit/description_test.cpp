#include "support.hpp"

#include "udm/merge.hpp"
#include "udm/writers.hpp"

#include <gtest/gtest.h>

using namespace boost::polygon::operators;

namespace fs = std::filesystem;

namespace {

// the description is refused, the message names the cell and the item, and no view is written
void expect_refused(const udm::Cell& cell, const std::string& item)
{
    const fs::path dir = test::fresh_dir("refused_" + cell.name());
    try {
        udm::write_views(cell, dir.string());
        FAIL() << "accepted; expected a refusal naming " << item;
    } catch (const udm::DescriptionError& e) {
        const std::string message = e.what();
        EXPECT_NE(message.find(cell.name()), std::string::npos) << message;
        EXPECT_NE(message.find(item), std::string::npos) << message;
    }
    EXPECT_TRUE(fs::is_empty(dir)) << "a view was written for a refused description";
}

void expect_written(const udm::Cell& cell)
{
    const fs::path dir = test::fresh_dir("written_" + cell.name());
    ASSERT_NO_THROW(udm::write_views(cell, dir.string()));
    for (const char* kind : {"gds", "mag", "lef"})
        EXPECT_TRUE(fs::exists(dir / kind / (cell.name() + "." + kind))) << kind;
}

}  // namespace

TEST(Description, SmallCellIsWritten) { expect_written(test::small_cell()); }

TEST(Description, OnGridCoordinateIsAccepted)
{
    auto cell = test::small_cell("t_grid_ok");
    cell.rect("li1", 270, 1325, 445, 1500, "A");
    expect_written(cell);
}

TEST(Description, OneNanometreOffGridIsRefused)
{
    auto cell = test::small_cell("t_grid_1nm");
    cell.rect("li1", 270, 1325, 441, 1500, "A");
    expect_refused(cell, "off-grid point (441, 1325)");
}

TEST(Description, HalfGridOffIsRefused)
{
    auto cell = test::small_cell("t_grid_3nm");
    cell.rect("met1", 100, 600, 400, 903, "A");
    expect_refused(cell, "off-grid");
}

TEST(Description, UnknownLayerIsRefused)
{
    auto cell = test::small_cell("t_layer");
    cell.rect("li2", 270, 1325, 440, 1500, "A");
    expect_refused(cell, "unknown layer 'li2'");
}

TEST(Description, LayerNameIsCaseSensitive)
{
    auto cell = test::small_cell("t_layer_case");
    cell.rect("Met1", 270, 1325, 440, 1500, "A");
    expect_refused(cell, "unknown layer 'Met1'");
}

TEST(Description, PinOnlyLayerIsRefusedAsShape)
{
    auto cell = test::small_cell("t_pwell");
    cell.rect("pwell", 0, 0, 460, 460);
    expect_refused(cell, "pwell");
}

TEST(Description, UnknownNetIsRefused)
{
    auto cell = test::small_cell("t_net");
    cell.rect("li1", 270, 1325, 440, 1500, "Z");
    expect_refused(cell, "unknown net 'Z'");
}

TEST(Description, RoutingShapeWithoutNetIsRefused)
{
    auto cell = test::small_cell("t_nonet");
    cell.rect("met1", 100, 600, 400, 900);
    expect_refused(cell, "has no net");
}

TEST(Description, ManhattanPolygonIsAccepted)
{
    auto cell = test::small_cell("t_ell");
    cell.polygon("li1", {{270, 1325}, {440, 1325}, {440, 1600}, {700, 1600}, {700, 1770}, {270, 1770}}, "A");
    expect_written(cell);
}

TEST(Description, PolygonOneGridStepOffManhattanIsRefused)
{
    auto cell = test::small_cell("t_slant");
    cell.polygon("li1", {{270, 1325}, {440, 1325}, {440, 1600}, {700, 1605}, {700, 1770}, {270, 1770}}, "A");
    expect_refused(cell, "non-Manhattan edge (440, 1600) to (700, 1605)");
}

TEST(Description, PinFlushWithItsShapeIsAccepted)
{
    auto cell = test::small_cell("t_pin_flush");
    cell.pin("A", "li1", 270, 995, 440, 1325);
    expect_written(cell);
}

TEST(Description, PinOneGridStepPastItsShapeIsRefused)
{
    auto cell = test::small_cell("t_pin_past");
    cell.pin("A", "li1", 270, 995, 445, 1325);
    expect_refused(cell, "pin A on li1 has no shape");
}

TEST(Description, PinOnAnotherNetIsRefused)
{
    auto cell = test::small_cell("t_pin_net");
    cell.pin("VGND", "li1", 270, 1105, 440, 1275);
    expect_refused(cell, "pin VGND on li1 has no shape");
}

TEST(Description, PinWithoutAnyShapeIsRefused)
{
    auto cell = test::small_cell("t_pin_air");
    cell.pin("A", "met2", 270, 1105, 440, 1275);
    expect_refused(cell, "pin A on met2 has no shape");
}

TEST(Description, PortWithoutPinIsRefused)
{
    auto cell = test::small_cell("t_port");
    cell.port("Y", udm::Direction::output, udm::Use::signal);
    cell.rect("li1", 900, 995, 1070, 1325, "Y");
    expect_refused(cell, "port Y has no pin");
}

TEST(Description, ContactFlushWithLi1IsAccepted)
{
    auto cell = test::small_cell("t_licon_in");
    cell.rect("poly", 600, 995, 870, 1325);
    cell.rect("licon1", 650, 1075, 820, 1245, "A");
    cell.rect("li1", 650, 995, 820, 1325, "A");
    expect_written(cell);
}

TEST(Description, ContactOneGridStepOutsideLi1IsRefused)
{
    auto cell = test::small_cell("t_licon_out");
    cell.rect("poly", 600, 995, 870, 1325);
    cell.rect("licon1", 650, 1075, 820, 1245, "A");
    cell.rect("li1", 650, 995, 815, 1325, "A");
    expect_refused(cell, "licon1 outside li1");
}

TEST(Description, ViaWithItsPadsIsAccepted)
{
    auto cell = test::small_cell("t_via");
    cell.rect("met1", 600, 1000, 860, 1320, "A");
    cell.rect("met2", 600, 1000, 860, 1320, "A");
    udm::row::via(cell, 730, 1160, "A");
    expect_written(cell);
}

TEST(Description, ViaOneGridStepShortOfMet2IsRefused)
{
    auto cell = test::small_cell("t_via_short");
    cell.rect("met1", 600, 1000, 860, 1320, "A");
    cell.rect("met2", 605, 1000, 860, 1320, "A");
    udm::row::via(cell, 730, 1160, "A");
    expect_refused(cell, "via without 55 nm");
}

TEST(Description, MconOutsideMet1IsRefused)
{
    auto cell = test::small_cell("t_mcon");
    cell.rect("met1", 270, 1110, 440, 1320, "A");
    udm::row::mcon(cell, 355, 1160, "A");
    expect_refused(cell, "mcon outside li1 or met1");
}

TEST(Description, ZeroWidthCellIsRefused)
{
    udm::Cell cell("t_empty", 0);
    expect_refused(cell, "width of 0 sites");
}

TEST(Description, OutlineDirectionDoesNotMatter)
{
    auto forward = test::small_cell("t_ccw");
    forward.polygon("met1", {{100, 600}, {400, 600}, {400, 900}, {100, 900}}, "A");
    auto backward = test::small_cell("t_cw");
    backward.polygon("met1", {{100, 600}, {100, 900}, {400, 900}, {400, 600}}, "A");
    udm::PolygonSet a = udm::merge(forward).on("met1");
    udm::PolygonSet b = udm::merge(backward).on("met1");
    a ^= b;
    EXPECT_TRUE(a.empty());
    EXPECT_EQ(boost::polygon::area(udm::merge(backward).on("met1", "A")), 300 * 300);
}

TEST(Wire, PathCornersAndEndsAreSquare)
{
    auto cell = test::small_cell("t_wire");
    udm::row::wire(cell, "met1", 140, {{200, 600}, {600, 600}, {600, 900}}, "A");
    udm::PolygonSet expected;
    expected.insert(boost::polygon::rectangle_data<udm::Coord>(130, 530, 670, 670));
    expected.insert(boost::polygon::rectangle_data<udm::Coord>(530, 530, 670, 970));
    udm::PolygonSet drawn = udm::merge(cell).on("met1", "A");
    drawn ^= expected;
    EXPECT_TRUE(drawn.empty());
}

TEST(Wire, DiagonalStepIsRefused)
{
    auto cell = test::small_cell("t_wire_diagonal");
    EXPECT_THROW(udm::row::wire(cell, "met1", 140, {{200, 600}, {205, 900}}, "A"), udm::DescriptionError);
}

TEST(Wire, OddWidthIsRefused)
{
    auto cell = test::small_cell("t_wire_odd");
    EXPECT_THROW(udm::row::wire(cell, "met1", 145, {{200, 600}, {600, 600}}, "A"), udm::DescriptionError);
}

TEST(Wire, OnePointIsRefused)
{
    auto cell = test::small_cell("t_wire_point");
    EXPECT_THROW(udm::row::wire(cell, "li1", 170, {{200, 600}}, "A"), udm::DescriptionError);
}

TEST(Wire, MconLandingCoversTheCutByTheRuleMargins)
{
    auto cell = test::small_cell("t_mcon_pad");
    cell.rect("li1", 300, 1000, 470, 1320, "A");
    const udm::Rect pad = udm::row::mcon_pad(cell, 385, 1160, "A");
    EXPECT_EQ(pad.x1 - pad.x0, 290);
    EXPECT_EQ(pad.y1 - pad.y0, 230);
    EXPECT_EQ(pad.x0, 385 - 85 - 60);
    EXPECT_EQ(pad.y0, 1160 - 85 - 30);
    expect_written(cell);
}
