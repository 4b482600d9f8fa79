// The guard-ring check (src/ring): small drawings made here, judged in memory
// or written to a temporary GDS; one case SREFs the kit's npn13G2 PCell that
// KLayout exports at test time.
//
// The drawn HBT is the npn13G2 Nx=1 PCell's TRANS box (-2.45, -2.43)-(2.45,
// 2.88) um about a PCell origin at (3.15, 7.13) um, the frame's HBT row:
// TRANS (0.70, 4.70)-(5.60, 10.01). Its ring band (Activ, Metal1) is TRANS
// grown by 0.20 to 0.70 um: (0.00, 4.00)-(6.30, 10.71) outside, (0.50,
// 4.50)-(5.80, 10.21) inside, 0.50 um wide as the frame's ring.activ_width;
// pSD is TRANS grown by 0 to 0.90 um, as the PCell draws it.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "frame/frame.hpp"
#include "gds/gds.hpp"
#include "geom/geom.hpp"
#include "netlist/netlist.hpp"
#include "ring/ring.hpp"
#include "pcell_export_support.hpp"

namespace fs = std::filesystem;
using bx::gds::LayerKey;
using bx::geom::Coord;
using bx::geom::Point;
using bx::geom::Rect;
using bx::geom::Region;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string kRoot = BEXLAY_SOURCE_DIR;
const LayerKey kAct{1, 0}, kCnt{6, 0}, kM1{8, 0}, kM1p{8, 2}, kM1t{8, 25}, kPsd{14, 0}, kTrn{26, 0};

bx::ring::Params params() { return bx::ring::params_of(bx::frame::read(kRoot + "/frames/tall.json")); }

fs::path temp_dir(const std::string& tag) {
  std::string templ = (fs::temp_directory_path() / ("bexlay_" + tag + "_XXXXXX")).string();
  std::vector<char> buf(templ.begin(), templ.end());
  buf.push_back('\0');
  if (!mkdtemp(buf.data())) throw std::runtime_error("mkdtemp failed for " + templ);
  return fs::path(buf.data());
}

// TRANS of an Nx=1 PCell at origin (ox, oy).
Rect trans_at(Coord ox, Coord oy) { return {ox - 2450, oy - 2430, ox + 2450, oy + 2880}; }

// The annulus between r grown by a and r grown by b (a < b), as four rects.
Region annulus(const Rect& r, Coord a, Coord b) {
  Rect o = r.bloated(b), i = r.bloated(a);
  Region g;
  g.add({o.x0, o.y0, o.x1, i.y0});
  g.add({o.x0, i.y1, o.x1, o.y1});
  g.add({o.x0, i.y0, i.x0, i.y1});
  g.add({i.x1, i.y0, o.x1, i.y1});
  return g;
}

// Contacts 0.16 um, centred across the band, one every 0.48 um along each
// side within the TRANS span (first 0.16 um in from the span's start).
std::vector<Rect> contacts(const Rect& t, bool left = true, bool right = true, bool below = true, bool above = true) {
  std::vector<Rect> out;
  const Coord mid = 200 + 250;  // band centre, beyond TRANS
  for (Coord y = t.y0 + 160; y + 160 <= t.y1; y += 480) {
    if (left) out.push_back(Rect::from_center(t.x0 - mid, y + 80, 160, 160));
    if (right) out.push_back(Rect::from_center(t.x1 + mid, y + 80, 160, 160));
  }
  for (Coord x = t.x0 + 160; x + 160 <= t.x1; x += 480) {
    if (below) out.push_back(Rect::from_center(x + 80, t.y0 - mid, 160, 160));
    if (above) out.push_back(Rect::from_center(x + 80, t.y1 + mid, 160, 160));
  }
  return out;
}

// A cell "tring" with HBTs (TRANS boxes) and their rings; `cut_*` are taken
// out of the layer named, `extra_*` added.
struct Drawn {
  std::vector<Rect> trans;
  std::vector<Rect> cut_m1, cut_act, cut_psd;
  std::vector<std::pair<LayerKey, Rect>> extra;
  std::vector<bx::gds::Text> texts;
  bool no_contacts = false;
  bool reversed = false;  // add every shape in the opposite order
  std::vector<Rect> conts;  // when not empty: these instead of contacts()

  bx::gds::Library lib() const {
    Region act, m1, psd;
    for (const Rect& t : trans) {
      act.add(annulus(t, 200, 700));
      m1.add(annulus(t, 200, 700));
      psd.add(annulus(t, 0, 900));
    }
    auto cut = [](Region r, const std::vector<Rect>& c) {
      for (const Rect& x : c) r = r.minus(Region({x}));
      return r;
    };
    act = cut(act, cut_act);
    m1 = cut(m1, cut_m1);
    psd = cut(psd, cut_psd);
    std::vector<std::pair<LayerKey, Rect>> shapes;
    for (const Rect& t : trans) shapes.push_back({kTrn, t});
    for (const Rect& r : act.merged()) shapes.push_back({kAct, r});
    for (const Rect& r : m1.merged()) shapes.push_back({kM1, r});
    for (const Rect& r : psd.merged()) shapes.push_back({kPsd, r});
    if (!no_contacts) {
      if (!conts.empty())
        for (const Rect& c : conts) shapes.push_back({kCnt, c});
      else
        for (const Rect& t : trans)
          for (const Rect& c : contacts(t)) shapes.push_back({kCnt, c});
    }
    for (const auto& e : extra) shapes.push_back(e);
    if (reversed) std::reverse(shapes.begin(), shapes.end());
    bx::gds::Library lib;
    bx::gds::Cell c;
    c.name = "tring";
    for (const auto& [l, r] : shapes) c.add_rect(l, r);
    c.texts = texts;
    if (reversed) std::reverse(c.texts.begin(), c.texts.end());
    lib.cells.push_back(c);
    return lib;
  }
};

const Rect kT = trans_at(3150, 7130);          // (700, 4700)-(5600, 10010)
const Rect kT2 = trans_at(3150 + 5800, 7130);  // the neighbour sharing the right side
const bx::gds::Text kVee{kM1p, "VEE", {3150, 4250}};  // on the lower ring side

Drawn one() {
  Drawn d;
  d.trans = {kT};
  d.texts = {kVee};
  return d;
}

bx::ring::Verdict judge(const Drawn& d, std::int64_t netlist_hbts = -1) {
  if (netlist_hbts < 0) netlist_hbts = static_cast<std::int64_t>(d.trans.size());
  return bx::ring::judge(d.lib(), "tring", params(), netlist_hbts);
}

std::string text(const bx::ring::Verdict& v) {
  std::string s;
  for (const auto& l : v.lines) s += l + "\n";
  return s;
}

// "(x0, y0)-(x1, y1) um" with 3 decimals, as the report writes a box.
std::string box_um(const Rect& r) {
  char b[128];
  std::snprintf(b, sizeof b, "(%.3f, %.3f)-(%.3f, %.3f) um", r.x0 / 1000.0, r.y0 / 1000.0, r.x1 / 1000.0, r.y1 / 1000.0);
  return b;
}

void write_text(const fs::path& p, const std::string& s) {
  std::ofstream f(p);
  f << s;
}

const std::string kNetlist1 =
    ".subckt tring VCC VEE BIAS S0 S0_N S1 S1_N C B E\n"
    "XQ1 C B E VEE npn13G2 Nx=1 le=0.9u we=0.07u\n"
    ".ends tring\n";

}  // namespace

TEST_CASE("ring: the frame gives the width, the band offset and the net", "[ring]") {
  auto p = params();
  CHECK(p.width == 500);
  CHECK(p.band_offset == 200);
  CHECK(p.net == "VEE");
}

TEST_CASE("ring: a ring exactly the frame's width passes", "[ring]") {
  auto v = judge(one());
  INFO(text(v));
  REQUIRE(v.hbts.size() == 1);
  const auto& h = v.hbts[0];
  CHECK(h.closed);
  CHECK(h.on_net);
  // TRANS spans 5.31 um in y: contacts at y0 + 0.16 + k 0.48 while inside,
  // 11 per vertical side; 4.90 um in x: 10 per horizontal side.
  CHECK(h.contacts == std::array<int, 4>{11, 11, 10, 10});
  CHECK(v.pass);
  CHECK(v.lines[0] ==
        "ring: tring HBT 1 at (3.150, 7.355) um (TRANS centre): closed, width >= 0.500 um, contacts L11 R11 B10 T10, "
        "on VEE");
  CHECK(v.lines.back() == "ring: tring PASS (1 HBTs)");
}

TEST_CASE("ring: a ring wider than the frame's width passes", "[ring]") {
  // Activ and Metal1 widened outward by one grid step, then by 0.50 um (pSD
  // follows); the contacts stay where they were.
  for (Coord more : {5, 500}) {
    Drawn d = one();
    Region wide = annulus(kT, 700, 700 + more), psd = annulus(kT, 900, 900 + more);
    for (const Rect& r : wide.merged()) {
      d.extra.push_back({kAct, r});
      d.extra.push_back({kM1, r});
    }
    for (const Rect& r : psd.merged()) d.extra.push_back({kPsd, r});
    auto v = judge(d);
    INFO(text(v));
    CHECK(v.hbts.at(0).closed);
    CHECK(v.pass);
  }
}

TEST_CASE("ring: the ring band over the TRANS centre is no enclosure", "[ring]") {
  Drawn d = one();
  for (LayerKey k : {kAct, kM1, kPsd}) d.extra.push_back({k, Rect::from_center(3150, 7355, 1000, 1000)});
  auto v = judge(d);
  INFO(text(v));
  CHECK(v.hbts.at(0).centre_in_g);
  CHECK(!v.pass);
  CHECK_THAT(v.lines[0], ContainsSubstring("OPEN: the ring band G covers the TRANS centre"));
}

TEST_CASE("ring: one grid step narrower on one side fails there", "[ring]") {
  struct Case {
    const char* name;
    Rect notch;    // taken out of Metal1
    Rect located;  // the band across the notch's rows or columns
  };
  // A 5 nm deep notch 1 um long, on the inner or outer edge of each side.
  const Case cases[] = {
      {"right, inner edge", {5800, 6000, 5805, 7000}, {5800, 6000, 6300, 7000}},
      {"right, outer edge", {6295, 6000, 6300, 7000}, {5800, 6000, 6300, 7000}},
      {"left, inner edge", {495, 6000, 500, 7000}, {0, 6000, 500, 7000}},
      {"below, outer edge", {2000, 4000, 3000, 4005}, {2000, 4000, 3000, 4500}},
      {"above, inner edge", {2000, 10210, 3000, 10215}, {2000, 10210, 3000, 10710}},
  };
  for (const auto& c : cases) {
    SECTION(c.name) {
      Drawn d = one();
      d.cut_m1 = {c.notch};
      auto v = judge(d);
      INFO(text(v));
      REQUIRE(v.hbts.size() == 1);
      CHECK(!v.hbts[0].closed);
      CHECK(!v.hbts[0].open_at_border);
      CHECK(v.hbts[0].open_at == c.located);
      CHECK(!v.pass);
      CHECK_THAT(v.lines[0], ContainsSubstring("OPEN: gap or narrow place at"));
      CHECK_THAT(v.lines.back(), ContainsSubstring("FAIL (ring open at HBT 1)"));
    }
  }
  SECTION("narrowed by Activ, Metal1 whole") {
    Drawn d = one();
    d.cut_act = {{5800, 6000, 5805, 7000}};
    auto v = judge(d);
    INFO(text(v));
    CHECK(v.hbts.at(0).open_at == Rect{5800, 6000, 6300, 7000});
  }
}

TEST_CASE("ring: a one-grid-step gap on each side fails, located on that side", "[ring]") {
  struct Case {
    const char* name;
    Rect cut;
    Rect located;
  };
  const Case cases[] = {
      {"left", {-100, 7000, 600, 7005}, {0, 7000, 500, 7005}},
      {"right", {5700, 7000, 6400, 7005}, {5800, 7000, 6300, 7005}},
      {"below", {3000, 3900, 3005, 4600}, {3000, 4000, 3005, 4500}},
      {"above", {3000, 10100, 3005, 10800}, {3000, 10210, 3005, 10710}},
  };
  for (const auto& c : cases) {
    SECTION(c.name) {
      Drawn d = one();
      d.cut_m1 = {c.cut};
      auto v = judge(d);
      INFO(text(v));
      REQUIRE(v.hbts.size() == 1);
      CHECK(!v.hbts[0].closed);
      CHECK(v.hbts[0].open_at == c.located);
      CHECK(!v.pass);
      CHECK(v.lines[0] == "ring: tring HBT 1 at (3.150, 7.355) um (TRANS centre): OPEN: gap or narrow place at " +
                              box_um(c.located));
    }
  }
  SECTION("a gap in pSD only") {
    Drawn d = one();
    d.cut_psd = {{5600, 7000, 6500, 7005}};
    auto v = judge(d);
    INFO(text(v));
    CHECK(v.hbts.at(0).open_at == Rect{5800, 7000, 6300, 7005});
  }
}

TEST_CASE("ring: with two defects the lower one is reported, whatever the drawing order", "[ring]") {
  // Right side at y 7.000 (lower) and upper side at x 3.000: the right one.
  for (bool rev : {false, true}) {
    Drawn d = one();
    d.reversed = rev;
    d.cut_m1 = rev ? std::vector<Rect>{{3000, 10100, 3005, 10800}, {5700, 7000, 6400, 7005}}
                   : std::vector<Rect>{{5700, 7000, 6400, 7005}, {3000, 10100, 3005, 10800}};
    auto v = judge(d);
    INFO(text(v));
    CHECK(v.hbts.at(0).open_at == Rect{5800, 7000, 6300, 7005});
  }
  // Left and right at one height: the left one (lower x); then the right one
  // lowered by one step: the right one.
  for (bool rev : {false, true}) {
    Drawn d = one();
    d.reversed = rev;
    d.cut_m1 = {{-100, 7000, 600, 7005}, {5700, 7000, 6400, 7005}};
    if (rev) std::swap(d.cut_m1[0], d.cut_m1[1]);
    auto v = judge(d);
    INFO(text(v));
    CHECK(v.hbts.at(0).open_at == Rect{0, 7000, 500, 7005});
    d.cut_m1 = {{-100, 7000, 600, 7005}, {5700, 6995, 6400, 7000}};
    if (rev) std::swap(d.cut_m1[0], d.cut_m1[1]);
    v = judge(d);
    INFO(text(v));
    CHECK(v.hbts.at(0).open_at == Rect{5800, 6995, 6300, 7000});
  }
}

TEST_CASE("ring: two HBTs sharing one side pass", "[ring]") {
  Drawn d;
  d.trans = {kT2, kT};  // listed right first: reported left to right
  d.texts = {kVee};
  // The shared side's contacts are drawn twice (once per HBT); each counts once.
  auto v = judge(d);
  INFO(text(v));
  REQUIRE(v.hbts.size() == 2);
  CHECK(v.hbts[0].trans == kT);
  CHECK(v.hbts[1].trans == kT2);
  CHECK(v.hbts[0].contacts == std::array<int, 4>{11, 11, 10, 10});
  CHECK(v.hbts[1].contacts == std::array<int, 4>{11, 11, 10, 10});
  CHECK(v.pass);
  CHECK(v.lines.back() == "ring: tring PASS (2 HBTs)");
  CHECK_THAT(v.lines[1], ContainsSubstring("HBT 2 at (8.950, 7.355) um"));
}

TEST_CASE("ring: of two HBTs the open one fails, in either position", "[ring]") {
  // A gap in the left HBT's left side, then in the right HBT's right side.
  for (int open : {0, 1}) {
    Drawn d;
    d.trans = {kT, kT2};
    d.texts = {kVee};
    d.cut_m1 = {open == 0 ? Rect{-100, 7000, 600, 7005} : Rect{11500, 7000, 12200, 7005}};
    auto v = judge(d);
    INFO(text(v));
    REQUIRE(v.hbts.size() == 2);
    CHECK(v.hbts[open].closed == false);
    CHECK(v.hbts[1 - open].closed == true);
    CHECK(v.hbts[1 - open].pass());
    CHECK(v.hbts[open].open_at == (open == 0 ? Rect{0, 7000, 500, 7005} : Rect{11600, 7000, 12100, 7005}));
    CHECK_THAT(v.lines.back(), ContainsSubstring("ring open at HBT " + std::to_string(open + 1) + ")"));
  }
  // A gap in the shared side opens both.
  Drawn d;
  d.trans = {kT, kT2};
  d.texts = {kVee};
  d.cut_m1 = {{5700, 7000, 6400, 7005}};
  auto v = judge(d);
  INFO(text(v));
  CHECK(!v.hbts.at(0).closed);
  CHECK(!v.hbts.at(1).closed);
  CHECK(v.hbts[0].open_at == Rect{5800, 7000, 6300, 7005});
  CHECK(v.hbts[1].open_at == Rect{5800, 7000, 6300, 7005});
}

TEST_CASE("ring: a side without Cont fails, naming the side", "[ring]") {
  const char* names[] = {"L", "R", "B", "T"};
  for (int s = 0; s < 4; ++s) {
    Drawn d = one();
    d.conts = contacts(kT, s != 0, s != 1, s != 2, s != 3);
    auto v = judge(d);
    INFO(text(v));
    REQUIRE(v.hbts.size() == 1);
    CHECK(v.hbts[0].closed);
    CHECK(v.hbts[0].contacts[s] == 0);
    CHECK(!v.pass);
    CHECK_THAT(v.lines[0], ContainsSubstring(std::string("(NO Cont on side ") + names[s] + ")"));
    CHECK_THAT(v.lines.back(), ContainsSubstring("a side without Cont at HBT 1"));
  }
  SECTION("no Cont at all") {
    Drawn d = one();
    d.no_contacts = true;
    auto v = judge(d);
    CHECK_THAT(v.lines[0], ContainsSubstring("contacts L0 R0 B0 T0 (NO Cont on side LRBT)"));
    CHECK(!v.pass);
  }
  SECTION("one Cont per side is enough") {
    Drawn d = one();
    d.conts = {Rect::from_center(250, 7000, 160, 160), Rect::from_center(6050, 7000, 160, 160),
               Rect::from_center(3000, 4250, 160, 160), Rect::from_center(3000, 10460, 160, 160)};
    auto v = judge(d);
    INFO(text(v));
    CHECK(v.hbts.at(0).contacts == std::array<int, 4>{1, 1, 1, 1});
    CHECK(v.pass);
  }
  SECTION("a Cont one step out of the band or past the TRANS span does not count") {
    Drawn d = one();
    d.conts = {Rect::from_center(250, 7000, 160, 160), Rect::from_center(6050, 7000, 160, 160),
               Rect::from_center(3000, 4250, 160, 160),
               // above: its top edge one step past the band's outer edge
               {2920, 10555, 3080, 10715},
               // above, in the band but left of the TRANS span by one step
               {695, 10380, 855, 10540}};
    auto v = judge(d);
    INFO(text(v));
    CHECK(v.hbts.at(0).contacts == std::array<int, 4>{1, 1, 1, 0});
    CHECK(!v.pass);
    // The same two moved one step in: they count.
    d.conts[3] = {2920, 10550, 3080, 10710};
    d.conts[4] = {700, 10380, 860, 10540};
    v = judge(d);
    INFO(text(v));
    CHECK(v.hbts.at(0).contacts == std::array<int, 4>{1, 1, 1, 2});
    CHECK(v.pass);
  }
}

TEST_CASE("ring: the ring must be on VEE", "[ring]") {
  // A VEE rail of its own, labelled VEE, not touching the ring.
  const std::pair<LayerKey, Rect> rail{kM1, {0, -480, 6300, 480}};
  const bx::gds::Text rail_label{kM1p, "VEE", {3150, 0}};
  SECTION("a ring labelled VCC, not joined to VEE, fails") {
    Drawn d = one();
    d.extra = {rail};
    d.texts = {rail_label, {kM1p, "VCC", {3150, 4250}}};
    auto v = judge(d);
    INFO(text(v));
    CHECK(v.hbts.at(0).closed);
    CHECK(!v.hbts.at(0).on_net);
    CHECK(!v.pass);
    CHECK_THAT(v.lines[0], ContainsSubstring("NOT on VEE: the loop's Metal1 piece (0.000, 4.000)-(6.300, 10.710) um "
                                             "holds no VEE text on 8/2 or 8/25 (it holds VCC)"));
    CHECK_THAT(v.lines.back(), ContainsSubstring("ring not on VEE at HBT 1"));
  }
  SECTION("the same ring joined to the VEE rail by a Metal1 strap passes") {
    Drawn d = one();
    d.extra = {rail, {kM1, {3000, 480, 3300, 4000}}};
    d.texts = {rail_label};
    auto v = judge(d);
    INFO(text(v));
    CHECK(v.pass);
  }
  SECTION("a strap one step short of the rail fails") {
    Drawn d = one();
    d.extra = {rail, {kM1, {3000, 485, 3300, 4000}}};
    d.texts = {rail_label};
    auto v = judge(d);
    INFO(text(v));
    CHECK(!v.pass);
  }
  SECTION("a ring without any text fails") {
    Drawn d = one();
    d.texts = {};
    auto v = judge(d);
    CHECK(!v.hbts.at(0).on_net);
    CHECK(!v.pass);
  }
  SECTION("VEE on the kit's Metal1 text purpose 8/25 counts; on Activ 1/0 it does not") {
    Drawn d = one();
    d.texts = {{kM1t, "VEE", {3150, 4250}}};
    CHECK(judge(d).pass);
    d.texts = {{kAct, "VEE", {3150, 4250}}};
    CHECK(!judge(d).pass);
  }
  SECTION("a ring labelled VEE and VCC (a short) fails") {
    Drawn d = one();
    d.texts = {kVee, {kM1p, "VCC", {3150, 10460}}};
    auto v = judge(d);
    CHECK_THAT(v.lines[0], ContainsSubstring("holds VEE and also VCC"));
    CHECK(!v.pass);
  }
}

TEST_CASE("ring: the netlist's npn13G2 count must match the TRANS pieces", "[ring]") {
  SECTION("a netlist with an HBT and a GDS with none fails") {
    Drawn d;  // no TRANS, no ring
    d.extra = {{kM1, {0, 0, 1000, 1000}}};
    auto v = judge(d, 1);
    INFO(text(v));
    CHECK(!v.pass);
    CHECK(v.lines.back() == "ring: tring FAIL (the netlist has 1 npn13G2, the GDS 0 TRANS (26/0) piece(s))");
  }
  SECTION("a GDS with an HBT and a netlist with none fails") {
    auto v = judge(one(), 0);
    CHECK(!v.pass);
    CHECK_THAT(v.lines.back(), ContainsSubstring("the netlist has 0 npn13G2, the GDS 1 TRANS"));
  }
  SECTION("two in the netlist, one drawn; one in the netlist, two drawn") {
    CHECK(!judge(one(), 2).pass);
    Drawn d;
    d.trans = {kT, kT2};
    d.texts = {kVee};
    CHECK(!judge(d, 1).pass);
    CHECK(judge(d, 2).pass);
  }
  SECTION("none and none passes, and says so") {
    Drawn d;
    d.extra = {{kM1, {0, 0, 1000, 1000}}};
    auto v = judge(d, 0);
    CHECK(v.pass);
    CHECK(v.lines.size() == 1);
    CHECK(v.lines.back() ==
          "ring: tring PASS (0 HBTs): no npn13G2 in the netlist and no TRANS (26/0) in the GDS");
  }
  SECTION("count_npn follows subckt calls and m") {
    auto nl = bx::netlist::parse(
        ".subckt pair C1 C2 B1 B2 E VEE\n"
        "XQ1 C1 B1 E VEE npn13G2 Nx=1\n"
        "XQ2 C2 B2 E VEE npn13G2 Nx=2 m=2\n"
        ".ends pair\n"
        ".subckt top C1 C2 B1 B2 E VEE\n"
        "X1 C1 C2 B1 B2 E VEE pair\n"
        "XQ3 C1 B1 E VEE npn13G2 Nx=1\n"
        "XM1 E B1 VEE VEE sg13_lv_nmos w=1u l=1u\n"
        ".ends top\n",
        "count.sp");
    CHECK(bx::ring::count_npn(nl, "pair") == 3);
    CHECK(bx::ring::count_npn(nl, "top") == 4);
    CHECK_THROWS_WITH(bx::ring::count_npn(nl, "nothere"), ContainsSubstring("no .subckt nothere"));
  }
}

TEST_CASE("ring: TRANS pieces that touch are one HBT; apart by one step, two", "[ring]") {
  Drawn d = one();
  d.extra = {{kTrn, {5600, 6000, 5700, 6100}}};  // touches kT's right edge
  auto v = judge(d, 1);
  INFO(text(v));
  REQUIRE(v.hbts.size() == 1);
  CHECK(v.hbts[0].trans == Rect{700, 4700, 5700, 10010});
  d.extra = {{kTrn, {5605, 6000, 5700, 6100}}};
  v = judge(d, 1);
  CHECK(v.hbts.size() == 2);
  CHECK(!v.pass);
}

TEST_CASE("ring: inputs that are missing or garbled fail", "[ring]") {
  fs::path dir = temp_dir("ring");
  const std::string frame = kRoot + "/frames/tall.json";
  const fs::path good = dir / "tring.gds", sp = dir / "tring.sp";
  bx::gds::write(one().lib(), good.string());
  write_text(sp, kNetlist1);
  bx::ring::Options o{good.string(), frame, sp.string(), ""};
  // The inputs as written pass.
  auto v = bx::ring::run(o);
  INFO(text(v));
  CHECK(v.pass);
  CHECK(bx::ring::cmd_ring({good.string(), "--frame", frame, "--netlist", sp.string()}) == 0);

  SECTION("missing GDS") {
    o.gds = (dir / "absent.gds").string();
    CHECK_THROWS_WITH(bx::ring::run(o), ContainsSubstring("absent.gds: no such GDS file"));
    CHECK(bx::ring::cmd_ring({o.gds, "--frame", frame, "--netlist", sp.string()}) == 2);
  }
  SECTION("truncated GDS") {
    std::ifstream in(good, std::ios::binary);
    std::string bytes((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    REQUIRE(bytes.size() > 100);
    const fs::path cut = dir / "cut.gds";
    std::ofstream(cut, std::ios::binary) << bytes.substr(0, bytes.size() / 2);
    o.gds = cut.string();
    o.cell = "tring";
    CHECK_THROWS_WITH(bx::ring::run(o), ContainsSubstring("truncated"));
    CHECK(bx::ring::cmd_ring({o.gds, "--cell", "tring", "--frame", frame, "--netlist", sp.string()}) == 2);
  }
  SECTION("not a GDS at all") {
    const fs::path txt = dir / "tring_text.gds";
    write_text(txt, "this is no GDSII stream\n");
    o.gds = txt.string();
    o.cell = "tring";
    CHECK_THROWS(bx::ring::run(o));
    CHECK(bx::ring::cmd_ring({o.gds, "--cell", "tring", "--frame", frame, "--netlist", sp.string()}) == 2);
  }
  SECTION("empty GDS file") {
    const fs::path empty = dir / "empty.gds";
    write_text(empty, "");
    o.gds = empty.string();
    o.cell = "tring";
    CHECK_THROWS(bx::ring::run(o));
  }
  SECTION("missing top cell") {
    o.cell = "other";
    CHECK_THROWS_WITH(bx::ring::run(o), ContainsSubstring("no cell other (top cells: tring)"));
    CHECK(bx::ring::cmd_ring({good.string(), "--cell", "other", "--frame", frame, "--netlist", sp.string()}) == 2);
  }
  SECTION("missing frame, garbled frame") {
    o.frame = (dir / "absent.json").string();
    CHECK_THROWS_WITH(bx::ring::run(o), ContainsSubstring("absent.json"));
    write_text(dir / "bad.json", "{\"frame\": ");
    o.frame = (dir / "bad.json").string();
    CHECK_THROWS_WITH(bx::ring::run(o), ContainsSubstring("not JSON"));
    CHECK(bx::ring::cmd_ring({good.string(), "--frame", o.frame, "--netlist", sp.string()}) == 2);
  }
  SECTION("missing netlist, garbled netlist, netlist without the cell") {
    o.netlist = (dir / "absent.sp").string();
    CHECK_THROWS_WITH(bx::ring::run(o), ContainsSubstring("absent.sp: no such netlist file"));
    write_text(dir / "bad.sp", ".subckt tring VEE C B E\nXQ1 C B E VEE npn13G2 Nx=11\n.ends\n");
    o.netlist = (dir / "bad.sp").string();
    CHECK_THROWS(bx::ring::run(o));
    write_text(dir / "other.sp", ".subckt other VCC VEE BIAS S0 S0_N S1 S1_N C B E\nXQ1 C B E VEE npn13G2 Nx=1\n.ends\n");
    o.netlist = (dir / "other.sp").string();
    CHECK_THROWS_WITH(bx::ring::run(o), ContainsSubstring("no .subckt tring"));
  }
  SECTION("missing options") {
    CHECK(bx::ring::cmd_ring({good.string(), "--frame", frame}) == 2);
    CHECK(bx::ring::cmd_ring({good.string(), "--netlist", sp.string()}) == 2);
    CHECK(bx::ring::cmd_ring({"--frame", frame, "--netlist", sp.string()}) == 2);
    CHECK(bx::ring::cmd_ring({good.string(), "--frame", frame, "--netlist", sp.string(), "--bogus", "x"}) == 2);
  }
  SECTION("a FAIL exits 1") {
    Drawn d = one();
    d.cut_m1 = {{5700, 7000, 6400, 7005}};
    bx::gds::write(d.lib(), good.string());
    CHECK(bx::ring::cmd_ring({good.string(), "--frame", frame, "--netlist", sp.string()}) == 1);
  }
  fs::remove_all(dir);
}

// ------------------------------------------------------------ the kit's PCell

namespace {

// Two PCells SREF'd at the frame's HBT row, pitch 5.80 um, with Metal1 over
// their ring Activ (0.50 um, the PCell's ring), Cont on every side and a VEE
// label; `m1_cut` is taken out of the Metal1.
bx::gds::Library with_pcells(const bx::gds::Library& pc, const std::vector<Rect>& m1_cut, const std::string& label) {
  bx::gds::Library lib = pc;
  const std::string pcell = pc.top_cells().at(0);
  bx::gds::Cell top;
  top.name = "hbtring";
  Region m1;
  for (Coord ox : {3150, 8950}) {
    bx::gds::Trans t;
    t.origin = {ox, 7130};
    top.srefs.push_back({pcell, t});
    m1.add(annulus(trans_at(ox, 7130), 200, 700));
    for (const Rect& c : contacts(trans_at(ox, 7130))) top.add_rect(kCnt, c);
  }
  for (const Rect& c : m1_cut) m1 = m1.minus(Region({c}));
  for (const Rect& r : m1.merged()) top.add_rect(kM1, r);
  top.texts.push_back({kM1p, label, {3150, 4250}});
  lib.cells.push_back(top);
  return lib;
}

}  // namespace

TEST_CASE("ring: two kit npn13G2 PCells with a drawn ring", "[ring][klayout]") {
  const auto& e = pcell_export_support::npn13g2_nx1();
  if (!e.ok) FAIL(e.why);
  const bx::gds::Library pc = bx::gds::read(e.gds.string());
  REQUIRE(pc.top_cells().size() == 1);
  // The PCell's own TRANS, as the check's comment says: (-2.45, -2.43)-(2.45, 2.88).
  auto flat = pc.flatten(pc.top_cells()[0], {kTrn});
  REQUIRE(flat[kTrn].bbox() == trans_at(0, 0));

  fs::path dir = temp_dir("ring_real");
  const std::string frame = kRoot + "/frames/tall.json";
  const fs::path sp = dir / "hbtring.sp", gds = dir / "hbtring.gds";
  write_text(sp,
             ".subckt hbtring VCC VEE BIAS S0 S0_N S1 S1_N C1 C2 B1 B2 E\n"
             "XQ1 C1 B1 E VEE npn13G2 Nx=1 le=0.9u we=0.07u\n"
             "XQ2 C2 B2 E VEE npn13G2 Nx=1 le=0.9u we=0.07u\n"
             ".ends hbtring\n");
  bx::ring::Options o{gds.string(), frame, sp.string(), ""};

  SECTION("closed on VEE: passes") {
    bx::gds::write(with_pcells(pc, {}, "VEE"), gds.string());
    auto v = bx::ring::run(o);
    INFO(text(v));
    REQUIRE(v.hbts.size() == 2);
    CHECK(v.hbts[0].trans == trans_at(3150, 7130));
    CHECK(v.hbts[1].trans == trans_at(8950, 7130));
    CHECK(v.pass);
  }
  SECTION("no Metal1 at all: open") {
    bx::gds::write(with_pcells(pc, {{-1000, 0, 20000, 20000}}, "VEE"), gds.string());
    auto v = bx::ring::run(o);
    INFO(text(v));
    CHECK(!v.hbts.at(0).closed);
    CHECK(!v.pass);
  }
  SECTION("one grid step of Metal1 missing on the second HBT's upper side") {
    bx::gds::write(with_pcells(pc, {{9000, 10100, 9005, 10800}}, "VEE"), gds.string());
    auto v = bx::ring::run(o);
    INFO(text(v));
    CHECK(v.hbts.at(0).closed);
    CHECK(!v.hbts.at(1).closed);
    CHECK(v.hbts.at(1).open_at == Rect{9000, 10210, 9005, 10710});
    CHECK(!v.pass);
  }
  SECTION("labelled VCC: not on VEE") {
    bx::gds::write(with_pcells(pc, {}, "VCC"), gds.string());
    auto v = bx::ring::run(o);
    INFO(text(v));
    CHECK(v.hbts.at(0).closed);
    CHECK(!v.hbts.at(0).on_net);
    CHECK(!v.pass);
  }
  fs::remove_all(dir);
}
