#define BOOST_TEST_MODULE test_symbolic
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <string>

#include "expand/expand.hpp"
#include "netlist/cdl.hpp"
#include "route/router.hpp"
#include "symbolic/cell.hpp"
#include "symbolic/sym.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace {

const std::string kCases = std::string(CULVERT_SOURCE_DIR) + "/tests/cases/symbolic/";

SymbolicCell build(const std::string& schematic, const std::string& placement, const Tech& tech) {
    const Netlist netlist = read_cdl(kCases + schematic);
    const SymCell cell = read_sym(kCases + placement);
    return build_symbolic(netlist.get(cell.name), cell, Template(), tech);
}

std::string build_error(const std::string& schematic, const std::string& placement) {
    const Tech tech = kit_tech();
    return error_of([&] { build(schematic, placement, tech); });
}

}  // namespace

// GOOD CELL
BOOST_AUTO_TEST_CASE(nand2_builds_and_routes) {
    const Tech tech = kit_tech();
    const SymbolicCell cell = build("nand2.cdl", "nand2.sym", tech);
    BOOST_TEST(cell.columns.size() == 5u);
    BOOST_TEST(cell.columns[2].diffusions[kNmos].net == "mid");
    BOOST_TEST(cell.columns[2].diffusions[kPmos].net == "Y");
    Grid grid(cell, tech);
    Router router(grid);
    router.run();
    BOOST_TEST(expand(grid, tech).width > 0);
}

// INPUTS THAT WOULD PASS SILENTLY
BOOST_AUTO_TEST_CASE(multiplier_fails) {
    const std::string message = build_error("multiplier.cdl", "nand2.sym");
    BOOST_TEST(holds(message, "multiplier.cdl:6: "));
    BOOST_TEST(holds(message, "m=4"));
}

BOOST_AUTO_TEST_CASE(bulk_on_a_signal_net_fails) {
    const std::string message = build_error("bulk_on_signal.cdl", "nand2.sym");
    BOOST_TEST(holds(message, "bulk_on_signal.cdl:5: "));
    BOOST_TEST(holds(message, "bulk on A"));
}

BOOST_AUTO_TEST_CASE(port_without_direction_fails) {
    const std::string message = build_error("no_direction.cdl", "nand2.sym");
    BOOST_TEST(holds(message, "no_direction.cdl:3: "));
    BOOST_TEST(holds(message, "port B"));
    BOOST_TEST(holds(message, "*.PININFO"));
}

BOOST_AUTO_TEST_CASE(metal2_fails) {
    const std::string message = error_of([] { read_sym(kCases + "metal2.sym"); });
    BOOST_TEST(holds(message, "metal2.sym:2: "));
    BOOST_TEST(holds(message, "names the tracks that Metal2 may use"));
    BOOST_CHECK_NO_THROW(parse_sym("cell nand2\nmetal2 no\n", "plain.sym"));
}

// PLACEMENT LIMITS, EACH CITED AT ITS LINE
BOOST_AUTO_TEST_CASE(finger_off_the_grid_fails) {
    const std::string message = build_error("finger_off_grid.cdl", "nand2.sym");
    BOOST_TEST(holds(message, "finger_off_grid.cdl:6: "));
    BOOST_TEST(holds(message, "off the 0.005 um grid"));

    const std::string uneven = build_error("uneven_fingers.cdl", "nand2.sym");
    BOOST_TEST(holds(uneven, "uneven_fingers.cdl:6: "));
    BOOST_TEST(holds(uneven, "ng=2"));
}

BOOST_AUTO_TEST_CASE(two_devices_on_one_gate_column_fail) {
    const std::string message = build_error("nand2.cdl", "shared_gate.sym");
    BOOST_TEST(holds(message, "shared_gate.sym:3: "));
    BOOST_TEST(holds(message, "devices MN0 and MN1 share gate column 1"));
}

BOOST_AUTO_TEST_CASE(two_pins_on_one_column_fail) {
    const std::string message = build_error("nand2.cdl", "shared_pin.sym");
    BOOST_TEST(holds(message, "shared_pin.sym:8: "));
    BOOST_TEST(holds(message, "pins Y and B share column 2"));
}

BOOST_AUTO_TEST_CASE(port_without_pin_column_fails) {
    const std::string message = build_error("nand2.cdl", "no_pin.sym");
    BOOST_TEST(holds(message, "no_pin.sym:1: "));
    BOOST_TEST(holds(message, "port B has no pin column"));
}

BOOST_AUTO_TEST_CASE(diffusion_column_joining_two_nets_fails) {
    const std::string message = build_error("nand2.cdl", "joined_nets.sym");
    BOOST_TEST(holds(message, "joined_nets.sym:3: "));
    BOOST_TEST(holds(message, "column 2 of the NMOS band joins net mid and net VSS"));
}

BOOST_AUTO_TEST_CASE(placed_device_missing_from_schematic_fails) {
    const Tech tech = kit_tech();
    const Netlist netlist = read_cdl(kCases + "nand2.cdl");
    const SymCell placement = parse_sym("cell nand2\ndevice MN0 n 1 flip\ndevice MN7 n 3\n", "extra.sym");
    const std::string message = error_of([&] { build_symbolic(netlist.get("nand2"), placement, Template(), tech); });
    BOOST_TEST(holds(message, "extra.sym:3: "));
    BOOST_TEST(holds(message, "MN7"));
}

// TWO FINGERS
// Each device takes gate columns 1 and 3 and diffusion columns 0, 2 and 4, with its drain in the middle.
BOOST_AUTO_TEST_CASE(two_finger_device_takes_five_columns) {
    const Tech tech = kit_tech();
    const SymbolicCell cell = build("two_fingers.cdl", "two_fingers.sym", tech);
    BOOST_REQUIRE_EQUAL(cell.columns.size(), 5u);
    for (int band : {kNmos, kPmos}) {
        const std::string rail = band == kNmos ? "VSS" : "VDD";
        BOOST_TEST_CONTEXT("band " << band) {
            for (int c : {1, 3}) {
                BOOST_TEST(cell.columns[c].gate);
                BOOST_TEST(cell.columns[c].gates[band].net == "A");
            }
            BOOST_TEST(cell.columns[0].diffusions[band].net == rail);
            BOOST_TEST(cell.columns[2].diffusions[band].net == "Y");
            BOOST_TEST(cell.columns[4].diffusions[band].net == rail);
            BOOST_TEST(cell.columns[2].diffusions[band].left_gate);
            BOOST_TEST(cell.columns[2].diffusions[band].right_gate);
            BOOST_TEST(!cell.columns[4].diffusions[band].right_gate);
        }
    }
    BOOST_TEST(cell.columns[1].gates[kNmos].poly_lo == cell.grid.nmos_bottom - tech.rule("Gat_c"));

    Grid grid(cell, tech);
    Router router(grid);
    router.run();
    const CellLayout layout = expand(grid, tech);
    BOOST_TEST(layout.width == 1920);  // four sites, as culvert_inv_2
    BOOST_TEST(layout.on_layer("GatPoly.drawing", "A").size() >= 2u);
}
