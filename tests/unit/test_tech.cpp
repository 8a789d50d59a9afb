#define BOOST_TEST_MODULE test_tech
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <cstdlib>
#include <filesystem>
#include <string>

#include "tech/tech.hpp"

using culvert::Tech;

using namespace culvert::testing;

namespace {

const std::string kCases = std::string(CULVERT_SOURCE_DIR) + "/tests/cases/tech/";

Tech load_case(const std::string& rules) {
    return Tech::load(kCases + rules, kCases + "layers.lyp");
}

}  // namespace

BOOST_AUTO_TEST_CASE(kit_files_load) {
    const char* root = std::getenv("PDK_ROOT");
    BOOST_REQUIRE_MESSAGE(root && *root, "PDK_ROOT must name the PDK directory");
    const std::string tech_dir = std::string(root) + "/ihp-sg13g2/libs.tech/klayout/tech/";
    const std::string rules = tech_dir + "drc/rule_decks/sg13g2_tech_default.json";
    const std::string layers = tech_dir + "sg13g2.lyp";
    BOOST_REQUIRE_MESSAGE(std::filesystem::is_regular_file(rules), "missing " << rules);
    BOOST_REQUIRE_MESSAGE(std::filesystem::is_regular_file(layers), "missing " << layers);

    const Tech tech = Tech::load(rules, layers);
    BOOST_TEST(tech.rule("M1_b") == 180);
    BOOST_TEST(tech.rule("Cnt_a") == 160);
    BOOST_TEST(tech.value("M1_d") == 0.09);
    BOOST_TEST(tech.layer("Metal1.pin").number == 8);
    BOOST_TEST(tech.layer("Metal1.pin").datatype == 2);
    BOOST_TEST(tech.layer("Activ.drawing").number == 1);
    BOOST_TEST(tech.layer("Activ.drawing").datatype == 0);
}

BOOST_AUTO_TEST_CASE(small_files_load) {
    const Tech tech = load_case("rules.json");
    BOOST_TEST(tech.rule("M1_b") == 180);
    BOOST_TEST(tech.has_rule("M1_a"));
    BOOST_TEST(!tech.has_rule("M2_a"));
    BOOST_TEST(tech.layer("Activ.drawing").number == 1);
    BOOST_TEST(tech.layer("Metal2.drawing").number == 10);
    BOOST_CHECK_NO_THROW(tech.require({"M1_a", "M1_b", "Cnt_a"}));
}

BOOST_AUTO_TEST_CASE(absent_names_fail) {
    const Tech tech = load_case("rules.json");
    const std::string rule = error_of([&] { tech.rule("M2_b"); });
    BOOST_TEST(holds(rule, "M2_b"));
    BOOST_TEST(holds(rule, "rules.json"));
    BOOST_TEST(holds(error_of([&] { tech.value("M2_d"); }), "M2_d"));
    BOOST_TEST(holds(error_of([&] { tech.layer("TopMetal2.drawing"); }), "TopMetal2.drawing"));
}

BOOST_AUTO_TEST_CASE(missing_file_fails) {
    const std::string path = kCases + "nokit.json";
    BOOST_TEST(holds(error_of([&] { Tech::load(path, kCases + "layers.lyp"); }), path));
    const std::string layers = kCases + "nokit.lyp";
    BOOST_TEST(holds(error_of([&] { Tech::load(kCases + "rules.json", layers); }), layers));
}

BOOST_AUTO_TEST_CASE(missing_rule_fails) {
    const Tech tech = load_case("missing_rule.json");
    const std::string message = error_of([&] { tech.require({"M1_a", "M1_b", "M1_c"}); });
    BOOST_TEST(holds(message, "M1_b"));
    BOOST_TEST(!holds(message, "M1_c"));
}

BOOST_AUTO_TEST_CASE(garbled_rule_fails) {
    for (const std::string name : {"garbled_word.json", "garbled_negative.json"}) {
        BOOST_TEST_CONTEXT(name) {
            const Tech tech = load_case(name);
            const std::string message = error_of([&] { tech.require({"M1_a", "M1_b"}); });
            BOOST_TEST(holds(message, "M1_b"));
            BOOST_TEST(holds(message, "garbled"));
            BOOST_TEST(holds(message, name));
            BOOST_TEST(!tech.has_rule("M1_b"));
        }
    }
}

BOOST_AUTO_TEST_CASE(garbled_json_fails) {
    BOOST_TEST(holds(error_of([] { load_case("broken.json"); }), "broken.json"));
    BOOST_TEST(holds(error_of([] { load_case("no_rules.json"); }), "drc_rules"));
}
