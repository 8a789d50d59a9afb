#define BOOST_TEST_MODULE test_groups
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <algorithm>
#include <vector>

#include "characterize/groups.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace {

// A 3 x 3 delay table (ns) of one value everywhere except the given point.
Table flat(double value, int i = -1, int j = -1, double at = 0) {
    Table table(3, std::vector<double>(3, value));
    if (i >= 0)
        table[i][j] = at;
    return table;
}

StateDelays state(int index, double rise, double fall) { return {index, flat(rise), flat(fall)}; }

// State 0 is the slowest, state 1 within 5 % of it everywhere, state 2 about 20 % faster.
const StateDelays kSlow{0, flat(1.000, 0, 0, 0.200), flat(0.900, 0, 0, 0.180)};
const StateDelays kNear{1, flat(0.970, 0, 0, 0.195), flat(0.910, 0, 0, 0.185)};
const StateDelays kFast{2, flat(0.800, 0, 0, 0.160), flat(0.720, 0, 0, 0.150)};

}  // namespace

BOOST_AUTO_TEST_CASE(slowest_state_leads_in_every_order) {
    std::vector<StateDelays> states = {kSlow, kNear, kFast};
    do {
        BOOST_TEST_CONTEXT("order " << states[0].state << states[1].state << states[2].state) {
            const std::vector<StateGroup> groups = group_states(states);
            BOOST_REQUIRE_EQUAL(groups.size(), 2u);
            BOOST_TEST(groups[0].members == (std::vector<int>{0, 1}), boost::test_tools::per_element());
            BOOST_TEST(groups[1].members == (std::vector<int>{2}), boost::test_tools::per_element());
        }
    } while (std::next_permutation(states.begin(), states.end(),
                                   [](const auto& a, const auto& b) { return a.state < b.state; }));
}

// 5 % of the slower delay is the edge: 0.95 joins a state of 1.00, 0.949 does not.
BOOST_AUTO_TEST_CASE(tolerance_edge) {
    const StateDelays slow = state(0, 1.0, 1.0);
    const StateDelays at_edge{1, flat(1.0, 2, 1, 0.95), flat(1.0)};
    const StateDelays past_edge{1, flat(1.0), flat(1.0, 1, 2, 0.949)};
    BOOST_TEST(group_states({slow, at_edge}).size() == 1u);
    BOOST_TEST(group_states({slow, past_edge}).size() == 2u);
    BOOST_TEST(group_states({past_edge, slow}).size() == 2u);
}

// Near zero the 2 ps floor decides: 0.010 and 0.012 ns share a group, 0.010 and 0.0121 do not.
BOOST_AUTO_TEST_CASE(floor_edge) {
    const StateDelays base{0, flat(0.5, 2, 0, 0.010), flat(0.5)};
    const StateDelays at_floor{1, flat(0.5, 2, 0, 0.012), flat(0.5)};
    const StateDelays past_floor{1, flat(0.5, 2, 0, 0.0121), flat(0.5)};
    BOOST_TEST(group_states({base, at_floor}).size() == 1u);
    BOOST_TEST(group_states({base, past_floor}).size() == 2u);
    BOOST_TEST(group_states({past_floor, base}).size() == 2u);
}

// Two states alike at the middle and largest points but 6.5 % apart at the smallest slew and load
// must not share a table.
BOOST_AUTO_TEST_CASE(apart_at_one_point_only) {
    const StateDelays first{0, flat(1.0), flat(1.0, 0, 0, 0.3502)};
    const StateDelays second{1, flat(1.0), flat(1.0, 0, 0, 0.3288)};
    BOOST_TEST(group_states({first, second}).size() == 2u);
    BOOST_TEST(group_states({second, first}).size() == 2u);
}

// A state near each of two others that are not near each other joins only the slower one's group.
BOOST_AUTO_TEST_CASE(members_are_near_each_other) {
    const std::vector<StateGroup> groups = group_states({state(2, 0.92, 0.92), state(1, 0.96, 0.96), state(0, 1.0, 1.0)});
    BOOST_REQUIRE_EQUAL(groups.size(), 2u);
    BOOST_TEST(groups[0].members == (std::vector<int>{0, 1}), boost::test_tools::per_element());
    BOOST_TEST(groups[1].members == (std::vector<int>{2}), boost::test_tools::per_element());
}

// A group's tables take the slowest member at each point, whichever member that is and in either order.
BOOST_AUTO_TEST_CASE(group_tables_hold_the_slowest_member_everywhere) {
    EdgeTables first{flat(1.0, 0, 0, 0.35), flat(0.5, 1, 1, 0.8), flat(2.0, 2, 2, 1.0)};
    EdgeTables second{flat(0.98, 0, 0, 0.33), flat(0.52), flat(1.9)};
    for (bool swapped : {false, true}) {
        BOOST_TEST_CONTEXT("swapped " << swapped) {
            EdgeTables group;
            raise_to(group, swapped ? second : first, "test");
            raise_to(group, swapped ? first : second, "test");
            BOOST_TEST(group.delay[0][0] == 0.35);
            BOOST_TEST(group.delay[1][1] == 1.0);
            BOOST_TEST(group.transition[1][1] == 0.8);
            BOOST_TEST(group.transition[0][0] == 0.52);
            BOOST_TEST(group.energy[2][2] == 1.9);
            BOOST_TEST(group.energy[0][0] == 2.0);
        }
    }
}

BOOST_AUTO_TEST_CASE(bad_states_fail) {
    BOOST_TEST(holds(error_of([] { group_states({}); }), "no side states"));
    BOOST_TEST(holds(error_of([] { group_states({kSlow, kSlow}); }), "given twice"));
    const StateDelays small{1, Table(2, std::vector<double>(3, 1.0)), flat(1.0)};
    BOOST_TEST(holds(error_of([&] { group_states({kSlow, small}); }), "another size"));
    const StateDelays empty{1, Table{}, Table{}};
    BOOST_TEST(holds(error_of([&] { group_states({empty}); }), "another size"));
}
