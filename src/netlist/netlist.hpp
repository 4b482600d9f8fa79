// SPICE subcircuit reader for the synthesis input netlists (cells/NAME.sp).
//
// Accepted input, one self-contained file:
//   .subckt NAME port... [PARAMS:] [key=value...]    ... .ends [NAME]     .end
//   X... d g s b     sg13_lv_nmos | sg13_lv_pmos  w= l= [ng=] [m=] ...
//   X... c b e bn    npn13G2                      Nx= (1..10) [le=] [we=] [m=] ...
//   X... 1 2 bn      rppd | rsil                  w= l= b= [m=] ...
//   X... PLUS MINUS  cap_cmim                     w= l= [m=]
//   X... n1 n2 ...   SUBNAME [key=value...]       a .subckt of the same file
//   * comment      + continuation      $ inline comment (at line start or after blank)
//   *.PININFO NAME:I NAME:O NAME:B    (CDL port directions, inside a .subckt)
// Pin orders and parameter names are those of the kit's ngspice models
// (libs.tech/ngspice/models: sg13g2_moslv_mod.lib, sg13g2_hbt_mod.lib,
// resistors_mod.lib, capacitors_mod.lib).
//
// Case rules: dot-commands and parameter keys are case-insensitive; net names,
// model names and subckt names are case-sensitive as written (npn13G2).
// Device names and subckt names must also be unique ignoring case, since
// ngspice folds them. The first line is not a title line: it is parsed.
// .include/.inc/.lib and any other dot-command are errors.
//
// Net names fold case, as ngspice folds them: "bias" and "BIAS" in one
// .subckt are one net, spelt as its port is (else as first written). Two
// ports that differ only in case are an error, and so is an inner net (not a
// port) that touches only one device terminal.
//
// Numbers have explicit ranges (kMin/kMax below); a value past one is an
// error naming the file and line, never a wrapped or truncated number.
//
// Every error is a bx::netlist::Error whose what() starts "FILE:LINE: ".
#pragma once

#include <cstdint>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace bx::netlist {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Lengths (w, l, le, we): 1 nm to 1 mm, in metres. 1 mm is larger than any
// device of a row cell; a nm count of it stays far inside 64 bits.
constexpr double kMinLength = 1e-9;
constexpr double kMaxLength = 1e-3;
// Whole-number parameters (ng, m, Ny; b from 0): at most 1000. Nx: 1 to 10,
// as the kit's npn13G2 PCell takes it.
constexpr std::int64_t kMaxCount = 1000;
constexpr std::int64_t kMaxNx = 10;

struct Device {
  std::string name;                  // X1, as written
  std::string model;                 // sg13_lv_nmos, npn13G2, ... or a subckt name
  std::vector<std::string> nets;     // in the model's pin order
  // Key -> value text as written. For kit devices the key is spelt as in the
  // kit's model (w, l, ng, m, Nx, le, we, b, ...) whatever case was written;
  // for subckt calls the key is kept as written.
  std::map<std::string, std::string> params;
  // Kit devices: the physical line of each parameter's token (a '+'
  // continuation line may hold it), keyed as params.
  std::map<std::string, int> param_line;
  int line = 0;                      // first physical line of the statement
  std::string file;                  // netlist path, for messages
  bool is_subckt_call = false;

  // Parameter value in SI units (w=0.5u -> 5e-7). The key is matched exactly,
  // then ignoring case. Throws Error "FILE:LINE: ..." if absent or unparsable.
  double num(const std::string& key) const;
  // A whole-number parameter (ng, m, Nx, b ...) as a 64-bit count; `dflt`
  // where it is absent. Throws Error "FILE:LINE: ..." if it is not a whole
  // number inside its range (kMaxCount, kMaxNx).
  std::int64_t count(const std::string& key, std::int64_t dflt) const;
  bool has(const std::string& key) const;  // same key matching as num()
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::map<std::string, char> directions;      // from *.PININFO: 'I', 'O' or 'B'
  std::map<std::string, std::string> params;   // defaults on the .subckt line
  std::vector<Device> devices;
  std::string file;
  int line = 0;                                // line of the .subckt statement
};

struct Netlist {
  std::string file;
  std::vector<Subckt> subckts;                 // in file order
  const Subckt* find(const std::string& name) const;  // case-sensitive; nullptr if absent
};

// Reads and checks one netlist file. Throws Error. A port named in
// `carried` may reach no device: the frame carries it (a row cell's rails
// and tracks run through every cell, used or not).
Netlist read(const std::string& path, const std::set<std::string>& carried = {});

// Same, from text already in memory; `file` is used in messages only.
Netlist parse(const std::string& text, const std::string& file, const std::set<std::string>& carried = {});

// SPICE number: [+-]mantissa[e[+-]exp][suffix], suffix one of
// f p n u m k meg g t (any case; m is milli, meg is 1e6). Nothing may follow
// the suffix: "1uF" and "10kohm" are rejected. Throws std::invalid_argument.
double parse_value(const std::string& text);

// The kit devices this reader knows, in a fixed order.
const std::vector<std::string>& kit_models();

}  // namespace bx::netlist
