#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "characterize/measure.hpp"
#include "characterize/model.hpp"

namespace culvert {

struct CharacterizeOptions {
    std::string config;           // signoff/culvert.toml
    std::string cells = "cells";  // cells/NAME/NAME.{cdl,sym,function}
    std::string build = "build";  // reads extracted/ and lef/, runs in characterize/
    std::string pdk_root;
    int workers = 1;
    std::vector<std::string> only;  // a subset of the configuration's cells; empty for all
    std::ostream* progress = nullptr;
};

// Every cell of the configuration at every corner of it, one library per corner.
std::vector<LibraryModel> characterize(const CharacterizeOptions& options);

// The ports of the subckt NAME in an extracted netlist, in order.
std::vector<std::string> netlist_ports(const std::string& path, const std::string& name);

// The area of a cell from the SIZE line of its LEF, in um2.
double lef_area(const std::string& path);

// The drive in a cell's name (culvert_inv_2 gives 2); a name without one has drive 1.
int drive_of(const std::string& cell);

// The state with the largest delay among those that qualify; -1 where none does.
int slowest_state(const std::vector<double>& delays, const std::vector<bool>& qualifies);

// A data arc's output must stand within 1% of VDD of its rail at the start and the end of each half of
// the run, or the half was too short for the load and its figures would be cut off.
void check_levels(const PointResult& point, bool positive, double vdd, const std::string& label);

// An enable run's output must start at the other rail and end at its level, within 1% of VDD.
void check_enable_levels(const EnableResult& point, bool level, double vdd, const std::string& label);

// A disable run's held output must first carry the driver's current in the sense of its level,
// and at the end less than a tenth of it.
void check_disable_currents(const DisableResult& point, bool level, const std::string& label);

// The energy of one edge with the leakage and, where the cell charges it, the load taken out (J).
double internal_energy(double supply_charge, double vdd, double leakage_power, double span, double load,
                       bool charges_load);

}  // namespace culvert
