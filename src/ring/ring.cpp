// The guard-ring check; see ring.hpp for what it judges and how.
#include "ring/ring.hpp"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

namespace bx::ring {

namespace fs = std::filesystem;
using geom::Point;
using geom::Region;

namespace {

std::string um(Coord nm) {
  std::string s = nm < 0 ? "-" : "";
  unsigned long long a = nm < 0 ? static_cast<unsigned long long>(-(nm + 1)) + 1 : static_cast<unsigned long long>(nm);
  char frac[8];
  std::snprintf(frac, sizeof frac, "%03llu", a % 1000);
  return s + std::to_string(a / 1000) + "." + frac;
}

std::string box(const Rect& r) {
  return "(" + um(r.x0) + ", " + um(r.y0) + ")-(" + um(r.x1) + ", " + um(r.y1) + ") um";
}

// Floor and ceiling of a / b for b > 0.
Coord fdiv(Coord a, Coord b) { return a >= 0 ? a / b : -((-a + b - 1) / b); }
Coord cdiv(Coord a, Coord b) { return -fdiv(-a, b); }

bool holds(const Rect& r, Point p) { return p.x >= r.x0 && p.x <= r.x1 && p.y >= r.y0 && p.y <= r.y1; }

// A raster of the zone: pixel (i, j) is the box [X0 + 5i, X0 + 5i + 5] x
// [Y0 + 5j, Y0 + 5j + 5].
struct Grid {
  Coord x0 = 0, y0 = 0;
  int nx = 0, ny = 0;
  size_t at(int i, int j) const { return static_cast<size_t>(j) * nx + i; }
  size_t size() const { return static_cast<size_t>(nx) * ny; }
  Rect pixels_to_nm(int i0, int j0, int i1, int j1) const {  // pixel range, i1 and j1 inclusive
    return {x0 + kPixel * i0, y0 + kPixel * j0, x0 + kPixel * (i1 + 1), y0 + kPixel * (j1 + 1)};
  }
};

// Summed-area table of a 0/1 raster; sum over pixels [i0, i1) x [j0, j1).
struct Sat {
  const Grid& g;
  std::vector<std::int32_t> s;
  Sat(const Grid& grid, const std::vector<std::uint8_t>& v) : g(grid), s(static_cast<size_t>(grid.nx + 1) * (grid.ny + 1), 0) {
    const size_t w = static_cast<size_t>(g.nx) + 1;
    for (int j = 0; j < g.ny; ++j) {
      std::int32_t row = 0;
      for (int i = 0; i < g.nx; ++i) {
        row += v[g.at(i, j)];
        s[(j + 1) * w + (i + 1)] = s[j * w + (i + 1)] + row;
      }
    }
  }
  std::int32_t sum(int i0, int j0, int i1, int j1) const {
    i0 = std::max(i0, 0); j0 = std::max(j0, 0);
    i1 = std::min(i1, g.nx); j1 = std::min(j1, g.ny);
    if (i0 >= i1 || j0 >= j1) return 0;
    const size_t w = static_cast<size_t>(g.nx) + 1;
    return s[j1 * w + i1] - s[j0 * w + i1] - s[j1 * w + i0] + s[j0 * w + i0];
  }
};

// Pixels wholly inside `r` (inner) or touched by it (outer), as [i0, i1) x [j0, j1).
struct PixRange {
  Coord i0, j0, i1, j1;
};
PixRange inner(const Grid& g, const Rect& r) {
  return {cdiv(r.x0 - g.x0, kPixel), cdiv(r.y0 - g.y0, kPixel), fdiv(r.x1 - g.x0, kPixel), fdiv(r.y1 - g.y0, kPixel)};
}
PixRange outer(const Grid& g, const Rect& r) {
  return {fdiv(r.x0 - g.x0, kPixel), fdiv(r.y0 - g.y0, kPixel), cdiv(r.x1 - g.x0, kPixel), cdiv(r.y1 - g.y0, kPixel)};
}

std::string join(const std::vector<std::string>& v, const std::string& sep) {
  std::string s;
  for (const auto& x : v) s += (s.empty() ? "" : sep) + x;
  return s;
}

}  // namespace

Params params_of(const frame::Frame& f) {
  Params p;
  p.width = f.ring.activ_width;
  p.band_offset = f.ring.psd_overhang;
  p.net = f.ring.net;
  return p;
}

Layers read_layers(const gds::Library& lib, const std::string& cell, const std::string& source) {
  if (!lib.find(cell)) {
    std::string tops = join(lib.top_cells(), " ");
    throw Error(source + ": no cell " + cell + " (top cells: " + (tops.empty() ? "none" : tops) + ")");
  }
  Layers l;
  try {
    auto flat = lib.flatten(cell, {kTrans, kActiv, kPsd, kMetal1, kCont});
    auto take = [&](const gds::LayerKey& k, Region& into) {
      auto it = flat.find(k);
      if (it != flat.end()) into = it->second;
    };
    take(kTrans, l.trans);
    take(kActiv, l.activ);
    take(kPsd, l.psd);
    take(kMetal1, l.metal1);
    take(kCont, l.cont);
    for (const auto& t : lib.flat_texts(cell))
      if (t.layer == kMetal1Pin || t.layer == kMetal1Text) l.texts.push_back(t);
  } catch (const gds::Error& e) {
    throw Error(source + ": " + e.what());
  }
  return l;
}

bool HbtVerdict::pass() const {
  if (!closed) return false;
  for (int c : contacts)
    if (c < 1) return false;
  return on_net;
}

std::string HbtVerdict::line(const std::string& cell, const Params& p) const {
  char at[96];
  std::snprintf(at, sizeof at, "(%.3f, %.3f) um", (trans.x0 + trans.x1) / 2000.0, (trans.y0 + trans.y1) / 2000.0);
  std::string s = "ring: " + cell + " HBT " + std::to_string(index) + " at " + at + " (TRANS centre): ";
  if (centre_in_g) return s + "OPEN: the ring band G covers the TRANS centre " + box(trans) + "; no enclosure";
  if (!closed) {
    if (open_at_border) return s + "OPEN: no gap found in the expected band; the inside reaches the zone's border at " + box(open_at);
    return s + "OPEN: gap or narrow place at " + box(open_at);
  }
  s += "closed, width >= " + um(p.width) + " um, contacts";
  const char* names = "LRBT";
  std::string missing;
  for (int k = 0; k < 4; ++k) {
    s += std::string(" ") + names[k] + std::to_string(contacts[k]);
    if (contacts[k] < 1) missing += names[k];
  }
  if (!missing.empty()) s += " (NO Cont on side " + missing + ")";
  s += on_net ? ", on " + p.net : ", NOT on " + p.net + ": " + net_problem;
  return s;
}

HbtVerdict judge_hbt(const Rect& T, const Layers& l, const Region& gr,
                     const std::vector<std::vector<Rect>>& metal1_pieces, const Params& p) {
  HbtVerdict v;
  v.trans = T;
  if (p.width <= 0) throw Error("ring width " + std::to_string(p.width) + " nm is not positive");

  // Zone and raster of G.
  Grid g;
  const Rect zone{fdiv(T.x0 - p.margin, kPixel) * kPixel, fdiv(T.y0 - p.margin, kPixel) * kPixel,
                  cdiv(T.x1 + p.margin, kPixel) * kPixel, cdiv(T.y1 + p.margin, kPixel) * kPixel};
  g.x0 = zone.x0;
  g.y0 = zone.y0;
  g.nx = static_cast<int>((zone.x1 - zone.x0) / kPixel);
  g.ny = static_cast<int>((zone.y1 - zone.y0) / kPixel);
  const size_t n = g.size();
  std::vector<std::uint8_t> G(n, 0);
  for (const Rect& r : gr.rects()) {
    if (!r.overlaps(zone)) continue;
    PixRange pr = inner(g, r);
    for (Coord j = std::max<Coord>(pr.j0, 0); j < std::min<Coord>(pr.j1, g.ny); ++j)
      for (Coord i = std::max<Coord>(pr.i0, 0); i < std::min<Coord>(pr.i1, g.nx); ++i) G[g.at(int(i), int(j))] = 1;
  }

  // Anchors: a k x k square about the pixel inside G.
  const int k = static_cast<int>(cdiv(p.width, kPixel));
  const int h = k / 2;
  std::vector<std::uint8_t> E(n, 0);
  {
    Sat sg(g, G);
    for (int j = h; j - h + k <= g.ny; ++j)
      for (int i = h; i - h + k <= g.nx; ++i)
        if (sg.sum(i - h, j - h, i - h + k, j - h + k) == k * k) E[g.at(i, j)] = 1;
  }

  // Flood from the TRANS centre.
  const int ci = static_cast<int>(fdiv((T.x0 + T.x1) / 2 - g.x0, kPixel));
  const int cj = static_cast<int>(fdiv((T.y0 + T.y1) / 2 - g.y0, kPixel));
  if (E[g.at(ci, cj)]) {
    v.centre_in_g = true;
    return v;
  }
  std::vector<std::uint8_t> F(n, 0);
  std::vector<int> queue;
  queue.reserve(n / 4);
  bool leaks = false;
  int bi0 = g.nx, bj0 = g.ny, bi1 = -1, bj1 = -1;  // F's pixels on the border
  F[g.at(ci, cj)] = 1;
  queue.push_back(static_cast<int>(g.at(ci, cj)));
  for (size_t q = 0; q < queue.size(); ++q) {
    const int i = queue[q] % g.nx, j = queue[q] / g.nx;
    if (i == 0 || j == 0 || i == g.nx - 1 || j == g.ny - 1) {
      leaks = true;
      bi0 = std::min(bi0, i); bj0 = std::min(bj0, j); bi1 = std::max(bi1, i); bj1 = std::max(bj1, j);
    }
    const int di[4] = {1, -1, 0, 0}, dj[4] = {0, 0, 1, -1};
    for (int d = 0; d < 4; ++d) {
      const int a = i + di[d], b = j + dj[d];
      if (a < 0 || b < 0 || a >= g.nx || b >= g.ny) continue;
      const size_t x = g.at(a, b);
      if (F[x] || E[x]) continue;
      F[x] = 1;
      queue.push_back(static_cast<int>(x));
    }
  }

  if (leaks) {
    // O: pixels covered by an anchor's square; p in S(a) iff a in [p+h-k+1, p+h].
    Sat se(g, E);
    const Rect bout = T.bloated(p.band_offset + p.width), bin = T.bloated(p.band_offset);
    auto in_band = [&](int i, int j) {
      Rect px = g.pixels_to_nm(i, j, i, j);
      return bout.contains(px) && !px.overlaps(bin);
    };
    auto free_band = [&](int i, int j) {
      return in_band(i, j) && se.sum(i + h - k + 1, j + h - k + 1, i + h + 1, j + h + 1) == 0;
    };
    std::vector<std::uint8_t> seen(n, 0);
    bool found = false;
    Rect best;
    for (size_t s = 0; s < n; ++s) {
      if (!F[s] || seen[s]) continue;
      const int si = static_cast<int>(s % g.nx), sj = static_cast<int>(s / g.nx);
      if (!free_band(si, sj)) continue;
      // The piece of B minus O through this flood pixel.
      int i0 = si, j0 = sj, i1 = si, j1 = sj;
      std::vector<int> st{static_cast<int>(s)};
      seen[s] = 1;
      while (!st.empty()) {
        const int x = st.back();
        st.pop_back();
        const int i = x % g.nx, j = x / g.nx;
        i0 = std::min(i0, i); j0 = std::min(j0, j); i1 = std::max(i1, i); j1 = std::max(j1, j);
        const int di[4] = {1, -1, 0, 0}, dj[4] = {0, 0, 1, -1};
        for (int d = 0; d < 4; ++d) {
          const int a = i + di[d], b = j + dj[d];
          if (a < 0 || b < 0 || a >= g.nx || b >= g.ny) continue;
          const size_t y = g.at(a, b);
          if (seen[y] || !free_band(a, b)) continue;
          seen[y] = 1;
          st.push_back(static_cast<int>(y));
        }
      }
      Rect r = g.pixels_to_nm(i0, j0, i1, j1);
      if (!found || r.y0 < best.y0 || (r.y0 == best.y0 && r.x0 < best.x0)) best = r;
      found = true;
    }
    if (found) {
      v.open_at = best;
    } else {
      v.open_at = g.pixels_to_nm(bi0, bj0, bi1, bj1);
      v.open_at_border = true;
    }
    return v;
  }
  v.closed = true;

  // The loop: pieces of E (8-connected) that touch F.
  std::vector<std::uint8_t> L(n, 0);
  std::vector<Point> reps;  // one point of each loop piece, inside its squares
  for (size_t s = 0; s < n; ++s) {
    if (!E[s] || L[s]) continue;
    const int si = static_cast<int>(s % g.nx), sj = static_cast<int>(s / g.nx);
    bool touches = (si > 0 && F[s - 1]) || (si + 1 < g.nx && F[s + 1]) || (sj > 0 && F[s - g.nx]) ||
                   (sj + 1 < g.ny && F[s + g.nx]);
    if (!touches) continue;
    reps.push_back({g.x0 + kPixel * si + kPixel / 2, g.y0 + kPixel * sj + kPixel / 2});
    std::vector<int> st{static_cast<int>(s)};
    L[s] = 1;
    while (!st.empty()) {
      const int x = st.back();
      st.pop_back();
      const int i = x % g.nx, j = x / g.nx;
      for (int dj = -1; dj <= 1; ++dj)
        for (int di = -1; di <= 1; ++di) {
          const int a = i + di, b = j + dj;
          if (a < 0 || b < 0 || a >= g.nx || b >= g.ny) continue;
          const size_t y = g.at(a, b);
          if (L[y] || !E[y]) continue;
          L[y] = 1;
          st.push_back(static_cast<int>(y));
        }
    }
  }

  // Contacts inside the loop's squares, per side.
  {
    Sat sl(g, L);
    auto in_q = [&](int i, int j) { return sl.sum(i + h - k + 1, j + h - k + 1, i + h + 1, j + h + 1) > 0; };
    std::vector<Rect> conts = l.cont.rects();
    std::sort(conts.begin(), conts.end());
    conts.erase(std::unique(conts.begin(), conts.end()), conts.end());
    for (const Rect& c : conts) {
      if (!zone.contains(c)) continue;
      PixRange pr = outer(g, c);
      bool inside = true;
      for (Coord j = pr.j0; j < pr.j1 && inside; ++j)
        for (Coord i = pr.i0; i < pr.i1 && inside; ++i)
          if (i < 0 || j < 0 || i >= g.nx || j >= g.ny || !in_q(int(i), int(j))) inside = false;
      if (!inside) continue;
      const bool in_y = c.y0 >= T.y0 && c.y1 <= T.y1;
      const bool in_x = c.x0 >= T.x0 && c.x1 <= T.x1;
      if (in_y && c.x1 <= T.x0) ++v.contacts[kLeft];
      if (in_y && c.x0 >= T.x1) ++v.contacts[kRight];
      if (in_x && c.y1 <= T.y0) ++v.contacts[kBelow];
      if (in_x && c.y0 >= T.y1) ++v.contacts[kAbove];
    }
  }

  // Net: every Metal1 piece holding part of the loop carries the ring net's text only.
  std::set<size_t> pieces;
  bool off_metal = false;
  for (const Point& r : reps) {
    bool hit = false;
    for (size_t m = 0; m < metal1_pieces.size() && !hit; ++m)
      for (const Rect& x : metal1_pieces[m])
        if (holds(x, r)) {
          pieces.insert(m);
          hit = true;
          break;
        }
    if (!hit) off_metal = true;
  }
  std::vector<std::string> problems;
  if (off_metal || pieces.empty()) problems.push_back("part of the loop lies on no Metal1 piece");
  for (size_t m : pieces) {
    std::set<std::string> names;
    for (const auto& t : l.texts)
      for (const Rect& x : metal1_pieces[m])
        if (holds(x, t.at)) {
          names.insert(t.text);
          break;
        }
    Rect bb = metal1_pieces[m].front();
    for (const Rect& x : metal1_pieces[m])
      bb = {std::min(bb.x0, x.x0), std::min(bb.y0, x.y0), std::max(bb.x1, x.x1), std::max(bb.y1, x.y1)};
    std::vector<std::string> others;
    for (const auto& nm : names)
      if (nm != p.net) others.push_back(nm);
    if (!names.count(p.net)) {
      problems.push_back("the loop's Metal1 piece " + box(bb) + " holds no " + p.net + " text on 8/2 or 8/25" +
                         (others.empty() ? std::string() : " (it holds " + join(others, ", ") + ")"));
    } else if (!others.empty()) {
      problems.push_back("the loop's Metal1 piece " + box(bb) + " holds " + p.net + " and also " + join(others, ", "));
    }
  }
  v.on_net = problems.empty();
  v.net_problem = join(problems, "; ");
  return v;
}

Verdict judge(const gds::Library& lib, const std::string& cell, const Params& p, std::int64_t netlist_hbts,
              const std::string& source_in) {
  const std::string source = source_in.empty() ? cell + ".gds" : source_in;
  Verdict out;
  out.cell = cell;
  out.netlist_hbts = netlist_hbts;
  Layers l = read_layers(lib, cell, source);

  std::vector<Rect> trans;
  for (const auto& piece : l.trans.pieces()) {
    Rect bb = piece.front();
    for (const Rect& x : piece)
      bb = {std::min(bb.x0, x.x0), std::min(bb.y0, x.y0), std::max(bb.x1, x.x1), std::max(bb.y1, x.y1)};
    trans.push_back(bb);
  }
  std::sort(trans.begin(), trans.end(), [](const Rect& a, const Rect& b) {
    return a.x0 != b.x0 ? a.x0 < b.x0 : a.y0 != b.y0 ? a.y0 < b.y0 : a < b;
  });

  std::vector<std::string> faults;
  if (!trans.empty()) {
    const Region g = l.activ.intersected(l.psd).intersected(l.metal1);
    const auto m1 = l.metal1.pieces();
    std::vector<std::string> open, cont, net;
    for (size_t i = 0; i < trans.size(); ++i) {
      HbtVerdict v = judge_hbt(trans[i], l, g, m1, p);
      v.index = static_cast<int>(i) + 1;
      out.lines.push_back(v.line(cell, p));
      const std::string id = std::to_string(v.index);
      if (!v.closed) open.push_back(id);
      else {
        if (*std::min_element(v.contacts.begin(), v.contacts.end()) < 1) cont.push_back(id);
        if (!v.on_net) net.push_back(id);
      }
      out.hbts.push_back(std::move(v));
    }
    if (!open.empty()) faults.push_back("ring open at HBT " + join(open, ", "));
    if (!cont.empty()) faults.push_back("a side without Cont at HBT " + join(cont, ", "));
    if (!net.empty()) faults.push_back("ring not on " + p.net + " at HBT " + join(net, ", "));
  }
  if (netlist_hbts != static_cast<std::int64_t>(trans.size()))
    faults.insert(faults.begin(), "the netlist has " + std::to_string(netlist_hbts) + " npn13G2, the GDS " +
                                      std::to_string(trans.size()) + " TRANS (26/0) piece(s)");
  out.pass = faults.empty();
  if (out.pass && trans.empty())
    out.lines.push_back("ring: " + cell + " PASS (0 HBTs): no npn13G2 in the netlist and no TRANS (26/0) in the GDS");
  else if (out.pass)
    out.lines.push_back("ring: " + cell + " PASS (" + std::to_string(trans.size()) + " HBTs)");
  else
    out.lines.push_back("ring: " + cell + " FAIL (" + join(faults, "; ") + ")");
  return out;
}

std::int64_t count_npn(const netlist::Netlist& nl, const std::string& cell) {
  std::function<std::int64_t(const std::string&, int)> count = [&](const std::string& name, int depth) -> std::int64_t {
    if (depth > 64) throw Error(nl.file + ": .subckt calls nest deeper than 64 (a loop?) at " + name);
    const netlist::Subckt* sc = nl.find(name);
    if (!sc) throw Error(nl.file + ": no .subckt " + name);
    std::int64_t total = 0;
    for (const auto& d : sc->devices) {
      const std::int64_t m = d.count("m", 1);
      if (d.is_subckt_call) total += m * count(d.model, depth + 1);
      else if (d.model == "npn13G2") total += m;
    }
    return total;
  };
  return count(cell, 0);
}

Verdict run(const Options& o) {
  if (o.gds.empty() || o.frame.empty() || o.netlist.empty())
    throw Error("usage: bexlay ring CELL.gds --frame tall|FILE --netlist cells/CELL.sp [--cell NAME]");
  std::error_code ec;
  if (!fs::is_regular_file(o.gds, ec)) throw Error(o.gds + ": no such GDS file");
  const frame::Frame f = frame::read(frame::resolve(o.frame, "."));
  if (!fs::is_regular_file(o.netlist, ec)) throw Error(o.netlist + ": no such netlist file");
  std::set<std::string> carried;
  for (const auto& x : f.rails) carried.insert(x.net);
  for (const auto& x : f.tracks) carried.insert(x.net);
  const netlist::Netlist nl = netlist::read(o.netlist, carried);
  const std::string cell = o.cell.empty() ? fs::path(o.gds).stem().string() : o.cell;
  const gds::Library lib = gds::read(o.gds);
  if (lib.cells.empty()) throw Error(o.gds + ": the library holds no cell");
  if (!lib.find(cell)) {
    std::string tops = join(lib.top_cells(), " ");
    throw Error(o.gds + ": no cell " + cell + " (top cells: " + (tops.empty() ? "none" : tops) + "); name it with --cell");
  }
  const std::int64_t n = count_npn(nl, cell);
  return judge(lib, cell, params_of(f), n, o.gds);
}

int cmd_ring(const std::vector<std::string>& args) {
  Options o;
  const char* usage = "usage: bexlay ring CELL.gds --frame tall|FILE --netlist cells/CELL.sp [--cell NAME]";
  try {
    for (size_t i = 0; i < args.size(); ++i) {
      const std::string& a = args[i];
      auto value = [&]() -> std::string {
        if (i + 1 >= args.size()) throw Error(a + " needs a value");
        return args[++i];
      };
      std::string* into = nullptr;
      if (a == "--frame") into = &o.frame;
      else if (a == "--netlist") into = &o.netlist;
      else if (a == "--cell") into = &o.cell;
      else if (!a.empty() && a[0] == '-') throw Error("unknown option " + a);
      if (into) {
        if (!into->empty()) throw Error(a + " given twice");
        *into = value();
        if (into->empty()) throw Error(a + " is empty");
      } else if (o.gds.empty()) {
        o.gds = a;
      } else {
        throw Error("one GDS only: " + a);
      }
    }
    if (o.gds.empty() || o.frame.empty() || o.netlist.empty()) {
      std::cerr << "bexlay ring: " << usage << "\n";
      return 2;
    }
    Verdict v = run(o);
    for (const auto& line : v.lines) std::cout << line << "\n";
    std::cout.flush();
    return v.pass ? 0 : 1;
  } catch (const std::exception& e) {
    std::cerr << "bexlay ring: cannot judge: " << e.what() << "\n";
    return 2;
  }
}

}  // namespace bx::ring
