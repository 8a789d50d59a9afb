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

// NUMBERS
// Both refuse "inf", "nan", hex floats and values out of range.
double parse_plain_number(const std::string& text);  // a finite decimal such as "-1.5e-3"
double parse_spice_number(const std::string& text);  // one with an optional scale suffix ("740.00n", "3MEG")

}  // namespace culvert
