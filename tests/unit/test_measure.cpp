#define BOOST_TEST_MODULE test_measure
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <fstream>
#include <sstream>
#include <string>

#include "characterize/measure.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace {

const std::string kCases = std::string(CULVERT_SOURCE_DIR) + "/tests/cases/characterize/";
const std::vector<std::pair<int, int>> kPoints = {{3, 3}, {6, 6}};

std::string text_of(const std::string& name) {
    std::ifstream in(kCases + name);
    BOOST_REQUIRE_MESSAGE(in, "missing " << name);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

BOOST_AUTO_TEST_CASE(points_read_in_the_order_asked) {
    const std::vector<PointResult> points = parse_arc_output(text_of("arc_good.out"), {{6, 6}, {3, 3}}, "run");
    BOOST_REQUIRE_EQUAL(points.size(), 2u);
    BOOST_TEST(points[0].slew == 6);
    BOOST_TEST(points[1].load == 3);
    BOOST_TEST(points[1].delay_first == 2.5e-10);
    BOOST_TEST(points[1].transition_second == 1.0e-10);
    BOOST_TEST(points[1].supply_first == -2.1e-14);
    BOOST_TEST(points[1].pin_second == 3.9e-15);
    BOOST_TEST(points[1].span_second == 5.0e-9);
    BOOST_TEST(points[0].level_middle == 1.19999);
    BOOST_TEST(points[0].level_end == 3e-6);
}

BOOST_AUTO_TEST_CASE(missing_point_fails) {
    const std::string message = error_of([] { parse_arc_output(text_of("arc_missing_point.out"), kPoints, "run A"); });
    BOOST_TEST(holds(message, "run A: no result for grid point (6, 6)"));
}

BOOST_AUTO_TEST_CASE(garbled_number_fails) {
    const std::string message = error_of([] { parse_arc_output(text_of("arc_garbled_number.out"), kPoints, "run"); });
    BOOST_TEST(holds(message, "line 4"));
    BOOST_TEST(holds(message, "9.5E-1x"));
}

BOOST_AUTO_TEST_CASE(short_line_fails) {
    const std::string message = error_of([] { parse_arc_output(text_of("arc_short_line.out"), kPoints, "run"); });
    BOOST_TEST(holds(message, "14 fields"));
}

// A failed measure leaves an empty field, and ngspice says so first.
BOOST_AUTO_TEST_CASE(failed_measure_fails) {
    const std::string message = error_of([] { parse_arc_output(text_of("arc_failed_measure.out"), kPoints, "run"); });
    BOOST_TEST(holds(message, "ngspice reports"));
    BOOST_TEST(holds(message, "delay_first"));
}

BOOST_AUTO_TEST_CASE(extra_and_repeated_points_fail) {
    BOOST_TEST(holds(error_of([] { parse_arc_output(text_of("arc_good.out"), {{3, 3}}, "run"); }), "was not run"));
    const std::string twice = text_of("arc_good.out") + text_of("arc_good.out").substr(text_of("arc_good.out").find("point 6"));
    BOOST_TEST(holds(error_of([&] { parse_arc_output(twice, kPoints, "run"); }), "reported twice"));
    BOOST_TEST(holds(error_of([] { parse_arc_output("", kPoints, "run"); }), "no result"));
}

BOOST_AUTO_TEST_CASE(leakage_states) {
    const std::vector<double> power = parse_leakage_output(text_of("leakage_good.out"), 2, "leak");
    BOOST_TEST(power[0] == 1.23302e-10);
    BOOST_TEST(power[1] == 2.4793e-10);
    BOOST_TEST(holds(error_of([] { parse_leakage_output(text_of("leakage_good.out"), 3, "leak"); }),
                     "no result for state 2"));
    BOOST_TEST(holds(error_of([] { parse_leakage_output("state 0 abc\n", 1, "leak"); }), "abc"));
    BOOST_TEST(holds(error_of([] { parse_leakage_output("state 0\n", 1, "leak"); }), "has 1 fields after \"state\", not 2"));
    BOOST_TEST(holds(error_of([] { parse_leakage_output("state 5 1e-12\n", 1, "leak"); }), "was not run"));
}

BOOST_AUTO_TEST_CASE(enable_points) {
    const std::string text = "point 3 3 1.5e-10 2e-10 -3e-14 1e-15 2.1e-09 0.0001 1.2\n";
    const std::vector<EnableResult> points = parse_enable_output(text, {{3, 3}}, "enable");
    BOOST_TEST(points[0].delay == 1.5e-10);
    BOOST_TEST(points[0].transition == 2e-10);
    BOOST_TEST(points[0].supply == -3e-14);
    BOOST_TEST(points[0].pin == 1e-15);
    BOOST_TEST(points[0].span == 2.1e-09);
    BOOST_TEST(points[0].level_start == 0.0001);
    BOOST_TEST(points[0].level_end == 1.2);
    BOOST_TEST(holds(error_of([] { parse_enable_output("point 3 3 1.5e-10 2e-10\n", {{3, 3}}, "enable"); }),
                     "not 9"));
    BOOST_TEST(holds(error_of([] { parse_enable_output("point 3 3 1.5e-10 2e-10 x 1 2 3 4\n", {{3, 3}}, "enable"); }),
                     "\"x\" where a number belongs"));
    BOOST_TEST(holds(error_of([] { parse_enable_output("", {{3, 3}}, "enable"); }), "no result for grid point (3, 3)"));
}

BOOST_AUTO_TEST_CASE(disable_points) {
    const std::string text = "point 0 0 3.7e-11 2e-11 -0.00038 1.6e-08 4e-15\npoint 6 0 2.4e-10 2.8e-10 -0.00038 1e-08 5e-15\n";
    const std::vector<DisableResult> points = parse_disable_output(text, {{6, 0}, {0, 0}}, "disable");
    BOOST_TEST(points[0].slew == 6);
    BOOST_TEST(points[0].delay == 2.4e-10);
    BOOST_TEST(points[1].transition == 2e-11);
    BOOST_TEST(points[1].on_current == -0.00038);
    BOOST_TEST(points[1].off_current == 1.6e-08);
    BOOST_TEST(points[1].pin == 4e-15);
    BOOST_TEST(holds(error_of([&] { parse_disable_output(text, {{0, 0}}, "disable"); }), "was not run"));
    BOOST_TEST(holds(error_of([] {
                         parse_disable_output("Error: measure delay failed!\npoint 0 0 1 2 3 4 5\n", {{0, 0}}, "d");
                     }),
                     "ngspice reports"));
}

BOOST_AUTO_TEST_CASE(charge_states) {
    const auto charges = parse_charge_output("state 1 -8e-15 9e-15\nstate 0 -7e-15 7.5e-15\n", 2, "cap");
    BOOST_TEST(charges[0].first == -7e-15);
    BOOST_TEST(charges[1].second == 9e-15);
    BOOST_TEST(holds(error_of([] { parse_charge_output("state 0 -7e-15\n", 1, "cap"); }), "not 3"));
    BOOST_TEST(holds(error_of([] { parse_charge_output("state 0 -7e-15 7.5e-15\n", 2, "cap"); }),
                     "no result for state 1"));
    BOOST_TEST(holds(error_of([] { parse_charge_output("state 0 nan 1\n", 1, "cap"); }), "cap"));
}
