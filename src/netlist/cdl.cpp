#include "netlist/cdl.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace culvert {

namespace {

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return {};
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

// Joins "w = 1u" and "w= 1u" into "w=1u" so every parameter is one field.
std::string close_equals(const std::string& text) {
    std::string result;
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] == '=') {
            while (!result.empty() && std::isspace(static_cast<unsigned char>(result.back())))
                result.pop_back();
            result += '=';
            while (i + 1 < text.size() && std::isspace(static_cast<unsigned char>(text[i + 1])))
                ++i;
        } else {
            result += text[i];
        }
    }
    return result;
}

struct Statement {
    std::string text;
    int line = 0;
};

class Reader {
public:
    explicit Reader(const std::string& source_name) : source_name_(source_name) {}

    Netlist read(const std::string& text);

private:
    [[noreturn]] void fail(int line, const std::string& what) const {
        throw Error(source_name_ + ":" + std::to_string(line) + ": " + what);
    }

    void statement(const Statement& statement);
    void pin_info(const std::string& text, int line);
    void device(const std::vector<std::string>& fields, int line);
    Coord length(const std::string& keyword, const std::string& text, int line) const;
    int count(const std::string& keyword, const std::string& text, int line) const;

    std::string source_name_;
    Netlist netlist_;
    Subckt* open_ = nullptr;
    int open_line_ = 0;
    bool ended_ = false;
};

Netlist Reader::read(const std::string& text) {
    std::istringstream stream(text);
    std::string raw;
    Statement pending;
    bool have_pending = false;
    int number = 0;

    while (std::getline(stream, raw) && !ended_) {
        ++number;
        const std::string line = trim(raw);
        if (line.empty())
            continue;

        if (line[0] == '+') {
            if (!have_pending)
                fail(number, "continuation line with nothing to continue");
            pending.text += " " + line.substr(1);
            continue;
        }

        // A plain comment may sit between a statement and its continuation, but *.PININFO
        // belongs to the .SUBCKT before it, so that statement is finished first.
        const bool is_comment = line[0] == '*';
        const bool is_pininfo = is_comment && lower_case(words_of(line)[0]) == "*.pininfo";
        if (is_comment && !is_pininfo)
            continue;

        if (have_pending) {
            statement(pending);
            have_pending = false;
            if (ended_)
                break;
        }

        if (is_pininfo) {
            pin_info(line, number);
            continue;
        }
        pending = {line, number};
        have_pending = true;
    }
    if (have_pending && !ended_)
        statement(pending);

    if (open_)
        fail(open_line_, "subckt " + open_->name + " has no .ENDS");
    return std::move(netlist_);
}

void Reader::pin_info(const std::string& text, int line) {
    const std::vector<std::string> fields = words_of(text);
    if (!open_)
        fail(line, "*.PININFO outside a subckt");

    for (std::size_t i = 1; i < fields.size(); ++i) {
        const std::string& entry = fields[i];
        const auto colon = entry.rfind(':');
        if (colon == std::string::npos || colon == 0 || colon + 2 != entry.size())
            fail(line, "cannot read pin direction \"" + entry + "\"");
        const std::string pin = entry.substr(0, colon);
        const char direction = static_cast<char>(std::toupper(static_cast<unsigned char>(entry[colon + 1])));
        if (direction != 'I' && direction != 'O' && direction != 'B')
            fail(line, "pin " + pin + " has unknown direction '" + entry.substr(colon + 1) + "'");
        if (std::find(open_->ports.begin(), open_->ports.end(), pin) == open_->ports.end())
            fail(line, "*.PININFO names " + pin + ", which is not a port of " + open_->name);
        open_->directions[pin] = direction;
    }
}

void Reader::statement(const Statement& statement) {
    const std::vector<std::string> fields = words_of(close_equals(statement.text));
    const std::string keyword = lower_case(fields[0]);

    // DOT STATEMENTS
    if (keyword == ".subckt") {
        if (open_)
            fail(statement.line, ".SUBCKT inside subckt " + open_->name + ", which has no .ENDS");
        if (fields.size() < 2)
            fail(statement.line, ".SUBCKT without a name");
        const std::string& name = fields[1];
        if (netlist_.subckts.count(name))
            fail(statement.line, "subckt " + name + " is defined twice");

        Subckt subckt;
        subckt.name = name;
        subckt.source = source_name_;
        subckt.line = statement.line;
        for (std::size_t i = 2; i < fields.size(); ++i) {
            if (fields[i].find('=') != std::string::npos)
                fail(statement.line, "subckt parameter \"" + fields[i] + "\" is not supported");
            subckt.ports.push_back(fields[i]);
        }
        open_ = &netlist_.subckts.emplace(name, std::move(subckt)).first->second;
        open_line_ = statement.line;
        return;
    }
    if (keyword == ".ends") {
        if (!open_)
            fail(statement.line, ".ENDS without .SUBCKT");
        if (fields.size() > 2 || (fields.size() == 2 && fields[1] != open_->name))
            fail(statement.line, ".ENDS does not match subckt " + open_->name);
        open_ = nullptr;
        return;
    }
    if (keyword == ".end") {
        ended_ = true;
        return;
    }
    if (keyword[0] == '.')
        fail(statement.line, "unsupported statement " + fields[0]);

    // ELEMENTS
    if (keyword[0] != 'm')
        fail(statement.line, "unknown element " + fields[0] + " (only MOS devices are read)");
    if (!open_)
        fail(statement.line, "device " + fields[0] + " is outside a subckt");
    device(fields, statement.line);
}

void Reader::device(const std::vector<std::string>& fields, int line) {
    std::size_t positional = 0;
    while (positional < fields.size() && fields[positional].find('=') == std::string::npos)
        ++positional;
    if (positional != 6)
        fail(line, "MOS device " + fields[0] + " needs name, drain, gate, source, bulk and model, found " +
                       std::to_string(positional) + " fields");

    Device device;
    device.name = fields[0];
    device.drain = fields[1];
    device.gate = fields[2];
    device.source = fields[3];
    device.bulk = fields[4];
    device.model = fields[5];
    device.line = line;

    bool have_width = false, have_length = false;
    for (std::size_t i = positional; i < fields.size(); ++i) {
        const auto equals = fields[i].find('=');
        if (equals == std::string::npos)
            fail(line, "field \"" + fields[i] + "\" of " + device.name + " follows the parameters");
        const std::string keyword = lower_case(fields[i].substr(0, equals));
        const std::string text = fields[i].substr(equals + 1);

        if (keyword == "w") {
            device.w = length(keyword, text, line);
            have_width = true;
        } else if (keyword == "l") {
            device.l = length(keyword, text, line);
            have_length = true;
        } else if (keyword == "ng") {
            device.ng = count(keyword, text, line);
        } else if (keyword == "m") {
            device.m = count(keyword, text, line);
        } else {
            fail(line, "unknown parameter \"" + keyword + "\" on " + device.name);
        }
    }
    if (!have_width || !have_length)
        fail(line, device.name + " has no " + std::string(have_width ? "l" : "w"));

    for (const Device& other : open_->devices)
        if (other.name == device.name)
            fail(line, "device " + device.name + " is defined twice in " + open_->name);
    open_->devices.push_back(std::move(device));
}

Coord Reader::length(const std::string& keyword, const std::string& text, int line) const {
    double metres = 0;
    try {
        metres = parse_spice_number(text);
    } catch (const Error&) {
        fail(line, "cannot read " + keyword + "=" + text);
    }
    const double nanometres = metres * 1e9;
    if (!(nanometres >= 0.5) || nanometres > 1e12)
        fail(line, keyword + "=" + text + " is out of range");
    return static_cast<Coord>(std::llround(nanometres));
}

int Reader::count(const std::string& keyword, const std::string& text, int line) const {
    double number = 0;
    try {
        number = parse_spice_number(text);
    } catch (const Error&) {
        fail(line, "cannot read " + keyword + "=" + text);
    }
    if (number < 1 || number > 100000 || number != std::floor(number))
        fail(line, keyword + "=" + text + " is not a positive whole number");
    return static_cast<int>(number);
}

}  // namespace

// DEVICES AND SUBCKTS
bool Device::is_nmos() const {
    return lower_case(model) == "sg13_lv_nmos";
}

bool Device::is_pmos() const {
    return lower_case(model) == "sg13_lv_pmos";
}

const Device& Subckt::device(const std::string& device_name) const {
    for (const Device& device : devices)
        if (device.name == device_name)
            return device;
    throw Error("subckt " + name + " has no device " + device_name);
}

std::vector<std::string> Subckt::nets() const {
    std::vector<std::string> result;
    std::set<std::string> seen;
    auto add = [&](const std::string& net) {
        if (seen.insert(net).second)
            result.push_back(net);
    };

    for (const std::string& port : ports)
        add(port);
    for (const Device& device : devices) {
        add(device.drain);
        add(device.gate);
        add(device.source);
        add(device.bulk);
    }
    return result;
}

const Subckt& Netlist::get(const std::string& name) const {
    const auto found = subckts.find(name);
    if (found == subckts.end())
        throw Error("subckt " + name + " is absent from the netlist");
    return found->second;
}

// READING
Netlist parse_cdl(const std::string& text, const std::string& source_name) {
    return Reader(source_name).read(text);
}

Netlist read_cdl(const std::string& path) {
    return parse_cdl(read_text(path, "netlist"), path);
}

}  // namespace culvert
