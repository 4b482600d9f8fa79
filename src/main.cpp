// bexlay: CML cells for IHP SG13G2, from a transistor netlist to layout and views.
//   bexlay rules --from $PDK_ROOT/ihp-sg13g2 --out build/rules/sg13g2.json
//   bexlay synth cells/NAME.sp --rules rules/sg13g2.json --frame tall --out build/gds/NAME.gds
//   bexlay abstract build/gds/NAME.gds --lef build/lef/NAME.lef
//   bexlay site --frame tall --lef build/lef/bexlay_tall_site.lef
//   bexlay ring build/gds/NAME.gds --frame frames/tall.json --netlist cells/NAME.sp
#include <iostream>
#include <string>
#include <vector>

#include "lef/lef.hpp"
#include "ring/ring.hpp"
#include "rules/rules.hpp"
#include "synth/synth.hpp"

namespace {

int usage() {
  std::cerr << "usage: bexlay rules|synth|abstract|site|ring ...\n"
               "  rules    --from KIT_DIR --out RULES.json\n"
               "  synth    NETLIST.sp --rules RULES.json --frame tall --out OUT.gds [--pcells DIR] [--cell NAME]\n"
               "  abstract CELL.gds --lef OUT.lef [--frame tall] [--netlist cells/CELL.sp]\n"
               "  site     --frame tall --lef OUT.lef\n"
               "  ring     CELL.gds --frame tall|FILE --netlist cells/CELL.sp [--cell NAME]\n";
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) return usage();
  const std::string cmd = argv[1];
  const std::vector<std::string> args(argv + 2, argv + argc);
  if (cmd == "rules") return bx::rules::cmd_rules(args);
  if (cmd == "synth") return bx::synth::cmd_synth(args);
  if (cmd == "abstract") return bx::lef::cmd_abstract(args);
  if (cmd == "site") return bx::lef::cmd_site(args);
  if (cmd == "ring") return bx::ring::cmd_ring(args);
  if (cmd == "-h" || cmd == "--help" || cmd == "help") {
    usage();
    return 0;
  }
  std::cerr << "bexlay: unknown command " << cmd << "\n";
  return usage();
}
