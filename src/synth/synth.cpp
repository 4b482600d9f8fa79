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
#include "device/pcell.hpp"
#include "gds/gds.hpp"
#include "frame/frame.hpp"
#include "io/paths.hpp"
#include "netlist/netlist.hpp"
#include "place/place.hpp"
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
// psd_out: how far the full-width pSD runs past each cell side, so that it
// encloses the tie and ring Activ, which stop at the sides (pSD.c1).
void draw_frame(Drawing& d, const frame::Frame& f, Coord W, Coord psd_out) {
  d.add("prBoundary.boundary", {0, 0, W, f.site.height});
  for (const auto& r : f.rails) {
    Rect m{0, r.y0(), W, r.y1()};
    d.add(r.layer, m, r.net);
    d.add(r.layer + ".pin", m, r.net);
    d.label(r.layer, r.net, {W / 2, r.y_center});
  }
  const auto& t = f.rail_tie;
  d.add("Activ", {0, t.y_center - t.activ_height / 2, W, t.y_center + t.activ_height / 2}, t.net);
  d.add("pSD", {-psd_out, t.y_center - t.psd_height / 2, W + psd_out, t.y_center + t.psd_height / 2});
  for (Coord x = t.cont_x_offset; x + t.cont_size <= W; x += t.cont_pitch)
    d.add("Cont", {x, t.y_center - t.cont_size / 2, x + t.cont_size, t.y_center + t.cont_size / 2}, t.net);
  const auto& g = f.ring;
  for (Coord y : g.rows) {
    d.add("Activ", {0, y - g.activ_width / 2, W, y + g.activ_width / 2}, g.net);
    d.add("pSD", {-psd_out, y - g.activ_width / 2 - g.psd_overhang, W + psd_out, y + g.activ_width / 2 + g.psd_overhang});
    Rect m{0, y - g.metal1_width / 2, W, y + g.metal1_width / 2};
    d.add("Metal1", m, g.net);
    d.add("Metal1.pin", m, g.net);
    d.label("Metal1", g.net, {W / 2, y});
    for (Coord x = g.cont_x_offset; x + g.cont_size <= W; x += g.cont_pitch)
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
  d.add("pSD", {std::max<Coord>(0, x0 - g.psd_overhang), lo - g.psd_overhang, x0 + w + g.psd_overhang,
                hi + g.psd_overhang});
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

bool is_mos(const netlist::Device& dev) { return dev.model == "sg13_lv_nmos" || dev.model == "sg13_lv_pmos"; }
bool is_res(const netlist::Device& dev) { return dev.model == "rppd" || dev.model == "rsil"; }

struct Built {
  Drawing drawing;
  std::vector<gds::Library> pcells;
};

Built build(const netlist::Subckt& sc, const rules::Table& rules, const frame::Frame& f, const Options& o) {
  Built b;
  Drawing& d = b.drawing;
  const auto mr = device::MosRules::from(rules);
  const auto vr = route::ViaRules::from(rules);
  const std::string vee = f.ring.net;
  std::set<std::string> rail_nets, track_nets;
  for (const auto& r : f.rails) rail_nets.insert(r.net);
  for (const auto& t : f.tracks) track_nets.insert(t.net);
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
  const auto m1key = rules.layer("Metal1");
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
      if (dev.count("m", 1) != 1) fail(at + ": m other than 1 is not drawn; use ng");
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
      if (dev.count("m", 1) != 1) fail(at + ": m other than 1 is not drawn");
      auto u = device::load_pcell(dev, o.pcells, sc.file, at, {m1key.first, m1key.second});
      if (u.metal1.size() != 2) fail(at + ": PCell " + u.variant + " has " + std::to_string(u.metal1.size()) + " Metal1 terminals, not 2");
      for (int k = 0; k < 2; ++k)
        if (dev.nets[k] == vee) fail(at + ": a load on " + vee + " is not drawn");
      loads.push_back(std::move(u));
    } else if (dev.model == "npn13G2") {
      fail(at + ": npn13G2 in the ring row is not built yet (it comes with cmux2_x1)");
    } else {
      fail(at + ": " + dev.model + " has no row in frame " + f.name);
    }
  }

  // Devices keep one site (0.48 um) from the cell's sides and from each
  // other: abutted neighbours' devices are then 0.96 um apart at least.
  place::Rules pr{f.site.width, f.site.width, rules.nm("pSD_j")};
  const Coord end_width = sc.devices.empty() ? 2 * f.site.width : 0;
  place::RowPlan plan;
  located(sc.file, where(sc.line) + ".subckt " + sc.name + " (frame " + o.frame + ")",
          [&] { plan = place::plan_rows(mos, mr, loads, f, pr, end_width); });
  const Coord W = plan.width;
  located(sc.file, where(sc.line) + ".subckt " + sc.name + " (frame " + o.frame + ")", [&] {
    draw_frame(d, f, W, rules.nm("pSD_c1"));
    if (sc.devices.empty()) draw_ring_end(d, f, f.site.width / 2);
  });

  std::map<std::string, route::NetRoute> nets;
  auto reach = [&](const std::string& net, route::Access a) {
    auto& n = nets[net];
    n.net = net;
    n.points.push_back(a);
  };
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
        // Drains land a Via1 near the strip's top, sources near its bottom, so
        // that a device with both on signal nets keeps their Metal2 apart; on a
        // short strip both land at its middle.
        const Coord mid = (strip.y0 + strip.y1) / 2;
        Coord y = c.source ? std::min(strip.y0 + 300, mid) : std::max(strip.y1 - 300, mid);
        reach(c.net, {c.x, floor_to(y, geom::kGrid), true, m.name + (c.source ? " source" : " drain")});
      }
      Coord gy = (lay.strap_metal.y0 + lay.strap_metal.y1) / 2;
      Coord gx = floor_to((lay.strap_metal.x0 + lay.strap_metal.x1) / 2, geom::kGrid);
      reach(m.g, {gx, floor_to(gy, geom::kGrid), true, m.name + " gate"});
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
        // checks see the Metal1 that lands on it as one piece with it.
        d.add("Metal1", pad, net);
        Coord cx = floor_to((pad.x0 + pad.x1) / 2, geom::kGrid), cy = floor_to((pad.y0 + pad.y1) / 2, geom::kGrid);
        if (rail_nets.count(net)) {
          const auto* rail = f.rail(net);
          if (rail->y_center < cy) fail("a load tied to the lower rail is not drawn");
          d.add("Metal1", {pad.x0, pad.y0, pad.x1, rail->y_center}, net);
        } else {
          reach(net, {cx, cy, true, u.device + " pin " + std::to_string(k + 1)});
        }
      }
    });
  }

  // One trunk per routed net, on the pin grid. Nets with more points go
  // first; each takes the free position nearest to its points whose trunk,
  // jogs and vias keep their spacing to everything of other nets drawn so
  // far (route::clashes).
  const auto& pins = f.pins;
  const std::map<std::string, Coord> space = {{"Metal1", rules.nm("M1_b")}, {"Metal2", rules.nm("Mn_b")},
                                               {"Metal3", rules.nm("Mn_b")}, {"Via1", rules.nm("V1_b")},
                                               {"Via2", rules.nm("Vn_b")}};
  std::vector<route::NetRoute*> order;
  for (auto& [name, n] : nets)
    if (!rail_nets.count(name)) order.push_back(&n);
  // Every access point's Via1 is fixed by its device: draw them all first,
  // so that no trunk is chosen over another net's via.
  for (auto* np : order)
    for (auto& p : np->points)
      if (p.on_metal1) {
        route::draw_via1(d, vr, p.x, p.y, np->net);
        p.on_metal1 = false;
      }
  std::stable_sort(order.begin(), order.end(),
                   [](const route::NetRoute* a, const route::NetRoute* b) { return a->points.size() > b->points.size(); });
  for (auto* np : order) {
    auto& n = *np;
    const std::string& name = n.net;
    if (const auto* tr = f.track(name)) n.via2_at_y.push_back(tr->y_center);
    const bool pin = !f.track(name) && ports.count(name);
    if (pin) n.reach.push_back({pins.y_min, pins.y_max});
    std::vector<std::pair<Coord, Coord>> candidates;  // (cost, x)
    for (Coord x = pins.x_offset; x + pins.width / 2 <= W; x += pins.x_pitch) {
      Coord cost = 0;
      for (const auto& p : n.points) cost += std::llabs(p.x - x);
      candidates.push_back({cost, x});
    }
    std::sort(candidates.begin(), candidates.end());
    bool routed = false;
    std::string last;
    for (const auto& [cost, x] : candidates) {
      n.trunk_x = x;
      Drawing mine;
      route::route_net(mine, vr, n);  // the trunk covers the pin span (n.reach)
      auto clash = route::clashes(mine, d, space);
      if (!clash.empty()) {
        last = clash;
        continue;
      }
      route::route_net(d, vr, n);
      if (pin) {
        d.add(pins.layer + ".pin", {x - pins.width / 2, pins.y_min, x + pins.width / 2, pins.y_max}, name);
        d.label(pins.layer, name, {x, (pins.y_min + pins.y_max) / 2});
      }
      routed = true;
      break;
    }
    if (!routed) {
      std::string who;
      for (const auto& p : n.points) who += (who.empty() ? "" : ", ") + p.what;
      fail(where(sc.line) + ".subckt " + sc.name + ": no Metal2 trunk position for net " + name + " (" + who +
           ") keeps its spacing in frame " + o.frame + " (last: " + last + ")");
    }
  }
  // A port that is a frame line needs no route; any other port must have been routed.
  for (const auto& p : sc.ports)
    if (!rail_nets.count(p) && !track_nets.count(p) && !nets.count(p))
      fail(where(sc.line) + "port " + p + " reaches no device");
  return b;
}

std::string arg_value(const std::vector<std::string>& a, size_t& i) {
  if (i + 1 >= a.size()) fail("option " + a[i] + " needs a value");
  return a[++i];
}

}  // namespace

void synthesise(const Options& o) {
  if (o.netlist.empty() || o.rules.empty() || o.frame.empty() || o.out.empty())
    fail("usage: bexlay synth NETLIST.sp --rules RULES.json --frame FRAME.json --out OUT.gds [--pcells DIR] [--cell NAME]");
  frame::Frame f = frame::read(o.frame);
  std::set<std::string> carried;
  for (const auto& l : f.rails) carried.insert(l.net);
  for (const auto& l : f.tracks) carried.insert(l.net);
  netlist::Netlist nl = netlist::read(o.netlist, carried);
  if (nl.subckts.empty()) fail(o.netlist + ": no .subckt");
  const netlist::Subckt* sc = o.cell.empty() ? &nl.subckts.back() : nl.find(o.cell);
  if (!sc) fail(o.netlist + ": no .subckt " + o.cell);
  rules::Table rules = rules::read_json(o.rules);
  Built b = build(*sc, rules, f, o);
  auto findings = own_checks(b.drawing, rules);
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
