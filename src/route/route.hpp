// The via rules that the in-cell router (route/maze.hpp) draws with, read
// from the rule table: Via1 and Via2 sizes, their metal enclosures (side and
// endcap) and Metal2's least width and area.
#pragma once
#include "rules/rules.hpp"
#include "layout/drawing.hpp"

namespace bx::route {

using geom::Coord;
using geom::Rect;

struct ViaRules {
  Coord v1_a, v1_c, v1_c1, v2_a, m2_a, m2_c, m2_c1, m3_c, m3_c1, v2_c, v2_c1, m2_area_nm2;
  static ViaRules from(const rules::Table& t);
};

}  // namespace bx::route
