#pragma once

#include "udm/cell.hpp"

#include <functional>
#include <string>
#include <vector>

namespace udm {

Cell udm_inv_1();
Cell udm_inv_4();
Cell udm_nand2_1();
Cell udm_tffpc_1();

struct Entry {
    std::string name;
    std::function<Cell()> build;
};

// every cell of the library, in release order
const std::vector<Entry>& library();

}  // namespace udm
