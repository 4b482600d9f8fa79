#include "route/route.hpp"

#include <algorithm>

namespace bx::route {

ViaRules ViaRules::from(const rules::Table& t) {
  ViaRules r{};
  r.v1_a = t.nm("V1_a");
  r.v1_c = t.nm("V1_c");
  r.v1_c1 = t.nm("V1_c1");
  r.v2_a = t.nm("Vn_a");
  r.m2_a = t.nm("Mn_a");
  r.m2_c = t.nm("Mn_c");
  r.m2_c1 = t.nm("M2.c1");
  r.m3_c = t.nm("Mn_c");
  r.m3_c1 = t.nm("M3.c1");
  r.v2_c = t.nm("Vn_c");
  r.v2_c1 = t.nm("Vn_c1");
  r.m2_area_nm2 = t.area_nm2("Mn_d");
  return r;
}

namespace {
Coord half_up(Coord v) { return layout::ceil_to(v, 2 * geom::kGrid) / 2; }
}  // namespace

void draw_via1(layout::Drawing& d, const ViaRules& r, Coord x, Coord y, const std::string& net) {
  const Coord h = r.v1_a / 2;
  d.add("Via1", {x - h, y - h, x + h, y + h}, net);
  // Metal1: endcap along x, side enclosure along y.
  Coord ex = half_up(r.v1_a + 2 * r.v1_c1), ey = half_up(r.v1_a + 2 * r.v1_c);
  d.add("Metal1", {x - ex, y - ey, x + ex, y + ey}, net);
  // Metal2: endcap along x, side enclosure along y; at least Metal2's width.
  Coord fx = half_up(std::max(r.v1_a + 2 * r.m2_c1, r.m2_a));
  Coord fy = half_up(std::max(r.v1_a + 2 * r.m2_c, r.m2_a));
  d.add("Metal2", {x - fx, y - fy, x + fx, y + fy}, net);
}

void draw_via2(layout::Drawing& d, const ViaRules& r, Coord x, Coord y, const std::string& net) {
  const Coord h = r.v2_a / 2;
  d.add("Via2", {x - h, y - h, x + h, y + h}, net);
  // Metal2 landing: vertical (endcap along y).
  Coord ex = half_up(std::max(r.v2_a + 2 * r.v2_c, r.m2_a)), ey = half_up(r.v2_a + 2 * r.v2_c1);
  d.add("Metal2", {x - ex, y - ey, x + ex, y + ey}, net);
  // Metal3 landing: horizontal (endcap along x), as the tracks run.
  Coord fx = half_up(r.v2_a + 2 * r.m3_c1), fy = half_up(std::max(r.v2_a + 2 * r.m3_c, r.m2_a));
  d.add("Metal3", {x - fx, y - fy, x + fx, y + fy}, net);
}

void route_net(layout::Drawing& d, const ViaRules& r, const NetRoute& n) {
  const Coord hw = half_up(r.m2_a);
  Coord y0 = 0, y1 = 0;
  bool any = false;
  auto cover = [&](Coord a, Coord b) {
    if (!any) { y0 = a; y1 = b; any = true; return; }
    y0 = std::min(y0, a);
    y1 = std::max(y1, b);
  };
  const Coord land = half_up(std::max(r.v1_a + 2 * r.m2_c1, r.m2_a));
  for (const auto& p : n.points) {
    if (p.on_metal1) draw_via1(d, r, p.x, p.y, n.net);
    cover(p.y - land, p.y + land);
    if (p.x != n.trunk_x) {
      // Horizontal jog on Metal2 from the point to the trunk.
      Coord a = std::min(p.x, n.trunk_x) - hw, b = std::max(p.x, n.trunk_x) + hw;
      d.add("Metal2", {a, p.y - hw, b, p.y + hw}, n.net);
    }
  }
  for (auto [a, b] : n.reach) cover(a, b);
  for (Coord y : n.via2_at_y) {
    draw_via2(d, r, n.trunk_x, y, n.net);
    Coord e = half_up(r.v2_a + 2 * r.v2_c1);
    cover(y - e, y + e);
  }
  if (!any) return;
  // Metal2 minimum area: lengthen a short trunk about its middle.
  Coord len = y1 - y0;
  Coord need = layout::ceil_to((r.m2_area_nm2 + 2 * hw - 1) / (2 * hw), 2 * geom::kGrid);
  if (len < need) {
    Coord grow = (need - len) / 2;
    y0 -= grow;
    y1 += grow;
  }
  d.add("Metal2", {n.trunk_x - hw, y0, n.trunk_x + hw, y1}, n.net);
}

std::string clashes(const layout::Drawing& mine, const layout::Drawing& placed,
                    const std::map<std::string, Coord>& space) {
  for (const auto& [layer, limit] : space) {
    const auto& theirs = placed.on(layer);
    for (const auto& a : mine.on(layer))
      for (const auto& b : theirs) {
        if (!b.net.empty() && b.net == a.net) continue;
        if (geom::distance(a.r, b.r) < static_cast<double>(limit) || a.r.overlaps(b.r) || a.r.touches(b.r)) {
          return layer + " of " + a.net + " near " + (b.net.empty() ? "a shape" : b.net) + " at (" +
                 std::to_string(a.r.x0) + "," + std::to_string(a.r.y0) + ")";
        }
      }
  }
  return "";
}

}  // namespace bx::route
