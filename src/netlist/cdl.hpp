#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry/base.hpp"

namespace culvert {

struct Device {
    std::string name;
    std::string drain, gate, source, bulk;
    std::string model;
    Coord w = 0;  // total width over all fingers, nm
    Coord l = 0;
    int ng = 1;
    int m = 1;
    int line = 0;

    bool is_nmos() const;
    bool is_pmos() const;
    Coord finger_width() const { return w / ng; }
};

struct Subckt {
    std::string name;
    std::string source;  // file that defines it
    int line = 0;        // its .SUBCKT line
    std::vector<std::string> ports;
    std::map<std::string, char> directions;  // from *.PININFO: 'I', 'O' or 'B'
    std::vector<Device> devices;

    const Device& device(const std::string& name) const;
    std::vector<std::string> nets() const;  // ports first, then inner nets in order of appearance
    std::string place(int at) const { return source + ":" + std::to_string(at); }
    std::string where(int at) const { return place(at) + ": "; }
};

struct Netlist {
    std::map<std::string, Subckt> subckts;
    const Subckt& get(const std::string& name) const;
};

Netlist read_cdl(const std::string& path);
Netlist parse_cdl(const std::string& text, const std::string& source_name);

}  // namespace culvert
