#include "layout/drawing.hpp"

#include <algorithm>
#include <set>
#include <stdexcept>

namespace bx::layout {

std::pair<std::string, std::string> split_layer(const std::string& layer) {
  auto dot = layer.find('.');
  if (dot == std::string::npos) return {layer, "drawing"};
  return {layer.substr(0, dot), layer.substr(dot + 1)};
}

Coord ceil_to(Coord v, Coord step) {
  Coord q = v / step;
  if (q * step < v) ++q;
  return q * step;
}

Coord floor_to(Coord v, Coord step) {
  Coord q = v / step;
  if (q * step > v) --q;
  return q * step;
}

void Drawing::add(const std::string& layer, const Rect& r, const std::string& net) {
  if (r.empty()) throw std::logic_error("empty rectangle on " + layer);
  layers_[layer].push_back({r, net});
}

void Drawing::label(const std::string& metal, const std::string& text, geom::Point at) {
  labels_.push_back({metal, text, at});
}

const std::vector<Shape>& Drawing::on(const std::string& layer) const {
  static const std::vector<Shape> none;
  auto it = layers_.find(layer);
  return it == layers_.end() ? none : it->second;
}

geom::Region Drawing::region(const std::string& layer) const {
  geom::Region reg;
  for (const auto& s : on(layer)) reg.add(s.r);
  return reg;
}

gds::Library Drawing::to_gds(const std::string& name, const rules::Table& rules,
                             const std::vector<gds::Library>& pcells) const {
  gds::Library lib;
  lib.name = "bexlay";
  std::set<std::string> have;
  for (const auto& pl : pcells)
    for (const auto& c : pl.cells)
      if (have.insert(c.name).second) lib.cells.push_back(c);
  gds::Cell cell;
  cell.name = name;
  for (const auto& [layer, shapes] : layers_) {
    auto [lname, purpose] = split_layer(layer);
    auto key = rules.layer(lname, purpose);
    gds::LayerKey lk{key.first, key.second};
    // Merged per layer so that the GDS holds the union once, in a fixed order.
    geom::Region reg;
    for (const auto& s : shapes) reg.add(s.r);
    for (const auto& r : reg.merged()) cell.add_rect(lk, r);
  }
  for (const auto& l : labels_) {
    auto key = rules.layer(l.layer, "pin");
    cell.texts.push_back({gds::LayerKey{key.first, key.second}, l.text, l.at});
  }
  for (const auto& p : placed_) cell.srefs.push_back({p.cell, p.trans});
  lib.cells.push_back(cell);
  return lib;
}

}  // namespace bx::layout
