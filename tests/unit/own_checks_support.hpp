// Shared by the unit tests of the synthesiser's own checks (test_checks.cpp,
// test_synth.cpp): the committed rule table, and the findings of
// bx::synth::own_checks as sorted check names or as text.
#pragma once
#include <algorithm>
#include <string>
#include <vector>

#include "layout/drawing.hpp"
#include "rules/rules.hpp"
#include "synth/checks.hpp"

namespace own_checks_support {

inline const bx::rules::Table& kit() {
  static const bx::rules::Table t = bx::rules::read_json(BEXLAY_SOURCE_DIR "/rules/sg13g2.json");
  return t;
}

// The check names of the findings, sorted, e.g. {"Metal1 space"}.
inline std::vector<std::string> checks(const bx::layout::Drawing& d) {
  std::vector<std::string> out;
  for (const auto& f : bx::synth::own_checks(d, kit())) out.push_back(f.check);
  std::sort(out.begin(), out.end());
  return out;
}

inline std::string all_text(const bx::layout::Drawing& d) {
  std::string s;
  for (const auto& f : bx::synth::own_checks(d, kit())) s += f.text() + "\n";
  return s;
}

}  // namespace own_checks_support
