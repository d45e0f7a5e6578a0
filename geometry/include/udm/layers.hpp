#pragma once

#include <string>
#include <vector>

namespace udm {

struct GdsPair {
    int layer = -1;
    int datatype = -1;
    bool valid() const { return layer >= 0; }
};

struct LayerInfo {
    std::string name;
    GdsPair drawing;
    GdsPair pin;
    GdsPair label;
    bool routing = false;
    // Magic paint type, or how the .mag view carries the layer
    std::string magic;
};

// sky130A numbers, as in the kit's KLayout layer properties and the gdsii
// output style of its Magic tech file
const std::vector<LayerInfo>& layers();

// nullptr for a name the kit does not have
const LayerInfo* find_layer(const std::string& name);

}  // namespace udm
