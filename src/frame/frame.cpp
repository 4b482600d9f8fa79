#include "frame/frame.hpp"

#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

namespace bx::frame {

namespace {

using nlohmann::json;

constexpr Coord kGrid = 5;  // nm

// Reads one JSON object key by key; `done()` refuses keys nobody read.
class Obj {
 public:
  Obj(const json& j, std::string where, const std::string& src) : j_(j), where_(std::move(where)), src_(src) {
    if (!j_.is_object()) fail(where_ + " is not an object");
  }
  [[noreturn]] void fail(const std::string& what) const { throw Error(src_ + ": " + what); }
  std::string at(const std::string& key) const { return where_.empty() ? key : where_ + "." + key; }

  const json& get(const std::string& key) {
    auto it = j_.find(key);
    if (it == j_.end()) fail("missing key " + at(key));
    seen_.insert(key);
    return *it;
  }
  std::string str(const std::string& key) {
    const json& v = get(key);
    if (!v.is_string()) fail(at(key) + " is not a string");
    std::string s = v.get<std::string>();
    if (s.empty() && key != "about") fail(at(key) + " is empty");
    return s;
  }
  Coord integer(const std::string& key) {
    const json& v = get(key);
    if (!v.is_number_integer()) fail(at(key) + " is not an integer (nm)");
    return v.get<Coord>();
  }
  // A length in nm: an integer on the 5 nm grid; `positive` refuses 0 and below.
  Coord length(const std::string& key, bool positive) {
    Coord v = integer(key);
    if (positive && v <= 0) fail(at(key) + " = " + std::to_string(v) + " nm, must be > 0");
    if (v % kGrid != 0) fail(at(key) + " = " + std::to_string(v) + " nm is off the 5 nm grid");
    return v;
  }
  const json& array(const std::string& key) {
    const json& v = get(key);
    if (!v.is_array()) fail(at(key) + " is not an array");
    return v;
  }
  Obj sub(const std::string& key) { return Obj(get(key), at(key), src_); }
  void done() const {
    for (auto it = j_.begin(); it != j_.end(); ++it)
      if (!seen_.count(it.key())) fail("unknown key " + at(it.key()));
  }
  const std::string& src() const { return src_; }

 private:
  const json& j_;
  std::string where_;
  const std::string& src_;
  std::set<std::string> seen_;
};

// A name LEF takes bare: a letter or '_', then letters, digits or '_'.
bool lef_name(const std::string& s) {
  if (s.empty() || !(std::isalpha(static_cast<unsigned char>(s[0])) || s[0] == '_')) return false;
  for (char c : s)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
  return true;
}

const std::set<std::string> kUses = {"POWER", "GROUND", "SIGNAL", "ANALOG", "CLOCK"};
const std::set<std::string> kMetals = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"};

Line read_line(Obj o, const Site& site) {
  Line l;
  l.net = o.str("net");
  l.use = o.str("use");
  l.layer = o.str("layer");
  l.y_center = o.length("y_center", false);
  l.width = o.length("width", true);
  o.done();
  if (!kUses.count(l.use)) o.fail(l.net + ": use " + l.use + " is none of POWER GROUND SIGNAL ANALOG CLOCK");
  if (!kMetals.count(l.layer)) o.fail(l.net + ": layer " + l.layer + " is no kit metal (Metal1..Metal5, TopMetal1, TopMetal2)");
  if (l.width % (2 * kGrid) != 0)
    o.fail(l.net + ": width " + std::to_string(l.width) + " nm puts the edges off the 5 nm grid about y_center");
  if (l.y_center < 0 || l.y_center > site.height)
    o.fail(l.net + ": y_center " + std::to_string(l.y_center) + " nm is outside the site (0.." +
           std::to_string(site.height) + " nm)");
  return l;
}

Span read_span(const json& v, const std::string& where, const Obj& o) {
  if (!v.is_array() || v.size() != 2 || !v[0].is_number_integer() || !v[1].is_number_integer())
    o.fail(where + " is not a pair of integers [lo, hi] (nm)");
  Span s{v[0].get<Coord>(), v[1].get<Coord>()};
  if (s.lo >= s.hi) o.fail(where + " is empty: lo " + std::to_string(s.lo) + " >= hi " + std::to_string(s.hi));
  if (s.lo % kGrid || s.hi % kGrid) o.fail(where + " is off the 5 nm grid");
  return s;
}

}  // namespace

const Line* Frame::rail(const std::string& net) const {
  for (const auto& l : rails)
    if (l.net == net) return &l;
  return nullptr;
}
const Line* Frame::track(const std::string& net) const {
  for (const auto& l : tracks)
    if (l.net == net) return &l;
  return nullptr;
}
const Line* Frame::line(const std::string& net) const {
  const Line* l = rail(net);
  return l ? l : track(net);
}

Frame parse(const std::string& text, const std::string& src) {
  json j;
  try {
    j = json::parse(text);
  } catch (const json::exception& e) {
    throw Error(src + ": not JSON: " + e.what());
  }
  Frame f;
  Obj top(j, "", src);
  f.name = top.str("frame");
  f.about = top.str("about");
  f.units = top.str("units");
  if (f.units != "nm") top.fail("units is \"" + f.units + "\"; only \"nm\" is read");

  {
    Obj s = top.sub("site");
    f.site.name = s.str("name");
    if (!lef_name(f.site.name))
      s.fail("site.name \"" + f.site.name + "\" is no LEF name (a letter or _, then letters, digits or _)");
    f.site.cls = s.str("class");
    f.site.width = s.length("width", true);
    f.site.height = s.length("height", true);
    f.site.symmetry = s.str("symmetry");
    s.done();
    std::istringstream is(f.site.symmetry);
    for (std::string w; is >> w;)
      if (w != "X" && w != "Y" && w != "R90") s.fail("site.symmetry \"" + f.site.symmetry + "\" holds " + w + "; LEF knows X, Y, R90");
  }
  f.cell_width_step = top.length("cell_width_step", true);
  if (f.cell_width_step % f.site.width != 0)
    top.fail("cell_width_step " + std::to_string(f.cell_width_step) + " nm is no multiple of the site width " +
             std::to_string(f.site.width) + " nm");

  std::set<std::string> nets;
  {
    const json& a = top.array("rails");
    for (size_t i = 0; i < a.size(); ++i) f.rails.push_back(read_line(Obj(a[i], "rails[" + std::to_string(i) + "]", src), f.site));
    if (f.rails.empty()) top.fail("rails is empty");
  }
  {
    Obj r = top.sub("rail_tie");
    f.rail_tie.net = r.str("net");
    f.rail_tie.y_center = r.length("y_center", false);
    f.rail_tie.activ_height = r.length("activ_height", true);
    f.rail_tie.psd_height = r.length("psd_height", true);
    f.rail_tie.cont_size = r.length("cont_size", true);
    f.rail_tie.cont_pitch = r.length("cont_pitch", true);
    f.rail_tie.cont_x_offset = r.length("cont_x_offset", false);
    r.done();
  }
  {
    const json& a = top.array("tracks");
    for (size_t i = 0; i < a.size(); ++i) f.tracks.push_back(read_line(Obj(a[i], "tracks[" + std::to_string(i) + "]", src), f.site));
  }
  for (const auto* v : {&f.rails, &f.tracks})
    for (const auto& l : *v)
      if (!nets.insert(l.net).second) top.fail("net " + l.net + " appears twice among rails and tracks");
  if (!f.rail(f.rail_tie.net)) top.fail("rail_tie.net " + f.rail_tie.net + " is no rail");
  {
    Obj p = top.sub("pins");
    f.pins.layer = p.str("layer");
    f.pins.width = p.length("width", true);
    f.pins.x_pitch = p.length("x_pitch", true);
    f.pins.x_offset = p.length("x_offset", false);
    f.pins.y_min = p.length("y_min", false);
    f.pins.y_max = p.length("y_max", false);
    p.done();
    if (!kMetals.count(f.pins.layer)) p.fail("pins.layer " + f.pins.layer + " is no kit metal");
    if (f.pins.y_min >= f.pins.y_max) p.fail("pins.y_min >= pins.y_max");
    if (f.pins.y_min < 0 || f.pins.y_max > f.site.height) p.fail("pins y span leaves the site");
  }
  {
    Obj r = top.sub("ring");
    f.ring.net = r.str("net");
    f.ring.activ_width = r.length("activ_width", true);
    f.ring.psd_overhang = r.length("psd_overhang", false);
    f.ring.metal1_width = r.length("metal1_width", true);
    f.ring.cont_size = r.length("cont_size", true);
    f.ring.cont_pitch = r.length("cont_pitch", true);
    f.ring.cont_x_offset = r.length("cont_x_offset", false);
    const json& rows = r.array("rows");
    for (size_t i = 0; i < rows.size(); ++i) {
      std::string w = r.at("rows[" + std::to_string(i) + "]");
      if (!rows[i].is_number_integer()) r.fail(w + " is not an integer (nm)");
      Coord y = rows[i].get<Coord>();
      if (y % kGrid) r.fail(w + " = " + std::to_string(y) + " nm is off the 5 nm grid");
      if (y < 0 || y > f.site.height) r.fail(w + " = " + std::to_string(y) + " nm is outside the site");
      if (!f.ring.rows.empty() && y <= f.ring.rows.back()) r.fail(w + " is not above the row before it");
      f.ring.rows.push_back(y);
    }
    r.done();
    if (f.ring.rows.size() < 2)
      r.fail("ring.rows holds " + std::to_string(f.ring.rows.size()) +
             " row(s); the guard ring needs a lower and an upper side, two rows at least");
    if (!f.rail(f.ring.net)) r.fail("ring.net " + f.ring.net + " is no rail");
  }
  {
    Obj g = top.sub("regions");
    f.regions.mos = read_span(g.get("mos"), g.at("mos"), g);
    f.regions.hbt = read_span(g.get("hbt"), g.at("hbt"), g);
    f.regions.load = read_span(g.get("load"), g.at("load"), g);
    g.done();
    for (const Span* s : {&f.regions.mos, &f.regions.hbt, &f.regions.load})
      if (s->lo < 0 || s->hi > f.site.height) g.fail("a region leaves the site (0.." + std::to_string(f.site.height) + " nm)");
  }
  {
    Obj h = top.sub("hbt");
    f.hbt.pcell_origin_y = h.length("pcell_origin_y", false);
    f.hbt.pitch = h.length("pitch", true);
    f.hbt.n_activ_top = h.length("n_activ_top", true);
    h.done();
    if (f.hbt.n_activ_top > f.regions.mos.hi) h.fail("hbt.n_activ_top lies above the MOS row");
  }
  top.done();
  return f;
}

Frame read(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error(path + ": cannot open the frame file");
  std::ostringstream ss;
  ss << in.rdbuf();
  return parse(ss.str(), path);
}

std::string resolve(const std::string& s, const std::string& root) {
  bool is_path = s.find('/') != std::string::npos ||
                 (s.size() >= 5 && s.compare(s.size() - 5, 5, ".json") == 0);
  if (is_path) return s;
  return (root.empty() ? std::string(".") : root) + "/frames/" + s + ".json";
}

}  // namespace bx::frame
