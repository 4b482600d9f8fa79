// Kit PCell variants (npn13G2, rppd, rsil, cap_cmim), exported by
// scripts/export_pcells.py into one GDS each and placed by reference.
#pragma once
#include <string>
#include <vector>

#include "gds/gds.hpp"
#include "netlist/netlist.hpp"

namespace bx::device {

using geom::Coord;
using geom::Rect;

// The drawn parameters of each PCell device (src/device/params.cpp's table),
// as scripts/export_pcells.py names them.
const std::vector<std::string>& drawn_params(const std::string& model);

// "rppd_b=0_l=8u_w=0.5u": the model and its drawn parameters sorted by key,
// each value as the netlist writes it. The file is VARIANT.gds.
std::string variant_name(const netlist::Device& dev);
// The GDS cell inside: '=' dropped and '.' written 'p' ("rppd_b0_l8u_w0p5u").
std::string variant_cell(const std::string& variant);

struct PCellUse {
  std::string device;  // netlist name, e.g. XR1
  std::string where;   // "FILE:LINE: XR1", for messages
  std::string model;
  std::string variant, cell, file;
  std::vector<std::string> nets;
  gds::Library lib;
  Rect bbox;                 // of every shape, PCell coordinates
  std::vector<Rect> metal1;  // Metal1 pieces (the terminals), PCell coordinates, sorted
};

// Reads DIR/VARIANT.gds. A missing file is an error that names the export
// command; `at` prefixes messages ("cells/bias.sp:4: XR1").
// metal1 is the kit's Metal1 drawing layer (from the rule table).
PCellUse load_pcell(const netlist::Device& dev, const std::string& dir, const std::string& netlist_file,
                    const std::string& at, gds::LayerKey metal1);

}  // namespace bx::device
