#pragma once

#include <string>

#include "geometry/layout.hpp"

namespace culvert {

std::string svg_text(const CellLayout& cell);

}  // namespace culvert
