#pragma once

#include <cstdint>
#include <string>

#include "geometry/layout.hpp"
#include "tech/tech.hpp"

namespace culvert {

// GDS property attribute that carries the net name of a shape.
constexpr int kNetProperty = 1;

// The eight bytes of a GDS real, as a big-endian number.
std::uint64_t gds_real(double value);

void write_gds(const CellLayout& cell, const Tech& tech, const std::string& path);

}  // namespace culvert
