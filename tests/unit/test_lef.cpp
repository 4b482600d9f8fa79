// LEF abstracts and the frame reader: src/lef.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <unistd.h>

#include "gds/gds.hpp"
#include "geom/geom.hpp"
#include "frame/frame.hpp"
#include "lef/lef.hpp"

namespace fs = std::filesystem;
using bx::geom::Rect;
using bx::geom::Region;
using bx::gds::LayerKey;

namespace {

const std::string kRoot = BEXLAY_SOURCE_DIR;
const LayerKey kPrb{189, 0}, kM1{8, 0}, kM1p{8, 2}, kV1{19, 0}, kM2{10, 0}, kM2p{10, 2}, kM3{30, 0}, kM3p{30, 2};

bx::frame::Frame tall() { return bx::frame::read(kRoot + "/frames/tall.json"); }

// A 1.92 um x 15.12 um cell in frame tall: VEE rail and one VEE ring row,
// VCC rail, the BIAS track, a Metal2 output pin Y with a Via1 and Metal1 pad
// under it, and an inner Metal1 wire.
struct Cell {
  bx::geom::Coord w = 1920, h = 15120;
  bx::geom::Coord rail_len = -1;  // length of rails and track; -1: the cell's width
  bool prboundary = true;
  bool reversed = false;  // add the shapes in the opposite order
  std::vector<std::pair<LayerKey, Rect>> extra;
  std::vector<bx::gds::Text> extra_texts;

  bx::gds::Library lib() const {
    std::vector<std::pair<LayerKey, Rect>> shapes;
    if (prboundary) shapes.push_back({kPrb, {0, 0, w, h}});
    auto pin = [&](LayerKey d, LayerKey p, Rect r) {
      shapes.push_back({d, r});
      shapes.push_back({p, r});
    };
    const bx::geom::Coord l = rail_len < 0 ? w : rail_len;
    pin(kM1, kM1p, {0, -480, l, 480});        // VEE rail
    pin(kM1, kM1p, {0, 4050, l, 4450});       // VEE ring row at 4.25 um
    pin(kM1, kM1p, {0, 14640, l, 15600});     // VCC rail
    pin(kM3, kM3p, {0, 2730, l, 3030});       // BIAS track
    pin(kM2, kM2p, {620, 8880, 820, 13920});  // Y
    shapes.push_back({kV1, {625, 9000, 815, 9190}});
    shapes.push_back({kM1, {575, 8950, 865, 9240}});   // pad under the via
    shapes.push_back({kM1, {200, 6000, 1700, 6300}});  // inner wire
    shapes.push_back({kM1, {1000, 6000, 1300, 8000}}); // overlapping leg of it
    for (const auto& e : extra) shapes.push_back(e);
    if (reversed) std::reverse(shapes.begin(), shapes.end());

    bx::gds::Library lib;
    bx::gds::Cell c;
    c.name = "tcell";
    for (const auto& [l, r] : shapes) c.add_rect(l, r);
    c.texts.push_back({kM1p, "VEE", {960, 0}});
    c.texts.push_back({kM1p, "VEE", {960, 4250}});
    c.texts.push_back({kM1p, "VCC", {960, 15120}});
    c.texts.push_back({kM3p, "BIAS", {960, 2880}});
    c.texts.push_back({kM2p, "Y", {720, 10000}});
    for (const auto& t : extra_texts) c.texts.push_back(t);
    if (reversed) std::reverse(c.texts.begin(), c.texts.end());
    lib.cells.push_back(c);
    return lib;
  }
};

const std::map<std::string, char> kDirs = {{"Y", 'O'}, {"BIAS", 'I'}, {"VCC", 'B'}, {"VEE", 'B'}};

std::string run(const Cell& c, const std::map<std::string, char>& dirs = kDirs) {
  return bx::lef::abstract(c.lib(), "tcell", tall(), dirs);
}

// The text of one PIN block ("PIN X" .. "END X").
std::string pin_block(const std::string& lef, const std::string& name) {
  auto b = lef.find("  PIN " + name + "\n");
  if (b == std::string::npos) return "";
  auto e = lef.find("  END " + name + "\n", b);
  return lef.substr(b, e == std::string::npos ? std::string::npos : e - b);
}

std::string obs_block(const std::string& lef) {
  auto b = lef.find("  OBS\n");
  if (b == std::string::npos) return "";
  return lef.substr(b, lef.find("\n  END\n", b) - b);
}

// RECTs of a LEF text per LAYER name, as regions in nm.
std::map<std::string, Region> rects_by_layer(const std::string& text) {
  std::map<std::string, Region> out;
  std::istringstream in(text);
  std::string line, layer;
  while (std::getline(in, line)) {
    std::istringstream t(line);
    std::string w;
    t >> w;
    if (w == "LAYER") {
      t >> layer;
    } else if (w == "RECT") {
      double v[4];
      for (double& x : v) t >> x;
      auto nm = [](double u) { return static_cast<bx::geom::Coord>(u * 1000 + (u < 0 ? -0.5 : 0.5)); };
      out[layer].add(Rect{nm(v[0]), nm(v[1]), nm(v[2]), nm(v[3])});
    }
  }
  return out;
}

std::string temp_dir() {
  fs::path d = fs::temp_directory_path() / ("bexlay_lef_test_" + std::to_string(::getpid()));
  fs::create_directories(d);
  return d.string();
}

std::string slurp(const std::string& p) {
  std::ifstream f(p, std::ios::binary);
  std::ostringstream s;
  s << f.rdbuf();
  return s.str();
}

void spit(const std::string& p, const std::string& text) {
  std::ofstream f(p, std::ios::binary);
  f << text;
}

}  // namespace

TEST_CASE("frame tall reads into its structs", "[lef][frame]") {
  bx::frame::Frame f = tall();
  CHECK(f.name == "tall");
  CHECK(f.units == "nm");
  CHECK(f.site.name == "bexlay_tall");
  CHECK(f.site.cls == "CORE");
  CHECK(f.site.width == 480);
  CHECK(f.site.height == 15120);
  CHECK(f.site.symmetry == "Y");
  CHECK(f.cell_width_step == 480);
  REQUIRE(f.rails.size() == 2);
  REQUIRE(f.rail("VEE"));
  CHECK(f.rail("VEE")->use == "GROUND");
  CHECK(f.rail("VEE")->y0() == -480);
  CHECK(f.rail("VCC")->use == "POWER");
  CHECK(f.rail("VCC")->y_center == 15120);
  CHECK(f.rail("VCC")->layer == "Metal1");
  REQUIRE(f.tracks.size() == 5);
  CHECK(f.track("BIAS")->use == "ANALOG");
  CHECK(f.track("BIAS")->layer == "Metal3");
  CHECK(f.track("S1_N")->y_center == 8160);
  CHECK(f.line("S0")->use == "SIGNAL");
  CHECK(f.line("NOPE") == nullptr);
  CHECK(f.rail_tie.net == "VEE");
  CHECK(f.rail_tie.cont_pitch == 480);
  CHECK(f.pins.layer == "Metal2");
  CHECK(f.pins.x_offset == 240);
  CHECK(f.pins.y_min == 8880);
  CHECK(f.pins.y_max == 13920);
  CHECK(f.ring.net == "VEE");
  CHECK(f.ring.metal1_width == 500);
  CHECK(f.ring.rows == std::vector<bx::frame::Coord>{4250, 10460});
  CHECK(f.regions.hbt.lo == 4500);
  CHECK(f.regions.load.lo == 11220);
  CHECK(f.regions.load.hi == 14640);
  CHECK(f.hbt.pcell_origin_y == 7130);
  CHECK(f.hbt.pitch == 5800);
  CHECK(f.hbt.n_activ_top == 3490);
  CHECK(bx::frame::resolve("tall", "/r") == "/r/frames/tall.json");
  CHECK(bx::frame::resolve("x/tall.json", "/r") == "x/tall.json");
}

TEST_CASE("a garbled frame fails", "[lef][frame]") {
  const std::string good = slurp(kRoot + "/frames/tall.json");
  REQUIRE(!good.empty());
  const std::string dir = temp_dir();
  const std::string path = dir + "/garbled.json";
  auto replace = [&](const std::string& from, const std::string& to) {
    std::string s = good;
    auto p = s.find(from);
    REQUIRE(p != std::string::npos);
    return s.replace(p, from.size(), to);
  };
  SECTION("truncated") { spit(path, good.substr(0, good.size() / 2)); }
  SECTION("height as text") { spit(path, replace("\"height\": 15120", "\"height\": \"15120\"")); }
  SECTION("height off the 5 nm grid") { spit(path, replace("\"height\": 15120", "\"height\": 15121")); }
  SECTION("missing key") { spit(path, replace("\"cell_width_step\": 480,", "")); }
  SECTION("unknown key") { spit(path, replace("\"cell_width_step\": 480,", "\"cell_width_step\": 480, \"cell_widht\": 1,")); }
  SECTION("bad use") { spit(path, replace("\"use\": \"ANALOG\"", "\"use\": \"BIASING\"")); }
  SECTION("empty region") { spit(path, replace("\"mos\": [480, 3800]", "\"mos\": [3800, 480]")); }
  CHECK_THROWS_AS(bx::frame::read(path), bx::frame::Error);
  fs::remove_all(dir);
}

TEST_CASE("frame: site.name must be a LEF name; the ring needs two rows", "[lef][frame]") {
  const std::string good = slurp(kRoot + "/frames/tall.json");
  REQUIRE(!good.empty());
  auto with = [&](const std::string& from, const std::string& to) {
    std::string s = good;
    auto p = s.find(from);
    REQUIRE(p != std::string::npos);
    return s.replace(p, from.size(), to);
  };
  auto error = [&](const std::string& text) -> std::string {
    try {
      bx::frame::parse(text, "f.json");
    } catch (const bx::frame::Error& e) {
      return e.what();
    }
    return "";
  };
  const std::string name = "\"name\": \"bexlay_tall\"";
  CHECK(error(with(name, "\"name\": \"_tall9\"")).empty());
  for (const char* bad : {"bad name;", "bad;", "9tall", "tall-x", "a b"}) {
    INFO(bad);
    CHECK_THAT(error(with(name, std::string("\"name\": \"") + bad + "\"")),
               Catch::Matchers::ContainsSubstring("is no LEF name"));
  }
  const std::string rows = "\"rows\": [4250, 10460]";
  CHECK(error(with(rows, "\"rows\": [4250, 4255]")).empty());
  CHECK_THAT(error(with(rows, "\"rows\": []")), Catch::Matchers::ContainsSubstring("ring.rows holds 0 row(s)"));
  CHECK_THAT(error(with(rows, "\"rows\": [4250]")), Catch::Matchers::ContainsSubstring("ring.rows holds 1 row(s)"));
  // The N+ Activ limit lies inside the MOS row (at its top, at most).
  const std::string nat = "\"n_activ_top\": 3490";
  CHECK(error(with(nat, "\"n_activ_top\": 3800")).empty());
  CHECK_THAT(error(with(nat, "\"n_activ_top\": 3805")), Catch::Matchers::ContainsSubstring("n_activ_top lies above the MOS row"));
  CHECK_THAT(error(with(nat, "\"n_activ_top\": 3491")), Catch::Matchers::ContainsSubstring("off the 5 nm grid"));
}

TEST_CASE("a missing frame file fails", "[lef][frame]") {
  CHECK_THROWS_AS(bx::frame::read(kRoot + "/frames/no_such_frame.json"), bx::frame::Error);
}

TEST_CASE("um prints 3 decimals", "[lef]") {
  CHECK(bx::lef::um(0) == "0.000");
  CHECK(bx::lef::um(15120) == "15.120");
  CHECK(bx::lef::um(-480) == "-0.480");
  CHECK(bx::lef::um(5) == "0.005");
  CHECK(bx::lef::um(-1234567) == "-1234.567");
}

TEST_CASE("abstract of a small cell", "[lef]") {
  const std::string lef = run(Cell{});
  INFO(lef);
  CHECK(lef.rfind("# generated by bexlay abstract from tcell.gds; do not edit (refreshed by make views)\n", 0) == 0);
  CHECK(lef.find("VERSION 5.8 ;") != std::string::npos);
  CHECK(lef.find("MACRO tcell\n") != std::string::npos);
  CHECK(lef.find("  CLASS CORE ;\n") != std::string::npos);
  CHECK(lef.find("  ORIGIN 0 0 ;\n") != std::string::npos);
  CHECK(lef.find("  FOREIGN tcell 0 0 ;\n") != std::string::npos);
  CHECK(lef.find("  SIZE 1.920 BY 15.120 ;\n") != std::string::npos);
  CHECK(lef.find("  SYMMETRY X Y ;\n") != std::string::npos);
  CHECK(lef.find("  SITE bexlay_tall ;\n") != std::string::npos);
  CHECK(lef.find("END tcell\n") != std::string::npos);
  CHECK(lef.find("END LIBRARY") != std::string::npos);

  const std::string vee = pin_block(lef, "VEE");
  CHECK(vee.find("DIRECTION INOUT ;") != std::string::npos);
  CHECK(vee.find("USE GROUND ;") != std::string::npos);
  CHECK(vee.find("SHAPE ABUTMENT ;") != std::string::npos);
  CHECK(vee.find("LAYER Metal1 ;") != std::string::npos);
  CHECK(vee.find("RECT 0.000 -0.480 1.920 0.480 ;") != std::string::npos);
  CHECK(vee.find("RECT 0.000 4.050 1.920 4.450 ;") != std::string::npos);  // the ring row: same PIN

  const std::string vcc = pin_block(lef, "VCC");
  CHECK(vcc.find("DIRECTION INOUT ;") != std::string::npos);
  CHECK(vcc.find("USE POWER ;") != std::string::npos);
  CHECK(vcc.find("SHAPE ABUTMENT ;") != std::string::npos);
  CHECK(vcc.find("RECT 0.000 14.640 1.920 15.600 ;") != std::string::npos);

  const std::string bias = pin_block(lef, "BIAS");
  CHECK(bias.find("DIRECTION INPUT ;") != std::string::npos);
  CHECK(bias.find("USE ANALOG ;") != std::string::npos);
  CHECK(bias.find("SHAPE") == std::string::npos);
  CHECK(bias.find("LAYER Metal3 ;") != std::string::npos);
  CHECK(bias.find("RECT 0.000 2.730 1.920 3.030 ;") != std::string::npos);

  const std::string y = pin_block(lef, "Y");
  CHECK(y.find("DIRECTION OUTPUT ;") != std::string::npos);
  CHECK(y.find("USE SIGNAL ;") != std::string::npos);
  CHECK(y.find("LAYER Metal2 ;") != std::string::npos);
  CHECK(y.find("RECT 0.620 8.880 0.820 13.920 ;") != std::string::npos);
  CHECK(y.find("Metal1") == std::string::npos);

  const std::string obs = obs_block(lef);
  REQUIRE(!obs.empty());
  auto o = rects_by_layer(obs);
  REQUIRE(o.count("Metal1"));
  // The inner wire, both legs, and the pad; no rail or ring metal.
  CHECK(o["Metal1"].covers({200, 6000, 1700, 6300}));
  CHECK(o["Metal1"].covers({1000, 6000, 1300, 8000}));
  CHECK(o["Metal1"].covers({575, 8950, 865, 9240}));
  CHECK(o["Metal1"].area() == 1500 * 300 + 300 * 1700 + 290 * 290);
  REQUIRE(o.count("Via1"));
  CHECK(o["Via1"].covers({625, 9000, 815, 9190}));
  CHECK(o.count("Metal2") == 0);  // all Metal2 is pin Y
  CHECK(o.count("Metal3") == 0);  // all Metal3 is pin BIAS
}

TEST_CASE("abstract covers all metal, pins and OBS apart", "[lef]") {
  Cell c;
  c.extra.push_back({kM2, {1200, 700, 1400, 3500}});     // a Metal2 jog, OBS
  c.extra.push_back({kM3, {300, 5000, 1600, 5300}});     // a Metal3 strap, OBS
  c.extra.push_back({kM1, {0, 300, 300, 1200}});         // Metal1 leaving the VEE rail: part pin, part OBS
  const bx::gds::Library lib = c.lib();
  const std::string lef = bx::lef::abstract(lib, "tcell", tall(), kDirs);
  INFO(lef);
  auto flat = lib.flatten("tcell");
  std::string pins_text;
  for (const char* p : {"VEE", "VCC", "BIAS", "Y"}) pins_text += pin_block(lef, p);
  auto pins = rects_by_layer(pins_text);
  auto obs = rects_by_layer(obs_block(lef));
  const std::map<std::string, LayerKey> drawn = {{"Metal1", kM1}, {"Via1", kV1}, {"Metal2", kM2}, {"Metal3", kM3}};
  for (const auto& [name, key] : drawn) {
    INFO(name);
    Region all = pins[name];
    all.add(obs[name]);
    for (const Rect& r : flat[key].rects()) CHECK(all.covers(r));
    CHECK(pins[name].intersected(obs[name]).area() == 0);
  }
  CHECK(obs["Metal1"].covers({0, 480, 300, 1200}));
  CHECK(obs["Metal2"].covers({1200, 700, 1400, 3500}));
  CHECK(obs["Metal3"].covers({300, 5000, 1600, 5300}));
}

TEST_CASE("abstract reads the prBoundary on 189/4 too", "[lef]") {
  // The kit's cells and the synthesiser's prBoundary.boundary are 189/4.
  Cell c;
  c.prboundary = false;
  c.extra.push_back({{189, 4}, {0, 0, 1920, 15120}});
  CHECK(run(c) == run(Cell{}));
  Cell both;
  both.extra.push_back({{189, 4}, {0, 0, 1920, 15120}});
  CHECK(run(both) == run(Cell{}));
}

TEST_CASE("abstract flattens references and skips layers it does not read", "[lef]") {
  // A subcell with a 45-degree Activ corner (as the npn13G2 PCell draws) and
  // a Metal1 square, placed twice; the Metal1 lands in OBS, the Activ is not read.
  bx::gds::Library lib = Cell{}.lib();
  bx::gds::Cell sub;
  sub.name = "dev";
  sub.boundaries.push_back({{1, 0}, {{0, 0}, {400, 0}, {400, 200}, {200, 400}, {0, 400}, {0, 0}}});
  sub.add_rect(kM1, {0, 0, 300, 300});
  sub.texts.push_back({kM1p, "INNER", {100, 100}});  // labels in subcells name no pin
  lib.cells.push_back(sub);
  bx::gds::SRef a{"dev", {}}, b{"dev", {}};
  a.trans.origin = {200, 11000};
  b.trans.origin = {1200, 11000};
  lib.find("tcell")->srefs = {a, b};
  const std::string lef = bx::lef::abstract(lib, "tcell", tall(), kDirs);
  INFO(lef);
  auto o = rects_by_layer(obs_block(lef));
  CHECK(o["Metal1"].covers({200, 11000, 500, 11300}));
  CHECK(o["Metal1"].covers({1200, 11000, 1500, 11300}));
  CHECK(lef.find("INNER") == std::string::npos);
}

TEST_CASE("abstract is deterministic", "[lef]") {
  const std::string a = run(Cell{});
  const std::string b = run(Cell{});
  CHECK(a == b);
  Cell r;
  r.reversed = true;
  CHECK(run(r) == a);  // the same shapes in another order
}

TEST_CASE("abstract refuses broken cells", "[lef]") {
  using bx::lef::Error;
  SECTION("no prBoundary") {
    Cell c;
    c.prboundary = false;
    CHECK_THROWS_AS(run(c), Error);
  }
  SECTION("prBoundary on 189/0 and 189/4 disagree") {
    Cell c;
    c.extra.push_back({{189, 4}, {0, 0, 2400, 15120}});
    CHECK_THROWS_AS(run(c), Error);
  }
  SECTION("height off the frame") {
    Cell c;
    c.h = 15000;
    CHECK_THROWS_AS(run(c), Error);
  }
  SECTION("width off the site grid") {
    Cell c;
    c.w = 2000;
    CHECK_THROWS_AS(run(c), Error);
  }
  SECTION("a label with no pin shape under it") {
    Cell c;
    c.extra_texts.push_back({kM2p, "A", {1500, 10000}});
    CHECK_THROWS_AS(run(c, {{"Y", 'O'}, {"BIAS", 'I'}, {"A", 'I'}}), Error);
  }
  SECTION("a pin missing from PININFO") {
    CHECK_THROWS_AS(run(Cell{}, {{"BIAS", 'I'}}), Error);
  }
  SECTION("a rail given as input") {
    CHECK_THROWS_AS(run(Cell{}, {{"Y", 'O'}, {"BIAS", 'I'}, {"VCC", 'I'}}), Error);
  }
  SECTION("a pin shape with no label") {
    Cell c;
    c.extra.push_back({kM2, {1580, 8880, 1780, 13920}});
    c.extra.push_back({kM2p, {1580, 8880, 1780, 13920}});
    CHECK_THROWS_AS(run(c), Error);
  }
  SECTION("two names on one pin shape") {
    Cell c;
    c.extra_texts.push_back({kM2p, "Z", {720, 12000}});
    CHECK_THROWS_AS(run(c, {{"Y", 'O'}, {"Z", 'O'}, {"BIAS", 'I'}}), Error);
  }
  SECTION("a pin shape with no metal under it") {
    Cell c;
    c.extra.push_back({kM2p, {1580, 8880, 1780, 13920}});
    c.extra_texts.push_back({kM2p, "A", {1680, 10000}});
    CHECK_THROWS_AS(run(c, {{"Y", 'O'}, {"BIAS", 'I'}, {"A", 'I'}}), Error);
  }
  SECTION("a rail short of full width") {
    Cell c;
    c.w = 2400;
    c.rail_len = 1920;  // the rails stop 0.48 um short of the right edge
    CHECK_THROWS_AS(run(c), Error);
  }
  SECTION("no such cell") {
    CHECK_THROWS_AS(bx::lef::abstract(Cell{}.lib(), "other", tall(), kDirs), Error);
  }
}

TEST_CASE("PININFO is read from the cell's subcircuit", "[lef]") {
  const std::string sp =
      "* test\n"
      ".SUBCKT other A Y\n"
      "*.PININFO A:O Y:I\n"
      ".ENDS\n"
      ".subckt tcell Y BIAS VCC VEE\n"
      "*.PININFO Y:O BIAS:i\n"
      "*+ VCC:B VEE:B\n"
      "R1 Y VCC 1k\n"
      ".ends tcell\n";
  auto d = bx::lef::parse_pininfo(sp, "tcell", "t.sp");
  CHECK(d == std::map<std::string, char>{{"Y", 'O'}, {"BIAS", 'I'}, {"VCC", 'B'}, {"VEE", 'B'}});
  CHECK_THROWS_AS(bx::lef::parse_pininfo(".subckt tcell Y\n*.PININFO Y:Q\n.ends\n", "tcell", "t.sp"), bx::lef::Error);
  CHECK_THROWS_AS(bx::lef::parse_pininfo(".subckt tcell Y\n*.PININFO Y\n.ends\n", "tcell", "t.sp"), bx::lef::Error);
  CHECK_THROWS_AS(bx::lef::read_pininfo("/nonexistent/tcell.sp", "tcell"), bx::lef::Error);
}

TEST_CASE("bexlay abstract and site commands write only on success", "[lef]") {
  const std::string dir = temp_dir();
  const std::string gds = dir + "/tcell.gds", sp = dir + "/tcell.sp", out = dir + "/tcell.lef";
  const std::string frame = kRoot + "/frames/tall.json";
  bx::gds::write(Cell{}.lib(), gds);
  spit(sp, ".subckt tcell Y BIAS VCC VEE\n*.PININFO Y:O BIAS:I VCC:B VEE:B\n.ends\n");

  REQUIRE(bx::lef::cmd_abstract({gds, "--lef", out, "--frame", frame, "--netlist", sp}) == 0);
  const std::string first = slurp(out);
  CHECK(first == run(Cell{}));
  REQUIRE(bx::lef::cmd_abstract({gds, "--lef", out, "--frame", frame, "--netlist", sp}) == 0);
  CHECK(slurp(out) == first);  // same GDS, same bytes

  // Failures leave no file at OUT.
  CHECK(bx::lef::cmd_abstract({dir + "/missing.gds", "--lef", out, "--frame", frame, "--netlist", sp}) == 1);
  CHECK_FALSE(fs::exists(out));
  spit(sp, ".subckt tcell Y BIAS VCC VEE\n*.PININFO BIAS:I VCC:B VEE:B\n.ends\n");
  CHECK(bx::lef::cmd_abstract({gds, "--lef", out, "--frame", frame, "--netlist", sp}) == 1);
  CHECK_FALSE(fs::exists(out));
  CHECK(bx::lef::cmd_abstract({gds, "--frame", frame, "--netlist", sp}) == 1);  // no --lef

  const std::string site = dir + "/site.lef";
  REQUIRE(bx::lef::cmd_site({"--frame", frame, "--lef", site}) == 0);
  const std::string s = slurp(site);
  CHECK(s.find("SITE bexlay_tall\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 15.120 ;\nEND bexlay_tall\n") !=
        std::string::npos);
  CHECK(bx::lef::cmd_site({"--frame", dir + "/none.json", "--lef", site}) == 1);
  CHECK_FALSE(fs::exists(site));
  fs::remove_all(dir);
}
