#include "characterize/groups.hpp"

#include <algorithm>
#include <cmath>
#include <tuple>

#include "geometry/base.hpp"

namespace culvert {

namespace {

bool near(double a, double b, double tolerance, double floor) {
    // The tiny extra keeps a difference of exactly the tolerance inside it despite rounding.
    const double allowed = std::max((tolerance + 1e-12) * std::max(std::fabs(a), std::fabs(b)), floor * (1 + 1e-12));
    return std::fabs(a - b) <= allowed;
}

bool near(const Table& a, const Table& b, double tolerance, double floor) {
    for (std::size_t i = 0; i < a.size(); ++i)
        for (std::size_t j = 0; j < a[i].size(); ++j)
            if (!near(a[i][j], b[i][j], tolerance, floor))
                return false;
    return true;
}

bool alike(const StateDelays& a, const StateDelays& b, double tolerance, double floor) {
    return near(a.rise, b.rise, tolerance, floor) && near(a.fall, b.fall, tolerance, floor);
}

// The delay at the largest slew and load, then the sum over the grid.
std::pair<double, double> slowness(const StateDelays& s) {
    double sum = 0;
    for (const Table* table : {&s.rise, &s.fall})
        for (const std::vector<double>& row : *table)
            for (double value : row)
                sum += value;
    return {std::max(s.rise.back().back(), s.fall.back().back()), sum};
}

void check_shape(const StateDelays& s, const StateDelays& first) {
    for (const Table* table : {&s.rise, &s.fall}) {
        if (table->empty() || table->size() != first.rise.size())
            throw Error("side state " + std::to_string(s.state) + " has delay tables of another size");
        for (std::size_t i = 0; i < table->size(); ++i)
            if ((*table)[i].empty() || (*table)[i].size() != first.rise[i].size())
                throw Error("side state " + std::to_string(s.state) + " has delay tables of another size");
    }
}

}  // namespace

std::vector<StateGroup> group_states(std::vector<StateDelays> states, double tolerance, double floor) {
    if (states.empty())
        throw Error("no side states to group");
    for (std::size_t a = 0; a < states.size(); ++a) {
        check_shape(states[a], states.front());
        for (std::size_t b = a + 1; b < states.size(); ++b)
            if (states[a].state == states[b].state)
                throw Error("side state " + std::to_string(states[a].state) + " is given twice");
    }

    std::sort(states.begin(), states.end(), [](const StateDelays& a, const StateDelays& b) {
        const auto [a_last, a_sum] = slowness(a);
        const auto [b_last, b_sum] = slowness(b);
        return std::make_tuple(-a_last, -a_sum, a.state) < std::make_tuple(-b_last, -b_sum, b.state);
    });

    std::vector<std::vector<const StateDelays*>> groups;
    for (const StateDelays& state : states) {
        auto home = std::find_if(groups.begin(), groups.end(), [&](const std::vector<const StateDelays*>& group) {
            return std::all_of(group.begin(), group.end(),
                               [&](const StateDelays* member) { return alike(*member, state, tolerance, floor); });
        });
        if (home == groups.end())
            groups.push_back({&state});
        else
            home->push_back(&state);
    }

    std::vector<StateGroup> result;
    for (const auto& group : groups) {
        StateGroup out;
        for (const StateDelays* member : group)
            out.members.push_back(member->state);
        result.push_back(out);
    }
    return result;
}

}  // namespace culvert
