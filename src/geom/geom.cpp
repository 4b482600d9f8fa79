// Integer rectangles and rectilinear polygons; see geom.hpp.
//
// Booleans work on horizontal slabs: the y coordinates of all input rects cut
// the plane into slabs, each slab's cross-section is a sorted list of disjoint
// x intervals, and equal intervals of consecutive slabs are joined into one
// maximal strip. Output is sorted by (y0, x0), so it depends only on the union,
// not on the order of the input rects.
#include "geom/geom.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <map>
#include <numeric>
#include <sstream>
#include <tuple>
#include <utility>

namespace bx::geom {

// ---------------------------------------------------------------- Rect

Rect Rect::from_center(Coord cx, Coord cy, Coord w, Coord h) {
  Rect r;
  r.x0 = cx - w / 2;
  r.y0 = cy - h / 2;
  r.x1 = r.x0 + w;
  r.y1 = r.y0 + h;
  return r;
}

bool Rect::overlaps(const Rect& o) const {
  return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1;
}

bool Rect::touches(const Rect& o) const {
  Coord ix = std::min(x1, o.x1) - std::max(x0, o.x0);
  Coord iy = std::min(y1, o.y1) - std::max(y0, o.y0);
  return ix >= 0 && iy >= 0 && (ix > 0 || iy > 0);
}

bool Rect::contains(const Rect& o) const {
  return o.x0 >= x0 && o.x1 <= x1 && o.y0 >= y0 && o.y1 <= y1;
}

bool Rect::on_grid(Coord grid) const {
  return x0 % grid == 0 && y0 % grid == 0 && x1 % grid == 0 && y1 % grid == 0;
}

bool Rect::operator<(const Rect& o) const {
  return std::tie(x0, y0, x1, y1) < std::tie(o.x0, o.y0, o.x1, o.y1);
}

namespace {

Coord gap_x(const Rect& a, const Rect& b) { return std::max<Coord>(0, std::max(a.x0 - b.x1, b.x0 - a.x1)); }
Coord gap_y(const Rect& a, const Rect& b) { return std::max<Coord>(0, std::max(a.y0 - b.y1, b.y0 - a.y1)); }

// Squared Euclidean distance between the closest points of a and b.
Coord dist2(const Rect& a, const Rect& b) {
  Coord dx = gap_x(a, b), dy = gap_y(a, b);
  return dx * dx + dy * dy;
}

// The box between the closest points of a and b (the gap, or the shared
// stretch where they overlap in one axis).
Rect gap_box(const Rect& a, const Rect& b) {
  Rect g;
  if (a.x1 <= b.x0) { g.x0 = a.x1; g.x1 = b.x0; }
  else if (b.x1 <= a.x0) { g.x0 = b.x1; g.x1 = a.x0; }
  else { g.x0 = std::max(a.x0, b.x0); g.x1 = std::min(a.x1, b.x1); }
  if (a.y1 <= b.y0) { g.y0 = a.y1; g.y1 = b.y0; }
  else if (b.y1 <= a.y0) { g.y0 = b.y1; g.y1 = a.y0; }
  else { g.y0 = std::max(a.y0, b.y0); g.y1 = std::min(a.y1, b.y1); }
  return g;
}

}  // namespace

double distance(const Rect& a, const Rect& b) {
  return std::sqrt(static_cast<double>(dist2(a, b)));
}

// ---------------------------------------------------------------- Polygon

Rect Polygon::bbox() const {
  if (pts.empty()) return {};
  Rect r{pts[0].x, pts[0].y, pts[0].x, pts[0].y};
  for (const Point& p : pts) {
    r.x0 = std::min(r.x0, p.x);
    r.y0 = std::min(r.y0, p.y);
    r.x1 = std::max(r.x1, p.x);
    r.y1 = std::max(r.y1, p.y);
  }
  return r;
}

namespace {
Coord signed_area2(const std::vector<Point>& pts) {
  Coord a = 0;
  for (size_t i = 0; i < pts.size(); ++i) {
    const Point& p = pts[i];
    const Point& q = pts[(i + 1) % pts.size()];
    a += p.x * q.y - q.x * p.y;
  }
  return a;
}
}  // namespace

Coord Polygon::area() const { return std::llabs(signed_area2(pts)) / 2; }

bool Polygon::rectilinear() const {
  for (size_t i = 0; i < pts.size(); ++i) {
    const Point& p = pts[i];
    const Point& q = pts[(i + 1) % pts.size()];
    if (p.x != q.x && p.y != q.y) return false;
  }
  return true;
}

// ---------------------------------------------------------------- booleans

namespace {

using Interval = std::pair<Coord, Coord>;  // [first, second], first < second

// Union of the x intervals of the rects in `active` (all span the slab),
// sorted; intervals that overlap or touch are joined.
std::vector<Interval> slab_union(std::vector<Interval> iv) {
  std::sort(iv.begin(), iv.end());
  std::vector<Interval> out;
  for (const Interval& i : iv) {
    if (!out.empty() && i.first <= out.back().second)
      out.back().second = std::max(out.back().second, i.second);
    else
      out.push_back(i);
  }
  return out;
}

// Combines two sorted disjoint interval lists with op(in_a, in_b).
std::vector<Interval> combine(const std::vector<Interval>& a, const std::vector<Interval>& b,
                              const std::function<bool(bool, bool)>& op) {
  std::vector<Coord> xs;
  for (const Interval& i : a) { xs.push_back(i.first); xs.push_back(i.second); }
  for (const Interval& i : b) { xs.push_back(i.first); xs.push_back(i.second); }
  std::sort(xs.begin(), xs.end());
  xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
  std::vector<Interval> out;
  size_t ia = 0, ib = 0;
  for (size_t k = 0; k + 1 < xs.size(); ++k) {
    Coord lo = xs[k], hi = xs[k + 1];
    while (ia < a.size() && a[ia].second <= lo) ++ia;
    while (ib < b.size() && b[ib].second <= lo) ++ib;
    bool in_a = ia < a.size() && a[ia].first <= lo;
    bool in_b = ib < b.size() && b[ib].first <= lo;
    if (!op(in_a, in_b)) continue;
    if (!out.empty() && out.back().second == lo)
      out.back().second = hi;
    else
      out.push_back({lo, hi});
  }
  return out;
}

// For each slab between consecutive ys, the union of the x intervals of the
// rects spanning it.
std::vector<std::vector<Interval>> slabs(const std::vector<Rect>& rects, const std::vector<Coord>& ys) {
  std::vector<std::vector<Interval>> out(ys.size() > 0 ? ys.size() - 1 : 0);
  if (out.empty()) return out;
  std::vector<const Rect*> by_y0;
  for (const Rect& r : rects)
    if (!r.empty()) by_y0.push_back(&r);
  std::sort(by_y0.begin(), by_y0.end(), [](const Rect* a, const Rect* b) { return a->y0 < b->y0; });
  std::vector<const Rect*> active;
  size_t next = 0;
  for (size_t s = 0; s + 1 < ys.size(); ++s) {
    Coord lo = ys[s];
    while (next < by_y0.size() && by_y0[next]->y0 <= lo) active.push_back(by_y0[next++]);
    active.erase(std::remove_if(active.begin(), active.end(), [lo](const Rect* r) { return r->y1 <= lo; }),
                 active.end());
    std::vector<Interval> iv;
    iv.reserve(active.size());
    for (const Rect* r : active) iv.push_back({r->x0, r->x1});
    out[s] = slab_union(std::move(iv));
  }
  return out;
}

// Joins equal intervals of consecutive slabs into maximal strips, sorted by
// (y0, x0).
std::vector<Rect> strips(const std::vector<std::vector<Interval>>& sl, const std::vector<Coord>& ys) {
  std::vector<Rect> out;
  std::map<Interval, Coord> open;  // interval -> y where its strip began
  for (size_t s = 0; s < sl.size(); ++s) {
    std::map<Interval, Coord> next_open;
    for (const Interval& i : sl[s]) {
      auto it = open.find(i);
      if (it != open.end()) {
        next_open[i] = it->second;
        open.erase(it);
      } else {
        next_open[i] = ys[s];
      }
    }
    for (const auto& [iv, y0] : open) out.push_back({iv.first, y0, iv.second, ys[s]});
    open = std::move(next_open);
  }
  for (const auto& [iv, y0] : open) out.push_back({iv.first, y0, iv.second, ys.back()});
  std::sort(out.begin(), out.end(), [](const Rect& a, const Rect& b) {
    return std::tie(a.y0, a.x0, a.y1, a.x1) < std::tie(b.y0, b.x0, b.y1, b.x1);
  });
  return out;
}

std::vector<Rect> boolean(const std::vector<Rect>& a, const std::vector<Rect>& b,
                          const std::function<bool(bool, bool)>& op) {
  std::vector<Coord> ys;
  for (const Rect& r : a)
    if (!r.empty()) { ys.push_back(r.y0); ys.push_back(r.y1); }
  for (const Rect& r : b)
    if (!r.empty()) { ys.push_back(r.y0); ys.push_back(r.y1); }
  std::sort(ys.begin(), ys.end());
  ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
  if (ys.size() < 2) return {};
  auto sa = slabs(a, ys);
  auto sb = slabs(b, ys);
  std::vector<std::vector<Interval>> sc(sa.size());
  for (size_t s = 0; s < sa.size(); ++s) sc[s] = combine(sa[s], sb[s], op);
  return strips(sc, ys);
}

// Minkowski sum of every rect with the box [dx0, dx1] x [dy0, dy1] (dx0 <= 0 <= dx1).
std::vector<Rect> grow(const std::vector<Rect>& rects, Coord dx0, Coord dy0, Coord dx1, Coord dy1) {
  std::vector<Rect> out;
  out.reserve(rects.size());
  for (const Rect& r : rects) out.push_back({r.x0 + dx0, r.y0 + dy0, r.x1 + dx1, r.y1 + dy1});
  return out;
}

// Erosion: the points p for which p + [dx0, dx1] x [dy0, dy1] lies inside the
// union (dx0 <= 0 <= dx1). Computed as the complement of the grown complement.
std::vector<Rect> shrink(const std::vector<Rect>& merged, Coord dx0, Coord dy0, Coord dx1, Coord dy1) {
  if (merged.empty()) return {};
  Rect bb = merged[0];
  for (const Rect& r : merged) {
    bb.x0 = std::min(bb.x0, r.x0); bb.y0 = std::min(bb.y0, r.y0);
    bb.x1 = std::max(bb.x1, r.x1); bb.y1 = std::max(bb.y1, r.y1);
  }
  Coord m = std::max({-dx0, -dy0, dx1, dy1}) + 1;
  Rect frame = bb.bloated(m);
  auto outside = boolean({frame}, merged, [](bool a, bool b) { return a && !b; });
  // p is removed when p + box meets the outside: p in outside - box.
  auto reach = grow(outside, -dx1, -dy1, -dx0, -dy0);
  return boolean(merged, reach, [](bool a, bool b) { return a && !b; });
}

}  // namespace

// ---------------------------------------------------------------- Region

Region::Region(std::vector<Rect> rects) {
  for (const Rect& r : rects) add(r);
}

void Region::add(const Rect& r) {
  if (!r.empty()) rects_.push_back(r);
}

void Region::add(const Region& o) {
  rects_.insert(rects_.end(), o.rects_.begin(), o.rects_.end());
}

bool Region::empty() const { return rects_.empty(); }

std::vector<Rect> Region::merged() const {
  return boolean(rects_, {}, [](bool a, bool) { return a; });
}

namespace {

// Groups merged rects into edge-connected pieces; each piece keeps the order of
// `m`, and pieces are ordered by their first rect.
std::vector<std::vector<Rect>> group_pieces(const std::vector<Rect>& m) {
  std::vector<size_t> parent(m.size());
  std::iota(parent.begin(), parent.end(), 0);
  std::function<size_t(size_t)> find = [&](size_t i) {
    while (parent[i] != i) i = parent[i] = parent[parent[i]];
    return i;
  };
  std::vector<size_t> by_x(m.size());
  std::iota(by_x.begin(), by_x.end(), 0);
  std::sort(by_x.begin(), by_x.end(), [&](size_t a, size_t b) { return m[a].x0 < m[b].x0; });
  for (size_t i = 0; i < by_x.size(); ++i)
    for (size_t j = i + 1; j < by_x.size(); ++j) {
      const Rect& a = m[by_x[i]];
      const Rect& b = m[by_x[j]];
      if (b.x0 > a.x1) break;
      if (a.touches(b)) {
        size_t ra = find(by_x[i]), rb = find(by_x[j]);
        if (ra != rb) parent[std::max(ra, rb)] = std::min(ra, rb);
      }
    }
  std::vector<std::vector<Rect>> out;
  std::map<size_t, size_t> index;
  for (size_t i = 0; i < m.size(); ++i) {
    size_t root = find(i);
    auto it = index.find(root);
    if (it == index.end()) {
      index[root] = out.size();
      out.push_back({m[i]});
    } else {
      out[it->second].push_back(m[i]);
    }
  }
  return out;
}

struct Edge {
  Point a, b;  // directed, interior on the left
};

// Boundary loops of the union of disjoint maximal strips (as merged() gives
// them). Outer boundaries run counter-clockwise, holes clockwise. Where two
// boundary stretches meet at one corner point, the trace turns left, so cells
// that touch only at a corner stay apart and each hole is its own loop.
std::vector<std::vector<Point>> loops(const std::vector<Rect>& m) {
  std::vector<Edge> edges;
  // Vertical strip edges are never shared: strips of one slab that touch are
  // joined, so every left and right edge is boundary.
  std::map<Coord, std::vector<Interval>> starts, ends;  // y -> x intervals of strips starting / ending there
  for (const Rect& r : m) {
    edges.push_back({{r.x1, r.y0}, {r.x1, r.y1}});  // right, going up
    edges.push_back({{r.x0, r.y1}, {r.x0, r.y0}});  // left, going down
    starts[r.y0].push_back({r.x0, r.x1});
    ends[r.y1].push_back({r.x0, r.x1});
  }
  for (auto& [y, v] : starts) v = slab_union(v);
  for (auto& [y, v] : ends) v = slab_union(v);
  static const std::vector<Interval> none;
  for (const auto& [y, v] : starts) {
    auto it = ends.find(y);
    const auto& below = it == ends.end() ? none : it->second;
    for (const Interval& i : combine(v, below, [](bool a, bool b) { return a && !b; }))
      edges.push_back({{i.first, y}, {i.second, y}});  // bottom, going right
  }
  for (const auto& [y, v] : ends) {
    auto it = starts.find(y);
    const auto& above = it == starts.end() ? none : it->second;
    for (const Interval& i : combine(v, above, [](bool a, bool b) { return a && !b; }))
      edges.push_back({{i.second, y}, {i.first, y}});  // top, going left
  }
  // Bottom / top stretches are cut where the vertical edges meet them, so
  // split every horizontal edge at the x of each vertical edge end on its y.
  std::map<Coord, std::vector<Coord>> cuts;  // y -> xs
  for (const Edge& e : edges)
    if (e.a.x == e.b.x) {
      cuts[e.a.y].push_back(e.a.x);
      cuts[e.b.y].push_back(e.a.x);
    }
  std::vector<Edge> split;
  for (const Edge& e : edges) {
    if (e.a.x == e.b.x) { split.push_back(e); continue; }
    Coord lo = std::min(e.a.x, e.b.x), hi = std::max(e.a.x, e.b.x);
    std::vector<Coord> xs{lo, hi};
    for (Coord x : cuts[e.a.y])
      if (x > lo && x < hi) xs.push_back(x);
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    bool right = e.b.x > e.a.x;
    for (size_t k = 0; k + 1 < xs.size(); ++k) {
      if (right) split.push_back({{xs[k], e.a.y}, {xs[k + 1], e.a.y}});
      else split.push_back({{xs[k + 1], e.a.y}, {xs[k], e.a.y}});
    }
  }
  std::sort(split.begin(), split.end(), [](const Edge& p, const Edge& q) {
    return std::tie(p.a.y, p.a.x, p.b.y, p.b.x) < std::tie(q.a.y, q.a.x, q.b.y, q.b.x);
  });
  std::multimap<std::pair<Coord, Coord>, size_t> from;
  for (size_t i = 0; i < split.size(); ++i) from.insert({{split[i].a.x, split[i].a.y}, i});
  std::vector<bool> used(split.size(), false);
  auto sgn = [](Coord v) { return v > 0 ? 1 : (v < 0 ? -1 : 0); };
  std::vector<std::vector<Point>> out;
  for (size_t start = 0; start < split.size(); ++start) {
    if (used[start]) continue;
    std::vector<Point> pts;
    size_t cur = start;
    while (true) {
      used[cur] = true;
      pts.push_back(split[cur].a);
      Point end = split[cur].b;
      int dx = sgn(split[cur].b.x - split[cur].a.x), dy = sgn(split[cur].b.y - split[cur].a.y);
      size_t best = split.size();
      int best_rank = 3;
      auto range = from.equal_range({end.x, end.y});
      for (auto it = range.first; it != range.second; ++it) {
        size_t k = it->second;
        if (used[k] && k != start) continue;
        int ex = sgn(split[k].b.x - split[k].a.x), ey = sgn(split[k].b.y - split[k].a.y);
        int cross = dx * ey - dy * ex;  // > 0: left turn
        int rank = cross > 0 ? 0 : (cross == 0 ? 1 : 2);
        if (rank < best_rank) { best_rank = rank; best = k; }
      }
      if (best == split.size() || best == start) break;  // closed (no open chain for a valid union)
      cur = best;
    }
    // Drop collinear points.
    std::vector<Point> clean;
    for (size_t i = 0; i < pts.size(); ++i) {
      const Point& p = pts[(i + pts.size() - 1) % pts.size()];
      const Point& q = pts[i];
      const Point& r = pts[(i + 1) % pts.size()];
      bool collinear = (p.x == q.x && q.x == r.x) || (p.y == q.y && q.y == r.y);
      if (!collinear) clean.push_back(q);
    }
    // Start at the lowest, then leftmost point.
    auto first = std::min_element(clean.begin(), clean.end(), [](const Point& p, const Point& q) {
      return std::tie(p.y, p.x) < std::tie(q.y, q.x);
    });
    std::rotate(clean.begin(), first, clean.end());
    out.push_back(std::move(clean));
  }
  return out;
}

}  // namespace

std::vector<std::vector<Rect>> Region::pieces() const { return group_pieces(merged()); }

std::vector<Polygon> Region::polygons() const {
  std::vector<Polygon> out;
  for (const auto& piece : pieces()) {
    Polygon hull;
    Coord best = 0;
    for (auto& l : loops(piece)) {
      Coord a = signed_area2(l);
      if (a > best) { best = a; hull.pts = std::move(l); }
    }
    out.push_back(std::move(hull));
  }
  return out;
}

bool Region::has_holes() const {
  for (const auto& piece : pieces())
    for (const auto& l : loops(piece))
      if (signed_area2(l) < 0) return true;
  return false;
}

Region Region::bloated(Coord d) const {
  if (d >= 0) return Region(grow(rects_, -d, -d, d, d));
  return Region(shrink(merged(), d, d, -d, -d));
}

Region Region::minus(const Region& o) const {
  return Region(boolean(rects_, o.rects_, [](bool a, bool b) { return a && !b; }));
}

Region Region::intersected(const Region& o) const {
  return Region(boolean(rects_, o.rects_, [](bool a, bool b) { return a && b; }));
}

bool Region::covers(const Rect& r) const {
  if (r.empty()) {
    // A segment or point: covered when one merged rect holds it.
    for (const Rect& m : merged())
      if (m.contains(r)) return true;
    return false;
  }
  std::vector<Rect> near;
  for (const Rect& m : rects_)
    if (m.overlaps(r)) near.push_back(m);
  return boolean({r}, near, [](bool a, bool b) { return a && !b; }).empty();
}

Coord Region::area() const {
  Coord a = 0;
  for (const Rect& r : merged()) a += r.area();
  return a;
}

Rect Region::bbox() const {
  if (rects_.empty()) return {};
  Rect b = rects_[0];
  for (const Rect& r : rects_) {
    b.x0 = std::min(b.x0, r.x0); b.y0 = std::min(b.y0, r.y0);
    b.x1 = std::max(b.x1, r.x1); b.y1 = std::max(b.y1, r.y1);
  }
  return b;
}

// ---------------------------------------------------------------- checks

std::string Finding::text() const {
  std::ostringstream s;
  s << check << " " << value << " nm not met at (" << where.x0 << "," << where.y0 << ";" << where.x1
    << "," << where.y1 << ") nm";
  return s.str();
}

std::vector<Finding> check_space(const Region& layer, Coord space) {
  std::vector<Finding> out;
  auto ps = layer.pieces();
  std::vector<Rect> boxes;
  for (const auto& p : ps) boxes.push_back(Region(p).bbox());
  const Coord limit2 = space * space;
  for (size_t i = 0; i < ps.size(); ++i)
    for (size_t j = i + 1; j < ps.size(); ++j) {
      if (dist2(boxes[i], boxes[j]) >= limit2) continue;
      // The closest pair of rects between the two pieces; ties keep the first.
      Coord best = limit2;
      Rect where;
      for (const Rect& a : ps[i])
        for (const Rect& b : ps[j]) {
          Coord d = dist2(a, b);
          if (d < best) { best = d; where = gap_box(a, b); }
        }
      if (best < limit2) out.push_back({"space", space, where});
    }
  return out;
}

std::vector<Finding> check_width(const Region& layer, Coord width) {
  // Opening with a width x width square: the union of every such square that
  // fits inside the layer. What it leaves out is narrower than width.
  std::vector<Finding> out;
  auto m = layer.merged();
  // On integer coordinates a strip of width w survives the erosion by a square
  // of side s only if w > s, so s = width - 1 keeps exactly the shapes at
  // least width wide.
  const Coord s = width - 1;
  if (s <= 0) return out;
  auto core = shrink(m, 0, 0, s, s);
  auto opened = grow(core, 0, 0, s, s);
  auto rest = boolean(m, opened, [](bool a, bool b) { return a && !b; });
  for (const auto& piece : group_pieces(rest)) out.push_back({"width", width, Region(piece).bbox()});
  return out;
}

std::vector<Finding> check_enclosure(const Region& inner, const Region& outer, Coord enclosure) {
  std::vector<Finding> out;
  for (const Rect& r : inner.rects()) {
    Rect need = r.bloated(enclosure);
    std::vector<Rect> near;
    for (const Rect& o : outer.rects())
      if (o.overlaps(need)) near.push_back(o);
    auto miss = boolean({need}, near, [](bool a, bool b) { return a && !b; });
    if (!miss.empty()) out.push_back({"enclosure", enclosure, Region(miss).bbox()});
  }
  return out;
}

std::vector<Finding> check_grid(const Region& layer, Coord grid) {
  std::vector<Finding> out;
  for (const Rect& r : layer.rects())
    if (!r.on_grid(grid)) out.push_back({"grid", grid, r});
  return out;
}

}  // namespace bx::geom
