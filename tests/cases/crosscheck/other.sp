* Test deck for tests/cli/test_crosscheck.sh: a figure compared with one of good.sp.
*> c_ua = 100.0
