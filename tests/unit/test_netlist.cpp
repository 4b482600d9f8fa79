// Tests for src/netlist: the SPICE subcircuit reader.
#include "netlist/netlist.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using bx::netlist::Device;
using bx::netlist::Error;
using bx::netlist::Netlist;
using bx::netlist::parse;
using bx::netlist::parse_value;
using bx::netlist::read;
using Catch::Approx;

namespace {

const std::string kCases = std::string(BEXLAY_SOURCE_DIR) + "/tests/cases/netlist/";

// The message of the Error thrown by f, or "" if nothing was thrown.
template <class F>
std::string error_of(F&& f) {
  try {
    f();
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

bool starts_with(const std::string& s, const std::string& p) { return s.compare(0, p.size(), p) == 0; }
bool has(const std::string& s, const std::string& p) { return s.find(p) != std::string::npos; }

// Header of a bad case file: line 1 "* expect: FRAGMENT", line 2 "* line: N".
struct Expect {
  std::string fragment;
  int line = -1;
};

Expect header(const std::string& path) {
  std::ifstream in(path);
  std::string l1, l2;
  std::getline(in, l1);
  std::getline(in, l2);
  Expect e;
  const std::string p1 = "* expect: ", p2 = "* line: ";
  if (starts_with(l1, p1)) e.fragment = l1.substr(p1.size());
  if (starts_with(l2, p2)) e.line = std::stoi(l2.substr(p2.size()));
  return e;
}

const Device& dev(const bx::netlist::Subckt& s, const std::string& name) {
  for (const auto& d : s.devices)
    if (d.name == name) return d;
  FAIL("no device " << name << " in " << s.name);
  throw;  // not reached
}

}  // namespace

// ------------------------------------------------------------------ bad cases

TEST_CASE("netlist: the named bad cases fail with FILE:LINE: and their message", "[netlist]") {
  struct Case {
    const char* file;
    int line;
    const char* fragment;
  };
  // Line and message written out here as well as in each file's header, so an
  // edit to a header cannot loosen the check on its own.
  const std::vector<Case> cases = {
      {"unknown_device.sp", 6, "XM1: unknown device 'sg13_lv_nfet': not a kit device"},
      {"unknown_device_case.sp", 4, "(did you mean npn13G2? model names are case-sensitive)"},
      {"missing_param.sp", 4, "XM1: sg13_lv_nmos requires parameter 'l'"},
      {"missing_nx.sp", 4, "XQ1: npn13G2 requires parameter 'Nx'"},
      {"missing_b.sp", 4, "XR1: rppd requires parameter 'b'"},
      {"bad_value.sp", 4, "XM1: parameter w='0.5x' is not a number"},
      {"bad_value_continued.sp", 6, "XR1: parameter l='2uu' is not a number"},
      {"wrong_nets.sp", 5, "XR1: rppd takes 3 nets (1 2 bn), got 2"},
      {"wrong_nets_mos.sp", 4, "XM1: sg13_lv_nmos takes 4 nets (d g s b), got 5"},
      {"wrong_nets_call.sp", 9, "X1: .subckt tail takes 3 nets (T BIAS VEE), got 2"},
      {"unterminated.sp", 3, ".subckt load is not terminated by .ends"},
      {"unused_port.sp", 4, "port 'Y_N' of .subckt load is not connected to any device"},
      {"duplicate_device.sp", 5, "duplicate device name XR1 in .subckt load (first at line 4)"},
      {"duplicate_subckt.sp", 7, "duplicate .subckt load (first defined at line 3)"},
      {"include.sp", 3, ".include is not allowed"},
      {"pininfo_unknown.sp", 4, "*.PININFO names 'Z', which is not a port of .subckt load"},
  };
  for (const auto& c : cases) {
    DYNAMIC_SECTION(c.file) {
      const std::string path = kCases + c.file;
      REQUIRE(fs::exists(path));
      const std::string msg = error_of([&] { read(path); });
      INFO("message: " << msg);
      CHECK(starts_with(msg, path + ":" + std::to_string(c.line) + ": "));
      CHECK(has(msg, c.fragment));
      const Expect e = header(path);
      CHECK(e.line == c.line);
      CHECK(has(msg, e.fragment));
    }
  }
}

TEST_CASE("netlist: every bad case file fails as its header says", "[netlist]") {
  std::vector<std::string> files;
  for (const auto& entry : fs::directory_iterator(kCases)) {
    const std::string name = entry.path().filename().string();
    if (entry.path().extension() == ".sp" && !starts_with(name, "good_")) files.push_back(name);
  }
  std::sort(files.begin(), files.end());
  REQUIRE(files.size() >= 9);
  for (const auto& name : files) {
    DYNAMIC_SECTION(name) {
      const std::string path = kCases + name;
      const Expect e = header(path);
      REQUIRE_FALSE(e.fragment.empty());
      REQUIRE(e.line > 0);
      // Read as bexlay synth reads a row cell: the frame's rails and tracks
      // may reach no device.
      const std::string msg = error_of([&] { read(path, {"VCC", "VEE", "BIAS", "S0", "S0_N", "S1", "S1_N"}); });
      INFO("message: " << msg);
      CHECK(starts_with(msg, path + ":" + std::to_string(e.line) + ": "));
      CHECK(has(msg, e.fragment));
    }
  }
}

TEST_CASE("netlist: a nonexistent file is an Error naming the file", "[netlist]") {
  const std::string path = kCases + "does_not_exist.sp";
  REQUIRE_FALSE(fs::exists(path));
  REQUIRE_THROWS_AS(read(path), Error);
  const std::string msg = error_of([&] { read(path); });
  CHECK(starts_with(msg, path + ":0: cannot open netlist"));
  CHECK(has(msg, "No such file"));
}

TEST_CASE("netlist: Error is a std::runtime_error", "[netlist]") {
  CHECK_THROWS_AS(parse(".subckt a P\n", "mem.sp"), std::runtime_error);
}

// ------------------------------------------------------------------ good cases

TEST_CASE("netlist: good_bias.sp parses to an rppd and a 4-finger nmos", "[netlist]") {
  const std::string path = kCases + "good_bias.sp";
  const Netlist nl = read(path);
  CHECK(nl.file == path);
  REQUIRE(nl.subckts.size() == 1);
  const auto* s = nl.find("cml_bias");
  REQUIRE(s != nullptr);
  CHECK(nl.find("CML_BIAS") == nullptr);
  CHECK(s->file == path);
  CHECK(s->line == 3);
  CHECK(s->ports == std::vector<std::string>{"VCC", "VEE", "BIAS"});
  CHECK(s->directions == std::map<std::string, char>{{"VCC", 'B'}, {"VEE", 'B'}, {"BIAS", 'O'}});
  REQUIRE(s->devices.size() == 2);

  const Device& r = s->devices[0];
  CHECK(r.name == "XR1");
  CHECK(r.model == "rppd");
  CHECK_FALSE(r.is_subckt_call);
  CHECK(r.nets == std::vector<std::string>{"VCC", "BIAS", "VEE"});
  CHECK(r.line == 5);
  CHECK(r.params == std::map<std::string, std::string>{{"w", "0.5u"}, {"l", "4u"}, {"b", "1"}, {"m", "1"}});
  CHECK(r.num("w") == Approx(0.5e-6));
  CHECK(r.num("l") == Approx(4e-6));
  CHECK(r.num("b") == 1.0);

  const Device& m = s->devices[1];
  CHECK(m.name == "XM1");
  CHECK(m.model == "sg13_lv_nmos");
  CHECK_FALSE(m.is_subckt_call);
  CHECK(m.nets == std::vector<std::string>{"BIAS", "BIAS", "VEE", "VEE"});
  CHECK(m.line == 6);
  CHECK(m.num("w") == Approx(2e-6));
  CHECK(m.num("l") == Approx(0.5e-6));
  CHECK(m.num("ng") == 4.0);
  CHECK(m.num("m") == 1.0);
  CHECK(m.params.at("ng") == "4");
}

TEST_CASE("netlist: good_npn.sp parses npn13G2, rsil, rppd, cap_cmim and a subckt call", "[netlist]") {
  const std::string path = kCases + "good_npn.sp";
  const Netlist nl = read(path);
  REQUIRE(nl.subckts.size() == 2);
  CHECK(nl.subckts[0].name == "cml_buf");
  CHECK(nl.subckts[1].name == "cml_tail");
  const auto& buf = nl.subckts[0];
  CHECK(buf.line == 5);
  CHECK(buf.ports == std::vector<std::string>{"VCC", "VEE", "BIAS", "A", "A_N", "Y", "Y_N"});
  CHECK(buf.directions == std::map<std::string, char>{{"A", 'I'},
                                                      {"A_N", 'I'},
                                                      {"Y", 'O'},
                                                      {"Y_N", 'O'},
                                                      {"VCC", 'B'},
                                                      {"VEE", 'B'},
                                                      {"BIAS", 'I'}});
  REQUIRE(buf.devices.size() == 6);

  const Device& q1 = dev(buf, "XQ1");
  CHECK(q1.model == "npn13G2");
  CHECK(q1.nets == std::vector<std::string>{"Y_N", "A", "T", "VEE"});
  CHECK(q1.params == std::map<std::string, std::string>{{"Nx", "2"}});
  CHECK(q1.num("Nx") == 2.0);
  CHECK(q1.num("nx") == 2.0);

  // XQ2: parameters on a '+' line after a comment line; "NX = 2" is stored under
  // the kit spelling Nx.
  const Device& q2 = dev(buf, "XQ2");
  CHECK(q2.line == 9);
  CHECK(q2.nets == std::vector<std::string>{"Y", "A_N", "T", "VEE"});
  CHECK(q2.params == std::map<std::string, std::string>{{"Nx", "2"}, {"le", "0.96u"}});
  CHECK(q2.num("le") == Approx(0.96e-6));

  const Device& rl1 = dev(buf, "XRL1");
  CHECK(rl1.model == "rsil");
  CHECK(rl1.nets == std::vector<std::string>{"VCC", "Y_N", "VEE"});
  CHECK(rl1.num("b") == 0.0);

  const Device& rl2 = dev(buf, "XRL2");
  CHECK(rl2.model == "rppd");
  CHECK(rl2.params.at("w") == "0.5e-6");  // W= stored as the kit's w, text as written
  CHECK(rl2.params.at("l") == "2E-6");
  CHECK(rl2.num("W") == Approx(0.5e-6));
  CHECK(rl2.num("l") == Approx(2e-6));

  const Device& c1 = dev(buf, "XC1");
  CHECK(c1.model == "cap_cmim");
  CHECK(c1.nets == std::vector<std::string>{"Y", "Y_N"});
  CHECK(c1.num("w") * c1.num("l") == Approx(49e-12));

  const Device& x1 = dev(buf, "X1");
  CHECK(x1.is_subckt_call);
  CHECK(x1.model == "cml_tail");
  CHECK(x1.nets == std::vector<std::string>{"T", "BIAS", "VEE"});
  CHECK(x1.params == std::map<std::string, std::string>{{"mult", "1"}});

  const auto* tail = nl.find("cml_tail");
  REQUIRE(tail != nullptr);
  CHECK(tail->directions.empty());
  REQUIRE(tail->devices.size() == 1);
  const Device& mt = tail->devices[0];
  CHECK(mt.name == "XMT");
  CHECK(mt.line == 19);
  CHECK(mt.params == std::map<std::string, std::string>{{"w", "4u"}, {"l", "0.5u"}, {"ng", "2"}, {"m", "1"}});
}

// ------------------------------------------------------------------ syntax

TEST_CASE("netlist: continuation lines join, comments and blanks in between", "[netlist]") {
  const std::string text =
      ".subckt s\n"          // 1
      "+ P Q\n"              // 2: ports on a continuation line
      "XM1 P\n"              // 3
      "\n"                   // 4
      "* comment\n"          // 5
      "+ Q Q Q\n"            // 6
      "   + sg13_lv_nmos\n"  // 7: leading blanks before '+'
      "+w=1u\n"              // 8: no blank after '+'
      "+ l = 0.5u\r\n"       // 9: CRLF
      ".ends s\n";
  const Netlist nl = parse(text, "mem.sp");
  const auto& s = nl.subckts.at(0);
  CHECK(s.ports == std::vector<std::string>{"P", "Q"});
  REQUIRE(s.devices.size() == 1);
  const Device& d = s.devices[0];
  CHECK(d.line == 3);
  CHECK(d.model == "sg13_lv_nmos");
  CHECK(d.nets == std::vector<std::string>{"P", "Q", "Q", "Q"});
  CHECK(d.params == std::map<std::string, std::string>{{"w", "1u"}, {"l", "0.5u"}});
}

TEST_CASE("netlist: an error in a continued statement names the physical line", "[netlist]") {
  const std::string text =
      ".subckt s P Q\n"
      "XM1 P Q Q Q sg13_lv_nmos\n"
      "+ w=1u\n"
      "+ l=abc\n"
      ".ends\n";
  const std::string msg = error_of([&] { parse(text, "mem.sp"); });
  CHECK(starts_with(msg, "mem.sp:4: XM1: parameter l='abc' is not a number"));
}

TEST_CASE("netlist: $ starts a comment only at a token start", "[netlist]") {
  const std::string text =
      ".subckt s P n$1 $ ports\n"
      "XM1 P n$1 P P sg13_lv_nmos w=1u l=0.5u $ w=9u ignored\n"
      "$ a whole-line comment\n"
      ".ends\n";
  const Netlist nl = parse(text, "mem.sp");
  const auto& s = nl.subckts.at(0);
  CHECK(s.ports == std::vector<std::string>{"P", "n$1"});
  CHECK(s.devices.at(0).num("w") == Approx(1e-6));
}

TEST_CASE("netlist: dot-commands are case-insensitive; net names fold case as ngspice's do", "[netlist]") {
  // Two ports that differ only in case are one net in ngspice: refused.
  const std::string two =
      ".SubCkt s A a\n"
      "XR1 A a A rsil w=1u l=1u b=0\n"
      ".ENDS s\n";
  CHECK(starts_with(error_of([&] { parse(two, "mem.sp"); }),
                    "mem.sp:1: .subckt s: port 'a' is port 'A' again: SPICE folds the case of net names"));

  // The review's case: R1 written onto "bias" in a cell whose port is BIAS is
  // on BIAS, not on a second, floating net.
  const std::string text =
      ".SubCkt bias VCC VEE BIAS\n"
      "*.PININFO vcc:B VEE:B bias:O\n"
      "XR1 VCC bias VEE rppd w=0.5u l=6.35u b=0\n"
      "XM1 BIAS Bias vee VEE sg13_lv_nmos w=16u l=1u ng=8\n"
      ".ENDS bias\n"
      ".END\n"
      "this line is after .end and is ignored\n";
  const Netlist nl = parse(text, "mem.sp");
  const auto& s = nl.subckts.at(0);
  CHECK(s.ports == std::vector<std::string>{"VCC", "VEE", "BIAS"});
  CHECK(s.devices.at(0).nets == std::vector<std::string>{"VCC", "BIAS", "VEE"});
  CHECK(s.devices.at(1).nets == std::vector<std::string>{"BIAS", "BIAS", "VEE", "VEE"});
  CHECK(s.directions == std::map<std::string, char>{{"VCC", 'B'}, {"VEE", 'B'}, {"BIAS", 'O'}});

  // An inner net keeps the spelling it was first written with.
  const std::string inner =
      ".subckt s P Q\n"
      "XM1 mid P Q Q sg13_lv_nmos w=1u l=1u\n"
      "XM2 P MID Q Q sg13_lv_nmos w=1u l=1u\n"
      ".ends\n";
  const Netlist n2 = parse(inner, "mem.sp");
  CHECK(n2.subckts.at(0).devices.at(0).nets.at(0) == "mid");
  CHECK(n2.subckts.at(0).devices.at(1).nets.at(1) == "mid");
}

TEST_CASE("netlist: an inner net on one device terminal is refused at that device's line", "[netlist]") {
  // "bias" spelt apart from the port would be such a net if case were kept;
  // here "x" is one: R1's second end goes nowhere.
  const std::string text =
      ".subckt s VCC VEE BIAS\n"
      "XR1 VCC x VEE rppd w=0.5u l=6.35u b=0\n"
      "XM1 BIAS BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8\n"
      ".ends s\n";
  const std::string msg = error_of([&] { parse(text, "mem.sp"); });
  CHECK(starts_with(msg, "mem.sp:2: XR1: net 'x' is no port of .subckt s and touches only this one device terminal"));
  // Two terminals of one device on an inner net are a net (a diode-connected
  // device's drain and gate, say); one terminal each of two devices too.
  CHECK_NOTHROW(parse(".subckt s P\nXM1 g g P P sg13_lv_nmos w=1u l=1u\n.ends\n", "mem.sp"));
  CHECK_NOTHROW(parse(".subckt s P\nXM1 P g P P sg13_lv_nmos w=1u l=1u\nXR1 g P P rppd w=1u l=1u b=0\n.ends\n", "mem.sp"));
}

TEST_CASE("netlist: subckt header parameters and PARAMS:", "[netlist]") {
  const std::string text =
      ".subckt s P Q PARAMS: wt=1u\n"
      "XM1 P Q Q Q sg13_lv_pmos w=1u l=0.5u\n"
      ".ends\n";
  const Netlist nl = parse(text, "mem.sp");
  CHECK(nl.subckts.at(0).ports == std::vector<std::string>{"P", "Q"});
  CHECK(nl.subckts.at(0).params == std::map<std::string, std::string>{{"wt", "1u"}});
}

TEST_CASE("netlist: more structural errors", "[netlist]") {
  const auto msg = [](const std::string& text) { return error_of([&] { parse(text, "m.sp"); }); };
  CHECK(starts_with(msg(".subckt a P\n.subckt b P\n"), "m.sp:2: .subckt inside .subckt a"));
  CHECK(starts_with(msg(".ends\n"), "m.sp:1: .ends without .subckt"));
  CHECK(starts_with(msg(".subckt a P Q P\n"), "m.sp:1: .subckt a: port 'P' listed twice"));
  CHECK(starts_with(msg(".subckt a P\nXM1 P P P P sg13_lv_nmos w=1u l=1u w=2u\n.ends\n"),
                    "m.sp:2: XM1: parameter 'w' given twice"));
  CHECK(starts_with(msg(".subckt a P\nXM1 P P P P sg13_lv_nmos w=1u l=1u extra\n.ends\n"),
                    "m.sp:2: XM1: 'extra' after the parameters"));
  CHECK(starts_with(msg(".subckt a P\nXM1 w=1u\n.ends\n"), "m.sp:2: XM1: no model name"));
  CHECK(starts_with(msg(".subckt a P\nXM1 P P P P sg13_lv_nmos w=-1u l=1u\n.ends\n"),
                    "m.sp:2: XM1: parameter w='-1u' must be > 0"));
  CHECK(starts_with(msg(".subckt a P\nXQ1 P P P P npn13G2 Nx=0\n.ends\n"),
                    "m.sp:2: XQ1: parameter Nx='0' must be >= 1"));
  CHECK(starts_with(msg(".subckt a P\nXR1 P P P rppd w=1u l=1u b=-1\n.ends\n"),
                    "m.sp:2: XR1: parameter b='-1' must be >= 0"));
  CHECK(starts_with(msg(".subckt a P\nXM1 P P P P sg13_lv_nmos w=1u l=1u m=0\n.ends\n"),
                    "m.sp:2: XM1: parameter m='0' must be >= 1"));
  CHECK(starts_with(msg(".subckt a P\nXM1 P P P P sg13_lv_nmos w='1u\n.ends\n"),
                    "m.sp:2: unterminated ' quote"));
  CHECK(starts_with(msg(".subckt a P\nX1 P a\n.ends\n"), "m.sp:2: X1: .subckt a calls itself (a -> a)"));
  CHECK(starts_with(msg(".subckt a P\nX1 P B\n.ends\n.subckt b P\nXR1 P P P rsil w=1u l=1u b=0\n.ends\n"),
                    "m.sp:2: X1: unknown device 'B'"));
  CHECK(has(msg(".subckt a P\nX1 P B\n.ends\n.subckt b P\nXR1 P P P rsil w=1u l=1u b=0\n.ends\n"),
            "(did you mean .subckt b? names are case-sensitive)"));
  CHECK(starts_with(msg("*.PININFO P:I\n.subckt a P\n"), "m.sp:1: *.PININFO outside a .subckt"));
  CHECK(starts_with(msg(".subckt a P\n*.PININFO P:I P:O\nXR1 P P P rsil w=1u l=1u b=0\n.ends\n"),
                    "m.sp:2: *.PININFO gives port 'P' two directions"));
  CHECK(starts_with(msg(".subckt a P\n*.PININFO P\nXR1 P P P rsil w=1u l=1u b=0\n.ends\n"),
                    "m.sp:2: *.PININFO entry 'P' is not NAME:I, NAME:O or NAME:B"));
  CHECK(starts_with(msg(""), "m.sp:1: no .subckt in the netlist"));
}

TEST_CASE("netlist: a subckt call keeps expression parameters as text", "[netlist]") {
  const std::string text =
      ".subckt top P\n"
      "X1 P leaf wt={2*1u} n='3'\n"
      ".ends\n"
      ".subckt leaf P\n"
      "XM1 P P P P sg13_lv_nmos w=1u l=1u\n"
      ".ends\n";
  const Netlist nl = parse(text, "mem.sp");
  const Device& x = nl.subckts.at(0).devices.at(0);
  CHECK(x.is_subckt_call);
  CHECK(x.params.at("wt") == "{2*1u}");
  CHECK(x.params.at("n") == "'3'");
  CHECK(x.has("WT"));
  const std::string msg = error_of([&] { x.num("wt"); });
  CHECK(starts_with(msg, "mem.sp:2: X1: parameter wt='{2*1u}' is not a number"));
  const std::string msg2 = error_of([&] { x.num("absent"); });
  CHECK(starts_with(msg2, "mem.sp:2: X1: parameter 'absent' is missing"));
}

// ------------------------------------------------------------------ values

TEST_CASE("netlist: parse_value suffixes", "[netlist]") {
  CHECK(parse_value("0.5u") == Approx(0.5e-6));
  CHECK(parse_value("2e-6") == Approx(2e-6));
  CHECK(parse_value("2E-6") == Approx(2e-6));
  CHECK(parse_value("10k") == Approx(1e4));
  CHECK(parse_value("10K") == Approx(1e4));
  CHECK(parse_value("1Meg") == Approx(1e6));
  CHECK(parse_value("1MEG") == Approx(1e6));
  CHECK(parse_value("1meg") == Approx(1e6));
  CHECK(parse_value("1m") == Approx(1e-3));
  CHECK(parse_value("1M") == Approx(1e-3));  // SPICE: M is milli, not mega
  CHECK(parse_value("3f") == Approx(3e-15));
  CHECK(parse_value("3p") == Approx(3e-12));
  CHECK(parse_value("3n") == Approx(3e-9));
  CHECK(parse_value("3g") == Approx(3e9));
  CHECK(parse_value("3t") == Approx(3e12));
  CHECK(parse_value("1.5e3k") == Approx(1.5e6));
  CHECK(parse_value(".5u") == Approx(0.5e-6));
  CHECK(parse_value("5.u") == Approx(5e-6));
  CHECK(parse_value("-2") == -2.0);
  CHECK(parse_value("+2") == 2.0);
  CHECK(parse_value("0") == 0.0);
  CHECK(parse_value("4") == 4.0);
}

TEST_CASE("netlist: parse_value rejects garbage", "[netlist]") {
  for (const char* s : {"", " ", "u", "abc", "1x", "1uu", "1mil", "1uF", "10kohm", "7um", "1e", "1e+",
                        "1meg2", "0x10", "inf", "nan", "1.2.3", "--1", "1 u", " 1u", "1u ", "1e999",
                        "{1u}", "'1u'", "e5", "."}) {
    INFO("text: '" << s << "'");
    CHECK_THROWS_AS(parse_value(s), std::invalid_argument);
  }
}

TEST_CASE("netlist: kit_models lists the six kit devices", "[netlist]") {
  CHECK(bx::netlist::kit_models() ==
        std::vector<std::string>{"sg13_lv_nmos", "sg13_lv_pmos", "npn13G2", "rppd", "rsil", "cap_cmim"});
}

TEST_CASE("netlist: numbers at each limit read; one step past fails (cases in tests/cases/netlist)", "[netlist]") {
  const auto one = [](const std::string& dev) {
    return parse(".subckt s A B C\n" + dev + "\n.ends\n", "lim.sp").subckts.at(0).devices.at(0);
  };
  // Lengths: 1 nm and 1 mm read; their counterparts past the range are the
  // case files w_below_min, w_past_max, l_below_min, l_past_max, le_past_max.
  CHECK(one("XM1 A B C C sg13_lv_nmos w=1m l=1n").num("w") == Approx(1e-3));
  CHECK(one("XM1 A B C C sg13_lv_nmos w=1n l=1m").num("l") == Approx(1e-3));
  CHECK(one("XQ1 A B C C npn13G2 Nx=1 le=1m we=1n").num("le") == Approx(1e-3));
  // Counts: ng and m 1..1000, Nx 1..10, b 0..1000; past them: ng_zero,
  // ng_1001, m_1001, nx_zero, nx_11, b_1001 and the 2^31 .. 2^64 cases.
  const Device m = one("XM1 A B C C sg13_lv_nmos w=1u l=1u ng=1000 m=1000");
  CHECK(m.count("ng", 1) == 1000);
  CHECK(m.count("m", 1) == 1000);
  CHECK(m.count("NG", 1) == 1000);  // keys match ignoring case
  CHECK(one("XM1 A B C C sg13_lv_nmos w=1u l=1u").count("ng", 1) == 1);  // absent: the default
  CHECK(one("XQ1 A B C C npn13G2 Nx=10").count("Nx", 1) == 10);
  CHECK(one("XR1 A B C rppd w=1u l=1u b=1000").count("b", 0) == 1000);
  CHECK(one("XR1 A B C rppd w=1u l=1u b=0").count("b", 0) == 0);
  CHECK(starts_with(error_of([&] { one("XM1 A B C C sg13_lv_nmos w=1u l=1u ng=1001"); }),
                    "lim.sp:2: XM1: parameter ng='1001' is out of range 1..1000"));
  CHECK(starts_with(error_of([&] { one("XQ1 A B C C npn13G2 Nx=11"); }),
                    "lim.sp:2: XQ1: parameter Nx='11' is out of range 1..10"));
  CHECK(starts_with(error_of([&] { one("XR1 A B C rppd w=1u l=1u b=1001"); }),
                    "lim.sp:2: XR1: parameter b='1001' is out of range 0..1000"));
  CHECK(starts_with(error_of([&] { one("XM1 A B C C sg13_lv_nmos w=1.000005m l=1u"); }),
                    "lim.sp:2: XM1: parameter w='1.000005m' is out of range 1n..1m"));
  CHECK(starts_with(error_of([&] { one("XM1 A B C C sg13_lv_nmos w=1u l=0.5n"); }),
                    "lim.sp:2: XM1: parameter l='0.5n' is out of range 1n..1m"));
  // A subckt call's parameters are the callee's business: count() still
  // refuses what is not a whole number in range when asked.
  Device call;
  call.name = "X1";
  call.file = "lim.sp";
  call.line = 7;
  call.params = {{"ng", "4294967297"}};
  CHECK(starts_with(error_of([&] { call.count("ng", 1); }), "lim.sp:7: X1: parameter ng=4294967297 is not a whole number in 1..1000"));
  call.params = {{"ng", "2.5"}};
  CHECK_THROWS_AS(call.count("ng", 1), Error);
}
