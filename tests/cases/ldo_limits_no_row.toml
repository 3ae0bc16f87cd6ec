# Regulator limits without the vout_lo row, for test_sizing_checks.py
[[spec]]
name = "vout_hi"
max = 1.236
unit = "V"

[[spec]]
name = "dropout"
max = 150
unit = "mV"
