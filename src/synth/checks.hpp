// The synthesiser's own checks on what it drew (not on the PCells it
// placed, whose shapes and neighbours the kit's DRC judges): grid, shorts
// between nets (shapes that touch on a conducting layer, connected through
// unnamed shapes too), spacing, width, minimum area (Act_d, Gat_e, M1_d,
// Mn_d, pSD_k), the via and contact enclosures, and routing (Metal2, Via1,
// Via2) inside the cell's one prBoundary.boundary; a drawing without one is
// a finding. Endcap enclosures (M1.c1, V1.c1, M2.c1, Vn_c1) are drawn by
// construction and not re-checked here. The rule keys each check reads are
// in checks.cpp; tests/unit/test_checks.cpp has a row per limit.
#pragma once
#include <string>
#include <vector>

#include "rules/rules.hpp"
#include "layout/drawing.hpp"

namespace bx::synth {

using layout::Drawing;

std::vector<geom::Finding> own_checks(const Drawing& d, const rules::Table& rules);

}  // namespace bx::synth
