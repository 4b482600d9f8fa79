#include "device/mos.hpp"

#include <algorithm>
#include <stdexcept>

namespace bx::device {

MosRules MosRules::from(const rules::Table& t) {
  MosRules r{};
  r.act_c = t.nm("Act_c");
  r.act_b = t.nm("Act_b");
  r.gat_b = t.nm("Gat_b");
  r.gat_c = t.nm("Gat_c");
  r.gat_d = t.nm("Gat_d");
  r.cnt_a = t.nm("Cnt_a");
  r.cnt_b = t.nm("Cnt_b");
  r.cnt_c = t.nm("Cnt_c");
  r.cnt_d = t.nm("Cnt_d");
  r.cnt_e = t.nm("Cnt_e");
  r.cnt_f = t.nm("Cnt_f");
  r.m1_a = t.nm("M1_a");
  r.m1_b = t.nm("M1_b");
  r.m1_c1 = t.nm("M1_c1");
  r.v1_a = t.nm("V1_a");
  r.v1_c = t.nm("V1_c");
  r.v1_c1 = t.nm("V1_c1");
  r.m1_area_nm2 = t.area_nm2("M1_d");
  r.gat_area_nm2 = t.area_nm2("Gat_e");
  return r;
}

namespace {

// Width of a source/drain column between two gates: a contact and its
// spacing to the gate on each side.
Coord sd_width(const MosRules& r) { return r.cnt_a + 2 * r.cnt_f; }
// Activ beyond the outer gates: a contact, its gate spacing and its Activ enclosure.
Coord end_width(const MosRules& r) { return std::max(r.act_c, r.cnt_f + r.cnt_a + r.cnt_c); }
// Metal1 strip width: wide enough to land a Via1 with its side enclosure.
Coord strip_width(const MosRules& r) { return std::max(r.m1_a, r.v1_a + 2 * r.v1_c); }
Coord strap_height(const MosRules& r) { return r.cnt_a + 2 * r.cnt_d; }

}  // namespace

Coord mos_activ_width(const MosSpec& m, const MosRules& r) {
  return 2 * end_width(r) + m.ng * m.l + (m.ng - 1) * sd_width(r);
}

Coord mos_height(const MosSpec& m, const MosRules& r) {
  Coord wf = m.w / m.ng;
  return wf + r.gat_c + strap_height(r);
}

MosLayout draw_mos(layout::Drawing& d, const MosSpec& m, const MosRules& r, Coord x0, Coord y0) {
  if (m.ng < 1) throw std::runtime_error(m.at() + ": ng must be at least 1");
  if (m.w % m.ng != 0 || (m.w / m.ng) % geom::kGrid != 0)
    throw std::runtime_error(m.at() + ": finger width w/ng = " + std::to_string(m.w) + " nm / " + std::to_string(m.ng) +
                             " is not on the 5 nm grid");
  if (m.l % geom::kGrid != 0) throw std::runtime_error(m.at() + ": l is not on the 5 nm grid");
  MosLayout out;
  const Coord wf = m.w / m.ng;
  out.finger_w = wf;
  const Coord sd = sd_width(r), e = end_width(r), pitch = m.l + sd;
  const Coord aw = mos_activ_width(m, r);
  out.activ = {x0, y0, x0 + aw, y0 + wf};
  d.add("Activ", out.activ);

  // Gate fingers and the poly strap above the Activ.
  const Coord ys0 = y0 + wf + std::max(r.gat_c, r.cnt_e - r.cnt_d);
  const Coord ys1 = ys0 + strap_height(r);
  Coord gx_first = x0 + e, gx_last = x0 + e + (m.ng - 1) * pitch + m.l;
  for (int i = 0; i < m.ng; ++i) {
    Coord gx = x0 + e + i * pitch;
    d.add("GatPoly", {gx, y0 - r.gat_c, gx + m.l, ys1}, m.g);
  }
  // One contact per finger on the strap, centred on the finger (floored to
  // the grid: an odd L in 5 nm steps has no grid point at its centre); the
  // strap reaches over every finger and every contact with poly enclosure.
  std::vector<Coord> gate_cx;
  for (int i = 0; i < m.ng; ++i)
    gate_cx.push_back(layout::floor_to(x0 + e + i * pitch + m.l / 2 - r.cnt_a / 2, geom::kGrid));
  Coord sx0 = std::min(gx_first, gate_cx.front() - r.cnt_d);
  Coord sx1 = std::max(gx_last, gate_cx.back() + r.cnt_a + r.cnt_d);
  d.add("GatPoly", {sx0, ys0, sx1, ys1}, m.g);
  Coord cy0 = ys0 + r.cnt_d;
  for (Coord cx : gate_cx) d.add("Cont", {cx, cy0, cx + r.cnt_a, cy0 + r.cnt_a}, m.g);
  const Coord mx0 = gate_cx.front() - r.m1_c1, mx1 = gate_cx.back() + r.cnt_a + r.m1_c1;
  Rect strap{mx0, cy0 - r.m1_c1, mx1, cy0 + r.cnt_a + r.m1_c1};
  // Metal1 minimum area (M1.d): widen the strap symmetrically.
  while (strap.area() < r.m1_area_nm2) strap = {strap.x0 - geom::kGrid, strap.y0, strap.x1 + geom::kGrid, strap.y1};
  d.add("Metal1", strap, m.g);
  out.strap_metal = strap;

  // Source/drain columns: contacts along the finger, Metal1 strip over them.
  const Coord sw = strip_width(r);
  const Coord usable = wf - 2 * r.cnt_c;
  if (usable < r.cnt_a)
    throw std::runtime_error(m.at() + ": finger width " + std::to_string(wf) + " nm is too narrow for a contact (" +
                             std::to_string(r.cnt_a + 2 * r.cnt_c) + " nm at least: Cnt_a + 2 Cnt_c)");
  int n = static_cast<int>((usable + r.cnt_b) / (r.cnt_a + r.cnt_b));
  Coord span = n * r.cnt_a + (n - 1) * r.cnt_b;
  Coord c0 = layout::floor_to(y0 + r.cnt_c + (usable - span) / 2, geom::kGrid);
  for (int j = 0; j <= m.ng; ++j) {
    Coord cl;  // contact's left edge
    if (j == 0)
      cl = x0 + e - r.cnt_f - r.cnt_a;
    else if (j == m.ng)
      cl = x0 + e + (m.ng - 1) * pitch + m.l + r.cnt_f;
    else
      cl = x0 + e + (j - 1) * pitch + m.l + (sd - r.cnt_a) / 2;
    cl = layout::floor_to(cl, geom::kGrid);
    const bool src = (j % 2 == 0);
    const std::string& net = src ? m.s : m.d;
    for (int k = 0; k < n; ++k) {
      Coord cy = c0 + k * (r.cnt_a + r.cnt_b);
      d.add("Cont", {cl, cy, cl + r.cnt_a, cy + r.cnt_a}, net);
    }
    Coord xc = cl + r.cnt_a / 2;
    Coord sx = layout::floor_to(xc - sw / 2, geom::kGrid);
    Rect strip{sx, c0 - r.m1_c1, sx + sw, c0 + span + r.m1_c1};
    // Metal1 minimum area (M1.d) on a short finger: widen the strip as far as
    // the neighbouring strips allow (M1.b), then lengthen it downwards.
    if (strip.area() < r.m1_area_nm2) {
      Coord widest = pitch - r.m1_b;
      Coord want = layout::ceil_to((r.m1_area_nm2 + strip.height() - 1) / strip.height(), 2 * geom::kGrid);
      Coord grow = layout::floor_to((std::min(widest, want) - strip.width()) / 2, geom::kGrid);
      if (grow > 0) strip = {strip.x0 - grow, strip.y0, strip.x1 + grow, strip.y1};
      if (strip.area() < r.m1_area_nm2) {
        Coord more = layout::ceil_to((r.m1_area_nm2 - strip.area() + strip.width() - 1) / strip.width(), geom::kGrid);
        strip.y0 -= more;
      }
    }
    out.columns.push_back({xc, strip, net, src});
  }
  out.bbox = {x0, y0 - r.gat_c, x0 + aw, std::max(ys1, strap.y1)};
  out.bbox.x0 = std::min(out.bbox.x0, strap.x0);
  out.bbox.x1 = std::max(out.bbox.x1, strap.x1);
  for (const auto& c : out.columns)
    out.bbox = {std::min(out.bbox.x0, c.metal.x0), std::min(out.bbox.y0, c.metal.y0),
                std::max(out.bbox.x1, c.metal.x1), std::max(out.bbox.y1, c.metal.y1)};
  return out;
}

}  // namespace bx::device
