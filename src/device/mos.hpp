// Multi-finger sg13_lv_nmos drawn by the synthesiser: Activ, GatPoly fingers
// joined by a poly strap above the Activ, Cont on every source/drain column
// and on the strap, Metal1 on the strap. The Metal1 strip of each column is
// returned, not drawn: the caller draws it, a source strip run down into the
// VEE rail. No implant: an NMOS in SG13G2 is Activ outside pSD and NWell.
//
//   strap (GatPoly + Cont + Metal1, net g)        y = top of the device
//   | |   | |   fingers, pitch L + Cnt_a + 2 Cnt_f
//   S  D  S ... columns alternate s, d, s, ...    Metal1 strips over Cont
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "rules/rules.hpp"
#include "layout/drawing.hpp"

namespace bx::device {

using geom::Coord;
using geom::Rect;

// The rule values a MOS is drawn with, in nm, read from the rule table.
struct MosRules {
  Coord act_c, act_b, gat_b, gat_c, gat_d, cnt_a, cnt_b, cnt_c, cnt_d, cnt_e, cnt_f;
  Coord m1_a, m1_b, m1_c1, m1_area_nm2, v1_a, v1_c, v1_c1, gat_area_nm2;
  static MosRules from(const rules::Table& t);
};

struct MosSpec {
  std::string name;
  std::string where;   // "FILE:LINE: NAME", the netlist line, for messages
  Coord w = 0, l = 0;  // total width and length, nm
  std::int64_t ng = 1;
  std::string d, g, s, b;
  // The device as messages name it: `where`, else its name.
  const std::string& at() const { return where.empty() ? name : where; }
};

struct Column {
  Coord x = 0;         // centre
  Rect metal;          // the Metal1 strip
  std::string net;
  bool source = false;
};

struct MosLayout {
  Rect activ;
  Rect strap_metal;    // Metal1 over the gate strap
  std::vector<Column> columns;
  Coord finger_w = 0;
  Rect bbox;           // all the device's own shapes
};

// Width of the device's Activ for a spec (nm).
Coord mos_activ_width(const MosSpec& m, const MosRules& r);
// Height from the Activ's bottom to the top of the strap's Metal1 and poly (nm).
Coord mos_height(const MosSpec& m, const MosRules& r);

// Draws the MOS with its Activ's lower-left corner at (x0, y0).
MosLayout draw_mos(layout::Drawing& d, const MosSpec& m, const MosRules& r, Coord x0, Coord y0);

}  // namespace bx::device
