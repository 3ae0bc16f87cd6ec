# Regulator limits with a TOML syntax error (an unclosed array-of-tables header), for test_sizing_checks.py
[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[spec]
name = "vout_lo"
min = 1.164
