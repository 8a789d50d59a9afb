#include "characterize/measure.hpp"

#include <cmath>
#include <map>
#include <sstream>

#include "geometry/base.hpp"
#include "netlist/cdl.hpp"

namespace culvert {

namespace {

// A failed measure leaves its name unset, so ngspice echoes an empty field and prints one of these.
void refuse_failures(const std::string& text, const std::string& run) {
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind("Error", 0) == 0 || line.find(" failed!") != std::string::npos ||
            line.find("Simulation interrupted") != std::string::npos)
            throw Error(run + ": ngspice reports \"" + line + "\"");
}

double value_of(const std::string& word, const std::string& run, int number) {
    double value = 0;
    try {
        value = parse_spice_number(word);
    } catch (const Error&) {
        throw Error(run + ": line " + std::to_string(number) + " has \"" + word + "\" where a number belongs");
    }
    if (!std::isfinite(value))
        throw Error(run + ": line " + std::to_string(number) + " has a value that is not finite");
    return value;
}

int index_of(const std::string& word, const std::string& run, int number) {
    const double value = value_of(word, run, number);
    if (value < 0 || value != std::floor(value))
        throw Error(run + ": line " + std::to_string(number) + " has \"" + word + "\" where an index belongs");
    return static_cast<int>(value);
}

struct Row {
    int line = 0;
    std::vector<std::string> words;
};

// The lines whose first word is keyword, with their line numbers.
std::vector<Row> rows_of(const std::string& text, const std::string& keyword) {
    std::vector<Row> rows;
    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        std::vector<std::string> words = words_of(line);
        if (!words.empty() && words[0] == keyword)
            rows.push_back({number, std::move(words)});
    }
    return rows;
}

}  // namespace

std::vector<PointResult> parse_arc_output(const std::string& text, const std::vector<std::pair<int, int>>& expected,
                                          const std::string& run) {
    refuse_failures(text, run);
    std::map<std::pair<int, int>, PointResult> found;
    for (const auto& [number, words] : rows_of(text, "point")) {
        if (words.size() != 16)
            throw Error(run + ": line " + std::to_string(number) + " has " + std::to_string(words.size() - 1) +
                        " fields after \"point\", not 15");

        PointResult point;
        point.slew = index_of(words[1], run, number);
        point.load = index_of(words[2], run, number);
        double* values[] = {&point.delay_first,  &point.transition_first, &point.delay_second, &point.transition_second,
                            &point.supply_first, &point.supply_second,    &point.pin_first,    &point.pin_second,
                            &point.span_first,   &point.span_second,      &point.level_start,  &point.level_middle,
                            &point.level_end};
        for (std::size_t k = 0; k < 13; ++k)
            *values[k] = value_of(words[3 + k], run, number);
        if (!found.emplace(std::make_pair(point.slew, point.load), point).second)
            throw Error(run + ": grid point (" + words[1] + ", " + words[2] + ") is reported twice");
    }

    std::vector<PointResult> results;
    for (const auto& key : expected) {
        const auto hit = found.find(key);
        if (hit == found.end())
            throw Error(run + ": no result for grid point (" + std::to_string(key.first) + ", " +
                        std::to_string(key.second) + ")");
        results.push_back(hit->second);
        found.erase(hit);
    }
    if (!found.empty())
        throw Error(run + ": a result for grid point (" + std::to_string(found.begin()->first.first) + ", " +
                    std::to_string(found.begin()->first.second) + "), which was not run");
    return results;
}

std::vector<double> parse_leakage_output(const std::string& text, int count, const std::string& run) {
    refuse_failures(text, run);
    std::vector<double> power(count, 0);
    std::vector<bool> seen(count, false);
    for (const auto& [number, words] : rows_of(text, "state")) {
        if (words.size() != 3)
            throw Error(run + ": line " + std::to_string(number) + " is not \"state K POWER\"");
        const int state = index_of(words[1], run, number);
        if (state >= count)
            throw Error(run + ": state " + words[1] + " was not run");
        if (seen[state])
            throw Error(run + ": state " + words[1] + " is reported twice");
        seen[state] = true;
        power[state] = value_of(words[2], run, number);
    }
    for (int state = 0; state < count; ++state)
        if (!seen[state])
            throw Error(run + ": no result for state " + std::to_string(state));
    return power;
}

}  // namespace culvert
