#include "netlist/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdint>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>

namespace bx::netlist {

namespace {

std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

bool iequal(const std::string& a, const std::string& b) { return lower(a) == lower(b); }

std::string join(const std::vector<std::string>& v, const char* sep) {
  std::string out;
  for (size_t i = 0; i < v.size(); ++i) {
    if (i) out += sep;
    out += v[i];
  }
  return out;
}

[[noreturn]] void fail(const std::string& file, int line, const std::string& what) {
  throw Error(file + ":" + std::to_string(line) + ": " + what);
}

// ---------------------------------------------------------------- kit devices

struct KitSpec {
  std::string model;
  std::vector<std::string> pins;
  std::vector<std::string> required;
  std::vector<std::string> allowed;   // kit spelling; includes required
  std::vector<std::string> integers;  // must be whole numbers
  std::vector<std::string> positive;  // must be > 0
};

// Pins and instance parameters from the kit's ngspice models.
const std::vector<KitSpec>& kit_specs() {
  static const std::vector<KitSpec> specs = [] {
    const std::vector<std::string> mos_allowed = {"w",  "l",  "ng", "m",    "mm_ok",  "as",    "ad",        "pd",
                                                  "ps", "trise", "z1", "z2", "wmin", "rfmode", "pre_layout"};
    const std::vector<std::string> res_allowed = {"w", "l", "b", "m", "mm_ok", "ps", "trise", "sw_et"};
    std::vector<KitSpec> v;
    v.push_back({"sg13_lv_nmos", {"d", "g", "s", "b"}, {"w", "l"}, mos_allowed, {"ng", "m"}, {"w", "l"}});
    v.push_back({"sg13_lv_pmos", {"d", "g", "s", "b"}, {"w", "l"}, mos_allowed, {"ng", "m"}, {"w", "l"}});
    v.push_back({"npn13G2",
                 {"c", "b", "e", "bn"},
                 {"Nx"},
                 {"Nx", "Ny", "le", "we", "m", "dtemp", "selft", "sw_nqs"},
                 {"Nx", "Ny", "m"},
                 {"le", "we"}});
    v.push_back({"rppd", {"1", "2", "bn"}, {"w", "l", "b"}, res_allowed, {"b", "m"}, {"w", "l"}});
    v.push_back({"rsil", {"1", "2", "bn"}, {"w", "l", "b"}, res_allowed, {"b", "m"}, {"w", "l"}});
    v.push_back({"cap_cmim", {"PLUS", "MINUS"}, {"w", "l"}, {"w", "l", "m", "mm_ok"}, {"m"}, {"w", "l"}});
    return v;
  }();
  return specs;
}

const KitSpec* kit_spec(const std::string& model) {
  for (const auto& s : kit_specs())
    if (s.model == model) return &s;
  return nullptr;
}

bool contains(const std::vector<std::string>& v, const std::string& s) {
  return std::find(v.begin(), v.end(), s) != v.end();
}

struct Range {
  std::int64_t lo, hi;
};

// The explicit range of each whole-number parameter: Nx as the kit's npn13G2
// PCell takes it; the bend count b from 0; every other count from 1.
Range count_range(const std::string& kit_key) {
  if (kit_key == "Nx") return {1, kMaxNx};
  if (kit_key == "b") return {0, kMaxCount};
  return {1, kMaxCount};
}

// ---------------------------------------------------------------- lexing

struct Tok {
  std::string text;
  int line = 0;
};

struct Stmt {
  std::vector<Tok> toks;
  int line = 0;            // first physical line
  bool pininfo = false;    // a *.PININFO comment line
};

// Splits one physical line into tokens. Whitespace separates tokens except
// inside '...', "..." or {...}. A '$' at a token start ends the line.
std::vector<Tok> tokenize(const std::string& s, int line, const std::string& file) {
  std::vector<Tok> out;
  size_t i = 0;
  const size_t n = s.size();
  while (i < n) {
    while (i < n && std::isspace(static_cast<unsigned char>(s[i]))) ++i;
    if (i >= n || s[i] == '$') break;
    std::string t;
    char quote = 0;
    int brace = 0;
    while (i < n) {
      char c = s[i];
      if (quote) {
        if (c == quote) quote = 0;
      } else if (brace) {
        if (c == '{') ++brace;
        else if (c == '}') --brace;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        break;
      } else if (c == '\'' || c == '"') {
        quote = c;
      } else if (c == '{') {
        brace = 1;
      }
      t += c;
      ++i;
    }
    if (quote) fail(file, line, std::string("unterminated ") + quote + " quote");
    if (brace) fail(file, line, "unterminated { in expression");
    out.push_back({t, line});
  }
  return out;
}

// Joins "key = value", "key= value" and "key =value" into one "key=value" token.
std::vector<Tok> join_equals(const std::vector<Tok>& in, const std::string& file) {
  std::vector<Tok> out;
  for (size_t i = 0; i < in.size(); ++i) {
    Tok t = in[i];
    if (t.text[0] == '=') {
      if (out.empty() || out.back().text.find('=') != std::string::npos)
        fail(file, t.line, "'=' without a parameter name");
      out.back().text += t.text;
      if (t.text == "=") {
        if (i + 1 >= in.size()) fail(file, t.line, "parameter " + out.back().text + " has no value");
        out.back().text += in[++i].text;
      }
      continue;
    }
    if (t.text.back() == '=' && t.text.find('=') == t.text.size() - 1) {
      if (i + 1 >= in.size() || in[i + 1].text[0] == '=')
        fail(file, t.line, "parameter " + t.text + " has no value");
      t.text += in[++i].text;
    }
    out.push_back(t);
  }
  return out;
}

bool is_param(const std::string& tok) { return tok.find('=') != std::string::npos; }

std::vector<Stmt> statements(const std::string& text, const std::string& file) {
  std::vector<Stmt> out;
  long last = -1;  // index in out of the last statement a '+' line may continue
  std::istringstream in(text);
  std::string raw;
  int line = 0;
  while (std::getline(in, raw)) {
    ++line;
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    size_t p = raw.find_first_not_of(" \t");
    if (p == std::string::npos) continue;  // blank
    std::string s = raw.substr(p);
    if (s[0] == '*') {
      if (s.size() >= 9 && iequal(s.substr(0, 9), "*.pininfo")) {
        Stmt st;
        st.line = line;
        st.pininfo = true;
        st.toks = tokenize(s.substr(9), line, file);
        out.push_back(st);
      }
      continue;  // comments do not break a continuation
    }
    if (s[0] == '+') {
      if (last < 0) fail(file, line, "continuation line '+' with no statement to continue");
      auto toks = tokenize(s.substr(1), line, file);
      auto& dst = out[static_cast<size_t>(last)].toks;
      dst.insert(dst.end(), toks.begin(), toks.end());
      continue;
    }
    Stmt st;
    st.line = line;
    st.toks = tokenize(s, line, file);
    if (st.toks.empty()) continue;  // the line held only a $ comment
    out.push_back(st);
    last = static_cast<long>(out.size()) - 1;
  }
  for (auto& st : out)
    if (!st.pininfo) st.toks = join_equals(st.toks, file);
  return out;
}

// ---------------------------------------------------------------- checks

void check_kit_device(Device& d, const KitSpec& spec, const std::vector<Tok>& param_toks) {
  // Canonical kit spelling of the keys, with the token line of each.
  std::map<std::string, std::string> canon;
  std::map<std::string, int> key_line;
  for (const auto& t : param_toks) {
    size_t eq = t.text.find('=');
    std::string key = t.text.substr(0, eq), val = t.text.substr(eq + 1);
    std::string kit_key;
    for (const auto& a : spec.allowed)
      if (iequal(a, key)) kit_key = a;
    if (kit_key.empty())
      fail(d.file, t.line,
           d.name + ": unknown parameter '" + key + "' for " + spec.model + " (accepted: " +
               join(spec.allowed, " ") + ")");
    if (canon.count(kit_key)) fail(d.file, t.line, d.name + ": parameter '" + kit_key + "' given twice");
    canon[kit_key] = val;
    key_line[kit_key] = t.line;
    double v = 0;
    try {
      v = parse_value(val);
    } catch (const std::invalid_argument&) {
      fail(d.file, t.line,
           d.name + ": parameter " + key + "='" + val + "' is not a number (SPICE suffixes: f p n u m k meg g t)");
    }
    if (contains(spec.integers, kit_key)) {
      if (v != std::floor(v))
        fail(d.file, t.line, d.name + ": parameter " + key + "='" + val + "' must be a whole number");
      const Range rg = count_range(kit_key);
      if (v < static_cast<double>(rg.lo))
        fail(d.file, t.line, d.name + ": parameter " + key + "='" + val + "' must be >= " + std::to_string(rg.lo));
      if (v > static_cast<double>(rg.hi))
        fail(d.file, t.line,
             d.name + ": parameter " + key + "='" + val + "' is out of range " + std::to_string(rg.lo) + ".." +
                 std::to_string(rg.hi));
    }
    if (contains(spec.positive, kit_key)) {
      if (!(v > 0)) fail(d.file, t.line, d.name + ": parameter " + key + "='" + val + "' must be > 0");
      if (v < kMinLength || v > kMaxLength)
        fail(d.file, t.line,
             d.name + ": parameter " + key + "='" + val + "' is out of range 1n..1m (1 nm to 1 mm)");
    }
  }
  for (const auto& r : spec.required)
    if (!canon.count(r))
      fail(d.file, d.line, d.name + ": " + spec.model + " requires parameter '" + r + "'");
  d.params = canon;
  d.param_line = key_line;
}

}  // namespace

// ---------------------------------------------------------------- public

const std::vector<std::string>& kit_models() {
  static const std::vector<std::string> names = [] {
    std::vector<std::string> v;
    for (const auto& s : kit_specs()) v.push_back(s.model);
    return v;
  }();
  return names;
}

double parse_value(const std::string& text) {
  const std::string& s = text;
  const auto bad = [&]() -> std::invalid_argument {
    return std::invalid_argument("not a SPICE number: '" + text + "'");
  };
  size_t i = 0;
  const size_t n = s.size();
  bool neg = false;
  if (i < n && (s[i] == '+' || s[i] == '-')) neg = s[i++] == '-';
  const size_t m0 = i;
  size_t digits = 0;
  while (i < n && std::isdigit(static_cast<unsigned char>(s[i]))) ++i, ++digits;
  if (i < n && s[i] == '.') {
    ++i;
    while (i < n && std::isdigit(static_cast<unsigned char>(s[i]))) ++i, ++digits;
  }
  if (digits == 0) throw bad();
  if (i < n && (s[i] == 'e' || s[i] == 'E')) {
    size_t j = i + 1;
    if (j < n && (s[j] == '+' || s[j] == '-')) ++j;
    size_t ed = 0;
    while (j < n && std::isdigit(static_cast<unsigned char>(s[j]))) ++j, ++ed;
    if (ed > 0) i = j;  // else 'e' is no exponent; it is then rejected below as a suffix
  }
  const size_t m1 = i;
  std::string suffix = lower(s.substr(i));
  double scale = 1;
  if (suffix.empty()) scale = 1;
  else if (suffix == "f") scale = 1e-15;
  else if (suffix == "p") scale = 1e-12;
  else if (suffix == "n") scale = 1e-9;
  else if (suffix == "u") scale = 1e-6;
  else if (suffix == "m") scale = 1e-3;
  else if (suffix == "k") scale = 1e3;
  else if (suffix == "meg") scale = 1e6;
  else if (suffix == "g") scale = 1e9;
  else if (suffix == "t") scale = 1e12;
  else throw bad();
  double v = 0;
  auto r = std::from_chars(s.data() + m0, s.data() + m1, v);
  if (r.ec != std::errc() || r.ptr != s.data() + m1) throw bad();
  v *= scale;
  if (!std::isfinite(v)) throw bad();
  return neg ? -v : v;
}

bool Device::has(const std::string& key) const {
  if (params.count(key)) return true;
  for (const auto& kv : params)
    if (iequal(kv.first, key)) return true;
  return false;
}

double Device::num(const std::string& key) const {
  auto it = params.find(key);
  if (it == params.end())
    for (auto j = params.begin(); j != params.end(); ++j)
      if (iequal(j->first, key)) {
        it = j;
        break;
      }
  if (it == params.end()) fail(file, line, name + ": parameter '" + key + "' is missing");
  try {
    return parse_value(it->second);
  } catch (const std::invalid_argument&) {
    fail(file, line, name + ": parameter " + it->first + "='" + it->second + "' is not a number");
  }
}

std::int64_t Device::count(const std::string& key, std::int64_t dflt) const {
  if (!has(key)) return dflt;
  const double v = num(key);
  std::string kit_key = key;
  for (const auto& kv : params)
    if (iequal(kv.first, key)) kit_key = kv.first;
  const Range rg = count_range(kit_key);
  if (v != std::floor(v) || v < static_cast<double>(rg.lo) || v > static_cast<double>(rg.hi))
    fail(file, line,
         name + ": parameter " + kit_key + "=" + params.at(kit_key) + " is not a whole number in " +
             std::to_string(rg.lo) + ".." + std::to_string(rg.hi));
  return static_cast<std::int64_t>(v);
}

const Subckt* Netlist::find(const std::string& name) const {
  for (const auto& s : subckts)
    if (s.name == name) return &s;
  return nullptr;
}

Netlist parse(const std::string& text, const std::string& file, const std::set<std::string>& carried) {
  Netlist nl;
  nl.file = file;
  const std::vector<Stmt> stmts = statements(text, file);

  // Per device, where its model token stood (for deferred model resolution).
  struct Pending {
    size_t sub, dev;
    int model_line;
    std::vector<Tok> param_toks;
  };
  std::vector<Pending> pending;
  std::map<std::string, int> sub_first;  // lower-case name -> line

  Subckt* cur = nullptr;
  std::map<std::string, int> dev_first;  // lower-case device name -> line, in cur
  std::map<std::string, int> port_line;  // port -> line of its token, in cur
  std::map<std::string, std::string> spelling;  // lower-case net -> its spelling, in cur
  auto net_name = [&](const std::string& written) -> std::string {
    auto it = spelling.emplace(lower(written), written).first;
    return it->second;
  };
  int last_line = 0;

  for (const Stmt& st : stmts) {
    last_line = st.line;
    if (st.pininfo) {
      if (!cur) fail(file, st.line, "*.PININFO outside a .subckt");
      for (const auto& t : st.toks) {
        size_t c = t.text.rfind(':');
        if (c == std::string::npos || c == 0 || c + 2 != t.text.size())
          fail(file, t.line, "*.PININFO entry '" + t.text + "' is not NAME:I, NAME:O or NAME:B");
        std::string pin = t.text.substr(0, c);
        for (const auto& q : cur->ports)
          if (iequal(q, pin)) pin = q;  // net names fold case
        char dir = static_cast<char>(std::toupper(static_cast<unsigned char>(t.text[c + 1])));
        if (dir != 'I' && dir != 'O' && dir != 'B')
          fail(file, t.line,
               "*.PININFO entry '" + t.text + "': direction '" + t.text.substr(c + 1) +
                   "' is not I (input), O (output) or B (inout)");
        if (!contains(cur->ports, pin))
          fail(file, t.line,
               "*.PININFO names '" + pin + "', which is not a port of .subckt " + cur->name + " (ports: " +
                   join(cur->ports, " ") + ")");
        auto it = cur->directions.find(pin);
        if (it != cur->directions.end() && it->second != dir)
          fail(file, t.line, "*.PININFO gives port '" + pin + "' two directions");
        cur->directions[pin] = dir;
      }
      continue;
    }

    const std::vector<Tok>& tk = st.toks;
    const std::string head = tk[0].text;

    if (head[0] == '.') {
      const std::string cmd = lower(head);
      if (cmd == ".subckt") {
        if (cur) fail(file, st.line, ".subckt inside .subckt " + cur->name + " (nested .subckt is not supported)");
        if (tk.size() < 2 || is_param(tk[1].text)) fail(file, st.line, ".subckt without a name");
        Subckt s;
        s.name = tk[1].text;
        s.file = file;
        s.line = st.line;
        if (kit_spec(s.name))
          fail(file, st.line, ".subckt " + s.name + " has the name of a kit device");
        auto dup = sub_first.find(lower(s.name));
        if (dup != sub_first.end())
          fail(file, st.line, "duplicate .subckt " + s.name + " (first defined at line " +
                                  std::to_string(dup->second) + ")");
        sub_first[lower(s.name)] = st.line;
        bool in_params = false;
        port_line.clear();
        for (size_t i = 2; i < tk.size(); ++i) {
          const std::string& t = tk[i].text;
          if (iequal(t, "params:")) {
            in_params = true;
            continue;
          }
          if (is_param(t)) {
            in_params = true;
            size_t eq = t.find('=');
            s.params[t.substr(0, eq)] = t.substr(eq + 1);
            continue;
          }
          if (in_params)
            fail(file, tk[i].line, ".subckt " + s.name + ": port '" + t + "' after the parameters");
          if (contains(s.ports, t))
            fail(file, tk[i].line, ".subckt " + s.name + ": port '" + t + "' listed twice");
          for (const auto& q : s.ports)
            if (iequal(q, t))
              fail(file, tk[i].line,
                   ".subckt " + s.name + ": port '" + t + "' is port '" + q + "' again: SPICE folds the case of net names");
          s.ports.push_back(t);
          port_line[t] = tk[i].line;
        }
        spelling.clear();
        for (const auto& q : s.ports) spelling[lower(q)] = q;
        nl.subckts.push_back(s);
        cur = &nl.subckts.back();
        dev_first.clear();
      } else if (cmd == ".ends") {
        if (!cur) fail(file, st.line, ".ends without .subckt");
        if (tk.size() > 2) fail(file, st.line, ".ends takes at most one name");
        if (tk.size() == 2 && tk[1].text != cur->name)
          fail(file, st.line, ".ends " + tk[1].text + " closes .subckt " + cur->name);
        // Every port must reach a device.
        for (size_t i = 0; i < cur->ports.size(); ++i) {
          bool used = false;
          for (const auto& d : cur->devices)
            if (contains(d.nets, cur->ports[i])) used = true;
          if (!used && !carried.count(cur->ports[i])) {
            // Report the line of the port's token on the .subckt statement.
            fail(file, port_line[cur->ports[i]], "port '" + cur->ports[i] + "' of .subckt " + cur->name + " is not connected to any device");
          }
        }
        // An inner net (not a port) must join two device terminals at least.
        std::map<std::string, int> terminals;
        std::map<std::string, const Device*> first_on;
        for (const auto& d : cur->devices)
          for (const auto& n : d.nets) {
            ++terminals[n];
            first_on.emplace(n, &d);
          }
        for (const auto& [n, k] : terminals)
          if (k == 1 && !contains(cur->ports, n))
            fail(file, first_on[n]->line,
                 first_on[n]->name + ": net '" + n + "' is no port of .subckt " + cur->name +
                     " and touches only this one device terminal (net names fold case: ports " +
                     join(cur->ports, " ") + ")");
        cur = nullptr;
      } else if (cmd == ".end") {
        break;  // SPICE ignores everything after .end
      } else if (cmd == ".include" || cmd == ".inc" || cmd == ".lib") {
        fail(file, st.line, head + " is not allowed: the synthesis netlist must be self-contained");
      } else {
        fail(file, st.line, "unsupported dot-command " + head + " (only .subckt, .ends, .end)");
      }
      continue;
    }

    if (head[0] != 'X' && head[0] != 'x')
      fail(file, st.line,
           "element " + head + ": only X instances are accepted (the kit's devices are subcircuits)");
    if (!cur) fail(file, st.line, "device " + head + " outside a .subckt");

    Device d;
    d.name = head;
    d.line = st.line;
    d.file = file;
    auto dup = dev_first.find(lower(d.name));
    if (dup != dev_first.end())
      fail(file, st.line, "duplicate device name " + d.name + " in .subckt " + cur->name + " (first at line " +
                              std::to_string(dup->second) + ")");
    dev_first[lower(d.name)] = st.line;

    // X name net... model [key=value...]: the model is the last token before the parameters.
    size_t first_param = tk.size();
    for (size_t i = 1; i < tk.size(); ++i)
      if (is_param(tk[i].text)) {
        first_param = i;
        break;
      }
    for (size_t i = first_param; i < tk.size(); ++i)
      if (!is_param(tk[i].text))
        fail(file, tk[i].line, d.name + ": '" + tk[i].text + "' after the parameters (net or model out of place)");
    if (first_param < 2) fail(file, st.line, d.name + ": no model name");
    d.model = tk[first_param - 1].text;
    for (size_t i = 1; i + 1 < first_param; ++i) d.nets.push_back(net_name(tk[i].text));
    Pending p{static_cast<size_t>(cur - nl.subckts.data()), cur->devices.size(), tk[first_param - 1].line, {}};
    p.param_toks.assign(tk.begin() + static_cast<long>(first_param), tk.end());
    cur->devices.push_back(d);
    pending.push_back(p);
  }

  if (cur) fail(file, cur->line, ".subckt " + cur->name + " is not terminated by .ends");
  if (nl.subckts.empty()) fail(file, last_line ? last_line : 1, "no .subckt in the netlist");

  // Resolve models now that every .subckt of the file is known.
  for (const Pending& p : pending) {
    Device& d = nl.subckts[p.sub].devices[p.dev];
    if (const KitSpec* spec = kit_spec(d.model)) {
      if (d.nets.size() != spec->pins.size())
        fail(file, d.line,
             d.name + ": " + d.model + " takes " + std::to_string(spec->pins.size()) + " nets (" +
                 join(spec->pins, " ") + "), got " + std::to_string(d.nets.size()));
      check_kit_device(d, *spec, p.param_toks);
      continue;
    }
    const Subckt* callee = nl.find(d.model);
    if (!callee) {
      std::string hint;
      for (const auto& m : kit_models())
        if (iequal(m, d.model)) hint = " (did you mean " + m + "? model names are case-sensitive)";
      for (const auto& s : nl.subckts)
        if (hint.empty() && iequal(s.name, d.model))
          hint = " (did you mean .subckt " + s.name + "? names are case-sensitive)";
      fail(file, p.model_line,
           d.name + ": unknown device '" + d.model + "': not a kit device (" + join(kit_models(), ", ") +
               ") and not a .subckt of this file" + hint);
    }
    d.is_subckt_call = true;
    if (d.nets.size() != callee->ports.size())
      fail(file, d.line,
           d.name + ": .subckt " + callee->name + " takes " + std::to_string(callee->ports.size()) + " nets (" +
               join(callee->ports, " ") + "), got " + std::to_string(d.nets.size()));
    for (const auto& t : p.param_toks) {
      size_t eq = t.text.find('=');
      std::string key = t.text.substr(0, eq);
      for (const auto& kv : d.params)
        if (iequal(kv.first, key)) fail(file, t.line, d.name + ": parameter '" + key + "' given twice");
      d.params[key] = t.text.substr(eq + 1);
    }
  }

  // No .subckt may call itself, directly or through others.
  for (const auto& s : nl.subckts) {
    std::vector<std::pair<const Subckt*, std::vector<std::string>>> stack{{&s, {s.name}}};
    while (!stack.empty()) {
      auto [sub, path] = stack.back();
      stack.pop_back();
      for (const auto& d : sub->devices) {
        if (!d.is_subckt_call) continue;
        auto next_path = path;
        next_path.push_back(d.model);
        if (d.model == s.name)
          fail(file, d.line, d.name + ": .subckt " + s.name + " calls itself (" + join(next_path, " -> ") + ")");
        if (next_path.size() <= nl.subckts.size() + 1) stack.push_back({nl.find(d.model), next_path});
      }
    }
  }
  return nl;
}

Netlist read(const std::string& path, const std::set<std::string>& carried) {
  std::ifstream in(path, std::ios::binary);
  if (!in) {
    const int e = errno;
    throw Error(path + ":0: cannot open netlist: " + (e ? std::strerror(e) : "unknown error"));
  }
  std::ostringstream ss;
  ss << in.rdbuf();
  if (in.bad()) throw Error(path + ":0: read error");
  return parse(ss.str(), path, carried);
}

}  // namespace bx::netlist
