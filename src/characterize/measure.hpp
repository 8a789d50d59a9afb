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

// One grid point of a three-state enable run: a single edge that turns the driver on.
struct EnableResult {
    int slew = 0, load = 0;
    double delay = 0, transition = 0;
    double supply = 0, pin = 0;  // integrals of i(vvdd) and of the pin source's current after t1, C
    double span = 0;
    double level_start = 0, level_end = 0;
};

// One grid point of a three-state disable run, with the output held at mid-rail.
struct DisableResult {
    int slew = 0, load = 0;
    double delay = 0, transition = 0;
    double on_current = 0, off_current = 0;  // i(vhold) before the edge and at the end, A
    double pin = 0;                          // integral of the pin source's current after t1, C
};

// Every "point" line of an arc run's output, one for each expected grid point and nothing else.
// A missing, repeated, short or garbled line, or a measure that ngspice reports as failed, throws
// an Error that names the run.
std::vector<PointResult> parse_arc_output(const std::string& text, const std::vector<std::pair<int, int>>& expected,
                                          const std::string& run);

std::vector<EnableResult> parse_enable_output(const std::string& text,
                                             const std::vector<std::pair<int, int>>& expected, const std::string& run);
std::vector<DisableResult> parse_disable_output(const std::string& text,
                                               const std::vector<std::pair<int, int>>& expected,
                                               const std::string& run);

// The "state K CHARGE_RISE CHARGE_FALL" lines of an output capacitance run, in C, one for each of count states.
std::vector<std::pair<double, double>> parse_charge_output(const std::string& text, int count, const std::string& run);

// The "state K POWER" lines of a leakage run, in W, one for each of count states.
std::vector<double> parse_leakage_output(const std::string& text, int count, const std::string& run);

}  // namespace culvert
