// ======================================================================
// gds_writer.cpp
// GDSII records from HEADER to ENDLIB
// ======================================================================
#include "gds/gds_writer.hpp"

#include <cmath>
#include <limits>

#include "geometry/error.hpp"

namespace cilt {

namespace {

// record types with their data type in the low byte
enum Record : std::uint16_t {
    HEADER = 0x0002,
    BGNLIB = 0x0102,
    LIBNAME = 0x0206,
    UNITS = 0x0305,
    ENDLIB = 0x0400,
    BGNSTR = 0x0502,
    STRNAME = 0x0606,
    ENDSTR = 0x0700,
    BOUNDARY = 0x0800,
    TEXT = 0x0C00,
    LAYER = 0x0D02,
    DATATYPE = 0x0E02,
    XY = 0x1003,
    ENDEL = 0x1100,
    TEXTTYPE = 0x1602,
    STRING = 0x1906,
};

class Stream {
public:
    void record(std::uint16_t type, const std::string& payload = {})
    {
        std::size_t length = 4 + payload.size();
        if (length > 0xFFFF) throw Error("GDS record too long");
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        bytes_ += payload;
    }

    void shorts(std::uint16_t type, const std::vector<std::int16_t>& values)
    {
        std::string payload;
        for (std::int16_t value : values) append16(payload, static_cast<std::uint16_t>(value));
        record(type, payload);
    }

    void longs(std::uint16_t type, const std::vector<std::int32_t>& values)
    {
        std::string payload;
        for (std::int32_t value : values) append32(payload, static_cast<std::uint32_t>(value));
        record(type, payload);
    }

    void reals(std::uint16_t type, const std::vector<double>& values)
    {
        std::string payload;
        for (double value : values) {
            std::uint64_t bits = gdsReal(value);
            for (int shift = 56; shift >= 0; shift -= 8)
                payload.push_back(static_cast<char>((bits >> shift) & 0xFF));
        }
        record(type, payload);
    }

    void text(std::uint16_t type, std::string value)
    {
        if (value.size() % 2 != 0) value.push_back('\0');
        record(type, value);
    }

    const std::string& bytes() const { return bytes_; }

private:
    static void append16(std::string& out, std::uint16_t value)
    {
        out.push_back(static_cast<char>(value >> 8));
        out.push_back(static_cast<char>(value & 0xFF));
    }

    static void append32(std::string& out, std::uint32_t value)
    {
        for (int shift = 24; shift >= 0; shift -= 8) out.push_back(static_cast<char>((value >> shift) & 0xFF));
    }

    void put16(std::uint16_t value) { append16(bytes_, value); }

    std::string bytes_;
};

std::int32_t checkedCoordinate(Coord value)
{
    if (value > std::numeric_limits<std::int32_t>::max() || value < std::numeric_limits<std::int32_t>::min())
        throw Error("coordinate " + formatUm(value) + " um does not fit a GDS record");
    return static_cast<std::int32_t>(value);
}

}  // namespace

std::uint64_t gdsReal(double value)
{
    if (value == 0.0) return 0;
    std::uint64_t sign = 0;
    if (value < 0) {
        sign = 1;
        value = -value;
    }

    // normalise the mantissa into [1/16, 1)
    int exponent = 0;
    while (value >= 1.0) {
        value /= 16.0;
        ++exponent;
    }
    while (value < 1.0 / 16.0) {
        value *= 16.0;
        --exponent;
    }
    if (exponent + 64 < 0 || exponent + 64 > 127) throw Error("value out of range for a GDS real");

    std::uint64_t mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(value, 56)));
    if (mantissa >> 56) {  // rounding carried into a new digit
        mantissa >>= 4;
        ++exponent;
    }
    return (sign << 63) | (static_cast<std::uint64_t>(exponent + 64) << 56) | mantissa;
}

std::string writeGds(const std::vector<const Cell*>& cells, const LayerTable& layers,
                     const std::string& libraryName)
{
    // modification and access dates are written as zeros, so output is repeatable
    const std::vector<std::int16_t> noDates(12, 0);

    Stream out;
    out.shorts(HEADER, {600});
    out.shorts(BGNLIB, noDates);
    out.text(LIBNAME, libraryName);
    out.reals(UNITS, {1e-3, 1e-9});

    for (const Cell* cell : cells) {
        out.shorts(BGNSTR, noDates);
        out.text(STRNAME, cell->name());

        for (const Shape& shape : cell->shapes()) {
            LayerKey key = layers.lookup(shape.layer);
            const Rect& r = shape.rect;
            out.record(BOUNDARY);
            out.shorts(LAYER, {static_cast<std::int16_t>(key.layer)});
            out.shorts(DATATYPE, {static_cast<std::int16_t>(key.datatype)});
            out.longs(XY, {checkedCoordinate(r.x0), checkedCoordinate(r.y0), checkedCoordinate(r.x1),
                           checkedCoordinate(r.y0), checkedCoordinate(r.x1), checkedCoordinate(r.y1),
                           checkedCoordinate(r.x0), checkedCoordinate(r.y1), checkedCoordinate(r.x0),
                           checkedCoordinate(r.y0)});
            out.record(ENDEL);
        }

        for (const Label& label : cell->labels()) {
            LayerKey key = layers.lookup(label.layer);
            out.record(TEXT);
            out.shorts(LAYER, {static_cast<std::int16_t>(key.layer)});
            out.shorts(TEXTTYPE, {static_cast<std::int16_t>(key.datatype)});
            out.longs(XY, {checkedCoordinate(label.x), checkedCoordinate(label.y)});
            out.text(STRING, label.text);
            out.record(ENDEL);
        }

        out.record(ENDSTR);
    }

    out.record(ENDLIB);
    return out.bytes();
}

}  // namespace cilt
