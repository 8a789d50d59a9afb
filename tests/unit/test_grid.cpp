#define BOOST_TEST_MODULE test_grid
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include "netlist/cdl.hpp"
#include "route/grid.hpp"
#include "route/router.hpp"
#include "symbolic/cell.hpp"
#include "symbolic/sym.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace {

// One gate column whose NMOS gate is A and PMOS gate is B, so it can carry contacts on tracks 4 and 6.
const char* kSchematic = R"(
.SUBCKT probe A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.98u l=0.13u
MP0 Y B VDD VDD sg13_lv_pmos w=1.82u l=0.13u
.ENDS
)";

const char* kPlacement = R"(
cell probe
device MN0 n 1
device MP0 p 1
pin A 1
pin Y 2
pin B 0
)";

struct Probe {
    Tech tech = kit_tech();
    SymbolicCell cell;

    Probe() {
        const Netlist netlist = parse_cdl(kSchematic, "probe.cdl");
        cell = build_symbolic(netlist.get("probe"), parse_sym(kPlacement, "probe.sym"), Template(), tech);
    }
};

bool conflicts_with(const Grid& grid, int index, int net, int other) {
    for (int found : grid.conflicts(index, net))
        if (found == other)
            return true;
    return false;
}

}  // namespace

// POLY CONTACTS
BOOST_FIXTURE_TEST_CASE(contacts_on_adjacent_tracks_are_refused, Probe) {
    Grid grid(cell, tech);
    const int a = grid.net_id("A"), b = grid.net_id("B");
    grid.claim(grid.index(1, 4, Layer::Cont), a);

    BOOST_TEST(conflicts_with(grid, grid.index(1, 5, Layer::Cont), b, a));
    BOOST_TEST(!grid.free(grid.index(1, 5, Layer::Cont), a), "two contacts of one net on tracks 4 and 5");
    BOOST_TEST(grid.free(grid.index(1, 6, Layer::Cont), b), "tracks 4 and 6 make a split gate");
}

BOOST_FIXTURE_TEST_CASE(contacts_exist_only_on_gate_columns_in_the_channel, Probe) {
    Grid grid(cell, tech);
    const int a = grid.net_id("A");
    BOOST_TEST(!grid.exists(grid.index(0, 5, Layer::Cont)));
    BOOST_TEST(!grid.exists(grid.index(1, 3, Layer::Cont)));
    BOOST_TEST(!grid.free(grid.index(1, 7, Layer::Cont), a));
    BOOST_TEST(grid.exists(grid.index(1, 5, Layer::Cont)));
}

// ROWS BESIDE THE RAILS AND PIN PADS
BOOST_FIXTURE_TEST_CASE(rows_beside_the_rails_belong_to_their_rail, Probe) {
    Grid grid(cell, tech);
    const int ground = grid.net_id("VSS"), power = grid.net_id("VDD"), y = grid.net_id("Y");
    BOOST_TEST(grid.free(grid.index(1, 1, Layer::Metal1), ground));
    BOOST_TEST(!grid.free(grid.index(1, 1, Layer::Metal1), y));
    BOOST_TEST(!grid.free(grid.index(1, 1, Layer::Metal1), power));
    BOOST_TEST(grid.free(grid.index(1, 11, Layer::Metal1), power));
    BOOST_TEST(!grid.free(grid.index(1, 11, Layer::Metal1), ground));
}

BOOST_FIXTURE_TEST_CASE(pads_only_on_the_pin_column_of_their_net, Probe) {
    Grid grid(cell, tech);
    const int a = grid.net_id("A"), y = grid.net_id("Y");
    BOOST_TEST(grid.free(grid.index(1, 5, Layer::Pad), a));
    BOOST_TEST(!grid.free(grid.index(1, 5, Layer::Pad), y));
    BOOST_TEST(!grid.exists(grid.index(3, 5, Layer::Pad)));
}

BOOST_FIXTURE_TEST_CASE(pad_beside_a_contact_of_another_net_is_refused, Probe) {
    Grid grid(cell, tech);
    const int a = grid.net_id("A"), b = grid.net_id("B");
    grid.claim(grid.index(1, 6, Layer::Cont), b);
    grid.claim(grid.index(1, 6, Layer::Metal1), b);
    BOOST_TEST(conflicts_with(grid, grid.index(1, 5, Layer::Pad), a, b));
    BOOST_TEST(grid.free(grid.index(1, 4, Layer::Pad), a));
}

// EXTENTS
// A node that another net holds with a contact is as wide as that contact's pad, whichever net asks.
BOOST_FIXTURE_TEST_CASE(extent_of_a_node_held_by_another_net, Probe) {
    Grid grid(cell, tech);
    const int a = grid.net_id("A"), b = grid.net_id("B");
    const Coord y = cell.grid.row_y(6);
    const int metal = grid.index(1, 6, Layer::Metal1), poly = grid.index(1, 6, Layer::Poly);
    const Interval wire = grid.extent(metal, b);
    grid.claim(grid.index(1, 6, Layer::Cont), b);
    grid.claim(metal, b);
    grid.claim(poly, b);

    const Interval pad = grid.extent(metal, b);
    BOOST_TEST(wire.hi - y == tech.rule("M1_a") / 2);
    BOOST_TEST(pad.hi - y > wire.hi - y);
    BOOST_TEST(pad.lo == 2 * y - pad.hi);
    for (int net : {a, kNoNet}) {
        BOOST_TEST(grid.extent(metal, net).lo == pad.lo);
        BOOST_TEST(grid.extent(metal, net).hi == pad.hi);
        BOOST_TEST(grid.extent(poly, net).hi == grid.extent(poly, b).hi);
    }
    BOOST_TEST(grid.extent(poly, a).hi - y > tech.rule("Gat_a") / 2);

    // An unowned node beside A's own contact takes A's pad when A asks, and a plain wire for B.
    grid.claim(grid.index(1, 4, Layer::Cont), a);
    const int free_metal = grid.index(1, 4, Layer::Metal1);
    BOOST_TEST(grid.extent(free_metal, a).hi - cell.grid.row_y(4) == pad.hi - y);
    BOOST_TEST(grid.extent(free_metal, b).hi - cell.grid.row_y(4) == wire.hi - y);
}

// SPACING WITHIN A COLUMN
// The NMOS strap of Y ends exactly M1.b below a wire on track 4, then one grid step closer.
BOOST_FIXTURE_TEST_CASE(strap_at_its_spacing_and_one_step_closer, Probe) {
    const Coord wire = tech.rule("M1_a") / 2, space = tech.rule("M1_b");
    DiffusionSite& strap = cell.columns[2].diffusions[kNmos];
    BOOST_REQUIRE(strap.contacted);
    strap.strap_hi = cell.grid.row_y(4) - wire - space;
    {
        Grid grid(cell, tech);
        BOOST_TEST(grid.free(grid.index(2, 4, Layer::Metal1), grid.net_id("A")));
    }
    strap.strap_hi += tech.rule("grid");
    {
        Grid grid(cell, tech);
        const int y = grid.net_id("Y");
        BOOST_TEST(conflicts_with(grid, grid.index(2, 4, Layer::Metal1), grid.net_id("A"), kBlocked));
        BOOST_TEST(grid.free(grid.index(2, 4, Layer::Metal1), y), "the strap's own net may use the track");
    }
}

// A poly line on track 5 passes between the split pads, but a pad there would not.
BOOST_FIXTURE_TEST_CASE(poly_between_split_pads, Probe) {
    Grid grid(cell, tech);
    const int a = grid.net_id("A"), b = grid.net_id("B"), y = grid.net_id("Y");
    for (int row : {4, 6}) {
        const int net = row == 4 ? a : b;
        grid.claim(grid.index(1, row, Layer::Poly), net);
        grid.claim(grid.index(1, row, Layer::Cont), net);
    }
    BOOST_TEST(grid.free(grid.index(1, 5, Layer::Poly), y));
    BOOST_TEST(!grid.free(grid.index(1, 5, Layer::Cont), y));
}

// FINISHED GRID
BOOST_FIXTURE_TEST_CASE(check_finds_an_unjoined_net, Probe) {
    Grid grid(cell, tech);
    bool named = false;
    for (const std::string& problem : grid.check())
        named = named || holds(problem, "net Y does not reach");
    BOOST_TEST(named);
}

// Contacts of A and B on adjacent rows of column 1 break Gat.b, whatever else the grid lacks.
BOOST_FIXTURE_TEST_CASE(check_finds_a_broken_rule, Probe) {
    Grid grid(cell, tech);
    grid.claim(grid.index(1, 4, Layer::Cont), grid.net_id("A"));
    grid.claim(grid.index(1, 5, Layer::Cont), grid.net_id("B"));
    bool named = false;
    for (const std::string& problem : grid.check())
        named = named || holds(problem, "Cont of net B at column 1, row 5 breaks a rule against net A");
    BOOST_TEST(named);
}

// A routed grid passes, and one lone Metal1 node of Y far from its tree is then the only problem.
BOOST_FIXTURE_TEST_CASE(check_finds_a_stray_piece, Probe) {
    Grid grid(cell, tech);
    Router router(grid);
    router.run();
    BOOST_REQUIRE(grid.check().empty());

    const int lone = grid.index(0, 5, Layer::Metal1);
    BOOST_REQUIRE(grid.owner(lone) == kNoNet);
    grid.claim(lone, grid.net_id("Y"));
    const std::vector<std::string> problems = grid.check();
    BOOST_REQUIRE_EQUAL(problems.size(), 1u);
    BOOST_TEST(holds(problems.front(), "net Y has a stray piece at column 0, row 5"));
}
