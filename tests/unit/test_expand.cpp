#define BOOST_TEST_MODULE test_expand
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include "expand/expand.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace {

CellLayout with(std::vector<Shape> shapes) {
    CellLayout layout;
    layout.name = "probe";
    layout.shapes = std::move(shapes);
    return layout;
}

}  // namespace

BOOST_AUTO_TEST_CASE(area_rules_read_in_square_nanometres) {
    const Tech tech = kit_tech();
    BOOST_TEST(area_rule(tech, "M1_d") == 90000);
    BOOST_TEST(area_rule(tech, "Act_d") == 122000);
    BOOST_TEST(holds(error_of([&] { area_rule(tech, "M1_nokit"); }), "M1_nokit"));
}

// M1.d is 0.09 um2: a piece of 300 x 300 nm meets it, one of 300 x 295 nm does not.
BOOST_AUTO_TEST_CASE(piece_at_its_area_and_one_step_under) {
    const CellLayout exact = with({{"Metal1.drawing", {0, 0, 300, 300}, "A"}});
    BOOST_TEST(small_pieces(exact, "Metal1.drawing", 90000, true).empty());

    const CellLayout under = with({{"Metal1.drawing", {0, 0, 300, 295}, "A"}});
    const std::vector<std::string> found = small_pieces(under, "Metal1.drawing", 90000, true);
    BOOST_REQUIRE_EQUAL(found.size(), 1u);
    BOOST_TEST(holds(found.front(), "net A"));
    BOOST_TEST(holds(found.front(), "88500"));
}

BOOST_AUTO_TEST_CASE(touching_rectangles_make_one_piece) {
    const CellLayout joined = with({{"Metal1.drawing", {0, 0, 160, 300}, "A"}, {"Metal1.drawing", {160, 0, 320, 300}, "A"}});
    BOOST_TEST(small_pieces(joined, "Metal1.drawing", 90000, true).empty());

    const CellLayout apart = with({{"Metal1.drawing", {0, 0, 160, 300}, "A"}, {"Metal1.drawing", {340, 0, 500, 300}, "A"}});
    BOOST_TEST(small_pieces(apart, "Metal1.drawing", 90000, true).size() == 2u);
}

// Two halves of one diffusion run carry different nets; only merged over all nets do they make the area.
BOOST_AUTO_TEST_CASE(activ_is_merged_over_nets) {
    const CellLayout run = with({{"Activ.drawing", {0, 0, 300, 300}, "VSS"}, {"Activ.drawing", {300, 0, 600, 300}, "Y"}});
    BOOST_TEST(small_pieces(run, "Activ.drawing", 122000, true).size() == 2u);
    BOOST_TEST(small_pieces(run, "Activ.drawing", 122000, false).empty());
}

BOOST_AUTO_TEST_CASE(other_layers_are_not_counted) {
    const CellLayout layout = with({{"Metal1.drawing", {0, 0, 100, 100}, "A"}});
    BOOST_TEST(small_pieces(layout, "GatPoly.drawing", 90000, true).empty());
}
