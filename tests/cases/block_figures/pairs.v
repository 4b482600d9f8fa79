// Test input of tests/cli/test_block_figures.sh (scripts/block/figures.py),
// written by hand: the pair lines of the DEFs here (the module body is not
// read).
// pair: a a_n
module pairs (a, a_n);
  input a, a_n;
endmodule
