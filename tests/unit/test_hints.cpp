#define BOOST_TEST_MODULE test_hints
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <set>
#include <string>

#include "expand/expand.hpp"
#include "netlist/cdl.hpp"
#include "route/router.hpp"
#include "symbolic/cell.hpp"
#include "symbolic/sym.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace {

const std::string kCases = source_path("tests/cases/symbolic/");

SymbolicCell build(const std::string& schematic, const std::string& placement, const Tech& tech) {
    const Netlist netlist = read_cdl(kCases + schematic);
    const SymCell cell = read_sym(kCases + placement);
    return build_symbolic(netlist.get(cell.name), cell, Template(), tech);
}

SymbolicCell build_text(const std::string& schematic, const std::string& placement, const Tech& tech) {
    const Netlist netlist = read_cdl(kCases + schematic);
    const SymCell cell = parse_sym(placement, "case.sym");
    return build_symbolic(netlist.get(cell.name), cell, Template(), tech);
}

const char* kUnitHead = "cell unit\n"
                        "device MN1 n 1 flip\ndevice MN2 n 3 flip\ndevice MN3 n 5 flip\ndevice MN4 n 7 flip\n"
                        "device MP1 p 1 flip\ndevice MP2 p 3 flip\ndevice MP3 p 5 flip\ndevice MP4 p 7 flip\n"
                        "pin Z 0\npin D 1\npin TE 3\npin TE_B 5\n";

}  // namespace

// CONTACT TRACKS
BOOST_AUTO_TEST_CASE(least_fingers_for_each_track) {
    const Tech tech = kit_tech();
    const Template grid;
    BOOST_TEST(least_finger_for_contact(grid, tech, kNmos, 2) == 510);
    BOOST_TEST(least_finger_for_contact(grid, tech, kNmos, 3) == 930);
    BOOST_TEST(least_finger_for_contact(grid, tech, kPmos, 10) == 510);
    BOOST_TEST(least_finger_for_contact(grid, tech, kPmos, 9) == 930);
}

BOOST_AUTO_TEST_CASE(rail_strap_stops_at_its_last_contact) {
    const Tech tech = kit_tech();
    const SymbolicCell cell = build("unit.cdl", "unit.sym", tech);
    const DiffusionSite& ground = cell.columns[4].diffusions[kNmos];
    const DiffusionSite& power = cell.columns[4].diffusions[kPmos];
    BOOST_TEST(ground.contacts.size() == 1u);
    BOOST_TEST(ground.contacts.front() == 840);
    BOOST_TEST(ground.row_hi == 2);
    BOOST_TEST(power.contacts.size() == 3u);
    BOOST_TEST(power.row_lo == 8);

    // Z may run on tracks 3 and 7 across the rail column.
    const Grid grid(cell, tech);
    const int z = grid.net_id("Z");
    BOOST_TEST(grid.free(grid.index(4, 3, Layer::Metal1), z));
    BOOST_TEST(grid.free(grid.index(4, 7, Layer::Metal1), z));
    BOOST_TEST(!grid.free(grid.index(4, 2, Layer::Metal1), z));
}

// A 0.50 um finger cannot hold a contact on track 2, a 0.51 um one can; 0.92 um and 0.93 um for track 3.
BOOST_AUTO_TEST_CASE(finger_must_hold_its_contact_track) {
    const Tech tech = kit_tech();
    const std::string message = error_of([&] { build("narrow.cdl", "narrow.sym", tech); });
    BOOST_TEST(holds(message, "narrow.sym:6: "));
    BOOST_TEST(holds(message, "finger of 0.5 um"));
    BOOST_TEST(holds(message, "at least 0.51 um"));
    BOOST_TEST(build("narrow_at_limit.cdl", "narrow.sym", tech).columns[0].diffusions[kNmos].contacts.size() == 1u);

    BOOST_TEST(holds(error_of([&] { build("short_for_track3.cdl", "narrow_track3.sym", tech); }), "at least 0.93 um"));
    BOOST_TEST(build("holds_track3.cdl", "narrow_track3.sym", tech).columns[0].diffusions[kNmos].contacts.front() ==
               1260);
}

BOOST_AUTO_TEST_CASE(garbled_contacts_lines_fail) {
    const std::string head = "cell narrow\ndevice MN0 n 1\ndevice MP0 p 1\npin A 1\npin Y 2\n";
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "contacts 1 n 2\n", "case.sym"); }), "case.sym:6: "));
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "contacts 0 x 2\n", "case.sym"); }), "band must be n or p"));
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "contacts 0 n 2 2\n", "case.sym"); }), "given twice"));
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "contacts 0 n 2\ncontacts 0 n 3\n", "case.sym"); }),
                     "case.sym:7: "));
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "contacts 0 n\n", "case.sym"); }), "cannot read"));
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "contacts 0 n two\n", "case.sym"); }), "not a whole number"));

    const Tech tech = kit_tech();
    BOOST_TEST(holds(error_of([&] { build_text("narrow_at_limit.cdl", head + "contacts 0 n 7\n", tech); }),
                     "not a track of the NMOS band"));
    BOOST_TEST(holds(error_of([&] { build_text("narrow_at_limit.cdl", head + "contacts 8 n 2\n", tech); }),
                     "has no diffusion"));
}

// BRIDGES
BOOST_AUTO_TEST_CASE(bridge_joins_the_split_gates) {
    const Tech tech = kit_tech();
    const SymbolicCell cell = build("unit.cdl", "unit.sym", tech);
    BOOST_REQUIRE(cell.bridges.size() == 2u);
    BOOST_TEST(cell.bridges[0].net == "TE");
    BOOST_TEST(cell.bridges[1].net == "TE_B");

    const Grid grid(cell, tech);
    const int te = grid.net_id("TE");
    for (int column : {3, 4, 5})
        BOOST_TEST(grid.owner(grid.index(column, 4, Layer::Poly)) == te);
    BOOST_TEST(grid.owner(grid.index(4, 4, Layer::Cont)) == te);
    BOOST_TEST(grid.bridge(grid.index(4, 4, Layer::Cont)));
    BOOST_TEST(!grid.from_cell(grid.index(4, 4, Layer::Cont)));

    // Both TE gates and the bridge are one terminal.
    int gate_terminals = 0;
    for (const Terminal& terminal : grid.terminals(te))
        gate_terminals += !terminal.pick_one;
    BOOST_TEST(gate_terminals == 1);
}

BOOST_AUTO_TEST_CASE(bridge_needs_split_gates_of_one_net) {
    const Tech tech = kit_tech();
    const std::string on_track_5 = error_of([&] { build_text("unit.cdl", std::string(kUnitHead) + "bridge 4 5\n", tech); });
    BOOST_TEST(holds(on_track_5, "case.sym:14: "));
    BOOST_TEST(holds(on_track_5, "not 5"));
    BOOST_TEST(holds(error_of([&] { build_text("unit.cdl", std::string(kUnitHead) + "bridge 2 4\n", tech); }),
                     "gates of one net on both sides"));
    BOOST_TEST(holds(error_of([&] { build_text("unit.cdl", std::string(kUnitHead) + "bridge 8 4\n", tech); }),
                     "no gate column on each side"));
    BOOST_TEST(holds(error_of([&] { parse_sym(std::string(kUnitHead) + "bridge 3 4\n", "case.sym"); }),
                     "gate column"));
    BOOST_TEST(holds(error_of([&] { parse_sym(std::string(kUnitHead) + "bridge 4 4\nbridge 4 4\n", "case.sym"); }),
                     "given twice"));
}

// ROUTE HINTS
BOOST_AUTO_TEST_CASE(unit_keeps_its_hints) {
    const Tech tech = kit_tech();
    const SymbolicCell cell = build("unit.cdl", "unit.sym", tech);
    Grid grid(cell, tech);
    Router router(grid);
    router.run();
    BOOST_TEST(grid.hint_problems().empty());

    const int d = grid.net_id("D"), z = grid.net_id("Z");
    for (int column = 1; column <= 7; ++column)
        BOOST_TEST(grid.owner(grid.index(column, 5, Layer::Poly)) == d);
    BOOST_TEST(grid.owner(grid.index(4, 3, Layer::Metal1)) == z);
    BOOST_TEST(grid.owner(grid.index(4, 2, Layer::Metal1)) == grid.net_id("VSS"));
    BOOST_TEST(expand(grid, tech).width > 0);
}

// D cannot run on poly track 4, where the TE bridge stands, so the hint is not met.
BOOST_AUTO_TEST_CASE(blocked_hint_names_the_net) {
    const Tech tech = kit_tech();
    const SymbolicCell cell = build("unit.cdl", "hint_blocked.sym", tech);
    Grid grid(cell, tech);
    Router router(grid);
    const std::string message = error_of([&] { router.run(); });
    BOOST_TEST(holds(message, "hint_blocked.sym:18: "));
    BOOST_TEST(holds(message, "net D does not keep its route on poly track 4"));
}

BOOST_AUTO_TEST_CASE(garbled_route_lines_fail) {
    const std::string head = kUnitHead;
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "route D metal3 5\n", "case.sym"); }), "poly, metal1 or metal2"));
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "route D poly 5\nroute D poly 4\n", "case.sym"); }),
                     "case.sym:15: "));
    BOOST_TEST(holds(error_of([&] { parse_sym(head + "route D poly\n", "case.sym"); }), "cannot read"));

    const Tech tech = kit_tech();
    BOOST_TEST(holds(error_of([&] { build_text("unit.cdl", head + "route nokit poly 5\n", tech); }),
                     "net nokit is not in the schematic"));
    BOOST_TEST(holds(error_of([&] { build_text("unit.cdl", head + "route D poly 3\n", tech); }), "not a channel track"));
}

// PRICES
BOOST_AUTO_TEST_CASE(jogs_in_uncontacted_columns_are_priced) {
    const Tech tech = kit_tech();
    const SymbolicCell cell = build("unit.cdl", "unit.sym", tech);
    const Grid grid(cell, tech);

    // column 2 holds only the uncontacted stack nodes, column 4 the rails
    auto cost = [&](int c0, int r0, Layer l0, int c1, int r1, Layer l1) {
        return grid.cost(grid.index(c0, r0, l0), grid.index(c1, r1, l1));
    };
    BOOST_TEST(cost(2, 4, Layer::Metal1, 2, 5, Layer::Metal1) == 10 + Grid::kWidthPrice);
    BOOST_TEST(cost(4, 4, Layer::Metal1, 4, 5, Layer::Metal1) == 10);
    BOOST_TEST(cost(1, 4, Layer::Metal1, 1, 5, Layer::Metal1) == 10);
    BOOST_TEST(cost(1, 5, Layer::Metal1, 2, 5, Layer::Metal1) == 10);
    BOOST_TEST(cost(2, 5, Layer::Poly, 2, 4, Layer::Poly) == 12);
    BOOST_TEST(cost(1, 5, Layer::Poly, 2, 5, Layer::Poly) == 12);
}

BOOST_AUTO_TEST_CASE(hinted_nets_pay_off_their_track) {
    const Tech tech = kit_tech();
    const SymbolicCell cell = build("unit.cdl", "unit.sym", tech);
    const Grid grid(cell, tech);
    const int d = grid.net_id("D"), z = grid.net_id("Z");
    auto price = [&](int net, int c0, int c1, int row, Layer layer) {
        return grid.hint_cost(grid.index(c0, row, layer), grid.index(c1, row, layer), net);
    };
    BOOST_TEST(price(d, 1, 2, 5, Layer::Poly) == 0);
    BOOST_TEST(price(d, 2, 1, 5, Layer::Poly) == 0);
    BOOST_TEST(price(d, 1, 2, 4, Layer::Poly) == Grid::kOffTrackPrice);
    BOOST_TEST(price(d, 1, 2, 5, Layer::Metal1) == Grid::kOffTrackPrice);
    BOOST_TEST(price(z, 1, 2, 4, Layer::Poly) == 0);
    BOOST_TEST(grid.hint_cost(grid.index(1, 4, Layer::Poly), grid.index(1, 5, Layer::Poly), d) == 0);
}

// PITCHES
// In culvert_ebufn_4 a data gate and an enable gate share an uncontacted stack node (columns 5, 6, 7),
// and two enable gates stand around a rail column with its bridges (columns 7, 8, 9).
BOOST_AUTO_TEST_CASE(ebufn_4_gates_sit_at_the_rule_pitch) {
    const Tech tech = kit_tech();
    const std::string folder = source_path("cells/culvert_ebufn_4/");
    const Netlist netlist = read_cdl(folder + "culvert_ebufn_4.cdl");
    const SymbolicCell cell =
        build_symbolic(netlist.get("culvert_ebufn_4"), read_sym(folder + "culvert_ebufn_4.sym"), Template(), tech);
    Grid grid(cell, tech);
    Router router(grid);
    router.run();
    const CompactionInput input = compaction_input(grid, tech);
    const Compactor compactor(tech);
    const std::vector<Coord> x = compactor.solve(input).x;
    // the A pin pad and the A gate contact, joined at pad height, keep only Cnt.f from the rail contacts
    BOOST_TEST(x[1] - x[0] == 255);
    BOOST_TEST(x[7] - x[5] == 310);
    BOOST_TEST(x[9] - x[7] == 510);
    BOOST_TEST(x[17] - x[15] == 510);
    BOOST_TEST(x[19] - x[17] == 310);
    BOOST_TEST(compactor.violations(input, x).empty());

    // 5 nm closer breaks Gat.b across the stack node and Cnt.f around the rail column
    auto closer = [&](int from) {
        std::vector<Coord> moved = x;
        for (std::size_t c = from; c < moved.size(); ++c)
            moved[c] -= 5;
        std::set<std::string> rules;
        for (const SpacingViolation& violation : compactor.violations(input, moved))
            rules.insert(violation.rule);
        return rules;
    };
    BOOST_TEST(closer(7).count("Gat.b") == 1u);
    BOOST_TEST(closer(9).count("Cnt.f") == 1u);
}
