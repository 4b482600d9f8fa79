// bexlay synth: netlist, rules and frame -> GDS of one row cell.
#pragma once
#include <string>
#include <vector>

namespace bx::synth {

struct Options {
  std::string netlist, rules, frame, out;
  std::string pcells = "build/pcells";
  std::string cell;  // default: the netlist's only (or last) .subckt
  // Where a failed run writes the drawing as it stood, for a look (empty: nowhere).
  std::string debug_gds;
};

// Synthesises and writes the GDS; throws std::runtime_error with a message
// naming the input at fault. Nothing is written unless every step and every
// own check passed.
void synthesise(const Options& o);

int cmd_synth(const std::vector<std::string>& args);

}  // namespace bx::synth
