// What bexlay synth does with each parameter of a kit device: drawn, or
// refused at its netlist line unless it equals its default.
//
//   drawn    synth draws it: the MOS's w, l and ng (draw_mos), a PCell's
//            parameters that scripts/export_pcells.py passes to the kit's
//            PCell and that name the variant (npn13G2 Nx; rppd and rsil
//            w, l, b; cap_cmim w, l). Drawn lengths and widths must lie on
//            the 5 nm grid.
//   refused  any value but the default: the parameter changes the device,
//            and synth does not draw it (a fixed npn13G2 emitter, m, a
//            source/drain area, a model switch). The default is the one the
//            drawing has: the kit PCell's for a PCell device (npn13G2 le =
//            0.9u, we = 0.07u), the kit model's for the MOS, which synth
//            draws itself.
//
// scripts/export_pcells.py holds the same table (DRAWN and NOT_DRAWN);
// tests/unit/test_params.cpp holds the two equal.
#pragma once
#include <string>
#include <vector>

#include "netlist/netlist.hpp"

namespace bx::device {

struct ParamRule {
  std::string key;   // as the kit spells it (netlist::Device::params)
  bool drawn = false;
  std::string dflt;  // refused ones: the value that passes (lengths with the suffix u)
  std::string why;   // refused ones: the reason, for the message
};

// The kit devices synth knows: sg13_lv_nmos, sg13_lv_pmos, npn13G2, rppd,
// rsil, cap_cmim. Every parameter the netlist reader accepts for the device
// has a row. Throws std::runtime_error for another model.
const std::vector<ParamRule>& param_rules(const std::string& model);

// The drawn parameters of a device, in table order.
std::vector<std::string> drawn_keys(const std::string& model);

// Refuses, with "FILE:LINE: NAME: ..." at the parameter's own line:
//   - a refused parameter off its default ("npn13G2 le=0.7u is not drawn: ...");
//   - a drawn length or width (w, l) off the 5 nm grid, or not a whole nm;
//   - an MOS finger width w/ng off the 5 nm grid.
// Does nothing for a subckt call. Reads nothing but the device.
void check_params(const netlist::Device& dev);

}  // namespace bx::device
