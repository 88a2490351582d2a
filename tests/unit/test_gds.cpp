// ============================================================================
// test_gds.cpp : GDSII records written and parsed back
// ============================================================================
#include <boost/test/unit_test.hpp>

#include "error.hpp"
#include "gds.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

using namespace edtree;

namespace {

// ----------------------------------------------------------------------------
// Record walker
// ----------------------------------------------------------------------------

struct Record {
    int         type = 0;
    int         data = 0;
    std::string payload;
};

std::vector<Record> walk(const std::string& bytes)
{
    std::vector<Record> records;
    size_t at = 0;
    while (at < bytes.size()) {
        if (bytes.size() - at < 4)
            throw std::runtime_error("truncated record header");
        size_t length = (static_cast<uint8_t>(bytes[at]) << 8) | static_cast<uint8_t>(bytes[at + 1]);
        if (length < 4 || length % 2 || at + length > bytes.size())
            throw std::runtime_error("bad record length " + std::to_string(length));
        Record record;
        record.type    = static_cast<uint8_t>(bytes[at + 2]);
        record.data    = static_cast<uint8_t>(bytes[at + 3]);
        record.payload = bytes.substr(at + 4, length - 4);
        records.push_back(record);
        at += length;
    }
    return records;
}

std::vector<int> int16s(const Record& record)
{
    std::vector<int> values;
    for (size_t i = 0; i + 1 < record.payload.size(); i += 2)
        values.push_back(static_cast<int16_t>((static_cast<uint8_t>(record.payload[i]) << 8)
                                              | static_cast<uint8_t>(record.payload[i + 1])));
    return values;
}

std::vector<int32_t> int32s(const Record& record)
{
    std::vector<int32_t> values;
    for (size_t i = 0; i + 3 < record.payload.size(); i += 4) {
        uint32_t word = 0;
        for (size_t k = 0; k < 4; ++k)
            word = (word << 8) | static_cast<uint8_t>(record.payload[i + k]);
        values.push_back(static_cast<int32_t>(word));
    }
    return values;
}

// Excess-64 base-16: sign bit, 7-bit exponent, 56-bit mantissa over 2^56.
// A mantissa that a double cannot hold gives NaN rather than a rounded value,
// so a stray low bit cannot compare equal.
double real64(const std::string& bytes)
{
    uint64_t mantissa = 0;
    for (size_t i = 1; i < 8; ++i)
        mantissa = (mantissa << 8) | static_cast<uint8_t>(bytes[i]);
    if (static_cast<uint64_t>(static_cast<double>(mantissa)) != mantissa)
        return std::nan("");
    int    exponent = (static_cast<uint8_t>(bytes[0]) & 0x7F) - 64;
    double value    = std::ldexp(static_cast<double>(mantissa), 4 * exponent - 56);
    return (static_cast<uint8_t>(bytes[0]) & 0x80) ? -value : value;
}

enum : int {
    HEADER   = 0x00, BGNLIB   = 0x01, LIBNAME  = 0x02, UNITS    = 0x03,
    ENDLIB   = 0x04, BGNSTR   = 0x05, STRNAME  = 0x06, ENDSTR   = 0x07,
    BOUNDARY = 0x08, TEXT     = 0x0C, LAYER    = 0x0D, DATATYPE = 0x0E,
    XY       = 0x10, ENDEL    = 0x11, TEXTTYPE = 0x16, STRING   = 0x19,
};

// ----------------------------------------------------------------------------
// Sample library
// ----------------------------------------------------------------------------

struct Sample {
    LayerMap layers;
    Cell     cell{"gds_sample"};

    Sample()
    {
        layers.add("Metal1",      GdsLayer{8, 0});
        layers.add("Metal1.text", GdsLayer{8, 25});
        cell.add("Metal1", Box{0, 0, 400, 200});
        cell.label("Metal1.text", "A", 100, 50);
        cell.label("Metal1.text", "AN", 300, 150);
    }

    std::vector<Record> records() const { return walk(gds_bytes("lib", {&cell}, layers)); }
};

size_t find(const std::vector<Record>& records, int type, size_t from = 0)
{
    for (size_t i = from; i < records.size(); ++i)
        if (records[i].type == type)
            return i;
    throw std::runtime_error("record " + std::to_string(type) + " missing");
}

}  // namespace

BOOST_AUTO_TEST_SUITE(gds)

// ----------------------------------------------------------------------------
// Library records
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(header_and_units_read_back)
{
    auto records = Sample().records();
    BOOST_TEST_REQUIRE(records.size() > 2u);
    BOOST_TEST(records[0].type == HEADER);
    BOOST_TEST(int16s(records[0]) == std::vector<int>{600}, boost::test_tools::per_element());

    const Record& units = records[find(records, UNITS)];
    BOOST_TEST(units.data == 0x05);
    BOOST_TEST_REQUIRE(units.payload.size() == 16u);
    BOOST_TEST(real64(units.payload.substr(0, 8)) == 1e-3);
    BOOST_TEST(real64(units.payload.substr(8, 8)) == 1e-9);
}

BOOST_AUTO_TEST_CASE(units_one_mantissa_step_off_differ)
{
    auto records = Sample().records();
    std::string user = records[find(records, UNITS)].payload.substr(0, 8);
    user[7] = static_cast<char>(static_cast<uint8_t>(user[7]) ^ 0x01);
    BOOST_TEST(real64(user) != 1e-3);
}

BOOST_AUTO_TEST_CASE(endlib_is_the_last_record)
{
    auto records = Sample().records();
    BOOST_TEST(records.back().type == ENDLIB);
    BOOST_TEST(records.back().payload.empty());
    BOOST_TEST(find(records, ENDLIB) == records.size() - 1);
}

BOOST_AUTO_TEST_CASE(truncated_stream_does_not_parse)
{
    Sample sample;
    std::string bytes = gds_bytes("lib", {&sample.cell}, sample.layers);
    BOOST_CHECK_THROW(walk(bytes.substr(0, bytes.size() - 2)), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Elements
// ----------------------------------------------------------------------------

BOOST_AUTO_TEST_CASE(boundary_is_a_closed_polygon_on_its_layer)
{
    auto records = Sample().records();
    size_t at = find(records, BOUNDARY);
    BOOST_TEST(records[at + 1].type == LAYER);
    BOOST_TEST(int16s(records[at + 1]) == std::vector<int>{8}, boost::test_tools::per_element());
    BOOST_TEST(records[at + 2].type == DATATYPE);
    BOOST_TEST(int16s(records[at + 2]) == std::vector<int>{0}, boost::test_tools::per_element());
    BOOST_TEST(records[at + 3].type == XY);
    BOOST_TEST(records[at + 4].type == ENDEL);

    auto xy = int32s(records[at + 3]);
    BOOST_TEST_REQUIRE(xy.size() == 10u);
    BOOST_TEST(xy[0] == xy[8]);
    BOOST_TEST(xy[1] == xy[9]);

    int32_t x0 = xy[0], x1 = xy[0], y0 = xy[1], y1 = xy[1];
    for (size_t i = 0; i < xy.size(); i += 2) {
        x0 = std::min(x0, xy[i]);
        x1 = std::max(x1, xy[i]);
        y0 = std::min(y0, xy[i + 1]);
        y1 = std::max(y1, xy[i + 1]);
    }
    BOOST_TEST(x0 == 0);
    BOOST_TEST(y0 == 0);
    BOOST_TEST(x1 == 400);
    BOOST_TEST(y1 == 200);
    BOOST_CHECK_THROW(find(records, BOUNDARY, at + 1), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(text_strings_are_padded_to_even_length)
{
    auto records = Sample().records();
    size_t first  = find(records, TEXT);
    size_t second = find(records, TEXT, first + 1);

    BOOST_TEST(records[first + 1].type == LAYER);
    BOOST_TEST(int16s(records[first + 1]) == std::vector<int>{8}, boost::test_tools::per_element());
    BOOST_TEST(records[first + 2].type == TEXTTYPE);
    BOOST_TEST(int16s(records[first + 2]) == std::vector<int>{25}, boost::test_tools::per_element());

    const Record& odd = records[find(records, STRING, first)];
    BOOST_TEST(odd.payload == std::string("A\0", 2));
    auto at = int32s(records[find(records, XY, first)]);
    BOOST_TEST(at == std::vector<int32_t>({100, 50}), boost::test_tools::per_element());

    const Record& even = records[find(records, STRING, second)];
    BOOST_TEST(even.payload == "AN");
}

BOOST_AUTO_TEST_CASE(cell_is_named_once)
{
    auto records = Sample().records();
    size_t at = find(records, BGNSTR);
    BOOST_TEST(records[at + 1].type == STRNAME);
    BOOST_TEST(records[at + 1].payload == "gds_sample");
    BOOST_TEST(find(records, ENDSTR) == records.size() - 2);
    BOOST_CHECK_THROW(find(records, BGNSTR, at + 1), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(unknown_layer_is_named)
{
    Sample sample;
    sample.cell.add("Metal2", Box{0, 0, 400, 200});
    try {
        gds_bytes("lib", {&sample.cell}, sample.layers);
        BOOST_FAIL("Metal2 was written without a layer number");
    } catch (const InputError& error) {
        BOOST_TEST(error.item() == "Metal2");
    }
}

BOOST_AUTO_TEST_SUITE_END()
