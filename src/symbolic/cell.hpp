#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry/layout.hpp"
#include "netlist/cdl.hpp"
#include "symbolic/sym.hpp"
#include "symbolic/template.hpp"
#include "tech/tech.hpp"

namespace culvert {

enum Band { kNmos = 0, kPmos = 1 };

struct GateSite {
    bool present = false;
    std::string device;
    std::string net;
    Coord length = 0;
    Coord poly_lo = 0, poly_hi = 0;
};

struct DiffusionSite {
    bool present = false;
    std::string net;
    bool contacted = false;
    bool rail_tied = false;  // the strap runs into the rail of its band
    bool left_gate = false, right_gate = false;
    Coord left_lo = 0, left_hi = 0, right_lo = 0, right_hi = 0;  // Activ beside each gate
    std::vector<Coord> contacts;                                 // centres
    std::vector<int> contact_rows;                               // given by the .sym, else empty
    Coord strap_lo = 0, strap_hi = 0;
    int row_lo = 0, row_hi = -1;  // grid rows that the strap holds
};

struct Column {
    bool gate = false;
    GateSite gates[2];
    DiffusionSite diffusions[2];
};

// A poly contact on a diffusion column in the channel, with the poly to the gates on either side.
struct Bridge {
    int column = 0;
    int row = 0;
    std::string net;
};

struct RouteHint {
    std::string net;
    std::string layer;  // poly, metal1 or metal2
    int row = 0;
    std::string where;  // the .sym line, for messages
};

struct SymbolicCell {
    std::string name;
    std::string kind;
    int least_sites = 0;
    Template grid;
    std::vector<Column> columns;
    std::vector<std::string> nets;
    std::map<std::string, int> pin_columns;
    std::vector<Pin> pins;
    std::vector<Bridge> bridges;
    std::vector<RouteHint> hints;
    std::vector<int> metal2_tracks;

    static constexpr const char* kGround = "VSS";
    static constexpr const char* kPower = "VDD";
};

// The least finger that holds a diffusion contact on a track of its band (0.51 um on track 2 or 10).
Coord least_finger_for_contact(const Template& grid, const Tech& tech, int band, int row);

SymbolicCell build_symbolic(const Subckt& schematic, const SymCell& placement, const Template& grid,
                            const Tech& tech);

}  // namespace culvert
