#include "geometry/base.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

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

}  // namespace culvert
