#include "geometry/base.hpp"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <utility>

namespace culvert {

Coord to_nm(double micrometres) {
    return static_cast<Coord>(std::llround(micrometres * 1000.0));
}

std::string format_um(Coord nanometres) {
    const bool negative = nanometres < 0;
    const Coord magnitude = negative ? -nanometres : nanometres;
    std::string text = std::to_string(magnitude / 1000);
    Coord fraction = magnitude % 1000;
    if (fraction != 0) {
        char digits[8];
        std::snprintf(digits, sizeof digits, "%03lld", static_cast<long long>(fraction));
        std::string tail(digits);
        while (!tail.empty() && tail.back() == '0')
            tail.pop_back();
        text += "." + tail;
    }
    return negative ? "-" + text : text;
}

Coord snap_up(Coord value, Coord grid) {
    Coord remainder = ((value % grid) + grid) % grid;
    return remainder == 0 ? value : value + grid - remainder;
}

Coord snap_down(Coord value, Coord grid) {
    Coord remainder = ((value % grid) + grid) % grid;
    return value - remainder;
}

std::string lower_case(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> words_of(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

std::string read_text(const std::string& path, const std::string& what) {
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw Error("cannot read " + what + " " + path);
    std::ostringstream text;
    text << stream.rdbuf();
    if (stream.bad())
        throw Error("cannot read " + what + " " + path);
    return text.str();
}

// NUMBERS
namespace {

// The decimal at the start of text and where it stops. The mantissa and exponent are scanned here,
// because from_chars alone would take "inf", "nan" and hex digits.
std::pair<double, std::size_t> leading_decimal(const std::string& text) {
    const char* begin = text.data();
    const char* end = begin + text.size();
    const char* cursor = begin;
    if (cursor < end && (*cursor == '+' || *cursor == '-'))
        ++cursor;
    int digits = 0;
    while (cursor < end && std::isdigit(static_cast<unsigned char>(*cursor)))
        ++cursor, ++digits;
    if (cursor < end && *cursor == '.') {
        ++cursor;
        while (cursor < end && std::isdigit(static_cast<unsigned char>(*cursor)))
            ++cursor, ++digits;
    }
    if (digits == 0)
        throw Error("cannot read number \"" + text + "\"");
    if (cursor < end && (*cursor == 'e' || *cursor == 'E')) {
        const char* exponent = cursor + 1;
        if (exponent < end && (*exponent == '+' || *exponent == '-'))
            ++exponent;
        if (exponent < end && std::isdigit(static_cast<unsigned char>(*exponent))) {
            cursor = exponent;
            while (cursor < end && std::isdigit(static_cast<unsigned char>(*cursor)))
                ++cursor;
        }
    }

    const char* number_begin = *begin == '+' ? begin + 1 : begin;
    double value = 0;
    const auto [stop, status] = std::from_chars(number_begin, cursor, value);
    if (status != std::errc() || stop != cursor)
        throw Error("cannot read number \"" + text + "\"");
    return {value, static_cast<std::size_t>(cursor - begin)};
}

}  // namespace

double parse_plain_number(const std::string& text) {
    const auto [value, used] = leading_decimal(text);
    if (used != text.size())
        throw Error("cannot read number \"" + text + "\"");
    return value;
}

double parse_spice_number(const std::string& text) {
    const auto [value, used] = leading_decimal(text);
    const std::string suffix = lower_case(text.substr(used));
    if (suffix.empty())
        return value;
    if (suffix == "meg")
        return value * 1e6;
    if (suffix.size() == 1) {
        switch (suffix[0]) {
        case 'f': return value * 1e-15;
        case 'p': return value * 1e-12;
        case 'n': return value * 1e-9;
        case 'u': return value * 1e-6;
        case 'm': return value * 1e-3;
        case 'k': return value * 1e3;
        default: break;
        }
    }
    throw Error("cannot read number \"" + text + "\"");
}

}  // namespace culvert
