// Integer geometry on the layout grid. Database unit 1 nm; the drawing grid is
// 5 nm. Rectangles are half-open in nothing: a Rect covers [x0,x1] x [y0,y1]
// as a closed box, and two Rects that share an edge touch (and so connect).
#pragma once
#include <cstdint>
#include <string>
#include <vector>

namespace bx::geom {

using Coord = std::int64_t;  // nm

constexpr Coord kGrid = 5;  // nm: the kit's grid (rule "grid" = 0.005 um)

struct Point {
  Coord x = 0, y = 0;
  bool operator==(const Point& o) const { return x == o.x && y == o.y; }
};

struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;  // x0 <= x1, y0 <= y1
  static Rect from_center(Coord cx, Coord cy, Coord w, Coord h);
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  Coord area() const { return width() * height(); }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  Rect bloated(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
  Rect moved(Coord dx, Coord dy) const { return {x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }
  bool overlaps(const Rect& o) const;   // shared area > 0
  bool touches(const Rect& o) const;    // overlap or a shared edge segment of length > 0
  bool contains(const Rect& o) const;   // o lies inside (edges may coincide)
  bool on_grid(Coord grid = kGrid) const;
  bool operator==(const Rect& o) const {
    return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1;
  }
  bool operator<(const Rect& o) const;  // lexicographic (x0, y0, x1, y1)
};

// Euclidean distance between the closest points of two rects (0 if they touch).
double distance(const Rect& a, const Rect& b);

// A rectilinear polygon without holes: the hull, counter-clockwise, first point
// not repeated, no collinear points.
struct Polygon {
  std::vector<Point> pts;
  Rect bbox() const;
  Coord area() const;
  bool rectilinear() const;
};

// A set of rectangles seen as the union of their areas.
class Region {
 public:
  Region() = default;
  explicit Region(std::vector<Rect> rects);
  void add(const Rect& r);
  void add(const Region& o);
  const std::vector<Rect>& rects() const { return rects_; }
  bool empty() const;

  // Disjoint rectangles covering exactly the union (maximal horizontal strips,
  // deterministic order).
  std::vector<Rect> merged() const;
  // The union split into connected pieces (rects that overlap or touch by an
  // edge are one piece); each piece as its merged rectangles.
  std::vector<std::vector<Rect>> pieces() const;
  // Outline polygons of the union; pieces with holes are reported by
  // has_holes() and their outer hull only is returned.
  std::vector<Polygon> polygons() const;
  bool has_holes() const;

  Region bloated(Coord d) const;                // Minkowski sum with a square of side 2d
  Region minus(const Region& o) const;          // area difference
  Region intersected(const Region& o) const;
  bool covers(const Rect& r) const;             // r lies inside the union
  Coord area() const;                           // area of the union
  Rect bbox() const;

 private:
  std::vector<Rect> rects_;
};

// Own checks on what the synthesiser drew. Each finding names the check, the
// value in nm and a box where it was found.
struct Finding {
  std::string check;  // e.g. "space", "width", "enclosure", "grid"
  Coord value = 0;    // the limit that was not met, nm
  Rect where;
  std::string text() const;
};

// Distinct pieces of the region closer than `space` (Euclidean, corner to
// corner too). Pieces that touch are one piece and are not compared; pieces
// that meet only at a corner point are distinct and at distance 0. Notches
// inside one piece are not checked. One finding per pair of pieces, at the gap
// between their closest rects.
std::vector<Finding> check_space(const Region& layer, Coord space);
// Every part of the union at least `width` wide in x and y: a part where no
// width x width square fits inside the union is reported (the union minus its
// morphological opening with that square), one finding per connected part,
// with its bounding box.
std::vector<Finding> check_width(const Region& layer, Coord width);
// Every rect of `inner`, bloated by `enclosure`, lies inside `outer`.
std::vector<Finding> check_enclosure(const Region& inner, const Region& outer, Coord enclosure);
// Every coordinate of every rect is a multiple of grid.
std::vector<Finding> check_grid(const Region& layer, Coord grid = kGrid);

}  // namespace bx::geom
