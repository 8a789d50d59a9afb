#pragma once

#include "expand/compact.hpp"
#include "geometry/layout.hpp"
#include "route/grid.hpp"

namespace culvert {

// Column shapes, joins and least steps of a routed cell, ready for the compactor.
CompactionInput compaction_input(const Grid& grid, const Tech& tech);

// An area rule of the kit ("M1_d", in um2) in nm2.
Coord area_rule(const Tech& tech, const std::string& name);

// Every connected piece of one layer, of one net or of all nets together, that is smaller than least (nm2).
std::vector<std::string> small_pieces(const CellLayout& layout, const std::string& layer, Coord least, bool per_net);

// The routed grid drawn as rectangles at the compacted column positions.
CellLayout expand(const Grid& grid, const Tech& tech);

// Rails, wells, implant and boundary of a cell without devices (tap or fill).
CellLayout draw_plain_cell(const SymbolicCell& cell, const Tech& tech);

}  // namespace culvert
