// GDSII stream writer and reader: BOUNDARY, PATH, SREF, AREF, TEXT.
// Units: database unit 1 nm (1e-9 m), user unit 1 um (1e-3 database units per
// user unit). Coordinates are nm as geom::Coord.
#pragma once
#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace bx::gds {

struct LayerKey {
  int layer = 0, datatype = 0;
  bool operator<(const LayerKey& o) const {
    return layer != o.layer ? layer < o.layer : datatype < o.datatype;
  }
  bool operator==(const LayerKey& o) const { return layer == o.layer && datatype == o.datatype; }
};

struct Boundary {
  LayerKey layer;
  std::vector<geom::Point> pts;  // closed: last point equals the first, as GDSII stores it
  bool operator==(const Boundary& o) const { return layer == o.layer && pts == o.pts; }
};

struct Path {
  LayerKey layer;
  int pathtype = 0;
  geom::Coord width = 0;
  std::vector<geom::Point> pts;
  bool operator==(const Path& o) const {
    return layer == o.layer && pathtype == o.pathtype && width == o.width && pts == o.pts;
  }
};

// Transform of a reference, applied as GDSII does: reflect about x (if
// reflect_x), then rotate by angle (degrees, multiples of 90 only), then move.
struct Trans {
  bool reflect_x = false;
  int angle = 0;  // 0, 90, 180, 270
  geom::Point origin;
  geom::Point apply(geom::Point p) const;
  geom::Rect apply(const geom::Rect& r) const;
  bool operator==(const Trans& o) const {
    return reflect_x == o.reflect_x && angle == o.angle && origin == o.origin;
  }
};

struct SRef {
  std::string cell;
  Trans trans;
  bool operator==(const SRef& o) const { return cell == o.cell && trans == o.trans; }
};

struct ARef {
  std::string cell;
  Trans trans;
  int cols = 1, rows = 1;
  geom::Point col_step, row_step;  // displacement per column and per row
  bool operator==(const ARef& o) const {
    return cell == o.cell && trans == o.trans && cols == o.cols && rows == o.rows &&
           col_step == o.col_step && row_step == o.row_step;
  }
};

struct Text {
  LayerKey layer;
  std::string text;
  geom::Point at;
  bool operator==(const Text& o) const { return layer == o.layer && text == o.text && at == o.at; }
};

struct Cell {
  std::string name;
  std::vector<Boundary> boundaries;
  std::vector<Path> paths;
  std::vector<SRef> srefs;
  std::vector<ARef> arefs;
  std::vector<Text> texts;

  void add_rect(LayerKey l, const geom::Rect& r);  // as a 5-point BOUNDARY
  bool operator==(const Cell& o) const {
    return name == o.name && boundaries == o.boundaries && paths == o.paths && srefs == o.srefs &&
           arefs == o.arefs && texts == o.texts;
  }
};

struct Library {
  std::string name = "bexlay";
  double user_unit = 1e-3;  // user units per database unit (1 nm dbu, um user unit)
  double meters_per_dbu = 1e-9;
  std::vector<Cell> cells;  // order kept on write

  Cell* find(const std::string& name);
  const Cell* find(const std::string& name) const;
  // Top cells: those no other cell references, in library order.
  std::vector<std::string> top_cells() const;
  // All boundaries of `cell` and its references, flattened, per layer, as
  // rects; a boundary that is not an axis-parallel rectangle is split into
  // rects of its rectilinear area, and a non-rectilinear one throws.
  std::map<LayerKey, geom::Region> flatten(const std::string& cell) const;
  // The same for the listed layers only; boundaries on other layers are not
  // read, so a 45-degree shape there (the npn13G2 PCell's Activ.mask 1/20
  // and nSD.block 7/21) does not throw.
  std::map<LayerKey, geom::Region> flatten(const std::string& cell, const std::vector<LayerKey>& only) const;
  // Bounding box of every boundary, path and reference of the cell, any
  // angle (paths counted by their points, widened by half their width).
  geom::Rect bbox(const std::string& cell) const;
  // Texts of the cell and its references, transformed to the cell.
  std::vector<Text> flat_texts(const std::string& cell) const;
};

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Writes the library. The modification and access dates are fixed
// (1970-01-01 00:00:00) so that the same library gives the same bytes.
void write(const Library& lib, const std::string& path);
std::vector<std::uint8_t> encode(const Library& lib);
// Reads a GDSII stream; throws Error naming the file and record offset on a
// truncated or malformed stream. Units are converted to 1 nm database units;
// a file whose dbu is not an integer number of nm throws.
Library read(const std::string& path);
Library decode(const std::vector<std::uint8_t>& bytes, const std::string& name_for_errors);

}  // namespace bx::gds
