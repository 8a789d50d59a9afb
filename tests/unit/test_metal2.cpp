#define BOOST_TEST_MODULE test_metal2
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <algorithm>
#include <filesystem>
#include <regex>
#include <set>
#include <string>

#include "expand/compact.hpp"
#include "expand/expand.hpp"
#include "netlist/cdl.hpp"
#include "route/router.hpp"
#include "symbolic/cell.hpp"
#include "symbolic/sym.hpp"
#include "views/lef.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace {

const std::string kCases = source_path("tests/cases/symbolic/");

const char* kUnitHead = "cell unit\n"
                        "device MN1 n 1 flip\ndevice MN2 n 3 flip\ndevice MN3 n 5 flip\ndevice MN4 n 7 flip\n"
                        "device MP1 p 1 flip\ndevice MP2 p 3 flip\ndevice MP3 p 5 flip\ndevice MP4 p 7 flip\n"
                        "pin Z 0\npin D 1\npin TE 3\npin TE_B 5\n";

SymbolicCell build_text(const std::string& placement, const Tech& tech) {
    const Netlist netlist = read_cdl(kCases + "unit.cdl");
    const SymCell cell = parse_sym(placement, "case.sym");
    return build_symbolic(netlist.get(cell.name), cell, Template(), tech);
}

CellLayout mux4_layout(const Tech& tech) {
    const std::string folder = source_path("cells/culvert_mux4_1/");
    BOOST_REQUIRE(std::filesystem::is_regular_file(folder + "culvert_mux4_1.sym"));
    const SymbolicCell cell = build_symbolic(read_cdl(folder + "culvert_mux4_1.cdl").get("culvert_mux4_1"),
                                             read_sym(folder + "culvert_mux4_1.sym"), Template(), tech);
    Grid grid(cell, tech);
    Router(grid).run();
    return expand(grid, tech);
}

bool inside(const Rect& inner, const Rect& outer) {
    return inner.x0 >= outer.x0 && inner.x1 <= outer.x1 && inner.y0 >= outer.y0 && inner.y1 <= outer.y1;
}

ColumnShape piece(Piece kind, int column, int net, Coord half, Coord y_lo, Coord y_hi) {
    ColumnShape shape;
    shape.piece = kind;
    shape.column = column;
    shape.net = net;
    shape.x_lo = -half;
    shape.x_hi = half;
    shape.y_lo = y_lo;
    shape.y_hi = y_hi;
    return shape;
}

CompactionInput two_columns() {
    CompactionInput input;
    input.columns = 2;
    input.site = 480;
    input.track_pitch = 480;
    input.track_offset = 240;
    return input;
}

}  // namespace

// THE METAL2 LINE
BOOST_AUTO_TEST_CASE(metal2_line_names_its_tracks) {
    const std::string head = kUnitHead;
    BOOST_TEST((parse_sym(head + "metal2 10 9\n", "case.sym").metal2 == std::vector<int>{9, 10}));
    BOOST_TEST(parse_sym(head + "metal2 no\n", "case.sym").metal2.empty());
    BOOST_TEST(parse_sym(head, "case.sym").metal2.empty());
}

BOOST_AUTO_TEST_CASE(garbled_metal2_lines_fail) {
    const std::string head = kUnitHead;
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "metal2 yes\n", "case.sym"); }), "case.sym:14: a metal2 line names"));
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "metal2 9 x\n", "case.sym"); }), "'x' is not a whole number"));
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "metal2 9 9\n", "case.sym"); }), "track 9 is given twice"));
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "metal2 9\nmetal2 10\n", "case.sym"); }), "case.sym:15: a second metal2 line"));
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "metal2\n", "case.sym"); }), "cannot read"));

    const Tech tech = kit_tech();
    BOOST_TEST(holds(error_of([&] { build_text(head + "metal2 11\n", tech); }), "Metal2 track 11 is not a signal track"));
    BOOST_TEST(holds(error_of([&] { build_text(head + "metal2 1\n", tech); }), "Metal2 track 1 is not a signal track"));
    BOOST_CHECK_NO_THROW(build_text(head + "metal2 2 10\n", tech));
    BOOST_TEST(holds(error_of([&] { build_text(head + "metal2 9\nroute D metal2 8\n", tech); }),
                     "track 8 is not on the metal2 line"));
    BOOST_CHECK_NO_THROW(build_text(head + "metal2 9\nroute D metal2 9\n", tech));
}

// THE GRID
BOOST_AUTO_TEST_CASE(metal2_only_on_its_tracks) {
    const Tech tech = kit_tech();
    const Grid plain(build_text(kUnitHead, tech), tech);
    const Grid grid(build_text(std::string(kUnitHead) + "metal2 8 9\n", tech), tech);
    for (int row = 0; row < grid.rows(); ++row)
        for (int column = 0; column < grid.columns(); ++column) {
            const bool track = row == 8 || row == 9;
            BOOST_TEST(grid.exists(grid.index(column, row, Layer::Metal2)) == track);
            BOOST_TEST(grid.exists(grid.index(column, row, Layer::Via1)) == track);
            BOOST_TEST(!plain.exists(plain.index(column, row, Layer::Metal2)));
        }

    auto cost = [&](int c0, int r0, Layer l0, int c1, int r1, Layer l1) {
        return grid.cost(grid.index(c0, r0, l0), grid.index(c1, r1, l1));
    };
    BOOST_TEST(cost(1, 9, Layer::Metal1, 1, 9, Layer::Via1) == Grid::kViaPrice);
    BOOST_TEST(cost(1, 9, Layer::Via1, 1, 9, Layer::Metal2) == Grid::kViaPrice);
    BOOST_TEST(cost(1, 9, Layer::Metal2, 2, 9, Layer::Metal2) == Grid::kMetal2StepPrice);
    BOOST_TEST(Grid::kMetal2StepPrice > 10);
}

// Metal2 wires on neighbouring tracks stand 0.22 um apart (M2.b is 0.21 um), but two Via1 pads on
// Metal1 stand 0.13 um apart, under M1.b.
BOOST_AUTO_TEST_CASE(neighbouring_vias_conflict_and_wires_do_not) {
    const Tech tech = kit_tech();
    Grid grid(build_text(std::string(kUnitHead) + "metal2 8 9\n", tech), tech);
    const int d = grid.net_id("D"), z = grid.net_id("Z");

    grid.claim(grid.index(1, 8, Layer::Metal2), d);
    BOOST_TEST(grid.free(grid.index(1, 9, Layer::Metal2), z));
    BOOST_TEST(grid.free(grid.index(1, 9, Layer::Via1), z));
    BOOST_TEST(!grid.via(1, 8));

    grid.claim(grid.index(1, 8, Layer::Metal1), d);
    grid.claim(grid.index(1, 8, Layer::Via1), d);
    BOOST_TEST(grid.via(1, 8));
    const std::vector<int> found = grid.conflicts(grid.index(1, 9, Layer::Via1), z);
    BOOST_TEST((found == std::vector<int>{d}));
    BOOST_TEST(grid.free(grid.index(1, 9, Layer::Metal2), z));
    // a Metal1 wire on track 9 clears the via pad on track 8 by 0.195 um
    BOOST_TEST(grid.free(grid.index(1, 9, Layer::Metal1), z));
    const Interval pad = grid.extent(grid.index(1, 8, Layer::Metal1), d);
    BOOST_TEST(pad.hi - pad.lo == tech.rule("V1_a") + 2 * tech.rule("V1_c1"));
}

// THE COMPACTOR
BOOST_AUTO_TEST_CASE(facing_metal2_keeps_m2_b) {
    const Tech tech = kit_tech();
    const Compactor compactor(tech);
    BOOST_REQUIRE_EQUAL(tech.rule("Mn_b"), 210);
    CompactionInput input = two_columns();
    input.shapes = {piece(Piece::Metal2, 0, 0, 100, 3680, 3880), piece(Piece::Metal2, 1, 1, 100, 3680, 3880)};
    const CompactionResult result = compactor.solve(input);
    BOOST_TEST(result.x[1] - result.x[0] == 100 + 210 + 100);

    std::vector<Coord> closer = result.x;
    closer[1] -= 5;
    const std::vector<SpacingViolation> found = compactor.violations(input, closer);
    BOOST_REQUIRE_EQUAL(found.size(), 1u);
    BOOST_TEST(found[0].rule == "M2.b");
    BOOST_TEST(found[0].needed == 410);
}

BOOST_AUTO_TEST_CASE(facing_vias_keep_v1_b) {
    const Compactor compactor(kit_tech());
    CompactionInput input = two_columns();
    input.shapes = {piece(Piece::Via1, 0, 0, 95, 3685, 3875), piece(Piece::Via1, 1, 1, 95, 3685, 3875)};
    const CompactionResult result = compactor.solve(input);
    BOOST_TEST(result.x[1] - result.x[0] == 95 + 220 + 95);
    std::vector<Coord> closer = result.x;
    closer[1] -= 5;
    BOOST_TEST(compactor.violations(input, closer).front().rule == "V1.b");
}

BOOST_AUTO_TEST_CASE(metal2_needs_its_rules) {
    const std::string folder = kit_tech_folder();
    const std::string rules = std::regex_replace(read_text(folder + "drc/rule_decks/sg13g2_tech_default.json", "rules"),
                                                 std::regex("\"Mn_b\": *[0-9.]+,"), "");
    const Tech tech = Tech::parse(rules, read_text(folder + "sg13g2.lyp", "layers"), "rules without Mn_b", "layers");
    BOOST_REQUIRE(!tech.has_rule("Mn_b"));
    CompactionInput input = two_columns();
    input.shapes = {piece(Piece::Metal2, 0, 0, 100, 3680, 3880), piece(Piece::Metal2, 1, 1, 100, 3680, 3880)};
    BOOST_TEST(holds(error_of([&] { Compactor(tech).solve(input); }), "no Mn_b"));
}

// CULVERT_MUX4_1
// Every Via1 lies in Metal1 by V1.c on all sides and V1.c1 above and below, and in Metal2 by 0.005 um
// on all sides and 0.05 um at both ends.
BOOST_AUTO_TEST_CASE(mux4_vias_are_enclosed) {
    const Tech tech = kit_tech();
    const CellLayout layout = mux4_layout(tech);
    const std::vector<Rect> vias = layout.on_layer("Via1.drawing");
    BOOST_TEST(vias.size() >= 2u);
    const Coord side = tech.rule("V1_c"), end = tech.rule("V1_c1"), upper_side = tech.rule("Mn_c");
    for (const Rect& via : vias) {
        BOOST_TEST(via.x1 - via.x0 == tech.rule("V1_a"));
        BOOST_TEST(via.y1 - via.y0 == tech.rule("V1_a"));
        const Rect metal1{via.x0 - side, via.y0 - end, via.x1 + side, via.y1 + end};
        const Rect metal2{via.x0 - end, via.y0 - upper_side, via.x1 + end, via.y1 + upper_side};
        BOOST_TEST(std::any_of(layout.shapes.begin(), layout.shapes.end(), [&](const Shape& shape) {
            return shape.layer == "Metal1.drawing" && inside(metal1, shape.rect);
        }));
        BOOST_TEST(std::any_of(layout.shapes.begin(), layout.shapes.end(), [&](const Shape& shape) {
            return shape.layer == "Metal2.drawing" && inside(metal2, shape.rect);
        }));
    }
}

// Metal2 keeps to tracks 9 and 10 (y = 3.78 and 4.20 um), and the LEF carries it as OBS.
BOOST_AUTO_TEST_CASE(mux4_metal2_on_its_tracks_and_in_obs) {
    const Tech tech = kit_tech();
    const CellLayout layout = mux4_layout(tech);
    const std::vector<Rect> metal2 = layout.on_layer("Metal2.drawing");
    BOOST_REQUIRE(!metal2.empty());
    std::set<std::string> nets;
    for (const Shape& shape : layout.shapes)
        if (shape.layer == "Metal2.drawing") {
            const Coord y = (shape.rect.y0 + shape.rect.y1) / 2;
            BOOST_TEST((y == 3780 || y == 4200), "Metal2 of " << shape.net << " at y = " << y);
            BOOST_TEST(shape.rect.y1 - shape.rect.y0 == tech.rule("Mn_a"));
            nets.insert(shape.net);
        }

    const std::string text = lef_text(layout, CellClass::Core, {"culvert_site", 480, 5040}, "culvert_mux4_1.cdl");
    const std::size_t obs = text.find("  OBS\n");
    BOOST_REQUIRE(obs != std::string::npos);
    BOOST_TEST(text.find("    LAYER Metal2 ;", obs) != std::string::npos);
    for (const std::string& net : nets)
        BOOST_TEST_MESSAGE("Metal2 holds net " << net);
}
