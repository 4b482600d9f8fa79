#include "place/place.hpp"

#include <algorithm>
#include <stdexcept>

#include "layout/drawing.hpp"

namespace bx::place {

RowPlan plan_rows(const std::vector<device::MosSpec>& mos, const device::MosRules& mr,
                  const std::vector<device::PCellUse>& loads, const frame::Frame& f, const Rules& r,
                  Coord min_width) {
  RowPlan p;
  const Coord tie_psd_top = f.rail_tie.y_center + f.rail_tie.psd_height / 2;
  p.mos_y = layout::ceil_to(tie_psd_top + r.psd_j, 100);
  Coord x = r.edge_margin, right = 0;
  for (const auto& m : mos) {
    if (p.mos_y + device::mos_height(m, mr) > f.regions.mos.hi)
      throw std::runtime_error(m.at() + ": " + std::to_string(device::mos_height(m, mr)) +
                               " nm tall from y " + std::to_string(p.mos_y) + " nm, taller than the frame's MOS row (up to y " +
                               std::to_string(f.regions.mos.hi) + " nm)");
    p.mos_x.push_back(x);
    x += device::mos_activ_width(m, mr);
    right = x;
    x += r.gap;
  }
  // Loads: a PCell drawn along y is turned by 90 degrees, (x, y) -> (-y, x),
  // so that it lies along x, centred on the load row.
  const Coord load_mid = (f.regions.load.lo + f.regions.load.hi) / 2;
  x = r.edge_margin;
  for (const auto& u : loads) {
    const auto& b = u.bbox;  // PCell coordinates
    Coord len = b.height(), thick = b.width();
    if (thick > f.regions.load.hi - f.regions.load.lo) throw std::runtime_error((u.where.empty() ? u.device : u.where) + ": " + std::to_string(thick) +
                               " nm wide, wider than the frame's load row (" +
                               std::to_string(f.regions.load.hi - f.regions.load.lo) + " nm)");
    gds::Trans t;
    t.angle = 90;
    // After the turn the bbox is x in [-b.y1, -b.y0], y in [b.x0, b.x1].
    Coord dx = x + b.y1;
    Coord dy = layout::floor_to(load_mid - (b.x0 + b.x1) / 2, geom::kGrid);
    t.origin = {dx, dy};
    p.load_t.push_back(t);
    x += len;
    right = std::max(right, x);
    x += r.gap;
  }
  p.width = layout::ceil_to(std::max(right + r.edge_margin, min_width), f.cell_width_step);
  return p;
}

}  // namespace bx::place
