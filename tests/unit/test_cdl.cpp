#define BOOST_TEST_MODULE test_cdl
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <string>
#include <vector>

#include "netlist/cdl.hpp"

using namespace culvert;

using namespace culvert::testing;

namespace {

const std::string kCases = std::string(CULVERT_SOURCE_DIR) + "/tests/cases/cdl/";

}  // namespace

BOOST_AUTO_TEST_CASE(small_subckt_reads) {
    const Netlist netlist = read_cdl(kCases + "nand2.cdl");
    const Subckt& nand = netlist.get("nand2");

    BOOST_TEST(nand.ports == (std::vector<std::string>{"Y", "A", "B", "VDD", "VSS"}),
               boost::test_tools::per_element());
    BOOST_TEST(nand.nets() == (std::vector<std::string>{"Y", "A", "B", "VDD", "VSS", "mid"}),
               boost::test_tools::per_element());
    BOOST_TEST(nand.directions.at("A") == 'I');
    BOOST_TEST(nand.directions.at("Y") == 'O');
    BOOST_TEST(nand.directions.at("VDD") == 'B');
    BOOST_TEST(nand.devices.size() == 4u);

    const Device& mn0 = nand.device("MN0");
    BOOST_TEST(mn0.w == 740);
    BOOST_TEST(mn0.l == 130);
    BOOST_TEST(mn0.is_nmos());
    BOOST_TEST(!mn0.is_pmos());
    BOOST_TEST(mn0.line == 5);

    const Device& mn1 = nand.device("MN1");  // continued on the next line
    BOOST_TEST(mn1.w == 1480);
    BOOST_TEST(mn1.ng == 2);
    BOOST_TEST(mn1.m == 2);
    BOOST_TEST(mn1.finger_width() == 740);

    BOOST_TEST(nand.device("MP0").w == 1120);
    BOOST_TEST(nand.device("MP0").is_pmos());
    BOOST_TEST(nand.device("mp1").w == 1120);
    BOOST_TEST(nand.device("mp1").ng == 1);
    BOOST_TEST(nand.device("mp1").m == 1);
}

BOOST_AUTO_TEST_CASE(spice_numbers) {
    BOOST_TEST(parse_spice_number("740.00n") == 740e-9, boost::test_tools::tolerance(1e-12));
    BOOST_TEST(parse_spice_number("1.12u") == 1.12e-6, boost::test_tools::tolerance(1e-12));
    BOOST_TEST(parse_spice_number("2e-6") == 2e-6, boost::test_tools::tolerance(1e-12));
    BOOST_TEST(parse_spice_number("3MEG") == 3e6, boost::test_tools::tolerance(1e-12));
    BOOST_TEST(parse_spice_number("5m") == 5e-3, boost::test_tools::tolerance(1e-12));
    BOOST_TEST(parse_spice_number("4") == 4.0);
    BOOST_CHECK_THROW(parse_spice_number("abc"), Error);
    BOOST_CHECK_THROW(parse_spice_number("1.2x"), Error);
    BOOST_CHECK_THROW(parse_spice_number("inf"), Error);
    BOOST_CHECK_THROW(parse_spice_number("nan"), Error);
    BOOST_CHECK_THROW(parse_spice_number("0x1p3"), Error);
    BOOST_CHECK_THROW(parse_spice_number("1e999"), Error);
}

// Plain numbers take no scale suffix.
BOOST_AUTO_TEST_CASE(plain_numbers) {
    BOOST_TEST(parse_plain_number("-1.5e-3") == -1.5e-3);
    BOOST_TEST(parse_plain_number("+.5") == 0.5);
    BOOST_TEST(parse_plain_number("7.") == 7.0);
    for (const std::string word : {"", "-", ".", "e3", "1.5n", "1e", "1e+", " 1", "1 ", "nan", "inf", "-inf",
                                   "0x10", "1e999", "1e-999", "1.2.3"})
        BOOST_TEST(holds(error_of([&] { parse_plain_number(word); }), "cannot read number"), "\"" << word << "\"");
}

// The counts ng and m go up to 100000 and no further.
BOOST_AUTO_TEST_CASE(counts_up_to_their_limit) {
    for (const std::string count : {"ng", "m"}) {
        const std::string line = "MN0 x x x x sg13_lv_nmos w=100000u l=130n " + count + "=";
        const Netlist netlist = parse_cdl(".SUBCKT a x\n" + line + "100000\n.ENDS\n", "limit.cdl");
        BOOST_TEST((count == "ng" ? netlist.get("a").device("MN0").ng : netlist.get("a").device("MN0").m) == 100000);
        const std::string past = error_of([&] { parse_cdl(".SUBCKT a x\n" + line + "100001\n.ENDS\n", "past.cdl"); });
        BOOST_TEST(holds(past, "past.cdl:2: "), past);
        BOOST_TEST(holds(past, count + "=100001 is not a positive whole number"), past);
    }
}

BOOST_AUTO_TEST_CASE(garbled_lines_fail) {
    const std::string short_line = error_of([] { read_cdl(kCases + "short_line.cdl"); });
    BOOST_TEST(holds(short_line, "short_line.cdl:3: "));
    BOOST_TEST(holds(short_line, "MN0"));

    const std::string bad_width = error_of([] { read_cdl(kCases + "bad_width.cdl"); });
    BOOST_TEST(holds(bad_width, "bad_width.cdl:3: "));
    BOOST_TEST(holds(bad_width, "w=abc"));

    BOOST_TEST(holds(error_of([] { parse_cdl("XI0 a b inv\n", "top.cdl"); }), "top.cdl:1: "));
    BOOST_TEST(holds(error_of([] { parse_cdl("MN0 a b c d sg13_lv_nmos w=1u l=130n\n", "top.cdl"); }),
                     "outside a subckt"));
    BOOST_TEST(holds(error_of([] { parse_cdl(".SUBCKT a x\n.ENDS\n.SUBCKT a x\n.ENDS\n", "top.cdl"); }),
                     "top.cdl:3: "));
    BOOST_TEST(holds(error_of([] { parse_cdl(".SUBCKT a x\nMN0 x x x x n w=1u l=1u ad=1p\n.ENDS\n", "top.cdl"); }),
                     "top.cdl:2: "));
}

BOOST_AUTO_TEST_CASE(missing_ends_fails) {
    const std::string message = error_of([] { read_cdl(kCases + "no_ends.cdl"); });
    BOOST_TEST(holds(message, "no_ends.cdl:1: "));
    BOOST_TEST(holds(message, ".ENDS"));
}

BOOST_AUTO_TEST_CASE(absent_names_fail) {
    const Netlist netlist = read_cdl(kCases + "nand2.cdl");
    BOOST_TEST(holds(error_of([&] { netlist.get("nor2"); }), "nor2"));
    BOOST_TEST(holds(error_of([&] { netlist.get("nand2").device("MN9"); }), "MN9"));
    BOOST_TEST(holds(error_of([] { read_cdl(kCases + "absent.cdl"); }), "absent.cdl"));
}
