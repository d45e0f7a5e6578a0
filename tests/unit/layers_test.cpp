#include "support.hpp"

#include "udm/layers.hpp"

#include <gtest/gtest.h>

#include <regex>

namespace {

// layer/datatype that the kit's KLayout layer properties give a purpose
std::map<std::string, std::pair<int, int>> kit_layers()
{
    const std::string text = test::read(test::pdk_root() + "/sky130A/libs.tech/klayout/tech/sky130A.lyp");
    std::map<std::string, std::pair<int, int>> out;
    const std::regex entry(R"(<name>(\S+) - (\d+)/(\d+)</name>)");
    for (auto it = std::sregex_iterator(text.begin(), text.end(), entry); it != std::sregex_iterator(); ++it)
        out[(*it)[1]] = {std::stoi((*it)[2]), std::stoi((*it)[3])};
    return out;
}

void expect_kit(const std::map<std::string, std::pair<int, int>>& kit, const std::string& purpose,
                udm::GdsPair pair)
{
    ASSERT_TRUE(kit.count(purpose)) << purpose << " is not in the kit's layer properties";
    EXPECT_EQ(kit.at(purpose), std::make_pair(pair.layer, pair.datatype)) << purpose;
}

}  // namespace

TEST(Layers, NumbersAreTheKits)
{
    const auto kit = kit_layers();
    ASSERT_GT(kit.size(), 100u) << "the kit's layer properties did not read";
    // the kit's file calls areaid.sc by a longer name
    const std::map<std::string, std::string> spelled = {{"areaid.sc", "areaid.standardc"}};
    for (const auto& info : udm::layers()) {
        const std::string base = spelled.count(info.name) ? spelled.at(info.name) : info.name;
        if (info.drawing.valid())
            expect_kit(kit, base + (info.name == "prBoundary" ? ".boundary" : base.find('.') != std::string::npos ? "" : ".drawing"),
                       info.drawing);
        if (info.pin.valid())
            expect_kit(kit, base + ".pin", info.pin);
        if (info.label.valid())
            expect_kit(kit, base + ".label", info.label);
    }
}

TEST(Layers, UnknownNameIsNotFound)
{
    EXPECT_EQ(udm::find_layer("li2"), nullptr);
    EXPECT_EQ(udm::find_layer(""), nullptr);
    ASSERT_NE(udm::find_layer("met1"), nullptr);
    EXPECT_EQ(udm::find_layer("met1")->drawing.layer, 68);
}
