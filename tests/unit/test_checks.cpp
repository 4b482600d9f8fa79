// bexlay synth's own checks (src/synth/checks.cpp), one row per limit that
// own_checks applies. Each row names the rule key it reads the limit from;
// the test reads the value from the committed rule table rules/sg13g2.json
// (not a literal) and builds, for each variant (both axes, or all four
// sides or edges), one drawing exactly at the limit and one a grid step
// (5 nm) past it. At the limit the findings are the row's baseline (empty
// but for the via-at-the-edge rows); past it they are the baseline plus
// exactly the row's finding. A check that is dropped or reads another key
// fails a row, unless the two keys hold the same value: the test
// "own_checks rows: keys a mis-key could be read as" lists those pairs.
// Coordinates in nm; every drawing but the no-boundary cases sits in one
// prBoundary.boundary of 20 um x 20 um centred on the origin.
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "layout/drawing.hpp"
#include "rules/rules.hpp"
#include "synth/checks.hpp"
#include "own_checks_support.hpp"

using bx::geom::Coord;
using bx::geom::Rect;
using bx::layout::Drawing;

namespace {

using Names = std::vector<std::string>;

using own_checks_support::all_text;
using own_checks_support::checks;
using own_checks_support::kit;

constexpr Coord kHalf = 10000;  // the boundary's half side
const Rect kBoundary{-kHalf, -kHalf, kHalf, kHalf};

Drawing cell() {
  Drawing d;
  d.add("prBoundary.boundary", kBoundary);
  return d;
}

// A square of side s centred on (cx, cy).
Rect square(Coord s, Coord cx = 0, Coord cy = 0) { return Rect::from_center(cx, cy, s, s); }

// Sides and edges: 0 left, 1 bottom, 2 right, 3 top.
const char* const kSide[] = {"left", "bottom", "right", "top"};

// `in` bloated by `e_side` on side k and by `e_other` on the other three.
Rect around(const Rect& in, Coord e_side, int k, Coord e_other) {
  Rect r = in.bloated(e_other);
  if (k == 0) r.x0 = in.x0 - e_side;
  if (k == 1) r.y0 = in.y0 - e_side;
  if (k == 2) r.x1 = in.x1 + e_side;
  if (k == 3) r.y1 = in.y1 + e_side;
  return r;
}

// `r` moved so that its side k lies `out` nm past the boundary's edge k
// (out = 0: on the edge, inside).
Rect at_edge(const Rect& r, int k, Coord out) {
  if (k == 0) return r.moved(-kHalf - out - r.x0, 0);
  if (k == 1) return r.moved(0, -kHalf - out - r.y0);
  if (k == 2) return r.moved(kHalf + out - r.x1, 0);
  return r.moved(0, kHalf + out - r.y1);
}

enum class Unit { nm, nm2, grid, none };

struct Row {
  std::string what;     // for messages
  std::string key;      // the rule key the limit is read from ("" for shorts)
  Unit unit;
  int variants;         // axes, sides or edges
  Names baseline;       // the findings at the limit, sorted
  std::string finding;  // the finding one step past it
  // The drawing for limit value v, `past` nm past the limit (0 or 5), variant k.
  std::function<Drawing(Coord v, Coord past, int k)> build;
};

// ---------------------------------------------------------------- row makers

// Two squares of side s, v - past apart in x (k = 0) or y (k = 1); same net.
Row space_row(const std::string& layer, const std::string& key, Coord s = 1000,
              std::function<void(Drawing&, const Rect&)> extra = nullptr) {
  return {layer + " space", key, Unit::nm, 2, {}, layer + " space",
          [=](Coord v, Coord past, int k) {
            Drawing d = cell();
            const Coord gap = v - past;
            Rect a = square(s), b = k == 0 ? a.moved(s + gap, 0) : a.moved(0, s + gap);
            const std::string net = layer == "pSD" ? "" : "A";
            d.add(layer, a, net);
            d.add(layer, b, net);
            if (extra) extra(d, Rect{a.x0, a.y0, b.x1, b.y1});
            return d;
          }};
}

// A bar v - past wide in x (k = 0) or in y (k = 1), 2000 nm long.
Row width_row(const std::string& layer, const std::string& key) {
  return {layer + " width", key, Unit::nm, 2, {}, layer + " width",
          [=](Coord v, Coord past, int k) {
            Drawing d = cell();
            const Coord w = v - past;
            d.add(layer, k == 0 ? Rect{0, 0, w, 2000} : Rect{0, 0, 2000, w}, layer == "pSD" ? "" : "A");
            return d;
          }};
}

// A w x h rect of area v (the squarest split of v into grid multiples);
// past it, one side (x for k = 0, y for k = 1) 5 nm shorter.
Row area_row(const std::string& layer, const std::string& key) {
  return {layer + " area", key, Unit::nm2, 2, {}, layer + " area",
          [=](Coord v, Coord past, int k) {
            Coord w = 5 * static_cast<Coord>(std::ceil(std::sqrt(double(v)) / 5));
            while (w <= v && !(v % w == 0 && (v / w) % 5 == 0)) w += 5;
            REQUIRE(w <= v);
            const Coord h = v / w;
            Drawing d = cell();
            d.add(layer, Rect{0, 0, w - (k == 0 ? past : 0), h - (k == 1 ? past : 0)}, layer == "pSD" ? "" : "A");
            return d;
          }};
}

// `inner` (a square of side s at the origin) enclosed by `outer` by v - past
// on side k and by 300 nm on the others; `extra` adds what else the inner
// shape needs (its other enclosure).
Row enclosure_row(const std::string& what, const std::string& key, const std::string& inner, Coord s,
                  const std::string& outer, const std::string& finding,
                  std::function<void(Drawing&, const Rect&)> extra) {
  return {what, key, Unit::nm, 4, {}, finding, [=](Coord v, Coord past, int k) {
            Drawing d = cell();
            const Rect in = square(s);
            d.add(inner, in, "A");
            d.add(outer, around(in, v - past, k, 300), "A");
            extra(d, in);
            return d;
          }};
}

// Shorts: A and a second shape touching by an edge (k = 0), overlapping
// (k = 1), or 500 nm apart and joined by a netless bar 200 nm wide (k = 2).
// At the "limit" the second shape is net A too; past it, net B.
Row short_row(const std::string& layer) {
  return {layer + " short", "", Unit::none, 3, {}, layer + " short A/B", [=](Coord, Coord past, int k) {
            Drawing d = cell();
            const std::string second = past ? "B" : "A";
            d.add(layer, {0, 0, 1000, 1000}, "A");
            if (k == 0) d.add(layer, {1000, 0, 2000, 1000}, second);
            if (k == 1) d.add(layer, {500, 500, 1500, 1500}, second);
            if (k == 2) {
              d.add(layer, {1500, 0, 2500, 1000}, second);
              d.add(layer, {1000, 400, 1500, 600});
            }
            return d;
          }};
}

// Routing inside the cell: a shape with its side k on the boundary's edge k
// (at the limit) or 5 nm past it. Vias carry their metals, enclosed by the
// table's V1_c/Mn_c or Vn_c/Mn_c on the edge side and by 300 nm elsewhere;
// the Metal2 around a via at the edge then lies Mn_c or Vn_c past the
// boundary, which is the via rows' baseline "Metal2 outside the cell".
Row inside_row(const std::string& layer) {
  Names base = layer == "Metal2" ? Names{} : Names{"Metal2 outside the cell"};
  return {layer + " inside the cell", "", Unit::none, 4, base, layer + " outside the cell",
          [=](Coord, Coord past, int k) {
            Drawing d = cell();
            const auto& t = kit();
            if (layer == "Metal2") {
              d.add("Metal2", at_edge(square(400), k, past), "A");
            } else {
              const Rect via = at_edge(square(190), k, past);
              d.add(layer, via, "A");
              const bool v1 = layer == "Via1";
              d.add(v1 ? "Metal1" : "Metal2", around(via, t.nm(v1 ? "V1_c" : "Vn_c"), k, 300), "A");
              d.add(v1 ? "Metal2" : "Metal3", around(via, t.nm("Mn_c"), k, 300), "A");
            }
            return d;
          }};
}

// Grid: a 400 nm square on the table's grid; past it, coordinate k (x0, y0,
// x1, y1) 1 nm off the grid.
Row grid_row(const std::string& layer) {
  return {layer + " grid", "grid_nm", Unit::grid, 4, {}, layer + " grid", [=](Coord g, Coord past, int k) {
            Drawing d = cell();
            Rect r{0, 0, 80 * g, 80 * g};
            const Coord off = past ? 1 : 0;
            if (k == 0) r.x0 += off;
            if (k == 1) r.y0 += off;
            if (k == 2) r.x1 += off;
            if (k == 3) r.y1 += off;
            d.add(layer, r, layer == "NWell" ? "" : "A");
            return d;
          }};
}

std::vector<Row> rows() {
  const auto& t = kit();
  // What a Cont, Via1 and Via2 need besides the checked enclosure.
  auto cont_in_activ = [](Drawing& d, const Rect& r) {
    d.add("Activ", r.bloated(300), "A");
    d.add("Metal1", r.bloated(100), "A");
  };
  auto via1_metals = [](Drawing& d, const Rect& r) {
    d.add("Metal1", r.bloated(100), "A");
    d.add("Metal2", r.bloated(100), "A");
  };
  auto via2_metals = [](Drawing& d, const Rect& r) {
    d.add("Metal2", r.bloated(100), "A");
    d.add("Metal3", r.bloated(100), "A");
  };
  const Coord cnt = t.nm("Cnt_a"), v1 = t.nm("V1_a"), vn = t.nm("Vn_a");
  std::vector<Row> out = {
      space_row("Activ", "Act_b"),
      width_row("Activ", "Act_a"),
      area_row("Activ", "Act_d"),
      space_row("GatPoly", "Gat_b"),
      width_row("GatPoly", "Gat_a"),
      area_row("GatPoly", "Gat_e"),
      space_row("Metal1", "M1_b"),
      width_row("Metal1", "M1_a"),
      area_row("Metal1", "M1_d"),
      space_row("Metal2", "Mn_b"),
      width_row("Metal2", "Mn_a"),
      area_row("Metal2", "Mn_d"),
      space_row("Metal3", "Mn_b"),
      width_row("Metal3", "Mn_a"),
      area_row("Metal3", "Mn_d"),
      space_row("pSD", "pSD_b"),
      width_row("pSD", "pSD_a"),
      area_row("pSD", "pSD_k"),
      space_row("Cont", "Cnt_b", cnt, cont_in_activ),
      space_row("Via1", "V1_b", v1, via1_metals),
      space_row("Via2", "Vn_b", vn, via2_metals),
      enclosure_row("Cont in Activ", "Cnt_c", "Cont", cnt, "Activ",
                    "Cont enclosure by Activ (Cnt_c) or GatPoly (Cnt_d)",
                    [](Drawing& d, const Rect& r) { d.add("Metal1", r.bloated(100), "A"); }),
      enclosure_row("Cont in GatPoly", "Cnt_d", "Cont", cnt, "GatPoly",
                    "Cont enclosure by Activ (Cnt_c) or GatPoly (Cnt_d)",
                    [](Drawing& d, const Rect& r) { d.add("Metal1", r.bloated(100), "A"); }),
      enclosure_row("Cont under Metal1", "M1_c", "Cont", cnt, "Metal1", "Cont not covered by Metal1",
                    [](Drawing& d, const Rect& r) { d.add("Activ", r.bloated(300), "A"); }),
      enclosure_row("Via1 in Metal1", "V1_c", "Via1", v1, "Metal1", "Via1 in Metal1 enclosure",
                    [](Drawing& d, const Rect& r) { d.add("Metal2", r.bloated(300), "A"); }),
      enclosure_row("Via1 in Metal2", "Mn_c", "Via1", v1, "Metal2", "Via1 in Metal2 enclosure",
                    [](Drawing& d, const Rect& r) { d.add("Metal1", r.bloated(300), "A"); }),
      enclosure_row("Via2 in Metal2", "Vn_c", "Via2", vn, "Metal2", "Via2 in Metal2 enclosure",
                    [](Drawing& d, const Rect& r) { d.add("Metal3", r.bloated(300), "A"); }),
      enclosure_row("Via2 in Metal3", "Mn_c", "Via2", vn, "Metal3", "Via2 in Metal3 enclosure",
                    [](Drawing& d, const Rect& r) { d.add("Metal2", r.bloated(300), "A"); }),
      short_row("Activ"),
      short_row("GatPoly"),
      short_row("Metal1"),
      short_row("Metal2"),
      short_row("Metal3"),
      inside_row("Metal2"),
      inside_row("Via1"),
      inside_row("Via2"),
      grid_row("Metal1"),
      grid_row("NWell"),
  };
  return out;
}

Coord limit(const Row& r) {
  const auto& t = kit();
  switch (r.unit) {
    case Unit::nm: return t.nm(r.key);
    case Unit::nm2: return t.area_nm2(r.key);
    case Unit::grid: return t.grid_nm;
    case Unit::none: return 0;
  }
  return 0;
}

}  // namespace

TEST_CASE("own_checks rows: at each limit no finding, a grid step past it exactly that finding", "[checks]") {
  const Coord step = kit().grid_nm;
  REQUIRE(step == 5);
  for (const Row& row : rows()) {
    const Coord v = limit(row);
    for (int k = 0; k < row.variants; ++k) {
      INFO(row.what << " (" << (row.key.empty() ? "no rule key" : row.key) << " = " << v << "), variant " << k
                    << (row.variants == 4 ? std::string(" ") + kSide[k] : ""));
      const Drawing at = row.build(v, 0, k);
      INFO("at the limit:\n" << all_text(at));
      CHECK(checks(at) == row.baseline);
      const Drawing past = row.build(v, step, k);
      INFO("past the limit:\n" << all_text(past));
      Names want = row.baseline;
      want.push_back(row.finding);
      std::sort(want.begin(), want.end());
      CHECK(checks(past) == want);
    }
  }
}

TEST_CASE("own_checks rows: keys a mis-key could be read as", "[checks]") {
  const auto& t = kit();
  // The review's mis-key: Activ area read from Act_e (enclosed area) instead of Act_d.
  CHECK(t.area_nm2("Act_d") != t.area_nm2("Act_e"));
  // Every key the rows read, and the keys beside them that a check could be
  // mis-keyed to (the enclosed areas Act_e and pSD_l, the contact and via
  // widths). Pairs of one unit with equal values: a mis-key between the two
  // cannot show in the rows. The list is the kit's today; a change of the
  // table shows here.
  std::set<std::string> keys;
  for (const Row& r : rows())
    if (r.unit == Unit::nm || r.unit == Unit::nm2) keys.insert(r.key);
  for (const char* k : {"Act_e", "pSD_l", "Cnt_a", "V1_a", "Vn_a"}) keys.insert(k);
  std::vector<std::pair<std::string, std::string>> equal;
  for (auto a = keys.begin(); a != keys.end(); ++a)
    for (auto b = std::next(a); b != keys.end(); ++b) {
      const auto &ra = t.get(*a), &rb = t.get(*b);
      if (ra.unit == rb.unit && *ra.value == *rb.value) equal.emplace_back(*a, *b);
    }
  const std::vector<std::pair<std::string, std::string>> known = {
      {"Act_b", "Mn_b"},    // 210 nm: Activ space vs Metal2/Metal3 space
      {"Cnt_a", "M1_a"},    // 160 nm: Cont size vs Metal1 width
      {"Cnt_b", "Gat_b"},   // 180 nm: Cont space vs GatPoly space
      {"Cnt_b", "M1_b"},    // 180 nm: Cont space vs Metal1 space
      {"Cnt_c", "Cnt_d"},   // 70 nm: Cont in Activ vs Cont in GatPoly
      {"Gat_b", "M1_b"},    // 180 nm: GatPoly space vs Metal1 space
      {"Gat_e", "M1_d"},    // 90000 nm2: GatPoly area vs Metal1 area
      {"Mn_c", "Vn_c"},     // 5 nm: Via1/Via2 in Metal2/Metal3 vs Via2 in Metal2
      {"V1_a", "Vn_a"},     // 190 nm: Via1 size vs Via2 size (the rows' geometry)
      {"V1_b", "Vn_b"},     // 220 nm: Via1 space vs Via2 space
      {"pSD_a", "pSD_b"},   // 310 nm: pSD width vs pSD space
      {"pSD_k", "pSD_l"},   // 250000 nm2: pSD area vs pSD enclosed area
  };
  CHECK(equal == known);
}

TEST_CASE("own_checks: a netless conducting shape joins the nets it touches", "[checks]") {
  SECTION("a netless Metal2 bar touching net A's and net B's Metal2: a short") {
    Drawing d = cell();
    d.add("Metal2", {0, 0, 1000, 1000}, "A");
    d.add("Metal2", {1500, 0, 2500, 1000}, "B");
    d.add("Metal2", {1000, 400, 1500, 600});
    CHECK(checks(d) == Names{"Metal2 short A/B"});
  }
  SECTION("a netless Metal2 bar touching only A: no finding") {
    Drawing d = cell();
    d.add("Metal2", {0, 0, 1000, 1000}, "A");
    d.add("Metal2", {1000, 400, 1500, 600});
    d.add("Metal2", {1710, 0, 2710, 1000}, "B");  // 210 nm (Mn_b) from the bar
    CHECK(checks(d).empty());
  }
  SECTION("a chain of two netless shapes between A and B, added last: a short") {
    Drawing d = cell();
    d.add("Metal2", {0, 0, 1000, 1000}, "A");
    d.add("Metal2", {2000, 0, 3000, 1000}, "B");
    d.add("Metal2", {1500, 400, 2000, 600});
    d.add("Metal2", {1000, 400, 1500, 600});
    CHECK(checks(d) == Names{"Metal2 short A/B"});
  }
  SECTION("the nets are named in the order of their first shape") {
    Drawing d = cell();
    d.add("Metal2", {1500, 0, 2500, 1000}, "B");
    d.add("Metal2", {1000, 400, 1500, 600});
    d.add("Metal2", {0, 0, 1000, 1000}, "A");
    CHECK(checks(d) == Names{"Metal2 short B/A"});
  }
  SECTION("three nets in one group: one finding naming all three, at the group's box") {
    Drawing d = cell();
    d.add("Metal1", {0, 0, 1000, 1000}, "A");
    d.add("Metal1", {1000, 0, 2000, 1000}, "B");
    d.add("Metal1", {2000, 0, 3000, 1000}, "C");
    auto f = bx::synth::own_checks(d, kit());
    REQUIRE(f.size() == 1);
    CHECK(f[0].check == "Metal1 short A/B/C");
    CHECK(f[0].where == Rect{0, 0, 3000, 1000});
  }
  SECTION("two groups, each with two nets: two findings") {
    Drawing d = cell();
    d.add("Metal1", {0, 0, 1000, 1000}, "A");
    d.add("Metal1", {1000, 0, 2000, 1000}, "B");
    d.add("Metal1", {0, 3000, 1000, 4000}, "C");
    d.add("Metal1", {1000, 3000, 2000, 4000}, "D");
    CHECK(checks(d) == Names{"Metal1 short A/B", "Metal1 short C/D"});
  }
  SECTION("netless shapes on another layer do not join") {
    // Net A's and net B's Metal2 apart, a netless Metal3 bar over both.
    Drawing d = cell();
    d.add("Metal2", {0, 0, 1000, 1000}, "A");
    d.add("Metal2", {1500, 0, 2500, 1000}, "B");
    d.add("Metal3", {0, 400, 2500, 600});
    CHECK(checks(d).empty());
  }
}

TEST_CASE("own_checks: a drawing with no prBoundary.boundary fails the inside check", "[checks]") {
  SECTION("routing but no boundary") {
    Drawing d;
    d.add("Metal2", {0, 0, 400, 400}, "A");
    const auto f = bx::synth::own_checks(d, kit());
    REQUIRE(f.size() == 1);
    CHECK(f[0].check.find("no prBoundary.boundary") != std::string::npos);
  }
  SECTION("nothing drawn at all") {
    Drawing d;
    const auto f = bx::synth::own_checks(d, kit());
    REQUIRE(f.size() == 1);
    CHECK(f[0].check.find("no prBoundary.boundary") != std::string::npos);
  }
  SECTION("a boundary on another purpose does not count") {
    Drawing d;
    d.add("prBoundary", kBoundary);
    d.add("Metal2", {0, 0, 400, 400}, "A");
    CHECK(checks(d) == Names{"no prBoundary.boundary: the inside of the cell cannot be checked"});
  }
}
