* rppd string: divider ratio against the drawn 38/43
* VSENSE is held at the regulator's 1.2 V output, which every corner's supply
* reaches, and FB is left open, so RF1/RF2 is read from the two tap voltages.

Xdiv vsense fb vss rppd_divider
Vsense vsense vss {min(vdd, 1.2)}
Vss vss 0 0

* reference filter, for its two resistances only
Xfilter a m b vss rppd_filter
Va a vss 0.637
Vb b vss 0

.control
set num_threads=1
op
let drawn = 38 / 43
let ratio = (v(vsense) - v(fb)) / (v(fb) - v(vss))
let current = -i(vsense)
let rf1 = (v(vsense) - v(fb)) / current / 1000
let rf2 = (v(fb) - v(vss)) / current / 1000

* Signed, because signoff's 3sigma takes mean +- 3 sigma of what is printed:
* a magnitude folds the distribution about zero, which moves the mean up and
* shrinks sigma, and would hide an error of either sign below the limit.
let error = 100 * (ratio / drawn - 1)
echo "ratio_error_pct = $&error"
echo "rf1_kohm = $&rf1"
echo "rf2_kohm = $&rf2"

* M is left open, so one current runs through both halves
let ra = (v(a) - v(m)) / -i(va) / 1000
let rb = (v(m) - v(b)) / i(vb) / 1000
echo "filter_am_kohm = $&ra"
echo "filter_mb_kohm = $&rb"
.endc

.end
