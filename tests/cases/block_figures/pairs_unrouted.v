// Test input of tests/cli/test_block_figures.sh (scripts/block/figures.py),
// written by hand: a pair a / c, where c is a net of the DEFs with no
// wiring; figures.py must fail naming c.
// pair: a c
module pairs (a, c);
  input a, c;
endmodule
