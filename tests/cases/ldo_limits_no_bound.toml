# Regulator limits whose vout_lo row has no min and whose dropout max is not a number, for test_sizing_checks.py
[[spec]]
name = "vout_lo"
unit = "V"

[[spec]]
name = "vout_hi"
max = 1.236
unit = "V"

[[spec]]
name = "dropout"
max = nan
unit = "mV"
