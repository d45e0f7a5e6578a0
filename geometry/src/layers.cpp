#include "udm/layers.hpp"

namespace udm {

const std::vector<LayerInfo>& layers()
{
    static const std::vector<LayerInfo> table = {
        {"nwell", {64, 20}, {64, 16}, {64, 5}, false, "nwell"},
        // pwell is never drawn in a row cell; it carries the VNB pin and label only
        {"pwell", {}, {122, 16}, {64, 59}, false, "pwell"},
        {"diff", {65, 20}, {}, {}, false, "ndiff pdiff scnmos scpmoshvt"},
        {"tap", {65, 44}, {}, {}, false, "psubdiff nsubdiff"},
        {"poly", {66, 20}, {}, {}, false, "poly"},
        {"licon1", {66, 44}, {}, {}, false, "ndiffc pdiffc polycont psubdiffcont nsubdiffcont"},
        {"li1", {67, 20}, {67, 16}, {67, 5}, true, "locali"},
        {"mcon", {67, 44}, {}, {}, false, "viali"},
        {"met1", {68, 20}, {68, 16}, {68, 5}, true, "metal1"},
        {"via", {68, 44}, {}, {}, false, "via1"},
        {"met2", {69, 20}, {69, 16}, {69, 5}, true, "metal2"},
        {"nsdm", {93, 44}, {}, {}, false, "MASKHINTS_NSDM"},
        {"psdm", {94, 20}, {}, {}, false, "MASKHINTS_PSDM"},
        {"hvtp", {78, 44}, {}, {}, false, "MASKHINTS_HVTP"},
        {"npc", {95, 20}, {}, {}, false, "MASKHINTS_NPC"},
        {"areaid.sc", {81, 4}, {}, {}, false, "MASKHINTS_STDCELL"},
        {"prBoundary", {235, 4}, {}, {}, false, "FIXED_BBOX"},
    };
    return table;
}

const LayerInfo* find_layer(const std::string& name)
{
    for (const auto& info : layers())
        if (info.name == name)
            return &info;
    return nullptr;
}

}  // namespace udm
