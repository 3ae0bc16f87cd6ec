Regulator sizing
================

The 1.2 V regulator is sized in Python from the kit's device models before anything is drawn.
``make sizing`` runs design/ldo/sizing.py, which calls ngspice for every operating point and
sweep, one thread a run, and writes this note and design/ldo/sizing.json. Every figure below
comes from the run that wrote this file. This note is generated, so edit the study, not the
note.

In short, the pass device is 2000 fingers of 10 um by 0.4 um, C_C is 3.998 pF
(8 x 8 units of 6.4 um) and R_S is 44.1 kOhm (8 units of 0.5 um by 10 um). The worst phase margin
is 64.4 degrees (fast_hot_high, 40 mA), the worst PSRR at 10 kHz 49.7 dB
(slow, 100 mA), the highest quiescent current 235.7 uA (fast_hot_high), the dropout at
70 mA 103.3 mV (slow) and the load-step estimate 7.21 mV
(slow, 40 mA).

The conditions are the specification's corners (tt, slow and fast) and five crossings of the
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
   * - fast_hot_high
     - ff, bcs passives, 1.6 V, 85 C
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
   * - fast_hot_high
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
     - 30.2
     - 292
   * - tt
     - 70
     - 0.596
     - 0.416
     - 0.037
     - 31.8
     - 286
   * - tt
     - 100
     - 0.524
     - 0.485
     - 0.075
     - 32.9
     - 280
   * - slow
     - 40
     - 0.480
     - 0.225
     - 0.114
     - 31.8
     - 142
   * - slow
     - 70
     - 0.347
     - 0.254
     - 0.297
     - 34.1
     - 136
   * - slow
     - 100
     - 0.215
     - 0.249
     - 0.539
     - 35.4
     - 130
   * - fast
     - 40
     - 0.814
     - 0.360
     - 0.006
     - 31.2
     - 392
   * - fast
     - 70
     - 0.739
     - 0.492
     - 0.013
     - 32.2
     - 386
   * - fast
     - 100
     - 0.680
     - 0.592
     - 0.025
     - 33.0
     - 380
   * - slow_cold
     - 40
     - 0.400
     - 0.284
     - 0.090
     - 32.4
     - 142
   * - slow_cold
     - 70
     - 0.296
     - 0.332
     - 0.251
     - 34.5
     - 136
   * - slow_cold
     - 100
     - 0.197
     - 0.339
     - 0.475
     - 35.7
     - 130
   * - fast_hot
     - 40
     - 0.627
     - 0.241
     - 0.108
     - 33.8
     - 142
   * - fast_hot
     - 70
     - 0.505
     - 0.281
     - 0.283
     - 36.3
     - 136
   * - fast_hot
     - 100
     - 0.387
     - 0.287
     - 0.515
     - 37.8
     - 130
   * - fast_hot_high
     - 40
     - 0.904
     - 0.299
     - 0.007
     - 30.3
     - 392
   * - fast_hot_high
     - 70
     - 0.815
     - 0.409
     - 0.017
     - 31.7
     - 386
   * - fast_hot_high
     - 100
     - 0.743
     - 0.490
     - 0.033
     - 32.6
     - 380
   * - ss_bcs
     - 40
     - 0.400
     - 0.284
     - 0.090
     - 32.4
     - 142
   * - ss_bcs
     - 70
     - 0.296
     - 0.332
     - 0.251
     - 34.5
     - 136
   * - ss_bcs
     - 100
     - 0.197
     - 0.339
     - 0.475
     - 35.7
     - 130
   * - ff_wcs
     - 40
     - 0.814
     - 0.360
     - 0.006
     - 31.2
     - 392
   * - ff_wcs
     - 70
     - 0.739
     - 0.492
     - 0.013
     - 32.2
     - 386
   * - ff_wcs
     - 100
     - 0.680
     - 0.592
     - 0.025
     - 33.0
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
     - 0.174
     - 83.8
     - 280.4
   * - slow
     - 0.191
     - 103.3
     - 349.0
   * - fast
     - 0.156
     - 66.7
     - 217.1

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
   * - MB15
     - bias
     - sg13_hv_pmos
     - 10
     - 0.5
     - 2
     - 5
     - cascode over MB3, gate PC; PB is taken at its drain, so MB3 and MB4 sit at one drain voltage
   * - MB16
     - bias
     - sg13_hv_pmos
     - 10
     - 0.5
     - 2
     - 5
     - cascode over MB4, gate PC
   * - MB17
     - bias
     - sg13_lv_nmos
     - 10
     - 2
     - 1
     - 5
     - diode on MB1 that makes NC, MB18's gate, from MB4's own current
   * - MB18
     - bias
     - sg13_lv_nmos
     - 10
     - 2
     - 4
     - 5
     - cascode over MB2: PB follows VIN, and MB2's drain-induced barrier lowering would move the unit by about 10 % over the input range
   * - MB19
     - bias
     - sg13_hv_pmos
     - 2.5
     - 10
     - 1
     - 0.95
     - weak hv diode from VIN that makes PC, about 1.1 V below VIN
   * - MB20
     - bias
     - sg13_lv_nmos
     - 2.5
     - 1
     - 1
     - 0.95
     - PC's sink, a quarter of MB1's W/L
   * - MB21
     - bias
     - sg13_hv_nmos
     - 2.5
     - 0.45
     - 1
     - 0
     - guard over MB20 with its gate at VIN, so MB20 sees no fast VIN step
   * - MS1
     - bias
     - sg13_hv_nmos
     - 1
     - 0.45
     - 1
     - 0
     - start-up injector from PB to NC; hv, because PB sits near VIN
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
   * - MS4
     - bias
     - sg13_hv_nmos
     - 1
     - 0.45
     - 1
     - 0
     - pulls PC low while ST is high, because the cascodes would otherwise hold the core off
   * - MS5
     - bias
     - sg13_hv_nmos
     - 2.5
     - 0.45
     - 1
     - 0
     - guard over MS3 with its gate at VIN
   * - MB5
     - bias
     - sg13_hv_pmos
     - 5.5
     - 1
     - 1
     - 1.4
     - hv PMOS share of a unit into BN3, about 30 % of the sink's reference at tt
   * - MB24
     - bias
     - sg13_lv_pmos
     - 1.95
     - 4
     - 1
     - 3.35
     - lv PMOS on PB into BN3: its threshold falls where the hv unit is weak (slow, cold), so MF3 carries 80 to 120 uA at every corner while the unit spans 3.4 to 6.9 uA
   * - MB25
     - bias
     - sg13_hv_pmos
     - 10
     - 0.4
     - 2
     - 3.35
     - cascode over MB24 with its gate at VSS: it holds MB24's drain 0.7 V or more above VSS, so MB24 sees no more than about 0.85 V
   * - MB6
     - bias
     - sg13_hv_nmos
     - 10
     - 2
     - 3
     - 3.55
     - sink reference, three fingers of MF3's size; MF11 holds its drain at G while G is below BN3, so it copies MF3 where MF3 nears the edge of saturation
   * - MB22
     - bias
     - sg13_hv_nmos
     - 10
     - 2
     - 1
     - 1.2
     - diode share on BN3: it bounds BN3 when X falls far enough to cut MF11 off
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
     - 7.5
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
     - 3
     - 10
     - mirror input cascode, gate at VCI
   * - MA13
     - amplifier
     - sg13_hv_nmos
     - 10
     - 0.5
     - 3
     - 10
     - mirror output cascode at X, gate VCO driven by booster BN; W/L = 60 keeps X's floor near 0.4 V with little drain capacitance on X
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
     - 10
     - 2
     - 1
     - 5
     - BN, gate N2 and drain VCO: one unit at half of MB1's W/L holds N2 near 0.27 V, above the mirror's saturation voltage and low enough for X's floor at slow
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
     - follower input, lv, gate X and source G: 40 um wide in weak inversion keeps X 1.2 V or lower, and its gate-to-bulk capacitance small enough for the R_S pole
   * - MF5
     - driver
     - sg13_lv_nmos
     - 10
     - 0.3
     - 4
     - 30
     - cascode on MF1's drain, gate VCF, so D1's swing no longer reaches X through MF1's gate-drain overlap
   * - MF2
     - driver
     - sg13_lv_pmos
     - 5
     - 0.2
     - 6
     - 60
     - shunt from VIN to G, lv for its small gate; carries the sink's current less MF1's, and 30 um keep D1 high enough for MF1 and its cascode to stay saturated at ff, 85 C, 1.6 V
   * - MF6
     - driver
     - sg13_hv_pmos
     - 10
     - 0.4
     - 4
     - 60
     - hv guard between MF2 and G, gate at VSS: a closed switch while G is high, and while G is low it holds MF2's drain near its own threshold, so MF2 sees no more than about 1 V
   * - MF3
     - driver
     - sg13_hv_nmos
     - 10
     - 2
     - 76
     - 90
     - sink, hv because G reaches VIN during the hold; moves the gate by 60 mV in under 30 ns at every condition with a few percent to spare, and the 2 um length keeps its current flat over G
   * - MF11
     - driver
     - sg13_lv_nmos
     - 4.75
     - 0.3
     - 1
     - 3.55
     - replica of MF1 at its current density, gate X, from BN3 down to MB6: its source BR follows G
   * - MF4
     - driver
     - sg13_hv_pmos
     - 10
     - 1
     - 12
     - 30
     - MF1's current source, six PMOS units
   * - MF7
     - driver
     - sg13_lv_pmos
     - 0.46
     - 0.2
     - 1
     - 1.12
     - VCF's level: a replica of MF2 at its current density, so A sits as far below VIN as D1
   * - MF8
     - driver
     - sg13_lv_nmos
     - 10
     - 0.3
     - 12
     - 1.25
     - VCF's level: a replica of MF5 at a 72nd of its current density, diode from VCF to A, so MF5 keeps its saturation voltage and about 20 mV across it at every corner
   * - MF9
     - driver
     - sg13_hv_nmos
     - 10
     - 2
     - 2
     - 2.37
     - VCF's level: two of MF3's fingers off BN3 under A, so it tracks the sink as MF2 does
   * - MF10
     - driver
     - sg13_hv_pmos
     - 5
     - 1
     - 1
     - 1.25
     - VCF's level: a quarter PMOS unit into VCF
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
   * - MR4
     - soft start
     - sg13_lv_nmos
     - 0.3
     - 10
     - 1
     - 0
     - follower from VIN onto VR with its gate at VH: off during the ramp, it gives VR its bottom near VIN / 2, so MC1's gate-drain stays near VIN / 2 once the floor has fallen
   * - MR5
     - soft start
     - sg13_lv_pmos
     - 0.3
     - 10
     - 1
     - 0.15
     - upper half of the VH ladder, with MR6 in one n-well at VIN
   * - MR6
     - soft start
     - sg13_lv_pmos
     - 0.3
     - 10
     - 1
     - 0.15
     - upper half of the VH ladder
   * - MR7
     - soft start
     - sg13_lv_pmos
     - 0.3
     - 10
     - 1
     - 0.15
     - lower half of the VH ladder, with MR8 in its own n-well at VH, so both halves are the same device at the same current and VH sits at VIN / 2 at every corner
   * - MR8
     - soft start
     - sg13_lv_pmos
     - 0.3
     - 10
     - 1
     - 0.15
     - lower half of the VH ladder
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
     - 1 um by 36.135 um
     - 9.97 kOhm
     - one bias unit, 5 uA, at tt
   * - R_CP
     - rppd
     - 11 units of 0.5 um by 10 um
     - 60.4 kOhm
     - 0.15 V across the folding sources at tt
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
     - 4 x 5 units of 2.65 um
     - 0.219 pF
     - across RF1, so FB's capacitance puts no pole in the loop
   * - C_R
     - cap_cmim
     - 8 x 8 units of 3.8 um
     - 1.425 pF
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
     - 9.97
     - 0.35
     - 3.36
   * - slow
     - 5.38
     - 0.248
     - 0.611
     - 11.08
     - 0.19
     - 3.33
   * - fast
     - 4.38
     - 0.239
     - 0.862
     - 8.90
     - 0.62
     - 3.19
   * - slow_cold
     - 3.41
     - 0.313
     - 0.518
     - 10.86
     - 0.23
     - 2.29
   * - fast_hot
     - 6.87
     - 0.179
     - 0.695
     - 9.08
     - 0.26
     - 4.45
   * - fast_hot_high
     - 6.91
     - 0.180
     - 0.944
     - 9.08
     - 0.44
     - 4.47
   * - ss_bcs
     - 4.33
     - 0.321
     - 0.502
     - 8.90
     - 0.23
     - 2.89
   * - ff_wcs
     - 3.46
     - 0.231
     - 0.877
     - 10.86
     - 0.62
     - 2.55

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
     - 309
     - 103.4
     - 31.0
     - 54.1
     - 264
     - 46.9
     - 72.5
   * - slow
     - 0.426
     - 259
     - 100.9
     - 23.5
     - 46.4
     - 250
     - 44.7
     - 77.9
   * - fast
     - 0.547
     - 388
     - 106.5
     - 39.4
     - 63.5
     - 270
     - 46.9
     - 63.5
   * - slow_cold
     - 0.437
     - 463
     - 106.1
     - 30.2
     - 66.7
     - 229
     - 41.3
     - 49.4
   * - fast_hot
     - 0.523
     - 116
     - 95.7
     - 23.6
     - 44.3
     - 293
     - 49.4
     - 99.7
   * - fast_hot_high
     - 0.526
     - 84
     - 92.9
     - 27.3
     - 44.8
     - 292
     - 49.6
     - 100.2
   * - ss_bcs
     - 0.529
     - 318
     - 104.5
     - 28.7
     - 62.6
     - 261
     - 47.3
     - 62.7
   * - ff_wcs
     - 0.452
     - 577
     - 108.3
     - 41.9
     - 64.4
     - 237
     - 41.1
     - 50.1

The follower is an NMOS super source follower from X to the pass gate G, with a PMOS shunt from
VIN to G. MF1's drain D0 sits under an lv NMOS cascode (MF5) whose gate VCF is made from
replicas of MF2 and MF5, so the swing of D1 no longer reaches X through MF1's gate-drain
overlap. The shunt reaches G through an hv PMOS (MF6) with its gate at VSS, which holds MF2's
drain near its own threshold when G falls to 0 V. Every figure here comes from a DC sweep of X
in ngspice with the kit's devices and the pass device, VOUT held at its nominal level, read where
the pass device carries the load. The bandwidth is where vG / vX falls 3 dB with the pass gate
on G, which must stay above 60 MHz, and the peaking is its rise above the low-frequency gain
before that. The gate capacitance holds the pass device's cgg with its overlaps and what the
follower's own devices put on G. The slew time is the sink's kit current moving that
capacitance by 60 mV, which must take at most 30 ns.

.. list-table::
   :header-rows: 1

   * - Condition
     - Load (mA)
     - X (V)
     - G (V)
     - D0 (V)
     - D1 (V)
     - VCF (V)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Gain
     - Gate (pF)
     - Sink (uA)
     - Slew (ns)
   * - tt
     - 40
     - 1.043
     - 0.682
     - 0.871
     - 1.029
     - 1.251
     - 92
     - 4.7
     - 0.848
     - 30.6
     - 90.2
     - 20.4
   * - tt
     - 70
     - 0.941
     - 0.596
     - 0.870
     - 1.030
     - 1.250
     - 90
     - 4.8
     - 0.856
     - 32.1
     - 89.8
     - 21.5
   * - tt
     - 100
     - 0.857
     - 0.524
     - 0.870
     - 1.030
     - 1.250
     - 89
     - 4.9
     - 0.861
     - 33.3
     - 89.6
     - 22.3
   * - slow
     - 40
     - 0.828
     - 0.480
     - 0.717
     - 0.881
     - 1.096
     - 72
     - 4.2
     - 0.841
     - 32.2
     - 75.7
     - 25.6
   * - slow
     - 70
     - 0.672
     - 0.347
     - 0.716
     - 0.882
     - 1.095
     - 70
     - 4.5
     - 0.852
     - 34.5
     - 75.5
     - 27.4
   * - slow
     - 100
     - 0.517
     - 0.215
     - 0.714
     - 0.882
     - 1.092
     - 70
     - 4.9
     - 0.860
     - 35.9
     - 75.2
     - 28.6
   * - fast
     - 40
     - 1.179
     - 0.814
     - 0.985
     - 1.127
     - 1.366
     - 115
     - 5.3
     - 0.864
     - 31.6
     - 112.8
     - 16.8
   * - fast
     - 70
     - 1.092
     - 0.739
     - 0.985
     - 1.128
     - 1.366
     - 113
     - 5.3
     - 0.868
     - 32.6
     - 112.1
     - 17.5
   * - fast
     - 100
     - 1.023
     - 0.680
     - 0.985
     - 1.128
     - 1.366
     - 112
     - 5.4
     - 0.872
     - 33.4
     - 111.6
     - 18.0
   * - slow_cold
     - 40
     - 0.814
     - 0.400
     - 0.631
     - 0.772
     - 1.073
     - 100
     - 6.3
     - 0.864
     - 32.8
     - 101.7
     - 19.3
   * - slow_cold
     - 70
     - 0.695
     - 0.296
     - 0.630
     - 0.772
     - 1.072
     - 98
     - 6.3
     - 0.869
     - 34.9
     - 101.4
     - 20.7
   * - slow_cold
     - 100
     - 0.581
     - 0.197
     - 0.628
     - 0.772
     - 1.070
     - 97
     - 6.4
     - 0.874
     - 36.2
     - 101.0
     - 21.5
   * - fast_hot
     - 40
     - 0.903
     - 0.627
     - 0.832
     - 0.983
     - 1.133
     - 76
     - 3.2
     - 0.840
     - 34.2
     - 91.0
     - 22.6
   * - fast_hot
     - 70
     - 0.758
     - 0.505
     - 0.832
     - 0.983
     - 1.133
     - 75
     - 3.5
     - 0.851
     - 36.7
     - 90.4
     - 24.4
   * - fast_hot
     - 100
     - 0.621
     - 0.387
     - 0.831
     - 0.984
     - 1.131
     - 75
     - 3.8
     - 0.860
     - 38.2
     - 90.1
     - 25.4
   * - fast_hot_high
     - 40
     - 1.209
     - 0.904
     - 1.076
     - 1.232
     - 1.398
     - 83
     - 2.9
     - 0.836
     - 30.7
     - 93.1
     - 19.8
   * - fast_hot_high
     - 70
     - 1.103
     - 0.815
     - 1.076
     - 1.234
     - 1.398
     - 82
     - 3.3
     - 0.847
     - 32.0
     - 92.7
     - 20.8
   * - fast_hot_high
     - 100
     - 1.020
     - 0.743
     - 1.076
     - 1.235
     - 1.398
     - 81
     - 3.5
     - 0.854
     - 33.0
     - 92.3
     - 21.5
   * - ss_bcs
     - 40
     - 0.822
     - 0.400
     - 0.627
     - 0.767
     - 1.076
     - 112
     - 5.7
     - 0.863
     - 32.8
     - 112.5
     - 17.5
   * - ss_bcs
     - 70
     - 0.703
     - 0.296
     - 0.626
     - 0.767
     - 1.075
     - 109
     - 5.8
     - 0.868
     - 34.9
     - 112.2
     - 18.7
   * - ss_bcs
     - 100
     - 0.588
     - 0.197
     - 0.624
     - 0.768
     - 1.073
     - 108
     - 5.9
     - 0.873
     - 36.2
     - 111.8
     - 19.4
   * - ff_wcs
     - 40
     - 1.171
     - 0.814
     - 0.989
     - 1.132
     - 1.363
     - 103
     - 5.8
     - 0.864
     - 31.6
     - 102.0
     - 18.6
   * - ff_wcs
     - 70
     - 1.084
     - 0.739
     - 0.989
     - 1.132
     - 1.363
     - 102
     - 5.8
     - 0.869
     - 32.6
     - 101.3
     - 19.3
   * - ff_wcs
     - 100
     - 1.016
     - 0.680
     - 0.989
     - 1.133
     - 1.363
     - 101
     - 5.9
     - 0.873
     - 33.4
     - 100.8
     - 19.9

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
     - 4.50
     - 4.49
     - 69.2
     - 14.4
     - 92
     - 70
     - 75.8
     - 5.14
   * - tt
     - 70
     - 0.390
     - 54.5
     - 21.1
     - 0.90
     - 5.95
     - 5.92
     - 69.8
     - 11.3
     - 90
     - 70
     - 73.3
     - 3.90
   * - tt
     - 100
     - 0.447
     - 110.7
     - 21.1
     - 0.90
     - 6.86
     - 6.85
     - 69.6
     - 9.8
     - 89
     - 70
     - 70.6
     - 3.37
   * - slow
     - 40
     - 0.213
     - 171.8
     - 20.9
     - 0.74
     - 3.16
     - 3.20
     - 73.3
     - 14.5
     - 72
     - 62
     - 60.9
     - 7.21
   * - slow
     - 70
     - 0.232
     - 430.8
     - 20.9
     - 0.74
     - 3.48
     - 3.50
     - 77.8
     - 13.2
     - 70
     - 61
     - 54.6
     - 6.59
   * - slow
     - 100
     - 0.218
     - 749.5
     - 20.9
     - 0.74
     - 3.30
     - 3.26
     - 83.4
     - 13.4
     - 70
     - 60
     - 49.7
     - 7.08
   * - fast
     - 40
     - 0.342
     - 8.8
     - 21.5
     - 1.12
     - 5.36
     - 5.26
     - 66.3
     - 15.7
     - 115
     - 81
     - 79.9
     - 4.39
   * - fast
     - 70
     - 0.459
     - 19.8
     - 21.5
     - 1.12
     - 7.23
     - 6.99
     - 66.1
     - 12.9
     - 113
     - 80
     - 79.1
     - 3.30
   * - fast
     - 100
     - 0.544
     - 37.0
     - 21.5
     - 1.12
     - 8.62
     - 8.30
     - 65.6
     - 11.0
     - 112
     - 80
     - 78.1
     - 2.78
   * - slow_cold
     - 40
     - 0.268
     - 135.4
     - 21.0
     - 0.76
     - 4.11
     - 4.17
     - 73.8
     - 15.6
     - 100
     - 64
     - 64.7
     - 5.54
   * - slow_cold
     - 70
     - 0.302
     - 364.2
     - 21.0
     - 0.76
     - 4.65
     - 4.71
     - 76.4
     - 14.1
     - 98
     - 63
     - 58.5
     - 4.90
   * - slow_cold
     - 100
     - 0.296
     - 661.1
     - 21.0
     - 0.76
     - 4.59
     - 4.60
     - 80.1
     - 14.1
     - 97
     - 63
     - 53.6
     - 5.02
   * - fast_hot
     - 40
     - 0.228
     - 162.9
     - 21.0
     - 1.10
     - 3.40
     - 3.41
     - 65.3
     - 15.9
     - 76
     - 77
     - 65.2
     - 6.77
   * - fast_hot
     - 70
     - 0.256
     - 409.7
     - 21.0
     - 1.10
     - 3.86
     - 3.83
     - 70.0
     - 14.0
     - 75
     - 76
     - 59.3
     - 6.03
   * - fast_hot
     - 100
     - 0.251
     - 715.0
     - 21.0
     - 1.10
     - 3.82
     - 3.75
     - 74.7
     - 13.8
     - 75
     - 76
     - 54.7
     - 6.16
   * - fast_hot_high
     - 40
     - 0.286
     - 10.4
     - 21.1
     - 1.10
     - 4.26
     - 4.20
     - 64.4
     - 15.0
     - 83
     - 78
     - 78.6
     - 5.50
   * - fast_hot_high
     - 70
     - 0.385
     - 25.5
     - 21.1
     - 1.10
     - 5.81
     - 5.64
     - 65.2
     - 11.9
     - 82
     - 78
     - 77.4
     - 4.09
   * - fast_hot_high
     - 100
     - 0.455
     - 49.4
     - 21.1
     - 1.10
     - 6.92
     - 6.68
     - 65.0
     - 10.1
     - 81
     - 78
     - 75.8
     - 3.45
   * - ss_bcs
     - 40
     - 0.268
     - 135.4
     - 20.8
     - 1.12
     - 4.07
     - 4.07
     - 67.6
     - 17.1
     - 112
     - 78
     - 68.0
     - 5.67
   * - ss_bcs
     - 70
     - 0.302
     - 364.2
     - 20.8
     - 1.12
     - 4.61
     - 4.56
     - 70.9
     - 15.7
     - 109
     - 78
     - 61.8
     - 5.06
   * - ss_bcs
     - 100
     - 0.296
     - 661.1
     - 20.8
     - 1.12
     - 4.54
     - 4.46
     - 74.6
     - 15.7
     - 108
     - 77
     - 56.9
     - 5.18
   * - ff_wcs
     - 40
     - 0.342
     - 8.8
     - 21.7
     - 0.76
     - 5.41
     - 5.50
     - 70.9
     - 14.2
     - 103
     - 66
     - 76.8
     - 4.20
   * - ff_wcs
     - 70
     - 0.459
     - 19.8
     - 21.7
     - 0.76
     - 7.30
     - 7.45
     - 68.6
     - 11.4
     - 102
     - 65
     - 76.0
     - 3.10
   * - ff_wcs
     - 100
     - 0.544
     - 37.0
     - 21.7
     - 0.76
     - 8.70
     - 8.94
     - 66.8
     - 9.4
     - 101
     - 65
     - 74.9
     - 2.58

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
     - 23.1
     - 26.5
     - 28.2
   * - slow
     - 25.9
     - 29.6
     - 32.8
   * - fast
     - 19.3
     - 21.9
     - 23.8
   * - slow_cold
     - 28.8
     - 31.9
     - 34.4
   * - fast_hot
     - 15.2
     - 18.8
     - 21.7
   * - fast_hot_high
     - 15.8
     - 18.4
     - 19.9
   * - ss_bcs
     - 18.8
     - 21.6
     - 23.9
   * - ff_wcs
     - 29.4
     - 32.1
     - 33.8

The loop model against the kit's devices
----------------------------------------

The study's loop model is checked against a loop that holds the kit's driver devices with their
bias references and the kit's pass device, around the same linear amplifier, divider, C_FF and
load. That loop is broken by a voltage probe in the sense line, between VOUT and VSENSE, and its
loop gain is -v(VOUT) / v(VSENSE) over an AC sweep from 1 kHz to 1 GHz; a servo through 1 MH sets
X's DC level. Both are read with the same margin function, the phase margin at every unity-gain
crossing and the gain margin at every -180 degree crossing. The study fails when the worst
margins of the plain loop differ by more than 3 degrees or 1 dB;
here they differ by at most 1.54 degrees (ff_wcs, 100 mA) and 0.30 dB
(ss_bcs, 40 mA). The bond rows add 1 nH of bond wire and 0.5 nH of ESL in series with the load
capacitor. There the count of crossings matters, and the worst margin of the kit loop over all of
them is 22.5 degrees (fast, 100 mA), against the 45 degree stretch row.

.. list-table::
   :header-rows: 1

   * - Condition
     - Load (mA)
     - Load wiring
     - PM study (deg)
     - PM kit (deg)
     - GM study (dB)
     - GM kit (dB)
     - Crossings study
     - Crossings kit
     - Kit crossings (MHz)
   * - tt
     - 40
     - plain
     - 69.2
     - 70.2
     - 14.4
     - 14.3
     - 1
     - 1
     - 4.5
   * - tt
     - 40
     - bond
     - 69.1
     - 70.0
     - 16.9
     - 16.2
     - 3
     - 3
     - 4.1, 32.0, 50.8
   * - tt
     - 100
     - plain
     - 69.6
     - 70.8
     - 9.8
     - 9.6
     - 1
     - 1
     - 6.9
   * - tt
     - 100
     - bond
     - 43.8
     - 42.4
     - 11.5
     - 10.5
     - 3
     - 3
     - 5.6, 25.5, 59.3
   * - slow
     - 40
     - plain
     - 73.3
     - 73.9
     - 14.5
     - 14.4
     - 1
     - 1
     - 3.2
   * - slow
     - 40
     - bond
     - 73.0
     - 73.6
     - 21.2
     - 20.5
     - 1
     - 1
     - 3.0
   * - slow
     - 100
     - plain
     - 83.4
     - 83.7
     - 13.4
     - 13.3
     - 1
     - 1
     - 3.3
   * - slow
     - 100
     - bond
     - 83.1
     - 83.4
     - 17.1
     - 16.6
     - 1
     - 1
     - 3.1
   * - fast
     - 40
     - plain
     - 66.3
     - 67.4
     - 15.7
     - 15.6
     - 1
     - 1
     - 5.3
   * - fast
     - 40
     - bond
     - 49.2
     - 48.5
     - 12.5
     - 11.7
     - 3
     - 3
     - 4.6, 33.3, 69.3
   * - fast
     - 100
     - plain
     - 65.6
     - 67.1
     - 11.0
     - 10.8
     - 1
     - 1
     - 8.3
   * - fast
     - 100
     - bond
     - 24.7
     - 22.5
     - 7.3
     - 6.2
     - 3
     - 3
     - 6.4, 25.4, 82.1
   * - slow_cold
     - 40
     - plain
     - 73.8
     - 74.5
     - 15.6
     - 15.3
     - 1
     - 1
     - 4.2
   * - slow_cold
     - 40
     - bond
     - 49.7
     - 48.4
     - 11.8
     - 11.3
     - 3
     - 3
     - 3.8, 33.9, 56.5
   * - slow_cold
     - 100
     - plain
     - 80.1
     - 80.6
     - 14.1
     - 13.9
     - 1
     - 1
     - 4.6
   * - slow_cold
     - 100
     - bond
     - 33.7
     - 31.4
     - 7.5
     - 6.9
     - 3
     - 3
     - 4.1, 31.7, 55.5
   * - fast_hot
     - 40
     - plain
     - 65.3
     - 66.0
     - 15.9
     - 15.8
     - 1
     - 1
     - 3.4
   * - fast_hot
     - 40
     - bond
     - 64.9
     - 65.5
     - 22.3
     - 21.4
     - 1
     - 1
     - 3.2
   * - fast_hot
     - 100
     - plain
     - 74.7
     - 75.2
     - 13.8
     - 13.7
     - 1
     - 1
     - 3.7
   * - fast_hot
     - 100
     - bond
     - 74.2
     - 74.6
     - 17.2
     - 16.6
     - 1
     - 1
     - 3.5
   * - fast_hot_high
     - 40
     - plain
     - 64.4
     - 65.5
     - 15.0
     - 15.1
     - 1
     - 1
     - 4.2
   * - fast_hot_high
     - 40
     - bond
     - 64.1
     - 65.1
     - 22.6
     - 21.5
     - 1
     - 1
     - 3.9
   * - fast_hot_high
     - 100
     - plain
     - 65.0
     - 66.4
     - 10.1
     - 10.1
     - 1
     - 1
     - 6.7
   * - fast_hot_high
     - 100
     - bond
     - 66.0
     - 67.2
     - 16.5
     - 15.3
     - 3
     - 3
     - 5.5, 25.6, 51.3
   * - ss_bcs
     - 40
     - plain
     - 67.6
     - 68.3
     - 17.1
     - 16.8
     - 1
     - 1
     - 4.1
   * - ss_bcs
     - 40
     - bond
     - 49.0
     - 46.9
     - 11.8
     - 11.1
     - 3
     - 3
     - 3.8, 36.7, 63.6
   * - ss_bcs
     - 100
     - plain
     - 74.6
     - 75.1
     - 15.7
     - 15.4
     - 1
     - 1
     - 4.5
   * - ss_bcs
     - 100
     - bond
     - 32.3
     - 29.6
     - 7.2
     - 6.6
     - 3
     - 3
     - 4.1, 34.3, 62.2
   * - ff_wcs
     - 40
     - plain
     - 70.9
     - 72.0
     - 14.2
     - 14.1
     - 1
     - 1
     - 5.5
   * - ff_wcs
     - 40
     - bond
     - 49.7
     - 50.0
     - 12.3
     - 11.8
     - 3
     - 3
     - 4.8, 31.3, 61.3
   * - ff_wcs
     - 100
     - plain
     - 66.8
     - 68.3
     - 9.4
     - 9.3
     - 1
     - 1
     - 9.0
   * - ff_wcs
     - 100
     - bond
     - 24.5
     - 23.2
     - 7.2
     - 6.4
     - 3
     - 3
     - 6.6, 24.1, 72.5

Headroom at X and G
-------------------

X must cover what the follower needs over the three loads, and the amplifier's output range
must hold it with 50 mV to spare at each end. The same holds at G against the follower's own
range. Every condition is run at its own supply, and each corner again at the other end of
1.35 V to 1.6 V. The last two columns give the smallest drain voltage above saturation of any
device of the amplifier, the driver or the bias core, and which device that is.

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
     - 0.857 to 1.043
     - 0.356 to 1.231
     - 0.524 to 0.682
     - 0.124 to 0.871
     - 188
     - 10
     - MA6
   * - slow
     - 1.35
     - 0.517 to 0.828
     - 0.385 to 1.032
     - 0.215 to 0.480
     - 0.141 to 0.683
     - 74
     - 15
     - MA6
   * - fast
     - 1.6
     - 1.023 to 1.179
     - 0.329 to 1.387
     - 0.680 to 0.814
     - 0.106 to 1.022
     - 208
     - 6
     - MA6
   * - slow_cold
     - 1.35
     - 0.581 to 0.814
     - 0.391 to 1.147
     - 0.197 to 0.400
     - 0.107 to 0.732
     - 90
     - 3
     - MA6
   * - fast_hot
     - 1.35
     - 0.621 to 0.903
     - 0.330 to 1.019
     - 0.387 to 0.627
     - 0.142 to 0.744
     - 117
     - 7
     - MF5
   * - fast_hot_high
     - 1.6
     - 1.020 to 1.209
     - 0.330 to 1.267
     - 0.743 to 0.904
     - 0.142 to 0.962
     - 58
     - 13
     - MF5
   * - ss_bcs
     - 1.35
     - 0.588 to 0.822
     - 0.403 to 1.139
     - 0.197 to 0.400
     - 0.109 to 0.717
     - 88
     - 1
     - MA6
   * - ff_wcs
     - 1.6
     - 1.016 to 1.171
     - 0.318 to 1.394
     - 0.680 to 0.814
     - 0.104 to 1.037
     - 223
     - 7
     - MA6
   * - tt at 1.35 V
     - 1.35
     - 0.595 to 0.854
     - 0.356 to 1.082
     - 0.290 to 0.512
     - 0.124 to 0.740
     - 167
     - 9
     - MA6
   * - tt at 1.6 V
     - 1.6
     - 0.978 to 1.155
     - 0.357 to 1.330
     - 0.634 to 0.785
     - 0.124 to 0.960
     - 175
     - 11
     - MA6
   * - slow at 1.6 V
     - 1.6
     - 0.940 to 1.140
     - 0.385 to 1.279
     - 0.591 to 0.760
     - 0.141 to 0.899
     - 139
     - 17
     - MA6
   * - fast at 1.35 V
     - 1.35
     - 0.673 to 0.887
     - 0.329 to 1.139
     - 0.362 to 0.547
     - 0.106 to 0.800
     - 252
     - 4
     - MA6

Soft start and VREF detector
----------------------------

The floor on X starts at the off level and ramps down at a current of tens of nA from NB into
C_R. The release time is until the floor passes the lowest X of every condition and load
(0.517 V); the plan asks for 20 to 40 us at the specification's corners.

Once the floor has fallen, VR rests on a follower (MR4) whose gate VH sits at VIN / 2 on a ladder
of four equal lv PMOS devices. That bottom must stay at or above VIN - 1.2 V, so that MC1's
gate-drain stays within the thin-oxide limit, and low enough that MC1 is off at the lowest X of
its condition. Both come from kit operating points of the soft start with X held there.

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
     - Over VIN - 1.2 V (mV)
     - MC1 into X (nA)
     - Rising trip (V)
     - Falling trip (V)
     - VIN to resolve (V)
     - Current from VREF (pA)
   * - tt
     - 30.8
     - 30.0
     - 1.094
     - 0.489
     - 189
     - -0.00
     - 0.453
     - 0.384
     - 0.976
     - 0.96
   * - slow
     - 27.3
     - 27.6
     - 0.940
     - 0.436
     - 286
     - 0.34
     - 0.542
     - 0.459
     - 1.101
     - 0.39
   * - fast
     - 37.8
     - 25.8
     - 1.199
     - 0.526
     - 126
     - -0.00
     - 0.354
     - 0.300
     - 0.830
     - 2.10
   * - slow_cold
     - 18.9
     - 34.0
     - 0.878
     - 0.428
     - 278
     - -0.00
     - 0.336
     - 0.285
     - 0.897
     - 0.26
   * - fast_hot
     - 46.0
     - 15.9
     - 1.028
     - 0.460
     - 310
     - 0.60
     - 0.567
     - 0.480
     - 1.044
     - 4.81
   * - fast_hot_high
     - 46.1
     - 23.1
     - 1.257
     - 0.563
     - 163
     - -0.01
     - 0.570
     - 0.483
     - 1.047
     - 4.82
   * - ss_bcs
     - 23.0
     - 22.5
     - 0.869
     - 0.428
     - 278
     - -0.00
     - 0.349
     - 0.296
     - 0.924
     - 0.29
   * - ff_wcs
     - 31.8
     - 37.6
     - 1.208
     - 0.528
     - 128
     - -0.00
     - 0.341
     - 0.289
     - 0.803
     - 2.06

For a start with the reference already up, VOUT lags the pass current by the load's time constant
and the loop answers in about 1 / (2 pi f_u). The excess charge gives the overshoot estimate
below, at the worse of the 30 Ohm and 12 Ohm loads. It is highest at fast_hot_high, which is where the
late-reference startup row will run.

.. list-table::
   :header-rows: 1

   * - Condition
     - Load
     - Overshoot (mV)
     - Pass current rise (mA/us)
   * - tt
     - 30 Ohm
     - 5.8
     - 5.45
   * - slow
     - 30 Ohm
     - 4.7
     - 3.12
   * - fast
     - 30 Ohm
     - 7.9
     - 8.67
   * - slow_cold
     - 30 Ohm
     - 3.2
     - 2.80
   * - fast_hot
     - 30 Ohm
     - 9.7
     - 6.84
   * - fast_hot_high
     - 30 Ohm
     - 9.8
     - 8.57
   * - ss_bcs
     - 30 Ohm
     - 4.9
     - 4.14
   * - ff_wcs
     - 30 Ohm
     - 5.2
     - 6.01

Budgets
-------

Quiescent current is what VIN draws less the load: every bias unit at its condition's current,
the divider and the start-up branch. The second column adds three sigma of the bias unit's own
mismatch, from the threshold mismatch of MB1 and MB2 and of MB3 and MB4, which moves every copy
of the unit together.

.. list-table::
   :header-rows: 1

   * - Condition
     - Iq (uA)
     - Iq, unit 3 sigma high (uA)
   * - tt
     - 196.3
     - 208.4
   * - slow
     - 187.0
     - 196.7
   * - fast
     - 209.9
     - 226.7
   * - slow_cold
     - 178.4
     - 193.4
   * - fast_hot
     - 232.6
     - 244.0
   * - fast_hot_high
     - 235.7
     - 247.2
   * - ss_bcs
     - 208.4
     - 225.1
   * - ff_wcs
     - 179.9
     - 195.0

The offset is the input-referred sigma at tt from the kit's Pelgrom figures, the pair and the
mirror and folding sources referred through their gm.

.. list-table::
   :header-rows: 1

   * - Part
     - Sigma (uV)
   * - total
     - 899
   * - pair
     - 714
   * - mirror
     - 322
   * - folding sources
     - 441

Every thin-oxide device must see at most 1.32 V between any two terminals, and its junctions at
most 12 V. The states are the three loads once the soft start's ramp is over, the late-reference
hold with VIN up and VREF at 0 V, VOUT at 0 V with the floor released and X at the amplifier's low
end (its mirror node N2), and an overload that holds VOUT at 1.0 V with X there too. The driver's
nets in the hold and the two low states come from kit operating points with X held. The table
gives the largest of each condition and state.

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
     - 1.011
     - 1.50
   * - tt, 70 mA
     - MC1
     - VGD
     - 1.011
     - 1.50
   * - tt, 100 mA
     - MC1
     - VGD
     - 1.011
     - 1.50
   * - tt, late reference
     - MA1
     - VGD
     - 1.009
     - 1.50
   * - tt, output low, floor device
     - MC1
     - VDS
     - 1.262
     - 1.50
   * - tt, output low
     - MR4
     - VDS
     - 1.011
     - 1.50
   * - tt, overload, floor device
     - MC1
     - VDS
     - 1.262
     - 1.50
   * - tt, overload
     - MR4
     - VDS
     - 1.011
     - 1.50
   * - slow, 40 mA
     - MN1
     - VDS
     - 0.971
     - 1.35
   * - slow, 70 mA
     - MN1
     - VDS
     - 0.974
     - 1.35
   * - slow, 100 mA
     - MN1
     - VDS
     - 0.978
     - 1.35
   * - slow, late reference
     - MN1
     - VDS
     - 0.971
     - 1.35
   * - slow, output low, floor device
     - MC1
     - VDS
     - 1.105
     - 1.35
   * - slow, output low
     - MN1
     - VDS
     - 0.978
     - 1.35
   * - slow, overload, floor device
     - MC1
     - VDS
     - 1.105
     - 1.35
   * - slow, overload
     - MN1
     - VDS
     - 0.978
     - 1.35
   * - fast, 40 mA
     - MC1
     - VGD
     - 1.074
     - 1.60
   * - fast, 70 mA
     - MC1
     - VGD
     - 1.074
     - 1.60
   * - fast, 100 mA
     - MC1
     - VGD
     - 1.074
     - 1.60
   * - fast, late reference
     - MP3
     - VDS
     - 1.124
     - 1.60
   * - fast, output low, floor device
     - MC1
     - VDS
     - 1.367
     - 1.60
   * - fast, output low
     - MR4
     - VDS
     - 1.074
     - 1.60
   * - fast, overload, floor device
     - MC1
     - VDS
     - 1.367
     - 1.60
   * - fast, overload
     - MR4
     - VDS
     - 1.074
     - 1.60
   * - slow_cold, 40 mA
     - MN1
     - VDS
     - 1.098
     - 1.35
   * - slow_cold, 70 mA
     - MN1
     - VDS
     - 1.100
     - 1.35
   * - slow_cold, 100 mA
     - MN1
     - VDS
     - 1.102
     - 1.35
   * - slow_cold, late reference
     - MN1
     - VDS
     - 1.098
     - 1.35
   * - slow_cold, output low, floor device
     - MC1
     - VDS
     - 1.053
     - 1.35
   * - slow_cold, output low
     - MN1
     - VDS
     - 1.102
     - 1.35
   * - slow_cold, overload, floor device
     - MC1
     - VDS
     - 1.053
     - 1.35
   * - slow_cold, overload
     - MN1
     - VDS
     - 1.102
     - 1.35
   * - fast_hot, 40 mA
     - MC1
     - VGD
     - 0.890
     - 1.35
   * - fast_hot, 70 mA
     - MC1
     - VGD
     - 0.890
     - 1.35
   * - fast_hot, 100 mA
     - MC1
     - VGD
     - 0.890
     - 1.35
   * - fast_hot, late reference
     - MA1
     - VGD
     - 1.018
     - 1.35
   * - fast_hot, output low, floor device
     - MC1
     - VDS
     - 1.154
     - 1.35
   * - fast_hot, output low
     - MA1
     - VGD
     - 1.018
     - 1.35
   * - fast_hot, overload, floor device
     - MC1
     - VDS
     - 1.154
     - 1.35
   * - fast_hot, overload
     - MR4
     - VDS
     - 0.890
     - 1.35
   * - fast_hot_high, 40 mA
     - MC1
     - VGD
     - 1.037
     - 1.60
   * - fast_hot_high, 70 mA
     - MC1
     - VGD
     - 1.037
     - 1.60
   * - fast_hot_high, 100 mA
     - MC1
     - VGD
     - 1.037
     - 1.60
   * - fast_hot_high, late reference
     - MA1
     - VGD
     - 1.268
     - 1.60
   * - fast_hot_high, output low, floor device
     - MC1
     - VDS
     - 1.292
     - 1.60
   * - fast_hot_high, output low
     - MA1
     - VGD
     - 1.268
     - 1.60
   * - fast_hot_high, overload, floor device
     - MC1
     - VDS
     - 1.292
     - 1.60
   * - fast_hot_high, overload
     - MR4
     - VDS
     - 1.037
     - 1.60
   * - ss_bcs, 40 mA
     - MN1
     - VDS
     - 1.118
     - 1.35
   * - ss_bcs, 70 mA
     - MN1
     - VDS
     - 1.120
     - 1.35
   * - ss_bcs, 100 mA
     - MN1
     - VDS
     - 1.123
     - 1.35
   * - ss_bcs, late reference
     - MN1
     - VDS
     - 1.118
     - 1.35
   * - ss_bcs, output low, floor device
     - MC1
     - VDS
     - 1.044
     - 1.35
   * - ss_bcs, output low
     - MN1
     - VDS
     - 1.123
     - 1.35
   * - ss_bcs, overload, floor device
     - MC1
     - VDS
     - 1.044
     - 1.35
   * - ss_bcs, overload
     - MN1
     - VDS
     - 1.123
     - 1.35
   * - ff_wcs, 40 mA
     - MC1
     - VGD
     - 1.072
     - 1.60
   * - ff_wcs, 70 mA
     - MC1
     - VGD
     - 1.072
     - 1.60
   * - ff_wcs, 100 mA
     - MC1
     - VGD
     - 1.072
     - 1.60
   * - ff_wcs, late reference
     - MP3
     - VDS
     - 1.151
     - 1.60
   * - ff_wcs, output low, floor device
     - MC1
     - VDS
     - 1.375
     - 1.60
   * - ff_wcs, output low
     - MA1
     - VGD
     - 1.074
     - 1.60
   * - ff_wcs, overload, floor device
     - MC1
     - VDS
     - 1.375
     - 1.60
   * - ff_wcs, overload
     - MR4
     - VDS
     - 1.072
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
     - 758
   * - C_R
     - 2,660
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
     - 178
   * - R_TH
     - 406
   * - R_DET
     - 261
   * - R_B
     - 270
   * - device rows
     - 15,933

That is 52,967 um2 of blocks and 60,912 um2 with packing, against
the 40,000 um2 stretch row, which is therefore not met. The changes below would save the
figures given (packing included), and together they leave 56,621 um2.

.. list-table::
   :header-rows: 1

   * - Change
     - Saving (um2)
   * - C_R at a third of the ramp current
     - 1,642
   * - packing and routing at 10 % instead of 15 %
     - 2,648

The rest would have to come from the device rows, the largest item that no limit fixes. They
hold 2,728 um2 of gate inside 18,323 um2 with
packing, so rings shared by all devices of a block would have to save 16,621 um2 of that,
91 % of their area. We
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
     - 103.3 mV
     - slow
     - <= 150
     - pass
   * - dropout_quarter_width
     - dropout at 70 mA of a quarter of the array, highest corner
     - 349 mV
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
     - MB19
     - <= 10
     - pass
   * - finger_minimum_length
     - channel length less the kit's minimum for the device
     - 0 um
     - MB21
     - >= 0
     - pass
   * - gate_pole
     - follower's lower pole with the pass gate
     - 70.32 MHz
     - slow, 100 mA
     - >= 60
     - pass
   * - rs_pole
     - R_S against the capacitance at X
     - 60.33 MHz
     - slow, 100 mA
     - >= 60
     - pass
   * - phase_margin
     - worst over every unity-gain crossing, with 10 degrees for extraction and mismatch
     - 64.44 deg
     - fast_hot_high, 40 mA
     - >= 60
     - pass
   * - loop_model_phase
     - study's phase margin less the kit loop's, either way
     - 1.537 deg
     - ff_wcs, 100 mA
     - <= 3
     - pass
   * - loop_model_gain
     - study's gain margin less the kit loop's, either way
     - 0.2988 dB
     - ss_bcs, 40 mA
     - <= 1
     - pass
   * - phase_margin_cc_tenth
     - with C_C at a tenth, at the specification's corners
     - 32.77 deg
     - slow, 100 mA
     - <= 40
     - pass
   * - psrr_10k
     - VIN to VOUT at 10 kHz, full small-signal model
     - 49.67 dB
     - slow, 100 mA
     - >= 46
     - pass
   * - load_step
     - dI / (2 pi f_u C_L) for 14.5 mA
     - 7.205 mV
     - slow, 40 mA
     - <= 10
     - pass
   * - quiescent_tt
     - VIN current less the load at tt
     - 196.3 uA
     - tt
     - <= 200
     - pass
   * - quiescent
     - VIN current less the load at every corner and crossing
     - 235.7 uA
     - fast_hot_high
     - <= 250
     - pass
   * - headroom
     - spare of the X and G ranges, at both ends of the input range
     - 0.05771 V
     - fast_hot_high
     - >= 0.05
     - pass
   * - saturation
     - drain voltage less saturation voltage, tightest amplifier device
     - 0.001001 V
     - ss_bcs
     - >= 0
     - pass
   * - thin_oxide
     - largest gate-source, gate-drain or drain-source voltage of a thin-oxide device
     - 1.268 V
     - fast_hot_high, late reference
     - <= 1.32
     - pass
   * - junction
     - largest junction voltage of a thin-oxide device
     - 1.6 V
     - fast, 40 mA
     - <= 12
     - pass
   * - slew
     - the sink alone moves the whole gate capacitance by 60 mV
     - 28.61 ns
     - slow, 100 mA
     - <= 30
     - pass
   * - ramp_bottom
     - VR once the ramp is over, less VIN - 1.2 V
     - 0.1257 V
     - fast
     - >= 0
     - pass
   * - clamp_leak
     - MC1's current into X once the ramp is over, X at its lowest
     - 0.6034 nA
     - fast_hot
     - <= 10
     - pass
   * - quiescent_mismatch
     - quiescent current with the bias unit 3 sigma high
     - 247.2 uA
     - fast_hot_high
     - <= 250
     - pass
   * - ramp_short
     - floor's release past the lowest X
     - 25.79 us
     - fast
     - >= 20
     - pass
   * - ramp_long
     - floor's release past the lowest X
     - 30.01 us
     - tt
     - <= 40
     - pass
   * - detector_trip
     - rising trip of the VREF detector
     - 0.5697 V
     - fast_hot_high
     - <= 0.587
     - pass
   * - detector_hysteresis
     - rising less falling trip
     - 0.05141 V
     - slow_cold
     - >= 0.03
     - pass
   * - detector_tail
     - comparator tail's headroom at the rising trip
     - 0.2492 V
     - slow
     - >= 0
     - pass
   * - offset
     - input-referred sigma of the amplifier at tt
     - 899 uV
     - tt
     - <= 1500
     - pass
   * - bias_startup
     - start-up release over pull-up, with the bias running
     - 4.143
     - ff_wcs
     - >= 3
     - pass
   * - area
     - regulator area from the primitives with packing
     - 6.091e+04 um2
     - all blocks
     - <= 4e+04
     - fail (stretch)
   * - gain_margin
     - worst over every -180 degree crossing
     - 9.446 dB
     - all loads
     - >= 10
     - fail (stretch)
   * - floor_device_output_low
     - MC1's largest terminal voltage with VOUT low (open, tests/misses.md)
     - 1.375 V
     - ff_wcs, output low
     - <= 1.32
     - fail (stretch)
   * - phase_margin_bondwire
     - kit loop with bond wire and ESL, worst over every crossing
     - 22.5 deg
     - fast, 100 mA
     - >= 45
     - fail (stretch)

What the study leaves out
-------------------------

The study is a set of operating points and a linear model, not a simulation of the drawn
circuit. The bias core, the driver and the soft start's settled state are kit operating points
of their own netlists, with ideal currents standing in for the bias lines they take. The
amplifier is still built from single-device curves at estimated node voltages, each inner node
carries a 5 fF wiring allowance until extraction replaces it, the boosters' and the detector's
logic are estimated from single devices, and the device rows' areas come from ring cells. The
soft start's release at the crossings (it is shorter than 20 us at fast_hot) and the
large-signal start-up are left to the regulator's benches. The second simulations in the tests
compare one point of each kind of figure with ngspice.
