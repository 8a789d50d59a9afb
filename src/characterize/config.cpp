#include "characterize/config.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>

#include <toml++/toml.hpp>

#include "geometry/base.hpp"

namespace culvert {

namespace {

namespace fs = std::filesystem;

std::string place(const std::string& path, const toml::node& node) {
    return path + ":" + std::to_string(node.source().begin.line) + ": ";
}

double number(const toml::table& table, const char* key, const std::string& path) {
    const toml::node* node = table.get(key);
    if (!node || !(node->is_floating_point() || node->is_integer()))
        throw Error(place(path, table) + "corner needs a number for " + key);
    const double value = node->value<double>().value();
    if (!std::isfinite(value))
        throw Error(place(path, *node) + "corner has " + key + " = " + std::to_string(value) + ", not a finite number");
    return value;
}

void read_file(const std::string& path, const std::string& root, SignoffConfig& config, std::set<std::string>& seen) {
    const std::string canonical = fs::weakly_canonical(fs::path(root) / path).string();
    if (!seen.insert(canonical).second)
        throw Error(path + ": included twice");

    toml::table table;
    try {
        table = toml::parse_file(canonical);
    } catch (const toml::parse_error& error) {
        throw Error(path + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
    }

    // INCLUDES FIRST
    if (const toml::node* include = table.get("include")) {
        std::vector<std::string> names;
        if (const auto* text = include->as_string())
            names.push_back(text->get());
        else if (const auto* list = include->as_array())
            for (const toml::node& item : *list) {
                if (!item.is_string())
                    throw Error(place(path, item) + "include lists a non-string");
                names.push_back(item.as_string()->get());
            }
        else
            throw Error(place(path, *include) + "include must be a path or a list of paths");
        for (const std::string& name : names)
            read_file(name, root, config, seen);
    }

    // CORNERS
    // A later file may name a corner again to add its Liberty, but may not change its conditions.
    if (const toml::node* corners = table.get("corner")) {
        const toml::array* list = corners->as_array();
        if (!list)
            throw Error(place(path, *corners) + "corner must be an array of tables");
        for (const toml::node& item : *list) {
            const toml::table* entry = item.as_table();
            if (!entry || !entry->get_as<std::string>("name"))
                throw Error(place(path, item) + "a corner without a name");
            Corner corner;
            corner.name = entry->get_as<std::string>("name")->get();
            const bool conditions = entry->contains("process") || entry->contains("vdd") || entry->contains("temp");
            auto known = std::find_if(config.corners.begin(), config.corners.end(),
                                      [&](const Corner& other) { return other.name == corner.name; });
            if (known != config.corners.end()) {
                if (conditions)
                    throw Error(place(path, item) + "corner " + corner.name + " is defined twice");
                continue;
            }
            const auto* process = entry->get_as<std::string>("process");
            if (!process)
                throw Error(place(path, item) + "corner " + corner.name + " has no process");
            corner.process = process->get();
            corner.vdd = number(*entry, "vdd", path);
            corner.temp = number(*entry, "temp", path);
            if (corner.vdd <= 0)
                throw Error(place(path, item) + "corner " + corner.name + " has a supply of " +
                            std::to_string(corner.vdd) + " V");
            config.corners.push_back(corner);
        }
    }

    // SPECIFICATION ROWS
    if (const toml::node* specs = table.get("spec")) {
        const toml::array* list = specs->as_array();
        if (!list)
            throw Error(place(path, *specs) + "spec must be an array of tables");
        for (const toml::node& item : *list) {
            const toml::table* entry = item.as_table();
            if (!entry)
                throw Error(place(path, item) + "spec must be an array of tables");
            SpecRow row;
            auto text = [&](const char* key, std::string& into, bool needed) {
                const toml::node* node = entry->get(key);
                if (!node) {
                    if (needed)
                        throw Error(place(path, item) + "a spec row without " + key);
                    return;
                }
                if (!node->is_string())
                    throw Error(place(path, *node) + "spec " + key + " must be a string");
                into = node->as_string()->get();
            };
            text("name", row.name, true);
            text("figure", row.figure, true);
            text("cell", row.cell, false);
            text("about", row.about, false);
            text("unit", row.unit, false);
            for (const char* key : {"min", "max"})
                if (const toml::node* node = entry->get(key)) {
                    if (!(node->is_floating_point() || node->is_integer()) ||
                        !std::isfinite(node->value<double>().value()))
                        throw Error(place(path, *node) + "spec " + row.name + " needs a finite number for " + key);
                    (std::string(key) == "min" ? row.min : row.max) = node->value<double>().value();
                    (std::string(key) == "min" ? row.has_min : row.has_max) = true;
                }
            if (const toml::node* node = entry->get("stretch")) {
                if (!node->is_boolean())
                    throw Error(place(path, *node) + "spec " + row.name + " has a stretch that is not true or false");
                row.stretch = node->as_boolean()->get();
            }
            for (const SpecRow& other : config.specs)
                if (other.name == row.name)
                    throw Error(place(path, item) + "spec row " + row.name + " is defined twice");
            config.specs.push_back(row);
        }
    }

    // CELLS
    if (const toml::table* library = table.get_as<toml::table>("library"))
        if (const toml::node* cells = library->get("cells")) {
            const toml::array* list = cells->as_array();
            if (!list)
                throw Error(place(path, *cells) + "cells must be a list of names");
            for (const toml::node& item : *list) {
                if (!item.is_string())
                    throw Error(place(path, item) + "cells lists a non-string");
                config.cells.push_back(item.as_string()->get());
            }
        }
}

}  // namespace

const Corner& SignoffConfig::corner(const std::string& name) const {
    for (const Corner& corner : corners)
        if (corner.name == name)
            return corner;
    throw Error(path + " has no corner " + name);
}

const Corner& SignoffConfig::typical() const {
    const Corner* found = nullptr;
    for (const Corner& corner : corners)
        if (corner.process == "tt") {
            if (found)
                throw Error(path + " has more than one tt corner (" + found->name + ", " + corner.name + ")");
            found = &corner;
        }
    if (!found)
        throw Error(path + " has no tt corner");
    return *found;
}

SignoffConfig read_signoff_config(const std::string& path, const std::string& root) {
    SignoffConfig config;
    config.path = path;
    std::set<std::string> seen;
    read_file(path, root, config, seen);
    if (config.corners.empty())
        throw Error(path + " and its includes define no corner");
    if (config.cells.empty())
        throw Error(path + " and its includes list no cells");
    return config;
}

}  // namespace culvert
