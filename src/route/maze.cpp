#include "route/maze.hpp"

#include <algorithm>
#include <cstdint>
#include <limits>
#include <queue>
#include <optional>
#include <set>
#include <stdexcept>

namespace bx::route {

using geom::Rect;

namespace {

constexpr Coord kBucket = 2000;  // nm: index cell of the shape index
constexpr int kViaCost = 30;

Coord half_up(Coord v) { return layout::ceil_to(v, 2 * geom::kGrid) / 2; }

Coord bucket_of(Coord v) { return v >= 0 ? v / kBucket : -((-v + kBucket - 1) / kBucket); }

}  // namespace

Maze::Maze(layout::Drawing& d, const ViaRules& vr, MazeGrid g, std::vector<MazeLayer> layers,
           std::map<std::string, Coord> cut_space, PinSpec pin)
    : d_(d), vr_(vr), g_(g), layers_(std::move(layers)), cut_space_(std::move(cut_space)), pin_(std::move(pin)) {
  if (layers_.size() != 3) throw std::logic_error("Maze: three layers (Metal1, Metal2, Metal3)");
  for (const auto& l : layers_)
    if (static_cast<int>(l.row_ok.size()) != g_.ny) throw std::logic_error("Maze: row_ok size");
  for (const char* name : {"Metal1", "Metal2", "Metal3", "Via1", "Via2"})
    for (const auto& s : d_.on(name)) index(name, s);
}

void Maze::index(const std::string& layer, const layout::Shape& s) {
  auto& b = idx_[layer];
  const size_t k = b.shapes.size();
  b.shapes.push_back(s);
  for (Coord bx = bucket_of(s.r.x0); bx <= bucket_of(s.r.x1); ++bx)
    for (Coord by = bucket_of(s.r.y0); by <= bucket_of(s.r.y1); ++by) b.buckets[{bx, by}].push_back(k);
}

void Maze::add(const std::string& layer, const Rect& r, const std::string& net) {
  d_.add(layer, r, net);
  index(layer, {r, net});
}

bool Maze::free(const std::string& layer, const Rect& r, const std::string& net) const {
  Coord space = 0;
  bool cut = false;
  auto c = cut_space_.find(layer);
  if (c != cut_space_.end()) {
    space = c->second;
    cut = true;
  } else {
    bool found = false;
    for (const auto& l : layers_)
      if (l.metal == layer) { space = l.space; found = true; }
    if (!found) throw std::logic_error("Maze: no spacing for " + layer);
  }
  auto it = idx_.find(layer);
  if (it == idx_.end()) return true;
  const auto& b = it->second;
  const Rect z = r.bloated(space);
  std::set<size_t> seen;
  std::vector<const Rect*> mine_meet, mine_near;
  for (Coord bx = bucket_of(z.x0); bx <= bucket_of(z.x1); ++bx)
    for (Coord by = bucket_of(z.y0); by <= bucket_of(z.y1); ++by) {
      auto f = b.buckets.find({bx, by});
      if (f == b.buckets.end()) continue;
      for (size_t k : f->second) {
        if (!seen.insert(k).second) continue;
        const auto& s = b.shapes[k];
        const bool meet = r.touches(s.r) || r.overlaps(s.r);
        const bool near = !meet && geom::distance(r, s.r) < static_cast<double>(space);
        if (!meet && !near) continue;
        if (s.net.empty() || s.net != net) return false;
        // A cut keeps its spacing to every other cut (two that overlap would
        // merge into one of the wrong size); the same cut drawn again is it.
        if (cut) {
          if (!(r == s.r)) return false;
          continue;
        }
        (meet ? mine_meet : mine_near).push_back(&s.r);
      }
    }
  // A shape of the same net closer than the spacing is allowed where a
  // bridge of at least the wire's width can join the two (bridge() draws
  // it), or where the new shape meets a shape that meets it.
  Coord minw = 0;
  for (const auto& l : layers_)
    if (l.metal == layer) minw = l.wire;
  for (const Rect* n : mine_near) {
    bool joined = bridge_of(r, *n, minw).has_value();
    for (const Rect* m : mine_meet)
      if (!joined && (m->touches(*n) || m->overlaps(*n))) joined = true;
    if (!joined) return false;
  }
  return true;
}

std::optional<Rect> Maze::bridge_of(const Rect& a, const Rect& b, Coord minw) {
  const Coord ox0 = std::max(a.x0, b.x0), ox1 = std::min(a.x1, b.x1);
  const Coord oy0 = std::max(a.y0, b.y0), oy1 = std::min(a.y1, b.y1);
  if (ox1 - ox0 >= minw && oy0 > oy1) return Rect{ox0, oy1, ox1, oy0};  // apart along y
  if (oy1 - oy0 >= minw && ox0 > ox1) return Rect{ox1, oy0, ox0, oy1};  // apart along x
  return std::nullopt;
}

int Maze::bridge() {
  int added = 0;
  for (const auto& l : layers_) {
    auto it = idx_.find(l.metal);
    if (it == idx_.end()) continue;
    std::vector<layout::Shape> shapes = it->second.shapes;
    std::vector<Rect> todo;
    for (size_t i = 0; i < shapes.size(); ++i)
      for (size_t j = i + 1; j < shapes.size(); ++j) {
        const auto& a = shapes[i];
        const auto& b = shapes[j];
        if (a.net.empty() || a.net != b.net) continue;
        if (a.r.touches(b.r) || a.r.overlaps(b.r)) continue;
        if (geom::distance(a.r, b.r) >= static_cast<double>(l.space)) continue;
        auto br = bridge_of(a.r, b.r, l.wire);
        if (br && free(l.metal, *br, a.net)) {
          add(l.metal, *br, a.net);
          ++added;
        }
      }
  }
  return added;
}

void Maze::grow_small(const std::string& layer, Coord min_area) {
  std::map<std::string, geom::Region> by_net;
  for (const auto& s : d_.on(layer))
    if (!s.net.empty()) by_net[s.net].add(s.r);
  for (const auto& [net, reg] : by_net)
    for (const auto& piece : reg.pieces()) {
      geom::Region p(piece);
      const Coord area = p.area();
      if (area >= min_area) continue;
      const Rect bb = p.bbox();
      // Lengthen along y, then along x, by whole grid steps.
      std::vector<Rect> cands;
      const Coord ly = layout::ceil_to((min_area - area + bb.width() - 1) / bb.width(), geom::kGrid);
      const Coord lx = layout::ceil_to((min_area - area + bb.height() - 1) / bb.height(), geom::kGrid);
      const Coord hy = layout::ceil_to(ly / 2, geom::kGrid), hx = layout::ceil_to(lx / 2, geom::kGrid);
      cands.push_back({bb.x0, bb.y0 - hy, bb.x1, bb.y1 + hy});
      cands.push_back({bb.x0, bb.y0, bb.x1, bb.y1 + ly});
      cands.push_back({bb.x0, bb.y0 - ly, bb.x1, bb.y1});
      cands.push_back({bb.x0 - hx, bb.y0, bb.x1 + hx, bb.y1});
      cands.push_back({bb.x0, bb.y0, bb.x1 + lx, bb.y1});
      cands.push_back({bb.x0 - lx, bb.y0, bb.x1, bb.y1});
      for (const auto& c : cands)
        if (free(layer, c, net)) {
          add(layer, c, net);
          break;
        }
    }
}

std::vector<std::pair<std::string, Rect>> Maze::via_shapes(int lower, Coord x, Coord y) const {
  std::vector<std::pair<std::string, Rect>> v;
  if (lower == 0) {
    const Coord h = vr_.v1_a / 2;
    v.push_back({"Via1", {x - h, y - h, x + h, y + h}});
    Coord ex = half_up(vr_.v1_a + 2 * vr_.v1_c1), ey = half_up(vr_.v1_a + 2 * vr_.v1_c);
    v.push_back({"Metal1", {x - ex, y - ey, x + ex, y + ey}});
    Coord fx = half_up(std::max(vr_.v1_a + 2 * vr_.m2_c1, vr_.m2_a));
    Coord fy = half_up(std::max(vr_.v1_a + 2 * vr_.m2_c, vr_.m2_a));
    v.push_back({"Metal2", {x - fx, y - fy, x + fx, y + fy}});
  } else {
    const Coord h = vr_.v2_a / 2;
    v.push_back({"Via2", {x - h, y - h, x + h, y + h}});
    Coord ex = half_up(std::max(vr_.v2_a + 2 * vr_.v2_c, vr_.m2_a)), ey = half_up(vr_.v2_a + 2 * vr_.v2_c1);
    v.push_back({"Metal2", {x - ex, y - ey, x + ex, y + ey}});
    Coord fx = half_up(vr_.v2_a + 2 * vr_.m3_c1), fy = half_up(std::max(vr_.v2_a + 2 * vr_.m3_c, vr_.m2_a));
    v.push_back({"Metal3", {x - fx, y - fy, x + fx, y + fy}});
  }
  return v;
}

bool Maze::via_free(int lower, Coord x, Coord y, const std::string& net) const {
  for (const auto& [layer, r] : via_shapes(lower, x, y))
    if (!free(layer, r, net)) return false;
  return true;
}

void Maze::draw_via(int lower, Coord x, Coord y, const std::string& net) {
  for (const auto& [layer, r] : via_shapes(lower, x, y)) add(layer, r, net);
}

Rect Maze::wire_rect(int layer, Coord xa, Coord ya, Coord xb, Coord yb) const {
  const Coord h = half_up(layers_[layer].wire);
  return {std::min(xa, xb) - h, std::min(ya, yb) - h, std::max(xa, xb) + h, std::max(ya, yb) + h};
}

bool Maze::edge_ok(const Node& a, const Node& b, const std::string& net,
                   std::map<std::pair<Node, Node>, bool>& memo) const {
  auto key = a < b ? std::make_pair(a, b) : std::make_pair(b, a);
  auto it = memo.find(key);
  if (it != memo.end()) return it->second;
  bool ok;
  if (a.layer != b.layer) {
    ok = via_free(std::min(a.layer, b.layer), g_.x(a.ix), g_.y(a.iy), net);
  } else {
    ok = free(layers_[a.layer].metal, wire_rect(a.layer, g_.x(a.ix), g_.y(a.iy), g_.x(b.ix), g_.y(b.iy)), net);
  }
  memo[key] = ok;
  return ok;
}

Rect Maze::pin_rect_at(const Node& c) const {
  const int lo = c.iy - (pin_.nodes - 1) / 2, hi = lo + pin_.nodes - 1;
  const Coord h = half_up(pin_.width);
  return {g_.x(c.ix) - h, g_.y(lo) - h, g_.x(c.ix) + h, g_.y(hi) + h};
}

bool Maze::pin_ok(const Node& c, const std::string& net, std::map<Node, bool>& memo) const {
  if (c.layer != 1) return false;
  const int lo = c.iy - (pin_.nodes - 1) / 2, hi = lo + pin_.nodes - 1;
  if (lo < pin_.row_lo || hi > pin_.row_hi) return false;
  auto it = memo.find(c);
  if (it != memo.end()) return it->second;
  bool ok = free(pin_.layer, pin_rect_at(c), net);
  memo[c] = ok;
  return ok;
}

std::string Maze::route(const MazeNet& n, Rect* pin_rect) {
  const int L = static_cast<int>(layers_.size());
  auto id = [&](const Node& v) { return (static_cast<size_t>(v.layer) * g_.nx + v.ix) * g_.ny + v.iy; };
  auto node_of = [&](size_t k) {
    Node v;
    v.iy = static_cast<int>(k % g_.ny);
    k /= g_.ny;
    v.ix = static_cast<int>(k % g_.nx);
    v.layer = static_cast<int>(k / g_.nx);
    return v;
  };
  const size_t N = static_cast<size_t>(L) * g_.nx * g_.ny;

  std::vector<bool> done(n.terminals.size(), false);
  std::set<size_t> tree;
  size_t first = n.terminals.size();
  for (size_t t = 0; t < n.terminals.size(); ++t)
    if (n.terminals[t].kind == MazeTerminal::Nodes && !n.terminals[t].nodes.empty()) { first = t; break; }
  if (first == n.terminals.size()) return "net " + n.net + " has no terminal on a device";
  for (const auto& v : n.terminals[first].nodes) tree.insert(id(v));
  done[first] = true;

  std::map<size_t, size_t> owner;  // node -> terminal (kind Nodes)
  for (size_t t = 0; t < n.terminals.size(); ++t)
    if (n.terminals[t].kind == MazeTerminal::Nodes)
      for (const auto& v : n.terminals[t].nodes) owner[id(v)] = t;

  std::map<std::pair<Node, Node>, bool> memo;
  std::map<Node, bool> pin_memo;
  std::map<std::pair<int, int>, bool> via2_memo;
  for (;;) {
    bool left = false;
    for (size_t t = 0; t < n.terminals.size(); ++t) left = left || !done[t];
    if (!left) return "";
    const int inf = std::numeric_limits<int>::max();
    std::vector<int> dist(N, inf);
    std::vector<size_t> prev(N, N);
    using Item = std::pair<int, size_t>;
    std::priority_queue<Item, std::vector<Item>, std::greater<Item>> pq;
    for (size_t k : tree) {
      dist[k] = 0;
      pq.push({0, k});
    }
    size_t hit = N, hit_term = n.terminals.size();
    while (!pq.empty()) {
      auto [c, k] = pq.top();
      pq.pop();
      if (c != dist[k]) continue;
      const Node u = node_of(k);
      // Reached a terminal not yet joined?
      auto o = owner.find(k);
      if (o != owner.end() && !done[o->second]) { hit = k; hit_term = o->second; break; }
      for (size_t t = 0; t < n.terminals.size() && hit == N; ++t) {
        if (done[t]) continue;
        const auto& term = n.terminals[t];
        if (term.kind == MazeTerminal::Track && u.layer == 1 && u.iy == term.track_row) {
          auto key = std::make_pair(u.ix, u.iy);
          auto f = via2_memo.find(key);
          bool ok = f != via2_memo.end() ? f->second : (via2_memo[key] = via_free(1, g_.x(u.ix), g_.y(u.iy), n.net));
          if (ok) { hit = k; hit_term = t; }
        } else if (term.kind == MazeTerminal::Pin && pin_ok(u, n.net, pin_memo)) {
          hit = k;
          hit_term = t;
        }
      }
      if (hit != N) break;
      // Neighbours.
      const auto& lay = layers_[u.layer];
      std::vector<Node> nb;
      if (lay.along_x && lay.row_ok[u.iy]) {
        if (u.ix > 0) nb.push_back({u.layer, u.ix - 1, u.iy});
        if (u.ix + 1 < g_.nx) nb.push_back({u.layer, u.ix + 1, u.iy});
      }
      if (lay.along_y) {
        if (u.iy > 0 && lay.row_ok[u.iy - 1] && lay.row_ok[u.iy]) nb.push_back({u.layer, u.ix, u.iy - 1});
        if (u.iy + 1 < g_.ny && lay.row_ok[u.iy + 1] && lay.row_ok[u.iy]) nb.push_back({u.layer, u.ix, u.iy + 1});
      }
      if (u.layer + 1 < L && layers_[u.layer + 1].row_ok[u.iy]) nb.push_back({u.layer + 1, u.ix, u.iy});
      if (u.layer > 0 && layers_[u.layer - 1].row_ok[u.iy]) nb.push_back({u.layer - 1, u.ix, u.iy});
      for (const auto& v : nb) {
        const size_t kv = id(v);
        const int w = v.layer != u.layer ? kViaCost : lay.cost;
        if (dist[k] + w >= dist[kv]) continue;
        if (!edge_ok(u, v, n.net, memo)) continue;
        dist[kv] = dist[k] + w;
        prev[kv] = k;
        pq.push({dist[kv], kv});
      }
    }
    if (hit == N) {
      std::string who;
      for (size_t t = 0; t < n.terminals.size(); ++t)
        if (!done[t]) who += (who.empty() ? "" : ", ") + n.terminals[t].what;
      return "no path for net " + n.net + " to " + who;
    }
    // Draw the path: straight runs per layer, vias at layer changes.
    std::vector<Node> path;
    for (size_t k = hit; k != N; k = prev[k]) path.push_back(node_of(k));
    std::reverse(path.begin(), path.end());
    size_t i = 0;
    while (i + 1 < path.size()) {
      if (path[i].layer != path[i + 1].layer) {
        draw_via(std::min(path[i].layer, path[i + 1].layer), g_.x(path[i].ix), g_.y(path[i].iy), n.net);
        ++i;
        continue;
      }
      size_t j = i + 1;
      const bool horiz = path[i].iy == path[j].iy;
      while (j + 1 < path.size() && path[j + 1].layer == path[i].layer &&
             (horiz ? path[j + 1].iy == path[i].iy : path[j + 1].ix == path[i].ix))
        ++j;
      add(layers_[path[i].layer].metal,
          wire_rect(path[i].layer, g_.x(path[i].ix), g_.y(path[i].iy), g_.x(path[j].ix), g_.y(path[j].iy)), n.net);
      i = j;
    }
    const auto& term = n.terminals[hit_term];
    const Node end = node_of(hit);
    if (term.kind == MazeTerminal::Track) draw_via(1, g_.x(end.ix), g_.y(end.iy), n.net);
    if (term.kind == MazeTerminal::Pin) {
      Rect pr = pin_rect_at(end);
      add(pin_.layer, pr, n.net);
      if (pin_rect) *pin_rect = pr;
    }
    for (const auto& v : path) tree.insert(id(v));
    if (term.kind == MazeTerminal::Nodes)
      for (const auto& v : term.nodes) tree.insert(id(v));
    done[hit_term] = true;
    memo.clear();
    pin_memo.clear();
    via2_memo.clear();
  }
}

}  // namespace bx::route
