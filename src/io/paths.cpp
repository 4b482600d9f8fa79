#include "io/paths.hpp"

#include <filesystem>

namespace fs = std::filesystem;

namespace bx::io {

namespace {

fs::path normal(const std::string& p) {
  std::error_code ec;
  fs::path c = fs::weakly_canonical(fs::absolute(p, ec), ec);
  if (ec) return fs::absolute(p).lexically_normal();
  return c;
}

}  // namespace

bool same_file(const std::string& a, const std::string& b) {
  if (a.empty() || b.empty()) return false;
  std::error_code ec;
  if (fs::exists(a, ec) && fs::exists(b, ec)) {
    bool eq = fs::equivalent(a, b, ec);
    if (!ec) return eq;
  }
  return normal(a) == normal(b);
}

bool inside(const std::string& path, const std::string& dir) {
  if (path.empty() || dir.empty()) return false;
  fs::path p = normal(path), d = normal(dir);
  auto rel = p.lexically_relative(d);
  if (rel.empty()) return false;
  const std::string first = rel.begin()->string();
  return first != "..";
}

void refuse_output_onto_input(const std::string& out,
                              const std::vector<std::pair<std::string, std::string>>& inputs) {
  for (const auto& [what, in] : inputs)
    if (same_file(out, in)) throw Error(out + ": is the " + what + " given as input (" + in + "); not written");
}

}  // namespace bx::io
