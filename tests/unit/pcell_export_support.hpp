// Shared by the unit tests that need the kit's real npn13G2 PCell
// (test_gds.cpp, test_ring.cpp): one export of npn13G2 Nx=1 through
// scripts/export_pcells.py and scripts/klayout_run.sh (KLayout's own TMPDIR:
// the kit's PCell library writes fixed-name files into the temporary
// folder), done once per test run, its folder removed at exit.
#pragma once
#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

namespace pcell_export_support {

namespace fs = std::filesystem;

// Exit status of a shell command; -1 if it could not run, 128 if it did not exit.
inline int sh(const std::string& cmd) {
  int rc = std::system(cmd.c_str());
  if (rc == -1) return -1;
  return WIFEXITED(rc) ? WEXITSTATUS(rc) : 128;
}

// A word for sh -c, in single quotes.
inline std::string quote(const std::string& s) {
  std::string out = "'";
  for (char c : s) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return out + "'";
}

struct NpnExport {
  bool ok = false;
  std::string why;  // when !ok: what failed
  fs::path dir, gds;
  ~NpnExport() {
    std::error_code ec;
    if (!dir.empty()) fs::remove_all(dir, ec);
  }
};

inline const NpnExport& npn13g2_nx1() {
  static NpnExport x = [] {
    NpnExport e;
    const char* pdk = std::getenv("PDK_ROOT");
    if (!pdk) { e.why = "PDK_ROOT is not set"; return e; }
    if (sh("command -v klayout >/dev/null 2>&1") != 0) { e.why = "klayout is not on PATH"; return e; }
    std::string templ = (fs::temp_directory_path() / "bexlay_pcell_XXXXXX").string();
    if (!mkdtemp(templ.data())) { e.why = "cannot make a temporary folder"; return e; }
    e.dir = templ;
    const std::string root = BEXLAY_SOURCE_DIR;
    const std::string log = (e.dir / "klayout.log").string();
    const std::string cmd = "cd " + quote(e.dir.string()) + " && PDK_ROOT=" + quote(pdk) + " bash " +
                            quote(root + "/scripts/klayout_run.sh") + " " + quote(e.dir.string()) + " -zz -r " +
                            quote(root + "/scripts/export_pcells.py") + " -rd out=" + quote(e.dir.string()) +
                            " -rd variants=\"npn13G2:Nx=1\" >" + quote(log) + " 2>&1";
    if (sh(cmd) != 0) {
      std::ifstream in(log);
      std::stringstream ss;
      ss << in.rdbuf();
      e.why = "klayout export failed: " + cmd + "\n" + ss.str();
      return e;
    }
    e.gds = e.dir / "npn13G2_Nx=1.gds";
    if (!fs::exists(e.gds)) { e.why = "klayout export wrote no " + e.gds.string(); return e; }
    e.ok = true;
    return e;
  }();
  return x;
}

}  // namespace pcell_export_support
