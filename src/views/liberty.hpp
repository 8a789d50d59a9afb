#pragma once

#include <string>

#include "characterize/model.hpp"

namespace culvert {

// The Liberty text of one corner, in the kit's units (ns, pF, pW, pJ) and thresholds.
std::string liberty_text(const LibraryModel& library, const std::string& generated_from);

}  // namespace culvert
