#include "library.hpp"

namespace udm {

const std::vector<Entry>& library()
{
    static const std::vector<Entry> cells = {
        {"udm_inv_1", udm_inv_1},
        {"udm_inv_4", udm_inv_4},
        {"udm_nand2_1", udm_nand2_1},
        {"udm_tffpc_1", udm_tffpc_1},
    };
    return cells;
}

}  // namespace udm
