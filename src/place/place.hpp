// Row placement inside the frame: MOS devices in the MOS row near VEE, HBTs
// (npn13G2 PCells) in the HBT row on the guard ring's rows, loads (resistor
// PCells, turned to lie along x) in the load row near VCC.
//   - HBTs in netlist order from the cell's left side: the first PCell's ring
//     Activ starts at x = 0 (its pSD passes the side), and each next one
//     shares the ring side of the one before (pitch = ring width - ring side
//     width: 5.80 um for Nx = 1, 7.65 um for Nx = 2).
//   - MOS devices in netlist order, each centred under the HBTs whose
//     emitters its drain or source feeds (a tail under its pair), pushed
//     apart to the row's gap and kept inside the edge margins; when a MOS
//     feeds no emitter, the MOS are out of their targets' order or do not
//     fit, spread as the loads are.
//   - Loads in netlist order, spread over the cell's width: the first at
//     the edge margin, the last as far right as the margin allows, equal
//     gaps between.
//   - Each load's terminals centred on a row of the routing grid.
#pragma once
#include <vector>

#include "device/mos.hpp"
#include "device/pcell.hpp"
#include "frame/frame.hpp"

namespace bx::place {

using geom::Coord;

struct Rules {
  Coord edge_margin;  // device shapes keep this far from the cell's sides
  Coord gap;          // between neighbouring devices of a row
  Coord psd_j;        // pSD space to an NFET gate (the tie's pSD lies below the MOS row)
  Coord row_pitch;    // the routing grid's y pitch: load terminals are centred on a row
};

struct RowPlan {
  Coord width = 0;                 // cell width, a multiple of the frame's step
  Coord mos_y = 0;                 // Activ bottom of every MOS
  std::vector<Coord> mos_x;        // Activ left edge of each MOS
  std::vector<gds::Trans> load_t;  // transform of each load PCell
  std::vector<gds::Trans> hbt_t;   // transform of each HBT PCell
  std::vector<geom::Rect> hbt_ring;  // each HBT's ring Activ box, cell coordinates
  Coord hbt_right = 0;             // right edge of the last HBT's ring Activ (0: none)
};

// hbt_rings: each HBT PCell's ring Activ box in PCell coordinates.
RowPlan plan_rows(const std::vector<device::MosSpec>& mos, const device::MosRules& mr,
                  const std::vector<device::PCellUse>& loads, const std::vector<device::PCellUse>& hbts,
                  const std::vector<geom::Rect>& hbt_rings, const frame::Frame& f, const Rules& r,
                  Coord min_width);

}  // namespace bx::place
