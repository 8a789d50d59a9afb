#define BOOST_TEST_MODULE test_characterize
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <string>

#include "characterize/characterize.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace {

const std::string kSource = CULVERT_SOURCE_DIR;

}  // namespace

// 20 fC from a 1.2 V supply is 24 fJ. Leakage of 100 pW over 5 ns is 0.5 aJ, and a 10 fF load
// charged to 1.2 V takes 14.4 fJ more from the supply, half of it kept on the load.
BOOST_AUTO_TEST_CASE(internal_energy_against_a_hand_calculation) {
    BOOST_TEST(internal_energy(-20e-15, 1.2, 100e-12, 5e-9, 10e-15, true) == 9.5995e-15,
               boost::test_tools::tolerance(1e-9));
    BOOST_TEST(internal_energy(-20e-15, 1.2, 100e-12, 5e-9, 10e-15, false) == 23.9995e-15,
               boost::test_tools::tolerance(1e-9));
}

BOOST_AUTO_TEST_CASE(drive_from_the_name) {
    BOOST_TEST(drive_of("culvert_inv_2") == 2);
    BOOST_TEST(drive_of("culvert_mux2_1") == 1);
    BOOST_TEST(drive_of("culvert_ebufn_4") == 4);
    BOOST_TEST(drive_of("culvert_tiehi") == 1);
    BOOST_TEST(drive_of("culvert_tap") == 1);
    BOOST_TEST(holds(error_of([] { drive_of("culvert_inv_0"); }), "drive 0"));
}

BOOST_AUTO_TEST_CASE(area_from_the_lef) {
    BOOST_TEST(lef_area(kSource + "/lef/culvert_mux2_1.lef") == 4.8 * 5.04, boost::test_tools::tolerance(1e-9));
    BOOST_TEST(holds(error_of([] { lef_area(kSource + "/lef/absent.lef"); }), "absent.lef"));
    BOOST_TEST(holds(error_of([] { lef_area(kSource + "/tests/cases/characterize/top.toml"); }), "no SIZE"));
}

BOOST_AUTO_TEST_CASE(ports_from_the_netlist) {
    BOOST_TEST(holds(error_of([] { netlist_ports(kSource + "/build/absent.spice", "culvert_inv_2"); }),
                     "signoff extract"));
    BOOST_TEST(holds(error_of([] { netlist_ports(kSource + "/cells/culvert_inv_2/culvert_inv_2.cdl", "inv"); }),
                     "no subckt inv"));
}
