#include "synth/synth.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>

#include "device/mos.hpp"
#include "device/params.hpp"
#include "device/pcell.hpp"
#include "gds/gds.hpp"
#include "frame/frame.hpp"
#include "io/paths.hpp"
#include "netlist/netlist.hpp"
#include "place/place.hpp"
#include "route/maze.hpp"
#include "route/route.hpp"
#include "rules/rules.hpp"
#include "synth/checks.hpp"
#include "layout/drawing.hpp"

namespace fs = std::filesystem;

namespace bx::synth {

using geom::Coord;
using geom::Rect;
using layout::Drawing;
using layout::floor_to;

namespace {

[[noreturn]] void fail(const std::string& m) { throw std::runtime_error(m); }


std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// Runs `step`; an error that does not already name the netlist gets `at`
// (the netlist line of the device or statement it concerns) in front.
template <class F>
void located(const std::string& file, const std::string& at, F&& step) {
  try {
    step();
  } catch (const std::exception& e) {
    const std::string m = e.what();
    if (m.rfind(file + ":", 0) == 0) throw;
    fail(at + ": " + m);
  }
}

Coord to_nm(double meters, const std::string& what) {
  double nm = meters * 1e9;
  auto v = static_cast<Coord>(std::llround(nm));
  if (std::fabs(nm - static_cast<double>(v)) > 1e-3) fail(what + " is not a whole number of nm");
  return v;
}

// Rails, the VEE substrate tie, the guard-ring rows, the tracks and the
// boundary: the frame's parts that every row cell carries edge to edge.
// tie_psd_out: how far the tie's pSD runs past each cell side, so that it
// encloses the tie Activ, which stops at the sides (pSD.c1). The ring rows'
// pSD runs the ring's psd_overhang (0.20 um) past each side: once an HBT
// is in the strip, the rows' Activ is part of the npn13G2 substrate tie and
// npnG2.c wants 0.20 um of pSD around it. ring_x0: where the rows' Activ
// (and their contacts) start; 0 but in the end cap, whose rows start at its
// vertical ring side so that the strip's outer side has no ring Activ.
void draw_frame(Drawing& d, const frame::Frame& f, Coord W, Coord tie_psd_out, Coord ring_x0, Coord cnt_c) {
  d.add("prBoundary.boundary", {0, 0, W, f.site.height});
  for (const auto& r : f.rails) {
    Rect m{0, r.y0(), W, r.y1()};
    d.add(r.layer, m, r.net);
    d.add(r.layer + ".pin", m, r.net);
    d.label(r.layer, r.net, {W / 2, r.y_center});
  }
  const auto& t = f.rail_tie;
  d.add("Activ", {0, t.y_center - t.activ_height / 2, W, t.y_center + t.activ_height / 2}, t.net);
  d.add("pSD", {-tie_psd_out, t.y_center - t.psd_height / 2, W + tie_psd_out, t.y_center + t.psd_height / 2});
  for (Coord x = t.cont_x_offset; x + t.cont_size <= W; x += t.cont_pitch)
    d.add("Cont", {x, t.y_center - t.cont_size / 2, x + t.cont_size, t.y_center + t.cont_size / 2}, t.net);
  const auto& g = f.ring;
  for (Coord y : g.rows) {
    d.add("Activ", {ring_x0, y - g.activ_width / 2, W, y + g.activ_width / 2}, g.net);
    d.add("pSD", {ring_x0 - g.psd_overhang, y - g.activ_width / 2 - g.psd_overhang, W + g.psd_overhang,
                  y + g.activ_width / 2 + g.psd_overhang});
    Rect m{0, y - g.metal1_width / 2, W, y + g.metal1_width / 2};
    d.add("Metal1", m, g.net);
    d.add("Metal1.pin", m, g.net);
    d.label("Metal1", g.net, {W / 2, y});
    for (Coord x = g.cont_x_offset; x + g.cont_size <= W; x += g.cont_pitch)
      if (x >= ring_x0 + cnt_c)
        d.add("Cont", {x, y - g.cont_size / 2, x + g.cont_size, y + g.cont_size / 2}, g.net);
  }
  for (const auto& tr : f.tracks) {
    Rect m{0, tr.y0(), W, tr.y1()};
    d.add(tr.layer, m, tr.net);
    d.add(tr.layer + ".pin", m, tr.net);
    d.label(tr.layer, tr.net, {W / 2, tr.y_center});
  }
}

// The strip's end cap closes the guard ring: a vertical ptap side from the
// lower ring row to the upper one at x [x0, x0 + ring width], tied by Metal1
// down to the VEE rail.
void draw_ring_end(Drawing& d, const frame::Frame& f, Coord x0) {
  const auto& g = f.ring;
  const Coord lo = g.rows.front() - g.activ_width / 2, hi = g.rows.back() + g.activ_width / 2;
  const Coord w = g.activ_width;
  d.add("Activ", {x0, lo, x0 + w, hi}, g.net);
  d.add("pSD", {x0 - g.psd_overhang, lo - g.psd_overhang, x0 + w + g.psd_overhang, hi + g.psd_overhang});
  const Coord mx0 = x0 + (w - g.metal1_width) / 2;
  const auto* vee = f.rail(g.net);
  if (!vee) fail("frame " + f.name + ": no rail for the ring's net " + g.net);
  Rect strap{mx0, vee->y_center, mx0 + g.metal1_width, g.rows.back() + g.metal1_width / 2};
  d.add("Metal1", strap, g.net);
  d.add("Metal1.pin", strap, g.net);
  const Coord cx = x0 + (w - g.cont_size) / 2;
  for (Coord y = g.rows.front() + g.cont_pitch; y + g.cont_size <= g.rows.back() - g.cont_pitch + g.cont_size;
       y += g.cont_pitch)
    d.add("Cont", {cx, y - g.cont_size / 2, cx + g.cont_size, y + g.cont_size / 2}, g.net);
}

// The ptap1 guard ring of an HBT row: over each PCell's vertical ring side
// (its left side, shared with the HBT before it, and the last one's right
// side) Activ, Metal1 and a column of Cont; the frame's ring rows are its
// horizontal sides. The last side's Activ, Metal1 and pSD run to the cell's
// right side (and the pSD psd_overhang past it), so that an abutted
// neighbour's ring side meets it without a sliver; the first PCell's ring
// starts at x = 0, its own pSD 0.20 um past the left side.
void draw_hbt_ring(Drawing& d, const frame::Frame& f, const place::RowPlan& p, Coord W) {
  const auto& g = f.ring;
  const Coord aw = g.activ_width, lo = g.rows.front() - aw / 2, hi = g.rows.back() + aw / 2;
  std::vector<std::pair<Coord, Coord>> sides;
  for (const auto& r : p.hbt_ring) sides.push_back({r.x0, r.x0 + aw});
  sides.push_back({p.hbt_right - aw, W});
  for (auto [x0, x1] : sides) {
    d.add("Activ", {x0, lo, x1, hi}, g.net);
    const Coord mx0 = x0 + (aw - g.metal1_width) / 2, mx1 = std::max(x1 - (aw - g.metal1_width) / 2, mx0 + g.metal1_width);
    d.add("Metal1", {mx0, lo + (aw - g.metal1_width) / 2, mx1, hi - (aw - g.metal1_width) / 2}, g.net);
    const Coord cx = x0 + (aw - g.cont_size) / 2;
    for (Coord y = g.rows.front() + g.cont_pitch; y + g.cont_size / 2 <= g.rows.back() - g.cont_pitch + g.cont_size / 2;
         y += g.cont_pitch)
      d.add("Cont", {cx, y - g.cont_size / 2, cx + g.cont_size, y + g.cont_size / 2}, g.net);
  }
  if (W > p.hbt_right)
    d.add("pSD", {p.hbt_right - aw - g.psd_overhang, lo - g.psd_overhang, W + g.psd_overhang, hi + g.psd_overhang});
}

struct Hbt {
  device::PCellUse u;
  Rect ring;             // the PCell's ring Activ box, PCell coordinates
  std::vector<Rect> m2;  // Metal2 pieces (the emitter), PCell coordinates
};

// A device terminal that the router lands on.
struct Term {
  std::string net;
  Rect metal;        // the device's metal there, cell coordinates
  bool on_metal2 = false;  // Metal2 (the emitter); else a Metal1 pad reached by a Via1
  geom::Point prefer;      // where on it a Via1 is preferred
  std::string what;        // "XM1 drain", for messages
};

// Joins a terminal to the routing grid: a Metal2 area gives the grid nodes
// inside it; a Metal1 pad gets a Via1 inside it (side enclosure V1_c all
// round; the landing draws the endcap) and, where the via is off the grid,
// a Metal2 stub to a grid node. Candidates: via on a node (no stub), via on
// a grid column with a stub along y, via on a grid row with a stub along x,
// via at the preferred point with an L-shaped stub to one of the four
// nearest nodes; the shortest stub first, then the one nearest the preferred
// point; the first whose shapes are free is drawn.
std::string access(route::Maze& maze, const route::ViaRules& vl, const Term& t, std::vector<route::Node>& nodes) {
  const auto& g = maze.grid();
  if (t.on_metal2) {
    for (int i = 0; i < g.nx; ++i)
      for (int j = 0; j < g.ny; ++j)
        if (t.metal.contains(maze.wire_rect(1, g.x(i), g.y(j), g.x(i), g.y(j)))) nodes.push_back({1, i, j});
    if (nodes.empty()) return "no routing grid node lies inside " + t.what + "'s Metal2";
    return "";
  }
  const Coord e = vl.v1_a / 2 + vl.v1_c;
  const Coord xlo = layout::ceil_to(t.metal.x0 + e, geom::kGrid), xhi = layout::floor_to(t.metal.x1 - e, geom::kGrid);
  const Coord ylo = layout::ceil_to(t.metal.y0 + e, geom::kGrid), yhi = layout::floor_to(t.metal.y1 - e, geom::kGrid);
  if (xlo > xhi || ylo > yhi) return t.what + ": its Metal1 is too small for a Via1";
  const Coord px = std::clamp(layout::floor_to(t.prefer.x, geom::kGrid), xlo, xhi);
  const Coord py = std::clamp(layout::floor_to(t.prefer.y, geom::kGrid), ylo, yhi);
  struct Cand {
    Coord stub, dist, vx, vy;
    route::Node n;
    bool y_first;  // an L-shaped stub: along y first, then along x
  };
  std::vector<Cand> cs;
  auto add = [&](Coord vx, Coord vy, int i, int j, bool y_first = false) {
    if (i < 0 || i >= g.nx || j < 0 || j >= g.ny) return;
    Coord stub = std::llabs(g.x(i) - vx) + std::llabs(g.y(j) - vy);
    Coord dist = std::llabs(vx - t.prefer.x) + std::llabs(vy - t.prefer.y);
    cs.push_back({stub, dist, vx, vy, {1, i, j}, y_first});
  };
  for (int i = 0; i < g.nx; ++i) {
    const Coord x = g.x(i);
    if (x < xlo || x > xhi) continue;
    for (int j = 0; j < g.ny; ++j) {
      const Coord y = g.y(j);
      if (y >= ylo && y <= yhi) add(x, y, i, j);
    }
    const int j0 = static_cast<int>((py - g.y0) / g.py);
    add(x, py, i, j0);
    add(x, py, i, j0 + 1);
  }
  for (int j = 0; j < g.ny; ++j) {
    const Coord y = g.y(j);
    if (y < ylo || y > yhi) continue;
    const int i0 = static_cast<int>((px - g.x0) / g.px) - (px < g.x0 ? 1 : 0);
    add(px, y, i0, j);
    add(px, y, i0 + 1, j);
  }
  // Last: the via at the preferred point, an L-shaped stub to one of the
  // four nearest nodes, either way round.
  {
    const int i0 = static_cast<int>((px - g.x0) / g.px) - (px < g.x0 ? 1 : 0);
    const int j0 = static_cast<int>((py - g.y0) / g.py);
    for (int di = 0; di < 2; ++di)
      for (int dj = 0; dj < 2; ++dj)
        for (bool yf : {false, true}) add(px, py, i0 + di, j0 + dj, yf);
  }
  std::stable_sort(cs.begin(), cs.end(), [](const Cand& a, const Cand& b) {
    return a.stub != b.stub ? a.stub < b.stub : a.dist < b.dist;
  });
  for (const auto& c : cs) {
    if (!maze.via_free(0, c.vx, c.vy, t.net)) continue;
    const Coord nx = g.x(c.n.ix), ny = g.y(c.n.iy);
    // The stub's corner: (nx, vy) along x first, (vx, ny) along y first.
    const Coord kx = c.y_first ? c.vx : nx, ky = c.y_first ? ny : c.vy;
    const Rect s1 = maze.wire_rect(1, c.vx, c.vy, kx, ky), s2 = maze.wire_rect(1, kx, ky, nx, ny);
    if (c.stub && (!maze.free("Metal2", s1, t.net) || !maze.free("Metal2", s2, t.net))) continue;
    maze.draw_via(0, c.vx, c.vy, t.net);
    if (c.stub) {
      maze.add("Metal2", s1, t.net);
      if (!(kx == nx && ky == ny)) maze.add("Metal2", s2, t.net);
    }
    nodes.push_back(c.n);
    return "";
  }
  return "no Via1 with a free stub to the routing grid on " + t.what + " (net " + t.net + ")";
}

struct Built;
void draw_cmim(Drawing& d, Built& b, const device::PCellUse& u, const frame::Frame& f, const rules::Table& rules, Coord W,
               std::vector<Term>& terms);

bool is_mos(const netlist::Device& dev) { return dev.model == "sg13_lv_nmos" || dev.model == "sg13_lv_pmos"; }
bool is_res(const netlist::Device& dev) { return dev.model == "rppd" || dev.model == "rsil"; }

struct Built {
  Drawing drawing;
  std::vector<gds::Library> pcells;
};

// A kit cap_cmim over the cell, on Metal5 (its bottom plate, on the frame's
// VEE) and TopMetal1 (its top plate), as the kit's PCell draws it; the cell's
// devices lie below on Metal1 to Metal3, so it takes Metal4 only at its two
// via stacks and Metal5 and TopMetal1 over its plates (the LEF's OBS).
//   - The bottom plate (the PCell's Metal5, the MIM grown by Mim_c) spans y
//     from two routing rows (0.96 um) above the cell's bottom edge, centred
//     in x with the top plate's pad; its Metal5 runs down a strap to a stack
//     Via4, Via3, Via2, Via1 onto the VEE rail at the strap's foot, whose
//     pads start at the cell's bottom edge.
//   - The top plate (the PCell's TopMetal1) is taken out to the right by a
//     TopMetal1 bar TM1_a (1.64 um) wide to a pad TM1_a square, held Mim_e
//     (0.60 um) from the MIM, and down a TopVia1 on a Metal5 island and a
//     stack Via4, Via3, Via2 to a Metal2 pad, the router's terminal of the
//     top plate's net, on the routing row 12.00 um (above the tracks).
// Every cut of a stack is drawn at its least size with 0.10 um of metal all
// round it (TopVia1: TV1_c in Metal5, TV1_d in TopMetal1), on a node of the
// routing grid.
void draw_cmim(Drawing& d, Built& b, const device::PCellUse& u, const frame::Frame& f, const rules::Table& rules, Coord W,
               std::vector<Term>& terms) {
  const Coord grid = f.pins.x_pitch, x_off = f.pins.x_offset;
  const Coord H = f.site.height;
  auto key = [&](const char* name) {
    const auto k = rules.layer(name);
    return gds::LayerKey{k.first, k.second};
  };
  const auto layers = u.lib.flatten(u.cell, {key("Metal5"), key("TopMetal1"), key("MIM")});
  auto box = [&](const char* name) {
    auto it = layers.find(key(name));
    if (it == layers.end() || it->second.empty()) fail("the PCell " + u.variant + " has no " + name);
    return it->second.bbox();  // PCell coordinates
  };
  const Rect plate = box("Metal5"), top = box("TopMetal1"), mim = box("MIM");
  const Coord row = grid;  // 0.48 um
  const Coord y_lo = 2 * row;
  const Coord tm1 = rules.nm("TM1_a"), mim_e = rules.nm("Mim_e");
  const Coord cut_n = rules.nm("Vn_a"), cut_1 = rules.nm("V1_a"), tv1 = rules.nm("TV1_a");
  const Coord enc = 100;  // metal around every stacked cut
  const Coord pad = std::max(cut_n, cut_1) + 2 * enc;
  if (plate.height() > H - 2 * y_lo)
    fail("the bottom plate of " + u.variant + " is " + std::to_string(plate.height()) + " nm tall; the frame leaves " +
         std::to_string(H - 2 * y_lo) + " nm (l at most " + std::to_string(H - 2 * y_lo - (plate.height() - mim.height())) + " nm)");
  // x: the plate, then the top plate's pad: its centre lies TM1_a / 2 + Mim_e
  // right of the MIM, on the grid.
  const Coord pad_off = tm1 / 2 + mim_e + (plate.x1 - mim.x1);  // from the plate's right edge, before snapping
  const Coord span = plate.width() + pad_off + grid + tm1 / 2;
  const Coord margin = f.site.width;
  if (span + 2 * margin > W)
    fail(u.variant + " needs " + std::to_string(span + 2 * margin) + " nm of the cell's width; the cell is " + std::to_string(W) + " nm wide");
  const Coord x_lo = layout::floor_to((W - span) / 2, geom::kGrid);
  gds::Trans t;
  t.origin = {x_lo - plate.x0, y_lo - plate.y0};
  d.place({u.cell, t, u.device});
  b.pcells.push_back(u.lib);
  const Rect P = plate.moved(t.origin.x, t.origin.y), T = top.moved(t.origin.x, t.origin.y), M = mim.moved(t.origin.x, t.origin.y);
  const std::string& vee = f.ring.net;
  const std::string& net = u.nets[0];
  auto square = [](Coord x, Coord y, Coord s) { return Rect{x - s / 2, y - s / 2, x + s / 2, y + s / 2}; };
  auto snap_up = [&](Coord x) { return x_off + ((x - x_off + grid - 1) / grid) * grid; };

  // Bottom plate to VEE: a stack at the first grid x inside the plate's
  // left part. Its pads span the first routing row from the cell's bottom
  // edge (0 to 0.48 um), so that a row flipped about X puts its own stack
  // against this one and the two join, where a gap under Mn_b would be a
  // notch; its cuts sit at the row's middle (0.24 um, inside the VEE rail),
  // so that a flipped neighbour's cuts lie a row apart, over the cuts'
  // spacing (V1_b, Vn_b).
  const auto* rail = f.rail(vee);
  if (!rail) fail("frame " + f.name + ": no rail for " + vee);
  const Coord xs = snap_up(P.x0 + pad / 2), ys = row / 2;
  if (rail->y1() < row || std::max<Coord>(0, rail->y0()) > ys - cut_1 / 2 - rules.nm("V1_c"))
    fail("frame " + f.name + ": the " + vee + " rail does not hold a Via1 at y " + std::to_string(ys) + " nm");
  if (row - std::max(cut_1, cut_n) < std::max(rules.nm("V1_b"), rules.nm("Vn_b")))
    fail("a routing row is too short to keep a flipped neighbour's cuts at their spacing");
  const Rect foot{xs - pad / 2, 0, xs + pad / 2, row};
  d.add("Via1", square(xs, ys, cut_1), vee);
  for (const char* m : {"Metal2", "Metal3", "Metal4"}) d.add(m, foot, vee);
  d.add("Via2", square(xs, ys, cut_n), vee);
  d.add("Via3", square(xs, ys, cut_n), vee);
  d.add("Via4", square(xs, ys, cut_n), vee);
  d.add("Metal5", {foot.x0, 0, foot.x1, P.y0 + pad}, vee);

  // Top plate to its net: the pad right of the MIM, on the routing row
  // 12.00 um, a bar from the top plate to it, and the stack down.
  const Coord xi = snap_up(P.x1 + pad_off - (plate.x1 - mim.x1));
  const Coord yi = 25 * row;
  if (yi + tm1 / 2 > T.y1 || yi - tm1 / 2 < T.y0)
    fail("the top plate of " + u.variant + " (y " + std::to_string(T.y0) + " to " + std::to_string(T.y1) +
         " nm) does not span the bar at y " + std::to_string(yi) + " nm");
  if (xi - tm1 / 2 < M.x1 + mim_e) fail("the top plate's pad comes within Mim_e of the MIM");
  if (xi + tm1 / 2 > W - margin) fail("the top plate's pad leaves the cell");
  d.add("TopMetal1", {T.x1 - tm1, yi - tm1 / 2, xi + tm1 / 2, yi + tm1 / 2}, net);
  d.add("TopVia1", square(xi, yi, tv1), net);
  const Coord island = std::max(tv1 + 2 * rules.nm("TV1_c"), pad);
  d.add("Metal5", square(xi, yi, island), net);
  if (xi - island / 2 - P.x1 < rules.nm("Mn_b")) fail("the top plate's Metal5 island comes within Mn_b of the bottom plate");
  d.add("Via4", square(xi, yi, cut_n), net);
  d.add("Via3", square(xi, yi, cut_n), net);
  d.add("Via2", square(xi, yi, cut_n), net);
  for (const char* m : {"Metal4", "Metal3", "Metal2"}) d.add(m, square(xi, yi, pad), net);
  const Rect m2 = square(xi, yi, pad);
  terms.push_back({net, m2, true, {xi, yi}, u.device + " top plate"});
}

// Fills b; on an error b holds the drawing as it stood (--debug-gds).
void build(Built& b, const netlist::Subckt& sc, const rules::Table& rules, const frame::Frame& f, const Options& o) {
  Drawing& d = b.drawing;
  const auto mr = device::MosRules::from(rules);
  const auto vr = route::ViaRules::from(rules);
  const std::string vee = f.ring.net;
  std::set<std::string> rail_nets, track_nets;
  for (const auto& r : f.rails) rail_nets.insert(r.net);
  for (const auto& t : f.tracks) track_nets.insert(t.net);
  // The rail along the cell's top edge (VCC in frame tall), on Metal1, if
  // the frame has one: the router may end a net on it.
  const frame::Line* top_rail = nullptr;
  for (const auto& r : f.rails)
    if (r.y_center == f.site.height && r.layer == "Metal1" && r.net != f.ring.net) top_rail = &r;
  auto where = [&](int line) { return sc.file + ":" + std::to_string(line) + ": "; };

  // Every rail and track of the frame is a port of every row cell, spelt as
  // the frame spells it (net names fold case in SPICE, not in LEF).
  std::set<std::string> ports(sc.ports.begin(), sc.ports.end());
  for (const auto& p : sc.ports)
    for (const auto* set : {&rail_nets, &track_nets})
      for (const auto& n : *set)
        if (p != n && lower(p) == lower(n))
          fail(where(sc.line) + ".subckt " + sc.name + ": port " + p + " is frame " + f.name + "'s " + n +
               "; spell it " + n);
  for (const auto* set : {&rail_nets, &track_nets})
    for (const auto& n : *set)
      if (!ports.count(n)) fail(where(sc.line) + ".subckt " + sc.name + " lacks port " + n + " of frame " + f.name);

  std::vector<device::MosSpec> mos;
  std::vector<device::PCellUse> loads;
  std::vector<Hbt> hbts;
  std::vector<device::PCellUse> caps;
  const auto m1key = rules.layer("Metal1");
  const auto m2key = rules.layer("Metal2");
  const auto activ_key = rules.layer("Activ");
  // Every parameter drawn or refused, and drawn lengths on the 5 nm grid,
  // at the parameter's own line, before any device is drawn or any PCell
  // variant is looked up (src/device/params.cpp).
  for (const auto& dev : sc.devices) device::check_params(dev);
  for (const auto& dev : sc.devices) {
    const std::string at = where(dev.line) + dev.name;
    if (is_mos(dev)) {
      if (dev.model != "sg13_lv_nmos") fail(at + ": " + dev.model + " has no row in frame " + f.name);
      device::MosSpec m;
      m.name = dev.name;
      m.where = at;
      m.w = to_nm(dev.num("w"), at + " w");
      m.l = to_nm(dev.num("l"), at + " l");
      m.ng = dev.count("ng", 1);
      m.d = dev.nets[0];
      m.g = dev.nets[1];
      m.s = dev.nets[2];
      m.b = dev.nets[3];
      if (m.b != vee) fail(at + ": body on " + m.b + "; an NMOS body is the substrate, tied to " + vee);
      if (rail_nets.count(m.g)) fail(at + ": a gate on a rail is not drawn");
      if (m.d == vee || (rail_nets.count(m.d) && m.d != vee) || (rail_nets.count(m.s) && m.s != vee))
        fail(at + ": only the source may sit on " + vee + " and no terminal on another rail");
      mos.push_back(m);
    } else if (is_res(dev)) {
      if (dev.nets[2] != vee) fail(at + ": resistor body on " + dev.nets[2] + "; it is the substrate, tied to " + vee);
      auto u = device::load_pcell(dev, o.pcells, sc.file, at, {m1key.first, m1key.second});
      if (u.metal1.size() != 2) fail(at + ": PCell " + u.variant + " has " + std::to_string(u.metal1.size()) + " Metal1 terminals, not 2");
      for (int k = 0; k < 2; ++k)
        if (dev.nets[k] == vee) fail(at + ": a load on " + vee + " is not drawn");
      loads.push_back(std::move(u));
    } else if (dev.model == "cap_cmim") {
      // Nets: PLUS (the top plate, TopMetal1), MINUS (the bottom plate, Metal5).
      if (dev.nets.size() != 2) fail(at + ": cap_cmim needs 2 nets (PLUS MINUS)");
      if (dev.nets[1] != vee) fail(at + ": the bottom plate (MINUS) on " + dev.nets[1] + "; it is drawn on " + vee + " only");
      if (rail_nets.count(dev.nets[0]) || track_nets.count(dev.nets[0]))
        fail(at + ": the top plate (PLUS) on " + dev.nets[0] + ", a rail or track of frame " + f.name + ", is not drawn");
      if (!caps.empty()) fail(at + ": a second cap_cmim in one cell is not drawn");
      caps.push_back(device::load_pcell(dev, o.pcells, sc.file, at, {m1key.first, m1key.second}));
    } else if (dev.model == "npn13G2") {
      // Nets: collector, base, emitter, substrate.
      if (dev.nets.size() != 4) fail(at + ": npn13G2 needs 4 nets (C B E substrate)");
      if (dev.nets[3] != vee) fail(at + ": substrate on " + dev.nets[3] + "; it is tied to " + vee + " by the guard ring");
      // A collector or base on the top rail (VCC in frame tall) is routed up
      // to it; an emitter on a rail, or a terminal on another rail, is not drawn.
      for (int k = 0; k < 3; ++k) {
        const std::string& n = dev.nets[k];
        if (!rail_nets.count(n)) continue;
        const std::string what = k == 0 ? "collector" : k == 1 ? "base" : "emitter";
        if (k == 2)
          fail(at + ": emitter on rail " + n + " is not drawn: synth routes an npn13G2 emitter (the PCell's Metal2) to a "
               "net of the cell only");
        if (!top_rail || n != top_rail->net)
          fail(at + ": " + what + " on rail " + n + " is not drawn: synth routes a collector or base to the top rail " +
               (top_rail ? top_rail->net : std::string("(frame " + f.name + " has none)")) + " only");
      }
      Hbt h;
      h.u = device::load_pcell(dev, o.pcells, sc.file, at, {m1key.first, m1key.second});
      auto layers = h.u.lib.flatten(h.u.cell, {{activ_key.first, activ_key.second}, {m2key.first, m2key.second}});
      const auto& act = layers[{activ_key.first, activ_key.second}];
      if (act.empty()) fail(at + ": PCell " + h.u.variant + " has no Activ ring");
      h.ring = act.bbox();
      for (const auto& piece : layers[{m2key.first, m2key.second}].pieces()) h.m2.push_back(geom::Region(piece).bbox());
      if (h.m2.size() != 1) fail(at + ": PCell " + h.u.variant + " has " + std::to_string(h.m2.size()) + " Metal2 pieces, not one emitter");
      if (h.u.metal1.size() < 3) fail(at + ": PCell " + h.u.variant + " has " + std::to_string(h.u.metal1.size()) + " Metal1 pieces, not base, emitter and collector");
      hbts.push_back(std::move(h));
    } else {
      fail(at + ": " + dev.model + " has no row in frame " + f.name);
    }
  }

  // Devices keep one site (0.48 um) from the cell's sides and from each
  // other: abutted neighbours' devices are then 0.96 um apart at least.
  const Coord pitch = f.pins.x_pitch;
  place::Rules pr{f.site.width, f.site.width, rules.nm("pSD_j"), pitch};
  const Coord end_width = sc.devices.empty() ? 2 * f.site.width : 0;
  place::RowPlan plan;
  std::vector<device::PCellUse> hbt_uses;
  std::vector<Rect> hbt_rings;
  for (const auto& h : hbts) {
    hbt_uses.push_back(h.u);
    hbt_rings.push_back(h.ring);
  }
  located(sc.file, where(sc.line) + ".subckt " + sc.name + " (frame " + o.frame + ")",
          [&] { plan = place::plan_rows(mos, mr, loads, hbt_uses, hbt_rings, f, pr, end_width); });
  const Coord W = plan.width;
  located(sc.file, where(sc.line) + ".subckt " + sc.name + " (frame " + o.frame + ")", [&] {
    draw_frame(d, f, W, rules.nm("pSD_c1"), sc.devices.empty() ? f.site.width / 2 : 0, rules.nm("Cnt_c"));
    if (sc.devices.empty()) draw_ring_end(d, f, f.site.width / 2);
    if (!hbts.empty()) draw_hbt_ring(d, f, plan, W);
  });

  // Terminals of the routed nets, in the order met: each device's metal
  // where the router may land (a Metal1 pad, reached by a Via1, or a Metal2
  // area, the emitter), with its net and a point it prefers.
  std::vector<Term> terms;
  const auto* vee_rail = f.rail(vee);

  for (size_t i = 0; i < mos.size(); ++i) {
    const auto& m = mos[i];
    located(sc.file, m.where + " (frame " + o.frame + ")", [&] {
      auto lay = device::draw_mos(d, m, mr, plan.mos_x[i], plan.mos_y);
      for (const auto& c : lay.columns) {
        Rect strip = c.metal;
        if (c.net == vee) {
          strip.y0 = vee_rail->y_center;  // down into the rail
          d.add("Metal1", strip, c.net);
          continue;
        }
        d.add("Metal1", strip, c.net);
        // Drains prefer a Via1 near the strip's top, sources near its bottom.
        terms.push_back({c.net, strip, false, {c.x, c.source ? strip.y0 : strip.y1}, m.name + (c.source ? " source" : " drain")});
      }
      const auto& st = lay.strap_metal;
      terms.push_back({m.g, st, false, {(st.x0 + st.x1) / 2, (st.y0 + st.y1) / 2}, m.name + " gate"});
    });
  }

  for (size_t i = 0; i < loads.size(); ++i) {
    const auto& u = loads[i];
    const auto& t = plan.load_t[i];
    located(sc.file, u.where + " (frame " + o.frame + ")", [&] {
      d.place({u.cell, t, u.device});
      b.pcells.push_back(u.lib);
      // Terminals after the turn, left to right: the first carries nets[0].
      std::vector<Rect> pads;
      for (const auto& p : u.metal1) pads.push_back(t.apply(p));
      std::sort(pads.begin(), pads.end());
      for (int k = 0; k < 2; ++k) {
        const auto& pad = pads[k];
        const std::string& net = u.nets[k];
        // The PCell's own terminal, copied into the drawing so that the own
        // checks and the router see it.
        d.add("Metal1", pad, net);
        if (rail_nets.count(net)) {
          const auto* rail = f.rail(net);
          if (rail->y_center < pad.y0) fail("a load tied to the lower rail is not drawn");
          d.add("Metal1", {pad.x0, pad.y0, pad.x1, rail->y_center}, net);
        } else {
          terms.push_back({net, pad, false, {(pad.x0 + pad.x1) / 2, (pad.y0 + pad.y1) / 2}, u.device + " pin " + std::to_string(k + 1)});
        }
      }
    });
  }

  for (size_t i = 0; i < hbts.size(); ++i) {
    const auto& h = hbts[i];
    const auto& t = plan.hbt_t[i];
    d.place({h.u.cell, t, h.u.device});
    b.pcells.push_back(h.u.lib);
    // The PCell's terminals, cell coordinates: the lowest Metal1 piece is
    // the base strip, the highest the collector strip, the ones between the
    // emitter's; the Metal2 piece is the emitter's.
    std::vector<Rect> m1;
    for (const auto& p : h.u.metal1) m1.push_back(t.apply(p));
    std::sort(m1.begin(), m1.end(), [](const Rect& x, const Rect& y) { return x.y0 < y.y0; });
    const std::string &nc = h.u.nets[0], &nb = h.u.nets[1], &ne = h.u.nets[2];
    for (size_t k = 0; k < m1.size(); ++k) d.add("Metal1", m1[k], k == 0 ? nb : k + 1 == m1.size() ? nc : ne);
    const Rect em = t.apply(h.m2.front());
    d.add("Metal2", em, ne);
    const Rect& base = m1.front();
    const Rect& coll = m1.back();
    terms.push_back({nb, base, false, {(base.x0 + base.x1) / 2, (base.y0 + base.y1) / 2}, h.u.device + " base"});
    terms.push_back({nc, coll, false, {(coll.x0 + coll.x1) / 2, (coll.y0 + coll.y1) / 2}, h.u.device + " collector"});
    terms.push_back({ne, em, true, {(em.x0 + em.x1) / 2, (em.y0 + em.y1) / 2}, h.u.device + " emitter"});
  }

  for (const auto& u : caps)
    located(sc.file, u.where + " (frame " + o.frame + ")", [&] { draw_cmim(d, b, u, f, rules, W, terms); });

  // The routing grid: x on the frame's pin grid, y on the same pitch (the
  // tracks' centres lie on it).
  route::MazeGrid g;
  g.x0 = f.pins.x_offset;
  g.px = pitch;
  g.nx = static_cast<int>((W - f.pins.x_offset + pitch - 1) / pitch);
  g.y0 = 0;
  g.py = pitch;
  g.ny = static_cast<int>(f.site.height / pitch) + 1;
  std::vector<route::MazeLayer> ml(3);
  const Coord wire = std::max(rules.nm("Mn_a"), rules.nm("M1_a"));
  ml[0] = {"Metal1", wire, rules.nm("M1_b"), true, true, std::vector<bool>(g.ny, true), 12};
  ml[1] = {"Metal2", rules.nm("Mn_a"), rules.nm("Mn_b"), true, true, std::vector<bool>(g.ny, true), 10};
  // Metal3 along x only, between the lowest and the highest track, on rows
  // that keep Mn_b from every track: the block router keeps off that band.
  ml[2] = {"Metal3", rules.nm("Mn_a"), rules.nm("Mn_b"), true, false, std::vector<bool>(g.ny, false), 15};
  {
    Coord tlo = f.tracks.front().y_center, thi = tlo;
    for (const auto& tr : f.tracks) {
      tlo = std::min(tlo, tr.y_center);
      thi = std::max(thi, tr.y_center);
    }
    for (int j = 0; j < g.ny; ++j) {
      const Coord y = g.y(j);
      bool ok = y > tlo && y < thi;
      for (const auto& tr : f.tracks)
        if (std::llabs(y - tr.y_center) < tr.width / 2 + rules.nm("Mn_b") + rules.nm("Mn_a") / 2) ok = false;
      ml[2].row_ok[j] = ok;
    }
  }
  route::PinSpec ps;
  ps.layer = f.pins.layer;
  ps.width = f.pins.width;
  ps.nodes = 3;
  ps.row_lo = static_cast<int>((f.pins.y_min + f.pins.width / 2 + pitch - 1) / pitch);
  ps.row_hi = static_cast<int>((f.pins.y_max - f.pins.width / 2) / pitch);
  const std::map<std::string, Coord> cuts = {{"Via1", rules.nm("V1_b")}, {"Via2", rules.nm("Vn_b")}};

  // Nets to route, in order of first terminal.
  std::vector<std::string> net_order;
  for (const auto& t : terms)
    if (std::find(net_order.begin(), net_order.end(), t.net) == net_order.end()) net_order.push_back(t.net);

  // Snapshot before routing: a failed attempt starts again from here.
  const Drawing before = d;
  std::string last;
  std::vector<std::string> order = net_order;
  // Tracks and the top rail first, then nets without a pin, then pin nets.
  auto klass = [&](const std::string& n) { return f.line(n) ? 0 : ports.count(n) ? 2 : 1; };
  std::stable_sort(order.begin(), order.end(), [&](const std::string& x, const std::string& y) { return klass(x) < klass(y); });
  bool routed = false;
  const size_t attempts = order.size() + 1;
  for (size_t attempt = 0; attempt < attempts && !routed; ++attempt) {
    d = before;
    route::Maze maze(d, vr, g, ml, cuts, ps);
    std::map<std::string, route::MazeNet> mnets;
    std::string failed;
    // Access stubs, in the order the terminals were met.
    for (const auto& t : terms) {
      auto& mn = mnets[t.net];
      mn.net = t.net;
      route::MazeTerminal mt;
      mt.what = t.what;
      std::string err = access(maze, vr, t, mt.nodes);
      if (!err.empty()) fail(where(sc.line) + ".subckt " + sc.name + ": " + err);
      mn.terminals.push_back(mt);
    }
    for (auto& [name, mn] : mnets) {
      if (top_rail && name == top_rail->net) {
        // The top rail: every Metal1 node whose wire lies inside the rail and
        // the cell, all joined already (the rail's Metal1).
        route::MazeTerminal mt;
        mt.what = "rail " + name;
        const Coord h = layout::ceil_to(ml[0].wire, 2 * geom::kGrid) / 2;
        const Coord ylo = top_rail->y0(), yhi = std::min(top_rail->y1(), f.site.height);
        for (int j = 0; j < g.ny; ++j)
          if (g.y(j) - h >= ylo && g.y(j) + h <= yhi)
            for (int i = 0; i < g.nx; ++i)
              if (g.x(i) - h >= 0 && g.x(i) + h <= W) mt.nodes.push_back({0, i, j});
        if (mt.nodes.empty()) fail("frame " + f.name + ": no routing grid node lies inside rail " + name);
        mn.terminals.push_back(mt);
      } else if (const auto* tr = f.track(name)) {
        if (tr->y_center % pitch) fail("frame " + f.name + ": track " + name + " off the routing grid");
        route::MazeTerminal mt;
        mt.kind = route::MazeTerminal::Track;
        mt.track_row = static_cast<int>(tr->y_center / pitch);
        mt.what = "track " + name;
        mn.terminals.push_back(mt);
      } else if (ports.count(name) && !rail_nets.count(name)) {
        route::MazeTerminal mt;
        mt.kind = route::MazeTerminal::Pin;
        mt.what = "pin " + name;
        mn.terminals.push_back(mt);
      }
    }
    for (const auto& name : order) {
      Rect pin;
      bool has_pin = !f.track(name) && !rail_nets.count(name) && ports.count(name);
      std::string err = maze.route(mnets[name], &pin);
      if (!err.empty()) {
        failed = name;
        last = err;
        break;
      }
      if (has_pin) {
        d.add(f.pins.layer + ".pin", pin, name);
        d.label(f.pins.layer, name, {(pin.x0 + pin.x1) / 2, (pin.y0 + pin.y1) / 2});
      }
    }
    if (failed.empty()) {
      maze.bridge();
      maze.grow_small("Metal1", rules.area_nm2("M1_d"));
      maze.grow_small("Metal2", rules.area_nm2("Mn_d"));
      maze.grow_small("Metal3", rules.area_nm2("Mn_d"));
      routed = true;
    } else {
      // The net that found no path goes first next time.
      order.erase(std::find(order.begin(), order.end(), failed));
      order.insert(order.begin(), failed);
    }
  }
  if (!routed)
    fail(where(sc.line) + ".subckt " + sc.name + ": the router joined no order of the nets in frame " + o.frame +
         " (" + std::to_string(attempts) + " orders tried; last: " + last + ")");
  // A port that is a frame line needs no route; any other port must have been routed.
  for (const auto& p : sc.ports)
    if (!rail_nets.count(p) && !track_nets.count(p) &&
        std::find(net_order.begin(), net_order.end(), p) == net_order.end())
      fail(where(sc.line) + "port " + p + " reaches no device");
}

std::string arg_value(const std::vector<std::string>& a, size_t& i) {
  if (i + 1 >= a.size()) fail("option " + a[i] + " needs a value");
  return a[++i];
}

}  // namespace

void synthesise(const Options& o) {
  if (o.netlist.empty() || o.rules.empty() || o.frame.empty() || o.out.empty())
    fail("usage: bexlay synth NETLIST.sp --rules RULES.json --frame FRAME.json --out OUT.gds [--pcells DIR] [--cell NAME] [--debug-gds PATH]");
  frame::Frame f = frame::read(o.frame);
  std::set<std::string> carried;
  for (const auto& l : f.rails) carried.insert(l.net);
  for (const auto& l : f.tracks) carried.insert(l.net);
  netlist::Netlist nl = netlist::read(o.netlist, carried);
  if (nl.subckts.empty()) fail(o.netlist + ": no .subckt");
  const netlist::Subckt* sc = o.cell.empty() ? &nl.subckts.back() : nl.find(o.cell);
  if (!sc) fail(o.netlist + ": no .subckt " + o.cell);
  rules::Table rules = rules::read_json(o.rules);
  Built b;
  try {
    build(b, *sc, rules, f, o);
  } catch (...) {
    if (!o.debug_gds.empty()) gds::write(b.drawing.to_gds(sc->name, rules, b.pcells), o.debug_gds);
    throw;
  }
  auto findings = own_checks(b.drawing, rules);
  if (!findings.empty() && !o.debug_gds.empty()) gds::write(b.drawing.to_gds(sc->name, rules, b.pcells), o.debug_gds);
  if (!findings.empty()) {
    std::string m = sc->name + ": " + std::to_string(findings.size()) + " own-check finding(s):";
    size_t shown = 0;
    for (const auto& x : findings) {
      if (++shown > 20) { m += "\n  ..."; break; }
      m += "\n  " + x.text();
    }
    fail(m);
  }
  gds::Library lib = b.drawing.to_gds(sc->name, rules, b.pcells);
  fs::path out(o.out);
  if (out.has_parent_path()) fs::create_directories(out.parent_path());
  fs::path tmp = out;
  tmp += ".tmp";
  gds::write(lib, tmp.string());
  fs::rename(tmp, out);
}

int cmd_synth(const std::vector<std::string>& args) {
  Options o;
  try {
    for (size_t i = 0; i < args.size(); ++i) {
      const auto& a = args[i];
      if (a == "--rules") o.rules = arg_value(args, i);
      else if (a == "--frame") o.frame = arg_value(args, i);
      else if (a == "--out") o.out = arg_value(args, i);
      else if (a == "--pcells") o.pcells = arg_value(args, i);
      else if (a == "--cell") o.cell = arg_value(args, i);
      else if (a == "--debug-gds") o.debug_gds = arg_value(args, i);
      else if (!a.empty() && a[0] == '-') fail("unknown option " + a);
      else if (o.netlist.empty()) o.netlist = a;
      else fail("one netlist only: " + a);
    }
    if (!o.frame.empty()) o.frame = frame::resolve(o.frame, ".");
  } catch (const std::exception& e) {
    std::cerr << "bexlay synth: " << e.what() << "\n";
    return 1;
  }
  // An output onto an input is refused before anything is written or removed.
  try {
    io::refuse_output_onto_input(o.out, {{"netlist", o.netlist}, {"rule table", o.rules}, {"frame", o.frame}});
  } catch (const std::exception& e) {
    std::cerr << "bexlay synth: " << e.what() << "\n";
    return 1;
  }
  try {
    synthesise(o);
  } catch (const std::exception& e) {
    std::cerr << "bexlay synth: " << e.what() << "\n";
    std::error_code ec;
    // A failed run leaves no output: neither the half-written file nor an
    // older GDS that could be taken for this run's.
    if (!o.out.empty()) {
      fs::remove(fs::path(o.out + ".tmp"), ec);
      fs::remove(fs::path(o.out), ec);
    }
    return 1;
  }
  return 0;
}

}  // namespace bx::synth
