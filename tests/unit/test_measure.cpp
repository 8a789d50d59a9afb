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
    BOOST_TEST(holds(error_of([] { parse_leakage_output("state 0\n", 1, "leak"); }), "not \"state K POWER\""));
    BOOST_TEST(holds(error_of([] { parse_leakage_output("state 5 1e-12\n", 1, "leak"); }), "was not run"));
}
