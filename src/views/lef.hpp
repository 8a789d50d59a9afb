#pragma once

#include <string>

#include "geometry/layout.hpp"

namespace culvert {

enum class CellClass { Core, WellTap, Spacer, TieHigh, TieLow };

std::string lef_text(const CellLayout& cell, CellClass cell_class, const std::string& site,
                     const std::string& generated_from);
std::string site_lef_text(const std::string& site, Coord width, Coord height);

}  // namespace culvert
