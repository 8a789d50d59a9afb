#pragma once

#include <string>
#include <utility>
#include <vector>

namespace culvert {

// One grid point of an arc run, in SI units as ngspice echoes them.
struct PointResult {
    int slew = 0, load = 0;  // grid indices
    double delay_first = 0, transition_first = 0;
    double delay_second = 0, transition_second = 0;
    double supply_first = 0, supply_second = 0;  // integral of i(vvdd), C
    double pin_first = 0, pin_second = 0;        // integral of the pin source's current, C
    double span_first = 0, span_second = 0;      // s
    double level_start = 0, level_middle = 0, level_end = 0;
};

// Every "point" line of an arc run's output, one for each expected grid point and nothing else.
// A missing, repeated, short or garbled line, or a measure that ngspice reports as failed, throws
// an Error that names the run.
std::vector<PointResult> parse_arc_output(const std::string& text, const std::vector<std::pair<int, int>>& expected,
                                          const std::string& run);

// The "state K POWER" lines of a leakage run, in W, one for each of count states.
std::vector<double> parse_leakage_output(const std::string& text, int count, const std::string& run);

}  // namespace culvert
