#pragma once

#include "expand/compact.hpp"
#include "geometry/layout.hpp"
#include "route/grid.hpp"

namespace culvert {

// Column shapes, joins and least steps of a routed cell, ready for the compactor.
CompactionInput compaction_input(const Grid& grid, const Tech& tech);

// The routed grid drawn as rectangles at the compacted column positions.
CellLayout expand(const Grid& grid, const Tech& tech);

// Rails, wells, implant and boundary of a cell without devices (tap or fill).
CellLayout draw_plain_cell(const SymbolicCell& cell, const Tech& tech);

}  // namespace culvert
