#pragma once

#include <vector>

namespace culvert {

// The delays of one side state at the two screened grid points, for the output's rising and
// falling edges (ns).
struct ScreenedState {
    int state = 0;  // its place in the arc's list of side states
    double centre_rise = 0, centre_fall = 0;
    double corner_rise = 0, corner_fall = 0;
};

// States whose four delays all lie within tolerance of each other's, and the members whose rise and
// fall tables stand for the group: the slowest at the largest grid point, then at the centre.
struct StateGroup {
    std::vector<int> members;  // states, slowest first
    int slowest_rise = 0;
    int slowest_fall = 0;
};

// Groups are formed slowest first, each state joining the first group whose every member it is
// within tolerance of. The result does not depend on the order in which the states are given.
std::vector<StateGroup> group_states(std::vector<ScreenedState> screened, double tolerance = 0.05);

}  // namespace culvert
