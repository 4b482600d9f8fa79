// Unit tests for src/geom: union, pieces, outlines, bloat, booleans and the
// own checks (space, width, enclosure, grid). Coordinates in nm.
#include <catch2/catch_test_macros.hpp>

#include <algorithm>

#include "geom/geom.hpp"

using namespace bx::geom;

namespace {
Region reg(std::vector<Rect> r) { return Region(std::move(r)); }
}  // namespace

TEST_CASE("geom: rect basics", "[geom]") {
  Rect a{0, 0, 100, 50};
  CHECK(a.width() == 100);
  CHECK(a.height() == 50);
  CHECK(a.area() == 5000);
  CHECK(Rect::from_center(50, 25, 100, 50) == a);
  CHECK(a.overlaps(Rect{99, 49, 200, 200}));
  CHECK_FALSE(a.overlaps(Rect{100, 0, 200, 50}));   // shares an edge only
  CHECK(a.touches(Rect{100, 0, 200, 50}));          // shared edge
  CHECK(a.touches(Rect{100, 40, 200, 90}));         // shared edge stretch of 10 nm
  CHECK_FALSE(a.touches(Rect{100, 50, 200, 90}));   // corner point only
  CHECK_FALSE(a.touches(Rect{105, 0, 200, 50}));    // 5 nm gap
  CHECK(a.contains(Rect{0, 0, 100, 50}));
  CHECK_FALSE(a.contains(Rect{0, 0, 105, 50}));
  CHECK(a.on_grid());
  CHECK_FALSE(Rect{0, 0, 101, 50}.on_grid());
  CHECK(Rect{-5, -10, 0, 5}.on_grid());
  CHECK_FALSE(Rect{-3, 0, 0, 5}.on_grid());
  CHECK(distance(Rect{0, 0, 10, 10}, Rect{40, 50, 60, 60}) == 50.0);  // 30, 40 -> 50
  CHECK(distance(Rect{0, 0, 10, 10}, Rect{10, 0, 20, 10}) == 0.0);
  CHECK(Rect{0, 0, 1, 1} < Rect{0, 1, 0, 0});
  CHECK_FALSE(Rect{0, 1, 0, 0} < Rect{0, 0, 1, 1});
}

TEST_CASE("geom: polygon area and rectilinear", "[geom]") {
  Polygon l{{{0, 0}, {200, 0}, {200, 100}, {100, 100}, {100, 300}, {0, 300}}};
  CHECK(l.area() == 200 * 100 + 100 * 200);
  CHECK(l.rectilinear());
  CHECK(l.bbox() == Rect{0, 0, 200, 300});
  Polygon tri{{{0, 0}, {100, 0}, {0, 100}}};
  CHECK_FALSE(tri.rectilinear());
  CHECK(tri.area() == 5000);
}

TEST_CASE("geom: merge of overlapping and touching rects", "[geom]") {
  SECTION("overlapping rects in one row become one strip") {
    Region r = reg({{0, 0, 100, 100}, {50, 0, 200, 100}});
    CHECK(r.merged() == std::vector<Rect>{{0, 0, 200, 100}});
    CHECK(r.area() == 20000);
  }
  SECTION("touching rects (shared edge) become one strip") {
    Region r = reg({{100, 0, 200, 100}, {0, 0, 100, 100}});
    CHECK(r.merged() == std::vector<Rect>{{0, 0, 200, 100}});
  }
  SECTION("stacked rects of equal x span join vertically") {
    Region r = reg({{0, 100, 50, 300}, {0, 0, 50, 100}});
    CHECK(r.merged() == std::vector<Rect>{{0, 0, 50, 300}});
  }
  SECTION("an L gives two disjoint strips, sorted by y then x") {
    Region r = reg({{0, 0, 100, 300}, {0, 0, 300, 100}});
    CHECK(r.merged() == std::vector<Rect>{{0, 0, 300, 100}, {0, 100, 100, 300}});
    CHECK(r.area() == 300 * 100 + 100 * 200);
  }
  SECTION("order of input does not change the output") {
    std::vector<Rect> in{{0, 0, 100, 300}, {50, 50, 400, 80}, {300, -20, 350, 500}, {0, 0, 300, 100}};
    auto want = reg(in).merged();
    std::sort(in.begin(), in.end());
    do {
      CHECK(reg(in).merged() == want);
    } while (std::next_permutation(in.begin(), in.end()));
  }
  SECTION("duplicates and contained rects add no area") {
    Region r = reg({{0, 0, 100, 100}, {0, 0, 100, 100}, {10, 10, 20, 20}});
    CHECK(r.area() == 10000);
    CHECK(r.merged().size() == 1);
  }
  SECTION("empty rects are dropped") {
    Region r = reg({{0, 0, 0, 100}, {5, 5, 5, 5}});
    CHECK(r.empty());
    CHECK(r.area() == 0);
    CHECK(r.merged().empty());
  }
}

TEST_CASE("geom: pieces", "[geom]") {
  // a and b share an edge (one piece); c is 5 nm away; d touches c only at a corner.
  Region r = reg({{300, 0, 400, 100}, {0, 0, 100, 100}, {100, 20, 200, 80}, {405, 0, 500, 100},
                  {500, 100, 600, 200}});
  auto ps = r.pieces();
  REQUIRE(ps.size() == 4);
  CHECK(ps[0] == std::vector<Rect>{{0, 0, 100, 20}, {0, 20, 200, 80}, {0, 80, 100, 100}});
  CHECK(ps[1] == std::vector<Rect>{{300, 0, 400, 100}});
  CHECK(ps[2] == std::vector<Rect>{{405, 0, 500, 100}});
  CHECK(ps[3] == std::vector<Rect>{{500, 100, 600, 200}});
}

TEST_CASE("geom: polygons and holes", "[geom]") {
  SECTION("an L outline, counter-clockwise from the lowest-leftmost point") {
    Region r = reg({{0, 0, 100, 300}, {0, 0, 300, 100}});
    auto polys = r.polygons();
    REQUIRE(polys.size() == 1);
    CHECK(polys[0].pts == std::vector<Point>{{0, 0}, {300, 0}, {300, 100}, {100, 100}, {100, 300}, {0, 300}});
    CHECK(polys[0].area() == r.area());
    CHECK_FALSE(r.has_holes());
  }
  SECTION("a ring has a hole; its hull is the outer square") {
    Region r = reg({{0, 0, 300, 100}, {0, 200, 300, 300}, {0, 0, 100, 300}, {200, 0, 300, 300}});
    CHECK(r.has_holes());
    auto polys = r.polygons();
    REQUIRE(polys.size() == 1);
    CHECK(polys[0].pts == std::vector<Point>{{0, 0}, {300, 0}, {300, 300}, {0, 300}});
  }
  SECTION("two squares meeting at a corner are two polygons") {
    Region r = reg({{0, 0, 100, 100}, {100, 100, 200, 200}});
    auto polys = r.polygons();
    REQUIRE(polys.size() == 2);
    CHECK(polys[0].pts == std::vector<Point>{{0, 0}, {100, 0}, {100, 100}, {0, 100}});
    CHECK(polys[1].pts == std::vector<Point>{{100, 100}, {200, 100}, {200, 200}, {100, 200}});
  }
  SECTION("an empty cell that meets the outside at one corner is no hole") {
    // 300 x 300 square minus the middle 100 x 100 and the top-right 100 x 100:
    // the two cut-outs meet at the point (200, 200). The outline is one weakly
    // simple loop that visits (200, 200) twice.
    Region full = reg({{0, 0, 300, 300}});
    Region r = full.minus(reg({{100, 100, 200, 200}, {200, 200, 300, 300}}));
    CHECK(r.area() == 90000 - 20000);
    CHECK_FALSE(r.has_holes());
    auto polys = r.polygons();
    REQUIRE(polys.size() == 1);
    CHECK(polys[0].pts == std::vector<Point>{{0, 0}, {300, 0}, {300, 200}, {200, 200}, {200, 100},
                                             {100, 100}, {100, 200}, {200, 200}, {200, 300}, {0, 300}});
    CHECK(polys[0].area() == r.area());
  }
}

TEST_CASE("geom: bloat", "[geom]") {
  SECTION("grow") {
    Region r = reg({{0, 0, 100, 100}, {200, 0, 300, 100}});
    Region g = r.bloated(50);
    CHECK(g.merged() == std::vector<Rect>{{-50, -50, 350, 150}});
  }
  SECTION("grow keeps corners square (square structuring element)") {
    Region g = reg({{0, 0, 100, 100}}).bloated(10);
    CHECK(g.covers(Rect{-10, -10, 110, 110}));
    CHECK(g.area() == 120 * 120);
  }
  SECTION("shrink") {
    Region r = reg({{0, 0, 100, 300}, {0, 0, 300, 100}});
    Region s = r.bloated(-20);
    CHECK(s.merged() == std::vector<Rect>{{20, 20, 280, 80}, {20, 80, 80, 280}});
  }
  SECTION("shrink removes what is 2d wide or less") {
    Region r = reg({{0, 0, 40, 300}, {100, 0, 145, 300}});
    CHECK(r.bloated(-20).merged() == std::vector<Rect>{{120, 20, 125, 280}});
  }
}

TEST_CASE("geom: minus, intersect, covers", "[geom]") {
  Region a = reg({{0, 0, 300, 300}});
  Region b = reg({{100, 100, 200, 400}});
  Region d = a.minus(b);
  CHECK(d.area() == 90000 - 100 * 200);
  CHECK(d.merged() == std::vector<Rect>{{0, 0, 300, 100}, {0, 100, 100, 300}, {200, 100, 300, 300}});
  Region i = a.intersected(b);
  CHECK(i.merged() == std::vector<Rect>{{100, 100, 200, 300}});
  CHECK(a.minus(a).empty());
  CHECK(b.minus(Region()).area() == b.area());

  Region u = reg({{0, 0, 100, 100}, {100, 0, 200, 100}});
  CHECK(u.covers(Rect{50, 10, 150, 90}));  // across the shared edge
  CHECK(u.covers(Rect{0, 0, 200, 100}));   // exactly the union
  CHECK_FALSE(u.covers(Rect{0, 0, 205, 100}));
  CHECK_FALSE(u.covers(Rect{-5, 0, 100, 100}));
  CHECK(u.covers(Rect{100, 0, 100, 100}));  // a segment on the shared edge
  CHECK(u.bbox() == Rect{0, 0, 200, 100});
}

TEST_CASE("geom: check_space", "[geom][check]") {
  const Coord space = 210;
  SECTION("side by side: exactly at the limit, then 5 nm closer") {
    CHECK(check_space(reg({{0, 0, 100, 100}, {310, 0, 400, 100}}), space).empty());
    auto f = check_space(reg({{0, 0, 100, 100}, {305, 0, 400, 100}}), space);
    REQUIRE(f.size() == 1);
    CHECK(f[0].check == "space");
    CHECK(f[0].value == 210);
    CHECK(f[0].where == Rect{100, 0, 305, 100});
  }
  SECTION("above each other") {
    CHECK(check_space(reg({{0, 0, 100, 100}, {0, 310, 100, 400}}), space).empty());
    CHECK(check_space(reg({{0, 0, 100, 100}, {0, 305, 100, 400}}), space).size() == 1);
  }
  SECTION("corner to corner: Euclidean, 120 x 160 nm gap is 200 nm") {
    // dx 120, dy 160: Euclidean 200 nm. At a 200 nm limit: no finding.
    CHECK(check_space(reg({{0, 0, 100, 100}, {220, 260, 300, 300}}), 200).empty());
    // dx 115, dy 160: 197 nm < 200 nm.
    auto f = check_space(reg({{0, 0, 100, 100}, {215, 260, 300, 300}}), 200);
    REQUIRE(f.size() == 1);
    CHECK(f[0].where == Rect{100, 100, 215, 260});
    // The other diagonal (second rect to the upper left).
    CHECK(check_space(reg({{0, 0, 100, 100}, {-200, 260, -120, 300}}), 200).empty());
    CHECK(check_space(reg({{0, 0, 100, 100}, {-200, 260, -115, 300}}), 200).size() == 1);
    // Not the projection metric: both projections (120, 160) are under 165 nm,
    // the Euclidean gap (200 nm) is not.
    CHECK(check_space(reg({{0, 0, 100, 100}, {220, 260, 300, 300}}), 165).empty());
  }
  SECTION("touching rects are one piece and not compared") {
    CHECK(check_space(reg({{0, 0, 100, 100}, {100, 0, 200, 100}}), space).empty());
  }
  SECTION("rects meeting at one corner point are distinct pieces at distance 0") {
    auto f = check_space(reg({{0, 0, 100, 100}, {100, 100, 200, 200}}), space);
    REQUIRE(f.size() == 1);
    CHECK(f[0].where == Rect{100, 100, 100, 100});
  }
  SECTION("closest pair is reported, in either order") {
    // Piece A is two rects, B one. The nearer of A's rects (150 nm from B) comes
    // first in r1 and last in r2; the farther one is 200 nm from B.
    Region r1 = reg({{0, 0, 100, 100}, {0, 100, 50, 300}, {250, 50, 300, 300}});
    auto f1 = check_space(r1, space);
    REQUIRE(f1.size() == 1);
    CHECK(f1[0].where == Rect{100, 50, 250, 100});
    Region r2 = reg({{0, 0, 50, 200}, {0, 200, 100, 300}, {250, 0, 300, 250}});
    auto f2 = check_space(r2, space);
    REQUIRE(f2.size() == 1);
    CHECK(f2[0].where == Rect{100, 200, 250, 250});
  }
  SECTION("three pieces: each close pair once") {
    auto f = check_space(reg({{0, 0, 100, 100}, {200, 0, 300, 100}, {400, 0, 500, 100}}), space);
    REQUIRE(f.size() == 2);
    CHECK(f[0].where == Rect{100, 0, 200, 100});
    CHECK(f[1].where == Rect{300, 0, 400, 100});
    CHECK(f[0].text() == "space 210 nm not met at (100,0;200,100) nm");
  }
}

TEST_CASE("geom: check_width", "[geom][check]") {
  const Coord width = 160;
  SECTION("a bar exactly at the width, either orientation") {
    CHECK(check_width(reg({{0, 0, 160, 1000}}), width).empty());
    CHECK(check_width(reg({{0, 0, 1000, 160}}), width).empty());
  }
  SECTION("a bar 5 nm under the width, either orientation") {
    auto f = check_width(reg({{0, 0, 155, 1000}}), width);
    REQUIRE(f.size() == 1);
    CHECK(f[0].check == "width");
    CHECK(f[0].value == 160);
    CHECK(f[0].where == Rect{0, 0, 155, 1000});
    CHECK(check_width(reg({{0, 0, 1000, 155}}), width).size() == 1);
  }
  SECTION("a shape built of thin rects that is wide as a whole") {
    CHECK(check_width(reg({{0, 0, 100, 500}, {100, 0, 200, 500}}), width).empty());
    CHECK(check_width(reg({{0, 0, 500, 50}, {0, 50, 500, 100}, {0, 100, 500, 200}}), width).empty());
  }
  SECTION("a thin tab on a wide body is reported, the body is not") {
    auto f = check_width(reg({{0, 0, 500, 500}, {500, 200, 700, 350}}), width);
    REQUIRE(f.size() == 1);
    CHECK(f[0].where == Rect{500, 200, 700, 350});
    CHECK(check_width(reg({{0, 0, 500, 500}, {500, 200, 700, 360}}), width).empty());
  }
  SECTION("an L of two bars at the width") {
    CHECK(check_width(reg({{0, 0, 160, 1000}, {0, 0, 1000, 160}}), width).empty());
  }
}

TEST_CASE("geom: check_enclosure", "[geom][check]") {
  const Coord enc = 50;
  Region via = reg({{100, 100, 290, 290}});
  SECTION("exactly at the limit") {
    CHECK(check_enclosure(via, reg({{50, 50, 340, 340}}), enc).empty());
  }
  SECTION("5 nm short on one side, each side in turn") {
    const Rect outs[] = {{55, 50, 340, 340}, {50, 55, 340, 340}, {50, 50, 335, 340}, {50, 50, 340, 335}};
    for (const Rect& o : outs) {
      auto f = check_enclosure(via, reg({o}), enc);
      REQUIRE(f.size() == 1);
      CHECK(f[0].check == "enclosure");
      CHECK(f[0].value == 50);
    }
    auto f = check_enclosure(via, reg({{55, 50, 340, 340}}), enc);
    REQUIRE(f.size() == 1);
    CHECK(f[0].where == Rect{50, 50, 55, 340});
  }
  SECTION("outer built of two touching rects") {
    CHECK(check_enclosure(via, reg({{50, 50, 200, 340}, {200, 50, 340, 340}}), enc).empty());
  }
  SECTION("one finding per inner rect that fails") {
    Region vias = reg({{100, 100, 290, 290}, {1000, 100, 1190, 290}});
    auto f = check_enclosure(vias, reg({{50, 50, 340, 340}}), enc);
    REQUIRE(f.size() == 1);
    CHECK(f[0].where == Rect{950, 50, 1240, 340});
  }
}

TEST_CASE("geom: check_grid", "[geom][check]") {
  CHECK(check_grid(reg({{0, 0, 100, 100}, {-5, -10, 5, 10}})).empty());
  auto f = check_grid(reg({{0, 0, 100, 100}, {0, 0, 102, 100}, {-3, 0, 5, 5}}));
  REQUIRE(f.size() == 2);
  CHECK(f[0].check == "grid");
  CHECK(f[0].value == 5);
  CHECK(f[0].where == Rect{0, 0, 102, 100});
  CHECK(f[1].where == Rect{-3, 0, 5, 5});
  CHECK(check_grid(reg({{0, 0, 102, 100}}), 2).empty());
}

TEST_CASE("geom: booleans agree with a cell count on random rects", "[geom]") {
  // Rects on a 10 nm lattice inside 0..200 nm; every 10 x 10 cell is counted
  // as in or out, which gives the exact areas to compare with.
  std::uint32_t state = 12345;
  auto rnd = [&](int n) {
    state = state * 1103515245u + 12345u;
    return static_cast<Coord>((state >> 16) % static_cast<std::uint32_t>(n));
  };
  auto random_region = [&](int count) {
    std::vector<Rect> v;
    for (int i = 0; i < count; ++i) {
      Coord x0 = rnd(18), y0 = rnd(18);
      v.push_back({x0 * 10, y0 * 10, (x0 + 1 + rnd(6)) * 10, (y0 + 1 + rnd(6)) * 10});
    }
    return Region(v);
  };
  auto inside = [](const Region& r, Coord cx, Coord cy) {
    for (const Rect& q : r.rects())
      if (q.x0 <= cx && cx < q.x1 && q.y0 <= cy && cy < q.y1) return true;
    return false;
  };
  for (int round = 0; round < 30; ++round) {
    Region a = random_region(8), b = random_region(8);
    Coord ua = 0, um = 0, ui = 0;
    for (Coord x = 0; x < 300; x += 10)
      for (Coord y = 0; y < 300; y += 10) {
        bool ia = inside(a, x, y), ib = inside(b, x, y);
        ua += ia ? 100 : 0;
        um += ia && !ib ? 100 : 0;
        ui += ia && ib ? 100 : 0;
      }
    CHECK(a.area() == ua);
    CHECK(a.minus(b).area() == um);
    CHECK(a.intersected(b).area() == ui);
    auto m = a.merged();
    for (size_t i = 0; i < m.size(); ++i)
      for (size_t j = i + 1; j < m.size(); ++j) CHECK_FALSE(m[i].overlaps(m[j]));
    // Each piece's outline encloses its area exactly when it has no hole.
    auto polys = a.polygons();
    auto ps = a.pieces();
    REQUIRE(polys.size() == ps.size());
    for (size_t k = 0; k < ps.size(); ++k) {
      Region piece(ps[k]);
      if (!piece.has_holes()) CHECK(polys[k].area() == piece.area());
      else CHECK(polys[k].area() > piece.area());
      CHECK(polys[k].rectilinear());
    }
    // Growing then shrinking by the same amount keeps every original point.
    Region closed = a.bloated(20).bloated(-20);
    CHECK(a.minus(closed).empty());
  }
}
