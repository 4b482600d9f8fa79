// [rules]: the rule reader on the real kit ($PDK_ROOT) and on hand-written
// bad inputs in tests/cases/rules/. Design review findings L2 and L3.
#include "rules/rules.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using bx::rules::Error;
using bx::rules::Rule;
using bx::rules::Table;

namespace {

std::string kit_dir() {
  const char* root = std::getenv("PDK_ROOT");
  // A missing kit fails the test; it is never skipped.
  REQUIRE(root != nullptr);
  fs::path kit = fs::path(root) / "ihp-sg13g2";
  REQUIRE(fs::is_directory(kit));
  return kit.string();
}

const Table& kit() {
  static const Table t = bx::rules::read_kit(kit_dir());
  return t;
}

const fs::path cases = fs::path(BEXLAY_SOURCE_DIR) / "tests" / "cases" / "rules";
const fs::path decks_rel = fs::path("libs.tech") / "klayout" / "tech" / "drc" / "rule_decks";

fs::path scratch(const std::string& name) {
  fs::path d = fs::temp_directory_path() / ("bexlay_test_rules_" + name);
  fs::remove_all(d);
  fs::create_directories(d);
  return d;
}

// A copy of tests/cases/rules/good with one file replaced by bad/<bad>.
fs::path bad_kit(const std::string& name, const std::string& bad, const fs::path& target) {
  fs::path d = scratch(name);
  fs::copy(cases / "good", d, fs::copy_options::recursive);
  if (!bad.empty()) fs::copy_file(cases / "bad" / bad, d / target, fs::copy_options::overwrite_existing);
  return d;
}

std::string slurp(const fs::path& p) {
  std::ifstream in(p, std::ios::binary);
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

std::string error_of(const std::string& dir) {
  try {
    bx::rules::read_kit(dir);
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

bool used_at(const Rule& r, const std::string& source) {
  return std::any_of(r.uses.begin(), r.uses.end(), [&](const bx::rules::Use& u) { return u.source == source; });
}

}  // namespace

// ---------------------------------------------------------------- L2
TEST_CASE("L2: Cnt_c_sram is 6 nm, off grid, kept, not an error", "[rules]") {
  const Rule& r = kit().get("Cnt_c_sram");
  REQUIRE(r.value);
  CHECK(*r.value == 6);
  CHECK(r.unit == "nm");
  CHECK(r.kind == "enclosure");
  CHECK_FALSE(r.on_grid);
  CHECK_FALSE(r.drawable);
  CHECK(r.applicable);
  CHECK_THAT(r.reason, ContainsSubstring("off the 5 nm grid"));
  CHECK(r.source == "feol/5_14_cont.drc");
  CHECK(r.line > 0);
  CHECK_THROWS_AS(kit().nm("Cnt_c_sram"), Error);
}

TEST_CASE("L2: Act_d is an area of 122000 nm2", "[rules]") {
  const Rule& r = kit().get("Act_d");
  REQUIRE(r.value);
  CHECK(*r.value == 122000);
  CHECK(r.unit == "nm2");
  CHECK(r.kind == "area");
  CHECK(r.name == "Act.d");
  CHECK_FALSE(r.drawable);
  CHECK(used_at(r, "sg13g2_maximal.drc"));
}

TEST_CASE("L2: Mn_d is the Metal2-Metal5 minimum area, 144000 nm2", "[rules]") {
  // The maximal deck applies it as M2.d .. M5.d: "Min. Metal2 area (µm²) = 0.144".
  const Rule& r = kit().get("Mn_d");
  REQUIRE(r.value);
  CHECK(*r.value == 144000);
  CHECK(r.unit == "nm2");
  CHECK(r.kind == "area");
  CHECK(r.uses.size() == 4);
  for (const char* l : {"Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing"})
    CHECK(std::count(r.layers.begin(), r.layers.end(), l) == 1);
  CHECK(&kit().get("M3.d") == &r);
  CHECK_THROWS_AS(kit().nm("Mn_d"), Error);
}

TEST_CASE("L2: LBE_h 'No value' is kept as text, not applicable, with a reason", "[rules]") {
  const Rule& r = kit().get("LBE_h");
  CHECK_FALSE(r.value);
  CHECK(r.unit == "text");
  CHECK(r.text == "No value");
  CHECK_FALSE(r.applicable);
  CHECK_FALSE(r.drawable);
  CHECK_THAT(r.reason, ContainsSubstring("No value"));
  CHECK_THROWS_AS(kit().nm("LBE_h"), Error);
}

// ---------------------------------------------------------------- L3
TEST_CASE("L3: maximal-deck-only rules are present with their deck line", "[rules]") {
  for (const char* key : {"NW_a", "Gat_c", "pSD_c", "M1_c1", "V1_c1"}) {
    INFO(key);
    const Rule& r = kit().get(key);
    CHECK(r.applicable);
    CHECK(r.source == "sg13g2_maximal.drc");
    CHECK(r.line > 0);
    REQUIRE_FALSE(r.uses.empty());
    std::string name = key;
    name[name.find('_')] = '.';
    CHECK(r.uses.front().check == name);
    CHECK(r.unit == "nm");
    CHECK(r.on_grid);
  }
  CHECK(kit().nm("NW_a") == 620);
  CHECK(kit().nm("Gat_c") == 180);
  CHECK(kit().nm("pSD_c") == 180);
  CHECK(kit().nm("M1_c1") == 50);
  CHECK(kit().nm("V1_c1") == 50);
  CHECK(kit().get("NW.a").key == "NW_a");
}

TEST_CASE("L3: M1_b is 180 nm, a space on Metal1, from the table-driven deck", "[rules]") {
  const Rule& r = kit().get("M1_b");
  CHECK(kit().nm("M1_b") == 180);
  CHECK(kit().nm("M1.b") == 180);
  CHECK(r.kind == "space");
  CHECK(r.layers == std::vector<std::string>{"Metal1.drawing"});
  CHECK(r.source == "beol/5_16_metal1.drc");
  CHECK(r.drawable);
  CHECK(kit().nm("M1_a") == 160);
}

TEST_CASE("the layer map holds the kit's names and numbers", "[rules]") {
  const Table& t = kit();
  CHECK(t.layer("Metal1") == std::pair<int, int>{8, 0});
  CHECK(t.layer("Metal1", "pin") == std::pair<int, int>{8, 2});
  CHECK(t.layer("Metal1.pin") == std::pair<int, int>{8, 2});
  CHECK(t.layer("Metal1", "text") == std::pair<int, int>{8, 25});
  CHECK(t.layer("Activ") == std::pair<int, int>{1, 0});
  CHECK(t.layer("GatPoly") == std::pair<int, int>{5, 0});
  CHECK(t.layer("Cont") == std::pair<int, int>{6, 0});
  CHECK(t.layer("pSD") == std::pair<int, int>{14, 0});
  CHECK(t.layer("nSD") == std::pair<int, int>{7, 0});
  CHECK(t.layer("NWell") == std::pair<int, int>{31, 0});
  CHECK(t.layer("Via1") == std::pair<int, int>{19, 0});
  CHECK(t.layer("Metal2") == std::pair<int, int>{10, 0});
  CHECK(t.layer("Via2") == std::pair<int, int>{29, 0});
  CHECK(t.layer("Metal3") == std::pair<int, int>{30, 0});
  CHECK(t.layer("EXTBlock") == std::pair<int, int>{111, 0});
  CHECK(t.layer("SalBlock") == std::pair<int, int>{28, 0});
  CHECK(t.layer("prBoundary") == std::pair<int, int>{189, 0});
  CHECK_THROWS_AS(t.layer("Metal9"), Error);
  CHECK_THROWS_AS(t.layer("Metal1", "nosuch"), Error);
  CHECK(t.grid_nm == 5);
}

TEST_CASE("Table::nm and Table::get refuse what they cannot give", "[rules]") {
  const Table& t = kit();
  CHECK_THROWS_AS(t.nm("Act_d"), Error);       // an area
  CHECK_THROWS_AS(t.nm("Cnt_b1_nr"), Error);   // a count
  CHECK_THROWS_AS(t.nm("Cnt_c_sram"), Error);  // off grid
  CHECK_THROWS_AS(t.nm("LBE_h"), Error);       // text
  CHECK_THROWS_AS(t.get("M1_zz"), Error);
  CHECK_THROWS_AS(t.get(""), Error);
  CHECK_THROWS_AS(t.nm("M1_zz"), Error);
}

TEST_CASE("every entry of the kit's table is kept, with a unit", "[rules]") {
  const Table& t = kit();
  // 378 entries of the table, plus the maximal deck's rules that hold their
  // value inline and have no table entry (M2.c1, M3.c1, ...), kept apart.
  size_t from_table = 0, inline_only = 0;
  // A table entry carries the table's number, or its text (LBE_h).
  auto in_table = [](const Rule& r) { return r.table.has_value() || r.unit == "text"; };
  for (const Rule& r : t.rules) (in_table(r) ? from_table : inline_only)++;
  CHECK(from_table == 378);
  CHECK(inline_only > 0);
  for (const Rule& r : t.rules) {
    if (!in_table(r)) {
      INFO(r.name);
      CHECK(r.source == "sg13g2_maximal.drc");
      CHECK_THAT(r.reason, ContainsSubstring("no table entry"));
    }
  }
  for (const Rule& r : t.rules) {
    INFO(r.key);
    CHECK_FALSE(r.unit.empty());
    CHECK_FALSE(r.kind.empty());
    CHECK_FALSE(r.source.empty());
    if (r.drawable) {
      CHECK(r.unit == "nm");
      CHECK(r.on_grid);
      CHECK(r.applicable);
    } else {
      CHECK_FALSE(r.reason.empty());
    }
    if (!r.applicable) CHECK_FALSE(r.reason.empty());
    if (r.uses.empty()) CHECK_THAT(r.reason, ContainsSubstring("applied by no deck line"));
  }
}

// ---------------------------------------------------------------- bad inputs
TEST_CASE("a maximal-deck rule with no table entry is kept with its inline value", "[rules]") {
  const Table& t = kit();
  // Metal2 endcap enclosure of Via1: only the maximal deck has it (0.05 um).
  CHECK(t.nm("M2.c1") == 50);
  CHECK(t.nm("M3.c1") == 50);
  CHECK(t.get("M2.c1").kind == "enclosure");
  CHECK_FALSE(t.get("M2.c1").table.has_value());
}

TEST_CASE("the hand-written good kit reads", "[rules]") {
  Table t = bx::rules::read_kit((cases / "good").string());
  CHECK(t.rules.size() == 5);
  CHECK(t.nm("M1_b") == 180);
  CHECK(t.get("M1_c1").source == "sg13g2_maximal.drc");
  CHECK(t.get("M1_d").unit == "nm2");
}

TEST_CASE("a garbled table value names the table file", "[rules]") {
  fs::path d = bad_kit("garbled", "garbled_value.json", decks_rel / "sg13g2_tech_default.json");
  std::string e = error_of(d.string());
  CHECK_THAT(e, ContainsSubstring("sg13g2_tech_default.json"));
  CHECK_THAT(e, ContainsSubstring("bad JSON"));
}

TEST_CASE("digits written as text name the table file and line", "[rules]") {
  fs::path d = bad_kit("digits", "digits_as_text.json", decks_rel / "sg13g2_tech_default.json");
  std::string e = error_of(d.string());
  CHECK_THAT(e, ContainsSubstring("sg13g2_tech_default.json:5"));
  CHECK_THAT(e, ContainsSubstring("M1_b"));
}

TEST_CASE("a deck line naming an absent key names the deck file and line", "[rules]") {
  fs::path d = bad_kit("absent", "absent_key.drc", decks_rel / "beol" / "m1.drc");
  std::string e = error_of(d.string());
  CHECK_THAT(e, ContainsSubstring("m1.drc:8"));
  CHECK_THAT(e, ContainsSubstring("M1_zz"));
}

TEST_CASE("a garbled layer definition names layers_def.drc and line", "[rules]") {
  fs::path d = bad_kit("layer", "garbled_layer.drc", decks_rel / "layers_def.drc");
  CHECK_THAT(error_of(d.string()), ContainsSubstring("layers_def.drc:8"));
}

TEST_CASE("a garbled maximal-deck output names the maximal deck and line", "[rules]") {
  fs::path d = bad_kit("output", "garbled_output.drc", decks_rel / "sg13g2_maximal.drc");
  CHECK_THAT(error_of(d.string()), ContainsSubstring("sg13g2_maximal.drc:9"));
}

TEST_CASE("a missing layers_def.drc is an error naming it", "[rules]") {
  fs::path d = bad_kit("missing", "", "");
  fs::remove(d / decks_rel / "layers_def.drc");
  CHECK_THAT(error_of(d.string()), ContainsSubstring("layers_def.drc"));
  CHECK_THAT(error_of((cases / "no_such_kit").string()), ContainsSubstring("no_such_kit"));
}

TEST_CASE("cmd_rules writes nothing on error and returns 1", "[rules]") {
  fs::path d = bad_kit("cmd", "absent_key.drc", decks_rel / "beol" / "m1.drc");
  fs::path out = scratch("cmd_out") / "sub" / "rules.json";
  CHECK(bx::rules::cmd_rules({"--from", d.string(), "--out", out.string()}) == 1);
  CHECK_FALSE(fs::exists(out));
  CHECK(bx::rules::cmd_rules({"--from", (cases / "good").string()}) == 1);
  CHECK(bx::rules::cmd_rules({"--from", (cases / "good").string(), "--out", out.string()}) == 0);
  CHECK(fs::exists(out));
}

// ---------------------------------------------------------------- JSON
TEST_CASE("write_json and read_json round-trip; two writes give the same bytes", "[rules]") {
  fs::path d = scratch("json");
  const Table& t = kit();
  bx::rules::write_json(t, (d / "a.json").string());
  bx::rules::write_json(t, (d / "b.json").string());
  std::string a = slurp(d / "a.json");
  CHECK(a == slurp(d / "b.json"));
  CHECK(a.rfind("{\n  \"generated_by\": \"bexlay rules --from " + t.kit, 0) == 0);

  Table u = bx::rules::read_json((d / "a.json").string());
  CHECK(u.kit == t.kit);
  CHECK(u.grid_nm == t.grid_nm);
  CHECK(u.layers == t.layers);
  REQUIRE(u.rules.size() == t.rules.size());
  for (size_t i = 0; i < t.rules.size(); ++i) {
    const Rule& x = t.rules[i];
    const Rule& y = u.get(x.key);
    INFO(x.key);
    CHECK(y.name == x.name);
    CHECK(y.kind == x.kind);
    CHECK(y.layers == x.layers);
    CHECK(y.value == x.value);
    CHECK(y.unit == x.unit);
    CHECK(y.text == x.text);
    CHECK(y.applicable == x.applicable);
    CHECK(y.drawable == x.drawable);
    CHECK(y.on_grid == x.on_grid);
    CHECK(y.reason == x.reason);
    CHECK(y.source == x.source);
    CHECK(y.line == x.line);
    CHECK(y.uses.size() == x.uses.size());
  }
  // and the re-read table writes the same bytes again
  bx::rules::write_json(u, (d / "c.json").string());
  CHECK(slurp(d / "c.json") == a);
}

TEST_CASE("read_json refuses a missing file, bad JSON and a garbled entry", "[rules]") {
  fs::path d = scratch("json_bad");
  CHECK_THROWS_AS(bx::rules::read_json((d / "none.json").string()), Error);
  { std::ofstream(d / "bad.json") << "{\"rules\": [}"; }
  CHECK_THROWS_AS(bx::rules::read_json((d / "bad.json").string()), Error);

  bx::rules::write_json(bx::rules::read_kit((cases / "good").string()), (d / "good.json").string());
  std::string s = slurp(d / "good.json");
  std::string garbled = s;
  size_t p = garbled.find("\"value\":180");
  REQUIRE(p != std::string::npos);
  garbled.replace(p, 11, "\"value\":\"180\"");
  { std::ofstream(d / "garbled.json") << garbled; }
  try {
    bx::rules::read_json((d / "garbled.json").string());
    FAIL("a garbled entry was accepted");
  } catch (const Error& e) {
    CHECK_THAT(std::string(e.what()), ContainsSubstring("garbled.json"));
    CHECK_THAT(std::string(e.what()), ContainsSubstring("M1_b"));
  }
}

// ---------------------------------------------------------------- value ranges
// Each case edits one entry of a table written from the hand-written good kit
// and reads it back: read_json must refuse a drawn value that cannot be drawn
// with, naming the file and the entry, and accept the value at each limit.
namespace {

// The good kit's table with entry `key`'s "value" (and "on_grid" when given)
// replaced; returns the error text of read_json, "" if it read.
std::string edited(const std::string& name, const std::string& key, const std::string& value,
                   const std::string& on_grid = "", const std::string& unit = "") {
  fs::path d = scratch("value_" + name);
  bx::rules::write_json(bx::rules::read_kit((cases / "good").string()), (d / "t.json").string());
  std::istringstream in(slurp(d / "t.json"));
  std::string line, out;
  bool found = false;
  const std::string tag = "\"key\":\"" + key + "\"";
  const std::regex val(R"("value":[^,}]*)"), grid(R"("on_grid":(true|false))"), un(R"("unit":"[^"]*")");
  while (std::getline(in, line)) {
    if (line.find(tag) != std::string::npos) {
      found = true;
      line = std::regex_replace(line, val, "\"value\":" + value);
      if (!on_grid.empty()) line = std::regex_replace(line, grid, "\"on_grid\":" + on_grid);
      if (!unit.empty()) line = std::regex_replace(line, un, "\"unit\":\"" + unit + "\"");
    }
    out += line + "\n";
  }
  REQUIRE(found);
  { std::ofstream(d / "t.json") << out; }
  try {
    bx::rules::read_json((d / "t.json").string());
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST_CASE("read_json refuses negative, zero, off-grid and huge drawn lengths", "[rules]") {
  // The good kit's M1_b is a drawable space of 180 nm on the 5 nm grid.
  CHECK(edited("base", "M1_b", "180").empty());
  for (const char* bad : {"-180", "-5"}) {
    INFO(bad);
    std::string e = edited(std::string("neg") + bad, "M1_b", bad);
    CHECK_THAT(e, ContainsSubstring("M1_b"));
    CHECK_THAT(e, ContainsSubstring("is negative"));
  }
  // Off grid while the entry says on grid; and on grid while it says off.
  CHECK_THAT(edited("half", "M1_b", "181.5"), ContainsSubstring("off the 5 nm grid, but the entry says on_grid"));
  CHECK_THAT(edited("step1", "M1_b", "181"), ContainsSubstring("off the 5 nm grid, but the entry says on_grid"));
  CHECK_THAT(edited("flag", "M1_b", "180", "false"), ContainsSubstring("M1_b"));  // refused as drawable and off grid
  // Zero: a drawn space must be positive; one grid step above zero reads.
  CHECK_THAT(edited("zero", "M1_b", "0"), ContainsSubstring("is zero"));
  CHECK(edited("five", "M1_b", "5").empty());
  // The largest length: 10 mm reads, one grid step past it does not, nor
  // 1e18 and 1e19 nm (which overflowed before they were refused).
  CHECK(edited("max", "M1_b", "10000000").empty());
  CHECK_THAT(edited("max5", "M1_b", "10000005"), ContainsSubstring("past the largest length"));
  CHECK_THAT(edited("e18", "M1_b", "1e18"), ContainsSubstring("past the largest length"));
  CHECK_THAT(edited("e19", "M1_b", "1e19"), ContainsSubstring("past the largest length"));
}

TEST_CASE("read_json refuses a zero, negative or huge minimum area", "[rules]") {
  // M1_d: the good kit's Metal1 minimum area, 90000 nm2.
  CHECK(edited("area_ok", "M1_d", "90000").empty());
  CHECK_THAT(edited("area0", "M1_d", "0"), ContainsSubstring("not positive"));
  CHECK_THAT(edited("area_neg", "M1_d", "-90000"), ContainsSubstring("not positive"));
  CHECK(edited("area_max", "M1_d", "1e14").empty());
  CHECK_THAT(edited("area_big", "M1_d", "1.00000000001e14"), ContainsSubstring("past the largest area"));
}

TEST_CASE("Table::area_nm2 gives an nm2 minimum and refuses any other unit", "[rules]") {
  const Table& t = kit();
  CHECK(t.area_nm2("M1_d") == 90000);
  CHECK(t.area_nm2("Act_d") == 122000);
  CHECK(t.area_nm2("Mn_d") == 144000);
  CHECK_THROWS_AS(t.area_nm2("M1_b"), Error);   // a length
  CHECK_THROWS_AS(t.area_nm2("LBE_h"), Error);  // text, not applicable
  // An entry written with unit "table" (the table's um2 number, 0.09) is not
  // an nm2 area: read as one, it would be a 0 nm2 minimum.
  Table u = t;
  for (auto& r : u.rules)
    if (r.key == "M1_d") {
      r.unit = "table";
      r.value = 0.09;
    }
  CHECK_THROWS_WITH(u.area_nm2("M1_d"), ContainsSubstring("not an area in nm2"));
  // The same edit in a JSON file reads (a "table" entry is legal) but cannot
  // be used as an area.
  CHECK(edited("as_table", "M1_d", "0.09", "", "table").empty());
}
