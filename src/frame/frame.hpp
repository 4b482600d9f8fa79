// The row frame (frames/NAME.json): site, rails, tracks, pin span, guard ring,
// device regions. Every key of the file is read into a plain struct; a missing
// key, a key of the wrong type, an unknown key or a number that breaks the
// frame's own sense (a length off the 5 nm grid, an empty span) is an error.
// Lengths are nm, y measured from the cell's bottom edge.
#pragma once
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace bx::frame {

using Coord = std::int64_t;  // nm

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Site {
  std::string name;      // "bexlay_tall"
  std::string cls;       // LEF class: "CORE"
  Coord width = 0;       // 480
  Coord height = 0;      // 15120
  std::string symmetry;  // LEF site symmetry: "Y"
};

// A full-width horizontal wire of the frame: a rail or a track.
struct Line {
  std::string net;    // "VCC", "BIAS", ...
  std::string use;    // LEF USE: POWER, GROUND, SIGNAL, ANALOG, CLOCK
  std::string layer;  // kit LEF name: "Metal1", "Metal3"
  Coord y_center = 0;
  Coord width = 0;
  Coord y0() const { return y_center - width / 2; }
  Coord y1() const { return y_center + width / 2; }
};

// The substrate tie under a rail (Activ + pSD + Cont).
struct RailTie {
  std::string net;
  Coord y_center = 0;
  Coord activ_height = 0, psd_height = 0;
  Coord cont_size = 0, cont_pitch = 0, cont_x_offset = 0;
};

// Vertical pin stubs: layer, width, x grid (x = x_offset + k * x_pitch), y span.
struct Pins {
  std::string layer;
  Coord width = 0, x_pitch = 0, x_offset = 0, y_min = 0, y_max = 0;
};

// The ptap1 guard ring around the HBTs; rows are the y centres of its
// horizontal sides.
struct Ring {
  std::string net;
  Coord activ_width = 0, psd_overhang = 0, metal1_width = 0;
  Coord cont_size = 0, cont_pitch = 0, cont_x_offset = 0;
  std::vector<Coord> rows;
};

struct Span {
  Coord lo = 0, hi = 0;  // lo < hi
};

struct Regions {
  Span mos, hbt, load;
};

struct Hbt {
  Coord pcell_origin_y = 0, pitch = 0;
  Coord n_activ_top = 0;  // N+ Activ (the MOS row's) ends at or below this y (npnG2.d.N_Activ)
};

struct Frame {
  std::string name;   // key "frame": "tall"
  std::string about;  // free text
  std::string units;  // must be "nm"
  Site site;
  Coord cell_width_step = 0;
  std::vector<Line> rails;
  RailTie rail_tie;
  std::vector<Line> tracks;
  Pins pins;
  Ring ring;
  Regions regions;
  Hbt hbt;

  // The rail or track carrying `net`, or nullptr.
  const Line* rail(const std::string& net) const;
  const Line* track(const std::string& net) const;
  const Line* line(const std::string& net) const;  // rail first, then track
};

// Parses frame JSON text; `name_for_errors` names the source in messages.
Frame parse(const std::string& json_text, const std::string& name_for_errors);
// Reads a frame file; throws Error naming the file on a missing or bad file.
Frame read(const std::string& path);
// "tall" -> "<root>/frames/tall.json"; a value holding '/' or ending in
// ".json" is a path and is returned as given.
std::string resolve(const std::string& name_or_path, const std::string& root);

}  // namespace bx::frame
