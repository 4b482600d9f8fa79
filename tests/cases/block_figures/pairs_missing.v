// Test input of tests/cli/test_block_figures.sh (scripts/block/figures.py),
// written by hand: a second pair b / b_n whose nets the DEFs do not have;
// figures.py must fail naming b.
// pair: a a_n
// pair: b b_n
module pairs (a, a_n, b, b_n);
  input a, a_n, b, b_n;
endmodule
