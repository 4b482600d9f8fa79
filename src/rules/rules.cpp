// bexlay rules: reads the IHP SG13G2 DRC rule table, layer map and decks.
#include "rules/rules.hpp"

#include "io/paths.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace bx::rules {
namespace {

const char* kDeckDir = "libs.tech/klayout/tech/drc/rule_decks";
const char* kTable = "sg13g2_tech_default.json";
const char* kLayersDef = "layers_def.drc";
const char* kMaximal = "sg13g2_maximal.drc";
const char* kLyp = "libs.tech/klayout/tech/sg13g2.lyp";

// Layers the synthesiser draws (MOS devices, rings, Metal1-Metal3 routing,
// boundary). A rule on any other layer is not drawable.
const std::set<std::string> kDrawn = {
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing",   "pSD.drawing",
    "nSD.drawing",   "NWell.drawing",   "Metal1.drawing", "Via1.drawing",
    "Metal2.drawing", "Via2.drawing",   "Metal3.drawing", "prBoundary.drawing"};

const std::set<std::string> kKinds = {"width", "space", "enclosure", "extension",
                                      "area",  "count", "density",   "other"};
const std::set<std::string> kUnits = {"nm", "nm2", "count", "%", "ratio", "text", "table"};

std::vector<std::string> read_lines(const fs::path& p) {
  std::ifstream in(p, std::ios::binary);
  if (!in) throw Error(p.string() + ": cannot read (missing file?)");
  std::vector<std::string> lines;
  std::string s;
  while (std::getline(in, s)) {
    if (!s.empty() && s.back() == '\r') s.pop_back();
    lines.push_back(s);
  }
  return lines;
}

std::string read_all(const fs::path& p) {
  std::ifstream in(p, std::ios::binary);
  if (!in) throw Error(p.string() + ": cannot read (missing file?)");
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

std::string where(const fs::path& p, int line) { return p.string() + ":" + std::to_string(line); }

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::string trim(const std::string& s) {
  size_t a = s.find_first_not_of(" \t");
  if (a == std::string::npos) return "";
  size_t b = s.find_last_not_of(" \t");
  return s.substr(a, b - a + 1);
}

bool is_comment(const std::string& s) {
  std::string t = trim(s);
  return !t.empty() && t[0] == '#';
}

bool word_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

bool has_word(const std::string& line, const std::string& w) {
  if (w.empty()) return false;
  for (size_t p = line.find(w); p != std::string::npos; p = line.find(w, p + 1)) {
    bool a = p == 0 || !word_char(line[p - 1]);
    bool b = p + w.size() >= line.size() || !word_char(line[p + w.size()]);
    if (a && b) return true;
  }
  return false;
}

// The line without the text of its string literals (messages name areas
// and units that the code does not use).
std::string strip_strings(const std::string& s) {
  std::string out;
  char q = 0;
  for (size_t i = 0; i < s.size(); ++i) {
    char c = s[i];
    if (q) {
      if (c == '\\') { ++i; continue; }
      if (c == q) { q = 0; out += c; }
      continue;
    }
    if (c == '#' ) break;  // a trailing comment
    if (c == '"' || c == '\'') q = c;
    out += c;
  }
  return out;
}

// "M#{met_no}.a" -> "M*.a"
std::string star(const std::string& s) {
  static const std::regex re(R"(#\{[^}]*\})");
  return std::regex_replace(s, re, "*");
}

// Glob match with '*' for any run of characters.
bool glob(const std::string& pat, const std::string& s) {
  size_t p = 0, q = 0, sp = std::string::npos, sq = 0;
  while (q < s.size()) {
    if (p < pat.size() && pat[p] == '*') { sp = p++; sq = q; }
    else if (p < pat.size() && pat[p] == s[q]) { ++p; ++q; }
    else if (sp != std::string::npos) { p = sp + 1; q = ++sq; }
    else return false;
  }
  while (p < pat.size() && pat[p] == '*') ++p;
  return p == pat.size();
}

std::string key_norm(std::string s) {
  s = lower(star(s));
  for (auto& c : s) if (c == '.') c = '_';
  return s;
}

// Does the check name (maybe with "*") name this key itself, not a rule the
// key only qualifies? "M*.a" ~ Mn_a, "Seal.b_*" ~ Seal_b, "Cnt.c.SRAM" ~ Cnt_c_sram.
bool names_key(const std::string& check, const std::string& key) {
  std::string c = key_norm(check), k = key_norm(key);
  if (glob(c, k)) return true;
  static const std::regex tail(R"([._]\*$)");
  std::string c2 = std::regex_replace(c, tail, "");
  return c2 != c && glob(c2, k);
}

std::string default_name(const std::string& key) {
  std::string n = key;
  size_t p = n.find('_');
  if (p != std::string::npos) n[p] = '.';
  return n;
}

// Rounded to 1e-6 so that 0.35 * 100 prints as 35.
double tidy(double v) { return std::round(v * 1e6) / 1e6; }

struct LayerNames {
  // kit base name -> purposes, from the lyp and the deck
  std::map<std::string, std::map<std::string, std::pair<int, int>>> layers;
  std::map<std::string, std::string> deck_var;  // metal1_drw -> Metal1.drawing
};

// Kit layer names found in the deck's words: "Metal1", "PWell:block",
// "Metal#{met_no}" (expanded over `loop`), "Metaln"/"Metal(n)".
std::set<std::string> layers_in_text(const std::string& text, const LayerNames& ln,
                                     const std::set<std::string>& loop) {
  std::set<std::string> out;
  auto full = [&](const std::string& base, const std::string& purpose) -> std::string {
    auto it = ln.layers.find(base);
    if (it == ln.layers.end()) return "";
    if (!purpose.empty() && it->second.count(purpose)) return base + "." + purpose;
    if (it->second.count("drawing")) return base + ".drawing";
    return base + "." + it->second.begin()->first;
  };
  size_t i = 0;
  while (i < text.size()) {
    if (!word_char(text[i]) || (i > 0 && word_char(text[i - 1]))) { ++i; continue; }
    size_t j = i;
    while (j < text.size() && word_char(text[j])) ++j;
    std::string w = text.substr(i, j - i);
    std::string purpose;
    size_t k = j;
    if (k < text.size() && text[k] == ':' && k + 1 < text.size() && std::isalpha(static_cast<unsigned char>(text[k + 1]))) {
      size_t m = k + 1;
      while (m < text.size() && word_char(text[m])) ++m;
      purpose = text.substr(k + 1, m - k - 1);
    }
    auto expand = [&](const std::string& prefix, const std::vector<std::string>& dflt) {
      bool any = false;
      for (auto& l : loop)
        if (l.rfind(prefix, 0) == 0 && l.size() > prefix.size() && std::isdigit(static_cast<unsigned char>(l[prefix.size()]))) {
          std::string b = l.substr(0, l.find('.'));
          std::string f = full(b, purpose);
          if (!f.empty()) { out.insert(f); any = true; }
        }
      if (!any)
        for (auto& b : dflt) { std::string f = full(b, purpose); if (!f.empty()) out.insert(f); }
    };
    if ((w == "Metal" || w == "Via") && j < text.size() && text[j] == '#') {
      // interpolated number: Metal#{met_no}
      size_t e = text.find('}', j);
      if (e != std::string::npos) {
        k = e + 1;
        purpose.clear();
        if (k < text.size() && text[k] == ':') {
          size_t m = k + 1;
          while (m < text.size() && word_char(text[m])) ++m;
          purpose = text.substr(k + 1, m - k - 1);
        }
        if (w == "Metal") expand("Metal", {"Metal2", "Metal3", "Metal4", "Metal5"});
        else expand("Via", {"Via2", "Via3", "Via4"});
      }
      i = j;
      continue;
    }
    if (w == "Metaln" || (w == "Metal" && text.compare(j, 3, "(n)") == 0)) {
      if (w == "Metal") {
        size_t m = j + 3;
        purpose.clear();
        if (m < text.size() && text[m] == ':') {
          size_t e = m + 1;
          while (e < text.size() && word_char(text[e])) ++e;
          purpose = text.substr(m + 1, e - m - 1);
        }
      }
      expand("Metal", {"Metal2", "Metal3", "Metal4", "Metal5"});
    } else if (w == "Vian") {
      expand("Via", {"Via2", "Via3", "Via4"});
    } else if (w == "ContBar") {
      out.insert(full("Cont", ""));
    } else {
      std::string f = full(w, purpose);
      if (!f.empty()) out.insert(f);
    }
    i = j;
  }
  return out;
}

// The kind a description names first: "Min. NWell enclosure of ..." -> enclosure.
std::string kind_in_text(const std::string& text) {
  static const std::vector<std::pair<std::string, std::string>> kw = {
      {"enclosure", "enclosure"}, {"extension", "extension"}, {"overlap", "other"},
      {"space", "space"},         {"notch", "space"},         {"separation", "space"},
      {"distance", "space"},      {"width", "width"},         {"length", "other"},
      {"size", "other"},          {"area", "area"}};
  std::string t = lower(text);
  size_t best = std::string::npos;
  std::string kind = "other";
  for (auto& [w, k] : kw) {
    size_t p = t.find(w);
    if (p != std::string::npos && p < best) { best = p; kind = k; }
  }
  return kind;
}

struct Application {
  std::string key, check, source, desc;
  int line = 0;
  bool table_deck = true;   // false: maximal deck
  bool main = true;         // the check is the key's own rule, not one it qualifies
  bool ops_area = false, ops_len = false, ops_seen = false;
  std::set<std::string> layers;
};

struct Entry {
  std::string key;
  int table_line = 0;
  std::optional<double> num;
  std::string text;
  std::vector<Application> apps;
  std::vector<std::string> notes;  // maximal-deck checks of this name that disagree
  bool inline_only = false;        // no table entry: valued from the maximal deck's text
};

std::string rel(const fs::path& p, const fs::path& base) {
  return p.lexically_relative(base).generic_string();
}

// ---------------------------------------------------------------- table
std::map<std::string, Entry> read_table(const fs::path& p) {
  std::string text = read_all(p);
  json j;
  try {
    j = json::parse(text);
  } catch (const json::parse_error& e) {
    throw Error(p.string() + ": bad JSON: " + e.what());
  }
  if (!j.is_object() || !j.contains("drc_rules") || !j["drc_rules"].is_object())
    throw Error(p.string() + ": no \"drc_rules\" object");
  std::map<std::string, int> key_line;
  {
    std::istringstream ss(text);
    std::string s;
    int n = 0;
    static const std::regex re(R"re(^\s*"([^"]+)"\s*:)re");
    while (std::getline(ss, s)) {
      ++n;
      std::smatch m;
      if (std::regex_search(s, m, re) && !key_line.count(m[1])) key_line[m[1]] = n;
    }
  }
  std::map<std::string, Entry> out;
  static const std::regex numeric(R"(^\s*[-+]?[0-9.]+([eE][-+]?[0-9]+)?\s*$)");
  for (auto& [k, v] : j["drc_rules"].items()) {
    Entry e;
    e.key = k;
    e.table_line = key_line.count(k) ? key_line[k] : 0;
    std::string at = where(p, e.table_line) + ": " + k;
    if (v.is_number()) {
      e.num = v.get<double>();
      if (!std::isfinite(*e.num)) throw Error(at + ": value is not finite");
    } else if (v.is_string()) {
      e.text = v.get<std::string>();
      if (std::regex_match(e.text, numeric) ||
          std::any_of(e.text.begin(), e.text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }))
        throw Error(at + ": value \"" + e.text + "\" is text holding digits; a number was meant");
      if (trim(e.text).empty()) throw Error(at + ": empty text value");
    } else {
      throw Error(at + ": value is neither a number nor text: " + v.dump());
    }
    out[k] = e;
  }
  if (out.empty()) throw Error(p.string() + ": \"drc_rules\" is empty");
  return out;
}

// ---------------------------------------------------------------- layers
void read_lyp(const fs::path& p, LayerNames& ln) {
  auto lines = read_lines(p);
  static const std::regex name_re(R"(<name>\s*([^<]*?)\s*</name>)");
  static const std::regex src_re(R"(<source>\s*([^<]*?)\s*</source>)");
  static const std::regex ld_re(R"(^(\d+)/(\d+)(@\d+)?$)");
  bool in = false;
  std::string name, src;
  int start = 0, nlayers = 0;
  for (size_t i = 0; i < lines.size(); ++i) {
    const std::string& s = lines[i];
    std::smatch m;
    if (s.find("<properties>") != std::string::npos) { in = true; name.clear(); src.clear(); start = int(i) + 1; }
    if (in && std::regex_search(s, m, name_re)) name = m[1];
    if (in && std::regex_search(s, m, src_re)) src = m[1];
    if (in && s.find("</properties>") != std::string::npos) {
      in = false;
      if (name.empty() && src.empty()) continue;  // a group without a layer
      std::smatch ld;
      if (name.empty() || !std::regex_match(src, ld, ld_re))
        throw Error(where(p, start) + ": layer entry not understood (name \"" + name + "\", source \"" + src + "\")");
      std::string base = name, purpose = "drawing";
      size_t dot = name.rfind('.');
      if (dot != std::string::npos) { base = name.substr(0, dot); purpose = name.substr(dot + 1); }
      auto& slot = ln.layers[base];
      if (!slot.count(purpose)) slot[purpose] = {std::stoi(ld[1]), std::stoi(ld[2])};
      ++nlayers;
    }
  }
  if (nlayers == 0) throw Error(p.string() + ": no layer entries");
}

// Maximal deck: `Metal1_pin = source.polygons("8/2")` gives kit-like names.
std::map<std::pair<int, int>, std::string> maximal_layer_names(const std::vector<std::string>& lines) {
  std::map<std::pair<int, int>, std::string> out;
  static const std::regex re(R"re(^\s*(\w+)\s*=\s*source\.(polygons|labels)\("(\d+)/(\d+)"\))re");
  for (auto& s : lines) {
    std::smatch m;
    if (std::regex_search(s, m, re)) {
      std::pair<int, int> ld{std::stoi(m[3]), std::stoi(m[4])};
      if (!out.count(ld)) out[ld] = m[1];
    }
  }
  return out;
}

void read_layers_def(const fs::path& p, LayerNames& ln,
                     const std::map<std::pair<int, int>, std::string>& maximal_names) {
  auto lines = read_lines(p);
  static const std::regex call(R"(^\s*(\w+)\s*=\s*(get_polygons|polygons|labels)\s*\()");
  static const std::regex full(R"(^\s*(\w+)\s*=\s*(get_polygons|polygons|labels)\s*\(\s*(\d+)\s*,\s*(\d+)\s*\)\s*$)");
  std::map<std::pair<int, int>, std::string> by_ld;
  for (auto& [base, purposes] : ln.layers)
    for (auto& [pur, ld] : purposes) by_ld.emplace(ld, base + "." + pur);
  int found = 0;
  for (size_t i = 0; i < lines.size(); ++i) {
    const std::string& s = lines[i];
    if (is_comment(s)) continue;
    std::smatch m;
    if (!std::regex_search(s, m, call)) continue;
    if (m[1] == "ps") continue;  // inside `def get_polygons(layer, data_type)`
    std::smatch f;
    if (!std::regex_match(s, f, full))
      throw Error(where(p, int(i) + 1) + ": layer definition not understood: " + trim(s));
    std::string var = f[1];
    std::pair<int, int> ld{std::stoi(f[3]), std::stoi(f[4])};
    std::string kit;
    if (by_ld.count(ld)) {
      kit = by_ld[ld];
    } else {
      std::string base, purpose;
      auto mx = maximal_names.find(ld);
      if (mx != maximal_names.end()) {
        base = mx->second;
        purpose = "drawing";
        size_t u = base.find('_');
        if (u != std::string::npos) { purpose = base.substr(u + 1); base = base.substr(0, u); }
      } else {
        size_t u = var.rfind('_');
        base = u == std::string::npos ? var : var.substr(0, u);
        purpose = u == std::string::npos ? "drawing" : var.substr(u + 1);
        if (purpose == "drw") purpose = "drawing";
        for (auto& [b, _] : ln.layers)
          if (lower(b) == lower(base)) { base = b; break; }
      }
      ln.layers[base].emplace(purpose, ld);
      kit = base + "." + purpose;
      by_ld.emplace(ld, kit);
    }
    ln.deck_var[var] = kit;
    ++found;
  }
  if (found == 0) throw Error(p.string() + ": no layer definitions");
}

// ---------------------------------------------------------------- table decks
void read_table_deck(const fs::path& p, const fs::path& deck_dir, std::map<std::string, Entry>& table,
                     const fs::path& table_path, const LayerNames& ln) {
  auto lines = read_lines(p);
  const std::string src = rel(p, deck_dir);
  static const std::regex key_re(R"re(drc_rules\[\s*(['"])([^'"]+)\1\s*\])re");
  static const std::regex var_re(R"(^\s*(\w+)\s*=\s*drc_rules\[)");
  static const std::regex out_re(R"re(output\w*\(\s*(['"])([^'"]+)\1)re");
  static const std::regex name_line(R"re(^\s*(['"])([A-Za-z][\w#{}]*\.[\w.#{}]*)\1\s*,?\s*$)re");
  static const std::regex rule_comment(R"(^\s*#\s*Rule\s+(\S+?)\s*:\s*(.*)$)");
  static const std::regex list_re(R"(\[([^\]]*)\])");

  // Layers of the file's loops: `mets_lay = [metal2_drw, ...]`.
  std::set<std::string> loop;
  for (auto& s : lines) {
    if (is_comment(s)) continue;
    for (std::sregex_iterator it(s.begin(), s.end(), list_re), e; it != e; ++it) {
      std::string body = (*it)[1];
      static const std::regex w(R"(\w+)");
      for (std::sregex_iterator t(body.begin(), body.end(), w), te; t != te; ++t) {
        auto v = ln.deck_var.find(t->str());
        if (v != ln.deck_var.end()) loop.insert(v->second);
      }
    }
  }

  for (size_t i = 0; i < lines.size(); ++i) {
    const std::string& s = lines[i];
    if (is_comment(s) || s.find("drc_rules[") == std::string::npos) continue;
    const int ln1 = int(i) + 1;
    size_t n_refs = 0;
    for (size_t q = s.find("drc_rules["); q != std::string::npos; q = s.find("drc_rules[", q + 1)) ++n_refs;
    std::vector<std::string> keys;
    for (std::sregex_iterator it(s.begin(), s.end(), key_re), e; it != e; ++it) keys.push_back((*it)[2]);
    if (keys.size() != n_refs)
      throw Error(where(p, ln1) + ": drc_rules[...] not understood: " + trim(s));
    std::smatch vm;
    std::string var = std::regex_search(s, vm, var_re) ? std::string(vm[1]) : "";
    for (auto& key : keys) {
      auto te = table.find(key);
      if (te == table.end())
        throw Error(where(p, ln1) + ": drc_rules['" + key + "'] names no entry of " + table_path.string());
      Application a;
      a.key = key;
      a.source = src;
      a.line = ln1;
      // first line that uses the variable after its assignment
      size_t use = i;
      std::vector<size_t> uses;
      if (!var.empty()) {
        std::regex assign("^\\s*" + var + "\\s*=");
        for (size_t k = i + 1; k < lines.size() && k < i + 120; ++k) {
          if (is_comment(lines[k])) continue;
          if (std::regex_search(lines[k], assign)) break;  // reassigned
          if (has_word(lines[k], var)) {
            if (uses.empty()) use = k;
            uses.push_back(k);
          }
        }
      }
      // the check it feeds: the next output name
      size_t check_line = 0;
      for (size_t k = use; k < lines.size() && k < use + 60; ++k) {
        if (is_comment(lines[k])) continue;
        std::smatch m;
        if (std::regex_search(lines[k], m, out_re) || std::regex_search(lines[k], m, name_line)) {
          a.check = star(m[2]);
          check_line = k;
          break;
        }
      }
      // operations on the value: area or length
      std::vector<size_t> op_lines = uses;
      op_lines.push_back(i);
      for (size_t k : op_lines) {
        std::string t = strip_strings(lines[k]);
        std::string lt = lower(t);
        if (k == i) {  // the assignment: only what follows drc_rules[...]
          size_t q = t.find("drc_rules[");
          lt = lower(t.substr(q));
          if (lt.find(".um") == std::string::npos && lt.find("area") == std::string::npos) continue;
        }
        a.ops_seen = true;
        if (lt.find("um2") != std::string::npos || lt.find("area") != std::string::npos) a.ops_area = true;
        else if (lt.find(".um") != std::string::npos) a.ops_len = true;
        static const std::regex word(R"(\w+)");
        for (std::sregex_iterator it(t.begin(), t.end(), word), e; it != e; ++it) {
          auto v = ln.deck_var.find(it->str());
          if (v != ln.deck_var.end()) a.layers.insert(v->second);
        }
      }
      // the deck's words: "# Rule X: ..." above, else the output message
      std::string comment;
      for (size_t k = i; k-- > 0 && k + 15 > i;) {
        std::smatch m;
        if (std::regex_search(lines[k], m, rule_comment)) {
          comment = trim(m[2]);
          for (size_t c = k + 1; c < i && is_comment(lines[c]); ++c) {
            std::string t = trim(lines[c]).substr(1);
            if (t.find("Rule ") != std::string::npos) break;
            comment += " " + trim(t);
          }
          break;
        }
        if (!is_comment(lines[k]) && lines[k].find("drc_rules[") == std::string::npos &&
            lines[k].find("logger") == std::string::npos && !trim(lines[k]).empty())
          break;
      }
      std::string message;
      if (check_line) {
        for (size_t k = check_line; k < lines.size() && k < check_line + 4; ++k) {
          std::string t = lines[k];
          size_t q = k == check_line ? t.find(a.check.substr(0, a.check.find('*'))) : 0;
          size_t d = t.find('"', q == std::string::npos ? 0 : q + 1);
          if (k == check_line) {
            // skip the name itself
            std::smatch m;
            if (std::regex_search(t, m, out_re)) d = t.find('"', size_t(m.position(0) + m.length(0)));
            else d = std::string::npos;
          }
          if (d != std::string::npos) {
            size_t e = t.rfind('"');
            if (e > d) { message = t.substr(d + 1, e - d - 1); break; }
          }
        }
        static const std::regex prefix(R"(^[0-9.]+\s+\S+?\s*:?\s+)");
        message = std::regex_replace(message, prefix, "");
      }
      a.desc = !comment.empty() ? comment : message;
      for (auto& l : layers_in_text(comment + " | " + message, ln, loop)) a.layers.insert(l);
      a.main = a.check.empty() || names_key(a.check, key);
      te->second.apps.push_back(a);
    }
  }
}

// ---------------------------------------------------------------- maximal deck
void read_maximal(const fs::path& p, const std::vector<std::string>& lines, const fs::path& deck_dir,
                  std::map<std::string, Entry>& table, const LayerNames& ln,
                  std::vector<DeckRule>& unmatched) {
  const std::string src = rel(p, deck_dir);
  static const std::regex out_re(R"re(\.output\(\s*"([^"]*)"\s*,\s*"((?:[^"\\]|\\.)*)"\s*\))re");
  static const std::regex val_re(R"(=\s*(-?[0-9]+(\.[0-9]+)?)\s*$)");
  std::map<std::string, std::string> lower_keys;
  for (auto& [k, _] : table) lower_keys[lower(k)] = k;
  auto lookup = [&](const std::string& cand) -> std::string {
    if (table.count(cand)) return cand;
    auto it = lower_keys.find(lower(cand));
    return it == lower_keys.end() ? "" : it->second;
  };
  auto general = [](const std::string& n) {
    static const std::regex mfil(R"(^M[1-5]Fil\.)"), mn(R"(^M[2-5]\.)"), vn(R"(^V[2-4]\.)");
    std::string g = std::regex_replace(n, mfil, "MFil.");
    g = std::regex_replace(g, mn, "Mn.");
    return std::regex_replace(g, vn, "Vn.");
  };
  auto to_key = [](std::string s) { for (auto& c : s) if (c == '.') c = '_'; return s; };
  std::set<std::string> empty_loop;
  for (size_t i = 0; i < lines.size(); ++i) {
    const std::string& s = lines[i];
    if (is_comment(s) || s.find(".output(") == std::string::npos) continue;
    if (s.find("def output") != std::string::npos || s.find("original_output") != std::string::npos) continue;
    const int ln1 = int(i) + 1;
    std::smatch m;
    if (!std::regex_search(s, m, out_re))
      throw Error(where(p, ln1) + ": .output(\"NAME\", \"TEXT\") not understood: " + trim(s));
    std::string name = m[1], desc = m[2];
    std::optional<double> dv;
    std::smatch vm;
    if (std::regex_search(desc, vm, val_re)) dv = std::stod(vm[1]);
    // candidates: exact, metal-number general, then shorter prefixes
    std::vector<std::pair<std::string, bool>> cands;  // (key text, exact)
    cands.push_back({to_key(name), true});
    cands.push_back({to_key(general(name)), true});
    size_t first_dot = name.find('.');
    if (first_dot != std::string::npos)
      for (size_t k = name.size(); k-- > first_dot + 1;)
        if (name[k] == '.' || name[k] == '_') {
          cands.push_back({to_key(name.substr(0, k)), false});
          cands.push_back({to_key(general(name.substr(0, k))), false});
        }
    std::string key, note;
    for (auto& [c, exact] : cands) {
      std::string k = lookup(c);
      if (k.empty()) continue;
      const Entry& e = table.at(k);
      if (dv && e.num && std::fabs(*dv - *e.num) > 1e-9 * std::max(1.0, std::fabs(*e.num))) {
        std::ostringstream ss;
        ss << "table entry " << k << " = " << *e.num << " differs from the deck's " << vm[1];
        note = ss.str();
        table[k].notes.push_back("the maximal deck's " + name + " (" + src + ":" + std::to_string(ln1) +
                                 ") says " + std::string(vm[1]) + ", not the table's value");
        break;  // the nearest name disagrees: not this entry
      }
      key = k;
      break;
    }
    if (key.empty() && note.empty() && dv) {
      // A rule the maximal deck writes with its value inline and the table
      // does not hold (M2.c1, M3.c1: Metal endcap enclosure of the via
      // below): kept as an entry of its own under the name's key, valued
      // from the deck's text.
      key = to_key(name);
      Entry& e = table[key];
      if (e.key.empty()) {
        e.key = key;
        e.num = dv;
        e.inline_only = true;
      }
    }
    if (key.empty()) {
      unmatched.push_back({name, src, desc, note.empty() ? "no table entry by this name" : note, ln1});
      continue;
    }
    Application a;
    a.key = key;
    a.check = name;
    a.source = src;
    a.line = ln1;
    a.table_deck = false;
    a.desc = desc;
    a.layers = layers_in_text(desc, ln, empty_loop);
    a.main = true;
    table[key].apps.push_back(a);
  }
}

// ---------------------------------------------------------------- entries
// Rules of devices that the synthesiser does not draw itself.
std::string device_rule(const std::string& key, const std::string& desc) {
  static const std::vector<std::pair<std::string, std::string>> prefixes = {
      {"Rsil_", "a resistor rule; resistors are placed from the kit's PCells"},
      {"Rppd_", "a resistor rule; resistors are placed from the kit's PCells"},
      {"Rhi_", "a resistor rule; resistors are placed from the kit's PCells"},
      {"Rpnd_", "a resistor rule; resistors are placed from the kit's PCells"},
      {"npn", "an HBT rule; npn13G2 is placed from the kit's PCell"},
      {"Mim_", "a MIM rule; cap_cmim is placed from the kit's PCell"},
      {"Sdiod_", "a Schottky diode rule; no such device is drawn"},
      {"nmosi_", "an isolated-NMOS rule; no such device is drawn"}};
  for (auto& [p, why] : prefixes)
    if (key.rfind(p, 0) == 0) return why;
  if (desc.find("resistor") != std::string::npos)
    return "a resistor rule; resistors are placed from the kit's PCells";
  if (desc.find("3.3 v") != std::string::npos)
    return "a 3.3 V device rule; the synthesiser draws sg13_lv devices only";
  return "";
}

Rule make_rule(const Entry& e, int grid_nm, const std::string& table_file) {
  Rule r;
  r.key = e.key;
  if (!e.inline_only) r.table = e.num;
  std::vector<Application> apps = e.apps;
  std::stable_sort(apps.begin(), apps.end(), [](const Application& a, const Application& b) {
    if (a.table_deck != b.table_deck) return a.table_deck;
    if (a.source != b.source) return a.source < b.source;
    return a.line < b.line;
  });
  std::set<std::string> layers;
  for (auto& a : apps) {
    r.uses.push_back({a.check, a.source, a.line});
    layers.insert(a.layers.begin(), a.layers.end());
  }
  r.layers.assign(layers.begin(), layers.end());
  const Application* first = apps.empty() ? nullptr : &apps.front();
  if (first) { r.source = first->source; r.line = first->line; r.desc = first->desc; }
  else { r.source = table_file; r.line = e.table_line; }
  bool main = !first || first->main;
  // name
  r.name = default_name(e.key);
  if (first && main && !first->check.empty() && first->check.find('*') == std::string::npos &&
      key_norm(first->check) == key_norm(e.key))
    r.name = first->check;

  std::vector<std::string> why;  // reasons, in order
  std::string d = first ? lower(first->desc) : "";
  std::string all_desc;
  for (auto& a : apps) all_desc += " " + lower(a.desc);
  bool ends_nr = e.key.size() > 3 && e.key.compare(e.key.size() - 3, 3, "_nr") == 0;
  double scale = 1;
  if (!e.num) {
    r.kind = "other";
    r.unit = "text";
    r.text = e.text;
    r.applicable = false;
    why.push_back("the table holds text \"" + e.text + "\", not a number");
  } else if (e.key == "grid") {
    r.kind = "other"; r.unit = "nm"; scale = 1000;
  } else if (ends_nr || d.find("number of") != std::string::npos) {
    r.kind = "count"; r.unit = "count";
  } else if (!first) {
    r.kind = "other"; r.unit = "table";
  } else if (!main) {
    r.kind = "other";
    if (first->ops_area) { r.unit = "nm2"; scale = 1e6; }
    else if (first->ops_len) { r.unit = "nm"; scale = 1000; }
    else { r.unit = "table"; }
    why.push_back("a parameter of " + first->check + ", not a rule of its own");
  } else if (d.find("density") != std::string::npos || d.find("[%]") != std::string::npos ||
             d.find("coverage ratio") != std::string::npos) {
    r.kind = "density"; r.unit = "%"; scale = 100;
  } else if (d.find("ratio") != std::string::npos) {
    r.kind = "other"; r.unit = "ratio";
  } else if (first->ops_area || (!first->ops_len && (d.find("µm²") != std::string::npos ||
                                                     d.find("um2") != std::string::npos))) {
    r.kind = "area"; r.unit = "nm2"; scale = 1e6;
  } else {
    r.unit = "nm"; scale = 1000;
    r.kind = kind_in_text(first->desc);
    if (r.kind == "area") r.kind = "other";  // "area ... is 400um x 400um" drawn as a length
  }
  if (e.num) r.value = tidy(*e.num * scale);
  if (r.unit == "nm") {
    double v = *r.value;
    r.on_grid = std::fabs(v - std::round(v)) < 1e-9 && std::llround(v) % grid_nm == 0;
    if (!r.on_grid) {
      std::ostringstream ss;
      ss << v << " nm is off the " << grid_nm << " nm grid";
      why.push_back(ss.str());
    }
  }
  if (apps.empty()) {
    r.applicable = false;
    why.insert(why.begin(), "applied by no deck line");
  }
  // drawable
  std::string nd;  // why not drawable
  if (!r.applicable) nd = "not applicable";
  else if (!main) nd = "";  // reason already given
  else if (r.unit != "nm") nd = "unit " + r.unit + " is not a drawn length";
  else if (r.kind != "width" && r.kind != "space" && r.kind != "enclosure" && r.kind != "extension")
    nd = "kind " + r.kind + " is not drawn as a limit";
  else if (r.layers.empty()) nd = "the deck's words name no layer";
  else if (all_desc.find("45-degree") != std::string::npos) nd = "45-degree shapes are not drawn";
  else if (d.rfind("max.", 0) == 0) nd = "a maximum; shapes are drawn below it";
  else if (!device_rule(e.key, all_desc).empty()) nd = device_rule(e.key, all_desc);
  else {
    // A family over metal levels (Mn.a: Metal2..Metal5) is drawable when the
    // synthesiser draws one of its levels; its other levels are not required.
    static const std::regex level(R"(^(Metal|Via)[0-9]\.drawing$)");
    bool family = false;
    std::set<std::string> checks;
    for (auto& u : r.uses) {
      checks.insert(u.check);
      if (u.check.find('*') != std::string::npos) family = true;
    }
    if (checks.size() > 1) family = true;
    bool drawn_level = false;
    for (auto& l : r.layers)
      if (kDrawn.count(l) && std::regex_search(l, level)) drawn_level = true;
    for (auto& l : r.layers) {
      if (kDrawn.count(l)) continue;
      if (family && drawn_level && std::regex_search(l, level)) continue;
      nd = "applies on " + l + ", which the synthesiser does not draw";
      break;
    }
  }
  if (nd.empty() && main && r.applicable && r.unit == "nm" && !r.on_grid) nd = "off grid";
  r.drawable = main && r.applicable && nd.empty();
  if (!r.drawable && !nd.empty() && nd != "not applicable" && nd != "off grid") why.push_back(nd);
  if (apps.empty() && !e.notes.empty()) why.push_back(e.notes.front() + (e.notes.size() > 1 ? " (and " + std::to_string(e.notes.size() - 1) + " more)" : ""));
  if (e.inline_only) why.insert(why.begin(), "no table entry: the value is written inline in the maximal deck");
  for (size_t k = 0; k < why.size(); ++k) r.reason += (k ? "; " : "") + why[k];
  return r;
}

// ---------------------------------------------------------------- JSON
json rule_to_json(const Rule& r) {
  json j;
  j["name"] = r.name;
  j["key"] = r.key;
  j["kind"] = r.kind;
  j["layers"] = r.layers;
  if (r.value) {
    double v = *r.value;
    if (std::fabs(v - std::round(v)) < 1e-9 && std::fabs(v) < 9e15) j["value"] = std::llround(v);
    else j["value"] = v;
  }
  j["unit"] = r.unit;
  if (!r.text.empty()) j["text"] = r.text;
  j["applicable"] = r.applicable;
  j["drawable"] = r.drawable;
  if (r.unit == "nm") j["on_grid"] = r.on_grid;
  if (!r.reason.empty()) j["reason"] = r.reason;
  j["source"] = r.source;
  j["line"] = r.line;
  if (r.table) j["table"] = *r.table;
  if (!r.desc.empty()) j["desc"] = r.desc;
  json uses = json::array();
  for (auto& u : r.uses) uses.push_back(u.check + " " + u.source + ":" + std::to_string(u.line));
  j["uses"] = uses;
  return j;
}

template <class T>
T need(const json& j, const char* field, const std::string& at) {
  if (!j.contains(field)) throw Error(at + ": missing \"" + field + "\"");
  try {
    return j.at(field).get<T>();
  } catch (const json::exception&) {
    throw Error(at + ": \"" + field + "\" has the wrong type");
  }
}

Rule rule_from_json(const json& j, const std::string& at) {
  if (!j.is_object()) throw Error(at + ": not an object");
  Rule r;
  r.name = need<std::string>(j, "name", at);
  r.key = need<std::string>(j, "key", at);
  r.kind = need<std::string>(j, "kind", at);
  r.layers = need<std::vector<std::string>>(j, "layers", at);
  r.unit = need<std::string>(j, "unit", at);
  if (!kKinds.count(r.kind)) throw Error(at + ": unknown kind \"" + r.kind + "\"");
  if (!kUnits.count(r.unit)) throw Error(at + ": unknown unit \"" + r.unit + "\"");
  if (j.contains("value")) {
    if (!j["value"].is_number()) throw Error(at + ": \"value\" is not a number");
    r.value = j["value"].get<double>();
  }
  if (j.contains("text")) r.text = need<std::string>(j, "text", at);
  if ((r.unit == "text") != !r.value) throw Error(at + ": unit and value disagree");
  r.applicable = need<bool>(j, "applicable", at);
  r.drawable = need<bool>(j, "drawable", at);
  if (j.contains("on_grid")) r.on_grid = need<bool>(j, "on_grid", at);
  else if (r.unit == "nm") throw Error(at + ": a length without \"on_grid\"");
  if (j.contains("reason")) r.reason = need<std::string>(j, "reason", at);
  r.source = need<std::string>(j, "source", at);
  r.line = need<int>(j, "line", at);
  if (j.contains("table")) {
    if (!j["table"].is_number()) throw Error(at + ": \"table\" is not a number");
    r.table = j["table"].get<double>();
  }
  if (j.contains("desc")) r.desc = need<std::string>(j, "desc", at);
  static const std::regex use_re(R"(^(\S*) (\S+):(\d+)$)");
  for (auto& u : need<std::vector<std::string>>(j, "uses", at)) {
    std::smatch m;
    if (!std::regex_match(u, m, use_re)) throw Error(at + ": use \"" + u + "\" not understood");
    r.uses.push_back({m[1], m[2], std::stoi(m[3])});
  }
  if (r.drawable && (r.unit != "nm" || !r.on_grid || !r.applicable))
    throw Error(at + ": drawable but not an applicable on-grid length");
  return r;
}

std::string number(double v) {
  std::ostringstream ss;
  ss << v;
  return ss.str();
}

}  // namespace

// ---------------------------------------------------------------- values
void check_value(const Rule& r, int grid_nm, const std::string& at) {
  if (!r.value) return;
  const double v = *r.value;
  const std::string what = at + ": value " + number(v) + " " + r.unit;
  if (!std::isfinite(v)) throw Error(what + " is not a finite number");
  if (r.unit == "nm") {
    if (v < 0) throw Error(what + " is negative");
    if (v > kMaxLengthNm) throw Error(what + " is past the largest length a rule may hold (" + number(kMaxLengthNm) + " nm)");
    const bool whole = std::fabs(v - std::round(v)) < 1e-9;
    const bool on = whole && std::llround(v) % grid_nm == 0;
    if (r.on_grid && !on) throw Error(what + " is off the " + std::to_string(grid_nm) + " nm grid, but the entry says on_grid");
    if (!r.on_grid && on) throw Error(what + " is on the " + std::to_string(grid_nm) + " nm grid, but the entry says off grid");
    if (r.drawable && v == 0 && (r.kind == "width" || r.kind == "space"))
      throw Error(what + " is zero: a " + r.kind + " the synthesiser draws with must be positive");
  } else if (r.unit == "nm2") {
    if (v <= 0) throw Error(what + " is not positive: a minimum area must be");
    if (v > kMaxAreaNm2) throw Error(what + " is past the largest area a rule may hold (" + number(kMaxAreaNm2) + " nm2)");
  }
}

// ---------------------------------------------------------------- Table
const Rule& Table::get(const std::string& k) const {
  for (auto& r : rules) if (r.key == k) return r;
  const Rule* hit = nullptr;
  for (auto& r : rules)
    if (r.name == k) {
      if (hit) throw Error("rule name " + k + " is ambiguous: " + hit->key + ", " + r.key);
      hit = &r;
    }
  if (hit) return *hit;
  for (auto& r : rules)
    for (auto& u : r.uses)
      if (u.check == k && hit != &r) {
        if (hit) throw Error("deck check " + k + " is ambiguous: " + hit->key + ", " + r.key);
        hit = &r;
      }
  if (hit) return *hit;
  throw Error("no rule " + k + " in the rule table of " + kit);
}

long Table::nm(const std::string& k) const {
  const Rule& r = get(k);
  if (!r.applicable) throw Error("rule " + r.key + " is not applicable: " + r.reason);
  if (r.unit != "nm" || !r.value) throw Error("rule " + r.key + " is in " + r.unit + ", not a length");
  if (!r.on_grid) {
    std::ostringstream ss;
    ss << "rule " << r.key << " = " << *r.value << " nm is off the " << grid_nm << " nm grid";
    throw Error(ss.str());
  }
  return std::lround(*r.value);
}

long long Table::area_nm2(const std::string& k) const {
  const Rule& r = get(k);
  if (!r.applicable) throw Error("rule " + r.key + " is not applicable: " + r.reason);
  if (r.unit != "nm2" || !r.value) throw Error("rule " + r.key + " is in " + r.unit + ", not an area in nm2");
  if (!(*r.value > 0) || *r.value > kMaxAreaNm2) throw Error("rule " + r.key + " = " + number(*r.value) + " nm2 is no usable area");
  return std::llround(*r.value);
}

std::pair<int, int> Table::layer(const std::string& name, const std::string& purpose) const {
  std::string n = name, p = purpose;
  auto it = layers.find(n);
  if (it == layers.end() && purpose == "drawing" && name.find('.') != std::string::npos) {
    n = name.substr(0, name.rfind('.'));
    p = name.substr(name.rfind('.') + 1);
    it = layers.find(n);
  }
  if (it == layers.end()) throw Error("no layer " + name + " in the layer map of " + kit);
  auto jt = it->second.find(p);
  if (jt == it->second.end()) throw Error("no purpose " + p + " of layer " + n + " in the layer map of " + kit);
  return jt->second;
}

// ---------------------------------------------------------------- read_kit
Table read_kit(const std::string& kit_dir) {
  const fs::path kit(kit_dir);
  const fs::path decks = kit / kDeckDir;
  const fs::path table_path = decks / kTable;
  Table t;
  t.kit = kit_dir;

  auto entries = read_table(table_path);
  LayerNames ln;
  read_lyp(kit / kLyp, ln);
  auto maximal_lines = read_lines(decks / kMaximal);
  read_layers_def(decks / kLayersDef, ln, maximal_layer_names(maximal_lines));

  if (entries.count("grid")) {
    const Entry& g = entries["grid"];
    if (!g.num) throw Error(where(table_path, g.table_line) + ": grid is not a number");
    double nm = *g.num * 1000;
    if (std::fabs(nm - std::round(nm)) > 1e-9 || std::llround(nm) <= 0)
      throw Error(where(table_path, g.table_line) + ": grid is not a whole number of nm");
    t.grid_nm = int(std::llround(nm));
  }

  std::vector<fs::path> deck_files;
  if (!fs::is_directory(decks)) throw Error(decks.string() + ": no such directory");
  for (auto& de : fs::recursive_directory_iterator(decks)) {
    if (!de.is_regular_file() || de.path().extension() != ".drc") continue;
    std::string fn = de.path().filename().string();
    if (fn == kLayersDef || fn == kMaximal) continue;
    deck_files.push_back(de.path());
  }
  std::sort(deck_files.begin(), deck_files.end());
  if (deck_files.empty()) throw Error(decks.string() + ": no table-driven deck (*.drc)");
  for (auto& f : deck_files) read_table_deck(f, decks, entries, table_path, ln);
  read_maximal(decks / kMaximal, maximal_lines, decks, entries, ln, t.unmatched);
  std::sort(t.unmatched.begin(), t.unmatched.end(), [](const DeckRule& a, const DeckRule& b) {
    return std::tie(a.name, a.source, a.line) < std::tie(b.name, b.source, b.line);
  });

  t.layers = ln.layers;
  for (auto& [k, e] : entries) {
    t.rules.push_back(make_rule(e, t.grid_nm, kTable));
    check_value(t.rules.back(), t.grid_nm, where(table_path, e.table_line) + " (" + k + ")");
  }

  // optional version records
  if (fs::exists(kit / "versions.txt"))
    for (auto& s : read_lines(kit / "versions.txt"))
      if (!trim(s).empty()) t.kit_tools.push_back(trim(s));
  if (fs::exists(kit / "CHANGELOG.md")) {
    static const std::regex head(R"(^##\s+(\[.*))");
    for (auto& s : read_lines(kit / "CHANGELOG.md")) {
      std::smatch m;
      if (std::regex_search(s, m, head)) { t.kit_version = trim(m[1]); break; }
    }
  }
  return t;
}

// ---------------------------------------------------------------- JSON I/O
void write_json(const Table& t, const std::string& path) {
  std::vector<const Rule*> sorted;
  for (auto& r : t.rules) sorted.push_back(&r);
  std::sort(sorted.begin(), sorted.end(), [](const Rule* a, const Rule* b) { return a->key < b->key; });
  std::map<std::string, int> by_kind;
  int drawable = 0, not_applicable = 0, off_grid = 0;
  for (auto* r : sorted) {
    ++by_kind[r->kind];
    drawable += r->drawable;
    not_applicable += !r->applicable;
    off_grid += r->unit == "nm" && !r->on_grid;
  }
  std::ostringstream o;
  auto q = [](const std::string& s) { return json(s).dump(); };
  o << "{\n";
  o << "  \"generated_by\": " << q("bexlay rules --from " + t.kit + " (refreshed by make views; do not edit by hand)") << ",\n";
  o << "  \"kit\": " << q(t.kit) << ",\n";
  o << "  \"kit_version\": " << q(t.kit_version) << ",\n";
  o << "  \"kit_tools\": " << json(t.kit_tools).dump() << ",\n";
  o << "  \"deck_dir\": " << q(kDeckDir) << ",\n";
  o << "  \"grid_nm\": " << t.grid_nm << ",\n";
  o << "  \"units\": " << q("nm: length; nm2: area; count; %: density; ratio: antenna ratio; text: no number; "
                          "table: the table's number, no deck line gives its unit") << ",\n";
  json counts = {{"entries", sorted.size()}, {"by_kind", by_kind}, {"drawable", drawable},
                 {"not_applicable", not_applicable}, {"off_grid", off_grid},
                 {"deck_rules_without_entry", t.unmatched.size()}};
  o << "  \"counts\": " << counts.dump() << ",\n";
  o << "  \"layers\": {";
  bool firstl = true;
  for (auto& [name, purposes] : t.layers) {
    json pj = json::object();
    for (auto& [p, ld] : purposes) pj[p] = {ld.first, ld.second};
    o << (firstl ? "\n" : ",\n") << "    " << q(name) << ": " << pj.dump();
    firstl = false;
  }
  o << "\n  },\n";
  o << "  \"rules\": [";
  for (size_t i = 0; i < sorted.size(); ++i)
    o << (i ? ",\n" : "\n") << "    " << rule_to_json(*sorted[i]).dump();
  o << "\n  ],\n";
  o << "  \"deck_rules_without_entry\": [";
  for (size_t i = 0; i < t.unmatched.size(); ++i) {
    const DeckRule& d = t.unmatched[i];
    json j = {{"name", d.name}, {"source", d.source}, {"line", d.line}, {"desc", d.desc}, {"note", d.note}};
    o << (i ? ",\n" : "\n") << "    " << j.dump();
  }
  o << "\n  ]\n}\n";

  fs::path p(path);
  if (p.has_parent_path()) fs::create_directories(p.parent_path());
  fs::path tmp = p;
  tmp += ".tmp";
  {
    std::ofstream out(tmp, std::ios::binary | std::ios::trunc);
    if (!out) throw Error(tmp.string() + ": cannot write");
    out << o.str();
    if (!out) throw Error(tmp.string() + ": write failed");
  }
  fs::rename(tmp, p);
}

Table read_json(const std::string& path) {
  std::string text = read_all(path);
  json j;
  try {
    j = json::parse(text);
  } catch (const json::parse_error& e) {
    throw Error(path + ": bad JSON: " + e.what());
  }
  if (!j.is_object()) throw Error(path + ": not a JSON object");
  Table t;
  t.kit = need<std::string>(j, "kit", path);
  need<std::string>(j, "generated_by", path);
  if (j.contains("kit_version")) t.kit_version = need<std::string>(j, "kit_version", path);
  if (j.contains("kit_tools")) t.kit_tools = need<std::vector<std::string>>(j, "kit_tools", path);
  t.grid_nm = need<int>(j, "grid_nm", path);
  if (t.grid_nm <= 0) throw Error(path + ": grid_nm must be positive");
  if (!j.contains("layers") || !j["layers"].is_object()) throw Error(path + ": no \"layers\" object");
  for (auto& [name, pj] : j["layers"].items()) {
    if (!pj.is_object()) throw Error(path + ": layer " + name + " is not an object");
    for (auto& [p, ld] : pj.items()) {
      if (!ld.is_array() || ld.size() != 2 || !ld[0].is_number_integer() || !ld[1].is_number_integer())
        throw Error(path + ": layer " + name + "." + p + " is not [layer, datatype]");
      t.layers[name][p] = {ld[0].get<int>(), ld[1].get<int>()};
    }
  }
  if (!j.contains("rules") || !j["rules"].is_array()) throw Error(path + ": no \"rules\" array");
  std::set<std::string> keys;
  for (size_t i = 0; i < j["rules"].size(); ++i) {
    const json& rj = j["rules"][i];
    std::string at = path + ": rules[" + std::to_string(i) + "]";
    if (rj.is_object() && rj.contains("key") && rj["key"].is_string()) at += " (" + rj["key"].get<std::string>() + ")";
    Rule r = rule_from_json(rj, at);
    check_value(r, t.grid_nm, at);
    if (!keys.insert(r.key).second) throw Error(at + ": duplicate key");
    t.rules.push_back(std::move(r));
  }
  if (j.contains("deck_rules_without_entry")) {
    const json& u = j["deck_rules_without_entry"];
    if (!u.is_array()) throw Error(path + ": \"deck_rules_without_entry\" is not an array");
    for (size_t i = 0; i < u.size(); ++i) {
      std::string at = path + ": deck_rules_without_entry[" + std::to_string(i) + "]";
      DeckRule d;
      d.name = need<std::string>(u[i], "name", at);
      d.source = need<std::string>(u[i], "source", at);
      d.line = need<int>(u[i], "line", at);
      d.desc = need<std::string>(u[i], "desc", at);
      d.note = need<std::string>(u[i], "note", at);
      t.unmatched.push_back(d);
    }
  }
  return t;
}

int cmd_rules(const std::vector<std::string>& args) {
  std::string from, out;
  for (size_t i = 0; i < args.size(); ++i) {
    const std::string& a = args[i];
    if ((a == "--from" || a == "--out") && i + 1 < args.size()) {
      (a == "--from" ? from : out) = args[++i];
    } else {
      std::cerr << "bexlay rules: unexpected argument \"" << a << "\"\n"
                << "usage: bexlay rules --from KIT_DIR --out FILE\n";
      return 1;
    }
  }
  if (from.empty() || out.empty()) {
    std::cerr << "usage: bexlay rules --from KIT_DIR --out FILE\n";
    return 1;
  }
  if (io::inside(out, from)) {
    std::cerr << "bexlay rules: " << out << ": lies inside the kit folder given as input (" << from
              << "); not written\n";
    return 1;
  }
  try {
    Table t = read_kit(from);
    write_json(t, out);
    int drawable = 0, na = 0;
    for (auto& r : t.rules) { drawable += r.drawable; na += !r.applicable; }
    std::cout << "bexlay rules: " << out << ": " << t.rules.size() << " entries, " << drawable
              << " drawable, " << na << " not applicable, " << t.unmatched.size()
              << " maximal-deck checks without a table entry\n";
    return 0;
  } catch (const std::exception& e) {
    std::cerr << "bexlay rules: " << e.what() << "\n";
    return 1;
  }
}

}  // namespace bx::rules
