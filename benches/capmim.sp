* MIM arrays: capacitance from TOP to BOT at 1 MHz against the drawn value
* TOP is driven and BOT is held at AC ground by its own source, whose current
* we read, so capacitance from either plate to the substrate is not counted.

* drawn values: the kit's nominal cap_cmim capacitance of the used units,
* 64 units of 6.4 um and 36 units of 4.25 um (capmim.drawn_value)
.param drawn_cc = 3.997696e-12
.param drawn_filter = 9.99855e-13
.csparam drawn_cc = {drawn_cc}
.csparam drawn_filter = {drawn_filter}

* compensation capacitor
Xcc top_cc bot_cc vss capmim_cc
Vtop_cc top_cc vss dc {vdd} ac 1
Vbot_cc bot_cc vss 0

* reference filter capacitor
Xfilter top_filter bot_filter vss capmim_filter
Vtop_filter top_filter vss dc {vdd} ac 1
Vbot_filter bot_filter vss 0

Vss vss 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg

* error of each array in print order, as a magnitude
let omega = 2 * pi * frequency
foreach name cc filter
  let measured = abs(imag(i(vbot_$name))) / omega
  let drawn = drawn_$name
  let error = 100 * abs(measured / drawn - 1)
  echo "cap_error_pct = $&error"
end
.endc

.end
