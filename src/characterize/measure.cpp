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

// The values of every "point I J ..." line with the given count of values, one line for each expected
// grid point and nothing else, in the order of expected.
std::vector<std::vector<double>> point_rows(const std::string& text, const std::vector<std::pair<int, int>>& expected,
                                            std::size_t values, const std::string& run) {
    refuse_failures(text, run);
    std::map<std::pair<int, int>, std::vector<double>> found;
    for (const auto& [number, words] : rows_of(text, "point")) {
        if (words.size() != values + 3)
            throw Error(run + ": line " + std::to_string(number) + " has " + std::to_string(words.size() - 1) +
                        " fields after \"point\", not " + std::to_string(values + 2));
        const std::pair<int, int> key{index_of(words[1], run, number), index_of(words[2], run, number)};
        std::vector<double> row;
        for (std::size_t k = 0; k < values; ++k)
            row.push_back(value_of(words[3 + k], run, number));
        if (!found.emplace(key, row).second)
            throw Error(run + ": grid point (" + words[1] + ", " + words[2] + ") is reported twice");
    }

    std::vector<std::vector<double>> results;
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

// The values of every "state K ..." line, one line for each of count states.
std::vector<std::vector<double>> state_rows(const std::string& text, int count, std::size_t values,
                                            const std::string& run) {
    refuse_failures(text, run);
    std::vector<std::vector<double>> rows(count);
    std::vector<bool> seen(count, false);
    for (const auto& [number, words] : rows_of(text, "state")) {
        if (words.size() != values + 2)
            throw Error(run + ": line " + std::to_string(number) + " has " + std::to_string(words.size() - 1) +
                        " fields after \"state\", not " + std::to_string(values + 1));
        const int state = index_of(words[1], run, number);
        if (state >= count)
            throw Error(run + ": state " + words[1] + " was not run");
        if (seen[state])
            throw Error(run + ": state " + words[1] + " is reported twice");
        seen[state] = true;
        for (std::size_t k = 0; k < values; ++k)
            rows[state].push_back(value_of(words[2 + k], run, number));
    }
    for (int state = 0; state < count; ++state)
        if (!seen[state])
            throw Error(run + ": no result for state " + std::to_string(state));
    return rows;
}

}  // namespace

std::vector<PointResult> parse_arc_output(const std::string& text, const std::vector<std::pair<int, int>>& expected,
                                          const std::string& run) {
    const std::vector<std::vector<double>> rows = point_rows(text, expected, 13, run);
    std::vector<PointResult> results;
    for (std::size_t n = 0; n < rows.size(); ++n) {
        PointResult point;
        point.slew = expected[n].first;
        point.load = expected[n].second;
        double* values[] = {&point.delay_first,  &point.transition_first, &point.delay_second, &point.transition_second,
                            &point.supply_first, &point.supply_second,    &point.pin_first,    &point.pin_second,
                            &point.span_first,   &point.span_second,      &point.level_start,  &point.level_middle,
                            &point.level_end};
        for (std::size_t k = 0; k < 13; ++k)
            *values[k] = rows[n][k];
        results.push_back(point);
    }
    return results;
}

std::vector<EnableResult> parse_enable_output(const std::string& text,
                                             const std::vector<std::pair<int, int>>& expected, const std::string& run) {
    const std::vector<std::vector<double>> rows = point_rows(text, expected, 7, run);
    std::vector<EnableResult> results;
    for (std::size_t n = 0; n < rows.size(); ++n) {
        const std::vector<double>& v = rows[n];
        results.push_back({expected[n].first, expected[n].second, v[0], v[1], v[2], v[3], v[4], v[5], v[6]});
    }
    return results;
}

std::vector<DisableResult> parse_disable_output(const std::string& text,
                                               const std::vector<std::pair<int, int>>& expected,
                                               const std::string& run) {
    const std::vector<std::vector<double>> rows = point_rows(text, expected, 5, run);
    std::vector<DisableResult> results;
    for (std::size_t n = 0; n < rows.size(); ++n) {
        const std::vector<double>& v = rows[n];
        results.push_back({expected[n].first, expected[n].second, v[0], v[1], v[2], v[3], v[4]});
    }
    return results;
}

std::vector<std::pair<double, double>> parse_charge_output(const std::string& text, int count, const std::string& run) {
    std::vector<std::pair<double, double>> charges;
    for (const std::vector<double>& row : state_rows(text, count, 2, run))
        charges.emplace_back(row[0], row[1]);
    return charges;
}

std::vector<double> parse_leakage_output(const std::string& text, int count, const std::string& run) {
    std::vector<double> power;
    for (const std::vector<double>& row : state_rows(text, count, 1, run))
        power.push_back(row[0]);
    return power;
}

}  // namespace culvert
