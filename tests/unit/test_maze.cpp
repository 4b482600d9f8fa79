// The in-cell grid router (src/route/maze): spacing to other nets at the
// limit and one grid step inside it, same-net gaps, cut spacing, a blocked
// net that fails by name, pins and tracks as terminals. Rules from the
// committed table rules/sg13g2.json; coordinates in nm.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <string>
#include <vector>

#include "layout/drawing.hpp"
#include "own_checks_support.hpp"
#include "route/maze.hpp"

using bx::geom::Coord;
using bx::geom::Rect;
using bx::layout::Drawing;
using namespace bx::route;

namespace {

// A 10 x 10 grid at 480 nm, Metal2 only in practice (Metal1 and Metal3 rows
// closed), Mn_a 200 / Mn_b 210 from the kit's table.
struct Fixture {
  Drawing d;
  ViaRules vr = ViaRules::from(own_checks_support::kit());
  MazeGrid g{240, 480, 0, 480, 10, 10};
  std::vector<MazeLayer> layers() const {
    const auto& t = own_checks_support::kit();
    std::vector<MazeLayer> l(3);
    l[0] = {"Metal1", 200, t.nm("M1_b"), true, true, std::vector<bool>(10, false), 12};
    l[1] = {"Metal2", t.nm("Mn_a"), t.nm("Mn_b"), true, true, std::vector<bool>(10, true), 10};
    l[2] = {"Metal3", t.nm("Mn_a"), t.nm("Mn_b"), true, false, std::vector<bool>(10, false), 15};
    return l;
  }
  std::map<std::string, Coord> cuts{{"Via1", 220}, {"Via2", 220}};
  PinSpec pin{"Metal2", 6, 9, 3, 200};
};

MazeTerminal at(int ix, int iy, const std::string& what) {
  MazeTerminal t;
  t.nodes.push_back({1, ix, iy});
  t.what = what;
  return t;
}

}  // namespace

TEST_CASE("maze: spacing to another net, at the limit and one grid step inside", "[maze]") {
  Fixture f;
  Maze m(f.d, f.vr, f.g, f.layers(), f.cuts, f.pin);
  // A wire of net A along x at y = 960 covers y 860..1060.
  const Rect wire = m.wire_rect(1, 240, 960, 2160, 960);
  m.add("Metal2", wire, "A");
  // Another net 210 nm above it is free, 205 nm is not; touching is not.
  CHECK(m.free("Metal2", {240, 1270, 400, 1470}, "B"));
  CHECK_FALSE(m.free("Metal2", {240, 1265, 400, 1465}, "B"));
  CHECK_FALSE(m.free("Metal2", {240, 1060, 400, 1260}, "B"));
  // The same net: touching is free; a gap it can bridge over the wire's
  // width is free; a diagonal near miss is not.
  CHECK(m.free("Metal2", {240, 1060, 440, 1260}, "A"));
  CHECK(m.free("Metal2", {240, 1160, 440, 1360}, "A"));
  CHECK_FALSE(m.free("Metal2", {2265, 1065, 2465, 1265}, "A"));
}

TEST_CASE("maze: cuts keep their spacing, of one net too", "[maze]") {
  Fixture f;
  Maze m(f.d, f.vr, f.g, f.layers(), f.cuts, f.pin);
  m.draw_via(0, 720, 720, "A");
  // Via1 is 190 nm: a second one 410 nm away (a 220 nm gap) is free, 405 nm is not.
  CHECK(m.free("Via1", {1035, 625, 1225, 815}, "A"));
  CHECK_FALSE(m.free("Via1", {1030, 625, 1220, 815}, "A"));
  // The same cut again is the cut itself; one shifted by 5 nm is not.
  CHECK(m.free("Via1", {625, 625, 815, 815}, "A"));
  CHECK_FALSE(m.free("Via1", {630, 625, 820, 815}, "A"));
}

TEST_CASE("maze: a net joins its terminals, and a walled-in one fails by name", "[maze]") {
  Fixture f;
  Maze m(f.d, f.vr, f.g, f.layers(), f.cuts, f.pin);
  MazeNet n;
  n.net = "A";
  n.terminals = {at(0, 0, "XA pin 1"), at(5, 3, "XA pin 2")};
  CHECK(m.route(n, nullptr) == "");
  // Both end nodes are now under net A's Metal2.
  bx::geom::Region a;
  for (const auto& s : f.d.on("Metal2"))
    if (s.net == "A") a.add(s.r);
  CHECK(a.covers(m.wire_rect(1, 240, 0, 240, 0)));
  CHECK(a.covers(m.wire_rect(1, 2640, 1440, 2640, 1440)));

  // Net B at (8, 8) walled in by net C on all sides.
  for (int i = 6; i <= 9; ++i) {
    m.add("Metal2", m.wire_rect(1, f.g.x(i), f.g.y(6), f.g.x(i), f.g.y(6)), "C");
    m.add("Metal2", m.wire_rect(1, f.g.x(6), f.g.y(i), f.g.x(6), f.g.y(i)), "C");
  }
  MazeNet b;
  b.net = "B";
  b.terminals = {at(8, 8, "XB pin 1"), at(2, 8, "XB pin 2")};
  CHECK_THAT(m.route(b, nullptr), Catch::Matchers::ContainsSubstring("no path for net B to XB pin 2"));
  MazeNet none;
  none.net = "D";
  CHECK_THAT(m.route(none, nullptr), Catch::Matchers::ContainsSubstring("has no terminal on a device"));
}

TEST_CASE("maze: a pin run lands inside the pin rows; bridge() joins a same-net gap", "[maze]") {
  Fixture f;
  Maze m(f.d, f.vr, f.g, f.layers(), f.cuts, f.pin);
  MazeNet n;
  n.net = "Y";
  MazeTerminal p;
  p.kind = MazeTerminal::Pin;
  p.what = "pin Y";
  n.terminals = {at(2, 1, "XQ collector"), p};
  Rect pin;
  REQUIRE(m.route(n, &pin) == "");
  // Three nodes, 0.96 um between the outer ones, inside rows 6..9.
  CHECK(pin.height() == 2 * 480 + 200);
  CHECK(pin.y0 >= f.g.y(6) - 100);
  CHECK(pin.y1 <= f.g.y(9) + 100);

  // Two shapes of net Z 150 nm apart along x, facing over 200 nm: one bridge.
  m.add("Metal2", {3000, 3000, 3200, 3200}, "Z");
  m.add("Metal2", {3350, 3000, 3550, 3200}, "Z");
  CHECK(m.bridge() >= 1);
  bx::geom::Region z;
  for (const auto& s : f.d.on("Metal2"))
    if (s.net == "Z") z.add(s.r);
  CHECK(z.pieces().size() == 1);
}
