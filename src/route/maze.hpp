// In-cell grid router. Nodes lie on the frame's pin grid in x
// (x_offset + k x_pitch) and on a fixed pitch in y (the tracks' 0.48 um);
// three layers: Metal1, Metal2 and Metal3, joined by Via1 and Via2 at nodes.
// Each net joins its terminals one by one (Dijkstra from the part already
// joined to the nearest terminal left). An edge or a via is taken only if its
// shapes keep each layer's spacing to every shape of another net already
// drawn, and to every shape of its own net that it does not join: a shape of
// the same net closer than the spacing must face the new one over at least
// the wire's width (bridge() then fills the gap), or touch a shape that the
// new one touches too. Cuts keep their spacing to every other cut. A notch
// inside one piece is left to the own checks and the kit's DRC. A layer may be limited to some rows and to one
// direction (Metal3 runs along x between the frame's tracks only).
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "layout/drawing.hpp"
#include "route/route.hpp"

namespace bx::route {

struct MazeLayer {
  std::string metal;         // "Metal1", "Metal2", "Metal3"
  Coord wire = 0;            // wire width
  Coord space = 0;           // spacing to other shapes on the layer
  bool along_x = true, along_y = true;
  std::vector<bool> row_ok;  // per row index: the layer may be used there
  int cost = 10;             // per edge
};

struct MazeGrid {
  Coord x0 = 0, px = 0, y0 = 0, py = 0;
  int nx = 0, ny = 0;
  Coord x(int i) const { return x0 + i * px; }
  Coord y(int j) const { return y0 + j * py; }
};

struct Node {
  int layer = 0, ix = 0, iy = 0;  // layer 0 = Metal1, 1 = Metal2, 2 = Metal3
  bool operator<(const Node& o) const {
    return layer != o.layer ? layer < o.layer : ix != o.ix ? ix < o.ix : iy < o.iy;
  }
  bool operator==(const Node& o) const { return layer == o.layer && ix == o.ix && iy == o.iy; }
};

// A terminal: a set of nodes already joined to the net (inside a device's
// metal, or the end of an access stub), a track (reached by a Via2 at any
// Metal2 node of its row), or a pin (a vertical Metal2 run of pin_nodes
// nodes inside the pin span, drawn where the route reaches it).
struct MazeTerminal {
  enum Kind { Nodes, Track, Pin } kind = Nodes;
  std::vector<Node> nodes;  // Nodes
  int track_row = 0;        // Track: the row of the track's centre line
  std::string what;         // for messages
};

struct MazeNet {
  std::string net;
  std::vector<MazeTerminal> terminals;
};

struct PinSpec {
  std::string layer;  // "Metal2"
  int row_lo = 0, row_hi = 0;  // rows whose nodes a pin run may cover
  int nodes = 3;               // length of the run in nodes
  Coord width = 0;
};

class Maze {
 public:
  Maze(layout::Drawing& d, const ViaRules& vr, MazeGrid g, std::vector<MazeLayer> layers,
       std::map<std::string, Coord> cut_space, PinSpec pin);

  // Routes one net and draws it; returns "" or what stopped it. The pin's
  // rectangle (Metal2) is returned through pin_rect when the net has one.
  std::string route(const MazeNet& n, geom::Rect* pin_rect);

  // Whether `r` on `layer` may be drawn for `net` (the rule above).
  bool free(const std::string& layer, const geom::Rect& r, const std::string& net) const;
  // Joins each pair of same-net shapes closer than the spacing (a gap that
  // the router left, say between a wire's end and an off-grid pad) by a
  // bridge of at least the wire's width, where it is free; returns how many.
  int bridge();
  // Lengthens each piece of a net on `layer` whose area is under min_area
  // (along y first), where free.
  void grow_small(const std::string& layer, Coord min_area);
  // The rect that joins a and b across their gap, if they face each other
  // over at least minw.
  static std::optional<geom::Rect> bridge_of(const geom::Rect& a, const geom::Rect& b, Coord minw);
  // Adds a shape to the drawing and to the index.
  void add(const std::string& layer, const geom::Rect& r, const std::string& net);
  // Via shapes at (x, y): the cut and its landings, each landing long along
  // x (its endcap enclosure, V1.c1 / M2.c1 / M3.c1, along x and the side
  // enclosure along y), except Via2's Metal2 landing, long along y.
  std::vector<std::pair<std::string, geom::Rect>> via_shapes(int lower, Coord x, Coord y) const;
  bool via_free(int lower, Coord x, Coord y, const std::string& net) const;
  void draw_via(int lower, Coord x, Coord y, const std::string& net);
  geom::Rect wire_rect(int layer, Coord xa, Coord ya, Coord xb, Coord yb) const;
  const MazeGrid& grid() const { return g_; }
  const std::vector<MazeLayer>& layers() const { return layers_; }

 private:
  struct Bucketed {
    std::vector<layout::Shape> shapes;
    std::map<std::pair<Coord, Coord>, std::vector<size_t>> buckets;
  };
  bool edge_ok(const Node& a, const Node& b, const std::string& net, std::map<std::pair<Node, Node>, bool>& memo) const;
  bool pin_ok(const Node& centre, const std::string& net, std::map<Node, bool>& memo) const;
  geom::Rect pin_rect_at(const Node& centre) const;
  void index(const std::string& layer, const layout::Shape& s);

  layout::Drawing& d_;
  ViaRules vr_;
  MazeGrid g_;
  std::vector<MazeLayer> layers_;
  std::map<std::string, Coord> cut_space_;
  PinSpec pin_;
  std::map<std::string, Bucketed> idx_;
};

}  // namespace bx::route
