#include "inv/inverter.hpp"
#include "library.hpp"

namespace udm {

Cell udm_inv_1()
{
    InverterSize size;
    size.sites = 3;
    size.p_fingers = 2;
    size.p_width = 1000;
    size.n_fingers = 1;
    size.n_width = 570;
    return inverter("udm_inv_1", size);
}

}  // namespace udm
