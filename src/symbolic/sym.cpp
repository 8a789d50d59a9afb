#include "symbolic/sym.hpp"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>

#include "geometry/base.hpp"

namespace culvert {

namespace {

int parse_count(const std::string& word, const std::string& where) {
    try {
        std::size_t used = 0;
        int value = std::stoi(word, &used);
        if (used == word.size() && value >= 0)
            return value;
    } catch (const std::exception&) {
    }
    throw Error(where + "'" + word + "' is not a whole number");
}

// Track numbers from words[first] on, in order, each at most once.
std::vector<int> parse_tracks(const std::vector<std::string>& words, std::size_t first, const std::string& where) {
    std::vector<int> tracks;
    for (std::size_t k = first; k < words.size(); ++k) {
        const int track = parse_count(words[k], where);
        if (std::find(tracks.begin(), tracks.end(), track) != tracks.end())
            throw Error(where + "track " + words[k] + " is given twice");
        tracks.push_back(track);
    }
    std::sort(tracks.begin(), tracks.end());
    return tracks;
}

}  // namespace

SymCell read_sym(const std::string& path) {
    return parse_sym(read_text(path, "the symbolic cell"), path);
}

SymCell parse_sym(const std::string& text, const std::string& source_name) {
    SymCell cell;
    cell.source = source_name;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    std::set<std::string> devices, pins;

    while (std::getline(lines, line)) {
        ++number;
        const std::string where = source_name + ":" + std::to_string(number) + ": ";
        if (auto hash = line.find('#'); hash != std::string::npos)
            line.erase(hash);
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.empty())
            continue;

        const std::string& key = words[0];
        if (key == "cell" && words.size() == 2) {
            if (!cell.name.empty())
                throw Error(where + "a second cell line");
            cell.name = words[1];
            cell.line = number;
        } else if (key == "kind" && words.size() == 2) {
            if (words[1] != "logic" && words[1] != "tap" && words[1] != "fill")
                throw Error(where + "kind must be logic, tap or fill, not '" + words[1] + "'");
            cell.kind = words[1];
            cell.kind_line = number;
        } else if (key == "sites" && words.size() == 2) {
            cell.sites = parse_count(words[1], where);
            cell.sites_line = number;
        } else if (key == "metal2" && words.size() >= 2) {
            if (cell.metal2_line != 0)
                throw Error(where + "a second metal2 line");
            cell.metal2_line = number;
            if (words.size() == 2 && words[1] == "no")
                continue;
            if (words[1] == "yes")
                throw Error(where + "a metal2 line names the tracks that Metal2 may use, or says no");
            cell.metal2 = parse_tracks(words, 1, where);
        } else if (key == "device" && (words.size() == 4 || (words.size() == 5 && words[4] == "flip"))) {
            SymDevice device;
            device.name = words[1];
            if (words[2] != "n" && words[2] != "p")
                throw Error(where + "band must be n or p, not '" + words[2] + "'");
            device.band = words[2][0];
            device.column = parse_count(words[3], where);
            if (device.column % 2 != 1)
                throw Error(where + "device " + device.name + " starts on column " + words[3] +
                            ", which is a diffusion column (gates are odd)");
            device.flip = words.size() == 5;
            device.line = number;
            if (!devices.insert(device.name).second)
                throw Error(where + "device " + device.name + " is placed twice");
            cell.devices.push_back(device);
        } else if (key == "pin" && words.size() == 3) {
            SymPin pin{words[1], parse_count(words[2], where), number};
            if (!pins.insert(pin.net).second)
                throw Error(where + "pin " + pin.net + " is given twice");
            cell.pins.push_back(pin);
        } else if (key == "contacts" && words.size() >= 4) {
            SymContacts contacts;
            contacts.column = parse_count(words[1], where);
            if (contacts.column % 2 != 0)
                throw Error(where + "contacts on column " + words[1] + ", which is a gate column (diffusion is even)");
            if (words[2] != "n" && words[2] != "p")
                throw Error(where + "band must be n or p, not '" + words[2] + "'");
            contacts.band = words[2][0];
            contacts.tracks = parse_tracks(words, 3, where);
            contacts.line = number;
            for (const SymContacts& other : cell.contacts)
                if (other.column == contacts.column && other.band == contacts.band)
                    throw Error(where + "column " + words[1] + " of band " + words[2] + " already has its contacts");
            cell.contacts.push_back(contacts);
        } else if (key == "route" && words.size() == 4) {
            if (words[2] != "poly" && words[2] != "metal1" && words[2] != "metal2")
                throw Error(where + "a route layer must be poly, metal1 or metal2, not '" + words[2] + "'");
            SymRoute route{words[1], words[2], parse_count(words[3], where), number};
            for (const SymRoute& other : cell.routes)
                if (other.net == route.net)
                    throw Error(where + "net " + route.net + " already has a route");
            cell.routes.push_back(route);
        } else if (key == "bridge" && words.size() == 3) {
            SymBridge bridge{parse_count(words[1], where), parse_count(words[2], where), number};
            if (bridge.column % 2 != 0)
                throw Error(where + "a bridge on column " + words[1] + ", which is a gate column (diffusion is even)");
            for (const SymBridge& other : cell.bridges)
                if (other.column == bridge.column && other.track == bridge.track)
                    throw Error(where + "the bridge on column " + words[1] + ", track " + words[2] + " is given twice");
            cell.bridges.push_back(bridge);
        } else {
            throw Error(where + "cannot read '" + line + "'");
        }
    }

    if (cell.name.empty())
        throw Error(source_name + ": no cell line");
    if (cell.kind_line == 0)
        cell.kind_line = cell.line;
    if (cell.sites_line == 0)
        cell.sites_line = cell.line;
    return cell;
}

}  // namespace culvert
