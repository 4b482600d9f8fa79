#include "synth/checks.hpp"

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
  // Grid: every drawn coordinate.
  for (const auto& [layer, shapes] : d.layers()) {
    geom::Region reg;
    for (const auto& s : shapes) reg.add(s.r);
    append(out, geom::check_grid(reg), layer);
  }
  // Shorts: two nets touching on one conducting layer.
  for (const char* layer : {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3"}) {
    const auto& shapes = d.on(layer);
    for (size_t i = 0; i < shapes.size(); ++i)
      for (size_t j = i + 1; j < shapes.size(); ++j) {
        const auto &a = shapes[i], &b = shapes[j];
        if (a.net.empty() || b.net.empty() || a.net == b.net) continue;
        if (a.r.touches(b.r) || a.r.overlaps(b.r))
          out.push_back({std::string(layer) + " short " + a.net + "/" + b.net, 0, a.r});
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
      {"pSD", "pSD_a", "pSD_b", nullptr},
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
  // on the edges, pSD past the sides); routing and vias stay inside it.
  // (A cell's drawing has one boundary, which draw_frame gives it; a drawing
  // with none is a fragment, as in the unit tests, and has no inside.)
  const auto& boundary = d.on("prBoundary.boundary");
  if (boundary.size() > 1) {
    out.push_back({"prBoundary.boundary: more than one rectangle", 0, boundary[1].r});
  } else if (boundary.size() == 1) {
    for (const char* layer : {"Metal2", "Via1", "Via2"})
      for (const auto& s : d.on(layer))
        if (!boundary.front().r.contains(s.r)) out.push_back({std::string(layer) + " outside the cell", 0, s.r});
  }
  // Enclosures.
  geom::Region activ = d.region("Activ"), poly = d.region("GatPoly"), m1 = d.region("Metal1"),
               m2 = d.region("Metal2"), m3 = d.region("Metal3");
  const auto cnt_c = t.nm("Cnt_c"), cnt_d = t.nm("Cnt_d");
  for (const auto& s : d.on("Cont")) {
    bool ok = activ.covers(s.r.bloated(cnt_c)) || poly.covers(s.r.bloated(cnt_d));
    if (!ok) out.push_back({"Cont enclosure by Activ (Cnt_c) or GatPoly (Cnt_d)", cnt_c, s.r});
    if (!m1.covers(s.r)) out.push_back({"Cont not covered by Metal1", 0, s.r});
  }
  append(out, geom::check_enclosure(d.region("Via1"), m1, t.nm("V1_c")), "Via1 in Metal1");
  append(out, geom::check_enclosure(d.region("Via1"), m2, t.nm("Mn_c")), "Via1 in Metal2");
  append(out, geom::check_enclosure(d.region("Via2"), m2, t.nm("Vn_c")), "Via2 in Metal2");
  append(out, geom::check_enclosure(d.region("Via2"), m3, t.nm("Mn_c")), "Via2 in Metal3");
  return out;
}

}  // namespace bx::synth
