// ======================================================================
// test_gds.cpp
// GDSII reals and record framing
// ======================================================================
#include <catch2/catch_test_macros.hpp>

#include "gds/gds_writer.hpp"
#include "support.hpp"

using namespace cilt;
using namespace cilt::testing;

TEST_CASE("eight-byte reals match the bytes KLayout writes for the units")
{
    // UNITS record of a KLayout library with a 1 nm database unit
    CHECK(gdsReal(1e-3) == 0x3E4189374BC6A7F0ULL);
    CHECK(gdsReal(1e-9) == 0x3944B82FA09B5A54ULL);
    CHECK(gdsReal(1.0) == 0x4110000000000000ULL);
    CHECK(gdsReal(-1.0) == 0xC110000000000000ULL);
    CHECK(gdsReal(0.0) == 0);
}

TEST_CASE("a library is framed from HEADER to ENDLIB")
{
    Cell cell("T", 480, 5880, 5);
    cell.add("Activ.drawing", {100, 200, 300, 400});
    cell.addLabel("Metal1.text", "VDD", 240, 5880);
    std::string bytes = writeGds({&cell}, kit().layers(), "T");

    const std::string header("\x00\x06\x00\x02\x02\x58", 6);
    const std::string trailer("\x00\x04\x04\x00", 4);
    CHECK(bytes.substr(0, 6) == header);
    CHECK(bytes.substr(bytes.size() - 4) == trailer);

    // every record length is even and the lengths add up to the file
    std::size_t position = 0;
    int records = 0;
    while (position + 4 <= bytes.size()) {
        std::size_t length = (static_cast<unsigned char>(bytes[position]) << 8) |
                             static_cast<unsigned char>(bytes[position + 1]);
        REQUIRE(length >= 4);
        REQUIRE(length % 2 == 0);
        position += length;
        ++records;
    }
    CHECK(position == bytes.size());
    CHECK(records == 19);
}

TEST_CASE("a shape on a layer the kit does not have is refused")
{
    Cell cell("T", 480, 5880, 5);
    cell.add("Metal9.drawing", {0, 0, 100, 100});
    CHECK_THROWS(writeGds({&cell}, kit().layers(), "T"));
}
