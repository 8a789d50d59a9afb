#define BOOST_TEST_MODULE test_datasheet
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <algorithm>
#include <cstdlib>
#include <memory>
#include <regex>
#include <sstream>
#include <string>

#include "views/datasheet.hpp"
#include "views/liberty_read.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace {

const std::string kCases = source_path("tests/cases/liberty/");
const std::string kSheetCases = source_path("tests/cases/datasheet/");

const Corner kTypical{"typ_1p20V_27C", "tt", 1.20, 27};
const Corner kSlow{"slow_1p08V_m40C", "ss", 1.08, -40};

std::string kit_folder() {
    const char* root = std::getenv("PDK_ROOT");
    BOOST_REQUIRE_MESSAGE(root && *root, "PDK_ROOT must name the PDK directory");
    return std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib";
}

// The cells of the table line that starts with label, split at gaps of two or more spaces.
std::vector<std::string> row_cells(const std::string& text, const std::string& label) {
    std::istringstream lines(text);
    static const std::regex gap("  +");
    for (std::string line; std::getline(lines, line);)
        if (line.rfind(label + "  ", 0) == 0) {
            const std::string rest = line.substr(label.size());
            std::vector<std::string> cells(std::sregex_token_iterator(rest.begin(), rest.end(), gap, -1),
                                           std::sregex_token_iterator());
            cells.erase(cells.begin());
            return cells;
        }
    BOOST_ERROR("no row " << label << " in\n" << text);
    return {};
}

// The text with its line breaks as spaces, for sentences that the page wraps.
std::string flat(std::string text) {
    std::replace(text.begin(), text.end(), '\n', ' ');
    return text;
}

std::size_t count_of(const std::string& text, const std::string& part) {
    std::size_t count = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++count;
    return count;
}

SpecRow spec_row(const std::string& name, const std::string& cell) {
    SpecRow row;
    row.name = name;
    row.cell = cell;
    row.figure = "bench." + name;
    row.about = "a figure of " + cell;
    row.unit = "nA";
    row.has_max = true;
    row.max = 50;
    return row;
}

SpecValue spec_value(const std::string& row, const std::string& where, double value) {
    return {row, where, value, "nA", "layout", "values.csv"};
}

// SYNTHETIC CELL
// A table of the synthetic Liberty holds base + 0.01 i + 0.001 j at index (i, j), so its middle point
// (3, 3) reads base + 0.033.
const char* const kSlews = "0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1";
const char* const kLoads = "0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1";

// One timing group, with its internal_power unless power is false. Slews are half the delay bases
// and energies a tenth.
struct Group {
    std::string related;
    std::string when;
    std::string sense;
    double rise = 0;
    double fall = 0;
    bool power = true;
};

struct SyntheticCell {
    std::string name = "culvert_mux2_1";
    std::vector<Group> groups;
    std::vector<double> max_transition{1.0, 1.0, 1.0};  // A0, A1 and S; a negative one is left out
    double max_capacitance = 0.25;                       // negative: left out
    std::string loads = kLoads;
    std::string library_extra;
};

std::string grid(const std::string& type, const std::string& pattern, double base, const std::string& loads) {
    std::ostringstream out;
    out << "        " << type << " (" << pattern << ") {\n          index_2 (\"" << loads << "\");\n"
        << "          values (";
    for (int i = 0; i < 7; ++i) {
        out << (i ? ", " : "") << "\"";
        for (int j = 0; j < 7; ++j)
            out << (j ? ", " : "") << base + 0.01 * i + 0.001 * j;
        out << "\"";
    }
    out << ");\n        }\n";
    return out.str();
}

std::string synthetic_liberty(const SyntheticCell& cell) {
    std::ostringstream out;
    out << "library (synthetic) {\n  delay_model : table_lookup;\n  capacitive_load_unit (1, pf);\n"
        << "  leakage_power_unit : \"1pW\";\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n" << cell.library_extra
        << "  lu_table_template (delay) {\n    variable_1 : input_net_transition;\n"
        << "    variable_2 : total_output_net_capacitance;\n    index_1 (\"" << kSlews << "\");\n    index_2 (\""
        << kLoads << "\");\n  }\n"
        << "  power_lut_template (energy) {\n    variable_1 : input_transition_time;\n"
        << "    variable_2 : total_output_net_capacitance;\n    index_1 (\"" << kSlews << "\");\n    index_2 (\""
        << kLoads << "\");\n  }\n"
        << "  cell (" << cell.name << ") {\n    area : 24.192;\n    cell_leakage_power : 270.3;\n";
    const char* inputs[] = {"A0", "A1", "S"};
    for (int i = 0; i < 3; ++i) {
        out << "    pin (" << inputs[i] << ") {\n      direction : input;\n      capacitance : 0.00" << 3 + i
            << ";\n";
        if (cell.max_transition[i] >= 0)
            out << "      max_transition : " << cell.max_transition[i] << ";\n";
        out << "    }\n";
    }
    out << "    pin (X) {\n      direction : output;\n      function : \"(!S&A0)|(S&A1)\";\n";
    if (cell.max_capacitance >= 0)
        out << "      max_capacitance : " << cell.max_capacitance << ";\n";
    for (const Group& group : cell.groups) {
        out << "      timing () {\n        related_pin : \"" << group.related << "\";\n        timing_sense : "
            << group.sense << ";\n        timing_type : combinational;\n";
        if (!group.when.empty())
            out << "        when : \"" << group.when << "\";\n        sdf_cond : \"" << group.when << "\";\n";
        out << grid("cell_rise", "delay", group.rise, cell.loads) << grid("cell_fall", "delay", group.fall, cell.loads)
            << grid("rise_transition", "delay", group.rise / 2, cell.loads)
            << grid("fall_transition", "delay", group.fall / 2, cell.loads) << "      }\n";
    }
    for (const Group& group : cell.groups) {
        if (!group.power)
            continue;
        out << "      internal_power () {\n        related_pin : \"" << group.related << "\";\n";
        if (!group.when.empty())
            out << "        when : \"" << group.when << "\";\n";
        out << grid("rise_power", "energy", group.rise / 10, cell.loads)
            << grid("fall_power", "energy", group.fall / 10, cell.loads) << "      }\n";
    }
    out << "    }\n  }\n}\n";
    return out.str();
}

// The data arcs, two S groups with when and the S arc without when that takes the larger of each edge.
std::vector<Group> mux_groups(double scale) {
    return {{"A0", "", "positive_unate", 0.2 * scale, 0.21 * scale},
            {"A1", "", "positive_unate", 0.22 * scale, 0.23 * scale},
            {"S", "!A0&A1", "positive_unate", 0.3 * scale, 0.45 * scale},
            {"S", "A0&!A1", "negative_unate", 0.5 * scale, 0.35 * scale},
            {"S", "", "non_unate", 0.5 * scale, 0.45 * scale}};
}

// Our mux at both corners and the kit's at the typical one, with one specification row.
struct Synthetic {
    SyntheticCell typical, slow, kit;
    KitLiberty kit_file{"kit.lib", "$PDK_ROOT/kit.lib", "typ_1p20V_25C", "tt", 1.20, 25};
    std::unique_ptr<LibertyGroup> typical_library, slow_library, kit_library;
    DatasheetInputs inputs;

    Synthetic() {
        typical.groups = mux_groups(1);
        slow.groups = mux_groups(1.5);
        kit.name = "sg13g2_mux2_1";
        kit.groups = mux_groups(0.8);
        kit.max_capacitance = 0.3;
        inputs.cell = "culvert_mux2_1";
        inputs.cells_folder = source_path("cells");
        inputs.config_path = "signoff/culvert.toml";
        inputs.specs = {spec_row("mux2_demo", "culvert_mux2_1")};
        inputs.values = {spec_value("mux2_demo", "typ_1p20V_27C temp=125", 8.5748),
                         spec_value("mux2_demo", "slow_1p08V_m40C", 1.86)};
    }

    std::string page() {
        typical_library = std::make_unique<LibertyGroup>(parse_liberty(synthetic_liberty(typical), "typical.lib"));
        slow_library = std::make_unique<LibertyGroup>(parse_liberty(synthetic_liberty(slow), "slow.lib"));
        kit_library = std::make_unique<LibertyGroup>(parse_liberty(synthetic_liberty(kit), "kit.lib"));
        inputs.corners = {{kTypical, "build/lib/culvert_typ_1p20V_27C.lib", typical_library.get(), &kit_file,
                           kit_library.get()},
                          {kSlow, "build/lib/culvert_slow_1p08V_m40C.lib", slow_library.get(), nullptr, nullptr}};
        return datasheet_text(inputs);
    }
};

// The case library at both corners, with the kit's typical Liberty beside it.
struct CasePages {
    LibertyGroup typical = read_liberty(kCases + "culvert_typ_1p20V_27C.lib");
    LibertyGroup slow = read_liberty(kCases + "culvert_slow_1p08V_m40C.lib");
    std::unique_ptr<LibertyGroup> kit;
    DatasheetInputs inputs;

    CasePages() {
        inputs.cells_folder = source_path("cells");
        inputs.config_path = "signoff/culvert.toml";
        inputs.kit_files = kit_liberty_files(kit_folder(), "$PDK_ROOT/lib");
        inputs.tap_script = source_path("flow/platform/tapcell.tcl");
        inputs.tap_check = source_path("flow/tap_pitch.py");
        const KitLiberty* kit_file = kit_liberty_for(inputs.kit_files, kTypical);
        BOOST_REQUIRE(kit_file);
        kit = std::make_unique<LibertyGroup>(read_liberty(kit_file->path));
        inputs.corners.push_back({kTypical, "build/lib/culvert_typ_1p20V_27C.lib", &typical, kit_file, kit.get()});
        inputs.corners.push_back({kSlow, "build/lib/culvert_slow_1p08V_m40C.lib", &slow,
                                  kit_liberty_for(inputs.kit_files, kSlow), nullptr});
        BOOST_REQUIRE(!inputs.corners.back().kit);
    }

    std::string page(const std::string& cell) {
        inputs.cell = cell;
        return datasheet_text(inputs);
    }
};

}  // namespace

// FIGURES
BOOST_AUTO_TEST_CASE(three_significant_digits) {
    BOOST_TEST(significant(0.362528) == "0.363");
    BOOST_TEST(significant(0.0012345) == "0.00123");
    BOOST_TEST(significant(0.00099949) == "9.99e-04");
    BOOST_TEST(significant(1.0477e-7) == "1.05e-07");
    BOOST_TEST(significant(12.449) == "12.4");
    BOOST_TEST(significant(9.996) == "10.0");
    BOOST_TEST(significant(246.339) == "246");
    BOOST_TEST(significant(1234.5) == "1230");  // no decimals past the third digit
    BOOST_TEST(significant(-40) == "-40.0");
    BOOST_TEST(significant(0) == "0");
}

BOOST_AUTO_TEST_CASE(kit_files_by_name) {
    const std::vector<KitLiberty> files = kit_liberty_files(kit_folder(), "$PDK_ROOT/lib");
    BOOST_REQUIRE(files.size() == 6u);
    const KitLiberty* typical = nullptr;
    for (const KitLiberty& file : files)
        if (file.corner == "typ_1p20V_25C")
            typical = &file;
    BOOST_REQUIRE(typical);
    BOOST_TEST(typical->process == "tt");
    BOOST_TEST(typical->vdd == 1.2);
    BOOST_TEST(typical->temp == 25);
    BOOST_TEST(typical->shown == "$PDK_ROOT/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    for (const KitLiberty& file : files)
        if (file.corner == "fast_1p32V_m40C")
            BOOST_TEST(file.temp == -40);
    BOOST_TEST(holds(error_of([] { kit_liberty_files(kCases + "absent"); }), "does not exist"));
}

BOOST_AUTO_TEST_CASE(nearest_kit_corner_in_both_orders) {
    const KitLiberty near{"near.lib", "near.lib", "typ_1p20V_25C", "tt", 1.20, 25};
    const KitLiberty far{"far.lib", "far.lib", "typ_1p20V_31C", "tt", 1.20, 31};

    const std::vector<KitLiberty> near_first{near, far}, far_first{far, near};
    BOOST_TEST(kit_liberty_for(near_first, kTypical)->path == "near.lib");
    BOOST_TEST(kit_liberty_for(far_first, kTypical)->path == "near.lib");

    const KitLiberty hot{"hot.lib", "hot.lib", "typ_1p20V_33C", "tt", 1.20, 33};
    const KitLiberty other_supply{"supply.lib", "supply.lib", "typ_1p50V_27C", "tt", 1.50, 27};
    const KitLiberty other_process{"slow.lib", "slow.lib", "slow_1p20V_27C", "ss", 1.20, 27};
    BOOST_TEST(!kit_liberty_for({hot, other_supply, other_process}, kTypical));
}

// ONE PAGE
BOOST_AUTO_TEST_CASE(page_bound_just_past_each_limit) {
    const std::string comment = ".. Generated by a test.\n   Do not edit.\n\n";
    auto lines = [](std::size_t count) {
        std::string text;
        for (std::size_t i = 0; i < count; ++i)
            text += "line\n";
        return text;
    };
    BOOST_TEST(page_overflow(comment + lines(kPageLines)).empty());
    const std::string long_page = std::to_string(kPageLines + 1) + " lines from the title down, over " +
                                  std::to_string(kPageLines);
    BOOST_TEST(holds(page_overflow(comment + lines(kPageLines + 1)), long_page));

    // ° takes two bytes but one character
    const std::string widest = std::string(kPageWidth - 1, 'x') + "°";
    BOOST_TEST(page_overflow(widest + "\n").empty());
    BOOST_TEST(holds(page_overflow(widest + "x\n"), "line 1 is " + std::to_string(kPageWidth + 1) +
                                                        " characters wide, over " + std::to_string(kPageWidth)));

    auto table = [](std::size_t columns) {
        std::string rule;
        for (std::size_t i = 0; i < columns; ++i)
            rule += (i ? "  " : "") + std::string("==");
        std::string row;
        for (std::size_t i = 0; i < columns; ++i)
            row += (i ? "  " : "") + std::string("ab");
        return "\n" + rule + "\n" + row + "\n" + rule + "\n" + row + "\n" + rule + "\n";
    };
    std::string full;
    for (std::size_t i = 0; i < kPageTables; ++i)
        full += table(2);
    const std::string past = std::to_string(kPageTables + 1) + " tables, over " + std::to_string(kPageTables);
    BOOST_TEST(page_overflow(full).empty());
    BOOST_TEST(holds(page_overflow(full + table(2)), past));
    BOOST_TEST(holds(page_overflow(full + "\n.. list-table::\n"), past));
    BOOST_TEST(page_overflow(table(kPageColumns)).empty());
    BOOST_TEST(holds(page_overflow(table(kPageColumns + 1)), "has " + std::to_string(kPageColumns + 1) +
                                                                  " columns, over " + std::to_string(kPageColumns)));
}

BOOST_AUTO_TEST_CASE(synthetic_page_holds_every_part_on_one_page) {
    Synthetic synthetic;
    const std::string text = synthetic.page();
    BOOST_TEST(page_overflow(text).empty());

    BOOST_TEST(text.rfind(".. Generated by culvert datasheet from signoff/culvert.toml,", 0) == 0u, text);
    BOOST_TEST(holds(text, "\n\nculvert_mux2_1\n==============\n\n.. image:: culvert_mux2_1.svg\n"), text);
    BOOST_TEST(holds(flat(text), "with the function ``X = (!S&A0)|(S&A1)``."), text);
    BOOST_TEST(holds(flat(text), "It covers 24.2 µm², where sg13g2_mux2_1 covers 24.2 µm²."), text);

    // Pins with their limits, figures and specification: three tables.
    BOOST_TEST(count_of(text, "\n\n=") == 3u, text);
    BOOST_TEST((row_cells(text, "Pin") ==
                std::vector<std::string>{"Direction", "typical, 27 °C", "kit, typical, 25 °C", "slow, -40 °C"}));
    BOOST_TEST((row_cells(text, "S") == std::vector<std::string>{"input", "5.00", "5.00", "5.00"}));
    BOOST_TEST((row_cells(text, "X") == std::vector<std::string>{"output", "n/a", "n/a", "n/a"}));
    BOOST_TEST((row_cells(text, "Max load on X") == std::vector<std::string>{"250 fF", "300 fF", "250 fF"}));
    BOOST_TEST((row_cells(text, "Max slew") == std::vector<std::string>{"1.00 ns", "1.00 ns", "1.00 ns"}));
    BOOST_TEST((row_cells(text, "Leakage") == std::vector<std::string>{"270 pW", "270 pW", "270 pW"}));

    // A0 to X: 0.2 + 0.033 here, 0.8 of that base in the kit, 1.5 of it at the slow corner
    const std::vector<std::string> a0{"0.233", "0.133", "53.0", "0.193", "0.113", "49.0", "0.333", "0.183", "63.0"};
    BOOST_TEST(row_cells(text, "A0 to X rise") == a0);
    BOOST_TEST(holds(flat(text), "(index 3 of 0 to 6 on both axes), an input slew of 0.100 ns and a load of 10.0 fF."),
               text);

    // The kit ships no Liberty at the slow corner, which one sentence says.
    BOOST_TEST(count_of(flat(text), "The kit ships no Liberty at slow, -40 °C.") == 1u, text);

    // Specification rows in words, never as a bare corner
    BOOST_TEST((row_cells(text, "mux2_demo") ==
                std::vector<std::string>{"at most 50 nA", "8.57 nA (typical, 125 °C) and 1.86 nA (slow, -40 °C)"}));
    BOOST_TEST(holds(text, "- mux2_demo: a figure of culvert_mux2_1\n"), text);
    BOOST_TEST(!holds(text, "typ_1p20V_27C temp"), text);
    BOOST_TEST(!holds(text, "negative delay"), text);
}

BOOST_AUTO_TEST_CASE(unconditional_non_unate_arc_is_taken) {
    Synthetic synthetic;
    const std::string text = synthetic.page();

    // The arc without when has 0.5 and 0.45, so 0.533 and 0.483, with its own energy.
    BOOST_TEST((row_cells(text, "S to X rise") ==
                std::vector<std::string>{"0.533", "0.283", "83.0", "0.433", "0.233", "73.0", "0.783", "0.408", "108"}));
    BOOST_TEST((row_cells(text, "S to X fall")[0] == "0.483"));
    BOOST_TEST(count_of(text, "S to X rise") == 1u);
    BOOST_TEST(holds(flat(text), "S to X has arcs with when. Every column takes the arc without when."), text);
}

// A row run at more than two places gives its least and greatest figure, whatever their order.
BOOST_AUTO_TEST_CASE(row_at_many_places_gives_its_range) {
    for (const bool reversed : {false, true}) {
        Synthetic synthetic;
        std::vector<SpecValue> values = {spec_value("mux2_demo", "typ_1p20V_27C temp=-40", 3.5),
                                         spec_value("mux2_demo", "slow_1p08V_m40C temp=-40", 14.5),
                                         spec_value("mux2_demo", "typ_1p20V_27C temp=125", 1.9)};
        if (reversed)
            std::reverse(values.begin(), values.end());
        synthetic.inputs.values = values;
        const std::string text = synthetic.page();
        BOOST_TEST(holds(flat(text), "1.90 nA (typical, 125 °C) to 14.5 nA (slow, -40 °C)"), text);
        BOOST_TEST(!holds(text, "3.50 nA"), text);
        BOOST_TEST(page_overflow(text).empty());
    }
}

// Two figures at one temperature name it once, and two at different temperatures each their own.
BOOST_AUTO_TEST_CASE(figures_at_one_temperature_share_it) {
    Synthetic synthetic;
    synthetic.inputs.values = {spec_value("mux2_demo", "typ_1p20V_27C temp=125", 9.02),
                               spec_value("mux2_demo", "slow_1p08V_m40C temp=125", 1.04)};
    const std::string text = synthetic.page();
    BOOST_TEST(holds(flat(text), "9.02 nA and 1.04 nA (typical and slow, 125 °C)"), text);

    Synthetic apart;
    BOOST_TEST(holds(flat(apart.page()), "8.57 nA (typical, 125 °C) and 1.86 nA (slow, -40 °C)"));
}

// Two pins whose arcs every column takes without when share one note.
BOOST_AUTO_TEST_CASE(plain_when_notes_are_joined) {
    Synthetic synthetic;
    for (SyntheticCell* cell : {&synthetic.typical, &synthetic.slow, &synthetic.kit})
        cell->groups.push_back({"A0", "!S&A1", "positive_unate", 0.1, 0.1});
    const std::string text = synthetic.page();
    BOOST_TEST(holds(flat(text), "A0 to X and S to X have arcs with when. Every column takes the arc without when."),
               text);
    BOOST_TEST(!holds(text, "S to X has arcs with when."), text);
    BOOST_TEST(page_overflow(text).empty());
}

// Without the arc without when, each edge takes its slowest group: A0&!A1 rises at 0.5 and
// !A0&A1 falls at 0.45. The order of the groups in the file does not matter.
BOOST_AUTO_TEST_CASE(slowest_when_group_in_both_orders) {
    for (const bool reversed : {false, true}) {
        Synthetic synthetic;
        for (SyntheticCell* cell : {&synthetic.typical, &synthetic.slow}) {
            cell->groups.pop_back();
            if (reversed)
                std::swap(cell->groups[2], cell->groups[3]);
        }
        const std::string text = synthetic.page();
        BOOST_TEST((row_cells(text, "S to X rise")[0] == "0.533"), text);
        BOOST_TEST((row_cells(text, "S to X rise")[2] == "83.0"), text);
        BOOST_TEST((row_cells(text, "S to X fall")[0] == "0.483"), text);
        BOOST_TEST((row_cells(text, "S to X fall")[2] == "78.0"), text);
        BOOST_TEST(holds(flat(text), "A row takes the arc without when, or else the slowest when group: ``A0&!A1`` for "
                               "rise and ``!A0&A1`` for fall for ours and without when for the kit."),
                   text);
    }
}

// The kit's loads differ, so our middle point lies a quarter of the way from its load 2 to load 3.
BOOST_AUTO_TEST_CASE(kit_is_read_at_our_middle_point) {
    Synthetic synthetic;
    synthetic.kit.loads = "0.001, 0.002, 0.008, 0.016, 0.03, 0.06, 0.1";
    const std::string text = synthetic.page();

    // 0.8 * 0.2 + 0.03 + 0.00225
    BOOST_TEST((row_cells(text, "A0 to X rise")[3] == "0.192"), text);
}

BOOST_AUTO_TEST_CASE(arc_without_energy) {
    Synthetic synthetic;
    synthetic.kit.groups.back().power = false;
    const std::string kit = synthetic.page();
    BOOST_TEST((row_cells(kit, "S to X rise")[5] == "none"), kit);

    synthetic.typical.groups.back().power = false;
    BOOST_TEST(holds(error_of([&] { synthetic.page(); }), "has no rise_power of its internal_power"));
}

// Max slew is the smallest max_transition, in either order, or the library's default.
BOOST_AUTO_TEST_CASE(limits_from_the_liberty) {
    for (const std::vector<double>& transitions : {std::vector<double>{1.2, 0.9, 1.5}, {0.9, 1.2, 1.5}}) {
        Synthetic synthetic;
        synthetic.typical.max_transition = transitions;
        const std::string text = synthetic.page();
        BOOST_TEST((row_cells(text, "Max slew")[0] == "0.900 ns"), text);
    }

    Synthetic defaults;
    defaults.typical.max_transition = {-1, -1, -1};
    defaults.typical.library_extra = "  default_max_transition : 0.8;\n";
    defaults.kit.max_transition = {-1, -1, -1};
    defaults.kit.max_capacitance = -1;
    const std::string text = defaults.page();
    BOOST_TEST((row_cells(text, "Max slew") == std::vector<std::string>{"0.800 ns", "none", "1.00 ns"}), text);
    BOOST_TEST((row_cells(text, "Max load on X")[1] == "none"), text);

    defaults.typical.library_extra.clear();
    BOOST_TEST(holds(error_of([&] { defaults.page(); }), "no default_max_transition"));

    Synthetic no_load;
    no_load.slow.max_capacitance = -1;
    BOOST_TEST(holds(error_of([&] { no_load.page(); }), "output X has timing arcs but no max_capacitance"));
}

BOOST_AUTO_TEST_CASE(negative_delay_is_explained) {
    Synthetic synthetic;
    synthetic.slow.groups[0].fall = -0.1;
    const std::string text = synthetic.page();
    BOOST_TEST((row_cells(text, "A0 to X fall")[6] == "-0.0670"), text);
    BOOST_TEST(holds(flat(text), "A negative delay means that the output passes 50 % before the input does"), text);
}

BOOST_AUTO_TEST_CASE(a_long_page_is_refused) {
    Synthetic synthetic;
    for (int i = 0; i < 30; ++i) {
        synthetic.inputs.specs.push_back(spec_row("extra_" + std::to_string(i), "culvert_mux2_1"));
        synthetic.inputs.values.push_back(spec_value("extra_" + std::to_string(i), "typ_1p20V_27C", 1));
    }
    BOOST_TEST(holds(error_of([&] { synthetic.page(); }), "the datasheet of culvert_mux2_1 does not fit one page"));
}

// CASE LIBRARY
// Every cell of the case library gets a page against the kit's own Liberty.
BOOST_AUTO_TEST_CASE(case_pages_fit_one_page) {
    CasePages pages;
    for (const char* cell : {"culvert_inv_2", "culvert_mux2_1", "culvert_ebufn_4", "culvert_tiehi", "culvert_tielo",
                             "culvert_tap", "culvert_fill_1", "culvert_fill_4"}) {
        const std::string text = pages.page(cell);
        BOOST_TEST(page_overflow(text).empty(), cell);
        BOOST_TEST(holds(text, "\n.. image:: " + std::string(cell) + ".svg\n"), cell);
    }

    // The case library has no S arc without when, and the kit has one.
    const std::string mux = pages.page("culvert_mux2_1");
    BOOST_TEST(holds(flat(mux), "A row takes the arc without when, or else the slowest when group: ``A0&!A1`` for ours "
                          "and without when for the kit."),
               mux);
    BOOST_TEST(!holds(mux, "no arc"), mux);
}

BOOST_AUTO_TEST_CASE(three_state_page) {
    CasePages pages;
    SpecRow row = spec_row("ebufn4_highz", "culvert_ebufn_4");
    row.about = "current through Z with TE_B high";
    pages.inputs.specs = {row};
    pages.inputs.values = read_spec_values(kSheetCases + "values_good.csv");
    const std::string text = pages.page("culvert_ebufn_4");

    // Z with its driver off: 0.00744 pF here and 0.0116701 pF in the kit
    BOOST_TEST((row_cells(text, "Z") == std::vector<std::string>{"output", "7.44 (off)", "11.7 (off)", "7.44 (off)"}),
               text);
    BOOST_TEST(holds(flat(text), "Z is in high impedance while TE_B is 1."), text);

    // A disable edge has delay and slew but no energy.
    const std::vector<std::string> off = row_cells(text, "TE_B to Z off from 0");
    BOOST_REQUIRE(off.size() == 9u);
    BOOST_TEST(off[2] == "none");
    BOOST_TEST(off[5] == "none");
    BOOST_TEST(off[8] == "none");
    BOOST_TEST(row_cells(text, "TE_B to Z enable rise").size() == 9u);

    BOOST_TEST((row_cells(text, "ebufn4_highz") ==
                std::vector<std::string>{"at most 50 nA", "8.57 nA and 1.86 nA (typical and slow, 125 °C)"}),
               text);
    BOOST_TEST(holds(flat(text), "signoff sim gives on the extracted netlist."), text);
    BOOST_TEST(holds(text.substr(0, text.find("\n\n")), kSheetCases + "values_good.csv"), text);

    pages.inputs.values.clear();
    BOOST_TEST(holds(error_of([&] { pages.page("culvert_ebufn_4"); }),
                     "spec row ebufn4_highz of culvert_ebufn_4 has no figure"));
}

BOOST_AUTO_TEST_CASE(cells_without_arcs_or_counterpart) {
    CasePages pages;
    const std::string tap = pages.page("culvert_tap");
    BOOST_TEST(holds(tap, "is a well tap"));
    BOOST_TEST(holds(flat(tap), "The kit has no sg13g2_tap."), tap);
    BOOST_TEST(holds(tap, "The cell has no signal pins, only VDD and VSS."));
    BOOST_TEST(holds(tap, "**Leakage.**"), tap);
    BOOST_TEST(!holds(tap, "kit, typical"), tap);

    // The tap pitch and where it comes from
    BOOST_TEST(holds(flat(tap), "Along every rail, consecutive tap strips must lie at most 15 µm apart."), tap);
    BOOST_TEST(holds(flat(tap), "tapcell -distance 15 (" + pages.inputs.tap_script + "), one every 30 µm in each row"),
               tap);
    BOOST_TEST(holds(flat(tap), pages.inputs.tap_check + " checks both rules on the placed block."), tap);

    const std::string tie = pages.page("culvert_tiehi");
    BOOST_TEST((row_cells(tie, "L_HI") == std::vector<std::string>{"output", "n/a", "n/a", "n/a"}), tie);
    BOOST_TEST(row_cells(tie, "Leakage").size() == 3u, tie);
    BOOST_TEST(!holds(pages.page("culvert_fill_1"), "tapcell"));
}

BOOST_AUTO_TEST_CASE(missing_cell_stops) {
    CasePages pages;
    const LibertyGroup bare = parse_liberty("library (bare) {\n  time_unit : \"1ns\";\n}\n", "bare.lib");
    pages.inputs.corners[1].library = &bare;
    BOOST_TEST(holds(error_of([&] { pages.page("culvert_inv_2"); }), "bare.lib: no cell culvert_inv_2"));
}

// TAP PITCH
BOOST_AUTO_TEST_CASE(tap_pitch_from_the_flow) {
    BOOST_TEST(tapcell_distance(source_path("flow/platform/tapcell.tcl")) == 15);
    BOOST_TEST(tap_check_pitch(source_path("flow/tap_pitch.py")) == 15);
    BOOST_TEST(tapcell_distance(kSheetCases + "tapcell_20.tcl") == 20);

    BOOST_TEST(holds(error_of([] { tapcell_distance(kSheetCases + "tapcell_no_distance.tcl"); }), "has no -distance"));
    BOOST_TEST(holds(error_of([] { tapcell_distance(kSheetCases + "tapcell_garbled.tcl"); }), "cannot read \"1x5\""));
    BOOST_TEST(holds(error_of([] { tapcell_distance(kSheetCases + "tapcell_twice.tcl"); }), "2 tapcell commands"));
    BOOST_TEST(holds(error_of([] { tapcell_distance(kSheetCases + "absent.tcl"); }), "absent.tcl"));
    BOOST_TEST(holds(error_of([] { tap_check_pitch(kSheetCases + "tap_pitch_no_pitch.py"); }), "0 defaults of"));
    BOOST_TEST(holds(error_of([] { tap_check_pitch(kSheetCases + "tap_pitch_garbled.py"); }), "\"fifteen\""));

    CasePages pages;
    pages.inputs.tap_script = kSheetCases + "tapcell_20.tcl";
    BOOST_TEST(holds(error_of([&] { pages.page("culvert_tap"); }), "checks a pitch of 15"));
}

// SPECIFICATION FIGURES
BOOST_AUTO_TEST_CASE(values_file_reads) {
    const std::vector<SpecValue> values = read_spec_values(kSheetCases + "values_good.csv");
    BOOST_REQUIRE_EQUAL(values.size(), 2u);
    BOOST_TEST(values[0].row == "ebufn4_highz");
    BOOST_TEST(values[0].where == "typ_1p20V_27C temp=125");
    BOOST_TEST(values[0].value == 8.5748813051);
    BOOST_TEST(values[0].netlist == "layout");
    BOOST_TEST(values[1].unit == "nA");
}

BOOST_AUTO_TEST_CASE(broken_values_files_fail) {
    BOOST_TEST(holds(error_of([] { read_spec_values(kSheetCases + "values_old_header.csv"); }), ":1: the header"));
    BOOST_TEST(holds(error_of([] { read_spec_values(kSheetCases + "values_garbled.csv"); }), ":2: cannot read"));
    BOOST_TEST(holds(error_of([] { read_spec_values(kSheetCases + "values_hex.csv"); }), ":3: cannot read"));
    BOOST_TEST(holds(error_of([] { read_spec_values(kSheetCases + "values_short.csv"); }), ":2: has 4 fields, not 5"));
    BOOST_TEST(holds(error_of([] { read_spec_values(kSheetCases + "values_no_netlist.csv"); }), ":2: cannot read"));
    BOOST_TEST(holds(error_of([] { read_spec_values(kSheetCases + "values_empty.csv"); }), "is empty"));
    BOOST_TEST(holds(error_of([] { read_spec_values(kSheetCases + "values_missing.csv"); }), "values_missing.csv"));
}

BOOST_AUTO_TEST_CASE(places_in_words) {
    const std::vector<Corner> corners{kTypical, kSlow};
    BOOST_TEST(place_words("typ_1p20V_27C temp=125", corners) == "typical, 125 °C");
    BOOST_TEST(place_words("slow_1p08V_m40C", corners) == "slow, -40 °C");
    BOOST_TEST(place_words("typ_1p20V_27C vdd=1.32 temp=125", corners) == "typical, 1.32 V, 125 °C");

    BOOST_TEST(holds(error_of([&] { place_words("fast_1p32V_m40C", corners); }), "names no corner"));
    BOOST_TEST(holds(error_of([&] { place_words("typ_1p20V_27C temp=hot", corners); }), "cannot read \"temp=hot\""));
    BOOST_TEST(holds(error_of([&] { place_words("typ_1p20V_27C sample 4", corners); }), "cannot read \"sample\""));
    BOOST_TEST(holds(error_of([&] { place_words("typ_1p20V_27C rsh=2", corners); }), "changes rsh"));
}
