// Row placement inside the frame: MOS devices in the MOS row near VEE, loads
// (resistor PCells, turned to lie along x) in the load row near VCC, each row
// filled left to right from the edge margin.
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
};

struct RowPlan {
  Coord width = 0;                 // cell width, a multiple of the frame's step
  Coord mos_y = 0;                 // Activ bottom of every MOS
  std::vector<Coord> mos_x;        // Activ left edge of each MOS
  std::vector<gds::Trans> load_t;  // transform of each load PCell
};

RowPlan plan_rows(const std::vector<device::MosSpec>& mos, const device::MosRules& mr,
                  const std::vector<device::PCellUse>& loads, const frame::Frame& f, const Rules& r,
                  Coord min_width);

}  // namespace bx::place
