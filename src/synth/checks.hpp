// The synthesiser's own checks on what it drew (not on the PCells it
// placed, whose shapes and neighbours the kit's DRC judges): grid, shorts
// between nets, spacing, width, minimum area, the via and contact
// enclosures, and routing (Metal2, Via1, Via2) inside the cell's boundary. Endcap enclosures (M1.c1, V1.c1, M2.c1, Vn_c1) are drawn by
// construction and not re-checked here.
#pragma once
#include <string>
#include <vector>

#include "rules/rules.hpp"
#include "layout/drawing.hpp"

namespace bx::synth {

using layout::Drawing;

std::vector<geom::Finding> own_checks(const Drawing& d, const rules::Table& rules);

}  // namespace bx::synth
