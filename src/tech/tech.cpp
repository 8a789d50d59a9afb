#include "tech/tech.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>

#include <boost/json/src.hpp>

namespace culvert {

namespace {

// A garbled rule is kept as NaN and only reported when it is asked for, because the kit's
// own rule file carries placeholders ("LBE_h": "No value") for rules it does not define.
constexpr double kGarbled = std::numeric_limits<double>::quiet_NaN();

// Text between <tag> and </tag> inside one block, or empty if absent.
std::string element_text(const std::string& block, const std::string& tag) {
    const std::string open = "<" + tag + ">";
    const std::string close = "</" + tag + ">";
    const auto start = block.find(open);
    if (start == std::string::npos)
        return {};
    const auto body = start + open.size();
    const auto end = block.find(close, body);
    if (end == std::string::npos)
        return {};

    std::string text = block.substr(body, end - body);
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return {};
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

// Reads the leading "N/D" of a layer source, so "1/0@1" gives layer 1, datatype 0.
bool parse_source(const std::string& source, GdsLayer& layer) {
    std::size_t position = 0;
    auto read_number = [&](int& number) {
        const std::size_t start = position;
        long long value = 0;
        while (position < source.size() && std::isdigit(static_cast<unsigned char>(source[position]))) {
            value = value * 10 + (source[position] - '0');
            if (value > 65535)
                return false;
            ++position;
        }
        number = static_cast<int>(value);
        return position > start;
    };

    if (!read_number(layer.number))
        return false;
    if (position >= source.size() || source[position] != '/')
        return false;
    ++position;
    return read_number(layer.datatype);
}

}  // namespace

Tech Tech::load(const std::string& rules_path, const std::string& layers_path) {
    const std::string rules_text = read_text(rules_path, "rules file");
    const std::string layers_text = read_text(layers_path, "layer file");
    return parse(rules_text, layers_text, rules_path, layers_path);
}

Tech Tech::parse(const std::string& rules_text, const std::string& layers_text,
                 const std::string& rules_name, const std::string& layers_name) {
    Tech tech;
    tech.rules_source_ = rules_name;
    tech.layers_source_ = layers_name;

    // RULES
    boost::json::error_code error;
    const boost::json::value document = boost::json::parse(rules_text, error);
    if (error)
        throw Error("rules file " + rules_name + " is not valid JSON (" + error.message() + ")");
    const boost::json::object* top = document.if_object();
    const boost::json::value* rules = top ? top->if_contains("drc_rules") : nullptr;
    if (!rules || !rules->is_object())
        throw Error("rules file " + rules_name + " has no \"drc_rules\" object");

    for (const auto& entry : rules->get_object()) {
        const std::string name(entry.key());
        double number = kGarbled;
        if (entry.value().is_number()) {
            number = entry.value().to_number<double>();
            if (!std::isfinite(number) || number < 0)
                number = kGarbled;
        }
        tech.rules_[name] = number;
    }

    // LAYERS
    const std::string open = "<properties>";
    std::size_t position = 0;
    while ((position = layers_text.find(open, position)) != std::string::npos) {
        const std::size_t body = position + open.size();
        const std::size_t end = std::min(layers_text.find(open, body),
                                         layers_text.find("</properties>", body));
        const std::string block = layers_text.substr(body, end - body);
        position = body;

        const std::string name = element_text(block, "name");
        GdsLayer layer;
        if (name.empty() || !parse_source(element_text(block, "source"), layer))
            continue;
        tech.layers_.emplace(name, layer);
    }
    if (tech.layers_.empty())
        throw Error("layer file " + layers_name + " holds no layers");

    return tech;
}

double Tech::value(const std::string& name) const {
    const auto found = rules_.find(name);
    if (found == rules_.end())
        throw Error("rule " + name + " is absent from " + rules_source_);
    if (std::isnan(found->second))
        throw Error("rule " + name + " in " + rules_source_ + " is garbled (not a non-negative number)");
    return found->second;
}

Coord Tech::rule(const std::string& name) const {
    return to_nm(value(name));
}

bool Tech::has_rule(const std::string& name) const {
    const auto found = rules_.find(name);
    return found != rules_.end() && !std::isnan(found->second);
}

void Tech::require(const std::vector<std::string>& names) const {
    for (const std::string& name : names)
        value(name);
}

GdsLayer Tech::layer(const std::string& name) const {
    const auto found = layers_.find(name);
    if (found == layers_.end())
        throw Error("layer " + name + " is absent from " + layers_source_);
    return found->second;
}

}  // namespace culvert
