#include "device/pcell.hpp"

#include <algorithm>
#include <filesystem>
#include <map>
#include <stdexcept>

#include "device/params.hpp"

namespace bx::device {

const std::vector<std::string>& drawn_params(const std::string& model) {
  // The drawn rows of src/device/params.cpp's table, for the PCell devices.
  static const std::map<std::string, std::vector<std::string>> table = [] {
    std::map<std::string, std::vector<std::string>> t;
    for (const char* m : {"npn13G2", "rppd", "rsil", "cap_cmim"}) t[m] = drawn_keys(m);
    return t;
  }();
  auto it = table.find(model);
  if (it == table.end()) throw std::runtime_error(model + " is not a PCell device");
  return it->second;
}

std::string variant_name(const netlist::Device& dev) {
  std::vector<std::string> keys = drawn_params(dev.model);
  std::sort(keys.begin(), keys.end());
  std::string name = dev.model;
  for (const auto& k : keys) {
    auto it = dev.params.find(k);
    if (it == dev.params.end()) throw std::runtime_error(dev.name + ": parameter " + k + " missing");
    name += "_" + k + "=" + it->second;
  }
  return name;
}

std::string variant_cell(const std::string& variant) {
  std::string out;
  for (char c : variant) {
    if (c == '=') continue;
    out += (c == '.') ? 'p' : c;
  }
  return out;
}

PCellUse load_pcell(const netlist::Device& dev, const std::string& dir, const std::string& netlist_file,
                    const std::string& at, gds::LayerKey metal1) {
  PCellUse u;
  u.device = dev.name;
  u.where = at;
  u.model = dev.model;
  u.nets = dev.nets;
  u.variant = variant_name(dev);
  u.cell = variant_cell(u.variant);
  u.file = (std::filesystem::path(dir) / (u.variant + ".gds")).string();
  if (!std::filesystem::exists(u.file))
    throw std::runtime_error(at + ": PCell variant " + u.variant + " not exported (" + u.file +
                             " missing); run: bash scripts/klayout_run.sh " + dir + " -zz -r scripts/export_pcells.py -rd out=" + dir +
                             " -rd netlists=\"" + netlist_file + "\"");
  u.lib = gds::read(u.file);
  if (!u.lib.find(u.cell))
    throw std::runtime_error(at + ": " + u.file + " holds no cell " + u.cell);
  u.bbox = u.lib.bbox(u.cell);
  auto layers = u.lib.flatten(u.cell, {metal1});
  auto m1 = layers.find(metal1);
  if (m1 != layers.end())
    for (const auto& piece : m1->second.pieces()) {
      geom::Region p(piece);
      u.metal1.push_back(p.bbox());
    }
  std::sort(u.metal1.begin(), u.metal1.end());
  return u;
}

}  // namespace bx::device
