#include "views/datasheet.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <regex>
#include <sstream>

#include "characterize/function.hpp"
#include "geometry/base.hpp"
#include "netlist/cdl.hpp"
#include "symbolic/sym.hpp"
#include "views/verilog.hpp"

namespace culvert {

namespace {

namespace fs = std::filesystem;

const char* const kNone = "none";
const char* const kNoArc = "no arc";

std::string fixed(double value, int decimals) {
    char text[48];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

std::string degrees(double temp) {
    char text[32];
    std::snprintf(text, sizeof text, "%g", temp);
    return std::string(text) + " °C";
}

bool is_supply(const std::string& port) { return port == "VDD" || port == "VSS"; }

std::string kit_cell_name(const std::string& cell) {
    const std::string prefix = "culvert_";
    if (cell.compare(0, prefix.size(), prefix) != 0)
        return "";
    return "sg13g2_" + cell.substr(prefix.size());
}

std::string process_words(const std::string& process) {
    if (process == "tt")
        return "typical";
    if (process == "ss")
        return "slow";
    if (process == "ff")
        return "fast";
    return process;
}

// RST PIECES
std::string title(const std::string& text, char mark) {
    return text + "\n" + std::string(text.size(), mark) + "\n\n";
}

std::string list_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows) {
    std::ostringstream out;
    out << ".. list-table::\n   :header-rows: 1\n\n";
    auto row_text = [&](const std::vector<std::string>& row) {
        for (std::size_t i = 0; i < row.size(); ++i)
            out << (i == 0 ? "   * - " : "     - ") << row[i] << "\n";
    };
    row_text(header);
    for (const std::vector<std::string>& row : rows)
        row_text(row);
    out << "\n";
    return out.str();
}

std::string joined(const std::vector<std::string>& words) {
    std::string text;
    for (std::size_t i = 0; i < words.size(); ++i)
        text += (i == 0 ? "" : i + 1 == words.size() ? " and " : ", ") + words[i];
    return text;
}

// ARC FIGURES
struct Point {
    double slew = 0;
    double load = 0;
};

std::string arc_label(const LibertyArc& arc) {
    std::string text = arc.related_pin + " to " + arc.pin;
    if (!arc.when.empty())
        text += " when " + arc.when;
    if (arc.timing_type != "combinational")
        text += " (" + arc.timing_type + ")";
    return text;
}

// The tables of an arc: its timing group and the internal_power of the same related pin and condition.
// A disable arc has no energy of its own, because the internal_power of its pin is the enable edge's.
std::vector<const LibertyGroup*> arc_tables(const LibertyArc& arc, const LibertyGroup& pin) {
    const LibertyGroup* power =
        arc.timing_type == "three_state_disable" ? nullptr : internal_power(pin, arc.related_pin, arc.when);
    std::vector<const LibertyGroup*> tables;
    for (const char* type : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        tables.push_back(arc.group->find(type));
    for (const char* type : {"rise_power", "fall_power"})
        tables.push_back(power ? power->find(type) : nullptr);
    return tables;
}

// The middle point of our tables, which every table of the arc must share.
Point middle_point(const LibertyArc& arc, const LibertyGroup& pin, const LibertyGroup& library) {
    if (!arc.group->find("cell_rise") && !arc.group->find("cell_fall"))
        throw Error(arc.group->where() + "timing group of " + arc_label(arc) + " has neither cell_rise nor cell_fall");
    Point point;
    bool found = false;
    for (const LibertyGroup* group : arc_tables(arc, pin)) {
        if (!group)
            continue;
        const LibertyTable table = slew_load_table(*group, library);
        const Point here{table.index_1[middle_index(table.index_1, table.where + "index_1: ")],
                         table.index_2[middle_index(table.index_2, table.where + "index_2: ")]};
        if (found && (here.slew != point.slew || here.load != point.load))
            throw Error(table.where + "the middle point (" + significant(here.slew) + ", " + significant(here.load) +
                        ") differs from that of the arc's other tables (" + significant(point.slew) + ", " +
                        significant(point.load) + ")");
        found = true;
        point = here;
    }
    return point;
}

// Delay, slew, drive and energy, each rise then fall, at one point of the arc's tables.
std::vector<std::string> arc_figures(const LibertyArc& arc, const LibertyGroup& pin, const LibertyGroup& library,
                                     Point point) {
    const LibertyUnits units = liberty_units(library);
    const std::vector<const LibertyGroup*> tables = arc_tables(arc, pin);
    auto read = [&](std::size_t which, double scale) -> std::string {
        if (!tables[which])
            return kNone;
        return significant(slew_load_table(*tables[which], library).interpolate(point.slew, point.load) * scale);
    };
    // A disable arc's delay ends where the driver lets go, so it has no drive resistance.
    auto drive = [&](std::size_t which) -> std::string {
        if (!tables[which] || arc.timing_type == "three_state_disable")
            return kNone;
        return significant(drive_resistance(slew_load_table(*tables[which], library), point.slew, units));
    };
    const double ns = units.time / 1e-9, fj = units.energy() / 1e-15;
    return {read(0, ns), read(1, ns), read(2, ns), read(3, ns), drive(0), drive(1), read(4, fj), read(5, fj)};
}

// The kit's arc with the same pins, type and condition, read at our middle point.
std::vector<std::string> kit_figures(const LibertyArc& ours, const LibertyGroup& kit_cell, const LibertyGroup& library,
                                     Point point) {
    if (const LibertyGroup* pin = kit_cell.find("pin", ours.pin))
        for (const LibertyArc& arc : liberty_arcs(*pin))
            if (arc.related_pin == ours.related_pin && arc.timing_type == ours.timing_type &&
                same_condition(arc.when, ours.when, arc.group->where()))
                return arc_figures(arc, *pin, library, point);
    return std::vector<std::string>(8, kNoArc);
}

std::string leakage(const LibertyGroup& cell, const LibertyGroup& library) {
    const double watts = cell.number("cell_leakage_power") * liberty_units(library).leakage;
    if (std::fabs(watts) < 1e-9)
        return significant(watts / 1e-12) + " pW";
    return significant(watts / 1e-9) + " nW";
}

std::string capacitance(const LibertyGroup& pin, const LibertyGroup& library) {
    return significant(pin.number("capacitance") * liberty_units(library).capacitance / 1e-15);
}

// An output's capacitance is given only where it is three-state, with its driver off.
std::string output_capacitance(const LibertyGroup* pin, const LibertyGroup& library) {
    if (!pin)
        return "no pin";
    if (!pin->has("three_state"))
        return "n/a";
    return capacitance(*pin, library) + " (off)";
}

std::string limit_text(const SpecRow& row) {
    auto plain = [](double value) {
        char text[32];
        std::snprintf(text, sizeof text, "%g", value);
        return std::string(text);
    };
    std::string text;
    if (row.has_min)
        text = "at least " + plain(row.min);
    if (row.has_max)
        text += (text.empty() ? "at most " : ", at most ") + plain(row.max);
    if (!row.unit.empty())
        text += " " + row.unit;
    if (row.stretch)
        text += " (stretch)";
    return text;
}

}  // namespace

// SPECIFICATION VALUES
std::vector<SpecValue> read_spec_values(const std::string& path) {
    const std::string text = read_text(path, "the values file");
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    std::vector<SpecValue> values;
    while (std::getline(lines, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (number == 1) {
            if (line != "row,where,value,unit,netlist")
                throw Error(where + "the header is not \"row,where,value,unit,netlist\"");
            continue;
        }
        if (line.empty())
            continue;
        std::vector<std::string> fields;
        std::string field;
        std::istringstream parts(line);
        while (std::getline(parts, field, ','))
            fields.push_back(field);
        if (!line.empty() && line.back() == ',')
            fields.push_back("");
        if (fields.size() != 5)
            throw Error(where + "has " + std::to_string(fields.size()) + " fields, not 5");
        SpecValue value;
        value.file = path;
        value.row = fields[0];
        value.where = fields[1];
        value.unit = fields[3];
        try {
            value.value = parse_plain_number(fields[2]);
        } catch (const Error&) {
            throw Error(where + "cannot read \"" + line + "\"");
        }
        if (value.row.empty())
            throw Error(where + "cannot read \"" + line + "\"");
        values.push_back(value);
    }
    if (number == 0)
        throw Error(path + " is empty");
    return values;
}

// KIT FILES
std::vector<KitLiberty> kit_liberty_files(const std::string& folder, const std::string& shown_folder) {
    if (!fs::is_directory(folder))
        throw Error("the kit's Liberty folder " + folder + " does not exist");
    static const std::regex pattern(R"(sg13g2_stdcell_(typ|slow|fast)_(\d+)p(\d+)V_(m?)(\d+)C\.lib)");
    std::vector<KitLiberty> files;
    for (const fs::directory_entry& entry : fs::directory_iterator(folder)) {
        const std::string name = entry.path().filename().string();
        std::smatch parts;
        if (!std::regex_match(name, parts, pattern))
            continue;
        KitLiberty file;
        file.path = entry.path().string();
        file.shown = shown_folder.empty() ? file.path : shown_folder + "/" + name;
        file.corner = name.substr(15, name.size() - 15 - 4);
        file.process = parts[1] == "typ" ? "tt" : parts[1] == "slow" ? "ss" : "ff";
        file.vdd = std::stod(parts[2].str() + "." + parts[3].str());
        file.temp = std::stod(parts[5].str()) * (parts[4].length() ? -1 : 1);
        files.push_back(file);
    }
    if (files.empty())
        throw Error("no sg13g2_stdcell Liberty in " + folder);
    std::sort(files.begin(), files.end(), [](const KitLiberty& a, const KitLiberty& b) { return a.path < b.path; });
    return files;
}

const KitLiberty* kit_liberty_for(const std::vector<KitLiberty>& files, const Corner& corner) {
    const KitLiberty* best = nullptr;
    for (const KitLiberty& file : files) {
        if (file.process != corner.process || std::fabs(file.vdd - corner.vdd) > 1e-6)
            continue;
        const double distance = std::fabs(file.temp - corner.temp);
        if (distance > 5)
            continue;
        if (!best || distance < std::fabs(best->temp - corner.temp))
            best = &file;
    }
    return best;
}

// FIGURES
double drive_resistance(const LibertyTable& delay, double slew, const LibertyUnits& units) {
    const std::size_t near = middle_index(delay.index_2, delay.where + "index_2: ");
    const std::size_t far = near + 2;
    if (far >= delay.index_2.size())
        throw Error(delay.where + "index_2 has no point two past its middle");
    const double near_load = delay.index_2[near], far_load = delay.index_2[far];
    const double step = delay.interpolate(slew, far_load) - delay.interpolate(slew, near_load);
    return step * units.time / ((far_load - near_load) * units.capacitance) / 1e3;
}

std::string significant(double value) {
    if (value == 0 || !std::isfinite(value))
        return value == 0 ? "0" : fixed(value, 3);
    int exponent = static_cast<int>(std::floor(std::log10(std::fabs(value))));
    const double scale = std::pow(10.0, exponent - 2);
    const double rounded = std::round(value / scale) * scale;
    exponent = static_cast<int>(std::floor(std::log10(std::fabs(rounded))));
    return fixed(rounded, std::max(0, 2 - exponent));
}

// PAGE
std::string datasheet_text(const DatasheetInputs& inputs) {
    const std::string& name = inputs.cell;
    const fs::path folder = fs::path(inputs.cells_folder) / name;
    const std::string cdl = (folder / (name + ".cdl")).string();
    const std::string sym = (folder / (name + ".sym")).string();
    const std::string function_path = (folder / (name + ".function")).string();
    const Subckt schematic = read_cdl(cdl).get(name);
    const SymCell placement = read_sym(sym);
    const bool logic = placement.kind == "logic";
    CellFunction function;
    if (logic)
        function = read_function(function_path, name, schematic.ports);

    if (inputs.corners.empty())
        throw Error("no corner to write a datasheet for " + name);
    const CornerLiberty* typical = nullptr;
    for (const CornerLiberty& corner : inputs.corners)
        if (corner.corner.process == "tt")
            typical = &corner;
    if (!typical)
        throw Error(inputs.config_path + " has no tt corner for the datasheet of " + name);

    // KIT COUNTERPART
    const std::string kit_name = kit_cell_name(name);
    auto kit_cell_at = [&](const CornerLiberty& corner) -> const LibertyGroup* {
        if (!corner.kit_library || kit_name.empty())
            return nullptr;
        return corner.kit_library->find("cell", kit_name);
    };
    const LibertyGroup* kit_typical = kit_cell_at(*typical);

    std::vector<const LibertyGroup*> cells;
    for (const CornerLiberty& corner : inputs.corners)
        cells.push_back(&liberty_cell(*corner.library, name));
    const LibertyGroup& typical_cell = liberty_cell(*typical->library, name);

    // SOURCES
    std::vector<std::string> sources{inputs.config_path};
    if (logic)
        sources.push_back(function_path);
    sources.push_back(cdl);
    sources.push_back(sym);
    for (const CornerLiberty& corner : inputs.corners)
        sources.push_back(corner.path);
    for (const CornerLiberty& corner : inputs.corners)
        if (corner.kit && std::find(sources.begin(), sources.end(), corner.kit->shown) == sources.end())
            sources.push_back(corner.kit->shown);

    std::ostringstream out;
    out << ".. Generated by culvert datasheet from " << joined(sources) << "; do not edit.\n\n";
    out << title(name, '=');

    std::vector<std::string> described;
    for (const OutputFunction& output : function.outputs)
        described.push_back(output.pin + " = " + output.function.liberty());
    if (logic)
        out << name << " is a logic cell of the culvert library for IHP SG13G2 that drives " << joined(described)
            << ".\n\n";
    else
        out << name << " is a " << (placement.kind == "tap" ? "well tap" : "filler cell")
            << " of the culvert library for IHP SG13G2 and has no logic function.\n\n";

    // FUNCTION
    if (logic) {
        out << title("Function", '-');
        out << "The function file " << function_path << " gives::\n\n";
        for (const std::string& line : described)
            out << "   " << line << "\n";
        out << "\n";
        for (const OutputFunction& output : function.outputs)
            if (!output.three_state.empty())
                out << output.pin << " is in high impedance while " << output.three_state.liberty() << " is 1.\n\n";
    }

    // PINS
    out << title("Pins", '-');
    std::vector<std::string> signals;
    for (const std::string& port : schematic.ports)
        if (!is_supply(port))
            signals.push_back(port);
    if (signals.empty()) {
        out << "The cell has no signal pins, only VDD and VSS.\n\n";
    } else {
        std::vector<std::string> header{"Pin", "Direction"};
        for (const CornerLiberty& corner : inputs.corners)
            header.push_back("Capacitance at " + corner.corner.name + " (fF)");
        for (const CornerLiberty& corner : inputs.corners)
            if (kit_cell_at(corner))
                header.push_back(kit_name + " at " + corner.kit->corner + " (fF)");

        std::vector<std::vector<std::string>> rows;
        for (const std::string& port : signals) {
            const auto direction = schematic.directions.find(port);
            if (direction == schematic.directions.end())
                throw Error(cdl + ": port " + port + " has no direction in *.PININFO");
            const char kind = direction->second;
            std::vector<std::string> row{port, kind == 'I' ? "input" : kind == 'O' ? "output" : "inout"};
            for (std::size_t i = 0; i < inputs.corners.size(); ++i) {
                const LibertyGroup& pin = liberty_pin(*cells[i], port);
                row.push_back(kind == 'O' ? output_capacitance(&pin, *inputs.corners[i].library)
                                          : capacitance(pin, *inputs.corners[i].library));
            }
            for (const CornerLiberty& corner : inputs.corners)
                if (const LibertyGroup* kit = kit_cell_at(corner)) {
                    const LibertyGroup* pin = kit->find("pin", port);
                    row.push_back(kind == 'O'  ? output_capacitance(pin, *corner.kit_library)
                                  : pin        ? capacitance(*pin, *corner.kit_library)
                                               : "no pin");
                }
            rows.push_back(row);
        }
        out << list_table(header, rows);
        out << "VDD and VSS are the supply pins and are not listed. A three-state output's capacitance is "
               "taken with its driver off.\n\n";
    }

    // LAYOUT
    out << title("Layout", '-');
    out << ".. image:: " << name << ".svg\n   :alt: layout of " << name << "\n\n";
    out << "The cell covers " << significant(typical_cell.number("area")) << " µm²";
    if (kit_typical)
        out << " (" << kit_name << " covers " << significant(kit_typical->number("area")) << " µm²)";
    out << ". The picture is the SVG that culvert cell draws from the layout.\n\n";

    // SPECIFICATION ROWS
    std::vector<std::vector<std::string>> spec_rows;
    std::vector<std::string> files;
    for (const SpecRow& row : inputs.specs) {
        if (row.cell != name)
            continue;
        bool found = false;
        for (const SpecValue& value : inputs.values)
            if (value.row == row.name) {
                spec_rows.push_back({row.name, row.about.empty() ? row.figure : row.about, limit_text(row),
                                     value.where,
                                     significant(value.value) + (value.unit.empty() ? "" : " " + value.unit)});
                if (std::find(files.begin(), files.end(), value.file) == files.end())
                    files.push_back(value.file);
                found = true;
            }
        if (!found)
            throw Error(inputs.config_path + ": spec row " + row.name + " of " + name +
                        " has no figure in the values files given with --figures");
    }
    if (!spec_rows.empty()) {
        out << title("Specification", '-');
        out << "These rows of " << inputs.config_path << " hold this cell. The figures come from signoff sim on "
            << "the extracted netlist, read from " << joined(files) << ".\n\n";
        out << list_table({"Row", "Figure", "Limit", "Where", "Value"}, spec_rows);
    }

    // RESULTS
    out << title("Results", '-');
    std::vector<std::string> ours;
    for (const CornerLiberty& corner : inputs.corners)
        ours.push_back(corner.path);
    out << "Our figures come from culvert characterize, which simulates the netlist that signoff extract takes "
           "from the layout, and are read from "
        << joined(ours) << ".";
    std::vector<std::string> kit_paths;
    for (const CornerLiberty& corner : inputs.corners)
        if (corner.kit && std::find(kit_paths.begin(), kit_paths.end(), corner.kit->shown) == kit_paths.end())
            kit_paths.push_back(corner.kit->shown);
    if (!kit_paths.empty())
        out << " The kit's figures come from " << joined(kit_paths) << ".";
    out << "\n\n";
    if (kit_name.empty())
        out << "The kit has no counterpart of " << name << ".\n\n";
    else if (typical->kit_library && !kit_typical)
        out << "The kit has no " << kit_name << ", so this cell has no kit figures.\n\n";

    // LEAKAGE
    bool counterpart = false;
    for (const CornerLiberty& corner : inputs.corners)
        counterpart = counterpart || kit_cell_at(corner);
    {
        std::vector<std::string> header{"Corner", name + " leakage"};
        if (counterpart)
            header.push_back(kit_name + " leakage");
        std::vector<std::vector<std::string>> rows;
        for (std::size_t i = 0; i < inputs.corners.size(); ++i) {
            const CornerLiberty& corner = inputs.corners[i];
            std::vector<std::string> row{corner.corner.name, leakage(*cells[i], *corner.library)};
            if (counterpart) {
                if (!corner.kit)
                    row.push_back("no kit Liberty at this corner");
                else if (const LibertyGroup* kit = kit_cell_at(corner))
                    row.push_back(leakage(*kit, *corner.kit_library) + " at " + corner.kit->corner);
                else
                    row.push_back("not in " + corner.kit->corner);
            }
            rows.push_back(row);
        }
        out << "Leakage is the cell_leakage_power of each Liberty.\n\n" << list_table(header, rows);
    }

    // ARCS
    const std::vector<LibertyArc> arcs = cell_liberty_arcs(typical_cell);
    if (arcs.empty()) {
        out << name << " has no timing arcs, so leakage is its only result.\n";
        return out.str();
    }
    out << "Delay, slew and energy are read at the middle point of our tables (index 3 of 0 to 6 on both axes "
           "of a 7 by 7 table), and the kit's tables are interpolated at the same input slew and load. The drive "
           "resistance is the delay difference between the middle load point and the one two places above it "
           "(points 3 and 5) over their load difference, at the middle slew. For the kit, it is taken between "
           "the load points 3 and 5 of the kit's own table at the same slew. Energy is the internal_power of "
           "the arc's related pin and condition.\n\n";

    for (std::size_t c = 0; c < inputs.corners.size(); ++c) {
        const CornerLiberty& corner = inputs.corners[c];
        const LibertyGroup& cell = *cells[c];
        const LibertyGroup* kit = kit_cell_at(corner);
        out << title(corner.corner.name, '~');
        out << "This corner is the " << process_words(corner.corner.process) << " process at "
            << fixed(corner.corner.vdd, 2) << " V and " << degrees(corner.corner.temp) << ".";
        if (corner.kit) {
            out << " The kit's figures are from its " << corner.kit->corner << " Liberty";
            if (corner.kit->temp != corner.corner.temp)
                out << ", at " << degrees(corner.kit->temp);
            out << ".";
        } else {
            std::vector<std::string> shipped;
            for (const KitLiberty& file : inputs.kit_files)
                shipped.push_back(file.corner);
            out << " The kit ships no Liberty for the " << process_words(corner.corner.process) << " process at "
                << fixed(corner.corner.vdd, 2) << " V and " << degrees(corner.corner.temp) << " (it ships "
                << joined(shipped) << "), so this corner has no kit figures.";
        }
        out << "\n\n";

        std::vector<std::vector<std::string>> rows;
        std::vector<std::string> points;
        for (const LibertyArc& arc : cell_liberty_arcs(cell)) {
            const LibertyGroup& pin = liberty_pin(cell, arc.pin);
            const Point point = middle_point(arc, pin, *corner.library);
            const std::vector<std::string> figures = arc_figures(arc, pin, *corner.library, point);
            const std::string label = arc_label(arc);
            const std::string at = significant(point.slew * liberty_units(*corner.library).time / 1e-9) +
                                   " ns and " +
                                   significant(point.load * liberty_units(*corner.library).capacitance / 1e-15) +
                                   " fF";
            if (std::find(points.begin(), points.end(), at) == points.end())
                points.push_back(at);
            std::vector<std::string> row{label, name};
            row.insert(row.end(), figures.begin(), figures.end());
            rows.push_back(row);
            if (kit) {
                std::vector<std::string> kit_row{label, kit_name};
                const std::vector<std::string> theirs = kit_figures(arc, *kit, *corner.kit_library, point);
                kit_row.insert(kit_row.end(), theirs.begin(), theirs.end());
                rows.push_back(kit_row);
            }
        }
        out << "The middle point is at an input slew and load of " << joined(points) << ".\n\n";
        out << list_table({"Arc", "Cell", "Delay rise (ns)", "Delay fall (ns)", "Slew rise (ns)", "Slew fall (ns)",
                           "Drive rise (kΩ)", "Drive fall (kΩ)", "Energy rise (fJ)", "Energy fall (fJ)"},
                          rows);
        const bool negative = std::any_of(rows.begin(), rows.end(), [&](const std::vector<std::string>& row) {
            return row[1] == name && (row[2].front() == '-' || row[3].front() == '-');
        });
        if (negative)
            out << "\nA negative delay means that the output passes its threshold before the input reaches 50 %, "
                   "which a slow input edge can give. The Characterisation section of the specification names the "
                   "arcs of this library where that happens and the second simulation that shows it.\n";
    }
    return out.str();
}

}  // namespace culvert
