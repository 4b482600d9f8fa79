// Output paths checked against input paths before anything is written: a
// command never writes over (or, after a failure, deletes) a file it reads.
#pragma once
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace bx::io {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// True when a and b name one file: the same file on disk (links included)
// where both exist, else the same normalised absolute path.
bool same_file(const std::string& a, const std::string& b);

// True when `path` lies inside the folder `dir` (or is it).
bool inside(const std::string& path, const std::string& dir);

// Throws Error "OUT: is the WHAT given as input (IN); not written" if `out`
// names the same file as one of `inputs` (what, path). Empty paths are passed
// over.
void refuse_output_onto_input(const std::string& out,
                              const std::vector<std::pair<std::string, std::string>>& inputs);

}  // namespace bx::io
