#include "characterize/screen.hpp"

#include <algorithm>
#include <cmath>
#include <tuple>

#include "geometry/base.hpp"

namespace culvert {

namespace {

bool near(double a, double b, double tolerance) {
    // The tiny extra keeps a difference of exactly the tolerance inside it despite rounding.
    return std::fabs(a - b) <= (tolerance + 1e-12) * std::max(std::fabs(a), std::fabs(b));
}

bool alike(const ScreenedState& a, const ScreenedState& b, double tolerance) {
    return near(a.centre_rise, b.centre_rise, tolerance) && near(a.centre_fall, b.centre_fall, tolerance) &&
           near(a.corner_rise, b.corner_rise, tolerance) && near(a.corner_fall, b.corner_fall, tolerance);
}

double slowness(const ScreenedState& s) { return std::max(s.corner_rise, s.corner_fall); }

}  // namespace

std::vector<StateGroup> group_states(std::vector<ScreenedState> screened, double tolerance) {
    if (screened.empty())
        throw Error("no side states to group");
    for (std::size_t a = 0; a < screened.size(); ++a)
        for (std::size_t b = a + 1; b < screened.size(); ++b)
            if (screened[a].state == screened[b].state)
                throw Error("side state " + std::to_string(screened[a].state) + " is screened twice");

    std::sort(screened.begin(), screened.end(), [](const ScreenedState& a, const ScreenedState& b) {
        return std::make_tuple(-slowness(a), -std::max(a.centre_rise, a.centre_fall), a.state) <
               std::make_tuple(-slowness(b), -std::max(b.centre_rise, b.centre_fall), b.state);
    });

    std::vector<std::vector<const ScreenedState*>> groups;
    for (const ScreenedState& state : screened) {
        auto home = std::find_if(groups.begin(), groups.end(), [&](const std::vector<const ScreenedState*>& group) {
            return std::all_of(group.begin(), group.end(),
                               [&](const ScreenedState* member) { return alike(*member, state, tolerance); });
        });
        if (home == groups.end())
            groups.push_back({&state});
        else
            home->push_back(&state);
    }

    std::vector<StateGroup> result;
    for (const auto& group : groups) {
        StateGroup out;
        const ScreenedState* rise = group.front();
        const ScreenedState* fall = group.front();
        for (const ScreenedState* member : group) {
            out.members.push_back(member->state);
            if (std::make_tuple(member->corner_rise, member->centre_rise, -member->state) >
                std::make_tuple(rise->corner_rise, rise->centre_rise, -rise->state))
                rise = member;
            if (std::make_tuple(member->corner_fall, member->centre_fall, -member->state) >
                std::make_tuple(fall->corner_fall, fall->centre_fall, -fall->state))
                fall = member;
        }
        out.slowest_rise = rise->state;
        out.slowest_fall = fall->state;
        result.push_back(out);
    }
    return result;
}

}  // namespace culvert
