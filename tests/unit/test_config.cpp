#define BOOST_TEST_MODULE test_config
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <string>

#include "characterize/config.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace {

const std::string kRoot = std::string(CULVERT_SOURCE_DIR) + "/tests/cases/characterize";

SignoffConfig read_case(const std::string& name) { return read_signoff_config(name, kRoot); }

}  // namespace

// The included corners come first, and a corner named again for its Liberty is not doubled.
BOOST_AUTO_TEST_CASE(included_corners_are_read) {
    const SignoffConfig config = read_case("top.toml");
    BOOST_REQUIRE_EQUAL(config.corners.size(), 3u);
    BOOST_TEST(config.corners[0].name == "typical");
    BOOST_TEST(config.corners[1].name == "cold");
    BOOST_TEST(config.corners[1].process == "ss");
    BOOST_TEST(config.corners[1].vdd == 1.08);
    BOOST_TEST(config.corners[1].temp == -40);
    BOOST_TEST(config.corners[2].name == "hot");
    BOOST_TEST(config.typical().name == "typical");
    BOOST_TEST(config.cells == (std::vector<std::string>{"culvert_inv_2", "culvert_mux2_1"}),
               boost::test_tools::per_element());
    BOOST_TEST(holds(error_of([&] { config.corner("warm"); }), "no corner warm"));
}

BOOST_AUTO_TEST_CASE(the_project_configuration_reads) {
    const SignoffConfig config = read_signoff_config("signoff/culvert.toml", CULVERT_SOURCE_DIR);
    BOOST_TEST(config.corners.size() >= 2u);
    BOOST_TEST(config.corner("slow_1p08V_m40C").temp == -40);
    BOOST_TEST(config.typical().vdd == 1.2);
}

BOOST_AUTO_TEST_CASE(bad_configurations_fail) {
    BOOST_TEST(holds(error_of([] { read_case("redefined.toml"); }), "corner cold is defined twice"));
    BOOST_TEST(holds(error_of([] { read_case("garbled.toml"); }), "garbled.toml:4"));
    BOOST_TEST(holds(error_of([] { read_case("no_process.toml"); }), "has no process"));
    BOOST_TEST(holds(error_of([] { read_case("nan_temperature.toml"); }), "nan_temperature.toml:5: corner has temp"));
    BOOST_TEST(holds(error_of([] { read_case("infinite_supply.toml"); }), "infinite_supply.toml:4: corner has vdd"));
    BOOST_TEST(holds(error_of([] { read_case("missing_include.toml"); }), "absent.toml"));
    BOOST_TEST(holds(error_of([] { read_case("two_typical.toml").typical(); }), "more than one tt corner"));
    BOOST_TEST(holds(error_of([] { read_case("corners.toml"); }), "list no cells"));
    BOOST_TEST(holds(error_of([] { read_case("absent.toml"); }), "absent.toml"));
}

BOOST_AUTO_TEST_CASE(spec_rows_are_read) {
    const SignoffConfig config = read_case("top.toml");
    BOOST_REQUIRE_EQUAL(config.specs.size(), 2u);
    const SpecRow& current = config.specs[0];
    BOOST_TEST(current.name == "off_current");
    BOOST_TEST(current.cell == "culvert_inv_2");
    BOOST_TEST(current.figure == "probe.current_na");
    BOOST_TEST(current.has_max);
    BOOST_TEST(!current.has_min);
    BOOST_TEST(current.max == 50);
    BOOST_TEST(current.unit == "nA");
    BOOST_TEST(!current.stretch);
    BOOST_TEST(config.specs[1].cell.empty());
    BOOST_TEST(config.specs[1].min == 0.5);
    BOOST_TEST(config.specs[1].stretch);
}

BOOST_AUTO_TEST_CASE(broken_spec_rows_fail) {
    BOOST_TEST(holds(error_of([] { read_case("spec_without_figure.toml"); }), "a spec row without figure"));
    BOOST_TEST(holds(error_of([] { read_case("spec_text_limit.toml"); }), "needs a finite number for max"));
    BOOST_TEST(holds(error_of([] { read_case("spec_infinite_limit.toml"); }), "needs a finite number for max"));
}
