#include "place/place.hpp"

#include <algorithm>
#include <stdexcept>

#include "layout/drawing.hpp"

namespace bx::place {

namespace {

std::string at(const device::PCellUse& u) { return u.where.empty() ? u.device : u.where; }

// Left edges for items of the given widths spread over [lo, hi]: packed from
// lo with `gap`, then the spare room shared out equally between the items
// (floored to the grid). Returns the packed right edge through `right`.
std::vector<Coord> spread(const std::vector<Coord>& widths, Coord lo, Coord gap, Coord hi) {
  std::vector<Coord> x;
  Coord used = 0;
  for (size_t i = 0; i < widths.size(); ++i) used += widths[i] + (i ? gap : 0);
  Coord spare = std::max<Coord>(0, hi - lo - used);
  Coord step = widths.size() > 1 ? layout::floor_to(spare / static_cast<Coord>(widths.size() - 1), geom::kGrid) : 0;
  Coord cur = lo;
  for (size_t i = 0; i < widths.size(); ++i) {
    x.push_back(cur);
    cur += widths[i] + gap + step;
  }
  return x;
}

// Left edges that put each MOS under the HBTs whose emitters its drain or
// source feeds (a tail under its pair): each MOS centred on the mean centre
// of those HBTs' rings, in netlist order, pushed right past its left
// neighbour and then back left from the cell's right margin. Empty (the
// caller spreads instead) when a MOS feeds no emitter, when the MOS are
// not in the order of their targets, or when they do not fit.
std::vector<Coord> under_emitters(const std::vector<device::MosSpec>& mos, const std::vector<Coord>& widths,
                                  const std::vector<device::PCellUse>& hbts, const std::vector<geom::Rect>& rings,
                                  Coord lo, Coord gap, Coord hi) {
  if (mos.empty() || hbts.empty()) return {};
  std::vector<Coord> x;
  for (size_t i = 0; i < mos.size(); ++i) {
    Coord sum = 0;
    Coord n = 0;
    for (size_t k = 0; k < hbts.size(); ++k) {
      if (hbts[k].nets.size() < 3) continue;
      const std::string& e = hbts[k].nets[2];
      if (e == mos[i].d || e == mos[i].s) {
        sum += (rings[k].x0 + rings[k].x1) / 2;
        ++n;
      }
    }
    if (n == 0) return {};
    x.push_back(layout::floor_to(sum / n - widths[i] / 2, geom::kGrid));
    if (i > 0 && x[i] < x[i - 1]) return {};
  }
  for (size_t i = 0; i < x.size(); ++i) x[i] = std::max(x[i], i ? x[i - 1] + widths[i - 1] + gap : lo);
  for (size_t i = x.size(); i-- > 0;) x[i] = std::min(x[i], i + 1 < x.size() ? x[i + 1] - gap - widths[i] : hi - widths[i]);
  if (x.front() < lo) return {};
  return x;
}

}  // namespace

RowPlan plan_rows(const std::vector<device::MosSpec>& mos, const device::MosRules& mr,
                  const std::vector<device::PCellUse>& loads, const std::vector<device::PCellUse>& hbts,
                  const std::vector<geom::Rect>& hbt_rings, const frame::Frame& f, const Rules& r,
                  Coord min_width) {
  RowPlan p;
  const Coord tie_psd_top = f.rail_tie.y_center + f.rail_tie.psd_height / 2;
  p.mos_y = layout::ceil_to(tie_psd_top + r.psd_j, 100);

  // HBT row: rings side by side from x = 0, one shared side between neighbours.
  const Coord aw = f.ring.activ_width;
  const Coord ring_lo = f.ring.rows.front() - aw / 2, ring_hi = f.ring.rows.back() + aw / 2;
  Coord left = 0;
  for (size_t i = 0; i < hbts.size(); ++i) {
    const auto& rb = hbt_rings[i];
    gds::Trans t;
    t.origin = {left - rb.x0, f.hbt.pcell_origin_y};
    if (rb.y0 + t.origin.y != ring_lo || rb.y1 + t.origin.y != ring_hi)
      throw std::runtime_error(at(hbts[i]) + ": the PCell's ring Activ spans y " + std::to_string(rb.y0 + t.origin.y) +
                               " to " + std::to_string(rb.y1 + t.origin.y) + " nm at the frame's PCell origin y " +
                               std::to_string(f.hbt.pcell_origin_y) + " nm, not the frame's ring rows' " +
                               std::to_string(ring_lo) + " to " + std::to_string(ring_hi) + " nm");
    if (rb.width() <= 2 * aw) throw std::runtime_error(at(hbts[i]) + ": the PCell's ring is no wider than two ring sides");
    p.hbt_t.push_back(t);
    p.hbt_ring.push_back(rb.moved(t.origin.x, t.origin.y));
    p.hbt_right = left + rb.width();
    left += rb.width() - aw;
  }

  std::vector<Coord> mos_w;
  for (const auto& m : mos) {
    if (p.mos_y + device::mos_height(m, mr) > f.regions.mos.hi)
      throw std::runtime_error(m.at() + ": " + std::to_string(device::mos_height(m, mr)) +
                               " nm tall from y " + std::to_string(p.mos_y) + " nm, taller than the frame's MOS row (up to y " +
                               std::to_string(f.regions.mos.hi) + " nm)");
    const Coord activ_top = p.mos_y + m.w / std::max<std::int64_t>(1, m.ng);
    if (activ_top > f.hbt.n_activ_top)
      throw std::runtime_error(m.at() + ": its Activ reaches y " + std::to_string(activ_top) +
                               " nm, above the frame's N+ Activ limit " + std::to_string(f.hbt.n_activ_top) +
                               " nm (npnG2.d.N_Activ, 1.21 um from an HBT's TRANS)");
    mos_w.push_back(device::mos_activ_width(m, mr));
  }
  // Loads: a PCell drawn along y is turned by 90 degrees, (x, y) -> (-y, x),
  // so that it lies along x, in the load row.
  std::vector<Coord> load_w;
  for (const auto& u : loads) {
    const auto& b = u.bbox;  // PCell coordinates
    Coord thick = b.width();
    if (thick > f.regions.load.hi - f.regions.load.lo)
      throw std::runtime_error(at(u) + ": " + std::to_string(thick) + " nm wide, wider than the frame's load row (" +
                               std::to_string(f.regions.load.hi - f.regions.load.lo) + " nm)");
    load_w.push_back(b.height());
  }
  auto packed = [&](const std::vector<Coord>& w) {
    Coord x = r.edge_margin;
    for (size_t i = 0; i < w.size(); ++i) x += w[i] + (i ? r.gap : 0);
    return w.empty() ? Coord(0) : x;
  };
  Coord right = std::max({packed(mos_w), packed(load_w), p.hbt_right - r.edge_margin});
  p.width = layout::ceil_to(std::max(right + r.edge_margin, min_width), f.cell_width_step);

  const Coord hi = p.width - r.edge_margin;
  p.mos_x = under_emitters(mos, mos_w, hbts, p.hbt_ring, r.edge_margin, r.gap, hi);
  if (p.mos_x.empty()) p.mos_x = spread(mos_w, r.edge_margin, r.gap, hi);
  auto lx = spread(load_w, r.edge_margin, r.gap, hi);
  const Coord load_mid = (f.regions.load.lo + f.regions.load.hi) / 2;
  const Coord row = layout::floor_to(load_mid + r.row_pitch / 2, r.row_pitch);  // nearest grid row
  for (size_t i = 0; i < loads.size(); ++i) {
    const auto& u = loads[i];
    const auto& b = u.bbox;
    gds::Trans t;
    t.angle = 90;
    // After the turn the bbox is x in [-b.y1, -b.y0], y in [b.x0, b.x1]; a
    // terminal at PCell x centre cx lands at y = cx + dy.
    Coord cx = u.metal1.empty() ? (b.x0 + b.x1) / 2 : (u.metal1.front().x0 + u.metal1.front().x1) / 2;
    Coord dy = layout::floor_to(row - cx, geom::kGrid);
    if (b.x0 + dy < f.regions.load.lo || b.x1 + dy > f.regions.load.hi)
      throw std::runtime_error(at(u) + ": centred on the routing row at y " + std::to_string(row) +
                               " nm it leaves the frame's load row");
    t.origin = {lx[i] + b.y1, dy};
    p.load_t.push_back(t);
  }
  return p;
}

}  // namespace bx::place
