// Every parameter of a kit device drawn or refused (src/device/params):
// the table against scripts/export_pcells.py's, each accepted parameter at
// its default, one off it, the 5 nm grid of drawn lengths, and the file and
// line each refusal names.
#include <catch2/catch_test_macros.hpp>

#include <fstream>
#include <map>
#include <set>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "device/params.hpp"
#include "device/pcell.hpp"
#include "netlist/netlist.hpp"

namespace {

const std::set<std::string> kCarried = {"VCC", "VEE", "BIAS", "S0", "S0_N", "S1", "S1_N"};

// One device line in a .subckt of the frame's ports; the device's line is 3.
bx::netlist::Device one(const std::string& device_line, const std::string& more = "") {
  const std::string text = "* one device\n.subckt c VCC VEE BIAS S0 S0_N S1 S1_N A B\n" + device_line + "\n" + more +
                           "XD A B VEE VEE sg13_lv_nmos w=1u l=1u\n.ends c\n";
  auto nl = bx::netlist::parse(text, "case.sp", kCarried);
  return nl.subckts.back().devices.front();
}

// The message of check_params, or "" when it passes.
std::string refusal(const bx::netlist::Device& d) {
  try {
    bx::device::check_params(d);
  } catch (const std::runtime_error& e) {
    return e.what();
  }
  return "";
}

bool starts(const std::string& s, const std::string& p) { return s.rfind(p, 0) == 0; }

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

// The block "NAME = { ... }" of export_pcells.py, up to its closing brace at a line start.
std::string py_block(const std::string& text, const std::string& name) {
  const size_t a = text.find("\n" + name + " = {");
  if (a == std::string::npos) return "";
  const size_t b = text.find("\n}", a);
  return b == std::string::npos ? "" : text.substr(a, b - a);
}

}  // namespace

TEST_CASE("params: export_pcells.py's DRAWN and NOT_DRAWN equal src/device/params.cpp's table", "[params]") {
  const std::string py = read_text(BEXLAY_SOURCE_DIR "/scripts/export_pcells.py");
  const std::string drawn = py_block(py, "DRAWN"), not_drawn = py_block(py, "NOT_DRAWN");
  REQUIRE_FALSE(drawn.empty());
  REQUIRE_FALSE(not_drawn.empty());
  const std::regex word("\"([A-Za-z_0-9]+)\"");
  const std::regex pair("\"([A-Za-z_0-9]+)\": \"([^\"]*)\"");
  for (const std::string model : {"npn13G2", "rppd", "rsil", "cap_cmim"}) {
    INFO(model);
    // DRAWN: "model": ("k1", "k2"),
    std::smatch m;
    REQUIRE(std::regex_search(drawn, m, std::regex("\"" + model + "\": \\(([^)]*)\\)")));
    std::vector<std::string> py_drawn;
    const std::string list = m[1];
    for (auto it = std::sregex_iterator(list.begin(), list.end(), word); it != std::sregex_iterator(); ++it)
      py_drawn.push_back((*it)[1]);
    CHECK(py_drawn == bx::device::drawn_keys(model));
    CHECK(py_drawn == bx::device::drawn_params(model));
    // NOT_DRAWN: "model": {"k": "v", ...},
    REQUIRE(std::regex_search(not_drawn, m, std::regex("\"" + model + "\": \\{([^}]*)\\}")));
    std::map<std::string, std::string> py_dflt, cpp_dflt;
    const std::string body = m[1];
    for (auto it = std::sregex_iterator(body.begin(), body.end(), pair); it != std::sregex_iterator(); ++it)
      py_dflt[(*it)[1]] = (*it)[2];
    for (const auto& r : bx::device::param_rules(model))
      if (!r.drawn) cpp_dflt[r.key] = r.dflt;
    CHECK(py_dflt == cpp_dflt);
  }
}

TEST_CASE("params: every parameter the reader accepts has a row, and passes at its default", "[params]") {
  // The reader's accepted parameters, each written at the default that
  // params.cpp gives it (a drawn one at a drawn value).
  const std::vector<std::pair<std::string, std::string>> lines = {
      {"sg13_lv_nmos",
       "XM1 A B VEE VEE sg13_lv_nmos w=1u l=0.13u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 trise=0 z1=0.34u z2=0.38u "
       "wmin=0.15u rfmode=0 pre_layout=1"},
      {"npn13G2", "XQ1 A B VEE VEE npn13G2 Nx=2 Ny=1 le=0.9u we=0.07u m=1 dtemp=0 selft=1 sw_nqs=0"},
      {"rppd", "XR1 A B VEE rppd w=0.5u l=2u b=0 m=1 mm_ok=1 ps=0.18u trise=0 sw_et=0"},
      {"rsil", "XR1 A B VEE rsil w=0.5u l=2u b=0 m=1 mm_ok=1 ps=0.18u trise=0 sw_et=0"},
      {"cap_cmim", "XC1 A VEE cap_cmim w=7u l=7u m=1 mm_ok=0"},
  };
  for (const auto& [model, line] : lines) {
    INFO(line);
    const auto d = one(line);
    CHECK(d.model == model);
    CHECK(refusal(d).empty());
    // Each key of the device has a row of its table, and the table no other.
    std::set<std::string> rows;
    for (const auto& r : bx::device::param_rules(model)) rows.insert(r.key);
    std::set<std::string> given;
    for (const auto& kv : d.params) given.insert(kv.first);
    CHECK(rows == given);
  }
  // A default written another way passes: 900n is 0.9u, 7e-8 is 0.07u.
  CHECK(refusal(one("XQ1 A B VEE VEE npn13G2 Nx=1 le=900n we=7e-8")).empty());
  CHECK(refusal(one("XM1 A B VEE VEE sg13_lv_nmos w=1u l=0.13u z1=340n")).empty());
}

TEST_CASE("params: a refused parameter off its default names file, line and the value that passes", "[params]") {
  SECTION("npn13G2 le=0.7u") {
    const auto msg = refusal(one("XQ1 A B VEE VEE npn13G2 Nx=1 le=0.7u"));
    CHECK(starts(msg, "case.sp:3: XQ1: npn13G2 le=0.7u is not drawn (only le=0.9u): the kit's npn13G2 is a fixed device"));
  }
  SECTION("npn13G2 le one step past 0.9u, and under it") {
    CHECK(starts(refusal(one("XQ1 A B VEE VEE npn13G2 Nx=1 le=0.905u")), "case.sp:3: XQ1: npn13G2 le=0.905u is not drawn"));
    CHECK(starts(refusal(one("XQ1 A B VEE VEE npn13G2 Nx=1 le=0.895u")), "case.sp:3: XQ1: npn13G2 le=0.895u is not drawn"));
  }
  SECTION("npn13G2 we=0.12u, the model's default, is not the drawn one") {
    CHECK(starts(refusal(one("XQ1 A B VEE VEE npn13G2 Nx=1 we=0.12u")), "case.sp:3: XQ1: npn13G2 we=0.12u is not drawn (only we=0.07u)"));
  }
  SECTION("a parameter on a continuation line: its own line") {
    const auto msg = refusal(one("XQ1 A B VEE VEE npn13G2 Nx=1\n* between\n+ le=0.7u"));
    CHECK(starts(msg, "case.sp:5: XQ1: npn13G2 le=0.7u"));
  }
  SECTION("MOS as, ad, m; rppd ps; rsil trise; cap_cmim m and mm_ok") {
    CHECK(starts(refusal(one("XM1 A B VEE VEE sg13_lv_nmos w=1u l=1u as=1p")), "case.sp:3: XM1: sg13_lv_nmos as=1p is not drawn (only as=0)"));
    CHECK(starts(refusal(one("XM1 A B VEE VEE sg13_lv_nmos w=1u l=1u ad=2p")), "case.sp:3: XM1: sg13_lv_nmos ad=2p is not drawn (only ad=0)"));
    CHECK(starts(refusal(one("XM1 A B VEE VEE sg13_lv_nmos w=1u l=1u m=2")), "case.sp:3: XM1: sg13_lv_nmos m=2 is not drawn (only m=1): synth draws one device; use ng"));
    CHECK(starts(refusal(one("XM1 A B VEE VEE sg13_lv_nmos w=1u l=1u rfmode=1")), "case.sp:3: XM1: sg13_lv_nmos rfmode=1 is not drawn"));
    CHECK(starts(refusal(one("XR1 A B VEE rppd w=0.5u l=2u b=1 ps=0.3u")), "case.sp:3: XR1: rppd ps=0.3u is not drawn (only ps=0.18u)"));
    CHECK(starts(refusal(one("XR1 A B VEE rsil w=0.5u l=2u b=0 trise=5")), "case.sp:3: XR1: rsil trise=5 is not drawn (only trise=0)"));
    CHECK(starts(refusal(one("XC1 A VEE cap_cmim w=7u l=7u m=2")), "case.sp:3: XC1: cap_cmim m=2 is not drawn (only m=1)"));
    CHECK(starts(refusal(one("XC1 A VEE cap_cmim w=7u l=7u mm_ok=1")), "case.sp:3: XC1: cap_cmim mm_ok=1 is not drawn (only mm_ok=0)"));
  }
  SECTION("an unknown parameter: the reader refuses it at its line") {
    try {
      one("XM1 A B VEE VEE sg13_lv_nmos w=1u l=1u nf=2");
      FAIL("nf was read");
    } catch (const bx::netlist::Error& e) {
      CHECK(starts(e.what(), "case.sp:3: XM1: unknown parameter 'nf' for sg13_lv_nmos"));
    }
  }
  SECTION("a subckt call is not a kit device: nothing to check") {
    bx::netlist::Device call;
    call.name = "X1";
    call.model = "inner";
    call.is_subckt_call = true;
    call.params = {{"as", "1p"}};
    CHECK(refusal(call).empty());
  }
}

TEST_CASE("params: drawn lengths and widths on the 5 nm grid", "[params]") {
  SECTION("rppd l=1.024u refused, 1.025u and 1.02u pass") {
    CHECK(refusal(one("XR1 A B VEE rppd w=0.5u l=1.024u b=0")) ==
          "case.sp:3: XR1: rppd l=1.024u is 1024 nm, off the 5 nm grid (1.02u or 1.025u)");
    CHECK(refusal(one("XR1 A B VEE rppd w=0.5u l=1.025u b=0")).empty());
    CHECK(refusal(one("XR1 A B VEE rppd w=0.5u l=1.02u b=0")).empty());
    CHECK(starts(refusal(one("XR1 A B VEE rppd w=0.5u l=1.026u b=0")), "case.sp:3: XR1: rppd l=1.026u is 1026 nm"));
  }
  SECTION("MOS l and w") {
    CHECK(refusal(one("XM1 A B VEE VEE sg13_lv_nmos w=1u l=0.132u")) ==
          "case.sp:3: XM1: sg13_lv_nmos l=0.132u is 132 nm, off the 5 nm grid (0.13u or 0.135u)");
    CHECK(refusal(one("XM1 A B VEE VEE sg13_lv_nmos w=1u l=0.135u")).empty());
    CHECK(starts(refusal(one("XM1 A B VEE VEE sg13_lv_nmos w=1.001u l=1u")), "case.sp:3: XM1: sg13_lv_nmos w=1.001u is 1001 nm"));
    CHECK(refusal(one("XM1 A B VEE VEE sg13_lv_nmos w=1.005u l=1u")).empty());
  }
  SECTION("a length that is not a whole nm") {
    CHECK(refusal(one("XM1 A B VEE VEE sg13_lv_nmos w=1u l=0.1325u")) ==
          "case.sp:3: XM1: sg13_lv_nmos l=0.1325u is not a whole number of nm, off the 5 nm grid");
  }
  SECTION("cap_cmim w and rsil w") {
    CHECK(starts(refusal(one("XC1 A VEE cap_cmim w=7.001u l=7u")), "case.sp:3: XC1: cap_cmim w=7.001u is 7001 nm"));
    CHECK(starts(refusal(one("XR1 A B VEE rsil w=0.502u l=2u b=0")), "case.sp:3: XR1: rsil w=0.502u is 502 nm"));
  }
  SECTION("the MOS finger width w/ng") {
    CHECK(refusal(one("XM1 A B VEE VEE sg13_lv_nmos w=1.01u l=1u ng=4")) ==
          "case.sp:3: XM1: finger width w/ng = 1010 nm / 4 is not on the 5 nm grid");
    CHECK(refusal(one("XM1 A B VEE VEE sg13_lv_nmos w=1.02u l=1u ng=4")).empty());
    CHECK(refusal(one("XM1 A B VEE VEE sg13_lv_nmos w=1u l=1u\n+ ng=3")) ==
          "case.sp:4: XM1: finger width w/ng = 1000 nm / 3 is not on the 5 nm grid");
  }
  SECTION("a refused parameter comes before the grid") {
    CHECK(starts(refusal(one("XR1 A B VEE rppd w=0.5u l=1.024u b=0 ps=1u")), "case.sp:3: XR1: rppd ps=1u is not drawn"));
  }
}
