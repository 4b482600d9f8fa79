* Test deck for tests/cli/test_crosscheck.sh (run by fake_ngspice.sh, not ngspice).
* Its "*> " lines are the output; the test edits them to make each bad case.
*> Circuit: * test
*> Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
*> a_ua = 1.0000400000e+02
*> b_v = 0.5
*> corner x_uA y
*> tt 10.0 2.0
*> ss 12.0 3.0
