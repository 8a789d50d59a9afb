#pragma once

#include <string>
#include <vector>

namespace culvert {

// Placement of one cell: devices on gate columns and the pin column of each port.
// Columns count from 0 at the left; even columns are diffusion, odd ones are gates.
struct SymDevice {
    std::string name;
    char band = 'n';    // 'n' or 'p'
    int column = 1;     // first gate column; a device with ng fingers takes ng gate columns
    bool flip = false;  // drain on the left of the first finger instead of source
    int line = 0;
};

struct SymPin {
    std::string net;
    int column = 0;
    int line = 0;
};

// The Metal1 tracks on which a contacted diffusion column gets its contacts.
struct SymContacts {
    int column = 0;
    char band = 'n';
    std::vector<int> tracks;
    int line = 0;
};

// The track and layer that a net prefers.
struct SymRoute {
    std::string net;
    std::string layer;  // poly or metal1 on a channel track, metal2 on a signal track
    int track = 0;
    int line = 0;
};

// A poly contact on a diffusion column in the channel, joining the split gates on either side.
struct SymBridge {
    int column = 0;
    int track = 0;
    int line = 0;
};

struct SymCell {
    std::string name;
    std::string kind = "logic";  // logic, tap or fill
    int sites = 0;               // width of a tap or fill cell, or the least width of a logic cell
    std::vector<int> metal2;     // tracks on which the router may run Metal2
    std::vector<SymDevice> devices;
    std::vector<SymPin> pins;
    std::vector<SymContacts> contacts;
    std::vector<SymRoute> routes;
    std::vector<SymBridge> bridges;

    std::string source;
    int line = 0;        // the cell line
    int kind_line = 0;   // the kind line, or the cell line without one
    int sites_line = 0;  // the sites line, or the cell line without one
    int metal2_line = 0;

    std::string where(int at) const { return source + ":" + std::to_string(at) + ": "; }
};

SymCell read_sym(const std::string& path);
SymCell parse_sym(const std::string& text, const std::string& source_name);

}  // namespace culvert
