* common-centroid pair: input offset with an ideal-ratio load
* The locked row takes the sigma over mismatch samples and allows one value a
* sample, so the deck holds the error-amplifier pair alone.

* error-amplifier input pair at its design tail current, both drains held at 1 V
Xea inp inn dp dn tail vss diffpair_ea_n
Itail tail vss 32u
Vdp dp vss 1.0
Vdn dn vss 1.0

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
