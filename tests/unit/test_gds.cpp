#define BOOST_TEST_MODULE test_gds
#include <boost/test/unit_test.hpp>

#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>
#include <vector>

#include <unistd.h>

#include "views/gds.hpp"

using namespace culvert;
namespace fs = std::filesystem;

namespace {

const std::string kCases = std::string(CULVERT_SOURCE_DIR) + "/tests/cases/tech/";

struct Record {
    int type = 0;
    std::vector<std::uint8_t> data;

    int int16(std::size_t index) const {
        return static_cast<std::int16_t>((data.at(2 * index) << 8) | data.at(2 * index + 1));
    }
    std::int32_t int32(std::size_t index) const {
        std::uint32_t value = 0;
        for (std::size_t i = 0; i < 4; ++i)
            value = (value << 8) | data.at(4 * index + i);
        return static_cast<std::int32_t>(value);
    }
    std::string text() const {
        std::string value(data.begin(), data.end());
        if (!value.empty() && value.back() == '\0')
            value.pop_back();
        return value;
    }
};

std::vector<Record> walk(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    BOOST_REQUIRE_MESSAGE(file, "cannot read " << path);
    const std::vector<std::uint8_t> bytes((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());

    std::vector<Record> records;
    std::size_t position = 0;
    while (position < bytes.size()) {
        BOOST_REQUIRE(position + 4 <= bytes.size());
        const std::size_t length = (bytes[position] << 8) | bytes[position + 1];
        BOOST_REQUIRE(length >= 4 && length % 2 == 0 && position + length <= bytes.size());
        Record record;
        record.type = (bytes[position + 2] << 8) | bytes[position + 3];
        record.data.assign(bytes.begin() + position + 4, bytes.begin() + position + length);
        records.push_back(record);
        position += length;
    }
    return records;
}

// Record type numbers as GDS names them, for readable failures.
std::string name_of(int type) {
    switch (type) {
    case 0x0002: return "HEADER";
    case 0x0102: return "BGNLIB";
    case 0x0206: return "LIBNAME";
    case 0x0305: return "UNITS";
    case 0x0400: return "ENDLIB";
    case 0x0502: return "BGNSTR";
    case 0x0606: return "STRNAME";
    case 0x0700: return "ENDSTR";
    case 0x0800: return "BOUNDARY";
    case 0x0C00: return "TEXT";
    case 0x0D02: return "LAYER";
    case 0x0E02: return "DATATYPE";
    case 0x1003: return "XY";
    case 0x1100: return "ENDEL";
    case 0x1602: return "TEXTTYPE";
    case 0x1906: return "STRING";
    case 0x2B02: return "PROPATTR";
    case 0x2C06: return "PROPVALUE";
    }
    return "unknown " + std::to_string(type);
}

double decoded(std::uint64_t bits) {
    const std::uint64_t mantissa = bits & 0x00FFFFFFFFFFFFFFULL;
    const int exponent = static_cast<int>((bits >> 56) & 0x7F) - 64;
    const double magnitude = std::ldexp(static_cast<double>(mantissa), 4 * exponent - 56);
    return (bits >> 63) ? -magnitude : magnitude;
}

double real_of(const Record& record, std::size_t index) {
    std::uint64_t bits = 0;
    for (int i = 0; i < 8; ++i)
        bits = (bits << 8) | record.data.at(8 * index + i);
    return decoded(bits);
}

CellLayout small_cell() {
    CellLayout cell;
    cell.name = "probe";
    cell.width = 960;
    cell.height = 3780;
    cell.shapes.push_back({"Activ.drawing", {145, 300, 815, 1040}, "Y"});
    cell.shapes.push_back({"Metal1.drawing", {-220, 3560, 1180, 4000}, "VDD"});
    cell.labels.push_back({"Metal1.pin", "VDD", 480, 3780});
    return cell;
}

fs::path temporary(const std::string& name) {
    return fs::temp_directory_path() / ("culvert_" + std::to_string(getpid()) + "_" + name);
}

}  // namespace

BOOST_AUTO_TEST_CASE(records_round_trip) {
    const Tech tech = Tech::load(kCases + "rules.json", kCases + "layers.lyp");
    const fs::path path = temporary("probe.gds");
    write_gds(small_cell(), tech, path.string());
    const std::vector<Record> records = walk(path.string());
    fs::remove(path);

    std::vector<std::string> sequence;
    for (const Record& record : records)
        sequence.push_back(name_of(record.type));
    const std::vector<std::string> expected = {
        "HEADER", "BGNLIB", "LIBNAME", "UNITS", "BGNSTR", "STRNAME",
        "BOUNDARY", "LAYER", "DATATYPE", "XY", "PROPATTR", "PROPVALUE", "ENDEL",
        "BOUNDARY", "LAYER", "DATATYPE", "XY", "PROPATTR", "PROPVALUE", "ENDEL",
        "TEXT", "LAYER", "TEXTTYPE", "XY", "STRING", "ENDEL",
        "ENDSTR", "ENDLIB"};
    BOOST_REQUIRE_EQUAL_COLLECTIONS(sequence.begin(), sequence.end(), expected.begin(), expected.end());

    // Header and units
    BOOST_TEST(records[0].int16(0) == 600);
    for (std::size_t i = 0; i < 12; ++i)
        BOOST_TEST(records[1].int16(i) == 0);
    BOOST_TEST(records[2].text() == "culvert");
    BOOST_TEST(records[3].data.size() == 16u);
    BOOST_TEST(real_of(records[3], 0) == 1e-3);
    BOOST_TEST(real_of(records[3], 1) == 1e-9);
    BOOST_TEST(records[5].text() == "probe");

    // Boundaries
    BOOST_TEST(records[7].int16(0) == 1);
    BOOST_TEST(records[8].int16(0) == 0);
    BOOST_TEST(records[10].int16(0) == kNetProperty);
    BOOST_TEST(records[11].text() == "Y");
    BOOST_TEST(records[11].data.size() == 2u);  // padded to even length
    BOOST_TEST(records[14].int16(0) == 8);
    BOOST_TEST(records[15].int16(0) == 0);
    BOOST_TEST(records[18].text() == "VDD");

    const Record& xy = records[16];
    BOOST_REQUIRE_EQUAL(xy.data.size(), 40u);
    const std::vector<std::int32_t> corners = {-220, 3560, 1180, 3560, 1180, 4000, -220, 4000, -220, 3560};
    for (std::size_t i = 0; i < corners.size(); ++i)
        BOOST_TEST(xy.int32(i) == corners[i]);

    // Label
    BOOST_TEST(records[21].int16(0) == 8);
    BOOST_TEST(records[22].int16(0) == 2);
    BOOST_TEST(records[23].int32(0) == 480);
    BOOST_TEST(records[23].int32(1) == 3780);
    BOOST_TEST(records[24].text() == "VDD");
}

BOOST_AUTO_TEST_CASE(output_is_reproducible) {
    const Tech tech = Tech::load(kCases + "rules.json", kCases + "layers.lyp");
    const fs::path first = temporary("first.gds");
    const fs::path second = temporary("second.gds");
    write_gds(small_cell(), tech, first.string());
    write_gds(small_cell(), tech, second.string());

    std::ifstream a(first, std::ios::binary), b(second, std::ios::binary);
    const std::string bytes_a((std::istreambuf_iterator<char>(a)), std::istreambuf_iterator<char>());
    const std::string bytes_b((std::istreambuf_iterator<char>(b)), std::istreambuf_iterator<char>());
    fs::remove(first);
    fs::remove(second);
    BOOST_TEST(!bytes_a.empty());
    BOOST_TEST(bytes_a == bytes_b);
}

BOOST_AUTO_TEST_CASE(unwritable_path_fails) {
    const Tech tech = Tech::load(kCases + "rules.json", kCases + "layers.lyp");
    const fs::path directory = temporary("absent_directory");
    BOOST_REQUIRE(!fs::exists(directory));
    const std::string path = (directory / "probe.gds").string();
    try {
        write_gds(small_cell(), tech, path);
        BOOST_ERROR("writing into a missing directory did not throw");
    } catch (const Error& error) {
        BOOST_TEST(std::string(error.what()).find(path) != std::string::npos);
    }
}

BOOST_AUTO_TEST_CASE(unknown_layer_fails) {
    const Tech tech = Tech::load(kCases + "rules.json", kCases + "layers.lyp");
    CellLayout cell = small_cell();
    cell.shapes.push_back({"GatPoly.drawing", {0, 0, 130, 1000}, ""});
    const fs::path path = temporary("unknown_layer.gds");
    BOOST_CHECK_THROW(write_gds(cell, tech, path.string()), Error);
    fs::remove(path);
}

// 1.0 is 0x41 then 0x10: sixteen to the first times one sixteenth.
BOOST_AUTO_TEST_CASE(reals_round_trip) {
    BOOST_TEST(gds_real(1.0) == 0x4110000000000000ULL);
    BOOST_TEST(gds_real(-2.0) == 0xC120000000000000ULL);
    BOOST_TEST(gds_real(0.0) == 0u);
    for (double value : {1.0, 2.0, 15.0, 16.0, 17.0, 1000.0, 1e6, 0.5, 0.0625, 1e-3, 1e-9, -2.5, -1000.0}) {
        BOOST_TEST_CONTEXT(value) {
            BOOST_TEST(decoded(gds_real(value)) == value);
            const int top_digit = static_cast<int>((gds_real(value) >> 52) & 0xF);
            BOOST_TEST(top_digit != 0, "the mantissa is not normalised");
        }
    }
}
