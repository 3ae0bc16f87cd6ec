* pass-device array: on-resistance at 100 mA, gate at 0 V
X1 vin g vout vss passarray_20mm
Vin vin 0 {vdd}
Vg g 0 0
Vss vss 0 0
Iload vout 0 100m

.control
set num_threads=1
op
let ron = (v(vin) - v(vout)) / 0.1
echo "ron_ohm = $&ron"
.endc
.end
