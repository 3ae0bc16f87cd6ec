Design review
=============

The plan's review found eight cases in which the library or the regulator, as
planned, would fail or would let a fault pass unseen. The table below gives
each case with the fix we made and the test or sign-off run that covers it.

So far the library core and every primitive of the first release are built:
the guard rings, the pass array, the cascoded mirror, the common-centroid
pair, the MIM array, the rppd string, the device row and our own ring check.
The regulator's sizing study is done as well (``doc/ldo_sizing.rst``). The
runs made are the sign-off of the nineteen primitive cells and the five
example cells of the README (drc, lvs, pex, the bench of every primitive row
and the guard-ring fault), ``make ringcheck``, ``make sizing`` and the pytest
suite. Every sizing figure quoted
below comes from ``make sizing``. The regulator itself is not built, so many
rows are still covered in part by parts that do not exist yet. Each of those
parts is held by its row in ``signoff/pending``, named in the table.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PSRR at 10 kHz at the slow corner and 100 mA. The pass device is in
       its linear region there (0.13 V across it), so VIN ripple reaches VOUT
       through gds as well as gm. With C_C to VSS the hand figure is 36 to
       41 dB, where we had taken 45 dB from the loop gain alone.
     - high
     - C_C is returned to VIN, so G follows part of the ripple. C_C is about
       4 pF with the zero at f_u / 4, and the bias is constant-gm. The sizing
       script evaluates the full PSRR expression at slow and at the fast, hot,
       low-supply crossing and fails below 46 dB.
     - The sizing study's ``psrr_10k`` check evaluates the closed loop at
       every corner, crossing and load and fails below 46 dB. The worst is
       49.4 dB at slow and 100 mA, and the fast, hot, low-supply crossing
       gives 54.8 dB. ``tests/test_sizing_loop_ngspice.py::test_psrr_against_ngspice``
       runs the kit's pass device with its gate network in one ngspice AC run
       at slow and 100 mA and gets 49.4 dB as well, and a copy with the pass
       device's gds doubled falls outside its 2 dB band. Not built yet: the
       psrr bench and the crossing run (``unbuilt:cell/ldo``,
       ``unbuilt:study/crossings``).
   * - 2
     - Planted short in the divider. With single-unit segments, a short
       across one RF1 unit gives 1.1851 V and one across an RF2 unit
       1.2133 V. Both stay inside the 1.164 V to 1.236 V window at every
       corner, so neither output entry of the fault could ever fail.
     - high
     - The 38 and 43 units (ratio 0.88372) are kept and strapped into
       segments of four or five units. A shorted segment moves VOUT to
       1.126 V to 1.141 V (RF1) or 1.258 V to 1.274 V (RF2). The planted
       fault shorts a five-unit RF1 segment. A single-unit short is caught
       by LVS only and is listed as a known miss.
     - ``tests/test_divider_shorts.py`` takes the segments of the signed-off
       ``rppd_divider`` (RF1 as 5, 5, 5, 4, 4, 5, 5, 5 units, RF2 as 5, 5, 5,
       5, 4, 4, 5, 5, 5) and computes VOUT for every single-segment short:
       1.1259 V or 1.1407 V for RF1 and 1.2740 V or 1.2577 V for RF2, each
       at least 10 mV outside the window. Its single-unit case stays inside
       (1.1851 V and 1.2133 V), and trial lvs runs showed that signoff's lvs
       does not catch it either, so it is listed in ``tests/misses.md`` as
       caught by no check. The sizing study tabulates the same shorts from
       the kit's rppd model (``divider_segment_short``, 21.7 mV outside at
       the nearest, RF2's fifth segment), and ``tests/test_divider_shorts.py``
       now takes its figures from the study's divider module.
       ``tests/test_sizing_bias_divider.py`` compares the study's VOUT at tt
       (1.20001 V) with an operating point of the drawn string
       (1.20002 V). Not built yet: the divider fault's lvs and
       spec:vout_lo entries (``unbuilt:fault/divider_short_lvs``,
       ``unbuilt:fault/divider_short_vout``).
   * - 3
     - Quiescent current at the fast corner. A bias set by VGS/R rises by
       1.18 to 1.22 there, which takes a 216 uA tt budget to 254 to 263 uA
       against the 250 uA limit. At the slow, cold crossing with bcs
       passives it reaches about 320 uA.
     - high
     - Constant-gm bias, which moves by 0.88 to 1.09 over the corners. The tt
       budget is at most 200 uA, and the sizing script tabulates Iq at every
       corner and crossing.
     - The sizing study's ``quiescent_tt`` and ``quiescent`` checks give
       172.8 uA at tt and 232.1 uA at the highest, the fast, hot crossing.
       ``tests/test_sizing_bias_divider.py`` runs an operating point of the
       bias cell with its start-up at fast: 4.637 uA through R_B against the
       study's 4.594 uA, and the study's Iq of 160.1 uA against 161.5 uA
       built from the operating point, both inside 3 %. Not built yet: the
       iq bench at fast and the crossing runs (``unbuilt:cell/ldo``,
       ``unbuilt:study/crossings``).
   * - 4
     - Gate drive at fast, 1.6 V and 40 mA. X had to reach 1.35 V against a
       1.30 V ceiling at the folded cascode output. An NMOS super source
       follower with its shunt to VSS cannot hold G above about 0.6 V, so
       VOUT rises at light load.
     - medium
     - The shunt is a PMOS from VIN to G. The light-load gate level is taken
       from the pass-device model at each corner. The follower's sink is
       sized to move 45 pF by 60 mV in 30 ns.
     - The sizing study's headroom table holds X and G at every corner and
       crossing and at both ends of the input range, with 63 mV to spare at
       the tightest (slow, 1.35 V) against the 50 mV that the ``headroom``
       check asks. Its ``slew`` check leaves the sink 12.6 uA above the need
       at the tightest (fast, 100 mA). ``tests/test_sizing_checks.py`` drives
       both checks past their limits. Not built yet: the dc bench at tt and
       fast, 40 mA, printing G and X, and the load step at slow
       (``unbuilt:cell/ldo``).
   * - 5
     - Thin-oxide stress rule. Counting every terminal pair flags the lv input
       pair's drain-to-bulk voltage (1.35 V to 1.45 V) in every tt and fast
       run, and an hv pair cannot work at 0.637 V common mode. A DC-only check
       also misses start-up, where the pair's VGD approaches 1.45 V while the
       soft start holds its gates near 0 V.
     - medium
     - The rule limits \|VGS\|, \|VGD\| and \|VDS\| to 1.32 V and judges
       junctions against their 12 V rating. ``garprim.soa`` takes the maximum
       over time in the startup, loadstep and dropout transients as well as
       over the DC points.
     - The sizing study applies the rule at its DC points, the
       late-reference state included (``thin_oxide``: 1.282 V at the
       highest, MC1's VGD at ff_wcs and 40 mA). Not built yet: the soa tests
       (VDB of 1.45 V with VGD of 0.8 V passes, VGD of 1.35 V fails, with the
       terminals given in both orders) and soa on the fast start-up
       transient (``unbuilt:check/soa``, ``unbuilt:cell/ldo``).
   * - 6
     - The own ring check passes a readable GDS in which it recognises no
       device, such as an empty top cell or a GDS read with a wrong device
       layer number. Garbled input then gives a silent pass.
     - medium
     - The check fails when the number of recognised devices is zero or
       differs from the cell's netlist, and when a cell with devices has no
       ring.
     - ``garprim.ringcheck`` reads the GDS with the klayout module. It fails
       when it finds no device (MOS gate, MIM unit or rppd body), when its
       count for any device model differs from the cell's netlist, and when
       a cell with devices has no tap ring at all. Its tests in
       ``tests/test_ringcheck.py`` cover an empty top cell, Activ written to
       another layer number, devices drawn without their rings, a truncated
       GDS, a netlist one finger short or over, and a garbled or missing
       netlist, and each of these fails. ``tests/test_ringcheck_passive.py``
       does the same for a MIM array and an rppd string with MIM or PolyRes
       written to another layer number, no ring, and untied end dummies. The
       planted fault ``guard_ring_deleted`` removes the pass array's p+ tap
       ring, and ``signoff run`` reports it caught by ``make ringcheck``.
   * - 7
     - CI time on two cores. About 156 simulations of the extracted
       regulator, four extractions of 2 to 3 minutes and nine transients over
       2,000 pass fingers leave about 24 s for each simulation inside
       60 minutes.
     - high (estimate)
     - The divider fault has one output entry. The 40 mismatch samples are
       operating points at the two ends of the load range. The pass array
       has at most about 1,000 fingers. The sign-off run is timed once on two
       cores and the times go into the budget table.
     - Withdrawn with the second round (case 10), because 1,000 fingers
       needed 20 um fingers outside the kit's device range. The pass array is
       now 2,000 fingers of 10 um at L = 0.4 um in ten rows. ``signoff
       extract`` of it alone, on one core, took 175 s, and its extracted
       netlist holds 2,020 devices (the dummies included) and 54,365 wiring
       resistors. The whole ``signoff run`` of the fifteen primitive cells,
       held to two cores with taskset, took 261 s of wall time. signoff
       reported 44 s for drc, 49 s for lvs, 202 s for pex and 245 s for the
       benches, which overlap. Earlier runs with the
       1,000-finger array took 95 s (two pass arrays), 130 s (with the
       mirrors) and 120 s (eleven cells). Not built yet: the timed sign-off
       run of the whole regulator on two cores, recorded in the regulator's
       datasheet (``unbuilt:cell/ldo``).
   * - 8
     - Area (stretch row). An 8 pF C_C is 53 units of 10 um, 88 with the
       dummy ring, about 9,900 um2 against the 5,300 um2 we had planned. The
       regulator then exceeds 40,000 um2 before routing.
     - medium (stretch row)
     - C_C is about 4 pF after fix 1. The sizing script computes the area
       from the drawn primitives with their rings. The pole of R_S against
       the parasitic capacitance at X is kept above 60 MHz.
     - ``capmim_cc`` draws 4.0 pF as 8 by 8 used units of 6.4 um in a ring of
       36 dummies, 6,028 um2 with its tap ring against the 6,300 um2 budget.
       ``tests/test_capmim.py`` compares its footprint with a hand figure of
       units, gaps and rings. The sizing study needs 4.0 pF (8 by 8 units of
       6.4 um, the array of ``capmim_cc``) and puts the R_S pole at 82.1 MHz
       at the lowest. Not built
       yet: the stb bench (``unbuilt:cell/ldo``).

Watched figures
---------------

Two figures of the plan's review hold with little margin and are watched
rather than fixed. The plan's review put the load step at slow and 100 mA at
7 to 9 mV against the 10 mV limit. The sizing study's estimate is 7.44 mV at
the worst (slow, 40 mA) and 7.39 mV at slow and 100 mA, and the loadstep bench at slow
will show the real figure (``unbuilt:cell/ldo``). The phase margin with C_C
at a tenth was 43 to 47 degrees with an 8 pF C_C, too close to the 50 degree
limit for the planted fault to fail reliably. With the study's 4.0 pF it is
35.0 degrees at the highest of the specification's corners, so the fault
should fail clearly. The ``comp_cap_tenth`` fault will show it
(``unbuilt:fault/comp_cap_tenth``).

Second review of the plan
-------------------------

A second review read the plan and the specification only, and nothing was
simulated for it. Both of its cases concern the regulator, which is not built
yet, so each one is entered as a rule for the regulator's design and held by
the pending row ``unbuilt:cell/ldo``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 34 26

   * - No.
     - Failing case
     - Rule for the regulator
     - Covered by
   * - 1
     - Late reference. VIN reaches 1.6 V and VREF arrives 50 us later, after
       the soft-start ramp of about 30 us has ended. Nothing then limits the
       loop, and VOUT can overshoot towards VIN against the 1.26 V peak
       limit. Meanwhile the lv input pair has its gates at 0 V and a VGD
       near 1.45 V, above the 1.32 V thin-oxide limit.
     - The ramp capacitor is held discharged until both VIN and VREF are up.
       The input pair is protected by hv cascodes. The startup and stress
       runs add a start with late VREF and a quick VIN off-and-on.
     - Not built yet: the startup bench and ``garprim.soa`` on those two
       transients (``unbuilt:cell/ldo``).
   * - 2
     - Phase margin with the bond wire. With 1.5 nH in series with 100 nF at
       100 mA, the loop gain first crosses one near 6 MHz with about
       70 degrees. Above the series resonance at 13 MHz the load turns
       inductive, and the loop gain rises above one again near 100 MHz,
       where poles that the plan does not budget decide the margin. A
       measurement at the first crossing would pass regardless.
     - Every phase margin (pm_deg and pm_bond_deg) is the worst over all
       unity-gain crossings of the loop gain. The load-step bench runs once
       with the bond wire and ESL and fails on sustained ringing.
     - Not built yet: the stb bench and the load-step run with the bond
       wire (``unbuilt:cell/ldo``).

Second round: review of what landed
-----------------------------------

A further review of the plan's changes after the first landings moved the pass
array to 2,000 fingers of 10 um, because the kit's device check refuses the
20 um fingers of the first arrays and the Process Specification
characterises the device at 10 um. Fix 7 above (at most about 1,000 pass
fingers) is withdrawn with it, and its budget is replaced by case 10. All four
cases concern the regulator, which is not built yet, and each is held by a
pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - VREF detector on the filtered reference. While the ramp is held at
       0 V, the clamp pulls the filter's middle node to about 0.32 V, so a
       detector there never trips and the ramp never starts.
     - high
     - The detector senses the VREF port ahead of the first 50 kOhm, through
       its own RC and with hysteresis.
     - The sizing study gives the rising and falling trips as 0.505 V and
       0.429 V at slow and 0.371 V and 0.314 V at fast, and the hold draws
       under 5 pA from VREF. Its ``detector_trip`` and
       ``detector_hysteresis`` checks are driven past their limits in
       ``tests/test_sizing_checks.py``. The study picks fast_hot as the
       corner of the late-reference startup row. Not built yet: that row
       (``unbuilt:cell/ldo``).
   * - 10
     - CI time. With the 2,000-finger array, every deck of the plan and the
       faults with their extractions come to 70 to 80 minutes on two cores.
     - high
     - Extracted runs start from a nodeset, each deck sweeps its loads in one
       run, KLU where it is faster, faults budgeted at 20 minutes.
     - The primitives' share is measured: see case 7. Not built yet: the
       timed sign-off run of the regulator (``unbuilt:cell/ldo``).
   * - 11
     - Divider fault voided. Under a layout fault only nets labelled in the
       top cell can be probed, so the dc bench's probes of G and X void every
       run of the shorted copy.
     - high
     - Every inner net that a bench probes is labelled on metal in the
       regulator's top cell.
     - Not built yet: the regulator's layout and the fault's spec:vout_lo
       entry (``unbuilt:cell/ldo``, ``unbuilt:fault/divider_short_vout``).
   * - 12
     - Area. With the VREF detector and the hv cascodes the blocks come to
       about 38,800 um2, and packing and routing add 10 to 15 %.
     - medium (stretch row)
     - The sizing script computes the area with a packing factor and names
       what would bring it under 40,000 um2.
     - The sizing study finds 46,076 um2 of primitives with their rings and
       52,988 um2 with 15 % for packing and routing, so the stretch row is
       not met. Its note names what would save most: C_R at a third of the
       ramp current, 10 % for packing, and rings shared by the single
       devices of a block, which waits for the blocks' layout. The
       first two save 3,922 um2 and leave 49,065 um2, so the shared rings
       would have to save the other 9,065 um2, 87 % of the 10,426 um2 that
       the device rows take with packing. We expect the row to stay unmet.
       The pass array can't shrink, because 1,900 of its 2,000 fingers are
       needed to hold 1.2 V at slow and 100 mA and it is drawn in rows of
       200.

Third round: the primitives in their roles
------------------------------------------

A third review checked the benches as a circuit designer would and tried the
library as a new user would, from a chip project of their own. The cases
below are the ones that concern the primitives; the others (split cascode
gates, the detector's comparator, the pass device's gate condition) belong to
the regulator and wait for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Amplifier offset. The mirror row is systematic only. With the kit's
       mismatch the mirrors had copy-error sigmas of 3.0 % (bias), 4.1 %
       (fold) and 2.4 % (sink), and most of 30 samples exceeded 2 %.
     - high
     - The mirror bench prints each mirror's signed copy error at 0.9 V
       across its output, and three own rows hold its sigma over 30 samples
       to 2 %. The mirrors are resized: ``mirror_bias_p`` to 3.0 um by
       1.3 um fingers (287.5 um2 to 410.8 um2), ``mirror_fold_n`` to 2.0 um
       by 3.0 um (260.6 um2 to 525.4 um2) and ``mirror_sink_n`` to 0.5 um by
       4.0 um (259.6 um2 to 458.7 um2), areas as signoff's lvs reports them.
     - The rows read 1.05 %, 1.50 % and 1.15 % in ``make check``'s sign-off
       run, where 300 samples of the extracted cells read 1.30 %, 1.34 % and
       1.38 %. ``tests/test_mirror_sigma.py`` compares the fold mirror's row
       with a committed 300-sample run and with a Pelgrom figure from the
       kit's mismatch parameters (1.34 %). Not built yet: the amplifier's
       offset bench against the 1.5 mV budget (``unbuilt:cell/ldo``), and
       the sizing study's mirror under X, which is not yet the size of
       ``mirror_fold_n``.
   * - 17
     - A designer's own cells. A dotted or spaced output path broke every
       layout, a failed rebuild deleted the last good views, a bad name was
       refused after the layout was written, and only the signed-off cells
       could be built.
     - medium
     - The ``garprim`` command and ``garprim.write()`` build any legal set
       into a named folder. Names and parameters are checked first, every
       view is written into a temporary folder and moved into place at the
       end, and Magic gets only relative paths. The ring check is installed
       with the package.
     - ``tests/test_views.py`` and ``tests/test_cli.py``: dotted and spaced
       paths, rebuilds that fail without the kit, in Magic or in xschem and
       keep the old views, bad names that write nothing, garbled TOML files
       that fail with their file and line, and the README's example run as
       written. The five example cells in ``doc/example_cells.toml`` are
       signed off (drc, lvs, pex) and ring-checked with the rest.
   * - 21
     - One sigma row for all mirrors on a bench that prints three figures,
       or the sigma of the worst magnitude over a sweep, which reads 0.6 to
       1.0 of the true one.
     - high
     - One figure and one row for each mirror, the signed error at one
       point.
     - The three rows above. The test's bands (30 % for the 30-sample row,
       15 % between the 300-sample run and the Pelgrom figure) refuse a
       factor of 0.6 either way.
   * - 28
     - The datasheet omitted the VC that its copy errors need; a lower VC
       fails ``mirror_sink_n``.
     - low
     - The datasheet names each cascode's VC diode.
     - Nothing gates it; an uncommitted run.

The same user found 67 flags of Magic's own DRC on a signed-off mirror that
the kit's KLayout deck does not raise. Magic measures a via's enclosure from
the edge of the via tile, which we drew wider than its cuts. Every via tile is
now shrunk to its cuts, and every mirror, pair, ring cell, device row and pass
array is clean in Magic's full DRC as well (``tests/test_magic_drc.py``). The
MIM arrays and rppd strings keep flags of two Magic rules that the Layout
Rules don't ask for (``tests/misses.md``). The KLayout deck stays the
sign-off reference.

Fifth round: the sizing study
-----------------------------

A review of the sizing study with small ngspice decks of the kit's devices at the
study's sizes found five faults. Every figure in the last column comes from
``make sizing`` at this commit unless a test is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Phase margin with the kit's follower. The study's capacitances left out
       PSP's overlaps, so MF1's gate-drain overlap coupled D1's swing into X,
       and the kit-device loop gave 46.0 degrees at ff_wcs and 100 mA where the
       study printed 72.7.
     - high
     - Every device capacitance holds the overlaps, and the study stamps each
       device's whole charge matrix and its gate resistance. The driver comes
       from a kit sweep of its own netlist. MF1's drain sits under an lv NMOS
       cascode (MF5) whose gate VCF is made from replicas of MF2 and MF5, so it
       tracks D1 at every corner. A_mid is unchanged (R_S stays at 8 units).
     - ``loop_model_phase`` and ``loop_model_gain``: the study's model and the
       kit-device loop, broken in the sense line, differ by at most 1.5 degrees
       and 0.3 dB at every condition, 40 and 100 mA. The worst phase margin is
       64.4 degrees (fast_hot_high, 40 mA) against the 60 degrees that
       ``phase_margin`` now asks, and the R_S pole is 60.3 MHz. ``tests/test_sizing_overlaps.py`` compares
       the capacitances with an AC run; ``tests/test_sizing_loop_ngspice.py``
       compares one loop and PSRR and plants four errors. The gain margin (9.4
       dB) and the bond-wire margin (22.5 degrees) stay under their stretch
       rows (``tests/misses.md``).
   * - 24
     - Follower slew at slow and 100 mA: the sink's diode reference sat at VDS =
       VGS while the sink sat at G = 0.215 V, and the gate held 6.6 pF of overlap
       more than counted, so G fell 60 mV in 33.9 ns. The sink also scaled with
       the bias unit, which is 3.4 uA at slow_cold.
     - high
     - The sink is 76 fingers of 10 um by 2 um. Its reference MB6 has its drain
       held at G's level by MF11, a replica of MF1, and takes its current from a
       share of a unit and an lv PMOS on PB, so it stays between 76 uA and 112 uA
       at every condition.
     - ``slew`` at every condition and load: 28.6 ns at most (slow, 100 mA).
       ``tests/test_sizing_slew.py`` compares the estimate with a kit transient
       of the study's driver netlist and plants a sink at half and twice its
       current and a gate without its overlaps.
   * - 25
     - MC1's gate-drain once the floor has fallen: nothing stopped VR, which
       reached 0.146 V at fast (VGD 1.454 V).
     - high
     - VR rests on a follower (MR4) whose gate sits at VIN / 2 on a ladder of
       four equal lv PMOS devices, so VR settles between 0.428 V and 0.563 V.
     - ``ramp_bottom`` (125 mV over VIN - 1.2 V at the least, fast),
       ``clamp_leak`` (MC1's current into X at most 0.60 nA, fast_hot) and
       ``thin_oxide``. ``tests/test_sizing_softstart.py`` compares VR with a
       1 ms kit transient within 0.1 mV and shows the old soft start falling
       past the limit. With VOUT held low, MC1 still sees 1.375 V from drain to
       source at ff_wcs (``tests/misses.md``).
   * - 26
     - The shunt MF2 with VOUT at 0 V: G near 0 V put 1.49 V across MF2.
     - high
     - An hv PMOS guard (MF6) with its gate at VSS sits between MF2 and G, and
       the cascode of finding 23 holds MF1's drain. The stress table adds VOUT at
       0 V and an overload, with the driver's nets from kit operating points and
       X at the amplifier's low end.
     - ``thin_oxide`` over both states at every condition: the driver's worst is
       1.268 V (MA1 of the amplifier at fast_hot_high); MF2 stays under 1.0 V.
   * - 27
     - Quiescent current at ff, bcs, 1.6 V, 85 C, which the study did not run:
       about 252 uA, because the beta multiplier's unit rose 7.5 % with VIN and
       the sink sat above its reference.
     - medium
     - fast_hot_high joins the conditions and ``doc/crossings.rst``. The beta
       multiplier has hv PMOS cascodes and an lv NMOS cascode over MB2, so the
       unit rises 0.5 % from 1.35 V to 1.6 V. The driver's current is taken
       from its kit operating point.
     - ``quiescent``: 235.7 uA at fast_hot_high, 247.2 uA with the unit three
       sigma high (``quiescent_mismatch``), and 196.3 uA at tt
       (``quiescent_tt``). ``tests/test_sizing_bias_divider.py`` compares the
       unit at fast and fast_hot_high and its rise with VIN with kit decks.

Found while building
--------------------

The first pass arrays drew 20 um fingers, which the kit's own xschem device
check refuses. Both are now drawn in 10 um fingers, every MOS primitive
refuses a finger wider or longer than 10 um, and a test runs the kit's check
on every MOS device of every signed-off cell.

A random draw of twelve legal pass-array sets (seed 20261222, from the plan's
second review) showed three defects, each now a fixed case in
``tests/cases/passarray_sets.py``. Seven sets passed ``check()`` and then
raised in the strap sizing, so ``check()`` now runs the whole sizing of the
straps, plates and via stacks. When l is an odd multiple of 5 nm, the dummy
gates' contact pads shrank to 0.155 um under snapping, and the gates floated;
the pad is now drawn from a snapped centre, and a test walks l from 0.4 um to
2 um and checks every rectangle against its layer's minimum width. The via
stacks under the plates left Metal4 and Metal5 less than the end cap round
their cuts; ``garprim.layout.via_stack`` now sizes the stack to whole cut
pitches, from a model of Magic's cut arrays that ``tests/test_vias.py``
compares with the cuts Magic writes. ``passarray_oddl`` and
``passarray_stacks`` are signed off as regression cells for the last two. A
draw of sixteen sets with seed 20261223 then failed TM1.b once, where the
plate height was rounded up and the gap between the plates came out at
1.635 um. The plate is now rounded down, and after that the same sixteen sets
and a new draw of sixteen with seed 20261226 were clean in ``signoff run
--only drc,lvs`` and in the ring check, as were the ten fixed sets that build.

Each ring kind is now signed off around one small device (``guardring_ptap``
and ``guardring_nwell``). A draw of eight ring cells (seed 20261231) was clean
in drc and lvs, but seven failed our ring check: rings wider than 0.64 um
leave parts more than 0.24 um from their single row of contacts, and a width
that is an odd multiple of 5 nm let the contact row of one side snap away.
The smallest hv rings also failed TGO.f. ``guardring.tap_ring`` now refuses
all three, and the eight sets are fixed cases.

Random draws of legal mirror parameter sets went through ``signoff run --only
drc,lvs``: 12 sets with seed 20261222 and 16 with seed 20261223 (lengths drawn
on a log scale). One set failed Gat.a3, because ``check()`` took the hv NMOS
channel minimum from the hv PMOS rule (0.40 um against 0.45 um). The rule deck
now gives each device its own minimum, and the set is a fixed case that
``check()`` must refuse. A largest-finger case drawn for the fixed list then
failed M1.f, where a dummy's Metal1 block wider than 5 um faced the ring and
the other cascode strip across less than 0.6 um. After the first fix a draw of
16 sets with seed 20261224 was clean in drc and lvs, and after both another 16
with seed 20261225 were. The sets of that last draw and the fixed cases that
build also pass ``garprim.ringcheck``.

The three primitives added next (pair, MIM array, rppd string) each went
through a random draw of eight legal parameter sets with seed 20261224, and
all 24 sets were clean in ``signoff run --only drc,lvs``. The MIM sets were
run one at a time, because together they exceed the chip's recommended MIM
area (``tests/misses.md``). Two of each draw are
fixed cases in ``tests/cases``. The drawn divider comes to 240.6 kOhm, where
the plan took 210.6 kOhm, because each unit's share of the serpentine's bends
adds about 0.3 kOhm. The ratio, which is what the divider is for, is
unaffected.

