# Short-form rows that are known to FAIL today, each with the open issue that owns it. `make check`
# still prints them as FAIL; tests/test_arrays.py fails on any failure NOT listed here.
