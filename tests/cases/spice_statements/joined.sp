* Continuations, comments and "key = value" (test input of tests/cli/test_spice_statements.sh).
XR1 A B
* a comment between a statement and its continuation
+ VEE rppd w = 0.5u $ an end-of-line comment, not words
+ l= 2u b =0
XQ1 C B E VEE npn13G2 Nx=1
