* cascoded current mirrors: copy error over the output voltage range
* Every output is swept from 0.6 V to vdd across it. For the PMOS mirror we
* take that as VDD - V(OUT), so its OUT runs from vdd - 0.6 V down to 0 V.

* regulator bias, sg13_hv_pmos 1:2 from VIN
Xbias in_bias out_bias vc_bias vdd vss mirror_bias_p
Iref_bias ref_bias vss 5u
Vin_bias in_bias ref_bias 0
Eout_bias across_bias vss vdd sweep 1
Vout_bias out_bias across_bias 0

* folded-cascode load, sg13_hv_nmos 1:1
Xfold in_fold out_fold vc_fold vss mirror_fold_n
Iref_fold vdd ref_fold 10u
Vin_fold ref_fold in_fold 0
Vout_fold sweep out_fold 0

* lv current sink, sg13_lv_nmos 1:4
Xsink in_sink out_sink vc_sink vss mirror_sink_n
Iref_sink vdd ref_sink 5u
Vin_sink ref_sink in_sink 0
Vout_sink sweep out_sink 0

* cascode gate bias
* Each VC stands for the regulator's cascode bias: a diode-connected device of
* the cascode's type at one unit's current. Its long channel puts VC 0.14 V to
* 0.35 V beyond the mirror's gate over the corners, which holds every mirror
* drain above its saturation voltage, and keeps VC inside the rails with room
* for a real current source.
XVCbias vc_bias vc_bias vdd vdd sg13_hv_pmos w=4u l=2u ng=1
Ivc_bias vc_bias vss 5u
XVCfold vc_fold vc_fold vss vss sg13_hv_nmos w=2u l=4u ng=1
Ivc_fold vdd vc_fold 5u
XVCsink vc_sink vc_sink vss vss sg13_lv_nmos w=0.3u l=4u ng=1
Ivc_sink vdd vc_sink 5u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vsweep sweep vss 0.6

* The lv mirror's input has no conductance from an all-zero start.
.nodeset v(in_sink)=0.5

.control
set num_threads=1
op
let top = v(vdd)
set top = "$&top"
dc Vsweep 0.6 $top 0.01

* A sweep that stops short prints an error and no figure, so the run is void.
let reach = v(sweep)[length(v(sweep)) - 1]
let top = v(vdd)[0]
if abs(reach - top) > 1m
  echo "Error: the output sweep ended at $&reach V, short of vdd = $&top V"
else
  let ratio_bias = 2
  let ratio_fold = 1
  let ratio_sink = 4

  * copy error of each mirror in print order, its magnitude where it is largest
  foreach name bias fold sink
    let error = 100 * (i(vout_$name) / (ratio_$name * i(vin_$name)) - 1)
    let worst = vecmax(abs(error))
    echo "copy_error_pct = $&worst"
  end
end

* signed copy error of each mirror at 0.9 V across its output
alter Vsweep dc = 0.9
op
let bias = 100 * (i(vout_bias) / (2 * i(vin_bias)) - 1)
let fold = 100 * (i(vout_fold) / i(vin_fold) - 1)
let sink = 100 * (i(vout_sink) / (4 * i(vin_sink)) - 1)
echo "copy_bias_pct = $&bias"
echo "copy_fold_pct = $&fold"
echo "copy_sink_pct = $&sink"
.endc

.end
