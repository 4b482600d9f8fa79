// LEF 5.8 abstracts of finished cells, and the site definition, from the GDS
// and the frame.
//
// Layers read (kit GDS numbers): prBoundary 189/0 or 189/4 (the top cell's
// own; if both are drawn they must agree); Metal1 8/0 (pin 8/2),
// Via1 19/0, Metal2 10/0 (pin 10/2), Via2 29/0, Metal3 30/0 (pin 30/2).
// A TEXT on a pin purpose names a pin; the pin's PORT is the top cell's
// pin-purpose shapes under labels of that name, merged per layer. Every other
// drawn metal and cut, flattened through references, is OBS: Metal1..Metal3,
// Via1, Via2 in a frame cell; Via3..TopMetal2 too if a PCell (cap_cmim) drew
// them. Pins likewise on any metal's pin purpose (x/2). Other layers are not
// read (so the npn13G2's 45-degree Activ corners do no harm).
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "gds/gds.hpp"
#include "frame/frame.hpp"

namespace bx::lef {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Pin directions from a CDL netlist's `*.PININFO NAME:I NAME:O NAME:B`
// comments (continued on `*+` lines) inside `.SUBCKT cell ... .ENDS`; those at
// the top level count when the subcircuit holds none. Letters are upper-cased;
// only I, O and B are accepted. Throws Error on a missing file or a bad entry.
std::map<std::string, char> read_pininfo(const std::string& netlist_path, const std::string& cell);
std::map<std::string, char> parse_pininfo(const std::string& text, const std::string& cell,
                                          const std::string& name_for_errors);

// The LEF text of `cell`. directions: pin name -> 'I', 'O' or 'B' (rails are
// INOUT whatever it says, but an entry other than 'B' for a rail is an error).
// `source` names the GDS in the header line (default CELL.gds). Throws Error
// on: no prBoundary, a boundary not at (0, 0), a height other than the site's,
// a width that is no multiple of the site width, a label on a pin layer with
// no pin shape under it, two names on one pin shape, a pin shape with no
// label, a pin shape with no drawn metal under it, a pin with no direction, a
// frame rail with no pin or a rail or track pin that misses its frame line,
// drawing on Via3 or above (left to the block router).
std::string abstract(const gds::Library& lib, const std::string& cell, const frame::Frame& frame,
                     const std::map<std::string, char>& directions, const std::string& source = "");

// The SITE definition of the frame, as a LEF file.
std::string site(const frame::Frame& frame, const std::string& source = "");

// nm -> um with 3 decimals: 15120 -> "15.120", -480 -> "-0.480".
std::string um(geom::Coord nm);

// Writes `text` to `path` through a temporary file in the same folder, so a
// failed run leaves no file behind. Throws Error.
void write_file(const std::string& path, const std::string& text);

// bexlay abstract GDS --lef OUT [--frame F] [--netlist SP] [--rules JSON] [--cell NAME]
int cmd_abstract(const std::vector<std::string>& args);
// bexlay site --frame F --lef OUT
int cmd_site(const std::vector<std::string>& args);

}  // namespace bx::lef
