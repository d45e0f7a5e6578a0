#pragma once

#include "udm/cell.hpp"
#include "udm/merge.hpp"

#include <string>

namespace udm {

std::string gds_view(const Cell& cell, const MergedCell& merged);
std::string mag_view(const Cell& cell, const MergedCell& merged);
std::string lef_view(const Cell& cell, const MergedCell& merged);

// checks and merges the description, then writes DIR/gds, DIR/mag and DIR/lef;
// nothing is written for a description that is refused
void write_views(const Cell& cell, const std::string& dir);

}  // namespace udm
