#pragma once

#include <string>
#include <vector>

#include "route/grid.hpp"

namespace culvert {

struct RouteResult {
    std::vector<std::vector<int>> nodes;  // per net, every node it was given by the search
    int passes = 0;
};

class Router {
public:
    static constexpr int kPassLimit = 50;
    static constexpr int kHistoryStep = 20;

    explicit Router(Grid& grid, int pass_limit = kPassLimit);

    // Routes every net, longest bounding box first, ripping up blockers for at most pass_limit passes.
    // A net that cannot be routed stops the run with its name.
    RouteResult run();

private:
    bool route_net(int net, std::vector<int>& claimed, std::vector<int>& used);
    std::vector<int> blockers(int net);
    std::vector<int> order() const;

    Grid& grid_;
    int pass_limit_;
    std::vector<int> history_;  // extra cost on nodes that have been fought over
};

}  // namespace culvert
