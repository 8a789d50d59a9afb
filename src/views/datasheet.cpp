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

std::string plain(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

std::string degrees(double temp) { return plain(temp) + " °C"; }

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

std::string corner_words(const std::string& process, double temp) {
    return process_words(process) + ", " + degrees(temp);
}

std::string joined(const std::vector<std::string>& words) {
    std::string text;
    for (std::size_t i = 0; i < words.size(); ++i)
        text += (i == 0 ? "" : i + 1 == words.size() ? " and " : ", ") + words[i];
    return text;
}

void add_once(std::vector<std::string>& list, const std::string& item) {
    if (std::find(list.begin(), list.end(), item) == list.end())
        list.push_back(item);
}

// TEXT
// Characters as a reader counts them, so "°C" is two.
std::size_t text_width(const std::string& text) {
    std::size_t width = 0;
    for (const char c : text)
        width += (static_cast<unsigned char>(c) & 0xC0) != 0x80;
    return width;
}

// Words filled to the page width; later lines start with rest.
std::string filled(const std::string& text, const std::string& first, const std::string& rest) {
    // An inline literal stays on one line.
    std::istringstream input(text);
    std::vector<std::string> words;
    bool open = false;
    for (std::string word; input >> word;) {
        if (open)
            words.back() += " " + word;
        else
            words.push_back(word);
        for (std::size_t at = word.find("``"); at != std::string::npos; at = word.find("``", at + 2))
            open = !open;
    }

    std::string line = first, out;
    bool empty = true;
    for (const std::string& word : words) {
        if (!empty && text_width(line) + 1 + text_width(word) > kPageWidth) {
            out += line + "\n";
            line = rest;
            empty = true;
        }
        line += (empty ? "" : " ") + word;
        empty = false;
    }
    return out + line + "\n";
}

std::string paragraph(const std::string& text) { return filled(text, "", "") + "\n"; }

std::string title(const std::string& text, char mark) {
    return text + "\n" + std::string(text_width(text), mark) + "\n\n";
}

// SIMPLE TABLES
struct TableCell {
    std::string text;
    std::size_t span = 1;
};

using TableRow = std::vector<TableCell>;

// A blank first cell would continue the row above, and docutils adds an empty row after a last
// row with spans, so both are refused.
std::string simple_table(const std::vector<TableRow>& header, const std::vector<TableRow>& body) {
    std::size_t count = 0;
    for (const TableCell& cell : header.front())
        count += cell.span;
    std::vector<TableRow> rows = header;
    rows.insert(rows.end(), body.begin(), body.end());
    for (const TableRow& row : rows) {
        std::size_t covered = 0;
        for (const TableCell& cell : row)
            covered += cell.span;
        if (covered != count || row.front().text.empty())
            throw Error("table row \"" + row.front().text + "\" covers " + std::to_string(covered) + " of " +
                        std::to_string(count) + " columns or starts blank");
    }
    if (body.empty() || body.back().size() != count)
        throw Error("a table must end with a row of single cells");

    std::vector<std::size_t> widths(count, 1);
    for (const TableRow& row : rows) {
        std::size_t column = 0;
        for (const TableCell& cell : row) {
            if (cell.span == 1)
                widths[column] = std::max(widths[column], text_width(cell.text));
            column += cell.span;
        }
    }
    for (const TableRow& row : rows) {
        std::size_t column = 0;
        for (const TableCell& cell : row) {
            std::size_t room = 2 * (cell.span - 1);
            for (std::size_t i = column; i < column + cell.span; ++i)
                room += widths[i];
            if (text_width(cell.text) > room)
                widths[column + cell.span - 1] += text_width(cell.text) - room;
            column += cell.span;
        }
    }

    auto rule = [&](const TableRow* spans, char mark) {
        std::string line;
        std::size_t column = 0;
        for (std::size_t i = 0; i < (spans ? spans->size() : count); ++i) {
            const std::size_t span = spans ? (*spans)[i].span : 1;
            std::size_t width = 2 * (span - 1);
            for (std::size_t j = column; j < column + span; ++j)
                width += widths[j];
            line += (i == 0 ? "" : "  ") + std::string(width, mark);
            column += span;
        }
        return line + "\n";
    };
    auto text = [&](const TableRow& row) {
        std::string line;
        std::size_t column = 0;
        for (const TableCell& cell : row) {
            std::size_t width = 2 * (cell.span - 1);
            for (std::size_t j = column; j < column + cell.span; ++j)
                width += widths[j];
            line += (column == 0 ? "" : "  ") + cell.text + std::string(width - text_width(cell.text), ' ');
            column += cell.span;
        }
        line.erase(line.find_last_not_of(' ') + 1);
        line += "\n";
        if (row.size() != count)
            line += rule(&row, '-');
        return line;
    };

    std::string out = rule(nullptr, '=');
    for (const TableRow& row : header)
        out += text(row);
    out += rule(nullptr, '=');
    for (const TableRow& row : body)
        out += text(row);
    return out + rule(nullptr, '=') + "\n";
}

TableRow cells_of(const std::vector<std::string>& texts) {
    TableRow row;
    for (const std::string& text : texts)
        row.push_back({text, 1});
    return row;
}

// ARCS
struct Edge {
    const char* name;
    const char* delay;
    const char* slew;
    const char* power;
};

const Edge kEdges[] = {{"rise", "cell_rise", "rise_transition", "rise_power"},
                       {"fall", "cell_fall", "fall_transition", "fall_power"}};

struct Point {
    double slew = 0;
    double load = 0;
    std::string index;  // "index 3 of 0 to 6 on both axes"
};

// An arc of the page: one related pin, output and timing type, whatever its conditions.
struct ArcKey {
    std::string pin;
    std::string related_pin;
    std::string timing_type;

    bool holds(const LibertyArc& arc) const {
        return arc.pin == pin && arc.related_pin == related_pin && arc.timing_type == timing_type;
    }
    bool operator==(const ArcKey& other) const {
        return pin == other.pin && related_pin == other.related_pin && timing_type == other.timing_type;
    }
};

std::string row_label(const ArcKey& key, const Edge& edge) {
    const bool rise = std::string(edge.name) == "rise";
    std::string words = edge.name;
    if (key.timing_type == "three_state_enable")
        words = "enable " + words;
    else if (key.timing_type == "three_state_disable")
        words = rise ? "off from 0" : "off from 1";
    else if (key.timing_type != "combinational")
        words = key.timing_type + " " + words;
    return key.related_pin + " to " + key.pin + " " + words;
}

// A disable arc has no energy of its own, because the internal_power of its pin is the enable edge's.
const LibertyGroup* arc_power(const LibertyArc& arc, const LibertyGroup& pin) {
    if (arc.timing_type == "three_state_disable")
        return nullptr;
    return internal_power(pin, arc.related_pin, arc.when);
}

// The middle point of our tables, which every table of the arc must share.
Point middle_point(const LibertyArc& arc, const LibertyGroup& pin, const LibertyGroup& library) {
    std::vector<const LibertyGroup*> tables;
    for (const char* type : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        tables.push_back(arc.group->find(type));
    if (const LibertyGroup* power = arc_power(arc, pin))
        for (const char* type : {"rise_power", "fall_power"})
            tables.push_back(power->find(type));
    Point point;
    bool found = false;
    for (const LibertyGroup* group : tables) {
        if (!group)
            continue;
        const LibertyTable table = slew_load_table(*group, library);
        const std::size_t i = middle_index(table.index_1, table.where + "index_1: ");
        const std::size_t j = middle_index(table.index_2, table.where + "index_2: ");
        auto of = [](std::size_t at, std::size_t size) {
            return std::to_string(at) + " of 0 to " + std::to_string(size - 1);
        };
        Point here{table.index_1[i], table.index_2[j], ""};
        if (of(i, table.index_1.size()) == of(j, table.index_2.size()))
            here.index = "index " + of(i, table.index_1.size()) + " on both axes";
        else
            here.index = "index " + of(i, table.index_1.size()) + " in slew and " + of(j, table.index_2.size()) +
                         " in load";
        if (found && (here.slew != point.slew || here.load != point.load))
            throw Error(table.where + "the middle point (" + significant(here.slew) + ", " + significant(here.load) +
                        ") differs from that of the arc's other tables (" + significant(point.slew) + ", " +
                        significant(point.load) + ")");
        found = true;
        point = here;
    }
    return point;
}

double delay_at(const LibertyArc& arc, const Edge& edge, const LibertyGroup& library, Point point) {
    return slew_load_table(*arc.group->find(edge.delay), library).interpolate(point.slew, point.load);
}

// One column of figures: our cell at a corner, or the kit's beside it.
struct Column {
    std::string label;  // "typical, 27 °C" or "kit, typical, 25 °C"
    const LibertyGroup* library = nullptr;
    const LibertyGroup* cell = nullptr;
    std::vector<LibertyArc> arcs;
    bool ours = true;
    std::size_t corner = 0;
};

struct Choice {
    const LibertyArc* arc = nullptr;
    Point point;
};

// The arc without when where there is one, else the group slowest at the middle point; the first
// of equals. The kit's groups are read at our point (given), ours each at its own.
Choice choose(const Column& column, const ArcKey& key, const Edge& edge, const Point* given) {
    std::vector<const LibertyArc*> candidates, unconditional;
    for (const LibertyArc& arc : column.arcs)
        if (key.holds(arc) && arc.group->find(edge.delay)) {
            candidates.push_back(&arc);
            if (arc.when.empty())
                unconditional.push_back(&arc);
        }
    if (!unconditional.empty())
        candidates = unconditional;

    Choice best;
    double slowest = 0;
    for (const LibertyArc* arc : candidates) {
        const LibertyGroup& pin = liberty_pin(*column.cell, arc->pin);
        const Point point = given ? *given : middle_point(*arc, pin, *column.library);
        const double delay = delay_at(*arc, edge, *column.library, point);
        if (!best.arc || delay > slowest) {
            best = {arc, point};
            slowest = delay;
        }
    }
    return best;
}

// Delay, slew and energy of one edge. Our Liberty has every table of an edge that it times, so
// one missing from it stops the page; the kit's may lack one.
std::vector<std::string> edge_figures(const Choice& choice, const Edge& edge, const Column& column) {
    if (!choice.arc)
        return {kNoArc, kNoArc, kNoArc};
    const LibertyArc& arc = *choice.arc;
    const LibertyUnits units = liberty_units(*column.library);
    const double ns = units.time / 1e-9, fj = units.energy() / 1e-15;
    const LibertyGroup& pin = liberty_pin(*column.cell, arc.pin);
    auto read = [&](const LibertyGroup* table, const std::string& what, double scale) -> std::string {
        if (!table) {
            if (column.ours)
                throw Error(arc.group->where() + "the arc " +
                            row_label({arc.pin, arc.related_pin, arc.timing_type}, edge) + " has no " + what);
            return kNone;
        }
        return significant(slew_load_table(*table, *column.library).interpolate(choice.point.slew, choice.point.load) *
                           scale);
    };
    std::vector<std::string> figures{read(arc.group->find(edge.delay), edge.delay, ns),
                                     read(arc.group->find(edge.slew), edge.slew, ns)};
    if (arc.timing_type == "three_state_disable") {
        figures.push_back(kNone);
    } else {
        const LibertyGroup* power = arc_power(arc, pin);
        const std::string what = std::string(edge.power) + " of its internal_power";
        figures.push_back(read(power ? power->find(edge.power) : nullptr, what, fj));
    }
    return figures;
}

std::string when_words(const Choice& choice) {
    return choice.arc->when.empty() ? "without when" : "``" + choice.arc->when + "``";
}

// LIMITS AND PINS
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

// max_capacitance of the output, or the library's default. A timed output of ours needs one.
std::string max_load(const Column& column, const std::string& port, bool timed) {
    const LibertyGroup* pin = column.cell->find("pin", port);
    if (!pin)
        return "no pin";
    double value = 0;
    if (pin->has("max_capacitance"))
        value = pin->number("max_capacitance");
    else if (column.library->has("default_max_capacitance"))
        value = column.library->number("default_max_capacitance");
    else if (column.ours && timed)
        throw Error(pin->where() + "output " + port + " has timing arcs but no max_capacitance");
    else
        return kNone;
    return significant(value * liberty_units(*column.library).capacitance / 1e-15) + " fF";
}

// The smallest max_transition over the signal pins, each pin's own or the library's default. A timed
// cell of ours needs one.
std::string max_slew(const Column& column, const std::vector<std::string>& ports) {
    bool found = false;
    double smallest = 0;
    for (const std::string& port : ports) {
        const LibertyGroup* pin = column.cell->find("pin", port);
        double value = 0;
        if (pin && pin->has("max_transition"))
            value = pin->number("max_transition");
        else if (column.library->has("default_max_transition"))
            value = column.library->number("default_max_transition");
        else
            continue;
        if (!found || value < smallest)
            smallest = value;
        found = true;
    }
    if (!found) {
        if (column.ours && !column.arcs.empty())
            throw Error(column.cell->where() + column.cell->title() + " gives no max_transition on any pin, and " +
                        column.library->title() + " no default_max_transition");
        return kNone;
    }
    return significant(smallest * liberty_units(*column.library).time / 1e-9) + " ns";
}

std::string limit_text(const SpecRow& row) {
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

std::string netlist_words(const std::string& netlist) {
    if (netlist == "layout")
        return "the extracted netlist";
    if (netlist == "schematic")
        return "the schematic";
    return "the " + netlist + " netlist";
}

// TAP PITCH
// Lines without comments, with backslash continuations joined.
std::vector<std::string> script_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream input(text);
    std::string line, pending;
    while (std::getline(input, line)) {
        if (const std::size_t hash = line.find('#'); hash != std::string::npos)
            line.erase(hash);
        if (!line.empty() && line.back() == '\\') {
            pending += line.substr(0, line.size() - 1) + " ";
            continue;
        }
        lines.push_back(pending + line);
        pending.clear();
    }
    if (!pending.empty())
        lines.push_back(pending);
    return lines;
}

double positive_number(const std::string& text, const std::string& where) {
    double value = 0;
    try {
        value = parse_plain_number(text);
    } catch (const Error&) {
        throw Error(where + "cannot read \"" + text + "\" as a number");
    }
    if (value <= 0)
        throw Error(where + "the pitch must be positive, not " + text);
    return value;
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
        value.netlist = fields[4];
        try {
            value.value = parse_plain_number(fields[2]);
        } catch (const Error&) {
            throw Error(where + "cannot read \"" + line + "\"");
        }
        if (value.row.empty() || value.where.empty() || value.netlist.empty())
            throw Error(where + "cannot read \"" + line + "\"");
        values.push_back(value);
    }
    if (number == 0)
        throw Error(path + " is empty");
    return values;
}

// signoff sim names a place by its corner and the conditions it changed ("temp=125").
std::string place_words(const std::string& where, const std::vector<Corner>& corners) {
    std::istringstream words(where);
    std::string name, change;
    words >> name;
    const auto corner = std::find_if(corners.begin(), corners.end(), [&](const Corner& c) { return c.name == name; });
    if (corner == corners.end())
        throw Error("\"" + where + "\" names no corner of the configuration");
    double temp = corner->temp;
    std::string supply;
    while (words >> change) {
        const std::size_t equals = change.find('=');
        const std::string key = change.substr(0, equals);
        double value = 0;
        try {
            if (equals == std::string::npos)
                throw Error("");
            value = parse_plain_number(change.substr(equals + 1));
        } catch (const Error&) {
            throw Error("cannot read \"" + change + "\" in the place \"" + where + "\"");
        }
        if (key == "temp")
            temp = value;
        else if (key == "vdd")
            supply = fixed(value, 2) + " V, ";
        else
            throw Error("the place \"" + where + "\" changes " + key + ", which a datasheet cannot name");
    }
    return process_words(corner->process) + ", " + supply + degrees(temp);
}

// TAP PITCH
double tapcell_distance(const std::string& script) {
    std::vector<double> found;
    for (const std::string& line : script_lines(read_text(script, "the tap placement script"))) {
        std::istringstream words(line);
        std::string word;
        if (!(words >> word) || word != "tapcell")
            continue;
        bool given = false;
        while (words >> word)
            if (word == "-distance") {
                if (!(words >> word))
                    throw Error(script + ": -distance of tapcell has no value");
                found.push_back(positive_number(word, script + ": -distance of tapcell: "));
                given = true;
            }
        if (!given)
            throw Error(script + ": tapcell has no -distance");
    }
    if (found.size() != 1)
        throw Error(script + " has " + std::to_string(found.size()) + " tapcell commands, not 1");
    return found.front();
}

double tap_check_pitch(const std::string& check) {
    static const std::regex pattern(R"re(add_argument\(\s*"--pitch"[^)]*\bdefault\s*=\s*([^,)\s]+))re");
    std::vector<double> found;
    for (const std::string& line : script_lines(read_text(check, "the tap pitch check"))) {
        std::smatch parts;
        if (line.find("\"--pitch\"") == std::string::npos)
            continue;
        if (!std::regex_search(line, parts, pattern))
            throw Error(check + ": cannot read the default of --pitch in \"" + line + "\"");
        found.push_back(positive_number(parts[1].str(), check + ": --pitch: "));
    }
    if (found.size() != 1)
        throw Error(check + " gives " + std::to_string(found.size()) + " defaults of --pitch, not 1");
    return found.front();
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

std::string significant(double value) {
    if (value == 0 || !std::isfinite(value))
        return value == 0 ? "0" : fixed(value, 3);
    int exponent = static_cast<int>(std::floor(std::log10(std::fabs(value))));
    // Under a thousandth the digits go in an exponent, so a tiny figure stays as short as the others.
    if (exponent < -3) {
        char text[32];
        std::snprintf(text, sizeof text, "%.2e", value);
        return text;
    }
    const double scale = std::pow(10.0, exponent - 2);
    const double rounded = std::round(value / scale) * scale;
    exponent = static_cast<int>(std::floor(std::log10(std::fabs(rounded))));
    return fixed(rounded, std::max(0, 2 - exponent));
}

// ONE PAGE
std::string page_overflow(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream input(text);
    std::string line;
    while (std::getline(input, line))
        lines.push_back(line);

    // The generated comment at the top is not printed.
    std::size_t top = 0;
    if (!lines.empty() && lines.front().rfind(".. ", 0) == 0)
        while (top < lines.size() && !lines[top].empty())
            ++top;
    while (top < lines.size() && lines[top].empty())
        ++top;

    std::vector<std::string> misses;
    for (std::size_t i = 0; i < lines.size(); ++i)
        if (text_width(lines[i]) > kPageWidth)
            misses.push_back("line " + std::to_string(i + 1) + " is " + std::to_string(text_width(lines[i])) +
                             " characters wide, over " + std::to_string(kPageWidth));
    if (lines.size() - top > kPageLines)
        misses.push_back(std::to_string(lines.size() - top) + " lines from the title down, over " +
                         std::to_string(kPageLines));

    // A simple table starts with a rule of = after a blank line.
    static const std::regex rule(R"(=+( +=+)*)");
    std::size_t tables = 0;
    for (std::size_t i = top; i < lines.size(); ++i) {
        if (!std::regex_match(lines[i], rule) || (i > 0 && !lines[i - 1].empty()))
            continue;
        ++tables;
        std::istringstream runs(lines[i]);
        std::size_t columns = 0;
        for (std::string run; runs >> run;)
            ++columns;
        if (columns > kPageColumns)
            misses.push_back("the table at line " + std::to_string(i + 1) + " has " + std::to_string(columns) +
                             " columns, over " + std::to_string(kPageColumns));
    }
    for (const char* directive : {".. list-table::", ".. csv-table::", ".. table::"})
        for (const std::string& line : lines)
            tables += line.rfind(directive, 0) == 0;
    if (tables > kPageTables)
        misses.push_back(std::to_string(tables) + " tables, over " + std::to_string(kPageTables));

    std::string reason;
    for (const std::string& miss : misses)
        reason += (reason.empty() ? "" : "; ") + miss;
    return reason;
}

// PAGE
namespace {

// The columns of a page: each corner of ours, followed by the kit's counterpart where the kit has a
// Liberty there.
struct Page {
    std::string name;
    std::string kit_name;
    std::vector<Column> columns;
    std::vector<std::string> labels;
    std::vector<std::string> no_kit;  // our corners where the kit ships no Liberty
    const LibertyGroup* typical_cell = nullptr;
    const LibertyGroup* kit_typical = nullptr;
    bool kit_anywhere = false;
};

Page page_columns(const DatasheetInputs& inputs) {
    Page page;
    page.name = inputs.cell;
    page.kit_name = kit_cell_name(page.name);
    if (inputs.corners.empty())
        throw Error("no corner to write a datasheet for " + page.name);
    for (std::size_t c = 0; c < inputs.corners.size(); ++c) {
        const CornerLiberty& corner = inputs.corners[c];
        const bool typical = corner.corner.process == "tt";
        Column ours;
        ours.label = corner_words(corner.corner.process, corner.corner.temp);
        ours.library = corner.library;
        ours.cell = &liberty_cell(*corner.library, page.name);
        ours.arcs = cell_liberty_arcs(*ours.cell);
        ours.corner = c;
        page.columns.push_back(ours);
        if (typical)
            page.typical_cell = ours.cell;

        const LibertyGroup* kit_cell = corner.kit_library && !page.kit_name.empty()
                                           ? corner.kit_library->find("cell", page.kit_name)
                                           : nullptr;
        if (kit_cell) {
            Column kit;
            kit.label = "kit, " + corner_words(corner.kit->process, corner.kit->temp);
            kit.library = corner.kit_library;
            kit.cell = kit_cell;
            kit.arcs = cell_liberty_arcs(*kit_cell);
            kit.ours = false;
            kit.corner = c;
            page.columns.push_back(kit);
            page.kit_anywhere = true;
            if (typical)
                page.kit_typical = kit_cell;
        } else if (!corner.kit) {
            page.no_kit.push_back(ours.label);
        }
    }
    if (!page.typical_cell)
        throw Error(inputs.config_path + " has no tt corner for the datasheet of " + page.name);
    for (const Column& column : page.columns)
        page.labels.push_back(column.label);
    return page;
}

std::vector<std::string> with_labels(const Page& page, std::vector<std::string> first) {
    first.insert(first.end(), page.labels.begin(), page.labels.end());
    return first;
}

std::string pins_part(const Page& page, const Subckt& schematic) {
    std::vector<std::string> signals, outputs;
    for (const std::string& port : schematic.ports)
        if (!is_supply(port)) {
            const auto direction = schematic.directions.find(port);
            if (direction == schematic.directions.end())
                throw Error(schematic.where(schematic.line) + "port " + port + " has no direction in *.PININFO");
            signals.push_back(port);
            if (direction->second == 'O')
                outputs.push_back(port);
        }
    if (signals.empty())
        return paragraph("The cell has no signal pins, only VDD and VSS.");

    std::vector<TableRow> pins;
    for (const std::string& port : signals) {
        const char kind = schematic.directions.at(port);
        std::vector<std::string> row{port, kind == 'I' ? "input" : kind == 'O' ? "output" : "inout"};
        for (const Column& column : page.columns) {
            const LibertyGroup* pin = column.ours ? &liberty_pin(*column.cell, port) : column.cell->find("pin", port);
            row.push_back(kind == 'O' ? output_capacitance(pin, *column.library)
                          : pin       ? capacitance(*pin, *column.library)
                                      : "no pin");
        }
        pins.push_back(cells_of(row));
    }

    std::vector<TableRow> limits;
    for (const std::string& port : outputs) {
        std::vector<std::string> row{"Max load on " + port};
        for (const Column& column : page.columns) {
            const bool timed = std::any_of(column.arcs.begin(), column.arcs.end(),
                                           [&](const LibertyArc& arc) { return arc.pin == port; });
            row.push_back(max_load(column, port, timed));
        }
        limits.push_back(cells_of(row));
    }
    std::vector<std::string> slew{"Max slew"};
    for (const Column& column : page.columns)
        slew.push_back(max_slew(column, signals));
    limits.push_back(cells_of(slew));

    const bool three_state = std::any_of(outputs.begin(), outputs.end(), [&](const std::string& port) {
        return page.typical_cell->find("pin", port) && page.typical_cell->find("pin", port)->has("three_state");
    });
    // The limits close the pin table with an empty direction, which saves the page a second table.
    for (TableRow& limit : limits) {
        TableRow row = {limit.front(), TableCell{"", 1}};
        row.insert(row.end(), limit.begin() + 1, limit.end());
        pins.push_back(row);
    }
    return paragraph(std::string("**Pins and limits.** Capacitance is in fF") +
                     (three_state ? ", with a three-state output's driver off" : "") +
                     ". Max load is the output's max_capacitance, and max slew the smallest max_transition of "
                     "the pins.") +
           simple_table({cells_of(with_labels(page, {"Pin", "Direction"}))}, pins);
}

// One phrase where every column agrees, else one for ours and one for the kit, else one a column.
std::string choice_sentence(const Page& page, const ArcKey& key, const std::vector<std::vector<std::string>>& choices) {
    std::vector<std::string> phrases(page.columns.size()), every;
    for (std::size_t c = 0; c < page.columns.size(); ++c) {
        if (choices[c].empty())
            continue;
        phrases[c] = choices[c].front();
        if (choices[c].size() == 2 && choices[c][1] != choices[c][0])
            phrases[c] = choices[c][0] + " for rise and " + choices[c][1] + " for fall";
        add_once(every, phrases[c]);
    }
    const std::string start = key.related_pin + " to " + key.pin + " has arcs with when. ";
    if (every.size() == 1 && every.front() == "without when")
        return start + "Every column takes the arc without when.";
    if (every.size() == 1)
        return start + "No column has an arc without when, so each takes the slowest when group, " + every.front() +
               ".";

    std::vector<std::string> parts;
    for (const bool mine : {true, false}) {
        std::vector<std::string> own, labelled;
        for (std::size_t c = 0; c < page.columns.size(); ++c)
            if (page.columns[c].ours == mine && !phrases[c].empty()) {
                add_once(own, phrases[c]);
                labelled.push_back(phrases[c] + " (" + page.columns[c].label + ")");
            }
        if (own.size() == 1)
            parts.push_back(own.front() + (mine ? " for ours" : " for the kit"));
        else
            parts.insert(parts.end(), labelled.begin(), labelled.end());
    }
    return start + "A row takes the arc without when, or else the slowest when group: " + joined(parts) + ".";
}

std::string figures_part(const Page& page, const std::vector<CornerLiberty>& corners) {
    for (const Column& column : page.columns)
        for (const LibertyArc& arc : column.arcs)
            if (column.ours && !arc.group->find("cell_rise") && !arc.group->find("cell_fall"))
                throw Error(arc.group->where() + "timing group of " + arc.related_pin + " to " + arc.pin +
                            " has neither cell_rise nor cell_fall");
    const std::vector<LibertyArc> typical_arcs = cell_liberty_arcs(*page.typical_cell);
    std::vector<ArcKey> keys;
    bool disable = false;
    for (const LibertyArc& arc : typical_arcs) {
        const ArcKey key{arc.pin, arc.related_pin, arc.timing_type};
        if (std::find(keys.begin(), keys.end(), key) == keys.end())
            keys.push_back(key);
        disable = disable || arc.timing_type == "three_state_disable";
    }

    // LEAKAGE, THEN ONE ROW A RELATED PIN AND EDGE
    std::vector<TableRow> body;
    TableRow leakage_row{{"Leakage", 1}};
    for (const Column& column : page.columns)
        leakage_row.push_back({leakage(*column.cell, *column.library), keys.empty() ? std::size_t(1) : 3});
    body.push_back(leakage_row);

    std::vector<std::string> points, indexes, notes;
    bool negative = false;
    for (const ArcKey& key : keys) {
        std::vector<std::vector<std::string>> choices(page.columns.size());
        for (const Edge& edge : kEdges) {
            const bool timed = std::any_of(typical_arcs.begin(), typical_arcs.end(), [&](const LibertyArc& arc) {
                return key.holds(arc) && arc.group->find(edge.delay);
            });
            if (!timed)
                continue;
            std::vector<std::string> row{row_label(key, edge)};
            std::vector<Choice> ours(corners.size());
            for (std::size_t c = 0; c < page.columns.size(); ++c) {
                const Column& column = page.columns[c];
                const Choice& beside = ours[column.corner];
                const Choice choice = choose(column, key, edge, column.ours || !beside.arc ? nullptr : &beside.point);
                if (column.ours && choice.arc) {
                    ours[column.corner] = choice;
                    const LibertyUnits units = liberty_units(*column.library);
                    add_once(indexes, choice.point.index);
                    add_once(points, "an input slew of " + significant(choice.point.slew * units.time / 1e-9) +
                                         " ns and a load of " +
                                         significant(choice.point.load * units.capacitance / 1e-15) + " fF");
                    negative = negative || delay_at(*choice.arc, edge, *column.library, choice.point) < 0;
                }
                const std::vector<std::string> figures = edge_figures(choice, edge, column);
                row.insert(row.end(), figures.begin(), figures.end());
                if (choice.arc)
                    choices[c].push_back(when_words(choice));
            }
            body.push_back(cells_of(row));
        }
        const bool conditional = std::any_of(page.columns.begin(), page.columns.end(), [&](const Column& column) {
            return std::any_of(column.arcs.begin(), column.arcs.end(),
                               [&](const LibertyArc& arc) { return key.holds(arc) && !arc.when.empty(); });
        });
        if (conditional)
            notes.push_back(choice_sentence(page, key, choices));
    }
    // ARCS THAT EVERY COLUMN TAKES WITHOUT WHEN
    const std::string plain_choice = " has arcs with when. Every column takes the arc without when.";
    std::vector<std::string> plain_arcs, other_notes;
    for (const std::string& note : notes) {
        if (note.size() > plain_choice.size() &&
            note.compare(note.size() - plain_choice.size(), plain_choice.size(), plain_choice) == 0)
            plain_arcs.push_back(note.substr(0, note.size() - plain_choice.size()));
        else
            other_notes.push_back(note);
    }
    if (plain_arcs.size() > 1) {
        std::string arcs;
        for (std::size_t k = 0; k < plain_arcs.size(); ++k)
            arcs += (k == 0 ? "" : k + 1 == plain_arcs.size() ? " and " : ", ") + plain_arcs[k];
        other_notes.insert(other_notes.begin(), arcs + " have arcs with when. Every column takes the arc without when.");
        notes = other_notes;
    }
    if (negative)
        notes.push_back("A negative delay means that the output passes 50 % before the input does, which a slow "
                        "input edge can give (see the Characterisation section of the specification).");

    // TEXT AND TABLE
    std::vector<std::string> kit_names;
    for (const CornerLiberty& corner : corners)
        if (corner.kit)
            add_once(kit_names, fs::path(corner.kit->shown).filename().string());
    std::string about = std::string(keys.empty() ? "**Leakage.**" : "**Timing and power.**") +
                        " Our figures come from culvert characterize on the extracted netlist";
    if (page.kit_anywhere)
        about += ", and the kit's from " + joined(kit_names);
    about += ".";
    if (page.kit_anywhere && !page.no_kit.empty())
        about += " The kit ships no Liberty at " + joined(page.no_kit) + ".";
    if (!keys.empty())
        about += " All are read at the middle point of our tables (" + joined(indexes) + "), " + joined(points) +
                 ". Delay and slew are in ns, and energy is the internal_power of the arc's related pin and "
                 "condition in fJ" + (disable ? " (none for a disable edge)." : ".");

    std::vector<TableRow> header;
    if (keys.empty()) {
        header.push_back(cells_of(with_labels(page, {"Figure"})));
    } else {
        TableRow groups{{"Corner", 1}}, figures{{"Arc and edge", 1}};
        for (const std::string& label : page.labels) {
            groups.push_back({label, 3});
            for (const char* figure : {"Delay", "Slew", "Energy"})
                figures.push_back({figure, 1});
        }
        header = {groups, figures};
    }
    std::string text = paragraph(about) + simple_table(header, body);
    for (const std::string& note : notes)
        text += paragraph(note);
    return text;
}

struct SpecPart {
    std::string text;
    std::vector<std::string> files;  // the values files it read
};

SpecPart spec_part(const DatasheetInputs& inputs) {
    std::vector<Corner> corners;
    for (const CornerLiberty& corner : inputs.corners)
        corners.push_back(corner.corner);
    SpecPart part;
    std::vector<TableRow> rows;
    std::vector<std::string> netlists, described;
    bool stretch = false;
    for (const SpecRow& row : inputs.specs) {
        if (row.cell != inputs.cell)
            continue;
        std::vector<const SpecValue*> values;
        for (const SpecValue& value : inputs.values)
            if (value.row == row.name) {
                values.push_back(&value);
                add_once(part.files, value.file);
                add_once(netlists, netlist_words(value.netlist));
            }
        if (values.empty())
            throw Error(inputs.config_path + ": spec row " + row.name + " of " + inputs.cell +
                        " has no figure in the values files given with --figures");
        auto words = [&](const SpecValue& value) {
            return significant(value.value) + (value.unit.empty() ? "" : " " + value.unit) + " (" +
                   place_words(value.where, corners) + ")";
        };
        // A row run at more places than the two corners gives its least and greatest figure, to keep
        // the table inside the page.
        // Two figures at one temperature share it ("1.29 and 1.27 (typical and slow, 125 °C)").
        auto split_place = [&](const SpecValue& value) {
            const std::string place = place_words(value.where, corners);
            const std::size_t comma = place.find(", ");
            return comma == std::string::npos ? std::make_pair(place, std::string())
                                              : std::make_pair(place.substr(0, comma), place.substr(comma + 2));
        };
        std::string figures;
        if (values.size() == 2 && !split_place(*values[0]).second.empty() &&
            split_place(*values[0]).second == split_place(*values[1]).second) {
            const std::string unit = values[0]->unit.empty() ? "" : " " + values[0]->unit;
            figures = significant(values[0]->value) + unit + " and " + significant(values[1]->value) + unit + " (" +
                      split_place(*values[0]).first + " and " + split_place(*values[1]).first + ", " +
                      split_place(*values[0]).second + ")";
        } else if (values.size() <= 2) {
            std::vector<std::string> each;
            for (const SpecValue* value : values)
                each.push_back(words(*value));
            figures = joined(each);
        } else {
            const auto [least, greatest] = std::minmax_element(
                values.begin(), values.end(), [](const SpecValue* a, const SpecValue* b) { return a->value < b->value; });
            figures = words(**least) + " to " + words(**greatest);
        }
        rows.push_back(cells_of({row.name, limit_text(row), figures}));
        described.push_back(filled(row.name + ": " + (row.about.empty() ? row.figure : row.about), "- ", "  "));
        stretch = stretch || row.stretch;
    }
    if (rows.empty())
        return part;

    std::string sentence = "**Specification.** These rows of " + inputs.config_path +
                           " hold the cell, with the figures that signoff sim gives on " + joined(netlists) + ".";
    if (stretch)
        sentence += " A stretch limit is an aim and gates nothing.";
    part.text = paragraph(sentence) + simple_table({cells_of({"Row", "Limit", "Figures"})}, rows);
    for (const std::string& item : described)
        part.text += item;
    part.text += "\n";
    return part;
}

}  // namespace

std::string datasheet_text(const DatasheetInputs& inputs) {
    const std::string& name = inputs.cell;
    const fs::path folder = fs::path(inputs.cells_folder) / name;
    const std::string cdl = (folder / (name + ".cdl")).string();
    const std::string sym = (folder / (name + ".sym")).string();
    const std::string function_path = (folder / (name + ".function")).string();
    const Subckt schematic = read_cdl(cdl).get(name);
    const SymCell placement = read_sym(sym);
    const bool logic = placement.kind == "logic";
    const bool tap = placement.kind == "tap";
    CellFunction function;
    if (logic)
        function = read_function(function_path, name, schematic.ports);

    const Page page = page_columns(inputs);
    const SpecPart spec = spec_part(inputs);
    double tap_distance = 0;
    if (tap) {
        tap_distance = tapcell_distance(inputs.tap_script);
        const double checked = tap_check_pitch(inputs.tap_check);
        if (checked != tap_distance)
            throw Error(inputs.tap_script + " places taps with -distance " + plain(tap_distance) + ", but " +
                        inputs.tap_check + " checks a pitch of " + plain(checked));
    }

    // SOURCES
    std::vector<std::string> sources{inputs.config_path};
    if (logic)
        sources.push_back(function_path);
    sources.push_back(cdl);
    sources.push_back(sym);
    if (tap) {
        sources.push_back(inputs.tap_script);
        sources.push_back(inputs.tap_check);
    }
    for (const CornerLiberty& corner : inputs.corners)
        sources.push_back(corner.path);
    for (const CornerLiberty& corner : inputs.corners)
        if (corner.kit)
            add_once(sources, corner.kit->shown);
    sources.insert(sources.end(), spec.files.begin(), spec.files.end());

    // TITLE, PICTURE AND FUNCTION
    std::ostringstream out;
    out << filled("Generated by culvert datasheet from " + joined(sources) + ". Do not edit.", ".. ", "   ") << "\n";
    out << title(name, '=');
    out << ".. image:: " << name << ".svg\n   :height: 5cm\n   :align: right\n   :alt: layout of " << name
        << ", drawn by culvert cell\n\n";

    std::string intro;
    if (logic) {
        std::vector<std::string> described;
        for (const OutputFunction& output : function.outputs)
            described.push_back("``" + output.pin + " = " + output.function.liberty() + "``");
        intro = name + " is a logic cell of the culvert library for IHP SG13G2 with the function " +
                joined(described) + ".";
        for (const OutputFunction& output : function.outputs)
            if (!output.three_state.empty())
                intro += " " + output.pin + " is in high impedance while " + output.three_state.liberty() + " is 1.";
    } else {
        intro = name + " is a " + (tap ? "well tap" : "filler cell") +
                " of the culvert library for IHP SG13G2 and has no logic function.";
    }
    intro += " It covers " + significant(page.typical_cell->number("area")) + " µm²";
    if (page.kit_typical)
        intro += ", where " + page.kit_name + " covers " + significant(page.kit_typical->number("area")) + " µm²";
    intro += ".";
    if (page.kit_name.empty())
        intro += " The kit has no counterpart of " + name + ".";
    else if (!page.kit_anywhere)
        intro += " The kit has no " + page.kit_name + ".";
    out << paragraph(intro);

    if (tap)
        out << paragraph("Along every rail, consecutive tap strips must lie at most " + plain(tap_distance) +
                         " µm apart. The flow places " + name + " with tapcell -distance " + plain(tap_distance) +
                         " (" + inputs.tap_script + "), one every " + plain(2 * tap_distance) +
                         " µm in each row and offset by half of that in the next, so the two rows that share a "
                         "rail give it a strip every " + plain(tap_distance) + " µm. " + name +
                         " is also the endcap at both ends of every row, and " + inputs.tap_check +
                         " checks both rules on the placed block.");

    out << pins_part(page, schematic) << figures_part(page, inputs.corners) << spec.text;

    std::string text = out.str();
    text.erase(text.find_last_not_of('\n') + 1);
    text += "\n";
    if (const std::string overflow = page_overflow(text); !overflow.empty())
        throw Error("the datasheet of " + name + " does not fit one page: " + overflow);
    return text;
}

}  // namespace culvert
