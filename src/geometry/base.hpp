#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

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

// TEXT
std::string lower_case(std::string text);
std::vector<std::string> words_of(const std::string& text);     // split at white space
std::string read_text(const std::string& path, const std::string& what);  // "cannot read WHAT PATH" on failure

}  // namespace culvert
