// The guard-ring check (bexlay ring): for every npn13G2 of a finished cell,
// is it enclosed by a closed ptap1 guard ring at least the frame's ring width
// wide, with Cont on each of its four sides, on the frame's ring net?
//
// What is read (kit GDS numbers), flattened through references:
//   TRANS 26/0    one connected piece is one HBT
//   Activ 1/0, pSD 14/0, Metal1 8/0    the ring band G = Activ AND pSD AND Metal1
//   Cont 6/0      the ring's contacts
//   texts on Metal1 pin 8/2 (the synthesiser's labels) and Metal1 text 8/25
//   (the kit LVS deck's Metal1 labels)
// Other layers are not read (the npn13G2 PCell's 45-degree shapes on 1/20
// and 7/21 do no harm).
//
// Per HBT (the TRANS piece's bounding box T):
//   - zone: T grown by kMargin (2 um), snapped outward to the 5 nm grid, as a
//     raster of 5 nm pixels; a pixel is in G when G covers it wholly.
//   - anchors E: pixels where a k x k pixel square (k = ceil(w / 5 nm),
//     w = frame ring.activ_width), centred on the pixel (k/2 pixels below and
//     left of it, k - k/2 - 1 above and right), lies inside G and inside the
//     zone; a summed-area table decides each.
//   - flood F: the pixels not in E, 4-connected to the pixel of T's centre.
//     F touching the zone's border: the ring is OPEN.
//   - location of an OPEN ring: the band B is T grown by [o, o + w], o = the
//     frame's ring.psd_overhang (the PCell draws its pSD ring's inner edge on
//     TRANS and its ring Activ o further out). O is the pixels covered by a
//     w-square inside G (an anchor's square). The pieces (4-connected) of
//     B minus O that hold a pixel of F are ordered by lowest y, then lowest x;
//     the first one's bounding box is reported. If there is none, the
//     bounding box of F's pixels on the zone's border is reported instead.
//   - the loop: the 8-connected pieces of E that touch F (4-neighbours), and
//     Q the pixels their squares cover (inside G by construction).
//   - contacts: a Cont rect all of whose pixels (rounded outward) lie in Q
//     counts on side L if it lies left of T (x1 <= T.x0) and within T's y
//     span, R right of it, B below (y1 <= T.y0) and T above, both within T's
//     x span. Each side needs one at least.
//   - net: every Metal1 (8/0) piece (touching or overlapping shapes,
//     flattened) that holds part of the loop must hold a text of the frame's
//     ring.net (VEE) on 8/2 or 8/25, and no text of another name.
// Counts: the number of TRANS pieces must equal the npn13G2 devices of the
// netlist's .subckt CELL (through subckt calls, times m).
#pragma once
#include <array>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include "frame/frame.hpp"
#include "gds/gds.hpp"
#include "geom/geom.hpp"
#include "netlist/netlist.hpp"

namespace bx::ring {

using geom::Coord;
using geom::Rect;

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

constexpr Coord kMargin = 2000;  // nm: the zone is the TRANS box grown by this
constexpr Coord kPixel = geom::kGrid;  // 5 nm

const gds::LayerKey kActiv{1, 0}, kCont{6, 0}, kMetal1{8, 0}, kMetal1Pin{8, 2}, kMetal1Text{8, 25}, kPsd{14, 0},
    kTrans{26, 0};

struct Params {
  Coord width = 500;       // w: frame ring.activ_width
  Coord band_offset = 200; // o: frame ring.psd_overhang (ring Activ's inner edge beyond TRANS)
  std::string net = "VEE"; // frame ring.net
  Coord margin = kMargin;
};
Params params_of(const frame::Frame& f);

// The layers the check reads, flattened to the top cell.
struct Layers {
  geom::Region trans, activ, psd, metal1, cont;
  std::vector<gds::Text> texts;  // on 8/2 or 8/25 only
};
// Flattens `cell` of `lib`; throws Error on a missing cell or a shape the
// flattener refuses.
Layers read_layers(const gds::Library& lib, const std::string& cell, const std::string& source);

enum Side { kLeft = 0, kRight = 1, kBelow = 2, kAbove = 3 };

struct HbtVerdict {
  int index = 0;       // 1.., left to right (T.x0, then T.y0)
  Rect trans;          // bounding box of the TRANS piece
  bool closed = false;
  bool centre_in_g = false;  // G covers T's centre: no loop can be looked for
  Rect open_at;        // where OPEN: see the file comment
  bool open_at_border = false;  // open_at is the flood's exit at the zone border
  std::array<int, 4> contacts{0, 0, 0, 0};  // L R B T
  bool on_net = false;
  std::string net_problem;  // why not on the net, "" if on it
  bool pass() const;
  std::string line(const std::string& cell, const Params& p) const;
};

// Judges one HBT with TRANS box `trans` against the layers.
HbtVerdict judge_hbt(const Rect& trans, const Layers& l, const geom::Region& g,
                     const std::vector<std::vector<Rect>>& metal1_pieces, const Params& p);

struct Verdict {
  std::string cell;
  std::int64_t netlist_hbts = 0;
  std::vector<HbtVerdict> hbts;
  bool pass = false;
  std::vector<std::string> lines;  // the report, last line the verdict
};

// Every HBT of `cell`, and the count against `netlist_hbts`.
Verdict judge(const gds::Library& lib, const std::string& cell, const Params& p, std::int64_t netlist_hbts,
              const std::string& source = "");

// npn13G2 devices of .subckt `cell`, through subckt calls, each times its m.
// Throws Error if the netlist holds no .subckt `cell`.
std::int64_t count_npn(const netlist::Netlist& nl, const std::string& cell);

struct Options {
  std::string gds, frame, netlist, cell;  // cell "" : the GDS file's stem
};
// Reads the inputs and judges; throws (Error, gds::Error, frame::Error,
// netlist::Error) on a missing or unreadable input or a missing cell.
Verdict run(const Options& o);

// bexlay ring CELL.gds --frame tall|FILE --netlist cells/CELL.sp [--cell NAME]
// Exit 0 on PASS, 1 on FAIL, 2 when the check cannot run.
int cmd_ring(const std::vector<std::string>& args);

}  // namespace bx::ring
