#pragma once

#include <vector>

#include "characterize/model.hpp"

namespace culvert {

// The delay tables of one side state over the whole grid, for the output's rising and falling edges (ns).
struct StateDelays {
    int state = 0;  // its place in the arc's list of side states
    Table rise, fall;
};

// States whose delays lie within tolerance of each other's at every grid point, slowest first.
struct StateGroup {
    std::vector<int> members;
};

// Two delays are near when they differ by at most the tolerance of the larger or by the floor (ns),
// whichever allows more. The floor keeps delays close to zero at large slews from splitting every group.
// Groups are formed slowest first, each state joining the first group whose every member it is near at
// every grid point on both edges. The result does not depend on the order in which the states are given.
std::vector<StateGroup> group_states(std::vector<StateDelays> states, double tolerance = 0.05, double floor = 0.002);

}  // namespace culvert
