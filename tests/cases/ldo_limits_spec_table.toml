# Regulator limits with one [spec] table where an array of [[spec]] tables belongs, for test_sizing_checks.py
[spec]
name = "vout_lo"
min = 1.164
unit = "V"
