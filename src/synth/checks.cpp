#include "synth/checks.hpp"

#include <algorithm>
#include <map>

namespace bx::synth {

namespace {

void append(std::vector<geom::Finding>& out, std::vector<geom::Finding> more, const std::string& layer) {
  for (auto& f : more) {
    f.check = layer + " " + f.check;
    out.push_back(f);
  }
}

}  // namespace

std::vector<geom::Finding> own_checks(const Drawing& d, const rules::Table& t) {
  std::vector<geom::Finding> out;
  // Grid: every drawn coordinate, on the table's grid (5 nm).
  for (const auto& [layer, shapes] : d.layers()) {
    geom::Region reg;
    for (const auto& s : shapes) reg.add(s.r);
    append(out, geom::check_grid(reg, t.grid_nm), layer);
  }
  // Shorts: on each conducting layer, shapes that touch or overlap form
  // connected groups, through unnamed shapes (net "") too; a group that
  // holds two or more nets is a short. The nets are named in the order of
  // their first shape; the finding's box is the group's bounding box.
  // Shapes that meet only at a corner point are not connected (as in
  // geom::Region::pieces).
  for (const char* layer : {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3"}) {
    const auto& shapes = d.on(layer);
    std::vector<size_t> parent(shapes.size());
    for (size_t i = 0; i < parent.size(); ++i) parent[i] = i;
    auto root = [&parent](size_t i) {
      while (parent[i] != i) i = parent[i] = parent[parent[i]];
      return i;
    };
    for (size_t i = 0; i < shapes.size(); ++i)
      for (size_t j = i + 1; j < shapes.size(); ++j)
        if (shapes[i].r.touches(shapes[j].r) || shapes[i].r.overlaps(shapes[j].r)) {
          const size_t a = root(i), b = root(j);
          if (a != b) parent[std::max(a, b)] = std::min(a, b);
        }
    struct Group {
      std::vector<std::string> nets;  // distinct, in order of first shape
      geom::Rect box;
    };
    std::map<size_t, Group> groups;  // by root, the group's first shape
    for (size_t i = 0; i < shapes.size(); ++i) {
      auto [it, fresh] = groups.try_emplace(root(i));
      Group& g = it->second;
      const auto& r = shapes[i].r;
      g.box = fresh ? r : geom::Rect{std::min(g.box.x0, r.x0), std::min(g.box.y0, r.y0),
                                     std::max(g.box.x1, r.x1), std::max(g.box.y1, r.y1)};
      const auto& n = shapes[i].net;
      if (!n.empty() && std::find(g.nets.begin(), g.nets.end(), n) == g.nets.end()) g.nets.push_back(n);
    }
    for (const auto& [first, g] : groups) {
      if (g.nets.size() < 2) continue;
      std::string names;
      for (const auto& n : g.nets) names += (names.empty() ? "" : "/") + n;
      out.push_back({std::string(layer) + " short " + names, 0, g.box});
    }
  }
  struct Limit {
    const char* layer;
    const char* width;
    const char* space;
    const char* area;
  };
  const Limit limits[] = {
      {"Activ", "Act_a", "Act_b", "Act_d"},  {"GatPoly", "Gat_a", "Gat_b", "Gat_e"},
      {"Cont", nullptr, "Cnt_b", nullptr},   {"Metal1", "M1_a", "M1_b", "M1_d"},
      {"Via1", nullptr, "V1_b", nullptr},    {"Metal2", "Mn_a", "Mn_b", "Mn_d"},
      {"Via2", nullptr, "Vn_b", nullptr},    {"Metal3", "Mn_a", "Mn_b", "Mn_d"},
      {"pSD", "pSD_a", "pSD_b", "pSD_k"},
  };
  for (const auto& l : limits) {
    geom::Region reg = d.region(l.layer);
    if (reg.empty()) continue;
    if (l.width) append(out, geom::check_width(reg, t.nm(l.width)), l.layer);
    if (l.space) append(out, geom::check_space(reg, t.nm(l.space)), l.layer);
    if (l.area) {
      const geom::Coord min_area = t.area_nm2(l.area);
      for (const auto& piece : reg.pieces()) {
        geom::Region p(piece);
        if (p.area() < min_area) out.push_back({std::string(l.layer) + " area", min_area, p.bbox()});
      }
    }
  }
  // Inside the cell: the frame alone draws past the boundary (rails centred
  // on the edges, pSD past the sides); routing and vias stay inside it. A
  // drawing has exactly one boundary, which draw_frame gives it; with none
  // there is no inside to check against, and that is a finding, not a skip.
  const auto& boundary = d.on("prBoundary.boundary");
  if (boundary.empty()) {
    out.push_back({"no prBoundary.boundary: the inside of the cell cannot be checked", 0, {}});
  } else if (boundary.size() > 1) {
    out.push_back({"prBoundary.boundary: more than one rectangle", 0, boundary[1].r});
  } else {
    for (const char* layer : {"Metal2", "Via1", "Via2"})
      for (const auto& s : d.on(layer))
        if (!boundary.front().r.contains(s.r)) out.push_back({std::string(layer) + " outside the cell", 0, s.r});
  }
  // Enclosures.
  geom::Region activ = d.region("Activ"), poly = d.region("GatPoly"), m1 = d.region("Metal1"),
               m2 = d.region("Metal2"), m3 = d.region("Metal3");
  const auto cnt_c = t.nm("Cnt_c"), cnt_d = t.nm("Cnt_d"), m1_c = t.nm("M1_c");
  for (const auto& s : d.on("Cont")) {
    bool ok = activ.covers(s.r.bloated(cnt_c)) || poly.covers(s.r.bloated(cnt_d));
    if (!ok) out.push_back({"Cont enclosure by Activ (Cnt_c) or GatPoly (Cnt_d)", cnt_c, s.r});
    // M1_c is 0 nm in the kit: Metal1 covers the Cont.
    if (!m1.covers(s.r.bloated(m1_c))) out.push_back({"Cont not covered by Metal1", m1_c, s.r});
  }
  append(out, geom::check_enclosure(d.region("Via1"), m1, t.nm("V1_c")), "Via1 in Metal1");
  append(out, geom::check_enclosure(d.region("Via1"), m2, t.nm("Mn_c")), "Via1 in Metal2");
  append(out, geom::check_enclosure(d.region("Via2"), m2, t.nm("Vn_c")), "Via2 in Metal2");
  append(out, geom::check_enclosure(d.region("Via2"), m3, t.nm("Mn_c")), "Via2 in Metal3");
  return out;
}

}  // namespace bx::synth
