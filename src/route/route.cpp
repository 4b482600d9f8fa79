#include "route/route.hpp"

#include <algorithm>

namespace bx::route {

ViaRules ViaRules::from(const rules::Table& t) {
  ViaRules r{};
  r.v1_a = t.nm("V1_a");
  r.v1_c = t.nm("V1_c");
  r.v1_c1 = t.nm("V1_c1");
  r.v2_a = t.nm("Vn_a");
  r.m2_a = t.nm("Mn_a");
  r.m2_c = t.nm("Mn_c");
  r.m2_c1 = t.nm("M2.c1");
  r.m3_c = t.nm("Mn_c");
  r.m3_c1 = t.nm("M3.c1");
  r.v2_c = t.nm("Vn_c");
  r.v2_c1 = t.nm("Vn_c1");
  r.m2_area_nm2 = t.area_nm2("Mn_d");
  return r;
}

}  // namespace bx::route
