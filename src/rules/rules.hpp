// bexlay rules: the kit's DRC rule table, its layer map and the deck lines
// that apply each rule, read from the IHP SG13G2 kit and written as JSON.
#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace bx::rules {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One deck line that applies a table entry.
struct Use {
  std::string check;  // the deck's output name, e.g. "M1.b", "M2.d"; "#{..}" in
                      // a table deck's interpolated name is written as "*" ("M*.a")
  std::string source; // deck file, relative to the rule_decks directory
  int line = 0;       // 1-based line of drc_rules['KEY'] or of .output("NAME", ...)
};

struct Rule {
  std::string name;   // kit rule name: "M1.b", "Cnt.c.SRAM"; a qualifier key such
                      // as M1_e_w gets "M1.e_w"
  std::string key;    // table key: "M1_b"
  std::string kind;   // width, space, enclosure, extension, area, count, density, other
  std::vector<std::string> layers;  // kit names "Metal1.drawing", sorted
  std::optional<double> value;      // in `unit`; absent for text entries
  std::string unit;   // nm, nm2, count, %, ratio, text
  std::string text;   // the table's text when unit == "text" ("No value")
  bool applicable = true;
  bool drawable = false;
  bool on_grid = false;             // meaningful for unit "nm" only
  std::string reason; // why not applicable / not drawable / off grid
  std::string source; // first use (table decks before the maximal deck)
  int line = 0;
  std::optional<double> table;      // the table's number as written (um, um2, ...)
  std::string desc;   // the deck's own words for the rule (comment or output text)
  std::vector<Use> uses;            // every deck line that applies the entry
};

// A maximal-deck check matched to no table entry (e.g. "Cnt.g", "NW.c1.dig").
struct DeckRule {
  std::string name, source, desc, note;
  int line = 0;
};

struct Table {
  std::string kit;          // the kit directory as given to read_kit
  std::string kit_version;  // CHANGELOG.md's first release heading, if present
  std::vector<std::string> kit_tools;  // lines of versions.txt, if present
  int grid_nm = 5;
  std::map<std::string, std::map<std::string, std::pair<int, int>>> layers;
  std::vector<Rule> rules;  // sorted by key
  std::vector<DeckRule> unmatched;  // sorted by name, source, line

  // By key, else by name, else by a deck check name (M2.d -> Mn_d).
  // Throws Error if absent or ambiguous.
  const Rule& get(const std::string& key_or_name) const;
  // A length on the grid, in nm. Throws if not a length, off grid or not applicable.
  long nm(const std::string& key_or_name) const;
  // A minimum area in nm2. Throws unless the entry applies, has a value and
  // has unit nm2 (an entry in "table" or any other unit is refused).
  long long area_nm2(const std::string& key_or_name) const;
  // layer("Metal1", "pin") or layer("Metal1.pin"). Throws if absent.
  std::pair<int, int> layer(const std::string& name,
                            const std::string& purpose = "drawing") const;
};

// The largest length (nm) and area (nm2) a rule entry may hold: 10 mm and
// (10 mm)^2, larger than any die of the kit, so that sums and products of
// drawn coordinates stay far inside 64 bits.
constexpr double kMaxLengthNm = 1e7;
constexpr double kMaxAreaNm2 = 1e14;

// Refuses a value that cannot be drawn with: not finite; a negative length
// or area; a zero width or space that the synthesiser draws with, or a zero
// area; a length whose on_grid flag disagrees with its value; a length or
// area past the limits above. `at` names the entry in messages.
void check_value(const Rule& r, int grid_nm, const std::string& at);

Table read_kit(const std::string& kit_dir);
void write_json(const Table&, const std::string& path);
Table read_json(const std::string& path);
int cmd_rules(const std::vector<std::string>& args);

}  // namespace bx::rules
