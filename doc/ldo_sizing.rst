Regulator sizing
================

The 1.2 V regulator is sized in Python from the kit's device models before anything is drawn.
``make sizing`` runs design/ldo/sizing.py, which calls ngspice for every operating point and
sweep, one thread a run, and writes this note and design/ldo/sizing.json. Every figure below
comes from the run that wrote this file. This note is generated, so edit the study, not the
note.

In short, the pass device is 2000 fingers of 10 um by 0.4 um, C_C is 3.998 pF
(8 x 8 units of 6.4 um) and R_S is 44.1 kOhm (8 units of 0.5 um by 10 um). The worst phase margin
is 67.1 degrees (fast_hot, 40 mA), the worst PSRR at 10 kHz 49.4 dB
(slow, 100 mA), the highest quiescent current 232.1 uA (fast_hot), the dropout at
70 mA 103.9 mV (slow) and the load-step estimate 7.44 mV
(slow, 40 mA).

The conditions are the specification's corners (tt, slow and fast) and four crossings of the
plan, each with its transistor corner, passives corner, supply and temperature.

.. list-table::
   :header-rows: 1

   * - Condition
     - Process, passives, VIN, temperature
   * - tt
     - tt, typ passives, 1.5 V, 27 C
   * - slow
     - ss, wcs passives, 1.35 V, 85 C
   * - fast
     - ff, bcs passives, 1.6 V, -40 C
   * - slow_cold
     - ss, wcs passives, 1.35 V, -40 C
   * - fast_hot
     - ff, bcs passives, 1.35 V, 85 C
   * - ss_bcs
     - ss, bcs passives, 1.35 V, -40 C
   * - ff_wcs
     - ff, wcs passives, 1.6 V, -40 C

Output voltage and divider
--------------------------

The plan sets VOUT to 0.637 V x (1 + 0.884), which is 1.20011 V. We draw the
divider as 38 units of rppd from VSENSE to FB (RF1) and 43 units from FB
to VSS (RF2), a ratio of 0.883721 and a nominal VOUT of 1.19993 V. The
resistances below come from the kit's rppd model for each segment as drawn, bends included,
so the ratio moves only by the bends' share.

.. list-table::
   :header-rows: 1

   * - Condition
     - RF1 (kOhm)
     - RF2 (kOhm)
     - VOUT (V)
     - Current at 1.2 V (uA)
   * - tt
     - 112.9
     - 127.7
     - 1.20001
     - 4.99
   * - slow
     - 125.5
     - 142.0
     - 1.20001
     - 4.49
   * - fast
     - 100.7
     - 114.0
     - 1.20002
     - 5.59
   * - slow_cold
     - 123.0
     - 139.1
     - 1.20001
     - 4.58
   * - fast_hot
     - 102.8
     - 116.3
     - 1.20001
     - 5.48
   * - ss_bcs
     - 100.7
     - 114.0
     - 1.20002
     - 5.59
   * - ff_wcs
     - 123.0
     - 139.1
     - 1.20001
     - 4.58

Each segment of five or four units is one serpentine. A short across one whole segment must
move VOUT at least 10 mV outside 1.164 V to 1.236 V, so that the vout rows catch it.

.. list-table::
   :header-rows: 1

   * - Half
     - Segment
     - Units
     - VOUT (V)
     - Outside the window (mV)
   * - RF1
     - 0
     - 5
     - 1.1259
     - 38.1
   * - RF1
     - 1
     - 5
     - 1.1259
     - 38.1
   * - RF1
     - 2
     - 5
     - 1.1259
     - 38.1
   * - RF1
     - 3
     - 4
     - 1.1407
     - 23.3
   * - RF1
     - 4
     - 4
     - 1.1407
     - 23.3
   * - RF1
     - 5
     - 5
     - 1.1259
     - 38.1
   * - RF1
     - 6
     - 5
     - 1.1259
     - 38.1
   * - RF1
     - 7
     - 5
     - 1.1259
     - 38.1
   * - RF2
     - 0
     - 5
     - 1.2740
     - 38.0
   * - RF2
     - 1
     - 5
     - 1.2740
     - 38.0
   * - RF2
     - 2
     - 5
     - 1.2740
     - 38.0
   * - RF2
     - 3
     - 5
     - 1.2740
     - 38.0
   * - RF2
     - 4
     - 4
     - 1.2577
     - 21.7
   * - RF2
     - 5
     - 4
     - 1.2577
     - 21.7
   * - RF2
     - 6
     - 5
     - 1.2740
     - 38.0
   * - RF2
     - 7
     - 5
     - 1.2740
     - 38.0
   * - RF2
     - 8
     - 5
     - 1.2740
     - 38.0

A short across a single unit stays inside the window, which is the known miss that only LVS
can catch (a negative figure is inside).

.. list-table::
   :header-rows: 1

   * - Half
     - VOUT (V)
     - Outside the window (mV)
   * - RF1
     - 1.1851
     - -21.1
   * - RF2
     - 1.2133
     - -22.7

Pass device
-----------

The pass device is 2000 fingers of sg13_hv_pmos, 10 um by
0.4 um, as the pass array draws it, with 0.2 Ohm of wiring split between source and drain.
ngspice operating points of the bare device at slow and 1.35 V show that
1620 fingers carry 100 mA with VOUT at 1.164 V and 1900 with
VOUT at 1.2 V, in both cases with the gate no lower than the follower's sink can pull it. The drawn
array, the signed-off passarray_20mm, has 100 fingers more than the
second figure, which covers what the extracted wiring adds beyond the 0.2 Ohm allowance.

The small-signal figures at each load come from ngspice operating points of the device
with its wiring (VSD is across the device and the wiring).

.. list-table::
   :header-rows: 1

   * - Condition
     - Load (mA)
     - Gate (V)
     - gm (S)
     - gds (S)
     - Cgg (pF)
     - VSD (mV)
   * - tt
     - 40
     - 0.682
     - 0.311
     - 0.013
     - 23.4
     - 292
   * - tt
     - 70
     - 0.596
     - 0.416
     - 0.037
     - 24.9
     - 286
   * - tt
     - 100
     - 0.524
     - 0.485
     - 0.075
     - 26.1
     - 280
   * - slow
     - 40
     - 0.480
     - 0.225
     - 0.114
     - 25.3
     - 142
   * - slow
     - 70
     - 0.347
     - 0.254
     - 0.297
     - 27.6
     - 136
   * - slow
     - 100
     - 0.215
     - 0.249
     - 0.539
     - 28.9
     - 130
   * - fast
     - 40
     - 0.814
     - 0.360
     - 0.006
     - 24.1
     - 392
   * - fast
     - 70
     - 0.739
     - 0.492
     - 0.013
     - 25.1
     - 386
   * - fast
     - 100
     - 0.680
     - 0.592
     - 0.025
     - 25.9
     - 380
   * - slow_cold
     - 40
     - 0.400
     - 0.284
     - 0.090
     - 25.8
     - 142
   * - slow_cold
     - 70
     - 0.296
     - 0.332
     - 0.251
     - 27.9
     - 136
   * - slow_cold
     - 100
     - 0.197
     - 0.339
     - 0.475
     - 29.2
     - 130
   * - fast_hot
     - 40
     - 0.627
     - 0.241
     - 0.108
     - 26.7
     - 142
   * - fast_hot
     - 70
     - 0.505
     - 0.281
     - 0.283
     - 29.2
     - 136
   * - fast_hot
     - 100
     - 0.387
     - 0.287
     - 0.515
     - 30.7
     - 130
   * - ss_bcs
     - 40
     - 0.400
     - 0.284
     - 0.090
     - 25.8
     - 142
   * - ss_bcs
     - 70
     - 0.296
     - 0.332
     - 0.251
     - 27.9
     - 136
   * - ss_bcs
     - 100
     - 0.197
     - 0.339
     - 0.475
     - 29.2
     - 130
   * - ff_wcs
     - 40
     - 0.814
     - 0.360
     - 0.006
     - 24.1
     - 392
   * - ff_wcs
     - 70
     - 0.739
     - 0.492
     - 0.013
     - 25.1
     - 386
   * - ff_wcs
     - 100
     - 0.680
     - 0.592
     - 0.025
     - 25.9
     - 380

The dropout row's own condition is 70 mA with VOUT 12 mV below its no-load value, and the
gate held at the follower's floor. A quarter of the array must miss the 150 mV limit at one
corner at least, so that the planted quarter-width fault is caught.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate floor (V)
     - Dropout (mV)
     - Quarter array (mV)
   * - tt
     - 0.173
     - 83.7
     - 280.1
   * - slow
     - 0.193
     - 103.9
     - 350.8
   * - fast
     - 0.150
     - 65.9
     - 214.3

Device sizes
------------

Every size has its reason in one line. Currents are those at tt, in bias units of 5 uA. Every
finger is at most 10 um wide and 10 um long, and no channel is shorter than the kit's minimum
for its type.

.. list-table::
   :header-rows: 1
   :widths: 6 8 12 5 5 5 6 53

   * - Device
     - Block
     - Model
     - W (um)
     - L (um)
     - Fingers
     - Current (uA)
     - Reason
   * - MB1
     - bias
     - sg13_lv_nmos
     - 10
     - 1
     - 1
     - 5
     - lv NMOS unit in weak inversion, so the pair's and the tail's gm track the bias
   * - MB2
     - bias
     - sg13_lv_nmos
     - 10
     - 1
     - 4
     - 5
     - four units: the beta multiplier's ratio, about ln 4 of n kT/q across R_B
   * - MB3
     - bias
     - sg13_hv_pmos
     - 10
     - 1
     - 2
     - 5
     - hv PMOS unit from VIN at W/L = 20, so the folding sources saturate at 0.14 V or less
   * - MB4
     - bias
     - sg13_hv_pmos
     - 10
     - 1
     - 2
     - 5
     - equal to MB3, so both branches carry one unit
   * - MS1
     - bias
     - sg13_hv_nmos
     - 1
     - 0.45
     - 1
     - 0
     - start-up injector from PB to NB; hv, because PB sits near VIN
   * - MS2
     - bias
     - sg13_hv_pmos
     - 0.3
     - 10
     - 1
     - 0
     - start-up pull-up with its gate at VSS; the longest finger keeps its current under 1 uA
   * - MS3
     - bias
     - sg13_lv_nmos
     - 10
     - 1
     - 1
     - 0
     - start-up release, one unit at NB, which outweighs MS2 several times once the bias runs
   * - MB5
     - bias
     - sg13_hv_pmos
     - 10
     - 1
     - 2
     - 5
     - PMOS unit that feeds the follower sink's reference MB6
   * - MB6
     - bias
     - sg13_hv_nmos
     - 10
     - 1
     - 2
     - 5
     - hv NMOS reference of the sink, at the sink's current density
   * - MB9
     - bias
     - sg13_hv_pmos
     - 10
     - 1
     - 1
     - 2.5
     - half unit into VCI, the mirror's input-side cascode gate
   * - MB10
     - bias
     - sg13_hv_nmos
     - 10
     - 0.5
     - 1
     - 2.5
     - replica of MA12 at its current density, on top of MB13
   * - MB13
     - bias
     - sg13_lv_nmos
     - 2.5
     - 2
     - 1
     - 2.5
     - replica of MN1 at its current density, so the mirror's input side sits where BN holds its output side
   * - MB11
     - bias
     - sg13_lv_nmos
     - 5
     - 1
     - 1
     - 2.5
     - half unit out of VCP, the folding cascodes' gate
   * - MB12
     - bias
     - sg13_hv_pmos
     - 7.5
     - 0.5
     - 2
     - 2.5
     - replica of MA8 at its current density under R_CP, so the folding sources take R_CP's drop
   * - MA1
     - amplifier
     - sg13_lv_nmos
     - 5
     - 1
     - 12
     - 20
     - input pair side, 60 um by 1 um, deep in weak inversion for gm at little current and a small offset
   * - MA2
     - amplifier
     - sg13_lv_nmos
     - 5
     - 1
     - 12
     - 20
     - the other side of the pair
   * - MA3
     - amplifier
     - sg13_lv_nmos
     - 10
     - 1
     - 8
     - 40
     - tail, eight NMOS units off NB; 0.1 V of saturation voltage under a tail node of 0.29 V or more
   * - MA4
     - amplifier
     - sg13_hv_nmos
     - 10
     - 0.5
     - 4
     - 20
     - hv cascode on the pair's drain with its gate at VIN, so no thin-oxide device sees VIN with VREF absent; it holds the pair's drains a gate voltage below VIN
   * - MA5
     - amplifier
     - sg13_hv_nmos
     - 10
     - 0.5
     - 4
     - 20
     - the other pair cascode
   * - MA6
     - amplifier
     - sg13_hv_pmos
     - 10
     - 1
     - 12
     - 30
     - folding source, six PMOS units: 120 um2 keeps its share of the offset near 0.5 mV
   * - MA7
     - amplifier
     - sg13_hv_pmos
     - 10
     - 1
     - 12
     - 30
     - the other folding source
   * - MA8
     - amplifier
     - sg13_hv_pmos
     - 10
     - 0.5
     - 6
     - 10
     - folding cascode of the mirror side, gate at VCP
   * - MA9
     - amplifier
     - sg13_hv_pmos
     - 10
     - 0.5
     - 6
     - 10
     - folding cascode at X, gate driven by booster BP; wide for a small saturation voltage
   * - MA10
     - amplifier
     - sg13_hv_nmos
     - 10
     - 2
     - 4
     - 10
     - mirror input, 80 um2 for its share of the offset, W/L = 20 for 0.12 V of saturation voltage
   * - MA11
     - amplifier
     - sg13_hv_nmos
     - 10
     - 2
     - 4
     - 10
     - mirror output under X
   * - MA12
     - amplifier
     - sg13_hv_nmos
     - 10
     - 0.5
     - 4
     - 10
     - mirror input cascode, gate at VCI
   * - MA13
     - amplifier
     - sg13_hv_nmos
     - 10
     - 0.5
     - 4
     - 10
     - mirror output cascode at X, gate VCO driven by booster BN; W/L = 80 keeps X's floor near 0.4 V
   * - MP1
     - amplifier
     - sg13_lv_nmos
     - 0.5
     - 4
     - 1
     - 2.5
     - BP level shifter on F1; long and narrow, so it brings the input 0.6 V down, into the PMOS pair's range
   * - MP2
     - amplifier
     - sg13_lv_nmos
     - 0.5
     - 4
     - 1
     - 2.5
     - BP level shifter on F2
   * - MP3
     - amplifier
     - sg13_lv_pmos
     - 5
     - 1
     - 1
     - 1.25
     - BP input pair, well on its tail; its output reaches down to MA9's gate near VIN - 0.9 V
   * - MP4
     - amplifier
     - sg13_lv_pmos
     - 5
     - 1
     - 1
     - 1.25
     - BP input pair, output side
   * - MP5
     - amplifier
     - sg13_hv_pmos
     - 10
     - 1
     - 1
     - 2.5
     - BP tail, half a PMOS unit
   * - MP6
     - amplifier
     - sg13_lv_nmos
     - 5
     - 1
     - 1
     - 2.5
     - MP1's sink
   * - MP7
     - amplifier
     - sg13_lv_nmos
     - 5
     - 1
     - 1
     - 2.5
     - MP2's sink
   * - MP8
     - amplifier
     - sg13_lv_nmos
     - 2
     - 2
     - 1
     - 1.25
     - BP mirror load
   * - MP9
     - amplifier
     - sg13_lv_nmos
     - 2
     - 2
     - 1
     - 1.25
     - BP mirror load, output side
   * - MN1
     - amplifier
     - sg13_lv_nmos
     - 5
     - 2
     - 1
     - 5
     - BN, gate N2 and drain VCO: one unit at a quarter of MB1's W/L holds N2 near 0.28 V, above the mirror's saturation voltage
   * - MN2
     - amplifier
     - sg13_hv_pmos
     - 10
     - 1
     - 2
     - 5
     - BN's load, one PMOS unit
   * - MF1
     - driver
     - sg13_lv_nmos
     - 10
     - 0.3
     - 4
     - 30
     - follower input, lv, gate X and source G: 40 um wide in weak inversion keeps X 1.2 V or lower
   * - MF2
     - driver
     - sg13_lv_pmos
     - 5
     - 0.2
     - 4
     - 40
     - shunt from VIN to G, lv for its small gate; carries the sink's current less MF1's
   * - MF3
     - driver
     - sg13_hv_nmos
     - 10
     - 1
     - 28
     - 70
     - sink, hv because G reaches VIN during the hold; moves the gate by 60 mV in 30 ns
   * - MF4
     - driver
     - sg13_hv_pmos
     - 10
     - 1
     - 12
     - 30
     - MF1's current source, six PMOS units
   * - MH1
     - driver
     - sg13_hv_pmos
     - 10
     - 0.4
     - 2
     - 0
     - hold switch from VIN to G, hv, gate pulled to VSS during the hold; outweighs the sink
   * - MC1
     - soft start
     - sg13_lv_nmos
     - 10
     - 0.3
     - 2
     - 30
     - floor clamp from VIN onto X, gate VR; lv for a small gate voltage, so the floor starts above X's range; it must outweigh the mirror's pull on X
   * - MH2
     - soft start
     - sg13_hv_pmos
     - 2
     - 0.4
     - 1
     - 0
     - holds VR at VIN during the hold
   * - MR1
     - soft start
     - sg13_lv_nmos
     - 0.3
     - 10
     - 1
     - 0
     - ramp sink off NB: its W/L, 1/330 of MB1's, gives a current of tens of nA
   * - MR2
     - soft start
     - sg13_lv_nmos
     - 0.3
     - 10
     - 1
     - 0
     - diode under VR, with MR3 it stops the ramp two diode drops above VSS, so MC1's gate-drain stays below 1.32 V
   * - MR3
     - soft start
     - sg13_lv_nmos
     - 0.3
     - 10
     - 1
     - 0
     - second diode under VR
   * - MD1
     - detector
     - sg13_lv_pmos
     - 1
     - 0.5
     - 4
     - 1.25
     - comparator input on the sensed VREF, well on its tail; 4 um by 0.5 um a side at about 1 uA
   * - MD2
     - detector
     - sg13_lv_pmos
     - 1
     - 0.5
     - 4
     - 1.25
     - comparator input on the threshold VTH
   * - MD3
     - detector
     - sg13_lv_nmos
     - 1
     - 2
     - 1
     - 1.25
     - comparator mirror load
   * - MD4
     - detector
     - sg13_lv_nmos
     - 1
     - 2
     - 1
     - 1.25
     - comparator mirror load, output side
   * - MD5
     - detector
     - sg13_hv_pmos
     - 10
     - 1
     - 1
     - 2.5
     - comparator tail, half a PMOS unit, 2.5 uA at tt
   * - MD6
     - detector
     - sg13_hv_nmos
     - 1
     - 1
     - 1
     - 0
     - first inverter, hv because its output swings to VIN
   * - MD7
     - detector
     - sg13_hv_pmos
     - 0.5
     - 4
     - 1
     - 0
     - first inverter's load off PB, a few tens of nA
   * - MD8
     - detector
     - sg13_hv_nmos
     - 1
     - 0.5
     - 1
     - 0
     - second inverter, drives HOLDB
   * - MD9
     - detector
     - sg13_hv_pmos
     - 2
     - 0.4
     - 1
     - 0
     - second inverter, drives HOLDB
   * - MD10
     - detector
     - sg13_hv_nmos
     - 1
     - 0.5
     - 1
     - 0
     - shorts RTH2 while VREF is up, which lowers the threshold: the hysteresis
   * - MB14
     - detector
     - sg13_hv_pmos
     - 10
     - 1
     - 1
     - 2.5
     - half unit through RTH1 and RTH2: the threshold VTH

.. list-table::
   :header-rows: 1
   :widths: 8 8 24 16 44

   * - Passive
     - Kind
     - Size
     - Value at tt
     - Reason
   * - R_B
     - rppd
     - 1 um by 45.415 um
     - 12.35 kOhm
     - one bias unit, 5 uA, at tt
   * - R_CP
     - rppd
     - 15 units of 0.5 um by 10 um
     - 82.2 kOhm
     - 0.2 V across the folding sources at tt
   * - R_S
     - rppd
     - 8 units of 0.5 um by 10 um
     - 44.1 kOhm
     - A_mid for a load step of 8 mV at the lowest f_u
   * - C_C
     - cap_cmim
     - 8 x 8 units of 6.4 um
     - 3.998 pF
     - zero at a quarter of the lowest f_u
   * - C_FF
     - cap_cmim
     - 4 x 4 units of 2.65 um
     - 0.175 pF
     - across RF1, so FB's capacitance puts no pole in the loop
   * - C_R
     - cap_cmim
     - 8 x 9 units of 3.55 um
     - 1.402 pF
     - the floor's release in 30 us at tt
   * - R_TH
     - rppd
     - 28 and 5 units
     - 153 and 28 kOhm
     - the detector's falling and rising thresholds
   * - R_DET
     - rppd
     - 19 units
     - 104 kOhm
     - the detector's own filter, 10 ns with C_DET
   * - C_DET
     - cap_cmim
     - 3 x 4 units of 2.35 um
     - 0.104 pF
     - the detector's own filter

The constant-gm bias sets the unit current with R_B. Its current follows 1/R_B squared and the
square of the temperature, so it is lowest at slow_cold and highest at fast_hot. The
start-up branch's release device must outweigh its pull-up several times once the bias runs,
so that the start-up turns off.

.. list-table::
   :header-rows: 1

   * - Condition
     - Unit (uA)
     - NB (V)
     - PB (V)
     - R_B (kOhm)
     - Start-up pull-up (uA)
     - Start-up release (uA)
   * - tt
     - 5.00
     - 0.242
     - 0.759
     - 12.35
     - 0.35
     - 3.36
   * - slow
     - 5.03
     - 0.245
     - 0.618
     - 13.73
     - 0.19
     - 3.13
   * - fast
     - 4.59
     - 0.241
     - 0.860
     - 11.02
     - 0.62
     - 3.34
   * - slow_cold
     - 3.03
     - 0.309
     - 0.526
     - 13.46
     - 0.23
     - 2.04
   * - fast_hot
     - 6.76
     - 0.178
     - 0.697
     - 11.25
     - 0.26
     - 4.39
   * - ss_bcs
     - 3.77
     - 0.316
     - 0.512
     - 11.02
     - 0.23
     - 2.53
   * - ff_wcs
     - 3.68
     - 0.233
     - 0.874
     - 13.46
     - 0.62
     - 2.70

Error amplifier and follower
----------------------------

The error amplifier is a folded cascode: an lv NMOS pair under hv NMOS cascodes whose gates sit
at VIN, hv PMOS folding sources, and a cascoded NMOS mirror under X. Both cascodes at X are gain
boosted, the PMOS one by a level-shifted PMOS pair (BP) and the NMOS one by a single device
(BN). Figures at 40 mA; the amplifier's operating point moves little with the load.

.. list-table::
   :header-rows: 1

   * - Condition
     - gm (mS)
     - R at X (MOhm)
     - DC gain (dB)
     - BP gain
     - BN gain
     - Fold pole (MHz)
     - Mirror pole (MHz)
     - Current (uA)
   * - tt
     - 0.479
     - 676
     - 110.2
     - 29.4
     - 51.8
     - 378
     - 55.0
     - 72.5
   * - slow
     - 0.404
     - 557
     - 107.1
     - 22.4
     - 43.0
     - 334
     - 50.5
     - 72.9
   * - fast
     - 0.568
     - 886
     - 114.0
     - 37.5
     - 58.6
     - 409
     - 56.3
     - 66.6
   * - slow_cold
     - 0.397
     - 1041
     - 112.3
     - 29.9
     - 58.1
     - 307
     - 45.2
     - 43.9
   * - fast_hot
     - 0.516
     - 224
     - 101.3
     - 22.9
     - 43.8
     - 412
     - 58.6
     - 98.0
   * - ss_bcs
     - 0.475
     - 719
     - 110.7
     - 28.6
     - 52.5
     - 344
     - 51.0
     - 54.7
   * - ff_wcs
     - 0.475
     - 1258
     - 115.5
     - 39.6
     - 59.1
     - 365
     - 49.8
     - 53.3

The follower is an NMOS super source follower from X to the pass gate G, with a PMOS shunt from
VIN to G. Its lower pole with the pass gate's capacitance must stay above 60 MHz. The sink must
move the gate by 60 mV in 30 ns, which is the need shown beside it.

.. list-table::
   :header-rows: 1

   * - Condition
     - Load (mA)
     - X (V)
     - G (V)
     - Gate pole (MHz)
     - Damping
     - Gain
     - Sink (uA)
     - Slew need (uA)
   * - tt
     - 40
     - 1.030
     - 0.682
     - 109
     - 0.80
     - 0.862
     - 70.0
     - 46.7
   * - tt
     - 70
     - 0.930
     - 0.596
     - 105
     - 0.71
     - 0.868
     - 70.0
     - 49.8
   * - tt
     - 100
     - 0.848
     - 0.524
     - 103
     - 0.64
     - 0.873
     - 70.0
     - 52.2
   * - slow
     - 40
     - 0.814
     - 0.480
     - 90
     - 0.80
     - 0.854
     - 70.4
     - 50.5
   * - slow
     - 70
     - 0.659
     - 0.347
     - 87
     - 0.67
     - 0.862
     - 70.4
     - 55.1
   * - slow
     - 100
     - 0.507
     - 0.215
     - 85
     - 0.55
     - 0.867
     - 70.4
     - 57.7
   * - fast
     - 40
     - 1.169
     - 0.814
     - 122
     - 0.73
     - 0.875
     - 64.3
     - 48.1
   * - fast
     - 70
     - 1.084
     - 0.739
     - 120
     - 0.66
     - 0.880
     - 64.3
     - 50.2
   * - fast
     - 100
     - 1.016
     - 0.680
     - 118
     - 0.60
     - 0.883
     - 64.3
     - 51.7
   * - slow_cold
     - 40
     - 0.800
     - 0.400
     - 86
     - 0.55
     - 0.876
     - 42.4
     - 51.6
   * - slow_cold
     - 70
     - 0.683
     - 0.296
     - 83
     - 0.48
     - 0.881
     - 42.4
     - 55.8
   * - slow_cold
     - 100
     - 0.570
     - 0.197
     - 82
     - 0.42
     - 0.883
     - 42.4
     - 58.3
   * - fast_hot
     - 40
     - 0.892
     - 0.627
     - 113
     - 0.97
     - 0.850
     - 94.6
     - 53.5
   * - fast_hot
     - 70
     - 0.749
     - 0.505
     - 108
     - 0.83
     - 0.860
     - 94.6
     - 58.5
   * - fast_hot
     - 100
     - 0.613
     - 0.387
     - 106
     - 0.70
     - 0.867
     - 94.6
     - 61.4
   * - ss_bcs
     - 40
     - 0.808
     - 0.400
     - 100
     - 0.58
     - 0.875
     - 52.8
     - 51.6
   * - ss_bcs
     - 70
     - 0.690
     - 0.296
     - 97
     - 0.50
     - 0.879
     - 52.8
     - 55.8
   * - ss_bcs
     - 100
     - 0.577
     - 0.197
     - 96
     - 0.44
     - 0.882
     - 52.8
     - 58.3
   * - ff_wcs
     - 40
     - 1.161
     - 0.814
     - 104
     - 0.70
     - 0.876
     - 51.5
     - 48.1
   * - ff_wcs
     - 70
     - 1.076
     - 0.739
     - 103
     - 0.63
     - 0.881
     - 51.5
     - 50.2
   * - ff_wcs
     - 100
     - 1.008
     - 0.680
     - 101
     - 0.57
     - 0.885
     - 51.5
     - 51.7

Loop and compensation
---------------------

The loop is the amplifier's gm into R_S and C_C from X to VIN, the follower, the pass device,
100 nF with 10 mOhm, and the divider with beta = 0.5308. The mid-band gain is
A_mid = gm_ea R_S, the plan's unity-gain frequency is beta gm_pass A_mid (follower gain) / (2 pi C_L),
and the zero R_S C_C sits a quarter of the lowest f_u below it. R_S is sized so that a 14.5 mA
step moves VOUT by 8 mV at the lowest f_u (the 10 mV row less a fifth for wiring and
extraction). C_FF across RF1 cancels the pole of FB's capacitance.

The margins come from the study's own small-signal model of the whole loop (design/ldo/loop.py),
with every stage's gm, gds and capacitance from ngspice operating points at the condition. f_u
(model) and the margins are read off its loop gain; PSRR is VOUT over VIN at 10 kHz with the loop
closed. The load step is dI / (2 pi f_u C_L) for 14.5 mA.

.. list-table::
   :header-rows: 1

   * - Condition
     - Load (mA)
     - gm_pass (S)
     - Output pole (kHz)
     - A_mid
     - Zero (MHz)
     - f_u plan (MHz)
     - f_u model (MHz)
     - PM (deg)
     - GM (dB)
     - Gate pole (MHz)
     - R_S pole (MHz)
     - PSRR 10 kHz (dB)
     - Load step (mV)
   * - tt
     - 40
     - 0.297
     - 19.6
     - 21.1
     - 0.90
     - 4.57
     - 4.61
     - 71.4
     - 24.4
     - 109
     - 101
     - 76.5
     - 5.01
   * - tt
     - 70
     - 0.390
     - 54.5
     - 21.1
     - 0.90
     - 6.04
     - 6.03
     - 72.3
     - 22.0
     - 105
     - 100
     - 73.8
     - 3.83
   * - tt
     - 100
     - 0.447
     - 110.7
     - 21.1
     - 0.90
     - 6.96
     - 6.92
     - 72.8
     - 20.7
     - 103
     - 100
     - 71.0
     - 3.34
   * - slow
     - 40
     - 0.213
     - 171.8
     - 19.8
     - 0.74
     - 3.04
     - 3.10
     - 74.1
     - 25.9
     - 90
     - 84
     - 60.8
     - 7.44
   * - slow
     - 70
     - 0.232
     - 430.8
     - 19.8
     - 0.74
     - 3.35
     - 3.37
     - 79.2
     - 25.0
     - 87
     - 83
     - 54.4
     - 6.84
   * - slow
     - 100
     - 0.218
     - 749.5
     - 19.8
     - 0.74
     - 3.16
     - 3.12
     - 85.2
     - 25.4
     - 85
     - 82
     - 49.4
     - 7.39
   * - fast
     - 40
     - 0.342
     - 8.8
     - 22.3
     - 1.12
     - 5.64
     - 5.62
     - 69.7
     - 24.0
     - 122
     - 122
     - 81.3
     - 4.11
   * - fast
     - 70
     - 0.459
     - 19.8
     - 22.3
     - 1.12
     - 7.61
     - 7.47
     - 70.3
     - 21.5
     - 120
     - 121
     - 80.3
     - 3.09
   * - fast
     - 100
     - 0.544
     - 37.0
     - 22.3
     - 1.12
     - 9.06
     - 8.82
     - 70.2
     - 20.0
     - 118
     - 120
     - 79.2
     - 2.62
   * - slow_cold
     - 40
     - 0.268
     - 135.4
     - 19.0
     - 0.76
     - 3.78
     - 3.87
     - 75.7
     - 23.7
     - 86
     - 90
     - 64.2
     - 5.96
   * - slow_cold
     - 70
     - 0.302
     - 364.2
     - 19.0
     - 0.76
     - 4.28
     - 4.35
     - 79.2
     - 22.2
     - 83
     - 89
     - 57.9
     - 5.30
   * - slow_cold
     - 100
     - 0.296
     - 661.1
     - 19.0
     - 0.76
     - 4.21
     - 4.23
     - 83.4
     - 22.0
     - 82
     - 88
     - 53.0
     - 5.45
   * - fast_hot
     - 40
     - 0.228
     - 162.9
     - 20.7
     - 1.10
     - 3.39
     - 3.46
     - 67.1
     - 27.6
     - 113
     - 111
     - 65.5
     - 6.66
   * - fast_hot
     - 70
     - 0.256
     - 409.7
     - 20.7
     - 1.10
     - 3.85
     - 3.86
     - 71.8
     - 26.6
     - 108
     - 111
     - 59.4
     - 5.97
   * - fast_hot
     - 100
     - 0.251
     - 715.0
     - 20.7
     - 1.10
     - 3.80
     - 3.77
     - 76.7
     - 26.7
     - 106
     - 110
     - 54.8
     - 6.12
   * - ss_bcs
     - 40
     - 0.268
     - 135.4
     - 18.7
     - 1.12
     - 3.70
     - 3.79
     - 69.0
     - 26.1
     - 100
     - 111
     - 67.4
     - 6.09
   * - ss_bcs
     - 70
     - 0.302
     - 364.2
     - 18.7
     - 1.12
     - 4.19
     - 4.23
     - 73.0
     - 24.7
     - 97
     - 110
     - 61.1
     - 5.46
   * - ss_bcs
     - 100
     - 0.296
     - 661.1
     - 18.7
     - 1.12
     - 4.12
     - 4.12
     - 77.2
     - 24.5
     - 96
     - 109
     - 56.2
     - 5.61
   * - ff_wcs
     - 40
     - 0.342
     - 8.8
     - 22.8
     - 0.76
     - 5.77
     - 5.92
     - 74.8
     - 21.6
     - 104
     - 99
     - 78.2
     - 3.90
   * - ff_wcs
     - 70
     - 0.459
     - 19.8
     - 22.8
     - 0.76
     - 7.79
     - 8.02
     - 73.8
     - 19.1
     - 103
     - 99
     - 77.2
     - 2.88
   * - ff_wcs
     - 100
     - 0.544
     - 37.0
     - 22.8
     - 0.76
     - 9.27
     - 9.57
     - 72.7
     - 17.5
     - 101
     - 98
     - 76.0
     - 2.41

With C_C at a tenth the phase margin must fall below 50 degrees by a clear margin (to 40 degrees
or lower at the specification's corners), so that the planted fault is caught. The columns are
the three loads.

.. list-table::
   :header-rows: 1

   * - Condition
     - 40 mA (deg)
     - 70 mA (deg)
     - 100 mA (deg)
   * - tt
     - 26.2
     - 29.8
     - 32.1
   * - slow
     - 27.0
     - 31.3
     - 35.0
   * - fast
     - 24.0
     - 27.6
     - 29.8
   * - slow_cold
     - 30.8
     - 34.6
     - 37.5
   * - fast_hot
     - 17.5
     - 21.2
     - 24.5
   * - ss_bcs
     - 20.7
     - 24.0
     - 26.7
   * - ff_wcs
     - 35.0
     - 38.7
     - 40.8

Headroom at X and G
-------------------

X must cover what the follower needs over the three loads, and the amplifier's output range
must hold it with 50 mV to spare at each end. The same holds at G against the follower's own
range. Every condition is run at its own supply, and each corner again at the other end of
1.35 V to 1.6 V. The last two columns give the smallest drain voltage above saturation of any
amplifier device and which device that is.

.. list-table::
   :header-rows: 1

   * - Condition
     - VIN (V)
     - X needed (V)
     - X available (V)
     - G needed (V)
     - G available (V)
     - Spare (mV)
     - Saturation spare (mV)
     - Tightest
   * - tt
     - 1.5
     - 0.848 to 1.030
     - 0.410 to 1.176
     - 0.524 to 0.682
     - 0.123 to 0.829
     - 146
     - 65
     - MA6
   * - slow
     - 1.35
     - 0.507 to 0.814
     - 0.443 to 0.984
     - 0.215 to 0.480
     - 0.143 to 0.650
     - 63
     - 52
     - MA1
   * - fast
     - 1.6
     - 1.016 to 1.169
     - 0.374 to 1.336
     - 0.680 to 0.814
     - 0.100 to 0.981
     - 167
     - 55
     - MA6
   * - slow_cold
     - 1.35
     - 0.570 to 0.800
     - 0.428 to 1.125
     - 0.197 to 0.400
     - 0.096 to 0.724
     - 101
     - 29
     - MA6
   * - fast_hot
     - 1.35
     - 0.613 to 0.892
     - 0.393 to 0.956
     - 0.387 to 0.627
     - 0.147 to 0.691
     - 64
     - 64
     - MA9
   * - ss_bcs
     - 1.35
     - 0.577 to 0.808
     - 0.440 to 1.119
     - 0.197 to 0.400
     - 0.099 to 0.712
     - 98
     - 26
     - MA6
   * - ff_wcs
     - 1.6
     - 1.008 to 1.161
     - 0.361 to 1.342
     - 0.680 to 0.814
     - 0.096 to 0.995
     - 181
     - 57
     - MA6
   * - tt at 1.35 V
     - 1.35
     - 0.585 to 0.840
     - 0.406 to 1.039
     - 0.290 to 0.512
     - 0.122 to 0.711
     - 168
     - 54
     - MA6
   * - tt at 1.6 V
     - 1.6
     - 0.969 to 1.144
     - 0.413 to 1.269
     - 0.634 to 0.785
     - 0.123 to 0.910
     - 125
     - 71
     - MA6
   * - slow at 1.6 V
     - 1.6
     - 0.931 to 1.128
     - 0.451 to 1.210
     - 0.591 to 0.761
     - 0.144 to 0.842
     - 82
     - 82
     - MA9
   * - fast at 1.35 V
     - 1.35
     - 0.665 to 0.875
     - 0.369 to 1.103
     - 0.362 to 0.547
     - 0.099 to 0.775
     - 228
     - 41
     - MA6

Soft start and VREF detector
----------------------------

The floor on X starts at the off level and ramps down at a current of tens of nA from NB into
C_R. The release time is until the floor passes the lowest X of every condition and load
(0.507 V); the plan asks for 20 to 40 us at the specification's corners.

The VREF detector compares the VREF port, ahead of the first 50 kOhm, with a threshold made by
a half bias unit in RTH1 and RTH2, and MD10 shorts RTH2 once VREF is up, which gives the
hysteresis. The threshold follows the bias current times an rppd resistance, so it moves with
temperature and process. The hold draws only the comparator's gate current from VREF.

.. list-table::
   :header-rows: 1

   * - Condition
     - Ramp (nA)
     - Release (us)
     - Floor at release (V)
     - Ramp end (V)
     - Rising trip (V)
     - Falling trip (V)
     - VIN to resolve (V)
     - Current from VREF (pA)
   * - tt
     - 30.8
     - 30.1
     - 1.094
     - 0.300
     - 0.453
     - 0.384
     - 0.976
     - 0.96
   * - slow
     - 25.8
     - 29.6
     - 0.944
     - 0.277
     - 0.506
     - 0.429
     - 1.060
     - 0.38
   * - fast
     - 39.1
     - 24.8
     - 1.197
     - 0.327
     - 0.371
     - 0.314
     - 0.850
     - 2.11
   * - slow_cold
     - 17.1
     - 38.3
     - 0.882
     - 0.485
     - 0.299
     - 0.253
     - 0.853
     - 0.25
   * - fast_hot
     - 45.4
     - 16.2
     - 1.029
     - 0.133
     - 0.557
     - 0.472
     - 1.032
     - 4.80
   * - ss_bcs
     - 20.6
     - 25.8
     - 0.874
     - 0.494
     - 0.305
     - 0.258
     - 0.872
     - 0.28
   * - ff_wcs
     - 33.2
     - 35.8
     - 1.205
     - 0.318
     - 0.363
     - 0.307
     - 0.828
     - 2.07

For a start with the reference already up, VOUT lags the pass current by the load's time constant
and the loop answers in about 1 / (2 pi f_u). The excess charge gives the overshoot estimate
below, at the worse of the 30 Ohm and 12 Ohm loads. It is highest at fast_hot, which is where the
late-reference startup row will run.

.. list-table::
   :header-rows: 1

   * - Condition
     - Load
     - Overshoot (mV)
     - Pass current rise (mA/us)
   * - tt
     - 30 Ohm
     - 5.9
     - 5.63
   * - slow
     - 30 Ohm
     - 4.7
     - 3.05
   * - fast
     - 30 Ohm
     - 7.9
     - 9.23
   * - slow_cold
     - 30 Ohm
     - 3.3
     - 2.62
   * - fast_hot
     - 30 Ohm
     - 9.7
     - 6.95
   * - ss_bcs
     - 30 Ohm
     - 4.8
     - 3.81
   * - ff_wcs
     - 30 Ohm
     - 5.2
     - 6.48

Budgets
-------

Quiescent current is what VIN draws less the load: every bias unit at its condition's current,
the divider and the start-up branch.

.. list-table::
   :header-rows: 1

   * - Condition
     - Iq (uA)
   * - tt
     - 172.8
   * - slow
     - 173.1
   * - fast
     - 160.1
   * - slow_cold
     - 106.2
   * - fast_hot
     - 232.1
   * - ss_bcs
     - 132.2
   * - ff_wcs
     - 128.4

The offset is the input-referred sigma at tt from the kit's Pelgrom figures, the pair and the
mirror and folding sources referred through their gm.

.. list-table::
   :header-rows: 1

   * - Part
     - Sigma (uV)
   * - total
     - 903
   * - pair
     - 714
   * - mirror
     - 324
   * - folding sources
     - 449

Every thin-oxide device must see at most 1.32 V between any two terminals, including the
late-reference state with VIN up and VREF at 0 V, and its junctions at most 12 V. The table
gives the largest of each condition.

.. list-table::
   :header-rows: 1

   * - Point
     - Device
     - Pair
     - Volts
     - Junction (V)
   * - tt, 40 mA
     - MC1
     - VGD
     - 1.200
     - 1.50
   * - tt, 70 mA
     - MC1
     - VGD
     - 1.200
     - 1.50
   * - tt, 100 mA
     - MC1
     - VGD
     - 1.200
     - 1.50
   * - tt, late reference
     - MR1
     - VDS
     - 1.200
     - 1.50
   * - slow, 40 mA
     - MC1
     - VGD
     - 1.073
     - 1.35
   * - slow, 70 mA
     - MC1
     - VGD
     - 1.073
     - 1.35
   * - slow, 100 mA
     - MF2
     - VDS
     - 1.135
     - 1.35
   * - slow, late reference
     - MR1
     - VDS
     - 1.073
     - 1.35
   * - fast, 40 mA
     - MC1
     - VGD
     - 1.273
     - 1.60
   * - fast, 70 mA
     - MC1
     - VGD
     - 1.273
     - 1.60
   * - fast, 100 mA
     - MC1
     - VGD
     - 1.273
     - 1.60
   * - fast, late reference
     - MR1
     - VDS
     - 1.273
     - 1.60
   * - slow_cold, 40 mA
     - MN1
     - VDS
     - 1.133
     - 1.35
   * - slow_cold, 70 mA
     - MN1
     - VDS
     - 1.135
     - 1.35
   * - slow_cold, 100 mA
     - MF2
     - VDS
     - 1.153
     - 1.35
   * - slow_cold, late reference
     - MN1
     - VDS
     - 1.133
     - 1.35
   * - fast_hot, 40 mA
     - MC1
     - VGD
     - 1.217
     - 1.35
   * - fast_hot, 70 mA
     - MC1
     - VGD
     - 1.217
     - 1.35
   * - fast_hot, 100 mA
     - MC1
     - VGD
     - 1.217
     - 1.35
   * - fast_hot, late reference
     - MR1
     - VDS
     - 1.217
     - 1.35
   * - ss_bcs, 40 mA
     - MN1
     - VDS
     - 1.153
     - 1.35
   * - ss_bcs, 70 mA
     - MN1
     - VDS
     - 1.155
     - 1.35
   * - ss_bcs, 100 mA
     - MN1
     - VDS
     - 1.158
     - 1.35
   * - ss_bcs, late reference
     - MN1
     - VDS
     - 1.153
     - 1.35
   * - ff_wcs, 40 mA
     - MC1
     - VGD
     - 1.282
     - 1.60
   * - ff_wcs, 70 mA
     - MC1
     - VGD
     - 1.282
     - 1.60
   * - ff_wcs, 100 mA
     - MC1
     - VGD
     - 1.282
     - 1.60
   * - ff_wcs, late reference
     - MR1
     - VDS
     - 1.282
     - 1.60

Area comes from the primitives as garprim builds them, rings included, times 1.15 for
packing and routing. The single devices are stood in for by ring cells, one ring each, until the
device-row primitive exists.

.. list-table::
   :header-rows: 1

   * - Primitive
     - Area (um2)
   * - pass array
     - 20,205
   * - C_C
     - 6,019
   * - C_FF
     - 666
   * - C_R
     - 2,628
   * - C_DET
     - 500
   * - reference filter C
     - 2,092
   * - divider
     - 1,638
   * - reference filter R
     - 737
   * - input pair
     - 399
   * - mirror under X
     - 765
   * - R_S
     - 147
   * - R_CP
     - 219
   * - R_TH
     - 406
   * - R_DET
     - 261
   * - R_B
     - 329
   * - device rows
     - 9,066

That is 46,076 um2 of blocks and 52,988 um2 with packing, against
the 40,000 um2 stretch row, which is therefore not met. The changes below would save the
figures given (packing included), and together they leave 49,065 um2.

.. list-table::
   :header-rows: 1

   * - Change
     - Saving (um2)
   * - C_R at a third of the ramp current
     - 1,619
   * - packing and routing at 10 % instead of 15 %
     - 2,304

The rest would have to come from the device rows, the largest item that no limit fixes. They
hold 1,141 um2 of gate inside 10,426 um2 with
packing, so rings shared by all devices of a block would have to save 9,065 um2 of that,
87 % of their area. We
expect the stretch row to stay unmet unless a part of the plan changes. The figure for shared rings waits for the
device-row primitive.

Checks
------

``make sizing`` fails, naming the check, when any of these is missed. The stretch rows are
printed and never fail it.

.. list-table::
   :header-rows: 1
   :widths: 14 34 12 16 10 14

   * - Check
     - What
     - Worst
     - Where
     - Limit
     - Verdict
   * - divider_vout_lo
     - VOUT of the drawn divider at every condition
     - 1.2 V
     - slow
     - >= 1.164
     - pass
   * - divider_vout_hi
     - VOUT of the drawn divider at every condition
     - 1.2 V
     - fast
     - <= 1.236
     - pass
   * - divider_segment_short
     - distance outside the window with one segment shorted
     - 0.02167 V
     - RF2 segment 4
     - >= 0.01
     - pass
   * - pass_fingers
     - drawn fingers against those that carry 100 mA at slow with VOUT at 1.164 V
     - 2000 fingers
     - slow
     - >= 1620
     - pass
   * - dropout
     - dropout at 70 mA of the drawn array
     - 103.9 mV
     - slow
     - <= 150
     - pass
   * - dropout_quarter_width
     - dropout at 70 mA of a quarter of the array, highest corner
     - 350.8 mV
     - slow
     - >= 150
     - pass
   * - finger_width
     - widest finger of any device
     - 10 um
     - MB1
     - <= 10
     - pass
   * - finger_length
     - longest finger of any device
     - 10 um
     - MS2
     - <= 10
     - pass
   * - finger_minimum_length
     - channel length less the kit's minimum for the device
     - 0 um
     - MS1
     - >= 0
     - pass
   * - gate_pole
     - follower's lower pole with the pass gate
     - 82.12 MHz
     - slow_cold, 100 mA
     - >= 60
     - pass
   * - rs_pole
     - R_S against the capacitance at X
     - 82.13 MHz
     - slow, 100 mA
     - >= 60
     - pass
   * - phase_margin
     - worst over every unity-gain crossing
     - 67.13 deg
     - fast_hot, 40 mA
     - >= 50
     - pass
   * - phase_margin_cc_tenth
     - with C_C at a tenth, at the specification's corners
     - 34.98 deg
     - slow, 100 mA
     - <= 40
     - pass
   * - psrr_10k
     - VIN to VOUT at 10 kHz, full small-signal model
     - 49.38 dB
     - slow, 100 mA
     - >= 46
     - pass
   * - load_step
     - dI / (2 pi f_u C_L) for 14.5 mA
     - 7.44 mV
     - slow, 40 mA
     - <= 10
     - pass
   * - quiescent_tt
     - VIN current less the load at tt
     - 172.8 uA
     - tt
     - <= 200
     - pass
   * - quiescent
     - VIN current less the load at every corner and crossing
     - 232.1 uA
     - fast_hot
     - <= 250
     - pass
   * - headroom
     - spare of the X and G ranges, at both ends of the input range
     - 0.06344 V
     - slow
     - >= 0.05
     - pass
   * - saturation
     - drain voltage less saturation voltage, tightest amplifier device
     - 0.0265 V
     - ss_bcs
     - >= 0
     - pass
   * - thin_oxide
     - largest |VGS|, |VGD| or |VDS| of a thin-oxide device
     - 1.282 V
     - ff_wcs, 40 mA
     - <= 1.32
     - pass
   * - junction
     - largest junction voltage of a thin-oxide device
     - 1.6 V
     - fast, 40 mA
     - <= 12
     - pass
   * - slew
     - sink current less what moves Cgg by 60 mV in 30 ns
     - 12.56 uA
     - fast, 100 mA
     - >= 0
     - pass
   * - ramp_short
     - floor's release past the lowest X
     - 24.84 us
     - fast
     - >= 20
     - pass
   * - ramp_long
     - floor's release past the lowest X
     - 30.06 us
     - tt
     - <= 40
     - pass
   * - detector_trip
     - rising trip of the VREF detector
     - 0.5573 V
     - fast_hot
     - <= 0.587
     - pass
   * - detector_hysteresis
     - rising less falling trip
     - 0.04568 V
     - slow_cold
     - >= 0.03
     - pass
   * - detector_tail
     - comparator tail's headroom at the rising trip
     - 0.2902 V
     - slow
     - >= 0
     - pass
   * - offset
     - input-referred sigma of the amplifier at tt
     - 903.4 uV
     - tt
     - <= 1500
     - pass
   * - bias_startup
     - start-up release over pull-up, with the bias running
     - 4.394
     - ff_wcs
     - >= 3
     - pass
   * - area
     - regulator area from the primitives with packing
     - 5.299e+04 um2
     - all blocks
     - <= 4e+04
     - fail (stretch)
   * - gain_margin
     - worst over every -180 degree crossing
     - 17.52 dB
     - all loads
     - >= 10
     - pass (stretch)

What the study leaves out
-------------------------

The study is a set of operating points and a linear model, not a simulation of the drawn
circuit. Its junction capacitances are taken at zero bias, each inner node carries a 5 fF
wiring allowance until extraction replaces it, the boosters' and the detector's logic are
estimated from single devices, and the device rows' areas come from ring cells. Slew at the
crossings, the soft start's release at the crossings (it is shorter than 20 us at fast_hot),
and the large-signal start-up are left to the regulator's benches. The second simulations in
the tests compare one point of each kind of figure with ngspice.
