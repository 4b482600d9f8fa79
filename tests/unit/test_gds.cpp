// Unit tests for src/gds: round trip, determinism, malformed streams, units,
// flattening, and a read of a PCell GDS that KLayout writes at test time.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>

#include "gds/gds.hpp"
#include "pcell_export_support.hpp"

using namespace bx;
using gds::LayerKey;
using geom::Point;
using geom::Rect;

namespace {

namespace fs = std::filesystem;

// A fresh directory under the system temp dir.
fs::path temp_dir(const std::string& tag) {
  std::string templ = (fs::temp_directory_path() / ("bexlay_" + tag + "_XXXXXX")).string();
  std::vector<char> buf(templ.begin(), templ.end());
  buf.push_back('\0');
  if (!mkdtemp(buf.data())) throw std::runtime_error("mkdtemp failed for " + templ);
  return fs::path(buf.data());
}

std::vector<std::uint8_t> slurp(const fs::path& p) {
  std::ifstream f(p, std::ios::binary);
  return std::vector<std::uint8_t>((std::istreambuf_iterator<char>(f)), std::istreambuf_iterator<char>());
}

std::string slurp_text(const fs::path& p) {
  std::ifstream f(p);
  std::stringstream s;
  s << f.rdbuf();
  return s.str();
}

const LayerKey kM1{8, 0}, kM2{10, 0}, kTxt{8, 25}, kAct{1, 0};

gds::Trans tr(bool mirror, int angle, Point origin) {
  gds::Trans t;
  t.reflect_x = mirror;
  t.angle = angle;
  t.origin = origin;
  return t;
}

// A library with every element kind and all eight reference transforms.
gds::Library sample() {
  gds::Library lib;
  lib.name = "sample";
  gds::Cell leaf;
  leaf.name = "leaf";
  leaf.add_rect(kM1, {10, 20, 110, 50});
  leaf.boundaries.push_back({kAct, {{0, 0}, {300, 0}, {300, 100}, {100, 100}, {100, 300}, {0, 300}, {0, 0}}});
  leaf.paths.push_back({kM2, 0, 100, {{0, 0}, {1000, 0}, {1000, 500}}});
  leaf.paths.push_back({kM2, 2, 40, {{-500, -500}, {-500, -1000}}});
  leaf.texts.push_back({kTxt, "A", {10, 20}});
  gds::Cell top;
  top.name = "top";
  int k = 0;
  for (bool m : {false, true})
    for (int a : {0, 90, 180, 270}) top.srefs.push_back({"leaf", tr(m, a, {5000 * k++, -7000})});
  gds::ARef ar;
  ar.cell = "leaf";
  ar.trans = tr(true, 90, {-20000, 10000});
  ar.cols = 3;
  ar.rows = 2;
  ar.col_step = {4000, 0};
  ar.row_step = {0, 6000};
  top.arefs.push_back(ar);
  top.texts.push_back({kTxt, "VCC", {-35, 45}});
  top.add_rect(kM1, {-100000, -100000, 100000, -99000});
  lib.cells.push_back(leaf);
  lib.cells.push_back(top);
  return lib;
}

// One record: 2-byte length, type, data type, data.
std::vector<std::uint8_t> rec(std::uint8_t type, std::uint8_t dt, std::vector<std::uint8_t> data = {}) {
  size_t n = data.size() + 4;
  std::vector<std::uint8_t> out{static_cast<std::uint8_t>(n >> 8), static_cast<std::uint8_t>(n), type, dt};
  out.insert(out.end(), data.begin(), data.end());
  return out;
}
std::vector<std::uint8_t> i2(std::initializer_list<int> v) {
  std::vector<std::uint8_t> d;
  for (int x : v) { d.push_back(static_cast<std::uint8_t>(x >> 8)); d.push_back(static_cast<std::uint8_t>(x)); }
  return d;
}
std::vector<std::uint8_t> i4(std::initializer_list<std::int32_t> v) {
  std::vector<std::uint8_t> d;
  for (std::int32_t x : v) {
    auto u = static_cast<std::uint32_t>(x);
    for (int s = 24; s >= 0; s -= 8) d.push_back(static_cast<std::uint8_t>(u >> s));
  }
  return d;
}
void append(std::vector<std::uint8_t>& a, const std::vector<std::uint8_t>& b) { a.insert(a.end(), b.begin(), b.end()); }

// Offset of the first record of `type` at or after `from`.
size_t find_record(const std::vector<std::uint8_t>& b, std::uint8_t type, size_t from = 0) {
  size_t pos = 0;
  while (pos + 4 <= b.size()) {
    size_t len = (b[pos] << 8) | b[pos + 1];
    if (pos >= from && b[pos + 2] == type) return pos;
    if (len < 4) break;
    pos += len;
  }
  throw std::runtime_error("record not found");
}

std::map<LayerKey, geom::Coord> areas(const std::map<LayerKey, geom::Region>& flat) {
  std::map<LayerKey, geom::Coord> out;
  for (const auto& [k, r] : flat) out[k] = r.area();
  return out;
}

}  // namespace

TEST_CASE("gds: write and read back give the same library", "[gds]") {
  gds::Library lib = sample();
  fs::path dir = temp_dir("gds");
  std::string file = (dir / "sample.gds").string();
  gds::write(lib, file);
  gds::Library back = gds::read(file);
  CHECK(back.name == "sample");
  REQUIRE(back.cells.size() == 2);
  CHECK(back.cells[0] == lib.cells[0]);
  CHECK(back.cells[1] == lib.cells[1]);
  REQUIRE(back.cells[1].srefs.size() == 8);
  for (size_t i = 0; i < 8; ++i) CHECK(back.cells[1].srefs[i] == lib.cells[1].srefs[i]);
  CHECK(back.cells[1].arefs == lib.cells[1].arefs);
  CHECK(back.cells[0].paths == lib.cells[0].paths);
  CHECK(back.cells[0].texts == lib.cells[0].texts);
  CHECK(back.user_unit == 1e-3);
  CHECK(back.meters_per_dbu == 1e-9);
  // The bytes of the file are the bytes of encode().
  CHECK(slurp(file) == gds::encode(lib));
  fs::remove_all(dir);
}

TEST_CASE("gds: encode is deterministic and starts as GDSII does", "[gds]") {
  auto a = gds::encode(sample());
  auto b = gds::encode(sample());
  CHECK(a == b);
  // HEADER 600.
  REQUIRE(a.size() > 64);
  CHECK(std::vector<std::uint8_t>(a.begin(), a.begin() + 6) == std::vector<std::uint8_t>{0, 6, 0, 2, 0x02, 0x58});
  // BGNLIB with 1970-01-01 00:00:00 twice.
  std::vector<std::uint8_t> bgnlib = rec(0x01, 2, i2({1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0}));
  CHECK(std::vector<std::uint8_t>(a.begin() + 6, a.begin() + 6 + 28) == bgnlib);
  // UNITS 1e-3 and 1e-9 as 8-byte GDSII reals (the bytes KLayout writes too).
  size_t u = find_record(a, 0x03);
  std::vector<std::uint8_t> units(a.begin() + u, a.begin() + u + 20);
  CHECK(units == std::vector<std::uint8_t>{0, 20, 3, 5, 0x3e, 0x41, 0x89, 0x37, 0x4b, 0xc6, 0xa7, 0xf0,
                                           0x39, 0x44, 0xb8, 0x2f, 0xa0, 0x9b, 0x5a, 0x54});
  // ENDLIB last.
  CHECK(std::vector<std::uint8_t>(a.end() - 4, a.end()) == std::vector<std::uint8_t>{0, 4, 4, 0});
}

TEST_CASE("gds: reference transforms, eight orientations", "[gds]") {
  // Leaf rect (10,20)-(110,50); each orientation placed at (1000, 2000).
  struct Case { bool m; int a; Rect want; };
  const Case cases[] = {
      {false, 0, {10, 20, 110, 50}},     {false, 90, {-50, 10, -20, 110}},
      {false, 180, {-110, -50, -10, -20}}, {false, 270, {20, -110, 50, -10}},
      {true, 0, {10, -50, 110, -20}},    {true, 90, {20, 10, 50, 110}},
      {true, 180, {-110, 20, -10, 50}},  {true, 270, {-50, -110, -20, -10}},
  };
  for (const Case& c : cases) {
    gds::Library lib;
    gds::Cell leaf;
    leaf.name = "leaf";
    leaf.add_rect(kM1, {10, 20, 110, 50});
    leaf.texts.push_back({kTxt, "A", {10, 20}});
    gds::Cell top;
    top.name = "top";
    top.srefs.push_back({"leaf", tr(c.m, c.a, {1000, 2000})});
    lib.cells = {leaf, top};
    gds::Library back = gds::decode(gds::encode(lib), "mem");
    CHECK(back.cells[1].srefs[0] == top.srefs[0]);
    auto flat = back.flatten("top");
    REQUIRE(flat.count(kM1));
    CHECK(flat[kM1].merged() == std::vector<Rect>{c.want.moved(1000, 2000)});
    auto texts = back.flat_texts("top");
    REQUIRE(texts.size() == 1);
    Point p = tr(c.m, c.a, {1000, 2000}).apply(Point{10, 20});
    CHECK(texts[0].at == p);
    // (10, 20) is the leaf rect's lower-left corner: a corner of the placed rect.
    Rect w = c.want.moved(1000, 2000);
    CHECK((p.x == w.x0 || p.x == w.x1));
    CHECK((p.y == w.y0 || p.y == w.y1));
  }
  // The point (10, 20) under each transform, by hand.
  CHECK(tr(false, 0, {}).apply(Point{10, 20}) == Point{10, 20});
  CHECK(tr(false, 90, {}).apply(Point{10, 20}) == Point{-20, 10});
  CHECK(tr(false, 180, {}).apply(Point{10, 20}) == Point{-10, -20});
  CHECK(tr(false, 270, {}).apply(Point{10, 20}) == Point{20, -10});
  CHECK(tr(true, 0, {}).apply(Point{10, 20}) == Point{10, -20});
  CHECK(tr(true, 90, {}).apply(Point{10, 20}) == Point{20, 10});
  CHECK(tr(true, 180, {}).apply(Point{10, 20}) == Point{-10, 20});
  CHECK(tr(true, 270, {}).apply(Point{10, 20}) == Point{-20, -10});
}

TEST_CASE("gds: flatten", "[gds]") {
  gds::Library lib = sample();
  auto flat = lib.flatten("leaf");
  // Flush-ended L path, width 100: (0..1050) x (-50..50) plus (950..1050) x (50..500);
  // extended straight path, width 40: (-520..-480) x (-1020..-480).
  CHECK(flat[kM2].area() == 1050 * 100 + 100 * 450 + 40 * 540);
  CHECK(flat[kM2].covers(Rect{0, -50, 1050, 50}));
  CHECK_FALSE(flat[kM2].covers(Rect{-5, -50, 1050, 50}));
  CHECK(flat[kM2].covers(Rect{950, -50, 1050, 500}));
  CHECK_FALSE(flat[kM2].covers(Rect{950, -50, 1050, 505}));
  CHECK(flat[kM2].covers(Rect{-520, -1020, -480, -480}));
  // L-shaped boundary split into rects.
  CHECK(flat[kAct].area() == 300 * 100 + 100 * 200);

  auto top = lib.flatten("top");
  // 8 SREFs and 3 x 2 AREF instances of leaf, plus the top's own rect.
  CHECK(top[kAct].area() == 14 * (300 * 100 + 100 * 200));
  CHECK(top[kM1].area() == 14 * 100 * 30 + 200000 * 1000);
  // AREF instance (col 2, row 1): reflect, rotate 90, then origin + 2 * col + 1 * row.
  gds::Trans t = tr(true, 90, {-20000 + 2 * 4000, 10000 + 6000});
  CHECK(top[kM1].covers(t.apply(Rect{10, 20, 110, 50})));
  auto texts = lib.flat_texts("top");
  REQUIRE(texts.size() == 1 + 8 + 6);
  CHECK(texts[0].text == "VCC");
  CHECK(texts[1].at == Point{10, -7000 + 20});
  CHECK(texts.back().at == t.apply(Point{10, 20}));

  SECTION("top cells") {
    gds::Library l2 = sample();
    gds::Cell other;
    other.name = "other";
    l2.cells.insert(l2.cells.begin(), other);
    CHECK(l2.top_cells() == std::vector<std::string>{"other", "top"});
  }
  SECTION("a boundary drawn as a ring with a slit, as KLayout writes it") {
    // The npn13G2 PCell's Activ ring: outer 6300 x 6710, inner 5300 x 5710 nm,
    // with the slit along x = 2650 nm from y = 3080 to 3580 nm.
    gds::Library l;
    gds::Cell c;
    c.name = "ring";
    c.boundaries.push_back({kAct, {{-3150, -3130}, {-3150, 3580}, {2650, 3580}, {2650, 3080}, {-2650, 3080},
                                   {-2650, -2630}, {2650, -2630}, {2650, 3580}, {3150, 3580}, {3150, -3130},
                                   {-3150, -3130}}});
    l.cells.push_back(c);
    auto f = l.flatten("ring");
    CHECK(f[kAct].area() == 6300 * 6710 - 5300 * 5710);
    CHECK_FALSE(f[kAct].covers(Rect{-2645, -2625, 2645, 3075}));
    CHECK(f[kAct].covers(Rect{2650, -3130, 3150, 3580}));
  }
  SECTION("a 45-degree boundary throws") {
    gds::Library l;
    gds::Cell c;
    c.name = "tri";
    c.boundaries.push_back({kAct, {{0, 0}, {100, 0}, {0, 100}, {0, 0}}});
    l.cells.push_back(c);
    CHECK_THROWS_AS(l.flatten("tri"), gds::Error);
  }
  SECTION("round path ends throw") {
    gds::Library l;
    gds::Cell c;
    c.name = "p";
    c.paths.push_back({kM2, 1, 100, {{0, 0}, {1000, 0}}});
    l.cells.push_back(c);
    CHECK_THROWS_AS(l.flatten("p"), gds::Error);
  }
  SECTION("a missing child and a reference cycle throw") {
    gds::Library l;
    gds::Cell a, b;
    a.name = "a";
    b.name = "b";
    a.srefs.push_back({"b", {}});
    b.srefs.push_back({"a", {}});
    l.cells = {a, b};
    CHECK_THROWS_AS(l.flatten("a"), gds::Error);
    l.cells[1].srefs[0].cell = "nothere";
    CHECK_THROWS_AS(l.flatten("a"), gds::Error);
    CHECK_THROWS_AS(l.flatten("nothere"), gds::Error);
  }
}

TEST_CASE("gds: truncated, garbled and missing files throw", "[gds]") {
  auto good = gds::encode(sample());
  REQUIRE_NOTHROW(gds::decode(good, "good.gds"));
  SECTION("truncated in the middle of a record") {
    std::vector<std::uint8_t> cut(good.begin(), good.begin() + static_cast<long>(good.size() / 2) + 1);
    try {
      gds::decode(cut, "cut.gds");
      FAIL("no exception");
    } catch (const gds::Error& e) {
      std::string m = e.what();
      CHECK(m.find("cut.gds") != std::string::npos);
      CHECK(m.find("byte offset") != std::string::npos);
      CHECK(m.find("truncated") != std::string::npos);
    }
  }
  SECTION("truncated at a record boundary before ENDLIB") {
    std::vector<std::uint8_t> cut(good.begin(), good.end() - 4);
    CHECK_THROWS_AS(gds::decode(cut, "cut.gds"), gds::Error);
  }
  SECTION("truncated to nothing") {
    CHECK_THROWS_AS(gds::decode({}, "empty.gds"), gds::Error);
  }
  SECTION("every prefix throws") {
    for (size_t n = 0; n < good.size(); ++n) {
      std::vector<std::uint8_t> cut(good.begin(), good.begin() + static_cast<long>(n));
      CHECK_THROWS_AS(gds::decode(cut, "cut.gds"), gds::Error);
    }
  }
  SECTION("an unknown record type") {
    auto bad = good;
    size_t at = find_record(bad, 0x10);  // first XY
    bad[at + 2] = 0x7f;
    try {
      gds::decode(bad, "bad.gds");
      FAIL("no exception");
    } catch (const gds::Error& e) {
      std::string m = e.what();
      CHECK(m.find("bad.gds: byte offset " + std::to_string(at)) != std::string::npos);
    }
  }
  SECTION("an odd record length") {
    auto bad = good;
    size_t at = find_record(bad, 0x10);
    bad[at + 1] = static_cast<std::uint8_t>(bad[at + 1] | 1);
    CHECK_THROWS_AS(gds::decode(bad, "bad.gds"), gds::Error);
  }
  SECTION("a record length running past the end") {
    auto bad = good;
    size_t at = find_record(bad, 0x10);
    bad[at] = 0xff;
    bad[at + 1] = 0xf0;
    CHECK_THROWS_AS(gds::decode(bad, "bad.gds"), gds::Error);
  }
  SECTION("a record length below 4") {
    auto bad = good;
    size_t at = find_record(bad, 0x10);
    bad[at] = 0;
    bad[at + 1] = 2;
    CHECK_THROWS_AS(gds::decode(bad, "bad.gds"), gds::Error);
  }
  SECTION("a wrong data type") {
    auto bad = good;
    size_t at = find_record(bad, 0x10);
    bad[at + 3] = 2;  // XY as 2-byte integers
    CHECK_THROWS_AS(gds::decode(bad, "bad.gds"), gds::Error);
  }
  SECTION("ENDEL missing (next element starts inside one)") {
    auto bad = good;
    size_t at = find_record(bad, 0x11);  // first ENDEL
    bad[at + 2] = 0x08;                  // BOUNDARY instead
    CHECK_THROWS_AS(gds::decode(bad, "bad.gds"), gds::Error);
  }
  SECTION("not a GDS file") {
    std::string text = "this is a text file, not GDSII\n";
    CHECK_THROWS_AS(gds::decode(std::vector<std::uint8_t>(text.begin(), text.end()), "text.gds"), gds::Error);
  }
  SECTION("a missing file") {
    try {
      gds::read("/nonexistent/bexlay/missing.gds");
      FAIL("no exception");
    } catch (const gds::Error& e) {
      CHECK(std::string(e.what()).find("/nonexistent/bexlay/missing.gds") != std::string::npos);
    }
  }
}

namespace {

// A stream with one cell holding a BOX, a NODE, a boundary with properties
// and ELFLAGS / PLEX, written in the given database unit.
std::vector<std::uint8_t> hand_stream(std::vector<std::uint8_t> units8x2) {
  std::vector<std::uint8_t> s;
  append(s, rec(0x00, 2, i2({600})));
  append(s, rec(0x01, 2, i2({0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0})));
  append(s, rec(0x02, 6, {'L', 'I', 'B', 0}));
  append(s, rec(0x03, 5, units8x2));
  append(s, rec(0x05, 2, i2({0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0})));
  append(s, rec(0x06, 6, {'C', 0}));
  // BOX
  append(s, rec(0x2d, 0));
  append(s, rec(0x0d, 2, i2({5})));
  append(s, rec(0x2e, 2, i2({0})));
  append(s, rec(0x10, 3, i4({0, 0, 10, 0, 10, 10, 0, 10, 0, 0})));
  append(s, rec(0x11, 0));
  // NODE
  append(s, rec(0x15, 0));
  append(s, rec(0x0d, 2, i2({5})));
  append(s, rec(0x2a, 2, i2({1})));
  append(s, rec(0x10, 3, i4({3, 4})));
  append(s, rec(0x11, 0));
  // BOUNDARY with ELFLAGS, PLEX, PROPATTR, PROPVALUE
  append(s, rec(0x08, 0));
  append(s, rec(0x26, 1, i2({0})));
  append(s, rec(0x2f, 3, i4({0})));
  append(s, rec(0x0d, 2, i2({8})));
  append(s, rec(0x0e, 2, i2({0})));
  append(s, rec(0x10, 3, i4({0, 0, 20, 0, 20, 30, 0, 30, 0, 0})));
  append(s, rec(0x2b, 2, i2({1})));
  append(s, rec(0x2c, 6, {'x', 0}));
  append(s, rec(0x11, 0));
  append(s, rec(0x07, 0));
  append(s, rec(0x04, 0));
  // Block padding after ENDLIB, as tape-era writers add.
  s.resize(s.size() + 100, 0);
  return s;
}

std::vector<std::uint8_t> real8_pair(std::uint64_t a, std::uint64_t b) {
  std::vector<std::uint8_t> d;
  for (std::uint64_t u : {a, b})
    for (int s = 56; s >= 0; s -= 8) d.push_back(static_cast<std::uint8_t>(u >> s));
  return d;
}

}  // namespace

TEST_CASE("gds: NODE, BOX and properties are skipped", "[gds]") {
  // 1e-3 user unit, 1e-9 m database unit.
  auto s = hand_stream(real8_pair(0x3e4189374bc6a7f0ull, 0x3944b82fa09b5a54ull));
  gds::Library lib = gds::decode(s, "hand.gds");
  REQUIRE(lib.cells.size() == 1);
  CHECK(lib.name == "LIB");
  CHECK(lib.cells[0].name == "C");
  REQUIRE(lib.cells[0].boundaries.size() == 1);
  CHECK(lib.cells[0].boundaries[0].layer == LayerKey{8, 0});
  CHECK(lib.flatten("C")[LayerKey{8, 0}].merged() == std::vector<Rect>{{0, 0, 20, 30}});
  CHECK(lib.flatten("C").size() == 1);
}

TEST_CASE("gds: database units other than 1 nm", "[gds]") {
  SECTION("10 nm dbu is scaled to nm") {
    gds::Library lib = sample();
    lib.user_unit = 1e-2;
    lib.meters_per_dbu = 1e-8;
    gds::Library back = gds::decode(gds::encode(lib), "dbu10.gds");
    CHECK(back.meters_per_dbu == 1e-9);
    CHECK(back.user_unit == 1e-3);
    CHECK(back.cells[0].boundaries[0].pts[0] == Point{100, 200});
    CHECK(back.cells[0].paths[0].width == 1000);
    CHECK(back.cells[1].arefs[0].col_step == Point{40000, 0});
    CHECK(back.cells[1].srefs[1].trans.origin == Point{50000, -70000});
    CHECK(back.flatten("leaf")[kAct].area() == 100 * (300 * 100 + 100 * 200));
  }
  SECTION("0.25 nm dbu throws") {
    gds::Library lib = sample();
    lib.user_unit = 2.5e-4;
    lib.meters_per_dbu = 2.5e-10;
    CHECK_THROWS_AS(gds::decode(gds::encode(lib), "dbu025.gds"), gds::Error);
  }
  SECTION("2.5 nm dbu throws") {
    gds::Library lib = sample();
    lib.user_unit = 2.5e-3;
    lib.meters_per_dbu = 2.5e-9;
    CHECK_THROWS_AS(gds::decode(gds::encode(lib), "dbu25.gds"), gds::Error);
  }
}

// ---------------------------------------------------------------- KLayout

namespace {

using pcell_export_support::quote;
using pcell_export_support::sh;

// KLayout's merged area per layer of the exported npn13G2 Nx=1 (the shared
// export of pcell_export_support.hpp), read by the klayout Python module.
struct KlayoutExport {
  bool ok = false;
  std::string why;
  fs::path dir, gds;
  std::map<LayerKey, geom::Coord> areas;  // KLayout's merged area per layer, nm^2
  ~KlayoutExport() {
    std::error_code ec;
    if (!dir.empty()) fs::remove_all(dir, ec);
  }
};

// Has the klayout Python module print the merged area per layer of the
// exported PCell's top cell. Done once per test run.
const KlayoutExport& klayout_export() {
  static KlayoutExport x = [] {
    KlayoutExport e;
    const auto& pc = pcell_export_support::npn13g2_nx1();
    if (!pc.ok) { e.why = pc.why; return e; }
    const char* py = std::getenv("PYTHON_EXE");
    if (!py) { e.why = "PYTHON_EXE is not set (it must name a python with the klayout module)"; return e; }
    e.gds = pc.gds;
    e.dir = temp_dir("pcell_areas");
    // The klayout Python module reads the GDS only and loads no kit library
    // (strace of this script: no file opened under the kit, none written to
    // the temporary folder), so it runs without its own TMPDIR.
    fs::path script = e.dir / "areas.py";
    std::ofstream(script) << "import sys\n"
                             "import klayout.db as db\n"
                             "ly = db.Layout()\n"
                             "ly.read(sys.argv[1])\n"
                             "assert abs(ly.dbu - 0.001) < 1e-12, ly.dbu\n"
                             "tops = ly.top_cells()\n"
                             "assert len(tops) == 1, [c.name for c in tops]\n"
                             "top = tops[0]\n"
                             "for li in ly.layer_indexes():\n"
                             "    info = ly.get_info(li)\n"
                             "    area = db.Region(top.begin_shapes_rec(li)).merged().area()\n"
                             "    print(info.layer, info.datatype, area)\n";
    std::string out = (e.dir / "areas.txt").string();
    std::string pcmd = quote(py) + " " + quote(script.string()) + " " + quote(e.gds.string()) + " >" + quote(out) +
                       " 2>&1";
    if (sh(pcmd) != 0) { e.why = "klayout python area script failed: " + pcmd + "\n" + slurp_text(out); return e; }
    std::istringstream in(slurp_text(out));
    int l, d;
    long long a;
    while (in >> l >> d >> a) e.areas[LayerKey{l, d}] = a;
    if (e.areas.empty()) { e.why = "klayout python area script printed no layers:\n" + slurp_text(out); return e; }
    e.ok = true;
    return e;
  }();
  return x;
}

void compare_areas(const std::map<LayerKey, geom::Coord>& kl, const std::map<LayerKey, geom::Coord>& ours) {
  for (const auto& [k, a] : kl) {
    INFO("layer " << k.layer << "/" << k.datatype);
    auto it = ours.find(k);
    CHECK((it == ours.end() ? 0 : it->second) == a);
  }
  for (const auto& [k, a] : ours) {
    INFO("layer " << k.layer << "/" << k.datatype << " is not in KLayout's list");
    CHECK(kl.count(k) == 1);
  }
}

}  // namespace

TEST_CASE("gds: reads the npn13G2 PCell GDS that KLayout writes", "[gds][klayout]") {
  const KlayoutExport& e = klayout_export();
  if (!e.ok) FAIL(e.why);
  gds::Library lib = gds::read(e.gds.string());
  // One top cell (export_pcells.py names it; the name is not checked here).
  REQUIRE(lib.top_cells().size() == 1);
  const gds::Cell* top = lib.find(lib.top_cells()[0]);
  REQUIRE(top != nullptr);
  CHECK(!top->boundaries.empty());
  // Written back and read again: the same elements.
  gds::Library again = gds::decode(gds::encode(lib), "rewritten");
  REQUIRE(again.cells.size() == lib.cells.size());
  for (size_t i = 0; i < lib.cells.size(); ++i) CHECK(again.cells[i] == lib.cells[i]);
}

// A listed miss (signoff/pending, tests:gds_flatten_45deg): the npn13G2 PCell
// has 45-degree corners on Activ.mask (1/20) and nSD.block (7/21), which the
// rectangle-based flatten refuses. Tagged [!shouldfail]: ctest counts it as
// passed while it fails inside, and as failed once it passes, so a flatten
// that holds such polygons shows here (then drop the tag and the pending row).
// A failed KLayout export also counts as passed here; it fails the two
// neighbouring [klayout] cases, which share the export.
// The rectilinear layers are compared in the next case.
TEST_CASE("gds: flattened npn13G2 areas match KLayout's", "[gds][klayout][!shouldfail]") {
  const KlayoutExport& e = klayout_export();
  if (!e.ok) FAIL(e.why);
  gds::Library lib = gds::read(e.gds.string());
  REQUIRE(lib.top_cells().size() == 1);
  const std::string top = lib.top_cells()[0];
  compare_areas(e.areas, areas(lib.flatten(top)));
  // Written back and read again: the same flattened areas.
  fs::path file = e.dir / "rewritten.gds";
  gds::write(lib, file.string());
  gds::Library again = gds::read(file.string());
  compare_areas(e.areas, areas(again.flatten(top)));
  CHECK(areas(again.flatten(top)) == areas(lib.flatten(top)));
}

TEST_CASE("gds: npn13G2 rectilinear layers flatten to KLayout's areas", "[gds][klayout]") {
  const KlayoutExport& e = klayout_export();
  if (!e.ok) FAIL(e.why);
  gds::Library lib = gds::read(e.gds.string());
  REQUIRE(lib.top_cells().size() == 1);
  const std::string top = lib.top_cells()[0];
  // Every layer KLayout lists, except the two with 45-degree corners.
  const std::set<LayerKey> diagonal = {{1, 20}, {7, 21}};
  std::vector<LayerKey> straight;
  for (const auto& [k, a] : e.areas)
    if (!diagonal.count(k)) straight.push_back(k);
  REQUIRE(straight.size() + diagonal.size() == e.areas.size());
  auto ours = areas(lib.flatten(top, straight));
  for (const auto& k : straight) {
    INFO("layer " << k.layer << "/" << k.datatype);
    CHECK(ours[k] == e.areas.at(k));
  }
  // A diagonal layer asked for by name is refused, naming the layer.
  CHECK_THROWS_WITH(lib.flatten(top, {{1, 20}}), Catch::Matchers::ContainsSubstring("1/20"));
  // The bounding box covers every shape, the diagonal ones too: the pSD
  // (14/0) ring is the PCell's outermost shape, 6.70 by 7.11 um.
  geom::Rect b = lib.bbox(top);
  CHECK(b.width() == 6700);
  CHECK(b.height() == 7110);
}
