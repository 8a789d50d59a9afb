#include "views/gds.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <limits>
#include <vector>

namespace culvert {

// Excess-64 base-16 real. With the exponent chosen from frexp the 53-bit double mantissa
// fits the 56-bit field after a whole shift, so the conversion is exact.
std::uint64_t gds_real(double value) {
    if (value == 0)
        return 0;
    const std::uint64_t sign = value < 0 ? 0x8000000000000000ULL : 0;
    int binary_exponent = 0;
    const double fraction = std::frexp(std::fabs(value), &binary_exponent);
    const int exponent = binary_exponent >= 0 ? (binary_exponent + 3) / 4 : -((-binary_exponent) / 4);
    if (exponent + 64 < 0 || exponent + 64 > 127)
        throw Error("value " + std::to_string(value) + " does not fit a GDS real");
    const auto mantissa = static_cast<std::uint64_t>(std::ldexp(fraction, 56 + binary_exponent - 4 * exponent));
    return sign | (static_cast<std::uint64_t>(exponent + 64) << 56) | mantissa;
}

namespace {

// RECORD TYPES
enum Record : std::uint16_t {
    kHeader = 0x0002,
    kBgnLib = 0x0102,
    kLibName = 0x0206,
    kUnits = 0x0305,
    kEndLib = 0x0400,
    kBgnStr = 0x0502,
    kStrName = 0x0606,
    kEndStr = 0x0700,
    kBoundary = 0x0800,
    kText = 0x0C00,
    kLayer = 0x0D02,
    kDatatype = 0x0E02,
    kXy = 0x1003,
    kEndEl = 0x1100,
    kTextType = 0x1602,
    kString = 0x1906,
    kPropAttr = 0x2B02,
    kPropValue = 0x2C06,
};

class Stream {
public:
    void record(Record type, const std::vector<std::uint8_t>& data = {}) {
        const std::size_t length = 4 + data.size();
        if (length > 0xFFFF)
            throw Error("GDS record is too long (" + std::to_string(length) + " bytes)");
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        bytes_.insert(bytes_.end(), data.begin(), data.end());
    }

    void shorts(Record type, const std::vector<int>& values) {
        std::vector<std::uint8_t> data;
        for (int value : values) {
            if (value < std::numeric_limits<std::int16_t>::min() || value > std::numeric_limits<std::int16_t>::max())
                throw Error("GDS value " + std::to_string(value) + " does not fit in two bytes");
            append(data, static_cast<std::uint16_t>(value), 2);
        }
        record(type, data);
    }

    void points(const std::vector<std::pair<Coord, Coord>>& xy) {
        std::vector<std::uint8_t> data;
        for (const auto& [x, y] : xy)
            for (Coord value : {x, y}) {
                if (value < std::numeric_limits<std::int32_t>::min() || value > std::numeric_limits<std::int32_t>::max())
                    throw Error("coordinate " + std::to_string(value) + " nm is beyond the GDS range");
                append(data, static_cast<std::uint32_t>(static_cast<std::int32_t>(value)), 4);
            }
        record(kXy, data);
    }

    // Strings are padded with a NUL to an even length.
    void text(Record type, const std::string& value) {
        std::vector<std::uint8_t> data(value.begin(), value.end());
        if (data.size() % 2 != 0)
            data.push_back(0);
        record(type, data);
    }

    void reals(Record type, const std::vector<double>& values) {
        std::vector<std::uint8_t> data;
        for (double value : values)
            append(data, gds_real(value), 8);
        record(type, data);
    }

    const std::vector<std::uint8_t>& bytes() const { return bytes_; }

private:
    static void append(std::vector<std::uint8_t>& data, std::uint64_t value, int size) {
        for (int shift = 8 * (size - 1); shift >= 0; shift -= 8)
            data.push_back(static_cast<std::uint8_t>(value >> shift));
    }

    void put16(std::uint16_t value) { append(bytes_, value, 2); }

    std::vector<std::uint8_t> bytes_;
};

}  // namespace

void write_gds(const CellLayout& cell, const Tech& tech, const std::string& path) {
    Stream stream;
    const std::vector<int> no_dates(12, 0);  // keeps the file reproducible

    // LIBRARY
    stream.shorts(kHeader, {600});
    stream.shorts(kBgnLib, no_dates);
    stream.text(kLibName, "culvert");
    stream.reals(kUnits, {1e-3, 1e-9});

    // CELL
    stream.shorts(kBgnStr, no_dates);
    stream.text(kStrName, cell.name);

    for (const Shape& shape : cell.shapes) {
        const Rect& r = shape.rect;
        if (r.empty())
            throw Error("cell " + cell.name + " has an empty rectangle on " + shape.layer);
        const GdsLayer layer = tech.layer(shape.layer);
        stream.record(kBoundary);
        stream.shorts(kLayer, {layer.number});
        stream.shorts(kDatatype, {layer.datatype});
        stream.points({{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}, {r.x0, r.y0}});
        if (!shape.net.empty()) {
            stream.shorts(kPropAttr, {kNetProperty});
            stream.text(kPropValue, shape.net);
        }
        stream.record(kEndEl);
    }

    for (const Label& label : cell.labels) {
        const GdsLayer layer = tech.layer(label.layer);
        stream.record(kText);
        stream.shorts(kLayer, {layer.number});
        stream.shorts(kTextType, {layer.datatype});
        stream.points({{label.x, label.y}});
        stream.text(kString, label.text);
        stream.record(kEndEl);
    }

    stream.record(kEndStr);
    stream.record(kEndLib);

    // OUTPUT
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file)
        throw Error("cannot open " + path + " for writing");
    const auto& bytes = stream.bytes();
    file.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
    file.close();
    if (!file)
        throw Error("cannot write " + path);
}

}  // namespace culvert
