// ============================================================================
// gds.cpp : GDSII stream writer
// ============================================================================
#include "gds.hpp"

#include "files.hpp"

#include <cmath>
#include <cstdint>
#include <stdexcept>

namespace edtree {

namespace {

// ----------------------------------------------------------------------------
// Record types
// ----------------------------------------------------------------------------

enum Record : uint8_t {
    HEADER   = 0x00, BGNLIB   = 0x01, LIBNAME  = 0x02, UNITS    = 0x03,
    ENDLIB   = 0x04, BGNSTR   = 0x05, STRNAME  = 0x06, ENDSTR   = 0x07,
    BOUNDARY = 0x08, TEXT     = 0x0C, LAYER    = 0x0D, DATATYPE = 0x0E,
    XY       = 0x10, ENDEL    = 0x11, TEXTTYPE = 0x16, PRESENTATION = 0x17,
    STRING   = 0x19, STRANS   = 0x1A, MAG      = 0x1B,
};

enum DataType : uint8_t {
    NO_DATA = 0x00, BIT_ARRAY = 0x01, INT16 = 0x02, INT32 = 0x03, REAL64 = 0x05, ASCII = 0x06,
};

class Stream {
public:
    void record(Record type, DataType data, const std::string& payload)
    {
        size_t length = 4 + payload.size();
        if (length > 0xFFFF)
            throw std::length_error("GDS record too long");
        bytes_.push_back(static_cast<char>(length >> 8));
        bytes_.push_back(static_cast<char>(length & 0xFF));
        bytes_.push_back(static_cast<char>(type));
        bytes_.push_back(static_cast<char>(data));
        bytes_ += payload;
    }

    void empty(Record type) { record(type, NO_DATA, ""); }

    void int16(Record type, std::initializer_list<int> values)
    {
        std::string payload;
        for (int value : values) {
            uint16_t word = static_cast<uint16_t>(value);
            payload.push_back(static_cast<char>(word >> 8));
            payload.push_back(static_cast<char>(word & 0xFF));
        }
        record(type, INT16, payload);
    }

    void int32(Record type, const std::vector<int32_t>& values)
    {
        std::string payload;
        for (int32_t value : values) {
            uint32_t word = static_cast<uint32_t>(value);
            for (int shift = 24; shift >= 0; shift -= 8)
                payload.push_back(static_cast<char>((word >> shift) & 0xFF));
        }
        record(type, INT32, payload);
    }

    void real64(Record type, std::initializer_list<double> values)
    {
        std::string payload;
        for (double value : values)
            payload += excess64(value);
        record(type, REAL64, payload);
    }

    void ascii(Record type, const std::string& text)
    {
        std::string payload = text;
        if (payload.size() % 2)
            payload.push_back('\0');
        record(type, ASCII, payload);
    }

    void bits(Record type, uint16_t value)
    {
        std::string payload;
        payload.push_back(static_cast<char>(value >> 8));
        payload.push_back(static_cast<char>(value & 0xFF));
        record(type, BIT_ARRAY, payload);
    }

    const std::string& bytes() const { return bytes_; }

private:
    // GDSII excess-64 base-16 real: sign, 7-bit exponent, 56-bit mantissa
    static std::string excess64(double value)
    {
        std::string out(8, '\0');
        if (value == 0.0)
            return out;
        bool negative = value < 0;
        double magnitude = std::fabs(value);
        int exponent = 0;
        while (magnitude >= 1.0) {
            magnitude /= 16.0;
            ++exponent;
        }
        while (magnitude < 1.0 / 16.0) {
            magnitude *= 16.0;
            --exponent;
        }
        uint64_t mantissa = static_cast<uint64_t>(std::llround(magnitude * 72057594037927936.0));  // 2^56
        if (mantissa >> 56) {
            mantissa >>= 4;
            ++exponent;
        }
        out[0] = static_cast<char>((negative ? 0x80 : 0x00) | ((exponent + 64) & 0x7F));
        for (int i = 1; i < 8; ++i)
            out[i] = static_cast<char>((mantissa >> (8 * (7 - i))) & 0xFF);
        return out;
    }

    std::string bytes_;
};

void timestamp(Stream& stream, Record type)
{
    // Fixed time stamps keep rebuilt files byte-identical.
    stream.int16(type, {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0});
}

}  // namespace

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

std::string gds_bytes(const std::string& library,
                      const std::vector<const Cell*>& cells, const LayerMap& layers)
{
    Stream stream;
    stream.int16(HEADER, {600});
    timestamp(stream, BGNLIB);
    stream.ascii(LIBNAME, library);
    stream.real64(UNITS, {1e-3, 1e-9});

    for (const Cell* cell : cells) {
        timestamp(stream, BGNSTR);
        stream.ascii(STRNAME, cell->name());

        for (const std::string& name : cell->layers()) {
            GdsLayer target = layers.lookup(name);
            for (const Polygon& polygon : cell->polygons(name)) {
                std::vector<int32_t> xy;
                for (auto point = polygon.begin(); point != polygon.end(); ++point) {
                    xy.push_back(gtl::x(*point));
                    xy.push_back(gtl::y(*point));
                }
                if (xy.size() < 8)
                    continue;
                xy.push_back(xy[0]);
                xy.push_back(xy[1]);
                if (xy.size() / 2 > 8190)
                    throw std::length_error(cell->name() + ": polygon with too many points");
                stream.empty(BOUNDARY);
                stream.int16(LAYER, {target.layer});
                stream.int16(DATATYPE, {target.datatype});
                stream.int32(XY, xy);
                stream.empty(ENDEL);
            }
        }

        for (const Label& label : cell->labels()) {
            GdsLayer target = layers.lookup(label.layer);
            stream.empty(TEXT);
            stream.int16(LAYER, {target.layer});
            stream.int16(TEXTTYPE, {target.datatype});
            stream.bits(PRESENTATION, 0x0005);  // middle, centre
            stream.int32(XY, {label.x, label.y});
            stream.ascii(STRING, label.text);
            stream.empty(ENDEL);
        }

        stream.empty(ENDSTR);
    }

    stream.empty(ENDLIB);
    return stream.bytes();
}

void write_gds(const std::string& path, const std::string& library,
               const std::vector<const Cell*>& cells, const LayerMap& layers)
{
    write_atomic(path, gds_bytes(library, cells, layers));
}

}  // namespace edtree
