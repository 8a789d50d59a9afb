#include "characterize/model.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>

#include "geometry/base.hpp"

namespace culvert {

TableGrid TableGrid::for_drive(int drive) {
    if (drive < 1)
        throw Error("a drive of " + std::to_string(drive) + " has no load index");
    TableGrid grid;
    grid.slews = {0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074};

    // The kit's load index is 0.001 pF, then fixed shares of 0.3 pF per unit of drive.
    grid.loads.push_back(0.001);
    for (double share : {0.078, 0.13, 0.216, 0.36, 0.6, 1.0})
        grid.loads.push_back(share * 0.3 * drive);
    return grid;
}

double CellModel::leakage_average() const {
    if (leakage.empty())
        throw Error(name + " has no leakage states");
    double sum = 0;
    for (const LeakageState& state : leakage)
        sum += state.power;
    return sum / static_cast<double>(leakage.size());
}

std::string when_of(const std::vector<SideState>& states) {
    if (states.empty())
        throw Error("a when condition needs at least one side state");
    const std::map<std::string, bool>& first = states.front().inputs;
    for (const SideState& state : states) {
        if (state.inputs.size() != first.size() ||
            !std::equal(first.begin(), first.end(), state.inputs.begin(),
                        [](const auto& a, const auto& b) { return a.first == b.first; }))
            throw Error("side states over different inputs cannot share a when");
    }

    std::set<std::map<std::string, bool>> distinct;
    for (const SideState& state : states)
        distinct.insert(state.inputs);

    // Inputs that keep one level over the set, and whether the set is every combination of the rest.
    std::map<std::string, bool> fixed;
    std::size_t free_count = 0;
    for (const auto& [pin, level] : first) {
        const bool constant = std::all_of(distinct.begin(), distinct.end(),
                                          [&](const std::map<std::string, bool>& s) { return s.at(pin) == level; });
        if (constant)
            fixed[pin] = level;
        else
            ++free_count;
    }
    if (free_count < 63 && distinct.size() == (std::size_t{1} << free_count)) {
        SideState cube;
        cube.inputs = fixed;
        return cube.when();
    }

    std::string text;
    for (const std::map<std::string, bool>& inputs : distinct) {
        SideState state;
        state.inputs = inputs;
        text += (text.empty() ? "(" : "|(") + state.when() + ")";
    }
    return text;
}

// SDF CONDITIONS
std::string sdf_cond_of(const std::string& when) {
    if (when.empty())
        throw Error("an empty when has no sdf_cond");
    std::vector<std::string> terms;
    std::size_t start = 0;
    while (start <= when.size()) {
        const std::size_t bar = std::min(when.find('|', start), when.size());
        std::string term = when.substr(start, bar - start);
        if (term.size() >= 2 && term.front() == '(' && term.back() == ')')
            term = term.substr(1, term.size() - 2);
        std::string text;
        std::size_t from = 0;
        while (from <= term.size()) {
            const std::size_t ampersand = std::min(term.find('&', from), term.size());
            std::string literal = term.substr(from, ampersand - from);
            const bool low = !literal.empty() && literal.front() == '!';
            if (low)
                literal.erase(0, 1);
            if (literal.empty() || !std::all_of(literal.begin(), literal.end(), [](char c) {
                    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
                }))
                throw Error("cannot write an sdf_cond for the when \"" + when + "\"");
            text += (text.empty() ? "" : " && ") + literal + " == 1'b" + (low ? "0" : "1");
            from = ampersand + 1;
        }
        terms.push_back(text);
        start = bar + 1;
    }
    if (terms.size() == 1)
        return terms.front();
    std::string text;
    for (const std::string& term : terms)
        text += (text.empty() ? "(" : " || (") + term + ")";
    return text;
}

// GREATEST TABLES
namespace {

void raise_to(Table& target, const Table& source, const std::string& where) {
    if (target.empty()) {
        target = source;
        return;
    }
    if (source.size() != target.size())
        throw Error(where + ": the tables differ in size");
    for (std::size_t i = 0; i < source.size(); ++i) {
        if (source[i].size() != target[i].size())
            throw Error(where + ": the tables differ in size");
        for (std::size_t j = 0; j < source[i].size(); ++j)
            target[i][j] = std::max(target[i][j], source[i][j]);
    }
}

}  // namespace

void raise_to(EdgeTables& target, const EdgeTables& source, const std::string& where) {
    raise_to(target.delay, source.delay, where);
    raise_to(target.transition, source.transition, where);
    raise_to(target.energy, source.energy, where);
}

// UNCONDITIONAL ARCS

TimingArc unconditional_arc(const std::vector<TimingArc>& groups) {
    if (groups.empty())
        throw Error("an unconditional arc needs at least one group");
    const TimingArc& first = groups.front();
    const std::string where = first.pin + " to " + first.output;
    TimingArc arc;
    arc.pin = first.pin;
    arc.output = first.output;
    arc.kind = first.kind;
    arc.positive = first.positive;
    for (const TimingArc& group : groups) {
        if (group.pin != arc.pin || group.output != arc.output || group.kind != arc.kind)
            throw Error(where + ": a group of " + group.pin + " to " + group.output + " cannot join it");
        if (group.kind != ArcKind::Combinational)
            throw Error(where + ": only combinational groups have an unconditional arc");
        if (group.non_unate || group.positive != arc.positive)
            arc.non_unate = true;
        arc.states.insert(arc.states.end(), group.states.begin(), group.states.end());
        if (group.has_rise)
            raise_to(arc.rise, group.rise, where + " rise");
        if (group.has_fall)
            raise_to(arc.fall, group.fall, where + " fall");
        arc.has_rise = arc.has_rise || group.has_rise;
        arc.has_fall = arc.has_fall || group.has_fall;
    }
    return arc;
}

// MAX LOAD
double max_capacitance_of(const CellModel& cell, const std::string& output, double max_transition) {
    const std::vector<double>& loads = cell.grid.loads;
    if (loads.empty() || cell.grid.slews.empty())
        throw Error(cell.name + " has no table grid");
    if (!(max_transition > 0))
        throw Error(cell.name + ": a max_transition of " + std::to_string(max_transition) + " ns");
    const std::size_t last = cell.grid.slews.size() - 1;

    double limit = loads.back();
    bool found = false;
    for (const TimingArc& arc : cell.arcs) {
        if (arc.output != output || arc.kind == ArcKind::ThreeStateDisable)
            continue;
        for (const bool rise : {true, false}) {
            if (!(rise ? arc.has_rise : arc.has_fall))
                continue;
            const Table& table = (rise ? arc.rise : arc.fall).transition;
            const std::string where = cell.name + " " + arc.pin + " to " + output + (rise ? " rise" : " fall");
            if (table.size() != cell.grid.slews.size() || table[last].size() != loads.size())
                throw Error(where + ": the transition table does not fit the grid");
            const std::vector<double>& row = table[last];
            for (double value : row)
                if (!std::isfinite(value))
                    throw Error(where + ": the transition table holds a value that is not finite");
            found = true;
            if (!(row[0] <= max_transition))
                throw Error(where + ": the slew at the smallest load is " + std::to_string(row[0]) +
                            " ns, past the max_transition of " + std::to_string(max_transition) + " ns");
            for (std::size_t j = 1; j < loads.size(); ++j) {
                if (row[j] <= max_transition)
                    continue;
                const double share = (max_transition - row[j - 1]) / (row[j] - row[j - 1]);
                limit = std::min(limit, loads[j - 1] + share * (loads[j] - loads[j - 1]));
                break;
            }
        }
    }
    if (!found)
        throw Error(cell.name + ": output " + output + " has no arc with a slew table");
    // The small offset keeps a grid load such as 1.2 pF from rounding down a step.
    return std::floor(limit * 1e5 + 1e-6) / 1e5;
}

}  // namespace culvert
