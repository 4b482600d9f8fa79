// In-cell router: one vertical Metal2 trunk per net, joined to each of the
// net's access points by a horizontal Metal2 jog at the point's height.
// Metal1 stays with the devices and rails; Metal3 carries the frame's tracks
// only, reached from a trunk by a Via2.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "rules/rules.hpp"
#include "layout/drawing.hpp"

namespace bx::route {

using geom::Coord;
using geom::Rect;

struct ViaRules {
  Coord v1_a, v1_c, v1_c1, v2_a, m2_a, m2_c, m2_c1, m3_c, m3_c1, v2_c, v2_c1, m2_area_nm2;
  static ViaRules from(const rules::Table& t);
};

// A point where a net can be reached on Metal2: at (x, y), either already on
// Metal2, or on Metal1 (a Via1 is dropped there).
struct Access {
  Coord x = 0, y = 0;
  bool on_metal1 = true;
  std::string what;  // for messages: "XM1 drain", "XR1 pin 2"
};

struct NetRoute {
  std::string net;
  std::vector<Access> points;
  Coord trunk_x = 0;
  // Extra extent the trunk must cover (a track's y, a pin span), as [y0, y1].
  std::vector<std::pair<Coord, Coord>> reach;
  std::vector<Coord> via2_at_y;  // track heights: a Via2 on the trunk
};

// Draws a Via1 centred at (x, y) with Metal1 and Metal2 landings that meet
// the enclosure rules: horizontal landings (endcap along x).
void draw_via1(layout::Drawing& d, const ViaRules& r, Coord x, Coord y, const std::string& net);
// Draws a Via2 centred at (x, y); Metal2 landing vertical, Metal3 horizontal.
void draw_via2(layout::Drawing& d, const ViaRules& r, Coord x, Coord y, const std::string& net);

// Draws the trunk, the jogs and the vias of one net.
void route_net(layout::Drawing& d, const ViaRules& r, const NetRoute& n);

// The first place where a shape of `mine` comes closer than `space[layer]`
// (Euclidean) to a shape of another net in `placed`, or touches it, as text;
// "" where there is none. Shapes without a net in `placed` are compared too.
std::string clashes(const layout::Drawing& mine, const layout::Drawing& placed,
                    const std::map<std::string, Coord>& space);

}  // namespace bx::route
