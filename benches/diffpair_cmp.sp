* VREF-detector comparator pair: input offset with an ideal-ratio load
* The lv PMOS pair at its 10 uA design tail, fed from VDD, with both drains
* held at 0.3 V and the inputs about the reference's 0.637 V.

Xcmp inp inn dp dn tail vdd vss diffpair_cmp_p
Itail vdd tail 10u
Vdp dp vss 0.3
Vdn dn vss 0.3

* inputs about the common mode
Vcm cm vss 0.637
Vid vid vss 0
Einp inp cm vid vss 0.5
Einn inn cm vid vss -0.5

Vdd vdd 0 {vdd}
Vss vss 0 0

.control
set num_threads=1
* A crossing outside the sweep fails the measure, which voids the run.
dc Vid -50m 50m 0.1m
let unbalance = i(vdp) - i(vdn)
meas dc offset when unbalance=0
let offset_mv = 1000 * offset
echo "offset_sigma_mv = $&offset_mv"
.endc

.end
