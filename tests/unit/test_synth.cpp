// The synthesiser's parts: own checks (src/synth/checks), the drawn NMOS
// (src/device/mos) and PCell variant names (src/device/pcell). Rules from the
// committed table rules/sg13g2.json; coordinates in nm.
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <set>
#include <stdexcept>
#include <tuple>
#include <string>
#include <vector>

#include "device/mos.hpp"
#include "device/pcell.hpp"
#include "netlist/netlist.hpp"
#include "rules/rules.hpp"
#include "synth/checks.hpp"
#include "own_checks_support.hpp"
#include "layout/drawing.hpp"

using bx::geom::Coord;
using bx::geom::Rect;
using bx::layout::Drawing;

namespace {

using own_checks_support::all_text;
using own_checks_support::checks;
using own_checks_support::kit;

using Names = std::vector<std::string>;

// own_checks wants the cell's one prBoundary.boundary (a drawing without one
// is a finding). The fragments here get a boundary of 60 um x 60 um around
// all they draw, so that only the check a case is about can report.
const Rect kFragmentBoundary{-20000, -20000, 40000, 40000};

Drawing cell() {
  Drawing d;
  d.add("prBoundary.boundary", kFragmentBoundary);
  return d;
}

// A copy of d with that boundary, for drawings made by draw_mos.
Drawing in_cell(Drawing d) {
  d.add("prBoundary.boundary", kFragmentBoundary);
  return d;
}

}  // namespace

TEST_CASE("synth: the committed rule table holds the values these tests assume", "[synth]") {
  const auto& t = kit();
  CHECK(t.nm("M1_a") == 160);
  CHECK(t.nm("M1_b") == 180);
  CHECK(*t.get("M1_d").value == 90000.0);
  CHECK(t.nm("V1_a") == 190);
  CHECK(t.nm("V1_c") == 10);
  CHECK(t.nm("Cnt_a") == 160);
  CHECK(t.nm("Cnt_c") == 70);
  CHECK(t.nm("Cnt_f") == 110);
  CHECK(t.nm("Mn_c") == 5);
  CHECK(*t.get("Mn_d").value == 144000.0);
  CHECK(*t.get("Act_d").value == 122000.0);
}

TEST_CASE("synth: own_checks, shorts between nets", "[synth]") {
  SECTION("two nets touching by an edge on Metal1: a short") {
    Drawing d = cell();
    d.add("Metal1", {0, 0, 300, 300}, "A");
    d.add("Metal1", {300, 0, 600, 300}, "B");
    CHECK(checks(d) == Names{"Metal1 short A/B"});
  }
  SECTION("the same, added in the other order") {
    Drawing d = cell();
    d.add("Metal1", {300, 0, 600, 300}, "B");
    d.add("Metal1", {0, 0, 300, 300}, "A");
    CHECK(checks(d) == Names{"Metal1 short B/A"});
  }
  SECTION("two nets overlapping on Metal1: a short") {
    Drawing d = cell();
    d.add("Metal1", {0, 0, 300, 300}, "A");
    d.add("Metal1", {200, 100, 500, 400}, "B");
    CHECK(checks(d) == Names{"Metal1 short A/B"});
  }
  SECTION("one net touching: one piece, no finding") {
    Drawing d = cell();
    d.add("Metal1", {0, 0, 300, 300}, "A");
    d.add("Metal1", {300, 0, 600, 300}, "A");
    CHECK(checks(d).empty());
  }
}

TEST_CASE("synth: own_checks, Metal1 space M1_b = 180 nm", "[synth]") {
  Drawing x_ok = cell(), x_bad = cell(), y_ok = cell(), y_bad = cell(), diag_ok = cell(), diag_bad = cell();
  x_ok.add("Metal1", {0, 0, 300, 300}, "A");
  x_ok.add("Metal1", {480, 0, 780, 300}, "B");  // 180 nm in x
  x_bad.add("Metal1", {0, 0, 300, 300}, "A");
  x_bad.add("Metal1", {475, 0, 775, 300}, "B");  // 175 nm in x
  y_ok.add("Metal1", {0, 0, 300, 300}, "A");
  y_ok.add("Metal1", {0, 480, 300, 780}, "A");  // 180 nm in y, same net
  y_bad.add("Metal1", {0, 0, 300, 300}, "A");
  y_bad.add("Metal1", {0, 475, 300, 775}, "A");  // 175 nm in y, same net: still a space
  // Corner to corner, Euclidean: 130 nm and 130 nm give 183.8 nm; 125 and 125 give 176.8 nm.
  diag_ok.add("Metal1", {0, 0, 300, 300}, "A");
  diag_ok.add("Metal1", {430, 430, 730, 730}, "B");
  diag_bad.add("Metal1", {0, 0, 300, 300}, "A");
  diag_bad.add("Metal1", {425, 425, 725, 725}, "B");
  CHECK(checks(x_ok).empty());
  CHECK(checks(x_bad) == Names{"Metal1 space"});
  CHECK(checks(y_ok).empty());
  CHECK(checks(y_bad) == Names{"Metal1 space"});
  CHECK(checks(diag_ok).empty());
  CHECK(checks(diag_bad) == Names{"Metal1 space"});

  SECTION("the finding lies at the closest pair, whichever comes first") {
    // Piece A is two rects; B sits 175 nm from one of them and 400 nm from the other.
    for (bool near_first : {true, false}) {
      Drawing d = cell();
      Rect near_r{0, 0, 300, 300}, far_r{-600, 0, 0, 300};
      if (near_first) {
        d.add("Metal1", near_r, "A");
        d.add("Metal1", far_r, "A");
      } else {
        d.add("Metal1", far_r, "A");
        d.add("Metal1", near_r, "A");
      }
      d.add("Metal1", {475, 0, 775, 300}, "B");
      auto f = bx::synth::own_checks(d, kit());
      REQUIRE(f.size() == 1);
      CHECK(f[0].check == "Metal1 space");
      CHECK(f[0].value == 180);
      CHECK(f[0].where == Rect{300, 0, 475, 300});
    }
  }
}

TEST_CASE("synth: own_checks, Metal1 width M1_a = 160 nm", "[synth]") {
  Drawing x_ok = cell(), x_bad = cell(), y_ok = cell(), y_bad = cell();
  x_ok.add("Metal1", {0, 0, 160, 1000}, "A");
  x_bad.add("Metal1", {0, 0, 155, 1000}, "A");
  y_ok.add("Metal1", {0, 0, 1000, 160}, "A");
  y_bad.add("Metal1", {0, 0, 1000, 155}, "A");
  CHECK(checks(x_ok).empty());
  CHECK(checks(x_bad) == Names{"Metal1 width"});
  CHECK(checks(y_ok).empty());
  CHECK(checks(y_bad) == Names{"Metal1 width"});
  // A 155 nm neck between two wide parts of one piece.
  Drawing neck = cell();
  neck.add("Metal1", {0, 0, 400, 400}, "A");
  neck.add("Metal1", {400, 100, 800, 255}, "A");
  neck.add("Metal1", {800, 0, 1200, 400}, "A");
  auto f = bx::synth::own_checks(neck, kit());
  REQUIRE(f.size() == 1);
  CHECK(f[0].check == "Metal1 width");
  CHECK(f[0].value == 160);
}

TEST_CASE("synth: own_checks, Metal1 area M1_d = 90000 nm2", "[synth]") {
  Drawing at = cell(), under_x = cell(), under_y = cell(), two_pieces = cell();
  at.add("Metal1", {0, 0, 300, 300}, "A");        // 90000 nm2
  under_x.add("Metal1", {0, 0, 295, 300}, "A");   // 88500 nm2
  under_y.add("Metal1", {0, 0, 300, 295}, "A");   // 88500 nm2
  CHECK(checks(at).empty());
  CHECK(checks(under_x) == Names{"Metal1 area"});
  CHECK(checks(under_y) == Names{"Metal1 area"});
  // Two touching rects of 45000 nm2 each are one piece of 90000 nm2.
  two_pieces.add("Metal1", {0, 0, 300, 150}, "A");
  two_pieces.add("Metal1", {0, 150, 300, 300}, "A");
  CHECK(checks(two_pieces).empty());
  auto f = bx::synth::own_checks(under_x, kit());
  REQUIRE(f.size() == 1);
  CHECK(f[0].value == 90000);
  CHECK(f[0].where == Rect{0, 0, 295, 300});
}

TEST_CASE("synth: own_checks, Via1 enclosed by Metal1 by V1_c = 10 nm", "[synth]") {
  // Via1 190 nm square at the origin; Metal2 400 nm square around it
  // (Mn_c 5 nm, Mn_a 200 nm, Mn_d 144000 nm2 met).
  auto via = [](Rect m1) {
    Drawing d = cell();
    d.add("Via1", {0, 0, 190, 190}, "A");
    d.add("Metal1", m1, "A");
    d.add("Metal2", {-105, -105, 295, 295}, "A");
    return d;
  };
  // 10 nm on the short sides, 200 nm on the long ones; then both orders.
  CHECK(checks(via({-10, -200, 200, 390})).empty());
  CHECK(checks(via({-200, -10, 390, 200})).empty());
  CHECK(checks(via({-5, -200, 195, 390})) == Names{"Via1 in Metal1 enclosure"});
  CHECK(checks(via({-200, -5, 390, 195})) == Names{"Via1 in Metal1 enclosure"});
  // Short on one side only: x0 at 5 nm, x1 at 10 nm.
  CHECK(checks(via({-5, -200, 200, 390})) == Names{"Via1 in Metal1 enclosure"});
  CHECK(checks(via({-10, -200, 195, 390})) == Names{"Via1 in Metal1 enclosure"});
  // No Metal2 at all: the Metal2 enclosure is reported.
  Drawing no_m2 = cell();
  no_m2.add("Via1", {0, 0, 190, 190}, "A");
  no_m2.add("Metal1", {-10, -200, 200, 390}, "A");
  CHECK(checks(no_m2) == Names{"Via1 in Metal2 enclosure"});
}

TEST_CASE("synth: own_checks, Cont in Activ by Cnt_c = 70 nm and under Metal1", "[synth]") {
  // Cont 160 nm square at the origin. Activ and Metal1 long in the other
  // direction, for Act_d (122000 nm2) and M1_d (90000 nm2).
  auto cont = [](Rect activ, bool metal) {
    Drawing d = cell();
    d.add("Cont", {0, 0, 160, 160}, "A");
    d.add("Activ", activ, "A");
    if (metal) d.add("Metal1", {-20, -200, 180, 360}, "A");
    return d;
  };
  const std::string enc = "Cont enclosure by Activ (Cnt_c) or GatPoly (Cnt_d)";
  CHECK(checks(cont({-70, -300, 230, 460}, true)).empty());
  CHECK(checks(cont({-300, -70, 460, 230}, true)).empty());
  CHECK(checks(cont({-65, -300, 230, 460}, true)) == Names{enc});
  CHECK(checks(cont({-70, -300, 225, 460}, true)) == Names{enc});
  CHECK(checks(cont({-300, -65, 460, 230}, true)) == Names{enc});
  CHECK(checks(cont({-300, -70, 460, 225}, true)) == Names{enc});
  CHECK(checks(cont({-70, -300, 230, 460}, false)) == Names{"Cont not covered by Metal1"});
  // Metal1 5 nm short of the Cont's right edge.
  Drawing part = cont({-70, -300, 230, 460}, false);
  part.add("Metal1", {-20, -200, 155, 360}, "A");
  CHECK(checks(part) == Names{"Cont not covered by Metal1"});
  // In GatPoly by Cnt_d = 70 nm instead of Activ.
  Drawing poly = cell();
  poly.add("Cont", {0, 0, 160, 160}, "G");
  poly.add("GatPoly", {-70, -70, 230, 230}, "G");  // 90000 nm2, Gat_e met
  poly.add("Metal1", {-20, -200, 180, 360}, "G");
  CHECK(checks(poly).empty());
}

TEST_CASE("synth: own_checks, off-grid coordinates", "[synth]") {
  Drawing d = cell();
  d.add("Metal1", {1, 0, 301, 300}, "A");  // x off the 5 nm grid
  CHECK(checks(d) == Names{"Metal1 grid"});
  Drawing e = cell();
  e.add("Metal2", {0, 0, 400, 402}, "A");  // y1 off the grid
  CHECK(checks(e) == Names{"Metal2 grid"});
  Drawing ok = cell();
  ok.add("Metal1", {-5, -10, 295, 300}, "A");
  CHECK(checks(ok).empty());
}

// ------------------------------------------------------------------ draw_mos

namespace {

struct Drawn {
  Drawing d;
  bx::device::MosLayout lay;
};

// Draws the MOS at (x0, y0) and, as bexlay synth does, the Metal1 strip of
// every source/drain column that draw_mos returns.
Drawn draw(const bx::device::MosSpec& m, Coord x0 = 1000, Coord y0 = 1000, bool strips = true) {
  Drawn out;
  out.lay = bx::device::draw_mos(out.d, m, bx::device::MosRules::from(kit()), x0, y0);
  if (strips)
    for (const auto& c : out.lay.columns) out.d.add("Metal1", c.metal, c.net);
  return out;
}

bx::device::MosSpec spec(Coord w, Coord l, int ng) {
  bx::device::MosSpec m;
  m.name = "XM1";
  m.w = w;
  m.l = l;
  m.ng = ng;
  m.d = "D";
  m.g = "G";
  m.s = "S";
  m.b = "VEE";
  return m;
}

// The gate fingers: GatPoly rects exactly l wide, sorted by x.
std::vector<Rect> fingers(const Drawing& d, Coord l) {
  std::vector<Rect> out;
  for (const auto& s : d.on("GatPoly"))
    if (s.r.width() == l) out.push_back(s.r);
  std::sort(out.begin(), out.end());
  return out;
}

}  // namespace

TEST_CASE("synth: draw_mos, w=16u l=1u ng=8 and w=0.5u l=0.13u ng=1", "[synth]") {
  const auto r = bx::device::MosRules::from(kit());
  for (auto [w, l, ng] : {std::tuple<Coord, Coord, int>{16000, 1000, 8}, {500, 130, 1}}) {
    INFO("w=" << w << " l=" << l << " ng=" << ng);
    const auto m = spec(w, l, ng);
    Drawn dr = draw(m);
    const auto& lay = dr.lay;

    INFO(all_text(in_cell(dr.d)));
    CHECK(checks(in_cell(dr.d)).empty());

    REQUIRE(lay.columns.size() == static_cast<size_t>(ng + 1));
    auto f = fingers(dr.d, l);
    REQUIRE(f.size() == static_cast<size_t>(ng));
    const Coord pitch = l + r.cnt_a + 2 * r.cnt_f;
    for (size_t i = 1; i < f.size(); ++i) CHECK(f[i].x0 - f[i - 1].x0 == pitch);
    for (size_t i = 1; i < lay.columns.size(); ++i) CHECK(lay.columns[i].x - lay.columns[i - 1].x == pitch);

    REQUIRE(dr.d.on("Activ").size() == 1);
    CHECK(dr.d.on("Activ")[0].r.width() == bx::device::mos_activ_width(m, r));
    CHECK(lay.activ.width() == bx::device::mos_activ_width(m, r));
    CHECK(lay.activ.x0 == 1000);
    CHECK(lay.activ.y0 == 1000);
    CHECK(lay.finger_w == w / ng);
    CHECK(lay.activ.height() == w / ng);
    for (size_t j = 0; j < lay.columns.size(); ++j) {
      INFO("column " << j);
      CHECK(lay.columns[j].source == (j % 2 == 0));
      CHECK(lay.columns[j].net == (j % 2 == 0 ? "S" : "D"));
    }
    // Every shape of the device lies in its bbox, and the height is as told.
    for (const auto& [layer, shapes] : dr.d.layers())
      for (const auto& s : shapes) {
        INFO(layer);
        CHECK(lay.bbox.contains(s.r));
      }
    CHECK(lay.strap_metal.area() >= r.m1_area_nm2);
    CHECK(std::max(lay.bbox.y1, lay.strap_metal.y1) - lay.activ.y0 == bx::device::mos_height(m, r));
  }
}

TEST_CASE("synth: draw_mos as in cells/bias.sp, gate and drain on one net", "[synth]") {
  auto m = spec(16000, 1000, 8);
  m.d = "BIAS";
  m.g = "BIAS";
  m.s = "VEE";
  Drawn dr = draw(m, 160, 1440);
  INFO(all_text(in_cell(dr.d)));
  CHECK(checks(in_cell(dr.d)).empty());
  CHECK(dr.lay.columns.front().net == "VEE");
  CHECK(dr.lay.columns.back().net == "VEE");  // 9 columns: both ends are sources
}

TEST_CASE("synth: draw_mos, the Activ width takes the greater of Act_c and the contact stack", "[synth]") {
  auto m = spec(1000, 200, 2);
  auto r = bx::device::MosRules::from(kit());
  // Kit values: Cnt_f + Cnt_a + Cnt_c = 340 nm > Act_c = 230 nm.
  CHECK(bx::device::mos_activ_width(m, r) == 2 * 340 + 2 * 200 + 1 * (160 + 220));
  r.act_c = 400;  // now Act_c is the greater
  CHECK(bx::device::mos_activ_width(m, r) == 2 * 400 + 2 * 200 + 1 * (160 + 220));
}

TEST_CASE("synth: draw_mos refuses an off-grid finger and ng=0", "[synth]") {
  const auto r = bx::device::MosRules::from(kit());
  Drawing d;
  CHECK_THROWS_AS(bx::device::draw_mos(d, spec(1001, 130, 1), r, 0, 0), std::runtime_error);
  CHECK_THROWS_AS(bx::device::draw_mos(d, spec(1000, 130, 0), r, 0, 0), std::runtime_error);
  CHECK_THROWS_AS(bx::device::draw_mos(d, spec(1000, 131, 1), r, 0, 0), std::runtime_error);
  // w = 1 um in 3 fingers is 333.3 nm a finger.
  CHECK_THROWS_AS(bx::device::draw_mos(d, spec(1000, 130, 3), r, 0, 0), std::runtime_error);
  CHECK(d.layers().empty());
}

// ------------------------------------------------------------------ pcell names

TEST_CASE("synth: PCell variant names as scripts/export_pcells.py writes them", "[synth]") {
  using bx::device::variant_cell;
  using bx::device::variant_name;
  // cells/bias.sp: XR1 VCC BIAS VEE rppd w=0.5u l=6.35u b=0
  auto nl = bx::netlist::read(BEXLAY_SOURCE_DIR "/cells/bias.sp",
                              {"VCC", "VEE", "BIAS", "S0", "S0_N", "S1", "S1_N"});
  const bx::netlist::Device* xr1 = nullptr;
  for (const auto& dev : nl.subckts.back().devices)
    if (dev.name == "XR1") xr1 = &dev;
  REQUIRE(xr1);
  CHECK(variant_name(*xr1) == "rppd_b=0_l=6.35u_w=0.5u");
  CHECK(variant_cell(variant_name(*xr1)) == "rppd_b0_l6p35u_w0p5u");

  // The script's own examples: npn13G2_Nx=1, rppd_b=0_l=2u_w=0.5u.
  bx::netlist::Device q;
  q.name = "XQ1";
  q.model = "npn13G2";
  q.params = {{"Nx", "1"}, {"le", "0.9u"}, {"m", "1"}};  // only the drawn Nx counts
  CHECK(variant_name(q) == "npn13G2_Nx=1");
  CHECK(variant_cell("npn13G2_Nx=1") == "npn13G2_Nx1");
  bx::netlist::Device r2;
  r2.name = "XR2";
  r2.model = "rppd";
  r2.params = {{"w", "0.5u"}, {"l", "2u"}, {"b", "0"}};
  CHECK(variant_name(r2) == "rppd_b=0_l=2u_w=0.5u");
  CHECK(variant_cell("rppd_b=0_l=2u_w=0.5u") == "rppd_b0_l2u_w0p5u");
  bx::netlist::Device c;
  c.name = "XC1";
  c.model = "cap_cmim";
  c.params = {{"w", "5.77u"}, {"l", "5.77u"}};
  CHECK(variant_name(c) == "cap_cmim_l=5.77u_w=5.77u");

  // A drawn parameter missing, a device that is no PCell.
  bx::netlist::Device bad = r2;
  bad.params.erase("b");
  CHECK_THROWS_AS(variant_name(bad), std::runtime_error);
  bx::netlist::Device mos = r2;
  mos.model = "sg13_lv_nmos";
  CHECK_THROWS_AS(variant_name(mos), std::runtime_error);
}

TEST_CASE("synth: own_checks, routing stays inside the cell's boundary", "[synth]") {
  Drawing d;
  d.add("prBoundary.boundary", {0, 0, 4800, 15120});
  SECTION("Metal2 inside, touching the top edge: no finding") {
    d.add("Metal2", {1000, 14120, 1200, 15120}, "A");
    CHECK(checks(d).empty());
  }
  SECTION("Metal2 5 nm past the top edge: a finding") {
    d.add("Metal2", {1000, 14125, 1200, 15125}, "A");
    CHECK(checks(d) == Names{"Metal2 outside the cell"});
  }
  SECTION("Metal2 5 nm past the left edge: a finding") {
    d.add("Metal2", {-5, 5000, 195, 6000}, "A");
    CHECK(checks(d) == Names{"Metal2 outside the cell"});
  }
  SECTION("two boundaries: a finding") {
    d.add("prBoundary.boundary", {0, 0, 480, 15120});
    CHECK(checks(d) == Names{"prBoundary.boundary: more than one rectangle"});
  }
}
