#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>

namespace culvert {

// Every coordinate is an integer number of nanometres.
using Coord = std::int64_t;

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

Coord to_nm(double micrometres);
std::string format_um(Coord nanometres);
Coord snap_up(Coord value, Coord grid);
Coord snap_down(Coord value, Coord grid);

}  // namespace culvert
