// Test input of tests/cli/test_block_figures.sh (scripts/block/figures.py),
// written by hand: a pair line with one net; figures.py must fail naming
// the line.
// pair: a
module pairs (a, a_n);
  input a, a_n;
endmodule
