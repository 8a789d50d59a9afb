#include "characterize/characterize.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "characterize/deck.hpp"
#include "characterize/measure.hpp"
#include "characterize/pool.hpp"
#include "characterize/groups.hpp"
#include "netlist/cdl.hpp"
#include "symbolic/sym.hpp"

namespace culvert {

namespace {

namespace fs = std::filesystem;

struct CellPlan {
    std::string name;
    std::string kind;
    std::vector<std::string> ports;  // as the extracted subckt gives them
    std::string netlist;
    CellFunction function;
    double area = 0;
    TableGrid grid;
    std::vector<ArcStates> arcs;
};

enum class RunKind { Leakage, Full, Enable, Disable, OutputCapacitance };

struct Run {
    RunKind kind = RunKind::Leakage;
    std::size_t corner = 0, cell = 0, arc = 0;  // arc: the output's index for an output capacitance run
    int state = 0;
    std::vector<std::pair<int, int>> points;
};

using FullKey = std::tuple<std::size_t, std::size_t, std::size_t, int>;  // corner, cell, arc, state

// CELL SOURCES
// The function file is written apart from the schematic, so every input and output of the schematic
// must have its place in the function, and the function may use no other pin.
void check_function_against_schematic(const CellFunction& function, const Subckt& schematic) {
    for (const std::string& port : schematic.ports) {
        if (port == "VDD" || port == "VSS")
            continue;
        const char direction = schematic.directions.at(port);
        const bool input = std::count(function.inputs.begin(), function.inputs.end(), port) > 0;
        const bool output = std::any_of(function.outputs.begin(), function.outputs.end(),
                                        [&](const OutputFunction& o) { return o.pin == port; });
        if (direction == 'I' && !input)
            throw Error(function.source + ": input " + port + " of the schematic is not used by the function");
        if (direction == 'O' && !output)
            throw Error(function.source + ": output " + port + " of the schematic has no function");
        if ((input && direction != 'I') || (output && direction != 'O'))
            throw Error(function.source + ": pin " + port + " is used against its direction in " + schematic.source);
    }
}

CellPlan plan_cell(const CharacterizeOptions& options, const std::string& name) {
    const fs::path folder = fs::path(options.cells) / name;
    const SymCell placement = read_sym((folder / (name + ".sym")).string());
    const Netlist netlist = read_cdl((folder / (name + ".cdl")).string());
    const Subckt& schematic = netlist.get(name);

    CellPlan plan;
    plan.name = name;
    plan.kind = placement.kind;
    plan.netlist = fs::absolute(fs::path(options.build) / "extracted" / (name + ".spice")).string();
    plan.ports = netlist_ports(plan.netlist, name);
    if (plan.ports != schematic.ports)
        throw Error(plan.netlist + ": the ports of " + name + " differ from those of " + schematic.source);
    plan.area = lef_area((fs::path(options.build) / "lef" / (name + ".lef")).string());
    plan.grid = TableGrid::for_drive(drive_of(name));

    if (plan.kind == "logic") {
        plan.function = read_function((folder / (name + ".function")).string(), name, schematic.ports);
        check_function_against_schematic(plan.function, schematic);
        plan.arcs = side_states(plan.function);
    } else if (fs::exists(folder / (name + ".function"))) {
        throw Error((folder / (name + ".function")).string() + ": a " + plan.kind + " cell has no function");
    } else {
        plan.function.cell = name;
    }
    return plan;
}

// DECKS
// An enable arc is positive where the pin's rising edge turns the driver on, a disable arc where it turns it off.
bool enables_on_rise(const ArcStates& arc) {
    return arc.kind == ArcKind::ThreeStateEnable ? arc.positive : !arc.positive;
}

// Every input state in which the output's driver is off.
std::vector<std::map<std::string, bool>> off_states(const CellFunction& function, const std::string& output) {
    std::vector<std::map<std::string, bool>> found;
    for (const auto& state : input_states(function))
        if (function.output(output).three_state.value(state))
            found.push_back(state);
    return found;
}

std::string state_text(const std::map<std::string, bool>& side) {
    std::string text;
    for (const auto& [pin, value] : side)
        text += (text.empty() ? "" : " ") + pin + "=" + (value ? "1" : "0");
    return text.empty() ? "no other input" : text;
}

std::string run_label(const Run& run, const std::vector<CellPlan>& plans, const std::vector<Corner>& corners) {
    const CellPlan& plan = plans[run.cell];
    std::string label = plan.name;
    if (run.kind == RunKind::Leakage) {
        label += " leakage";
    } else if (run.kind == RunKind::OutputCapacitance) {
        label += " " + plan.function.outputs[run.arc].pin + " capacitance";
    } else {
        const ArcStates& arc = plan.arcs[run.arc];
        label += " " + arc.pin + " to " + arc.output + " (" + state_text(arc.states[run.state].inputs) + ")";
        if (run.kind == RunKind::Enable)
            label += " enable";
        else if (run.kind == RunKind::Disable)
            label += " disable";
    }
    return label + ", " + corners[run.corner].name;
}

Job make_job(const Run& run, const std::vector<CellPlan>& plans, const std::vector<Corner>& corners,
             const CharacterizeOptions& options) {
    const CellPlan& plan = plans[run.cell];
    DeckSetup setup{options.pdk_root, plan.netlist, plan.name, plan.ports, corners[run.corner]};

    Job job;
    job.label = run_label(run, plans, corners);
    job.spiceinit = spiceinit_text(options.pdk_root);
    fs::path folder = fs::path(options.build) / "characterize" / corners[run.corner].name / plan.name;
    if (run.kind == RunKind::Leakage) {
        job.folder = (folder / "leakage").string();
        job.deck = leakage_deck_text(setup, plan.function.outputs.empty() ? std::vector<std::map<std::string, bool>>{}
                                                                          : input_states(plan.function));
        return job;
    }

    if (run.kind == RunKind::OutputCapacitance) {
        const std::string& output = plan.function.outputs[run.arc].pin;
        job.folder = (folder / (output + "_capacitance")).string();
        job.deck = output_capacitance_deck_text(setup, output, off_states(plan.function, output));
        return job;
    }

    const ArcStates& arc = plan.arcs[run.arc];
    if (run.kind == RunKind::Enable || run.kind == RunKind::Disable) {
        const SideState& state = arc.states[run.state];
        ThreeStateDeck deck;
        deck.pin = arc.pin;
        deck.output = arc.output;
        deck.enable_rising = enables_on_rise(arc);
        deck.level = state.level;
        deck.side = state.inputs;
        deck.points = run.points;
        deck.grid = plan.grid;
        deck.title = job.label;
        const bool enable = run.kind == RunKind::Enable;
        job.folder = (folder / (arc.pin + "_" + arc.output + (enable ? "_enable" : "_disable") + "_state" +
                                std::to_string(run.state)))
                         .string();
        job.deck = enable ? enable_deck_text(setup, deck) : disable_deck_text(setup, deck);
        return job;
    }

    ArcDeck deck;
    deck.pin = arc.pin;
    deck.output = arc.output;
    deck.positive = arc.positive;
    deck.side = arc.states[run.state].inputs;
    deck.points = run.points;
    deck.grid = plan.grid;
    deck.title = job.label;
    job.folder = (folder / (arc.pin + "_" + arc.output + (arc.positive ? "_positive" : "_negative") + "_state" +
                            std::to_string(run.state)))
                     .string();
    job.deck = arc_deck_text(setup, deck);
    return job;
}

// The slews of the grid at its first load, for runs whose figures do not depend on the load.
std::vector<std::pair<int, int>> slew_column(const TableGrid& grid) {
    std::vector<std::pair<int, int>> points;
    for (int i = 0; i < static_cast<int>(grid.slews.size()); ++i)
        points.emplace_back(i, 0);
    return points;
}

std::vector<std::pair<int, int>> full_grid(const TableGrid& grid) {
    std::vector<std::pair<int, int>> points;
    for (int i = 0; i < static_cast<int>(grid.slews.size()); ++i)
        for (int j = 0; j < static_cast<int>(grid.loads.size()); ++j)
            points.emplace_back(i, j);
    return points;
}

// RESULTS
std::map<std::string, bool> with_pin(std::map<std::string, bool> side, const std::string& pin, bool level) {
    side[pin] = level;
    return side;
}

struct Results {
    std::map<std::pair<std::size_t, std::size_t>, std::vector<double>> leakage;  // corner, cell; W per state
    std::map<FullKey, std::vector<PointResult>> fulls;
    std::map<FullKey, std::vector<EnableResult>> enables;
    std::map<FullKey, std::vector<DisableResult>> disables;
    std::map<FullKey, std::vector<std::pair<double, double>>> output_charges;  // corner, cell, output, 0
};

double leakage_of(const Results& results, const CellPlan& plan, std::size_t corner, std::size_t cell,
                  const std::map<std::string, bool>& inputs) {
    const std::vector<std::map<std::string, bool>> states = input_states(plan.function);
    const auto found = std::find(states.begin(), states.end(), inputs);
    if (found == states.end())
        throw Error(plan.name + ": no leakage state " + state_text(inputs));
    return results.leakage.at({corner, cell}).at(found - states.begin());
}

// The tables of one output edge of one side state's full run.
EdgeTables edge_tables(const std::vector<PointResult>& points, const CellPlan& plan, const ArcStates& arc, bool rise,
                       double vdd, double leak_low, double leak_high) {
    const std::size_t slews = plan.grid.slews.size(), loads = plan.grid.loads.size();
    EdgeTables tables;
    tables.delay.assign(slews, std::vector<double>(loads, 0));
    tables.transition = tables.delay;
    tables.energy = tables.delay;
    const bool first = rise == arc.positive;  // the output edge on the pin's rising edge
    for (const PointResult& point : points) {
        const double load = plan.grid.loads.at(point.load) * 1e-12;
        const double leakage = (leak_low + leak_high) / 2;
        tables.delay[point.slew][point.load] = 1e9 * (first ? point.delay_first : point.delay_second);
        tables.transition[point.slew][point.load] = 1e9 * (first ? point.transition_first : point.transition_second);
        const double charge = first ? point.supply_first : point.supply_second;
        const double span = first ? point.span_first : point.span_second;
        tables.energy[point.slew][point.load] = 1e12 * internal_energy(charge, vdd, leakage, span, load, rise);
    }
    return tables;
}

// One enable or disable arc. An edge's tables come from the slowest of the states that give it,
// taken at the centre of the grid. An enabled output rises where its level is 1. A disabled output
// gives the rise tables where it was driven to 0 (0 to Z) and the fall tables where it was driven
// to 1. Its figures do not depend on the load, so each slew's value fills its row.
TimingArc three_state_arc(const Results& results, const CellPlan& plan, std::size_t corner, std::size_t cell,
                          std::size_t arc, double vdd) {
    const ArcStates& states = plan.arcs[arc];
    const bool enable = states.kind == ArcKind::ThreeStateEnable;
    const int centre = plan.grid.centre();
    const std::size_t slews = plan.grid.slews.size(), loads = plan.grid.loads.size();
    TimingArc timing;
    timing.pin = states.pin;
    timing.output = states.output;
    timing.kind = states.kind;
    timing.positive = states.positive;
    timing.states = states.states;

    for (bool rise : {true, false}) {
        std::vector<double> delays;
        std::vector<bool> qualifies;
        for (int state = 0; state < static_cast<int>(states.states.size()); ++state) {
            const FullKey key{corner, cell, arc, state};
            double delay = 0;
            if (enable) {
                for (const EnableResult& point : results.enables.at(key))
                    if (point.slew == centre && point.load == centre)
                        delay = point.delay;
            } else {
                for (const DisableResult& point : results.disables.at(key))
                    if (point.slew == centre)
                        delay = point.delay;
            }
            delays.push_back(delay);
            qualifies.push_back(states.states[state].level == (enable ? rise : !rise));
        }
        const int slowest = slowest_state(delays, qualifies);
        if (slowest < 0)
            continue;

        const FullKey key{corner, cell, arc, slowest};
        EdgeTables tables;
        tables.delay.assign(slews, std::vector<double>(loads, 0));
        if (enable) {
            tables.transition = tables.delay;
            tables.energy = tables.delay;
            const SideState& state = states.states[slowest];
            const double leakage = (leakage_of(results, plan, corner, cell, with_pin(state.inputs, states.pin, false)) +
                                    leakage_of(results, plan, corner, cell, with_pin(state.inputs, states.pin, true))) /
                                   2;
            for (const EnableResult& point : results.enables.at(key)) {
                const double load = plan.grid.loads.at(point.load) * 1e-12;
                tables.delay[point.slew][point.load] = 1e9 * point.delay;
                tables.transition[point.slew][point.load] = 1e9 * point.transition;
                tables.energy[point.slew][point.load] =
                    1e12 * internal_energy(point.supply, vdd, leakage, point.span, load, rise);
            }
        } else {
            tables.transition = tables.delay;
            for (const DisableResult& point : results.disables.at(key))
                for (std::size_t j = 0; j < loads; ++j) {
                    tables.delay[point.slew][j] = 1e9 * point.delay;
                    tables.transition[point.slew][j] = 1e9 * point.transition;
                }
        }
        (rise ? timing.rise : timing.fall) = tables;
        (rise ? timing.has_rise : timing.has_fall) = true;
    }
    if (!timing.has_rise && !timing.has_fall)
        throw Error(plan.name + ": the " + (enable ? "enable" : "disable") + " arc from " + states.pin + " to " +
                    states.output + " has no state");
    return timing;
}

}  // namespace

// HELPERS
int slowest_state(const std::vector<double>& delays, const std::vector<bool>& qualifies) {
    if (delays.size() != qualifies.size())
        throw Error("slowest_state: " + std::to_string(delays.size()) + " delays for " +
                    std::to_string(qualifies.size()) + " states");
    int slowest = -1;
    for (int state = 0; state < static_cast<int>(delays.size()); ++state)
        if (qualifies[state] && (slowest < 0 || delays[state] > delays[slowest]))
            slowest = state;
    return slowest;
}

// RUN CHECKS
void check_levels(const PointResult& point, bool positive, double vdd, const std::string& label) {
    const double start = positive ? 0 : vdd, middle = positive ? vdd : 0;
    const double levels[] = {point.level_start, point.level_middle, point.level_end};
    const double wanted[] = {start, middle, start};
    const char* names[] = {"start", "middle", "end"};
    for (int k = 0; k < 3; ++k)
        if (std::fabs(levels[k] - wanted[k]) > 0.01 * vdd)
            throw Error(label + ": at grid point (" + std::to_string(point.slew) + ", " + std::to_string(point.load) +
                        ") the output stands at " + std::to_string(levels[k]) + " V at the " + names[k] +
                        " of its window, not at " + std::to_string(wanted[k]) + " V");
}

void check_enable_levels(const EnableResult& point, bool level, double vdd, const std::string& label) {
    const double start = level ? 0 : vdd, end = level ? vdd : 0;
    if (std::fabs(point.level_start - start) > 0.01 * vdd || std::fabs(point.level_end - end) > 0.01 * vdd)
        throw Error(label + ": at grid point (" + std::to_string(point.slew) + ", " + std::to_string(point.load) +
                    ") the output goes from " + std::to_string(point.level_start) + " V to " +
                    std::to_string(point.level_end) + " V, not from " + std::to_string(start) + " V to " +
                    std::to_string(end) + " V");
}

void check_disable_currents(const DisableResult& point, bool level, const std::string& label) {
    const bool sourcing = point.on_current > 0;
    if (point.on_current == 0 || sourcing != level)
        throw Error(label + ": at slew " + std::to_string(point.slew) + " the driver carries " +
                    std::to_string(point.on_current) + " A into the held output, which is not the sense of a driven " +
                    (level ? "1" : "0"));
    if (std::fabs(point.off_current) > 0.1 * std::fabs(point.on_current))
        throw Error(label + ": at slew " + std::to_string(point.slew) + " the driver still carries " +
                    std::to_string(point.off_current) + " A at the end of the run, more than a tenth of " +
                    std::to_string(point.on_current) + " A");
}

std::vector<std::string> netlist_ports(const std::string& path, const std::string& name) {
    std::ifstream in(path);
    if (!in)
        throw Error("cannot read the extracted netlist " + path + " (run signoff extract)");
    std::string line;
    while (std::getline(in, line)) {
        const std::vector<std::string> words = words_of(line);
        if (words.size() >= 2 && lower_case(words[0]) == ".subckt" && words[1] == name)
            return {words.begin() + 2, words.end()};
    }
    throw Error(path + " has no subckt " + name);
}

double lef_area(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw Error("cannot read " + path);
    // The SITE block ahead of the macro has a SIZE of its own.
    std::string line;
    bool in_macro = false;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string keyword, by, end;
        double width = 0, height = 0;
        if (!(fields >> keyword))
            continue;
        if (keyword == "MACRO")
            in_macro = true;
        if (in_macro && keyword == "SIZE") {
            if (!(fields >> width >> by >> height >> end) || by != "BY" || end != ";" || width <= 0 || height <= 0)
                throw Error(path + ": cannot read \"" + line + "\"");
            return width * height;
        }
    }
    throw Error(path + " has no SIZE line in a MACRO");
}

int drive_of(const std::string& cell) {
    const auto underscore = cell.rfind('_');
    if (underscore == std::string::npos || underscore + 1 == cell.size())
        return 1;
    const std::string tail = cell.substr(underscore + 1);
    if (!std::all_of(tail.begin(), tail.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }))
        return 1;
    const int drive = std::stoi(tail);
    if (drive < 1)
        throw Error(cell + " has drive " + tail);
    return drive;
}

double internal_energy(double supply_charge, double vdd, double leakage_power, double span, double load,
                       bool charges_load) {
    return -vdd * supply_charge - leakage_power * span - (charges_load ? load * vdd * vdd : 0);
}

// THE RUN
std::vector<LibraryModel> characterize(const CharacterizeOptions& options) {
    const SignoffConfig config = read_signoff_config(options.config);
    std::vector<std::string> names = config.cells;
    if (!options.only.empty()) {
        for (const std::string& name : options.only)
            if (std::find(names.begin(), names.end(), name) == names.end())
                throw Error(name + " is not a cell of " + options.config);
        names = options.only;
    }
    if (options.pdk_root.empty())
        throw Error("PDK_ROOT is not set, so the kit's models cannot be found");

    std::vector<CellPlan> plans;
    for (const std::string& name : names)
        plans.push_back(plan_cell(options, name));
    const std::vector<Corner>& corners = config.corners;

    // RUNS
    // Every side state of a data arc runs the whole grid, so a group's tables can hold its slowest
    // member at every point.
    std::vector<Run> runs;
    for (std::size_t corner = 0; corner < corners.size(); ++corner)
        for (std::size_t cell = 0; cell < plans.size(); ++cell) {
            runs.push_back({RunKind::Leakage, corner, cell, 0, 0, {}});
            const CellPlan& plan = plans[cell];
            for (std::size_t output = 0; output < plan.function.outputs.size(); ++output)
                if (!plan.function.outputs[output].three_state.empty())
                    runs.push_back({RunKind::OutputCapacitance, corner, cell, output, 0, {}});
            for (std::size_t arc = 0; arc < plan.arcs.size(); ++arc) {
                const int count = static_cast<int>(plan.arcs[arc].states.size());
                if (plan.arcs[arc].kind != ArcKind::Combinational) {
                    const bool enable = plan.arcs[arc].kind == ArcKind::ThreeStateEnable;
                    for (int state = 0; state < count; ++state)
                        runs.push_back({enable ? RunKind::Enable : RunKind::Disable, corner, cell, arc, state,
                                         enable ? full_grid(plan.grid) : slew_column(plan.grid)});
                    continue;
                }
                for (int state = 0; state < count; ++state)
                    runs.push_back({RunKind::Full, corner, cell, arc, state, full_grid(plan.grid)});
            }
        }

    Results results;
    std::size_t finished = 0, total = runs.size();
    auto progress = [&](const Job& job, double seconds) {
        ++finished;
        if (options.progress)
            *options.progress << "characterize [" << finished << "/" << total << "] " << job.label << ", "
                              << std::fixed << std::setprecision(1) << seconds << " s" << std::endl;
    };
    std::vector<Job> jobs;
    for (const Run& run : runs)
        jobs.push_back(make_job(run, plans, corners, options));
    const std::vector<std::string> logs = run_jobs(jobs, options.workers, progress);
    for (std::size_t k = 0; k < runs.size(); ++k) {
        const Run& run = runs[k];
        const std::string where = jobs[k].label + " (" + jobs[k].folder + ")";
        if (run.kind == RunKind::Leakage) {
            const int count = plans[run.cell].function.outputs.empty()
                                  ? 1
                                  : static_cast<int>(input_states(plans[run.cell].function).size());
            results.leakage[{run.corner, run.cell}] = parse_leakage_output(logs[k], count, where);
            continue;
        }
        const FullKey key{run.corner, run.cell, run.arc, run.state};
        if (run.kind == RunKind::OutputCapacitance) {
            const CellPlan& plan = plans[run.cell];
            const int count = static_cast<int>(off_states(plan.function, plan.function.outputs[run.arc].pin).size());
            results.output_charges[key] = parse_charge_output(logs[k], count, where);
            continue;
        }
        if (run.kind == RunKind::Enable || run.kind == RunKind::Disable) {
            const bool level = plans[run.cell].arcs[run.arc].states[run.state].level;
            if (run.kind == RunKind::Enable) {
                std::vector<EnableResult> points = parse_enable_output(logs[k], run.points, where);
                for (const EnableResult& point : points)
                    check_enable_levels(point, level, corners[run.corner].vdd, where);
                results.enables[key] = std::move(points);
            } else {
                std::vector<DisableResult> points = parse_disable_output(logs[k], run.points, where);
                for (const DisableResult& point : points)
                    check_disable_currents(point, level, where);
                results.disables[key] = std::move(points);
            }
            continue;
        }
        std::vector<PointResult> points = parse_arc_output(logs[k], run.points, where);
        const bool positive = plans[run.cell].arcs[run.arc].positive;
        for (const PointResult& point : points)
            check_levels(point, positive, corners[run.corner].vdd, where);
        results.fulls[key] = std::move(points);
    }

    // GROUPS
    std::map<std::tuple<std::size_t, std::size_t, std::size_t>, std::vector<StateGroup>> groups;
    for (std::size_t corner = 0; corner < corners.size(); ++corner)
        for (std::size_t cell = 0; cell < plans.size(); ++cell)
            for (std::size_t arc = 0; arc < plans[cell].arcs.size(); ++arc) {
                const ArcStates& states = plans[cell].arcs[arc];
                if (states.kind != ArcKind::Combinational)
                    continue;
                std::vector<StateDelays> delays;
                for (int state = 0; state < static_cast<int>(states.states.size()); ++state) {
                    const std::vector<PointResult>& points = results.fulls.at({corner, cell, arc, state});
                    const CellPlan& plan = plans[cell];
                    // Leakage does not enter the delay tables, so none is given here.
                    delays.push_back({state, edge_tables(points, plan, states, true, 0, 0, 0).delay,
                                      edge_tables(points, plan, states, false, 0, 0, 0).delay});
                }
                groups[{corner, cell, arc}] = group_states(delays);
            }

    // LIBRARIES
    std::vector<LibraryModel> libraries;
    for (std::size_t corner = 0; corner < corners.size(); ++corner) {
        const double vdd = corners[corner].vdd;
        LibraryModel library;
        library.name = "culvert_" + corners[corner].name;
        library.corner = corners[corner];
        for (std::size_t cell = 0; cell < plans.size(); ++cell) {
            const CellPlan& plan = plans[cell];
            CellModel model;
            model.name = plan.name;
            model.kind = plan.kind;
            model.area = plan.area;
            model.drive = drive_of(plan.name);
            model.function = plan.function;
            model.grid = plan.grid;

            // LEAKAGE
            const std::vector<double>& power = results.leakage.at({corner, cell});
            if (plan.function.outputs.empty()) {
                model.leakage.push_back({{}, "", 1e12 * power.at(0)});
            } else {
                const auto states = input_states(plan.function);
                for (std::size_t k = 0; k < states.size(); ++k) {
                    SideState state;
                    state.inputs = states[k];
                    model.leakage.push_back({states[k], state.when(), 1e12 * power.at(k)});
                }
            }

            // ARCS
            std::map<std::pair<std::string, std::string>, int> per_pin;
            for (std::size_t arc = 0; arc < plan.arcs.size(); ++arc)
                if (plan.arcs[arc].kind == ArcKind::Combinational)
                    per_pin[{plan.arcs[arc].pin, plan.arcs[arc].output}] +=
                        static_cast<int>(groups.at({corner, cell, arc}).size());

            std::map<std::string, std::vector<double>> rise_samples, fall_samples;  // pF, per pin
            auto sample = [&](const std::string& pin, bool rising, double charge) {
                (rising ? rise_samples : fall_samples)[pin].push_back(1e12 * (rising ? -charge : charge) / vdd);
            };
            const int centre = plan.grid.centre();
            for (std::size_t arc = 0; arc < plan.arcs.size(); ++arc) {
                const ArcStates& states = plan.arcs[arc];
                if (states.kind != ArcKind::Combinational) {
                    model.arcs.push_back(three_state_arc(results, plan, corner, cell, arc, vdd));
                    const bool enable_rising = enables_on_rise(states);
                    for (int state = 0; state < static_cast<int>(states.states.size()); ++state) {
                        const FullKey key{corner, cell, arc, state};
                        if (states.kind == ArcKind::ThreeStateEnable) {
                            for (const EnableResult& point : results.enables.at(key))
                                if (point.slew == centre && point.load == centre)
                                    sample(states.pin, enable_rising, point.pin);
                        } else {
                            for (const DisableResult& point : results.disables.at(key))
                                if (point.slew == centre)
                                    sample(states.pin, !enable_rising, point.pin);
                        }
                    }
                    continue;
                }
                for (const StateGroup& group : groups.at({corner, cell, arc})) {
                    TimingArc timing;
                    timing.pin = states.pin;
                    timing.output = states.output;
                    timing.kind = states.kind;
                    timing.positive = states.positive;
                    for (int member : group.members)
                        timing.states.push_back(states.states[member]);
                    if (per_pin.at({states.pin, states.output}) > 1)
                        timing.when = when_of(timing.states);

                    const std::string where = plan.name + " " + states.pin + " to " + states.output;
                    for (int member : group.members) {
                        const SideState& state = states.states[member];
                        const double low = leakage_of(results, plan, corner, cell, with_pin(state.inputs, states.pin, false));
                        const double high = leakage_of(results, plan, corner, cell, with_pin(state.inputs, states.pin, true));
                        const std::vector<PointResult>& points = results.fulls.at({corner, cell, arc, member});
                        raise_to(timing.rise, edge_tables(points, plan, states, true, vdd, low, high), where + " rise");
                        raise_to(timing.fall, edge_tables(points, plan, states, false, vdd, low, high), where + " fall");
                    }
                    timing.has_rise = timing.has_fall = true;
                    model.arcs.push_back(timing);
                }

                // Every full run of the pin gives its charge at the centre point.
                for (const auto& [key, points] : results.fulls) {
                    if (std::get<0>(key) != corner || std::get<1>(key) != cell || std::get<2>(key) != arc)
                        continue;
                    for (const PointResult& point : points)
                        if (point.slew == centre && point.load == centre) {
                            sample(states.pin, true, point.pin_first);
                            sample(states.pin, false, point.pin_second);
                        }
                }
            }
            // UNCONDITIONAL ARCS
            std::map<std::pair<std::string, std::string>, std::vector<TimingArc>> conditional;
            for (const TimingArc& timing : model.arcs)
                if (timing.kind == ArcKind::Combinational && !timing.when.empty())
                    conditional[{timing.pin, timing.output}].push_back(timing);
            for (const auto& [key, arcs] : conditional)
                model.arcs.push_back(unconditional_arc(arcs));

            // MAX LOAD
            for (const OutputFunction& output : plan.function.outputs)
                if (std::any_of(model.arcs.begin(), model.arcs.end(),
                                [&](const TimingArc& timing) { return timing.output == output.pin; }))
                    model.max_capacitance[output.pin] =
                        max_capacitance_of(model, output.pin, plan.grid.slews.back());

            auto mean_of = [](const std::vector<double>& values) {
                double sum = 0;
                for (double value : values)
                    sum += value;
                return sum / static_cast<double>(values.size());
            };
            for (const std::string& input : plan.function.inputs) {
                if (rise_samples[input].empty() || fall_samples[input].empty())
                    throw Error(plan.name + ": input " + input + " has no run to measure its capacitance at " +
                                corners[corner].name);
                const PinCapacitance mean{mean_of(rise_samples[input]), mean_of(fall_samples[input])};
                if (!(mean.rise > 0) || !(mean.fall > 0))
                    throw Error(plan.name + ": input " + input + " measures a capacitance of " +
                                std::to_string(mean.rise) + " pF rising and " + std::to_string(mean.fall) +
                                " pF falling at " + corners[corner].name);
                model.capacitance[input] = mean;
            }

            // THREE-STATE OUTPUTS
            for (std::size_t output = 0; output < plan.function.outputs.size(); ++output) {
                const std::string& pin = plan.function.outputs[output].pin;
                if (plan.function.outputs[output].three_state.empty())
                    continue;
                std::vector<double> rises, falls;
                for (const auto& [rise_charge, fall_charge] : results.output_charges.at({corner, cell, output, 0})) {
                    rises.push_back(1e12 * -rise_charge / vdd);
                    falls.push_back(1e12 * fall_charge / vdd);
                }
                const PinCapacitance mean{mean_of(rises), mean_of(falls)};
                if (!(mean.rise > 0) || !(mean.fall > 0))
                    throw Error(plan.name + ": output " + pin + " measures a capacitance of " +
                                std::to_string(mean.rise) + " pF rising and " + std::to_string(mean.fall) +
                                " pF falling with its driver off at " + corners[corner].name);
                model.capacitance[pin] = mean;
            }
            library.cells.push_back(model);
        }
        libraries.push_back(library);
    }
    return libraries;
}

}  // namespace culvert
