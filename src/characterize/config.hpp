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

// The part of a signoff configuration that characterisation needs, with every included file read.
struct SignoffConfig {
    std::string path;
    std::vector<std::string> cells;
    std::vector<Corner> corners;  // in the order the files give them, includes first

    const Corner& corner(const std::string& name) const;
    const Corner& typical() const;  // the one tt corner
};

// Paths in the files are relative to root, the project's folder.
SignoffConfig read_signoff_config(const std::string& path, const std::string& root = ".");

}  // namespace culvert
