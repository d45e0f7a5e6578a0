#include "inv/inverter.hpp"
#include "library.hpp"

namespace udm {

Cell udm_inv_4()
{
    InverterSize size;
    size.sites = 6;
    size.p_fingers = 5;
    size.p_width = 1000;
    size.n_fingers = 3;
    size.n_width = 500;
    return inverter("udm_inv_4", size);
}

}  // namespace udm
