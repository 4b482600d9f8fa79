// Row placement (src/place): each MOS under the HBTs whose emitters it
// feeds, or spread over the cell when that rule cannot hold. The frame is
// the committed frames/tall.json, the rules the committed rule table; the
// HBTs are stand-ins that carry only what plan_rows reads (nets and ring
// box), 6.71 um wide as the kit's Nx = 1 PCell's ring. Coordinates in nm.
#include <catch2/catch_test_macros.hpp>

#include <string>
#include <vector>

#include "device/mos.hpp"
#include "device/pcell.hpp"
#include "frame/frame.hpp"
#include "place/place.hpp"
#include "own_checks_support.hpp"

using bx::geom::Coord;
using bx::geom::Rect;

namespace {

using own_checks_support::kit;

const bx::frame::Frame& tall() {
  static const bx::frame::Frame f = bx::frame::read(BEXLAY_SOURCE_DIR "/frames/tall.json");
  return f;
}

struct Hbts {
  std::vector<bx::device::PCellUse> uses;
  std::vector<Rect> rings;  // PCell coordinates
};

// One stand-in npn13G2 per emitter net, in order, each with its ring on the
// frame's ring rows at the frame's PCell origin.
Hbts hbts(const std::vector<std::string>& emitters) {
  const auto& f = tall();
  const Coord aw = f.ring.activ_width;
  const Coord lo = f.ring.rows.front() - aw / 2 - f.hbt.pcell_origin_y;
  const Coord hi = f.ring.rows.back() + aw / 2 - f.hbt.pcell_origin_y;
  Hbts h;
  for (size_t i = 0; i < emitters.size(); ++i) {
    bx::device::PCellUse u;
    u.device = "XQ" + std::to_string(i + 1);
    u.model = "npn13G2";
    u.nets = {"C" + std::to_string(i + 1), "B" + std::to_string(i + 1), emitters[i], "VEE"};
    h.rings.push_back({0, lo, 6710, hi});
    u.bbox = h.rings.back();
    h.uses.push_back(u);
  }
  return h;
}

bx::device::MosSpec tail(const std::string& name, const std::string& drain) {
  bx::device::MosSpec m;
  m.name = name;
  m.w = 16000;
  m.l = 1000;
  m.ng = 8;
  m.d = drain;
  m.g = "BIAS";
  m.s = "VEE";
  m.b = "VEE";
  return m;
}

bx::place::RowPlan plan(const std::vector<bx::device::MosSpec>& mos, const Hbts& h, Coord min_width) {
  const auto& f = tall();
  bx::place::Rules r{f.site.width, f.site.width, kit().nm("pSD_j"), f.pins.x_pitch};
  return bx::place::plan_rows(mos, bx::device::MosRules::from(kit()), {}, h.uses, h.rings, f, r, min_width);
}

Coord ring_centre(const bx::place::RowPlan& p, size_t k) { return (p.hbt_ring[k].x0 + p.hbt_ring[k].x1) / 2; }

}  // namespace

TEST_CASE("place: each tail under its two emitters in a wide cell, as in cells/selbuf.sp", "[place]") {
  const auto h = hbts({"C", "C", "D", "D"});
  const std::vector<bx::device::MosSpec> mos{tail("XMC", "C"), tail("XMD", "D")};
  const auto p = plan(mos, h, 55200);
  const Coord w = bx::device::mos_activ_width(mos[0], bx::device::MosRules::from(kit()));
  REQUIRE(p.width == 55200);
  REQUIRE(p.mos_x.size() == 2);
  const Coord want0 = (ring_centre(p, 0) + ring_centre(p, 1)) / 2 - w / 2;
  const Coord want1 = (ring_centre(p, 2) + ring_centre(p, 3)) / 2 - w / 2;
  // Centred to the 5 nm grid, floored; the two do not touch.
  CHECK(p.mos_x[0] <= want0);
  CHECK(p.mos_x[0] > want0 - 5);
  CHECK(p.mos_x[1] <= want1);
  CHECK(p.mos_x[1] > want1 - 5);
  CHECK(p.mos_x[1] - (p.mos_x[0] + w) >= tall().site.width);
  // Spread would have put the second at the right margin, far from D.
  CHECK(p.mos_x[1] + w < p.width - tall().site.width - 20000);
}

TEST_CASE("place: a MOS on no emitter, as the bias cell's, spreads the row", "[place]") {
  const auto h = hbts({"C", "D"});
  const std::vector<bx::device::MosSpec> mos{tail("XMC", "C"), tail("XM9", "OTHER")};
  const auto p = plan(mos, h, 40000);
  const Coord w = bx::device::mos_activ_width(mos[0], bx::device::MosRules::from(kit()));
  CHECK(p.mos_x[0] == tall().site.width);
  CHECK(p.mos_x[1] == p.width - tall().site.width - w);
}

TEST_CASE("place: tails out of their emitters' order spread the row", "[place]") {
  const auto h = hbts({"C", "C", "D", "D"});
  const std::vector<bx::device::MosSpec> mos{tail("XMD", "D"), tail("XMC", "C")};
  const auto p = plan(mos, h, 55200);
  const Coord w = bx::device::mos_activ_width(mos[0], bx::device::MosRules::from(kit()));
  CHECK(p.mos_x[0] == tall().site.width);
  CHECK(p.mos_x[1] == p.width - tall().site.width - w);
}

TEST_CASE("place: two tails on one emitter net are pushed one gap apart", "[place]") {
  const auto h = hbts({"E", "E", "E", "E"});
  const std::vector<bx::device::MosSpec> mos{tail("XM1", "E"), tail("XM2", "E")};
  const auto p = plan(mos, h, 55200);
  const Coord w = bx::device::mos_activ_width(mos[0], bx::device::MosRules::from(kit()));
  CHECK(p.mos_x[1] == p.mos_x[0] + w + tall().site.width);
}

TEST_CASE("place: a tail whose emitters sit at the cell's side stays inside the margins", "[place]") {
  // One HBT at the left side: its centre (3.355 um) less half a 16 um tail
  // lies left of the margin, so the tail starts at the margin; the last
  // tail, under the last HBT, is held back from the right margin.
  const auto h = hbts({"C", "X", "X", "X", "X", "D"});
  const std::vector<bx::device::MosSpec> mos{tail("XMC", "C"), tail("XMD", "D")};
  const auto p = plan(mos, h, 0);
  const Coord w = bx::device::mos_activ_width(mos[0], bx::device::MosRules::from(kit()));
  CHECK(p.mos_x[0] == tall().site.width);
  CHECK(p.mos_x[1] + w <= p.width - tall().site.width);
  CHECK(p.mos_x[1] - (p.mos_x[0] + w) >= tall().site.width);
}
