// ============================================================================
// gds.cpp: GDSII stream writer
// ============================================================================
#include "gds.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>

namespace chw {

namespace {

// record types
enum : uint8_t {
  HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05,
  STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, TEXT = 0x0C, LAYER = 0x0D, DATATYPE = 0x0E,
  XY = 0x10, ENDEL = 0x11, TEXTTYPE = 0x16, PRESENTATION = 0x17, STRING = 0x19, MAG = 0x1B
};
enum : uint8_t { NONE = 0, BITS = 1, INT2 = 2, INT4 = 3, REAL8 = 5, ASCII = 6 };

class stream {
 public:
  explicit stream(const std::string& path) : out_(path, std::ios::binary) {}
  bool good() const { return static_cast<bool>(out_); }

  void record(uint8_t type, uint8_t data, const std::string& payload = "") {
    uint16_t length = static_cast<uint16_t>(4 + payload.size());
    out_.put(static_cast<char>(length >> 8)).put(static_cast<char>(length & 0xff));
    out_.put(static_cast<char>(type)).put(static_cast<char>(data));
    out_ << payload;
  }
  void int2(uint8_t type, std::initializer_list<int> values) {
    std::string p;
    for (int v : values) p += be(static_cast<uint32_t>(v), 2);
    record(type, INT2, p);
  }
  void int4(uint8_t type, const std::vector<int>& values) {
    std::string p;
    for (int v : values) p += be(static_cast<uint32_t>(v), 4);
    record(type, INT4, p);
  }
  void ascii(uint8_t type, std::string s) {
    if (s.size() % 2) s.push_back('\0');
    record(type, ASCII, s);
  }
  void real8(uint8_t type, std::initializer_list<double> values) {
    std::string p;
    for (double v : values) p += excess64(v);
    record(type, REAL8, p);
  }

 private:
  std::ofstream out_;

  static std::string be(uint32_t v, int bytes) {
    std::string s;
    for (int i = bytes - 1; i >= 0; --i) s.push_back(static_cast<char>((v >> (8 * i)) & 0xff));
    return s;
  }
  // GDSII 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
  static std::string excess64(double v) {
    uint64_t bits = 0;
    if (v != 0) {
      uint64_t sign = v < 0 ? 1 : 0;
      v = std::fabs(v);
      int exponent = 64;
      while (v >= 1) v /= 16, ++exponent;
      while (v < 1.0 / 16) v *= 16, --exponent;
      uint64_t mantissa = static_cast<uint64_t>(std::llround(v * std::pow(2.0, 56)));
      bits = (sign << 63) | (static_cast<uint64_t>(exponent) << 56) | mantissa;
    }
    std::string s;
    for (int i = 7; i >= 0; --i) s.push_back(static_cast<char>((bits >> (8 * i)) & 0xff));
    return s;
  }
};

}  // namespace

void write_gds(const cell_layout& c, const std::string& path) {
  stream s(path);
  if (!s.good()) throw stage_error(c.cell + ": write: cannot open " + path);

  // fixed timestamps keep the file reproducible
  const std::initializer_list<int> stamp = {2024, 1, 1, 0, 0, 0, 2024, 1, 1, 0, 0, 0};
  s.int2(HEADER, {600});
  s.int2(BGNLIB, stamp);
  s.ascii(LIBNAME, "chase_wire");
  s.real8(UNITS, {1e-3, 1e-9});
  s.int2(BGNSTR, stamp);
  s.ascii(STRNAME, c.cell);

  for (const auto& [layer, boxes] : c.layers)
    for (const auto& b : boxes) {
      s.record(BOUNDARY, NONE);
      s.int2(LAYER, {layer.first});
      s.int2(DATATYPE, {layer.second});
      s.int4(XY, {b.x0, b.y0, b.x1, b.y0, b.x1, b.y1, b.x0, b.y1, b.x0, b.y0});
      s.record(ENDEL, NONE);
    }
  for (const auto& [layer, texts] : c.labels)
    for (const auto& t : texts) {
      s.record(TEXT, NONE);
      s.int2(LAYER, {layer.first});
      s.int2(TEXTTYPE, {layer.second});
      s.record(PRESENTATION, BITS, std::string("\x00\x05", 2));
      s.int4(XY, {t.x, t.y});
      s.ascii(STRING, t.text);
      s.record(ENDEL, NONE);
    }

  s.record(ENDSTR, NONE);
  s.record(ENDLIB, NONE);
}

}  // namespace chw
