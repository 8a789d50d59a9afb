#include "geometry/base.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace culvert {

Coord to_nm(double micrometres) {
    return static_cast<Coord>(std::llround(micrometres * 1000.0));
}

std::string format_um(Coord nanometres) {
    const bool negative = nanometres < 0;
    const Coord magnitude = negative ? -nanometres : nanometres;
    std::string text = std::to_string(magnitude / 1000);
    Coord fraction = magnitude % 1000;
    if (fraction != 0) {
        char digits[8];
        std::snprintf(digits, sizeof digits, "%03lld", static_cast<long long>(fraction));
        std::string tail(digits);
        while (!tail.empty() && tail.back() == '0')
            tail.pop_back();
        text += "." + tail;
    }
    return negative ? "-" + text : text;
}

Coord snap_up(Coord value, Coord grid) {
    Coord remainder = ((value % grid) + grid) % grid;
    return remainder == 0 ? value : value + grid - remainder;
}

Coord snap_down(Coord value, Coord grid) {
    Coord remainder = ((value % grid) + grid) % grid;
    return value - remainder;
}

}  // namespace culvert
