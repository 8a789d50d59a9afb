#include "views/verilog.hpp"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <sstream>

#include "geometry/base.hpp"
#include "netlist/cdl.hpp"
#include "symbolic/sym.hpp"

namespace culvert {

namespace {

namespace fs = std::filesystem;

bool is_supply(const std::string& port) { return port == "VDD" || port == "VSS"; }

std::string three_decimals(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", value);
    return text;
}

// Delay at the middle of a table, in ns.
double middle_delay(const LibertyGroup& group, const LibertyGroup& library, double time_unit) {
    const LibertyTable table = slew_load_table(group, library);
    const std::size_t i = middle_index(table.index_1, table.where + "index_1: ");
    const std::size_t j = middle_index(table.index_2, table.where + "index_2: ");
    return table.at(i, j) * time_unit / 1e-9;
}

struct SpecifyPath {
    std::string edge;       // posedge, negedge or empty
    std::string from, to;
    std::string condition;  // Verilog text of the when, empty without one
    std::string rise, fall;
    bool unconditioned_beside_conditions = false;
};

std::string path_text(const SpecifyPath& path) {
    std::string text;
    if (!path.condition.empty())
        text = "if (" + path.condition + ") ";
    else if (path.unconditioned_beside_conditions)
        text = "ifnone ";
    if (path.edge.empty())
        text += "(" + path.from + " => " + path.to + ")";
    else
        text += "(" + path.edge + " " + path.from + " => (" + path.to + " : " + path.from + "))";
    return text + " = (" + path.rise + ", " + path.fall + ");";
}

std::vector<SpecifyPath> specify_paths(const VerilogCell& cell) {
    const LibertyGroup& group = *cell.cell;
    const LibertyGroup& library = *cell.library;
    const double time_unit = liberty_units(library).time;
    auto port_with = [&](const std::string& name, char direction) {
        const auto found = cell.directions.find(name);
        return std::find(cell.ports.begin(), cell.ports.end(), name) != cell.ports.end() &&
               found != cell.directions.end() && found->second == direction;
    };

    std::vector<SpecifyPath> paths;
    for (const LibertyArc& arc : cell_liberty_arcs(group)) {
        const std::string where = arc.group->where();
        if (!port_with(arc.related_pin, 'I'))
            throw Error(where + "related_pin " + arc.related_pin + " is not an input of " + cell.name + " in its CDL");
        if (!port_with(arc.pin, 'O'))
            throw Error(where + "pin " + arc.pin + " is not an output of " + cell.name + " in its CDL");

        SpecifyPath path;
        path.from = arc.related_pin;
        path.to = arc.pin;

        // Enable and disable arcs of one pin differ only in their edge, so they are written edge-sensitive.
        if (arc.timing_type == "three_state_enable" || arc.timing_type == "three_state_disable") {
            if (arc.timing_sense == "positive_unate")
                path.edge = "posedge";
            else if (arc.timing_sense == "negative_unate")
                path.edge = "negedge";
            else
                throw Error(where + arc.timing_type + " arc needs timing_sense positive_unate or negative_unate");
        } else if (arc.timing_type != "combinational") {
            throw Error(where + "timing_type " + arc.timing_type + " has no Verilog path");
        }

        if (!arc.when.empty()) {
            std::string text = arc.when;
            std::replace(text.begin(), text.end(), '*', '&');
            std::replace(text.begin(), text.end(), '+', '|');
            path.condition = Expression::parse(text, where + "when: ").verilog();
        }

        const LibertyGroup* rise = arc.group->find("cell_rise");
        const LibertyGroup* fall = arc.group->find("cell_fall");
        if (!rise && !fall)
            throw Error(where + "timing group of " + arc.related_pin + " to " + arc.pin +
                        " has neither cell_rise nor cell_fall");
        const double rise_ns = middle_delay(rise ? *rise : *fall, library, time_unit);
        const double fall_ns = middle_delay(fall ? *fall : *rise, library, time_unit);
        path.rise = three_decimals(rise_ns);
        path.fall = three_decimals(fall_ns);
        paths.push_back(path);
    }

    // A path without a condition next to conditioned ones of the same pins becomes ifnone.
    for (SpecifyPath& path : paths)
        if (path.condition.empty())
            for (const SpecifyPath& other : paths)
                if (!other.condition.empty() && other.from == path.from && other.to == path.to &&
                    other.edge == path.edge)
                    path.unconditioned_beside_conditions = true;
    return paths;
}

void check_function(const VerilogCell& cell, const OutputFunction& output) {
    const LibertyGroup& pin = liberty_pin(*cell.cell, output.pin);
    const std::string where = pin.where();
    if (pin.has("function") &&
        !same_condition(pin.text("function"), output.function.liberty(), where))
        throw Error(where + "function \"" + pin.text("function") + "\" of " + cell.name + "/" + output.pin +
                    " differs from " + cell.function->source + " (" + output.function.liberty() + ")");
}

}  // namespace

std::size_t middle_index(const std::vector<double>& points, const std::string& where) {
    if (points.empty() || points.size() % 2 == 0)
        throw Error(where + "an axis of " + std::to_string(points.size()) + " points has no middle point");
    return (points.size() - 1) / 2;
}

std::string verilog_text(const VerilogCell& cell) {
    std::ostringstream out;
    out << "// Generated by culvert verilog from " << cell.sources << "; do not edit.\n";
    out << "`timescale 1ns/1ps\n";
    out << "`celldefine\n";

    std::string list;
    for (const std::string& port : cell.ports)
        list += (list.empty() ? "" : ", ") + port;
    out << "module " << cell.name << " (" << list << ");\n";

    if (cell.kind != "logic") {
        out << "endmodule\n`endcelldefine\n";
        return out.str();
    }
    if (!cell.function || !cell.cell || !cell.library)
        throw Error(cell.name + " is a logic cell but has no function or Liberty cell");

    // PORTS
    for (const std::string& port : cell.ports) {
        const auto direction = cell.directions.find(port);
        if (direction == cell.directions.end())
            throw Error(cell.name + ": port " + port + " has no direction in *.PININFO");
        const char* word = direction->second == 'I' ? "input" : direction->second == 'O' ? "output" : "inout";
        out << "    " << word << " " << port << ";\n";
    }

    // FUNCTION
    out << "\n";
    for (const OutputFunction& output : cell.function->outputs) {
        check_function(cell, output);
        if (output.three_state.empty())
            out << "    assign " << output.pin << " = " << output.function.verilog() << ";\n";
        else
            out << "    assign " << output.pin << " = (" << output.three_state.verilog() << ") ? 1'bz : ("
                << output.function.verilog() << ");\n";
    }

    // TIMING
    const std::vector<SpecifyPath> paths = specify_paths(cell);
    if (!paths.empty()) {
        out << "\n    specify\n";
        for (const SpecifyPath& path : paths)
            out << "        " << path_text(path) << "\n";
        out << "    endspecify\n";
    }
    out << "endmodule\n`endcelldefine\n";
    return out.str();
}

std::string cell_verilog(const std::string& name, const std::string& cells_folder, const LibertyGroup& typical,
                         const std::string& liberty_path) {
    const fs::path folder = fs::path(cells_folder) / name;
    const std::string cdl = (folder / (name + ".cdl")).string();
    const std::string sym = (folder / (name + ".sym")).string();
    const Subckt schematic = read_cdl(cdl).get(name);
    const SymCell placement = read_sym(sym);

    VerilogCell cell;
    cell.name = name;
    cell.kind = placement.kind;
    cell.directions = schematic.directions;
    for (const std::string& port : schematic.ports)
        if (!is_supply(port))
            cell.ports.push_back(port);

    if (cell.kind != "logic") {
        cell.sources = cdl + " and " + sym;
        return verilog_text(cell);
    }

    const std::string function_path = (folder / (name + ".function")).string();
    const CellFunction function = read_function(function_path, name, schematic.ports);
    cell.function = &function;
    cell.cell = &liberty_cell(typical, name);
    cell.library = &typical;
    cell.sources = function_path + ", " + cdl + ", " + sym + " and " + liberty_path;
    return verilog_text(cell);
}

}  // namespace culvert
