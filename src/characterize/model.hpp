#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterize/config.hpp"
#include "characterize/function.hpp"

namespace culvert {

// The kit's slew index (ns) and, scaled to the cell's drive, its load index (pF).
struct TableGrid {
    std::vector<double> slews;
    std::vector<double> loads;

    static TableGrid for_drive(int drive);
    int centre() const { return static_cast<int>(slews.size()) / 2; }
};

using Table = std::vector<std::vector<double>>;  // [slew][load]

// Delay and transition in ns, energy in pJ, for the output's rising and falling edges.
struct EdgeTables {
    Table delay, transition, energy;
};

struct TimingArc {
    std::string pin;
    std::string output;
    ArcKind kind = ArcKind::Combinational;
    bool positive = true;
    bool non_unate = false;         // both input edges give each output edge
    std::string when;               // empty where one arc covers every side state of the pin
    std::vector<SideState> states;  // the side states that the arc stands for
    bool has_rise = false, has_fall = false;
    EdgeTables rise, fall;
};

struct PinCapacitance {
    double rise = 0, fall = 0;  // pF, charge over swing with the input rising or falling
};

struct LeakageState {
    std::map<std::string, bool> inputs;
    std::string when;
    double power = 0;  // pW
};

struct CellModel {
    std::string name;
    std::string kind;  // logic, tap or fill
    double area = 0;   // um2
    int drive = 0;
    CellFunction function;
    TableGrid grid;
    std::vector<TimingArc> arcs;
    std::map<std::string, PinCapacitance> capacitance;
    std::vector<LeakageState> leakage;
    std::map<std::string, double> max_capacitance;  // pF, per timed output

    double leakage_average() const;
};

struct LibraryModel {
    std::string name;  // culvert_CORNER
    Corner corner;
    std::vector<CellModel> cells;
};

// A when condition for a set of full side states: the common literals where the set is a whole
// cube of the free inputs, else the states joined by |.
std::string when_of(const std::vector<SideState>& states);

// The sdf_cond of a when written by when_of: "!A0&A1" gives "A0 == 1'b0 && A1 == 1'b1".
std::string sdf_cond_of(const std::string& when);

// Raises every table of target to source at each point where source is larger. An empty target takes
// source whole.
void raise_to(EdgeTables& target, const EdgeTables& source, const std::string& where);

// The arc without a condition beside the conditional groups of one pin and output. Each of its tables is
// the largest over the groups at every point, and it is non_unate where the groups differ in sense.
TimingArc unconditional_arc(const std::vector<TimingArc>& groups);

// The largest load (pF) at which every output edge of every arc to the output, except the disable arcs,
// keeps its slew within max_transition at the largest input slew. It is found between grid loads by
// linear interpolation and rounded down to 0.01 fF, and is the last load where no edge reaches the limit.
double max_capacitance_of(const CellModel& cell, const std::string& output, double max_transition);

}  // namespace culvert
