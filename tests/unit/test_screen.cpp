#define BOOST_TEST_MODULE test_screen
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <algorithm>
#include <vector>

#include "characterize/screen.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace {

// Delays in ns: state 0 is the slowest, state 1 within 5 % of it everywhere, state 2 about 20 % faster.
const ScreenedState kSlow{0, 0.200, 0.180, 1.000, 0.900};
const ScreenedState kNear{1, 0.195, 0.185, 0.970, 0.910};
const ScreenedState kFast{2, 0.160, 0.150, 0.800, 0.720};

void check_groups(const std::vector<StateGroup>& groups) {
    BOOST_REQUIRE_EQUAL(groups.size(), 2u);
    BOOST_TEST(groups[0].members == (std::vector<int>{0, 1}), boost::test_tools::per_element());
    BOOST_TEST(groups[0].slowest_rise == 0);  // 1.000 against 0.970 at the largest point
    BOOST_TEST(groups[0].slowest_fall == 1);  // 0.910 against 0.900
    BOOST_TEST(groups[1].members == (std::vector<int>{2}), boost::test_tools::per_element());
    BOOST_TEST(groups[1].slowest_rise == 2);
    BOOST_TEST(groups[1].slowest_fall == 2);
}

}  // namespace

BOOST_AUTO_TEST_CASE(slowest_state_leads_in_every_order) {
    std::vector<ScreenedState> states = {kSlow, kNear, kFast};
    std::sort(states.begin(), states.end(), [](const auto& a, const auto& b) { return a.state < b.state; });
    do {
        BOOST_TEST_CONTEXT("order " << states[0].state << states[1].state << states[2].state) {
            check_groups(group_states(states));
        }
    } while (std::next_permutation(states.begin(), states.end(),
                                   [](const auto& a, const auto& b) { return a.state < b.state; }));
}

// 5 % of the slower delay is the edge: 0.95 joins a state of 1.00, 0.949 does not.
BOOST_AUTO_TEST_CASE(tolerance_edge) {
    const ScreenedState slow{0, 1.0, 1.0, 1.0, 1.0};
    const ScreenedState at_edge{1, 0.95, 1.0, 1.0, 1.0};
    const ScreenedState past_edge{1, 1.0, 1.0, 1.0, 0.949};
    BOOST_TEST(group_states({slow, at_edge}).size() == 1u);
    BOOST_TEST(group_states({slow, past_edge}).size() == 2u);
    BOOST_TEST(group_states({past_edge, slow}).size() == 2u);
}

// A state near each of two others that are not near each other joins only the slower one's group.
BOOST_AUTO_TEST_CASE(members_are_near_each_other) {
    const ScreenedState top{0, 1.00, 1.00, 1.00, 1.00};
    const ScreenedState middle{1, 0.96, 0.96, 0.96, 0.96};
    const ScreenedState bottom{2, 0.92, 0.92, 0.92, 0.92};
    const std::vector<StateGroup> groups = group_states({bottom, middle, top});
    BOOST_REQUIRE_EQUAL(groups.size(), 2u);
    BOOST_TEST(groups[0].members == (std::vector<int>{0, 1}), boost::test_tools::per_element());
    BOOST_TEST(groups[1].members == (std::vector<int>{2}), boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(bad_screens_fail) {
    BOOST_TEST(holds(error_of([] { group_states({}); }), "no side states"));
    BOOST_TEST(holds(error_of([] { group_states({kSlow, kSlow}); }), "screened twice"));
}
