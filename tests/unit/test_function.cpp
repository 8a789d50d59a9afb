#define BOOST_TEST_MODULE test_function
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <string>
#include <vector>

#include "characterize/function.hpp"
#include "characterize/model.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace {

const std::string kCases = std::string(CULVERT_SOURCE_DIR) + "/tests/cases/characterize/";
const std::vector<std::string> kMuxPorts = {"A0", "A1", "S", "X", "VDD", "VSS"};
const std::vector<std::string> kDriverPorts = {"A", "TE_B", "Z", "VDD", "VSS"};

CellFunction mux() {
    return parse_function("X = (!S & A0) | (S & A1)\n", "mux.function", "mux2", kMuxPorts);
}

const ArcStates& find(const std::vector<ArcStates>& arcs, const std::string& pin, ArcKind kind, bool positive) {
    for (const ArcStates& arc : arcs)
        if (arc.pin == pin && arc.kind == kind && arc.positive == positive)
            return arc;
    BOOST_FAIL("no arc from " << pin);
    return arcs.front();
}

std::vector<std::string> whens(const ArcStates& arc) {
    std::vector<std::string> found;
    for (const SideState& state : arc.states)
        found.push_back(state.when());
    return found;
}

}  // namespace

// EXPRESSIONS
BOOST_AUTO_TEST_CASE(mux_function_reads_and_writes) {
    const CellFunction function = mux();
    BOOST_TEST(function.inputs == (std::vector<std::string>{"A0", "A1", "S"}), boost::test_tools::per_element());
    BOOST_REQUIRE_EQUAL(function.outputs.size(), 1u);
    BOOST_TEST(function.outputs[0].function.liberty() == "(!S&A0)|(S&A1)");
    BOOST_TEST(function.outputs[0].function.verilog() == "(~S&A0)|(S&A1)");
    BOOST_TEST(function.outputs[0].three_state.empty());
    BOOST_TEST(function.outputs[0].function.value({{"A0", true}, {"A1", false}, {"S", false}}));
    BOOST_TEST(!function.outputs[0].function.value({{"A0", true}, {"A1", false}, {"S", true}}));
}

BOOST_AUTO_TEST_CASE(constants_for_ties) {
    const CellFunction high = parse_function("L_HI = 1\n", "tie.function", "tiehi", {"L_HI", "VDD", "VSS"});
    BOOST_TEST(high.inputs.empty());
    BOOST_TEST(high.outputs[0].function.liberty() == "1");
    BOOST_TEST(high.outputs[0].function.verilog() == "1'b1");
    BOOST_TEST(side_states(high).empty());
}

BOOST_AUTO_TEST_CASE(precedence_and_exclusive_or) {
    const Expression e = Expression::parse("A | B & !C ^ D", "e: ");
    BOOST_TEST(e.liberty() == "A|((B&!C)^D)");
    BOOST_TEST(e.value({{"A", false}, {"B", true}, {"C", false}, {"D", true}}) == false);
    BOOST_TEST(e.value({{"A", false}, {"B", true}, {"C", false}, {"D", false}}) == true);
}

BOOST_AUTO_TEST_CASE(garbled_functions_fail) {
    const std::string unbalanced = error_of([] { read_function(kCases + "garbled.function", "mux2", kMuxPorts); });
    BOOST_TEST(holds(unbalanced, "garbled.function:1: "));
    BOOST_TEST(holds(unbalanced, "missing ')'"));

    const std::string unknown = error_of([] { read_function(kCases + "unknown_pin.function", "mux2", kMuxPorts); });
    BOOST_TEST(holds(unknown, "unknown_pin.function:1: "));
    BOOST_TEST(holds(unknown, "pin B"));

    BOOST_TEST(holds(error_of([] { read_function(kCases + "absent.function", "mux2", kMuxPorts); }), "absent.function"));
    BOOST_TEST(holds(error_of([] { parse_function("X = A0 &\n", "f", "mux2", kMuxPorts); }), "missing operand"));
    BOOST_TEST(holds(error_of([] { parse_function("X A0\n", "f", "mux2", kMuxPorts); }), "f:1: "));
    BOOST_TEST(holds(error_of([] { parse_function("X = A0\nX = A1\n", "f", "mux2", kMuxPorts); }), "f:2: "));
    BOOST_TEST(holds(error_of([] { parse_function("# nothing\n", "f", "mux2", kMuxPorts); }), "no output"));
    BOOST_TEST(holds(error_of([] { parse_function("X = 2\n", "f", "mux2", kMuxPorts); }), "neither a pin"));
    BOOST_TEST(holds(error_of([] { parse_function("X.three_state = S\nX = A0\n", "f", "mux2", kMuxPorts); }),
                     "must follow"));
    BOOST_TEST(holds(error_of([] { parse_function("X.enable = S\n", "f", "mux2", kMuxPorts); }), "unknown attribute"));
}

// SIDE STATES OF THE MUX
// A0 matters only with S low, A1 only with S high, and S only where A0 and A1 differ, in two senses.
BOOST_AUTO_TEST_CASE(mux_side_states) {
    const std::vector<ArcStates> arcs = side_states(mux());
    BOOST_REQUIRE_EQUAL(arcs.size(), 4u);

    const ArcStates& a0 = find(arcs, "A0", ArcKind::Combinational, true);
    BOOST_TEST(whens(a0) == (std::vector<std::string>{"!A1&!S", "A1&!S"}), boost::test_tools::per_element());
    const ArcStates& a1 = find(arcs, "A1", ArcKind::Combinational, true);
    BOOST_TEST(whens(a1) == (std::vector<std::string>{"!A0&S", "A0&S"}), boost::test_tools::per_element());

    const ArcStates& rising = find(arcs, "S", ArcKind::Combinational, true);
    BOOST_TEST(whens(rising) == (std::vector<std::string>{"!A0&A1"}), boost::test_tools::per_element());
    const ArcStates& falling = find(arcs, "S", ArcKind::Combinational, false);
    BOOST_TEST(whens(falling) == (std::vector<std::string>{"A0&!A1"}), boost::test_tools::per_element());
    for (const ArcStates& arc : arcs)
        BOOST_TEST(arc.output == "X");
}

// SIDE STATES OF A THREE-STATE BUFFER
// Data arcs run only with the driver on. TE_B falling turns it on, to the level of A.
BOOST_AUTO_TEST_CASE(three_state_side_states) {
    const CellFunction driver = read_function(kCases + "driver.function", "ebufn", kDriverPorts);
    BOOST_TEST(driver.outputs[0].three_state.liberty() == "TE_B");
    const std::vector<ArcStates> arcs = side_states(driver);
    BOOST_REQUIRE_EQUAL(arcs.size(), 3u);

    const ArcStates& data = find(arcs, "A", ArcKind::Combinational, true);
    BOOST_TEST(whens(data) == (std::vector<std::string>{"!TE_B"}), boost::test_tools::per_element());

    const ArcStates& enable = find(arcs, "TE_B", ArcKind::ThreeStateEnable, false);
    BOOST_REQUIRE_EQUAL(enable.states.size(), 2u);
    BOOST_TEST(enable.states[0].when() == "!A");
    BOOST_TEST(enable.states[0].level == false);
    BOOST_TEST(enable.states[1].when() == "A");
    BOOST_TEST(enable.states[1].level == true);

    const ArcStates& disable = find(arcs, "TE_B", ArcKind::ThreeStateDisable, true);
    BOOST_REQUIRE_EQUAL(disable.states.size(), 2u);
    BOOST_TEST(disable.states[1].level == true);
    BOOST_TEST(!find(arcs, "A", ArcKind::Combinational, true).states.empty());
}

// An active-high enable flips the senses of the enable and disable arcs.
BOOST_AUTO_TEST_CASE(active_high_enable_flips_senses) {
    const CellFunction driver = parse_function("Z = !A\nZ.three_state = !TE\n", "f", "einv", {"A", "TE", "Z"});
    const std::vector<ArcStates> arcs = side_states(driver);
    const ArcStates& enable = find(arcs, "TE", ArcKind::ThreeStateEnable, true);
    BOOST_TEST(enable.states[0].level == true);  // A = 0 drives Z high
    BOOST_TEST(find(arcs, "TE", ArcKind::ThreeStateDisable, false).states.size() == 2u);
    BOOST_TEST(find(arcs, "A", ArcKind::Combinational, false).states.size() == 1u);
}

// WHEN CONDITIONS
BOOST_AUTO_TEST_CASE(when_of_states) {
    const std::vector<ArcStates> arcs = side_states(mux());
    const ArcStates& a0 = find(arcs, "A0", ArcKind::Combinational, true);
    BOOST_TEST(when_of(a0.states) == "!S");
    BOOST_TEST(when_of({a0.states[1]}) == "A1&!S");

    SideState one, other;
    one.inputs = {{"A", false}, {"B", false}};
    other.inputs = {{"A", true}, {"B", true}};
    BOOST_TEST(when_of({one, other}) == "(!A&!B)|(A&B)");
    BOOST_TEST(when_of({other, one}) == "(!A&!B)|(A&B)");
    BOOST_TEST(holds(error_of([] { when_of({}); }), "at least one"));
}

// The load index is 0.001 pF, then the kit's shares of 0.3 pF per unit of drive.
BOOST_AUTO_TEST_CASE(load_index_scales_with_drive) {
    const TableGrid one = TableGrid::for_drive(1), two = TableGrid::for_drive(2);
    BOOST_TEST(one.loads.size() == 7u);
    BOOST_TEST(one.loads[0] == 0.001);
    BOOST_TEST(one.loads[1] == 0.0234, boost::test_tools::tolerance(1e-12));
    BOOST_TEST(one.loads[6] == 0.3, boost::test_tools::tolerance(1e-12));
    BOOST_TEST(two.loads[0] == 0.001);
    BOOST_TEST(two.loads[6] == 0.6, boost::test_tools::tolerance(1e-12));
    BOOST_TEST(one.slews[3] == 0.3294);
    BOOST_TEST(one.centre() == 3);
    BOOST_TEST(holds(error_of([] { TableGrid::for_drive(0); }), "drive of 0"));
}
