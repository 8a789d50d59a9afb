#define BOOST_TEST_MODULE test_router
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <cstdlib>
#include <filesystem>
#include <map>
#include <queue>
#include <set>
#include <string>
#include <vector>

#include "netlist/cdl.hpp"
#include "route/grid.hpp"
#include "route/router.hpp"
#include "symbolic/cell.hpp"
#include "symbolic/sym.hpp"
#include "symbolic/template.hpp"
#include "tech/tech.hpp"

using namespace culvert;

using namespace culvert::testing;

namespace {

const std::string kCells = std::string(CULVERT_SOURCE_DIR) + "/cells/";

SymbolicCell real_cell(const std::string& name, const Tech& tech) {
    const std::string schematic = kCells + name + "/" + name + ".cdl";
    const std::string symbolic = kCells + name + "/" + name + ".sym";
    BOOST_REQUIRE_MESSAGE(std::filesystem::is_regular_file(schematic), "missing " << schematic);
    BOOST_REQUIRE_MESSAGE(std::filesystem::is_regular_file(symbolic), "missing " << symbolic);
    const Netlist netlist = read_cdl(schematic);
    const SymCell placement = read_sym(symbolic);
    const Template grid;
    return build_symbolic(netlist.get(name), placement, grid, tech);
}

std::string describe(const Grid& grid, int index) {
    static const char* const names[] = {"Poly", "Cont", "Metal1", "Pad", "Metal2", "Via1"};
    const Node at = grid.node(index);
    return std::string(names[static_cast<int>(at.layer)]) + " at column " + std::to_string(at.column) + ", row " +
           std::to_string(at.row);
}

// Nodes that touch this one on the drawn layers: the same layer one column or row away, or a
// layer change in place through a contact or a pin pad.
std::vector<int> touching(const Grid& grid, int index) {
    const Node at = grid.node(index);
    std::vector<int> found;
    auto add = [&](int column, int row, Layer layer) {
        if (grid.inside(column, row))
            found.push_back(grid.index(column, row, layer));
    };

    if (at.layer == Layer::Metal1 || at.layer == Layer::Poly) {
        add(at.column - 1, at.row, at.layer);
        add(at.column + 1, at.row, at.layer);
        add(at.column, at.row - 1, at.layer);
        add(at.column, at.row + 1, at.layer);
    }
    switch (at.layer) {
        case Layer::Poly: add(at.column, at.row, Layer::Cont); break;
        case Layer::Cont:
            add(at.column, at.row, Layer::Poly);
            add(at.column, at.row, Layer::Metal1);
            break;
        case Layer::Metal1:
            add(at.column, at.row, Layer::Cont);
            add(at.column, at.row, Layer::Pad);
            add(at.column, at.row, Layer::Via1);
            break;
        case Layer::Pad: add(at.column, at.row, Layer::Metal1); break;
        case Layer::Via1:
            add(at.column, at.row, Layer::Metal1);
            add(at.column, at.row, Layer::Metal2);
            break;
        case Layer::Metal2:
            add(at.column - 1, at.row, Layer::Metal2);
            add(at.column + 1, at.row, Layer::Metal2);
            add(at.column, at.row, Layer::Via1);
            break;
    }
    return found;
}

}  // namespace

// OWNERS AND CONNECTIVITY OF A ROUTED CELL

// The count below never asks the grid's own predicate (free, conflicts or check), because it exists
// to catch that predicate letting one net use a node of another.
BOOST_AUTO_TEST_CASE(mux2_nodes_have_one_net) {
    const Tech tech = kit_tech();
    const SymbolicCell cell = real_cell("culvert_mux2_1", tech);
    Grid grid(cell, tech);
    Router router(grid);
    const RouteResult result = router.run();
    BOOST_TEST_MESSAGE("culvert_mux2_1 routed in " << result.passes << " passes");
    BOOST_REQUIRE_EQUAL(result.nodes.size(), static_cast<std::size_t>(grid.net_count()));

    // node to nets
    std::map<int, std::set<int>> holders;
    for (int net = 0; net < grid.net_count(); ++net)
        for (int index : result.nodes[net]) {
            BOOST_REQUIRE(index >= 0 && index < grid.size());
            holders[index].insert(net);
        }
    for (int index = 0; index < grid.size(); ++index)
        if (grid.owner(index) != kNoNet)
            holders[index].insert(grid.owner(index));

    int shared = 0;
    for (const auto& [index, nets] : holders) {
        if (nets.size() > 1) {
            std::string names;
            for (int net : nets)
                names += " " + grid.net_name(net);
            BOOST_ERROR(describe(grid, index) << " is held by" << names);
            ++shared;
        }
        BOOST_TEST(grid.exists(index), describe(grid, index) << " is used but does not exist");
    }
    BOOST_TEST(shared == 0);

    for (int net = 0; net < grid.net_count(); ++net)
        for (int index : result.nodes[net]) {
            const int owner = grid.owner(index);
            BOOST_TEST(owner == net, describe(grid, index) << " of net " << grid.net_name(net) << " is owned by "
                                                           << (owner >= 0 ? grid.net_name(owner) : "no net")
                                                           << " after the run");
        }
    for (int index = 0; index < grid.size(); ++index)
        if (grid.fixed(index))
            BOOST_TEST(grid.owner(index) >= 0, describe(grid, index) << " is fixed without a net");
}

BOOST_AUTO_TEST_CASE(mux2_nets_are_connected) {
    const Tech tech = kit_tech();
    const SymbolicCell cell = real_cell("culvert_mux2_1", tech);
    Grid grid(cell, tech);
    Router router(grid);
    const RouteResult result = router.run();

    std::set<std::string> routed;
    for (int net = 0; net < grid.net_count(); ++net) {
        BOOST_TEST_CONTEXT("net " << grid.net_name(net)) {
            const std::vector<Terminal>& terminals = grid.terminals(net);
            if (terminals.size() < 2) {
                BOOST_TEST(result.nodes[net].empty());
                continue;
            }
            routed.insert(grid.net_name(net));
            BOOST_TEST(!result.nodes[net].empty());

            // own nodes, fixed and stray ones included
            std::set<int> own(result.nodes[net].begin(), result.nodes[net].end());
            for (int index = 0; index < grid.size(); ++index)
                if (grid.owner(index) == net)
                    own.insert(index);
            BOOST_REQUIRE(!own.empty());

            std::set<int> reached = {*own.begin()};
            std::queue<int> queue;
            queue.push(*own.begin());
            while (!queue.empty()) {
                const int at = queue.front();
                queue.pop();
                for (int next : touching(grid, at))
                    if (own.count(next) && reached.insert(next).second)
                        queue.push(next);
            }
            for (int index : own)
                BOOST_TEST(reached.count(index) == 1u, describe(grid, index) << " is cut off from the rest");

            for (const Terminal& terminal : terminals) {
                int joined = 0;
                for (int index : terminal.nodes)
                    joined += static_cast<int>(reached.count(index));
                if (terminal.pick_one)
                    BOOST_TEST(joined >= 1, "no pad of " << terminal.what << " is reached");
                else
                    BOOST_TEST(joined == static_cast<int>(terminal.nodes.size()), terminal.what << " is not reached");
            }
        }
    }
    // the rails are one terminal each, since every strap of theirs runs into the rail
    const std::set<std::string> expected = {"A0", "A1", "S", "S_N", "X", "X_N"};
    BOOST_TEST(routed == expected, boost::test_tools::per_element());
}

// PASS LIMIT

BOOST_AUTO_TEST_CASE(pass_limit_stops_run) {
    BOOST_TEST(Router::kPassLimit == 50);
    const Tech tech = kit_tech();

    for (const std::string name : {"culvert_tielo", "culvert_mux2_1"}) {
        BOOST_TEST_CONTEXT(name) {
            const SymbolicCell cell = real_cell(name, tech);

            Grid free_grid(cell, tech);
            Router router(free_grid);
            const RouteResult result = router.run();
            BOOST_TEST(result.passes >= 2);
            BOOST_TEST(result.passes <= Router::kPassLimit);

            Grid tight_grid(cell, tech);
            Router tight(tight_grid, 1);
            const std::string message = error_of([&] { tight.run(); });
            BOOST_TEST(holds(message, "is still unrouted after 1 rip-up passes"));
            bool named = false;
            for (const std::string& net : cell.nets)
                named = named || holds(message, "net " + net + " ");
            BOOST_TEST(named, "no net of " << name << " is named in: " << message);
        }
    }
}

// culvert_tielo needs seven passes, so a limit of six stops it and one of seven does not.
BOOST_AUTO_TEST_CASE(pass_limit_at_the_count_tielo_needs) {
    const Tech tech = kit_tech();
    const SymbolicCell cell = real_cell("culvert_tielo", tech);

    Grid enough_grid(cell, tech);
    Router enough(enough_grid, 7);
    BOOST_TEST(enough.run().passes == 7);

    Grid short_grid(cell, tech);
    Router short_of(short_grid, 6);
    BOOST_TEST(holds(error_of([&] { short_of.run(); }), "is still unrouted after 6 rip-up passes"));
}

// UNROUTABLE NET

// Net A has a gate on column 1 and its pin on column 0, where a strap of net B holds every signal row.
BOOST_AUTO_TEST_CASE(walled_pin_names_net) {
    const Tech tech = kit_tech();
    SymbolicCell cell;
    cell.name = "walled";
    cell.kind = "logic";
    cell.nets = {"A", "B", "VDD", "VSS"};
    cell.columns.resize(3);
    cell.columns[1].gate = true;

    GateSite& gate = cell.columns[1].gates[kNmos];
    gate.present = true;
    gate.device = "MN0";
    gate.net = "A";
    gate.length = 130;
    gate.poly_lo = cell.grid.nmos_bottom - tech.rule("Gat_c");
    gate.poly_hi = cell.grid.row_y(3) + tech.rule("Gat_a") / 2;

    DiffusionSite& wall = cell.columns[0].diffusions[kNmos];
    wall.present = true;
    wall.net = "B";
    wall.contacted = true;
    wall.row_lo = cell.grid.first_signal_row;
    wall.row_hi = cell.grid.last_signal_row;
    wall.strap_lo = cell.grid.row_y(wall.row_lo) - 80;
    wall.strap_hi = cell.grid.row_y(wall.row_hi) + 80;
    cell.pin_columns = {{"A", 0}};

    Grid grid(cell, tech);
    BOOST_REQUIRE_EQUAL(grid.terminals(grid.net_id("A")).size(), 2u);
    Router router(grid);
    const std::string message = error_of([&] { router.run(); });
    BOOST_TEST(holds(message, "net A cannot be routed even with every other net ripped up"));
    BOOST_TEST(holds(message, "walled"));
}

// GARBLED PLACEMENT

BOOST_AUTO_TEST_CASE(gate_on_diffusion_column_fails) {
    const std::string message =
        error_of([] { parse_sym("cell culvert_inv_2\ndevice MN0 n 2\ndevice MP0 p 1\n", "even.sym"); });
    BOOST_TEST(holds(message, "even.sym:2: "));
    BOOST_TEST(holds(message, "MN0"));
    BOOST_TEST(holds(message, "diffusion column"));
}

BOOST_AUTO_TEST_CASE(unknown_keyword_fails) {
    const std::string message =
        error_of([] { parse_sym("cell culvert_inv_2\ndevice MN0 n 1\n\nwire A 3\n", "keyword.sym"); });
    BOOST_TEST(holds(message, "keyword.sym:4: "));
    BOOST_TEST(holds(message, "wire A 3"));
}

BOOST_AUTO_TEST_CASE(unplaced_device_fails) {
    const Tech tech = kit_tech();
    const Netlist netlist = read_cdl(kCells + "culvert_inv_2/culvert_inv_2.cdl");
    const SymCell placement = parse_sym("cell culvert_inv_2\ndevice MN0 n 1\npin A 1\npin Y 2\n", "unplaced.sym");
    const Template grid;
    const std::string message =
        error_of([&] { build_symbolic(netlist.get("culvert_inv_2"), placement, grid, tech); });
    BOOST_TEST(holds(message, "device MP0"));
    BOOST_TEST(holds(message, "not placed"));
}
