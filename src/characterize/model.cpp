#include "characterize/model.hpp"

#include <algorithm>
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

}  // namespace culvert
