// GDSII stream writer and reader; see gds.hpp.
//
// A record is a 2-byte big-endian length (header included), a record type byte
// and a data type byte, then the data. Coordinates are 4-byte signed integers,
// reals are the 8-byte excess-64 base-16 GDSII format.
#include "gds/gds.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iterator>
#include <limits>
#include <set>
#include <sstream>

namespace bx::gds {

using geom::Coord;
using geom::Point;
using geom::Rect;

namespace {

// Record types (high byte) as the GDSII stream format numbers them.
enum Rec : std::uint8_t {
  HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05,
  STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, PATH = 0x09, SREF = 0x0A, AREF = 0x0B,
  TEXT = 0x0C, LAYER = 0x0D, DATATYPE = 0x0E, WIDTH = 0x0F, XY = 0x10, ENDEL = 0x11,
  SNAME = 0x12, COLROW = 0x13, TEXTNODE = 0x14, NODE = 0x15, TEXTTYPE = 0x16,
  PRESENTATION = 0x17, SPACING = 0x18, STRING = 0x19, STRANS = 0x1A, MAG = 0x1B, ANGLE = 0x1C,
  UINTEGER = 0x1D, USTRING = 0x1E, REFLIBS = 0x1F, FONTS = 0x20, PATHTYPE = 0x21,
  GENERATIONS = 0x22, ATTRTABLE = 0x23, STYPTABLE = 0x24, STRTYPE = 0x25, ELFLAGS = 0x26,
  ELKEY = 0x27, LINKTYPE = 0x28, LINKKEYS = 0x29, NODETYPE = 0x2A, PROPATTR = 0x2B,
  PROPVALUE = 0x2C, BOX = 0x2D, BOXTYPE = 0x2E, PLEX = 0x2F, BGNEXTN = 0x30, ENDEXTN = 0x31,
  TAPENUM = 0x32, TAPECODE = 0x33, STRCLASS = 0x34, RESERVED = 0x35, FORMAT = 0x36, MASK = 0x37,
  ENDMASKS = 0x38, LIBDIRSIZE = 0x39, SRFNAME = 0x3A, LIBSECUR = 0x3B,
};
constexpr std::uint8_t kLastRec = LIBSECUR;

// Data types.
enum Dt : std::uint8_t { NODATA = 0, BITARRAY = 1, INT2 = 2, INT4 = 3, REAL4 = 4, REAL8 = 5, ASCII = 6 };

// ---------------------------------------------------------------- reals

std::uint64_t to_real8(double v) {
  if (v == 0.0) return 0;
  std::uint64_t sign = 0;
  if (v < 0) { sign = 1ull << 63; v = -v; }
  int exp = 64;
  while (v >= 1.0) { v /= 16.0; ++exp; }
  while (v < 1.0 / 16.0) { v *= 16.0; --exp; }
  // v in [1/16, 1): v * 2^56 is an integer below 2^56 (a double has 53 bits).
  auto mant = static_cast<std::uint64_t>(std::ldexp(v, 56));
  if (exp < 0 || exp > 127) throw Error("gds: real " + std::to_string(v) + " out of GDSII range");
  return sign | (static_cast<std::uint64_t>(exp) << 56) | mant;
}

double from_real8(std::uint64_t b) {
  bool neg = b >> 63;
  int exp = static_cast<int>((b >> 56) & 0x7f) - 64;
  std::uint64_t mant = b & ((1ull << 56) - 1);
  double v = std::ldexp(static_cast<double>(mant), -56) * std::pow(16.0, exp);
  return neg ? -v : v;
}

// ---------------------------------------------------------------- writer

class Writer {
 public:
  std::vector<std::uint8_t> out;

  void record(std::uint8_t rec, std::uint8_t dt, const std::vector<std::uint8_t>& data) {
    size_t len = data.size() + 4;
    if (len > 0xfffe) throw Error("gds: record of " + std::to_string(len) + " bytes is longer than GDSII allows");
    out.push_back(static_cast<std::uint8_t>(len >> 8));
    out.push_back(static_cast<std::uint8_t>(len));
    out.push_back(rec);
    out.push_back(dt);
    out.insert(out.end(), data.begin(), data.end());
  }
  void empty(std::uint8_t rec) { record(rec, NODATA, {}); }
  void int2(std::uint8_t rec, const std::vector<int>& v) {
    std::vector<std::uint8_t> d;
    for (int x : v) {
      if (x < -32768 || x > 32767) throw Error("gds: value " + std::to_string(x) + " does not fit a 2-byte integer");
      auto u = static_cast<std::uint16_t>(static_cast<std::int16_t>(x));
      d.push_back(static_cast<std::uint8_t>(u >> 8));
      d.push_back(static_cast<std::uint8_t>(u));
    }
    record(rec, INT2, d);
  }
  static void put4(std::vector<std::uint8_t>& d, Coord x) {
    if (x < std::numeric_limits<std::int32_t>::min() || x > std::numeric_limits<std::int32_t>::max())
      throw Error("gds: coordinate " + std::to_string(x) + " nm does not fit a 4-byte integer");
    auto u = static_cast<std::uint32_t>(static_cast<std::int32_t>(x));
    for (int s = 24; s >= 0; s -= 8) d.push_back(static_cast<std::uint8_t>(u >> s));
  }
  void int4(std::uint8_t rec, const std::vector<Coord>& v) {
    std::vector<std::uint8_t> d;
    for (Coord x : v) put4(d, x);
    record(rec, INT4, d);
  }
  void xy(const std::vector<Point>& pts) {
    std::vector<std::uint8_t> d;
    for (const Point& p : pts) { put4(d, p.x); put4(d, p.y); }
    record(XY, INT4, d);
  }
  void real8(std::uint8_t rec, const std::vector<double>& v) {
    std::vector<std::uint8_t> d;
    for (double x : v) {
      std::uint64_t u = to_real8(x);
      for (int s = 56; s >= 0; s -= 8) d.push_back(static_cast<std::uint8_t>(u >> s));
    }
    record(rec, REAL8, d);
  }
  void ascii(std::uint8_t rec, const std::string& s) {
    std::vector<std::uint8_t> d(s.begin(), s.end());
    if (d.size() % 2) d.push_back(0);
    record(rec, ASCII, d);
  }
  void layer(const LayerKey& l, std::uint8_t type_rec) {
    int2(LAYER, {l.layer});
    int2(type_rec, {l.datatype});
  }
  void strans(const Trans& t) {
    if (t.angle % 90 != 0) throw Error("gds: angle " + std::to_string(t.angle) + " is not a multiple of 90 degrees");
    int a = ((t.angle % 360) + 360) % 360;
    if (!t.reflect_x && a == 0) return;
    std::vector<std::uint8_t> d{static_cast<std::uint8_t>(t.reflect_x ? 0x80 : 0x00), 0x00};
    record(STRANS, BITARRAY, d);
    if (a != 0) real8(ANGLE, {static_cast<double>(a)});
  }
};

// 1970-01-01 00:00:00, twice (modification and access).
const std::vector<int> kDates{1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0};

}  // namespace

// ---------------------------------------------------------------- model

Point Trans::apply(Point p) const {
  if (reflect_x) p.y = -p.y;
  Point r = p;
  switch (((angle % 360) + 360) % 360) {
    case 0: break;
    case 90: r = {-p.y, p.x}; break;
    case 180: r = {-p.x, -p.y}; break;
    case 270: r = {p.y, -p.x}; break;
    default: throw Error("gds: angle " + std::to_string(angle) + " is not a multiple of 90 degrees");
  }
  return {r.x + origin.x, r.y + origin.y};
}

Rect Trans::apply(const Rect& r) const {
  Point a = apply(Point{r.x0, r.y0});
  Point b = apply(Point{r.x1, r.y1});
  return {std::min(a.x, b.x), std::min(a.y, b.y), std::max(a.x, b.x), std::max(a.y, b.y)};
}

void Cell::add_rect(LayerKey l, const Rect& r) {
  boundaries.push_back({l, {{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}, {r.x0, r.y0}}});
}

Cell* Library::find(const std::string& n) {
  for (Cell& c : cells)
    if (c.name == n) return &c;
  return nullptr;
}

const Cell* Library::find(const std::string& n) const {
  for (const Cell& c : cells)
    if (c.name == n) return &c;
  return nullptr;
}

std::vector<std::string> Library::top_cells() const {
  std::set<std::string> used;
  for (const Cell& c : cells) {
    for (const SRef& s : c.srefs)
      if (s.cell != c.name) used.insert(s.cell);
    for (const ARef& a : c.arefs)
      if (a.cell != c.name) used.insert(a.cell);
  }
  std::vector<std::string> out;
  for (const Cell& c : cells)
    if (!used.count(c.name)) out.push_back(c.name);
  return out;
}

namespace {

// An integer affine map with a 90-degree-multiple rotation / reflection matrix.
struct Mat {
  Coord a = 1, b = 0, c = 0, d = 1;
  Point o;
  Point operator()(Point p) const { return {a * p.x + b * p.y + o.x, c * p.x + d * p.y + o.y}; }
  static Mat of(const Trans& t) {
    Mat m;
    Point ex = t.apply(Point{1, 0}), ey = t.apply(Point{0, 1});
    m.o = t.origin;
    m.a = ex.x - t.origin.x; m.c = ex.y - t.origin.y;
    m.b = ey.x - t.origin.x; m.d = ey.y - t.origin.y;
    return m;
  }
  Mat then(const Mat& outer) const {  // outer after this
    Mat m;
    m.a = outer.a * a + outer.b * c; m.b = outer.a * b + outer.b * d;
    m.c = outer.c * a + outer.d * c; m.d = outer.c * b + outer.d * d;
    m.o = outer(o);
    return m;
  }
  Mat moved(Point by) const { Mat m = *this; m.o = {o.x + by.x, o.y + by.y}; return m; }
};

std::string layer_text(const LayerKey& l) { return std::to_string(l.layer) + "/" + std::to_string(l.datatype); }

// Rects covering a closed rectilinear point loop, with the non-zero winding
// rule: between two consecutive distinct ys, the vertical edges crossing that
// slab are summed by direction from left to right.
std::vector<Rect> loop_rects(const std::vector<Point>& pts, const std::string& what) {
  std::vector<Point> p = pts;
  if (p.size() >= 2 && p.front() == p.back()) p.pop_back();
  for (size_t i = 0; i < p.size(); ++i) {
    const Point& a = p[i];
    const Point& b = p[(i + 1) % p.size()];
    if (a.x != b.x && a.y != b.y)
      throw Error("gds: " + what + " is not rectilinear: edge (" + std::to_string(a.x) + "," +
                  std::to_string(a.y) + ")-(" + std::to_string(b.x) + "," + std::to_string(b.y) + ") nm");
  }
  struct VEdge { Coord x, ylo, yhi; int dir; };
  std::vector<VEdge> ve;
  std::vector<Coord> ys;
  for (size_t i = 0; i < p.size(); ++i) {
    const Point& a = p[i];
    const Point& b = p[(i + 1) % p.size()];
    if (a.x == b.x && a.y != b.y) {
      ve.push_back({a.x, std::min(a.y, b.y), std::max(a.y, b.y), b.y > a.y ? 1 : -1});
      ys.push_back(a.y);
      ys.push_back(b.y);
    }
  }
  std::sort(ys.begin(), ys.end());
  ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
  std::vector<Rect> out;
  for (size_t s = 0; s + 1 < ys.size(); ++s) {
    std::vector<std::pair<Coord, int>> cross;
    for (const VEdge& e : ve)
      if (e.ylo <= ys[s] && e.yhi >= ys[s + 1]) cross.push_back({e.x, e.dir});
    std::sort(cross.begin(), cross.end());
    int wind = 0;
    Coord start = 0;
    for (const auto& [x, dir] : cross) {
      int before = wind;
      wind += dir;
      if (before == 0 && wind != 0) start = x;
      if (before != 0 && wind == 0 && x > start) out.push_back({start, ys[s], x, ys[s + 1]});
    }
  }
  return out;
}

// Rects of a path with pathtype 0 (flush) or 2 (extended by half the width) on
// axis-parallel segments. Inner vertices are extended by half the width so
// that 90-degree bends get their square outer corner.
std::vector<Rect> path_rects(const Path& path, const std::vector<Point>& pts, const std::string& what) {
  if (path.pathtype != 0 && path.pathtype != 2)
    throw Error("gds: " + what + " has pathtype " + std::to_string(path.pathtype) + "; only 0 and 2 are converted");
  Coord w = std::llabs(path.width);
  if (w % 2) throw Error("gds: " + what + " has odd width " + std::to_string(w) + " nm; half of it is off the 1 nm grid");
  Coord h = w / 2;
  std::vector<Rect> out;
  if (w == 0) return out;
  size_t n = pts.size();
  for (size_t i = 0; i + 1 < n; ++i) {
    Point a = pts[i], b = pts[i + 1];
    if (a == b) continue;
    if (a.x != b.x && a.y != b.y) throw Error("gds: " + what + " has a segment that is not axis-parallel");
    Coord ext_a = (i > 0 || path.pathtype == 2) ? h : 0;
    Coord ext_b = (i + 2 < n || path.pathtype == 2) ? h : 0;
    if (a.y == b.y) {
      Coord lo = std::min(a.x, b.x) - (a.x < b.x ? ext_a : ext_b);
      Coord hi = std::max(a.x, b.x) + (a.x < b.x ? ext_b : ext_a);
      out.push_back({lo, a.y - h, hi, a.y + h});
    } else {
      Coord lo = std::min(a.y, b.y) - (a.y < b.y ? ext_a : ext_b);
      Coord hi = std::max(a.y, b.y) + (a.y < b.y ? ext_b : ext_a);
      out.push_back({a.x - h, lo, a.x + h, hi});
    }
  }
  return out;
}

using FlatRects = std::map<LayerKey, std::vector<Rect>>;

struct Flattener {
  const Library& lib;
  std::set<LayerKey> only;  // empty: every layer
  std::map<std::string, FlatRects> memo;
  std::map<std::string, std::vector<Text>> memo_texts;
  std::set<std::string> open;

  const Cell& cell(const std::string& n, const std::string& from) {
    const Cell* c = lib.find(n);
    if (!c) throw Error("gds: cell " + n + (from.empty() ? "" : " (referenced by " + from + ")") + " not in library");
    if (open.count(n)) throw Error("gds: cell " + n + " references itself (directly or through children)");
    return *c;
  }

  template <class F>
  static void each_instance(const Cell& c, F f) {
    for (const SRef& s : c.srefs) f(s.cell, Mat::of(s.trans));
    for (const ARef& a : c.arefs) {
      Mat m = Mat::of(a.trans);
      for (int r = 0; r < a.rows; ++r)
        for (int k = 0; k < a.cols; ++k)
          f(a.cell, m.moved({k * a.col_step.x + r * a.row_step.x, k * a.col_step.y + r * a.row_step.y}));
    }
  }

  const FlatRects& rects(const std::string& n, const std::string& from = "") {
    auto it = memo.find(n);
    if (it != memo.end()) return it->second;
    const Cell& c = cell(n, from);
    open.insert(n);
    FlatRects out;
    for (size_t i = 0; i < c.boundaries.size(); ++i) {
      const Boundary& b = c.boundaries[i];
      if (!only.empty() && !only.count(b.layer)) continue;
      auto rs = loop_rects(b.pts, "cell " + n + " boundary " + std::to_string(i) + " on " + layer_text(b.layer));
      auto& v = out[b.layer];
      v.insert(v.end(), rs.begin(), rs.end());
    }
    for (size_t i = 0; i < c.paths.size(); ++i) {
      const Path& p = c.paths[i];
      if (!only.empty() && !only.count(p.layer)) continue;
      auto rs = path_rects(p, p.pts, "cell " + n + " path " + std::to_string(i) + " on " + layer_text(p.layer));
      auto& v = out[p.layer];
      v.insert(v.end(), rs.begin(), rs.end());
    }
    each_instance(c, [&](const std::string& child, const Mat& m) {
      const FlatRects& sub = rects(child, n);
      for (const auto& [key, rs] : sub) {
        auto& v = out[key];
        for (const Rect& r : rs) {
          Point a = m({r.x0, r.y0}), b = m({r.x1, r.y1});
          v.push_back({std::min(a.x, b.x), std::min(a.y, b.y), std::max(a.x, b.x), std::max(a.y, b.y)});
        }
      }
    });
    open.erase(n);
    return memo[n] = std::move(out);
  }

  const std::vector<Text>& texts(const std::string& n, const std::string& from = "") {
    auto it = memo_texts.find(n);
    if (it != memo_texts.end()) return it->second;
    const Cell& c = cell(n, from);
    open.insert(n);
    std::vector<Text> out = c.texts;
    each_instance(c, [&](const std::string& child, const Mat& m) {
      for (Text t : texts(child, n)) {
        t.at = m(t.at);
        out.push_back(t);
      }
    });
    open.erase(n);
    return memo_texts[n] = std::move(out);
  }
};

}  // namespace

std::map<LayerKey, geom::Region> Library::flatten(const std::string& name) const {
  return flatten(name, {});
}

std::map<LayerKey, geom::Region> Library::flatten(const std::string& name, const std::vector<LayerKey>& only) const {
  Flattener f{*this, {only.begin(), only.end()}, {}, {}, {}};
  std::map<LayerKey, geom::Region> out;
  for (const auto& [key, rs] : f.rects(name)) out[key] = geom::Region(rs);
  return out;
}

geom::Rect Library::bbox(const std::string& name) const {
  struct Box {
    bool any = false;
    Rect r;
    void add(Point p) {
      if (!any) { r = {p.x, p.y, p.x, p.y}; any = true; return; }
      r = {std::min(r.x0, p.x), std::min(r.y0, p.y), std::max(r.x1, p.x), std::max(r.y1, p.y)};
    }
  };
  std::map<std::string, Box> memo;
  std::set<std::string> open;
  std::function<Box(const std::string&)> of = [&](const std::string& n) -> Box {
    auto it = memo.find(n);
    if (it != memo.end()) return it->second;
    const Cell* c = find(n);
    if (!c) throw Error("gds: cell " + n + " not in library");
    if (open.count(n)) throw Error("gds: cell " + n + " references itself (directly or through children)");
    open.insert(n);
    Box b;
    for (const auto& x : c->boundaries)
      for (const auto& p : x.pts) b.add(p);
    for (const auto& x : c->paths) {
      geom::Coord h = x.width / 2;
      for (const auto& p : x.pts) {
        b.add({p.x - h, p.y - h});
        b.add({p.x + h, p.y + h});
      }
    }
    auto child = [&](const std::string& cn, const Mat& m) {
      Box cb = of(cn);
      if (!cb.any) return;
      b.add(m({cb.r.x0, cb.r.y0}));
      b.add(m({cb.r.x1, cb.r.y1}));
      b.add(m({cb.r.x0, cb.r.y1}));
      b.add(m({cb.r.x1, cb.r.y0}));
    };
    Flattener::each_instance(*c, child);
    open.erase(n);
    return memo[n] = b;
  };
  Box b = of(name);
  if (!b.any) throw Error("gds: cell " + name + " is empty");
  return b.r;
}

std::vector<Text> Library::flat_texts(const std::string& name) const {
  Flattener f{*this, {}, {}, {}, {}};
  return f.texts(name);
}

// ---------------------------------------------------------------- write

std::vector<std::uint8_t> encode(const Library& lib) {
  Writer w;
  w.int2(HEADER, {600});
  w.int2(BGNLIB, kDates);
  w.ascii(LIBNAME, lib.name);
  w.real8(UNITS, {lib.user_unit, lib.meters_per_dbu});
  for (const Cell& c : lib.cells) {
    w.int2(BGNSTR, kDates);
    w.ascii(STRNAME, c.name);
    for (const Boundary& b : c.boundaries) {
      w.empty(BOUNDARY);
      w.layer(b.layer, DATATYPE);
      w.xy(b.pts);
      w.empty(ENDEL);
    }
    for (const Path& p : c.paths) {
      w.empty(PATH);
      w.layer(p.layer, DATATYPE);
      w.int2(PATHTYPE, {p.pathtype});
      w.int4(WIDTH, {p.width});
      w.xy(p.pts);
      w.empty(ENDEL);
    }
    for (const SRef& s : c.srefs) {
      w.empty(SREF);
      w.ascii(SNAME, s.cell);
      w.strans(s.trans);
      w.xy({s.trans.origin});
      w.empty(ENDEL);
    }
    for (const ARef& a : c.arefs) {
      w.empty(AREF);
      w.ascii(SNAME, a.cell);
      w.strans(a.trans);
      w.int2(COLROW, {a.cols, a.rows});
      const Point& o = a.trans.origin;
      w.xy({o,
            {o.x + a.cols * a.col_step.x, o.y + a.cols * a.col_step.y},
            {o.x + a.rows * a.row_step.x, o.y + a.rows * a.row_step.y}});
      w.empty(ENDEL);
    }
    for (const Text& t : c.texts) {
      w.empty(TEXT);
      w.layer(t.layer, TEXTTYPE);
      w.xy({t.at});
      w.ascii(STRING, t.text);
      w.empty(ENDEL);
    }
    w.empty(ENDSTR);
  }
  w.empty(ENDLIB);
  return std::move(w.out);
}

void write(const Library& lib, const std::string& path) {
  auto bytes = encode(lib);
  std::ofstream f(path, std::ios::binary | std::ios::trunc);
  if (!f) throw Error(path + ": cannot open for writing");
  f.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
  f.close();
  if (!f) throw Error(path + ": write failed");
}

// ---------------------------------------------------------------- read

namespace {

struct Record {
  size_t offset = 0;
  std::uint8_t rec = 0, dt = 0;
  const std::uint8_t* data = nullptr;
  size_t len = 0;  // data bytes
};

// Data type each record must carry (records that the reader interprets or
// skips). 0xff: any.
std::uint8_t expected_dt(std::uint8_t rec) {
  switch (rec) {
    case HEADER: case BGNLIB: case BGNSTR: case LAYER: case DATATYPE: case COLROW: case TEXTTYPE:
    case PATHTYPE: case GENERATIONS: case NODETYPE: case PROPATTR: case BOXTYPE: case FORMAT:
    case LIBDIRSIZE: case LIBSECUR: case STRTYPE: case TAPENUM: case TAPECODE:
      return INT2;
    case WIDTH: case XY: case PLEX: case BGNEXTN: case ENDEXTN: case ELKEY:
      return INT4;
    case UNITS: case MAG: case ANGLE:
      return REAL8;
    case LIBNAME: case STRNAME: case SNAME: case STRING: case REFLIBS: case FONTS: case ATTRTABLE:
    case PROPVALUE: case MASK: case SRFNAME: case STYPTABLE:
      return ASCII;
    case PRESENTATION: case STRANS: case ELFLAGS: case STRCLASS:
      return BITARRAY;
    case ENDLIB: case ENDSTR: case BOUNDARY: case PATH: case SREF: case AREF: case TEXT: case ENDEL:
    case TEXTNODE: case NODE: case BOX: case ENDMASKS:
      return NODATA;
    default:
      return 0xff;
  }
}

class Reader {
 public:
  Reader(const std::vector<std::uint8_t>& b, const std::string& name) : bytes_(b), name_(name) {}

  [[noreturn]] void fail(size_t offset, const std::string& what) const {
    throw Error(name_ + ": byte offset " + std::to_string(offset) + ": " + what);
  }

  Record next() {
    if (pos_ + 4 > bytes_.size())
      fail(pos_, pos_ >= bytes_.size() ? "truncated: stream ends before ENDLIB" : "truncated record header");
    Record r;
    r.offset = pos_;
    size_t len = (static_cast<size_t>(bytes_[pos_]) << 8) | bytes_[pos_ + 1];
    r.rec = bytes_[pos_ + 2];
    r.dt = bytes_[pos_ + 3];
    if (len < 4 || len % 2) fail(pos_, "bad record length " + std::to_string(len));
    if (pos_ + len > bytes_.size())
      fail(pos_, "truncated: record of " + std::to_string(len) + " bytes, " + std::to_string(bytes_.size() - pos_) + " left");
    if (r.rec > kLastRec) fail(pos_, "unknown record type 0x" + hex(r.rec));
    std::uint8_t want = expected_dt(r.rec);
    if (want != 0xff && r.dt != want)
      fail(pos_, "record type 0x" + hex(r.rec) + " with data type " + std::to_string(r.dt) + ", expected " + std::to_string(want));
    r.data = bytes_.data() + pos_ + 4;
    r.len = len - 4;
    size_t unit = r.dt == INT2 || r.dt == BITARRAY ? 2 : r.dt == INT4 || r.dt == REAL4 ? 4 : r.dt == REAL8 ? 8 : 1;
    if (r.len % unit) fail(pos_, "record type 0x" + hex(r.rec) + " has " + std::to_string(r.len) + " data bytes, not a multiple of " + std::to_string(unit));
    pos_ += len;
    return r;
  }

  static std::string hex(std::uint8_t v) {
    const char* d = "0123456789abcdef";
    return std::string{d[v >> 4], d[v & 15]};
  }

  std::vector<int> int2(const Record& r, size_t min_count) const {
    std::vector<int> v;
    for (size_t i = 0; i + 1 < r.len; i += 2)
      v.push_back(static_cast<std::int16_t>((r.data[i] << 8) | r.data[i + 1]));
    if (v.size() < min_count) fail(r.offset, "record type 0x" + hex(r.rec) + " has too few values");
    return v;
  }
  std::vector<Coord> int4(const Record& r, size_t min_count) const {
    std::vector<Coord> v;
    for (size_t i = 0; i + 3 < r.len; i += 4) {
      std::uint32_t u = (static_cast<std::uint32_t>(r.data[i]) << 24) | (static_cast<std::uint32_t>(r.data[i + 1]) << 16) |
                        (static_cast<std::uint32_t>(r.data[i + 2]) << 8) | r.data[i + 3];
      v.push_back(static_cast<std::int32_t>(u));
    }
    if (v.size() < min_count) fail(r.offset, "record type 0x" + hex(r.rec) + " has too few values");
    return v;
  }
  std::vector<double> real8(const Record& r, size_t min_count) const {
    std::vector<double> v;
    for (size_t i = 0; i + 7 < r.len; i += 8) {
      std::uint64_t u = 0;
      for (int k = 0; k < 8; ++k) u = (u << 8) | r.data[i + k];
      v.push_back(from_real8(u));
    }
    if (v.size() < min_count) fail(r.offset, "record type 0x" + hex(r.rec) + " has too few values");
    return v;
  }
  static std::string ascii(const Record& r) {
    std::string s(reinterpret_cast<const char*>(r.data), r.len);
    while (!s.empty() && s.back() == '\0') s.pop_back();
    return s;
  }

  Library read() {
    Library lib;
    Record h = next();
    if (h.rec != HEADER) fail(h.offset, "stream does not start with HEADER");
    bool have_units = false;
    while (true) {
      Record r = next();
      switch (r.rec) {
        case BGNLIB: case REFLIBS: case FONTS: case ATTRTABLE: case GENERATIONS: case FORMAT: case MASK:
        case ENDMASKS: case LIBDIRSIZE: case SRFNAME: case LIBSECUR:
          break;
        case LIBNAME: lib.name = ascii(r); break;
        case UNITS: {
          auto u = real8(r, 2);
          double nm = u[1] / 1e-9;
          double k = std::round(nm);
          if (!(u[1] > 0) || k < 1 || std::fabs(nm - k) > 1e-6 * k) {
            std::ostringstream s;
            s << "database unit " << u[1] << " m is not an integer number of nm";
            fail(r.offset, s.str());
          }
          scale_ = static_cast<Coord>(k);
          have_units = true;
          break;
        }
        case BGNSTR:
          if (!have_units) fail(r.offset, "BGNSTR before UNITS");
          lib.cells.push_back(read_cell(r));
          if (std::count_if(lib.cells.begin(), lib.cells.end(),
                            [&](const Cell& c) { return c.name == lib.cells.back().name; }) > 1)
            fail(r.offset, "cell " + lib.cells.back().name + " defined twice");
          break;
        case ENDLIB:
          return lib;  // bytes after ENDLIB (block padding) are not read
        default:
          fail(r.offset, "record type 0x" + hex(r.rec) + " not allowed at library level");
      }
    }
  }

 private:
  Cell read_cell(const Record& begin) {
    Cell c;
    bool named = false;
    while (true) {
      Record r = next();
      switch (r.rec) {
        case STRNAME: c.name = ascii(r); named = true; break;
        case STRCLASS: break;
        case ENDSTR:
          if (!named) fail(begin.offset, "structure without STRNAME");
          return c;
        case BOUNDARY: case PATH: case SREF: case AREF: case TEXT: case NODE: case BOX:
          if (!named) fail(r.offset, "element before STRNAME");
          read_element(c, r);
          break;
        default:
          fail(r.offset, "record type 0x" + hex(r.rec) + " not allowed in a structure");
      }
    }
  }

  Point pt(Coord x, Coord y) const { return {x * scale_, y * scale_}; }

  void read_element(Cell& c, const Record& start) {
    LayerKey layer;
    bool have_layer = false;
    int pathtype = 0;
    Coord width = 0;
    std::vector<Point> xy;
    bool have_xy = false;
    std::string sname, string;
    bool have_sname = false, have_string = false;
    bool reflect = false;
    double angle = 0;
    int cols = 0, rows = 0;
    size_t xy_offset = start.offset;
    while (true) {
      Record r = next();
      switch (r.rec) {
        case ENDEL: goto done;
        case LAYER: layer.layer = int2(r, 1)[0]; have_layer = true; break;
        case DATATYPE: case TEXTTYPE: layer.datatype = int2(r, 1)[0]; break;
        case PATHTYPE: pathtype = int2(r, 1)[0]; break;
        case WIDTH: width = int4(r, 1)[0] * scale_; break;
        case XY: {
          auto v = int4(r, 2);
          if (v.size() % 2) fail(r.offset, "XY with an odd number of coordinates");
          xy.clear();
          for (size_t i = 0; i < v.size(); i += 2) xy.push_back(pt(v[i], v[i + 1]));
          have_xy = true;
          xy_offset = r.offset;
          break;
        }
        case SNAME: sname = ascii(r); have_sname = true; break;
        case STRING: string = ascii(r); have_string = true; break;
        case STRANS: {
          if (r.len < 2) fail(r.offset, "STRANS without data");
          int bits = (r.data[0] << 8) | r.data[1];
          if (start.rec != TEXT && (bits & 0x0006))
            fail(r.offset, "absolute magnification or angle in STRANS is not supported");
          reflect = bits & 0x8000;
          break;
        }
        case MAG: {
          double m = real8(r, 1)[0];
          if (start.rec != TEXT && std::fabs(m - 1.0) > 1e-9) fail(r.offset, "magnification other than 1 is not supported");
          break;
        }
        case ANGLE: angle = real8(r, 1)[0]; break;
        case COLROW: {
          auto v = int2(r, 2);
          cols = v[0];
          rows = v[1];
          break;
        }
        case ELFLAGS: case PLEX: case PROPATTR: case PROPVALUE: case PRESENTATION: case NODETYPE:
        case BOXTYPE: case BGNEXTN: case ENDEXTN: case ELKEY:
          break;
        default:
          fail(r.offset, "record type 0x" + hex(r.rec) + " not allowed in an element (element at byte offset " +
                             std::to_string(start.offset) + ")");
      }
    }
  done:
    auto need = [&](bool ok, const char* what) {
      if (!ok) fail(start.offset, std::string("element without ") + what);
    };
    auto trans = [&](Point origin) {
      Trans t;
      t.reflect_x = reflect;
      double q = angle / 90.0;
      double rq = std::round(q);
      if (std::fabs(q - rq) > 1e-9) fail(start.offset, "angle " + std::to_string(angle) + " is not a multiple of 90 degrees");
      t.angle = static_cast<int>(((static_cast<long>(rq) % 4) + 4) % 4) * 90;
      t.origin = origin;
      return t;
    };
    switch (start.rec) {
      case BOUNDARY: {
        need(have_layer, "LAYER");
        need(have_xy, "XY");
        if (xy.size() < 4) fail(xy_offset, "BOUNDARY with fewer than 4 points");
        if (!(xy.front() == xy.back())) fail(xy_offset, "BOUNDARY not closed (last point differs from first)");
        c.boundaries.push_back({layer, xy});
        break;
      }
      case PATH:
        need(have_layer, "LAYER");
        need(have_xy, "XY");
        c.paths.push_back({layer, pathtype, width, xy});
        break;
      case SREF:
        need(have_sname, "SNAME");
        need(have_xy, "XY");
        c.srefs.push_back({sname, trans(xy[0])});
        break;
      case AREF: {
        need(have_sname, "SNAME");
        need(have_xy, "XY");
        if (xy.size() != 3) fail(xy_offset, "AREF XY needs 3 points");
        if (cols < 1 || rows < 1) fail(start.offset, "AREF without a valid COLROW");
        ARef a;
        a.cell = sname;
        a.trans = trans(xy[0]);
        a.cols = cols;
        a.rows = rows;
        Coord cx = xy[1].x - xy[0].x, cy = xy[1].y - xy[0].y;
        Coord rx = xy[2].x - xy[0].x, ry = xy[2].y - xy[0].y;
        if (cx % cols || cy % cols || rx % rows || ry % rows)
          fail(xy_offset, "AREF lattice is not an integer number of nm per column / row");
        a.col_step = {cx / cols, cy / cols};
        a.row_step = {rx / rows, ry / rows};
        c.arefs.push_back(a);
        break;
      }
      case TEXT:
        need(have_layer, "LAYER");
        need(have_xy, "XY");
        need(have_string, "STRING");
        c.texts.push_back({layer, string, xy[0]});
        break;
      default:  // NODE, BOX: read to ENDEL and dropped
        break;
    }
  }

  const std::vector<std::uint8_t>& bytes_;
  std::string name_;
  size_t pos_ = 0;
  Coord scale_ = 1;
};

}  // namespace

Library decode(const std::vector<std::uint8_t>& bytes, const std::string& name_for_errors) {
  return Reader(bytes, name_for_errors).read();
}

Library read(const std::string& path) {
  std::ifstream f(path, std::ios::binary);
  if (!f) throw Error(path + ": cannot open for reading");
  std::vector<std::uint8_t> bytes((std::istreambuf_iterator<char>(f)), std::istreambuf_iterator<char>());
  if (f.bad()) throw Error(path + ": read failed");
  return decode(bytes, path);
}

}  // namespace bx::gds
