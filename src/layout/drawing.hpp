// The cell under construction: shapes by kit layer and purpose, each with
// the net it belongs to (empty for implants, wells and markers), plus PCell
// references and labels. Turned into GDS by to_gds().
#pragma once
#include <map>
#include <string>
#include <vector>

#include "gds/gds.hpp"
#include "geom/geom.hpp"
#include "rules/rules.hpp"

namespace bx::layout {

using geom::Coord;
using geom::Rect;

struct Shape {
  Rect r;
  std::string net;  // "" for shapes that carry no net
};

struct Label {
  std::string layer;  // kit layer name, e.g. "Metal1"; the text goes on its pin purpose
  std::string text;
  geom::Point at;
};

struct Placed {
  std::string cell;       // name of the PCell variant's GDS cell
  gds::Trans trans;
  std::string device;     // netlist device name, for messages
};

class Drawing {
 public:
  // layer is "Name" (drawing purpose) or "Name.purpose", e.g. "Metal1.pin".
  void add(const std::string& layer, const Rect& r, const std::string& net = "");
  void label(const std::string& metal, const std::string& text, geom::Point at);
  void place(const Placed& p) { placed_.push_back(p); }

  const std::map<std::string, std::vector<Shape>>& layers() const { return layers_; }
  const std::vector<Shape>& on(const std::string& layer) const;
  const std::vector<Label>& labels() const { return labels_; }
  const std::vector<Placed>& placed() const { return placed_; }
  geom::Region region(const std::string& layer) const;

  // GDS of the drawing as cell `name`, with `pcells` (already read GDS
  // libraries of the referenced PCell variants) copied in before it.
  gds::Library to_gds(const std::string& name, const rules::Table& rules,
                      const std::vector<gds::Library>& pcells) const;

 private:
  std::map<std::string, std::vector<Shape>> layers_;
  std::vector<Label> labels_;
  std::vector<Placed> placed_;
};

// Splits "Metal1.pin" into {"Metal1", "pin"}; "Metal1" into {"Metal1", "drawing"}.
std::pair<std::string, std::string> split_layer(const std::string& layer);

// Rounds up to a multiple of step (step > 0).
Coord ceil_to(Coord v, Coord step);
Coord floor_to(Coord v, Coord step);

}  // namespace bx::layout
