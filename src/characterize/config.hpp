#pragma once

#include <string>
#include <vector>

namespace culvert {

struct Corner {
    std::string name;
    std::string process;  // tt, ss, ff, sf or fs
    double vdd = 0;
    double temp = 0;
};

// A row of the specification table, which a bench's figure must meet at every corner.
struct SpecRow {
    std::string name;
    std::string cell;    // empty where the row holds no one cell
    std::string figure;  // BENCH.NAME
    std::string about;
    std::string unit;
    bool has_min = false, has_max = false;
    double min = 0, max = 0;
    bool stretch = false;  // printed, gates nothing
};

// The part of a signoff configuration that characterisation needs, with every included file read.
struct SignoffConfig {
    std::string path;
    std::vector<std::string> cells;
    std::vector<Corner> corners;  // in the order the files give them, includes first
    std::vector<SpecRow> specs;

    const Corner& corner(const std::string& name) const;
    const Corner& typical() const;  // the one tt corner
};

// Paths in the files are relative to root, the project's folder.
SignoffConfig read_signoff_config(const std::string& path, const std::string& root = ".");

}  // namespace culvert
