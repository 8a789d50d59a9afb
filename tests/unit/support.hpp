#pragma once

#include <boost/test/unit_test.hpp>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "geometry/base.hpp"
#include "symbolic/template.hpp"
#include "tech/tech.hpp"

namespace culvert::testing {

inline std::string source_path(const std::string& relative) {
    return std::string(CULVERT_SOURCE_DIR) + "/" + relative;
}

// The message of the culvert::Error that the action throws; a case without one fails.
template <typename Action>
std::string error_of(Action action) {
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    BOOST_ERROR("no culvert::Error was thrown");
    return {};
}

inline bool holds(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

// The kit's rule and layer files; a missing PDK_ROOT or file fails the case.
inline std::string kit_tech_folder() {
    const char* root = std::getenv("PDK_ROOT");
    BOOST_REQUIRE_MESSAGE(root && *root, "PDK_ROOT must name the PDK directory");
    return std::string(root) + "/ihp-sg13g2/libs.tech/klayout/tech/";
}

inline Tech kit_tech() {
    const std::string folder = kit_tech_folder();
    const std::string rules = folder + "drc/rule_decks/sg13g2_tech_default.json";
    const std::string layers = folder + "sg13g2.lyp";
    BOOST_REQUIRE_MESSAGE(std::filesystem::is_regular_file(rules), "missing " << rules);
    BOOST_REQUIRE_MESSAGE(std::filesystem::is_regular_file(layers), "missing " << layers);
    Tech tech = Tech::load(rules, layers);
    tech.require(Template::required_rules());
    return tech;
}

}  // namespace culvert::testing
