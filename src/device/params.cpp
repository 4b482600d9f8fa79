#include "device/params.hpp"

#include <cmath>
#include <map>
#include <stdexcept>

#include "geom/geom.hpp"

namespace bx::device {

namespace {

// Reasons, shared between devices.
const char* kSim = "a simulation setting, which a layout cannot carry; set it in the simulation deck";
const char* kMosSd =
    "the source and drain area and perimeter are the drawing's own, which extraction measures; leave them out";
const char* kMosPre = "a pre-layout estimate of the source and drain, which synth draws itself; leave it out";

std::vector<ParamRule> mos_rules() {
  return {
      {"w", true, "", ""},
      {"l", true, "", ""},
      {"ng", true, "", ""},
      {"m", false, "1", "synth draws one device; use ng for fingers"},
      {"as", false, "0", kMosSd},
      {"ad", false, "0", kMosSd},
      {"pd", false, "0", kMosSd},
      {"ps", false, "0", kMosSd},
      {"z1", false, "0.34u", kMosPre},
      {"z2", false, "0.38u", kMosPre},
      {"pre_layout", false, "1", kMosPre},
      {"wmin", false, "0.15u", "a model scaling limit, not a drawn size; leave it out"},
      {"rfmode", false, "0", "the RF MOS is another device (the kit's LVS compares rfmode); synth draws the plain one"},
      {"trise", false, "0", kSim},
      {"mm_ok", false, "1", kSim},
  };
}

std::vector<ParamRule> res_rules() {
  return {
      {"w", true, "", ""},
      {"l", true, "", ""},
      {"b", true, "", ""},
      {"m", false, "1", "synth draws one resistor; draw two in the netlist"},
      {"ps", false, "0.18u", "the bend spacing is drawn at the PCell's 0.18 um only"},
      {"trise", false, "0", kSim},
      {"sw_et", false, "0", kSim},
      {"mm_ok", false, "1", kSim},
  };
}

const std::map<std::string, std::vector<ParamRule>>& table() {
  static const std::map<std::string, std::vector<ParamRule>> t = {
      {"sg13_lv_nmos", mos_rules()},
      {"sg13_lv_pmos", mos_rules()},
      {"npn13G2",
       {
           {"Nx", true, "", ""},
           {"le", false, "0.9u",
            "the kit's npn13G2 is a fixed device with a 0.07 um x 0.90 um emitter: the kit's LVS extracts no other "
            "(bjt_derivations.lvs) and its DRC allows no other length (npn13G2.a); use Nx"},
           {"we", false, "0.07u",
            "the kit's npn13G2 is a fixed device with a 0.07 um x 0.90 um emitter: the kit's LVS extracts no other "
            "(bjt_derivations.lvs); use Nx"},
           {"Ny", false, "1", "the kit's npn13G2 PCell takes Ny = 1 only"},
           {"m", false, "1", "synth draws one device; use Nx"},
           {"dtemp", false, "0", kSim},
           {"selft", false, "1", kSim},
           {"sw_nqs", false, "0", kSim},
       }},
      {"rppd", res_rules()},
      {"rsil", res_rules()},
      {"cap_cmim",
       {
           {"w", true, "", ""},
           {"l", true, "", ""},
           {"m", false, "1", "synth draws one capacitor"},
           {"mm_ok", false, "0", kSim},
       }},
  };
  return t;
}

std::string at(const netlist::Device& dev, const std::string& key) {
  auto it = dev.param_line.find(key);
  const int line = it != dev.param_line.end() ? it->second : dev.line;
  return dev.file + ":" + std::to_string(line) + ": " + dev.name + ": ";
}

bool same_value(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

// "1.02u or 1.025u": the grid values either side of nm, in um.
std::string neighbours(long long nm) {
  const long long g = geom::kGrid;
  const long long lo = (nm / g) * g, hi = lo + g;
  auto um = [](long long v) {
    std::string s = std::to_string(v / 1000) + "." + std::to_string(1000 + v % 1000).substr(1);
    while (s.back() == '0') s.pop_back();
    if (s.back() == '.') s.pop_back();
    return s + "u";
  };
  return um(lo) + " or " + um(hi);
}

}  // namespace

const std::vector<ParamRule>& param_rules(const std::string& model) {
  auto it = table().find(model);
  if (it == table().end()) throw std::runtime_error(model + " is not a kit device that synth knows");
  return it->second;
}

std::vector<std::string> drawn_keys(const std::string& model) {
  std::vector<std::string> out;
  for (const auto& r : param_rules(model))
    if (r.drawn) out.push_back(r.key);
  return out;
}

void check_params(const netlist::Device& dev) {
  if (dev.is_subckt_call) return;
  const auto& rules = param_rules(dev.model);
  // Refused parameters off their default, in key order.
  for (const auto& [key, text] : dev.params) {
    const ParamRule* rule = nullptr;
    for (const auto& r : rules)
      if (r.key == key) rule = &r;
    if (!rule) throw std::runtime_error(at(dev, key) + dev.model + " parameter " + key + " has no row in synth's table");
    if (rule->drawn) continue;
    if (!same_value(dev.num(key), netlist::parse_value(rule->dflt)))
      throw std::runtime_error(at(dev, key) + dev.model + " " + key + "=" + text + " is not drawn (only " + key + "=" +
                               rule->dflt + "): " + rule->why);
  }
  // Drawn lengths and widths on the 5 nm grid.
  std::map<std::string, long long> nm;
  for (const char* key : {"w", "l"}) {
    auto it = dev.params.find(key);
    if (it == dev.params.end()) continue;
    const double v = dev.num(key) * 1e9;
    const long long n = std::llround(v);
    if (std::fabs(v - static_cast<double>(n)) > 1e-3)
      throw std::runtime_error(at(dev, key) + dev.model + " " + key + "=" + it->second +
                               " is not a whole number of nm, off the 5 nm grid");
    if (n % geom::kGrid)
      throw std::runtime_error(at(dev, key) + dev.model + " " + key + "=" + it->second + " is " + std::to_string(n) +
                               " nm, off the 5 nm grid (" + neighbours(n) + ")");
    nm[key] = n;
  }
  if ((dev.model == "sg13_lv_nmos" || dev.model == "sg13_lv_pmos") && nm.count("w")) {
    const long long ng = dev.count("ng", 1);
    if (nm["w"] % ng || (nm["w"] / ng) % geom::kGrid)
      throw std::runtime_error(at(dev, dev.params.count("ng") ? "ng" : "w") + "finger width w/ng = " +
                               std::to_string(nm["w"]) + " nm / " + std::to_string(ng) + " is not on the 5 nm grid");
  }
}

}  // namespace bx::device
