#define BOOST_TEST_MODULE test_deck
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <filesystem>
#include <regex>
#include <sstream>
#include <string>

#include <unistd.h>

#include "characterize/deck.hpp"
#include "characterize/pool.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace {

DeckSetup mux_setup(const std::string& process = "tt", double vdd = 1.2) {
    DeckSetup setup;
    setup.pdk_root = "/kit";
    setup.netlist = "/project/build/extracted/culvert_mux2_1.spice";
    setup.cell = "culvert_mux2_1";
    setup.ports = {"A0", "A1", "S", "X", "VDD", "VSS"};
    setup.corner = {"slow", process, vdd, -40};
    return setup;
}

ArcDeck a0_arc() {
    ArcDeck arc;
    arc.pin = "A0";
    arc.output = "X";
    arc.positive = true;
    arc.side = {{"A1", true}, {"S", false}};
    arc.points = {{3, 3}, {6, 6}};
    arc.grid = TableGrid::for_drive(1);
    arc.title = "culvert_mux2_1 A0 to X";
    return arc;
}

int count_of_retries(const std::string& log) {
    int retries = 0;
    for (std::size_t at = log.find("settle again"); at != std::string::npos; at = log.find("settle again", at + 1))
        ++retries;
    return retries;
}

}  // namespace

BOOST_AUTO_TEST_CASE(arc_deck_drives_and_measures) {
    const std::string deck = arc_deck_text(mux_setup("ss", 1.08), a0_arc());
    BOOST_TEST(deck.rfind("* culvert_mux2_1 A0 to X\n", 0) == 0);
    BOOST_TEST(holds(deck, ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n"));
    BOOST_TEST(holds(deck, ".include /project/build/extracted/culvert_mux2_1.spice\n"));
    BOOST_TEST(holds(deck, ".temp -40\n"));
    BOOST_TEST(holds(deck, "vvdd vdd 0 1.08\n"));
    BOOST_TEST(holds(deck, "vin_a0 a0 0 pwl(0 0 {t1} 0 {t1+ramp} 1.08 {t2} 1.08 {t2+ramp} 0)\n"));
    BOOST_TEST(holds(deck, "vin_a1 a1 0 1.08\n"));
    BOOST_TEST(holds(deck, "vin_s s 0 0\n"));
    BOOST_TEST(holds(deck, "xcell a0 a1 s x vdd vss culvert_mux2_1\n"));
    BOOST_TEST(holds(deck, "cload x 0 {load}\n"));
    BOOST_TEST(holds(deck, "set num_threads=1\n"));
    BOOST_TEST(holds(deck, "compose slews values 3.294e-10 2.5074e-09\n"));
    BOOST_TEST(holds(deck, "compose loads values 6.48e-14 3e-13\n"));
    BOOST_TEST(holds(deck, "let ramp = slew / 0.6\n"));

    // 50 % for delay and 20 to 80 % for transitions, both of 1.08 V
    BOOST_TEST(holds(deck, "meas tran delay_first trig v(a0) val=0.54 rise=1 targ v(x) val=0.54 rise=1\n"));
    BOOST_TEST(holds(deck, "meas tran delay_second trig v(a0) val=0.54 fall=1 targ v(x) val=0.54 fall=1\n"));
    BOOST_TEST(holds(deck, "meas tran transition_first trig v(x) val=0.216 rise=1 targ v(x) val=0.864 rise=1\n"));
    BOOST_TEST(holds(deck, "meas tran transition_second trig v(x) val=0.864 fall=1 targ v(x) val=0.216 fall=1\n"));
    BOOST_TEST(holds(deck, "integ i(vvdd) from=$&t1 to=$&t2\n"));
    BOOST_TEST(holds(deck, "integ i(vin_a0) from=$&t2 to=$&tstop\n"));
}

// A negative arc's output falls on the pin's rising edge.
BOOST_AUTO_TEST_CASE(negative_arc_swaps_output_edges) {
    ArcDeck arc = a0_arc();
    arc.positive = false;
    const std::string deck = arc_deck_text(mux_setup(), arc);
    BOOST_TEST(holds(deck, "meas tran delay_first trig v(a0) val=0.6 rise=1 targ v(x) val=0.6 fall=1\n"));
    BOOST_TEST(holds(deck, "meas tran transition_first trig v(x) val=0.96 fall=1 targ v(x) val=0.24 fall=1\n"));
    BOOST_TEST(holds(deck, "meas tran delay_second trig v(a0) val=0.6 fall=1 targ v(x) val=0.6 rise=1\n"));
}

// SETTLE RETRIES
BOOST_AUTO_TEST_CASE(arc_deck_runs_a_slow_point_again) {
    const std::string deck = arc_deck_text(mux_setup(), a0_arc());
    BOOST_TEST(holds(deck, "  let tries = 0\n  let settling = 1\n  while settling & (tries le 3)\n"));
    BOOST_TEST(holds(deck, "    let settle_ok = (abs(settle_middle - 1.2) lt 0.012) & (abs(settle_end - 0) lt 0.012)\n"));
    BOOST_TEST(holds(deck, "    if settle_ok | (tries ge 3)\n"));
    BOOST_TEST(holds(deck, "      let settle = settle * 4\n      echo \"settle again $&i $&j\"\n"));
    BOOST_TEST(kSettleRetries == 3);

    // In ngspice's control language < and > redirect the output of a let.
    std::istringstream lines(deck);
    for (std::string line; std::getline(lines, line);)
        if (std::regex_search(line, std::regex("^\\s*let ")))
            BOOST_TEST((line.find('<') == std::string::npos && line.find('>') == std::string::npos), line);

    ArcDeck negative = a0_arc();
    negative.positive = false;
    BOOST_TEST(holds(arc_deck_text(mux_setup(), negative),
                     "let settle_ok = (abs(settle_middle - 0) lt 0.012) & (abs(settle_end - 1.2) lt 0.012)\n"));
}

// A follower of 5 ns settles on the second or third run of its point, and one of 1 us stops after
// the last retry with its output short of the rail.
BOOST_AUTO_TEST_CASE(slow_follower_settles_and_stuck_one_stops) {
    const std::string root = kit_tech_folder();
    DeckSetup setup;
    setup.pdk_root = root.substr(0, root.find("/ihp-sg13g2/"));
    setup.netlist = source_path("tests/cases/deck/slow_follower.spice");
    setup.ports = {"A", "X", "VDD", "VSS"};
    setup.corner = {"typical", "tt", 1.2, 27};
    ArcDeck arc;
    arc.pin = "A";
    arc.output = "X";
    arc.positive = true;
    arc.points = {{0, 0}, {0, 1}};
    arc.grid = TableGrid::for_drive(1);

    const std::filesystem::path folder =
        std::filesystem::temp_directory_path() / ("culvert_settle_" + std::to_string(getpid()));
    std::vector<Job> jobs;
    for (const char* cell : {"slow_follower", "stuck_follower"}) {
        setup.cell = cell;
        arc.title = cell;
        Job job;
        job.folder = (folder / cell).string();
        job.label = cell;
        job.deck = arc_deck_text(setup, arc);
        job.spiceinit = spiceinit_text(setup.pdk_root);
        jobs.push_back(job);
    }
    const std::vector<std::string> logs = run_jobs(jobs, 2, [](const Job&, double) {});
    BOOST_REQUIRE_EQUAL(logs.size(), 2u);

    // The last three figures of a point line are the output at t1, t2 and the end.
    auto levels = [](const std::string& log) {
        std::smatch found;
        BOOST_REQUIRE(std::regex_search(log, found, std::regex("point 0 0 .* (\\S+) (\\S+) (\\S+)\n")));
        return std::vector<double>{std::stod(found[1]), std::stod(found[2]), std::stod(found[3])};
    };
    const std::vector<double> slow = levels(logs[0]), stuck = levels(logs[1]);
    BOOST_TEST(std::abs(slow[1] - 1.2) < 0.012);
    BOOST_TEST(std::abs(slow[2]) < 0.012);
    BOOST_TEST(std::abs(stuck[1] - 1.2) > 0.5);
    BOOST_TEST(count_of_retries(logs[0]) >= 1);
    BOOST_TEST(count_of_retries(logs[1]) == 2 * kSettleRetries);
    std::filesystem::remove_all(folder);
}

BOOST_AUTO_TEST_CASE(bad_arcs_fail) {
    ArcDeck missing = a0_arc();
    missing.side.erase("S");
    BOOST_TEST(holds(error_of([&] { arc_deck_text(mux_setup(), missing); }), "no level for input S"));

    ArcDeck stranger = a0_arc();
    stranger.pin = "B";
    BOOST_TEST(holds(error_of([&] { arc_deck_text(mux_setup(), stranger); }), "not a port"));

    ArcDeck empty = a0_arc();
    empty.points.clear();
    BOOST_TEST(holds(error_of([&] { arc_deck_text(mux_setup(), empty); }), "without grid points"));

    ArcDeck outside = a0_arc();
    outside.points = {{7, 3}};
    BOOST_TEST(holds(error_of([&] { arc_deck_text(mux_setup(), outside); }), "(7, 3) lies outside the grid"));

    BOOST_TEST(holds(error_of([] { arc_deck_text(mux_setup("slowish"), a0_arc()); }), "slowish"));
}

BOOST_AUTO_TEST_CASE(leakage_deck_has_every_state) {
    const std::string deck = leakage_deck_text(mux_setup(), {{{"A0", false}, {"A1", true}, {"S", false}},
                                                             {{"A0", true}, {"A1", true}, {"S", true}}});
    BOOST_TEST(holds(deck, "alter vin_a1 dc = 1.2\n"));
    BOOST_TEST(holds(deck, "alter vin_s dc = 0\n"));
    BOOST_TEST(holds(deck, "echo \"state 0 $&power\"\n"));
    BOOST_TEST(holds(deck, "echo \"state 1 $&power\"\n"));
    BOOST_TEST(holds(deck, "let power = -(1.2 * i(vvdd) + v(a0) * i(vin_a0) + v(a1) * i(vin_a1) + v(s) * i(vin_s))\n"));
    BOOST_TEST(!holds(deck, "cload"));
}

BOOST_AUTO_TEST_CASE(spiceinit_loads_the_kit_models) {
    const std::string text = spiceinit_text("/kit");
    BOOST_TEST(holds(text, "osdi '/kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'\n"));
    BOOST_TEST(holds(text, "psp103_nqs.osdi"));
}

namespace {

DeckSetup driver_setup() {
    DeckSetup setup;
    setup.pdk_root = "/kit";
    setup.netlist = "/project/build/extracted/culvert_ebufn_4.spice";
    setup.cell = "culvert_ebufn_4";
    setup.ports = {"A", "TE_B", "Z", "VDD", "VSS"};
    setup.corner = {"typical", "tt", 1.2, 27};
    return setup;
}

ThreeStateDeck te_b_arc(bool level) {
    ThreeStateDeck arc;
    arc.pin = "TE_B";
    arc.output = "Z";
    arc.enable_rising = false;
    arc.level = level;
    arc.side = {{"A", level}};
    arc.points = {{3, 3}};
    arc.grid = TableGrid::for_drive(4);
    arc.title = "culvert_ebufn_4 TE_B to Z";
    return arc;
}

}  // namespace

// The driver first drives Z, is turned off and parked at the other rail, and TE_B falls at 2 ns to
// turn it on again. The measures start after the parking.
BOOST_AUTO_TEST_CASE(enable_deck_parks_the_output_at_the_other_rail) {
    const std::string high = enable_deck_text(driver_setup(), te_b_arc(true));
    BOOST_TEST(holds(high, "vin_te_b te_b 0 pwl(0 0 100p 0 120p 1.2 {t1} 1.2 {t1+ramp} 0)\n"));
    BOOST_TEST(holds(high, "vin_a a 0 1.2\n"));
    BOOST_TEST(holds(high, "cload z 0 {load}\n"));
    BOOST_TEST(holds(high, "vpark park 0 0\n"));
    BOOST_TEST(holds(high, "spark z park parking 0 parking_switch\n"));
    BOOST_TEST(holds(high, ".ic v(z)=0\n"));
    BOOST_TEST(holds(high, "  let t1 = 2e-9\n"));
    BOOST_TEST(holds(high, "  alterparam t1 = $&t1\n"));
    BOOST_TEST(holds(high, "meas tran delay trig v(te_b) val=0.6 fall=1 td=1.8e-9 targ v(z) val=0.6 rise=1 td=1.8e-9\n"));
    BOOST_TEST(holds(high, "meas tran transition trig v(z) val=0.24 rise=1 td=1.8e-9 targ v(z) val=0.96 rise=1 td=1.8e-9\n"));
    BOOST_TEST(holds(high, "let tstop = t2\n"));

    const std::string low = enable_deck_text(driver_setup(), te_b_arc(false));
    BOOST_TEST(holds(low, "vpark park 0 1.2\n"));
    BOOST_TEST(holds(low, ".ic v(z)=1.2\n"));
    BOOST_TEST(holds(low, "targ v(z) val=0.6 fall=1 td=1.8e-9\n"));
    BOOST_TEST(holds(low, "meas tran transition trig v(z) val=0.96 fall=1 td=1.8e-9 targ v(z) val=0.24 fall=1 td=1.8e-9\n"));

    // an active-high enable starts high, drops at 0.1 ns and rises again at t1
    ThreeStateDeck active_high = te_b_arc(true);
    active_high.enable_rising = true;
    BOOST_TEST(holds(enable_deck_text(driver_setup(), active_high), "pwl(0 1.2 100p 1.2 120p 0 {t1} 0 {t1+ramp} 1.2)"));
}

// TE_B rises to turn the driver off, with Z held at mid-rail and no load.
BOOST_AUTO_TEST_CASE(disable_deck_holds_the_output) {
    const std::string deck = disable_deck_text(driver_setup(), te_b_arc(true));
    BOOST_TEST(holds(deck, "vin_te_b te_b 0 pwl(0 0 {t1} 0 {t1+ramp} 1.2)\n"));
    BOOST_TEST(holds(deck, "vhold z 0 0.6\n"));
    BOOST_TEST(!holds(deck, "cload"));
    BOOST_TEST(holds(deck, "let target = 0.1 * on_current\n"));
    BOOST_TEST(holds(deck, "meas tran delay trig v(te_b) val=0.6 rise=1 targ i(vhold) val=$&target cross=1\n"));
    BOOST_TEST(holds(deck, "echo \"point $&i $&j $&delay $&transition $&on_current $&off_current $&pin\"\n"));

    ThreeStateDeck active_high = te_b_arc(true);
    active_high.enable_rising = true;
    BOOST_TEST(holds(disable_deck_text(driver_setup(), active_high), "trig v(te_b) val=0.6 fall=1"));
}

BOOST_AUTO_TEST_CASE(output_capacitance_deck_runs_every_off_state) {
    const std::string deck =
        output_capacitance_deck_text(driver_setup(), "Z", {{{"A", false}, {"TE_B", true}}, {{"A", true}, {"TE_B", true}}});
    BOOST_TEST(holds(deck, "vin_z z 0 pwl(0 0 1n 0 1.2n 1.2 5n 1.2 5.2n 0)\n"));
    BOOST_TEST(holds(deck, "alter vin_a dc = 0\nalter vin_te_b dc = 1.2\ntran"));
    BOOST_TEST(holds(deck, "alter vin_a dc = 1.2\nalter vin_te_b dc = 1.2\ntran"));
    BOOST_TEST(holds(deck, "echo \"state 1 $&charge_rise $&charge_fall\"\n"));
    BOOST_TEST(holds(error_of([] { output_capacitance_deck_text(driver_setup(), "Z", {}); }), "no state"));
    BOOST_TEST(holds(error_of([] { output_capacitance_deck_text(driver_setup(), "Y", {{{"A", false}}}); }),
                     "not a port"));
}

BOOST_AUTO_TEST_CASE(bad_three_state_decks_fail) {
    ThreeStateDeck missing = te_b_arc(true);
    missing.side.clear();
    BOOST_TEST(holds(error_of([&] { enable_deck_text(driver_setup(), missing); }), "no level for input A"));
    ThreeStateDeck outside = te_b_arc(true);
    outside.points = {{7, 0}};
    BOOST_TEST(holds(error_of([&] { disable_deck_text(driver_setup(), outside); }), "lies outside the grid"));
}
