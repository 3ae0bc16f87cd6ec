# Known test misses

Test cases that fail and stay in, and weaknesses found by probing or reasoning that no test catches yet. None of these fails CI.

| case | what it shows | status |
|---|---|---|
| ring check: contact gap limit | `garprim.ringcheck` flags a ring stretch with more than 0.48 um between contacts. Magic leaves up to 0.455 um where the pass array's n+ tap strips meet its n-well ring (over l from 0.40 to 0.70 um), and one missing contact leaves 0.52 um, so the limit sits between two figures of today's geometry with 0.025 um and 0.04 um to spare. A wider ring with one contact column, or a strip whose contacts start farther from the ring, would be flagged although it is contacted as well as today's. `tests/test_ringcheck.py` pins both ends. | open; a limit taken from the rule deck would need the rings redrawn to a fixed contact pitch |
| ring check: what it does not look at | The ring's net is not checked, so a floating ring or one tied to the wrong supply passes. Neither are the Metal1 over the ring's contacts, whether the n-well ring shares the PMOS's well, or the latch-up distance. Only end fingers are checked for dummies, and a finger whose gate, source and drain share a signal net counts as one, as does one whose gate is on one of its diffusions beside an inner finger with another gate (see the diode-connected end finger below). A gate only partly under pSD, NWell or ThickGateOx is counted as lv or NMOS and shows only as a count mismatch. Counts are compared per model, so a wrong W or L is left to lvs. | open |
| ring check on passives: what it looks at | A MIM unit is MIM 36/0, and an rppd body is PolyRes 128/0 under SalBlock and pSD, so another resistor kind is not recognised and shows only as a count mismatch against the netlist. Units or bodies less than 3 um apart count as one array or string, so two arrays drawn closer are checked as one. Only the outermost MIM units and the first and last body of a string must be dummies, and a dummy is any unit whose two plates, or body whose two heads, share one net, whichever net that is. `tests/test_ringcheck_passive.py` pins the 3 um grouping limit. | open |
| divider: single-unit short | A short across one unit moves VOUT to 1.1851 V (RF1) or 1.2133 V (RF2), inside the 1.164 V to 1.236 V window, so no output row catches it (`tests/test_divider_shorts.py::test_single_unit_short_stays_inside`). signoff's lvs lets it through as well: after merging series resistors it allows bent resistors 1 % plus 2 w a bend, about 13 % on RF1. In trial lvs runs a schematic with one five-unit segment cut to four units, and one with a segment's l raised by 24 %, both matched the layout. Inside a segment the units are one poly serpentine with no metal on it, so the short can only come from a poly defect. | open; caught by no check |
| divider: sign of the systematic error | `tests/test_rppd_ratio.py` compares the nominal ratio error at tt (+0.0141 %) with a hand figure (+0.0149 %) in a 30 % band, so a reversed sign is caught only because the figure is not near zero by chance. The mean over the 30 sign-off samples can be held only to 3 sigma / sqrt(30). | open |
| rppd `.mag` view | Magic writes no EXTBlock, so `garprim.rppd.add_extblock` adds it to the GDS after Magic. The `.mag` in `build/mag` has none, and only the GDS is signed off. | open |
| pair offset: the fixed seeds | signoff draws its 30 samples with the same seeds in every run. Those seeds give 0.82 (EA pair) and 0.65 (comparator pair) of the Pelgrom estimate, where 300 samples come within 6 % of it (scratch `signoff sim --samples 300` runs), so both offset rows read low. `tests/test_diffpair_offset.py` accepts 0.6 to 1.4 of the estimate, which leaves the EA pair a small margin. The scaling with 1/sqrt(area) was seen once in a scratch run (2.19 for a quarter of the area) and is not repeated by a test. | open |
| pair offset: bench conditions | Both offset rows run at tt only, with the drains held at a fixed voltage by ideal sources, so mismatch of the folding sources and the real drain voltages are not covered. The EA pair's gm (0.26 mS to 0.40 mS) and tail voltage (0.32 V to 0.33 V) at slow and fast come from scratch runs. | open until the regulator's benches |
| pair ports | INP and INN are Metal1 pads inside the ring, capmim's TOP is reachable only from TopMetal2 above the array, and the ring cells' D and G are pads inside their rings. Nothing checks yet that the regulator's router can reach them. | open until the regulator's layout |
| MIM: perimeter counted twice | Magic's extraction adds 40 aF/um from the MIM edge to Metal5 as wiring, on top of the same term in the kit's model, which puts the cap_value figure 1.5 % (capmim_cc) and 2.6 % (capmim_filter) high. The hand-figure test includes the term, so it checks the figure against the tools, not against the silicon. Arrays of units near the 2 um minimum would exceed 15 % at slow for this reason although `capmim.check()` accepts them. | open |
| MIM: sign and samples | The bench prints the magnitude of the error, so its sign is not seen, and the cap_value row has no mismatch samples. | open |
| MIM: area over several cells | The recommended chip limit MIM.gR (174,800 um2) was found summed over every cell in one run: the eight random arrays together failed drc, and each passed alone. The signed-off arrays hold 4,096 um2 and 1,156 um2 of MIM, dummies included. | open |
| MIM: ring gap and budget | The 0.4 um from the dummies' tabs to the tap ring is no rule's figure. capmim_filter takes 2,098 um2 of the 2,500 um2 that the plan budgets for the filter and soft-start capacitors together. | open until the regulator's sizing |
| mirror bench: instance order | `tests/test_mirror_copy.py` takes each mirror's figure from `values.csv` by print order, because the table has no instance column. signoff writes equal values of one corner once, which would shift the order; the test then fails on the count, but the table itself would hold one figure fewer. | open |
| mirror bench: magnitude only | The bench prints the magnitude of the copy error, so the comparison test can catch a figure at twice or half the estimate, or taken at the wrong end of the sweep, but not a reversed sign of the error. | open |
| mirror bench: ideal bias | The bench feeds each reference and each cascode bias device from an ideal current source, so whether the regulator's real bias has the headroom is not checked. The fold mirror's VC is near 1.1 V at a 1.35 V supply. | open until the bias block is built |
| mirror_sink_n below 0.6 V | The locked row starts at 0.6 V across the output. Below it the lv sink's copy error grows to -1.2 % at 0.4 V (tt) and -3.2 % (slow), and -5.5 % and -11.1 % at 0.3 V, so it can't be the input pair's tail, whose node sits at 0.19 V to 0.34 V. The fold mirror reaches -2.1 % at 0.3 V at slow. Figures from schematic sweeps outside the bench, at the sizes that meet the sigma rows. | open; the tail source needs another arrangement |
| mirror stress | The sink's output cascode sees up to 1.29 V from drain to source in the fast-corner bench, with OUT at vdd (an operating point of the schematic outside the bench, at the old and the new sizes), close to the 1.32 V thin-oxide limit, with no check until the stress check exists. | open until the stress check (`unbuilt:check/soa`) |
| mirror sigma: one point, one corner, fixed seeds | The sigma rows take the copy error at 0.9 V across the output and at tt only, so matching at the ends of the output range and at slow and fast is not judged. The bench's cascode biases and references are ideal, so their own mismatch is left out. signoff's 30 seeds read 0.81 (bias), 1.11 (fold) and 0.83 (sink) of a 300-sample run, and only the fold mirror is compared with a long run and a Pelgrom estimate (`tests/test_mirror_sigma.py`, 30 % band for the 30-sample row). The estimate takes gm/Id from a diode-connected kit device, about 2 % above the bench's operating point, and leaves out the cascodes' mismatch. | open |
| pass array: spacing over the parameter range | `tests/test_passarray.py` walks l from 0.4 um to 2 um at three finger counts and checks every drawn rectangle against its layer's minimum width, but not spacing, notches or enclosure. Those are seen only by the kit's DRC on the fixed and drawn sets. The plates' TM1.b gap of 1.635 um, where the plate height was rounded up, was found that way by the draw with seed 20261223. | open |
| pass array: draw ranges | The random draws take at most 200 fingers, 8 rows and 40 mA, so the 2,000-finger, 150 mA array is checked only as itself. | open |
| via stacks: one box each | `garprim.layout.stack_span` models Magic's cut arrays box by box. Magic chooses the wider space of a large array on the merged via layer, so two stack boxes that touch would be spaced as one, which the model does not follow. No primitive draws touching stacks today. | open |
| ring width limit | Rings are held to 0.64 um because one row of contacts runs down the middle and our ring check flags any part of a ring more than 0.24 um from a contact. The limit comes from the ring check, not from the layout rules, and a wider ring would need a second contact row, which `tap_ring` does not draw. | open |
| hv ring ThickGateOx gap | In an hv n-well cell the gap between the n-well ring's ThickGateOx and the p+ ring's is 0.88 um against 0.86 um for TGO.e. It is set by `guardring.PTAP_GAP`, is the same at every ring width, and holds with 0.02 um to spare. | open |
| ring check: a ring without pSD | `tests/test_ringcell.py` removes the p+ ring's Activ and the ring check fails it. A ring with its Activ but without pSD is not tried. | open |
| sizing: the soft start at the crossings | The floor's release is checked against 20 us to 40 us at tt, slow and fast only, where the plan asks for it. At the crossings it comes to 16.2 us (fast_hot) and 37.6 us (ff_wcs), so at fast and hot the floor falls faster than the band, and no check sees it. Figures from `make sizing`. | open until the crossing runs (`unbuilt:study/crossings`) |
| sizing: C_C at a tenth at the crossings | `phase_margin_cc_tenth` holds 40 degrees at the specification's corners, where the planted fault runs. The crossings are tabulated (30.4 degrees at most, slow at 100 mA being the worst of all) but not checked. | open |
| sizing: what the study estimates | The bias core, the driver and the soft start's settled state are kit operating points of their own netlists, but the bias lines they take (PB, NB) come from diodes fed by ideal units, the amplifier is still built from single-device curves at estimated node voltages, each inner node carries a 5 fF wiring allowance, the boosters' and the detector's logic are estimated from single devices, and the single devices' areas come from one ring cell each. The kit loop holds the study's linear amplifier, so the amplifier's own poles above 10 MHz are checked by neither loop. The loop model is compared with the kit loop at 40 and 100 mA only, not at 70 mA. | open until the regulator's block benches |
| sizing: detector trip spread | The detector's threshold is a bias current in an rppd string, so it follows the bias's temperature law: the rising trip runs from 0.30 V (slow_cold) to 0.56 V (fast_hot) for 0.45 V at tt. The upper end is held below VREF less 50 mV by a check; a low trip only releases the hold earlier, which no check judges. | open until the detector bench |
| sizing: loop comparison with C_C halved | `tests/test_sizing_loop_ngspice.py` compares the study's loop model with a loop of the kit's driver and pass device at ff_wcs and 100 mA within 3 degrees and 1 dB. Its planted cases fall outside by 3.0 degrees (C_C halved, PM 6.0 degrees off), 1.1 dB (the pass device's overlaps left out, GM 2.1 dB off), 2.7 dB (MF1's overlaps left out, GM 3.7 dB off, PM only 1.6 degrees) and 14.8 degrees (the pass device's gm doubled). The pass device's overlaps shift the gain margin by little more than the band. | open |
| sizing: the floor device with VOUT low | With VOUT held at 0 V or 1.0 V and the floor released, X falls to the amplifier's low end, and MC1 (drain at VIN, source at X) sees 1.366 V from drain to source at fast and 1.375 V at ff_wcs against 1.32 V (1.289 V at fast_hot_high, 1.262 V at tt). The study prints it as `floor_device_output_low`, which does not fail the study; `thin_oxide` checks every other device in those states. Tried by reasoning with kit operating points: a higher bottom for VR only at 1.6 V (a ladder tap above VIN / 2 leaks more than 10 nA into X at slow and fast_hot, because the window closes to 0.575 to 0.578 of VIN), a clamp on X's low end from an hv PMOS diode off VIN (its drop spreads from 0.59 V to 0.85 V over the corners, more than the 0.19 V window), and a thick-oxide MC1 (its floor starts 60 mV below the highest X at fast_hot_high). | open; for the soft start's block |
| sizing: gain margin below the stretch row | The study's gain margin is 9.4 dB at ff_wcs and 100 mA (kit loop 9.3 dB), under the 10 dB stretch row, where the model before this repair printed 17.5 dB without the overlaps and the gate resistance. The -180 degree crossing sits near 27 MHz, where the follower peaks 4 to 6 dB. Tried with the kit loop: VCF held to VIN by 1 to 4 pF (8.1 dB at the old sink, but the bond-wire margin fell to 36 degrees), MF1 at two fingers (6.7 dB), MF4 at 0.5 um (1.8 to 4.4 dB), MF2 at eight fingers (4.2 dB), the drain-matched sink (9.3 dB), and MF1 back at four fingers for the R_S pole (9.4 dB). | open; stretch row |
| sizing: bond-wire margin | With 1 nH of bond wire and 0.5 nH of ESL the kit loop crosses unity three times at 100 mA at fast, ff_wcs, tt, slow_cold, ss_bcs and fast_hot_high, and the worst margin is 22.5 degrees (fast, 100 mA, third crossing near 82 MHz) against the 45 degree stretch row. With the old 14-unit sink it was 46.5 degrees at the same point and 34.9 degrees with the new sink and MF1 at eight fingers; the larger sink and its reference on BN3 raise the follower's peaking (up to 6.4 dB at slow_cold), and MF1 at four fingers moves the third crossing up. | open; stretch row |
| sizing: the pass device's drain admittance | At 1 MHz to 30 MHz the kit's 2,000-finger pass device shows a reactive drain current about 20 times what PSP's cdd and its junction give (142.8 pF against 7.4 pF at 1 MHz, fast), which the study's small-signal stamp leaves out. The drain sits 0.1 Ohm from the 100 nF load, and the loop model agrees with the kit loop within 1.5 degrees, so `tests/test_sizing_overlaps.py` compares only the pass device's gate capacitances. | open |
| sizing: quiescent mismatch estimate | `quiescent_mismatch` adds three sigma of the bias unit, from the threshold mismatch of MB1 and MB2 and of MB3 and MB4 (1.6 % at fast_hot_high), to the whole quiescent current. The sink's reference (MB5, MB24, MB6, MF11) and the copies' own mismatch are left out; the copies average over many devices, the reference does not. | open until the iq bench's samples |
| mos current: swapped source and drain | `tests/test_mos_current.py::test_planted_fault_is_refused` plants mos_lvn with its source and drain swapped, once on the device line of the netlist and once on the bench's instance line. Both copies carry 945.52 uA at tt, exactly the clean row's current, because the kit's device is symmetric and the bulk stays on the low rail, so the swap only renames the terminals. The hand comparison can't fail there, and both cases are marked xfail. In an even-finger row the swap changes nothing electrically, because every dummy has its gate and both diffusions on one net, whichever net that is, and signoff's lvs drops such dummies and lets source and drain trade places. In an odd-finger row a swap would turn the drain-end dummy on, but no signed-off row has an odd finger count. | open; no current figure at these voltages can see it |
| ring check: diode-connected end finger | `garprim.ringcheck.is_dummy` counts an end finger as a dummy when its gate is on one of its own diffusions and differs from the inner neighbour's gate, which is how the drain-end dummy of an odd-finger row is tied. The extractor names source and drain arbitrarily (in a three-finger test row the tied dummy's gate came out on its drain terminal), so the rule can't tell the outer diffusion from the inner one. A diode-connected end finger, its gate on the drain it shares with the row, next to a device with another gate therefore passes. `tests/test_ringcheck_mos.py::test_diode_connected_end_finger_passes` pins it. | open; the check would need each diffusion's place along the row |
| mos: DRC of the draw in the test | `tests/test_mos.py` runs the kit's DRC only on the sets whose rows are under 50 um, which are six edge sets and two of the 39 built draws (draw_20261224_12 and 20), because l drawn up to 10 um makes most rows hundreds of um long. The other draws were clean in one DRC run outside the test, so a change that breaks only long rows would go unseen by the tests. Only draw_20261224_01 is refused, by its single contact, and the stripe limit is reached only by the fixed edge sets. | open |
| Magic DRC: MIM.e on the MIM arrays | Magic's full DRC style flags capmim_cc 456 times and capmim_filter 296 times with "MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)", from its `cifmaxwidth metal6_spacing_to_mimcap` rule. Its template grows every TopMetal1 that it does not find joined to a MiM contact by 0.6 um and keeps what falls on the MIM, so TopMetal1 over a MIM is flagged too. In a scratch Magic run a TopMetal1 bridge abutting the contacts of two units was still taken as unrelated, while a unit with no TopMetal1 beyond its own contact was clean. The SG13G2 Layout Rules (6.11) ask for 0.60 um from TopMetal1 to MIM, and the kit's KLayout deck, the sign-off reference, measures it as a separation outside both shapes. Every plate, bridge and dummy tab starts over a MIM, so it finds none. The top plates can only be joined on TopMetal1, so the flags stay. `tests/test_magic_drc.py` pins MIM.e as the only rule left in both arrays. | open; Magic's deck |
| Magic DRC: Sal.c + Sal.d on the rppd strings | Magic flags rppd_divider 72 times and rppd_filter 36 times with "Righ or Rppd resistor to unrelated poly < 0.4 (Sal.c + Sal.d)", from `spacing pres,xres *poly 400 touching_ok`. Magic adds the SalBlock's 0.20 um over the body (Sal.c) to its 0.20 um space to unrelated GatPoly (Sal.d, SG13G2 Layout Rules 5.13) and measures from the body to any poly that the body does not touch, so the head of the next leg counts as unrelated. It sits 0.18 um (Gat.b) across, or 0.27 um diagonally where the next leg bends. In the GDS one SalBlock covers all the legs and ends where each head begins, and the kit's KLayout deck passes Sal.c and Sal.d. A string clean in Magic would need 0.40 um between legs, which takes the leg pitch from 1.18 um to 1.40 um at w = 1 um, so the flags stay. `tests/test_magic_drc.py` pins the rule as the only one left in both strings. | open; Magic's deck |
| views: killed build and the final moves | `garprim.write_cells` keeps a failed build out of the output folder by building in a `.garprim-*` folder inside it and moving the views into place at the end. A process killed outright (SIGKILL, power loss) leaves that folder behind, and the moves are one rename a file, so a failure between two renames would leave some views new and some old. Found by reasoning; no test kills a build or fails a rename. | open |
| sizing: two checks at their edge | `rs_pole` reads 60.33 MHz against 60 MHz (slow, 100 mA) and `saturation` 1 mV (MA6 at ss_bcs), after MF1 went back to four fingers, the mirror's cascodes to three and the folding sources' drop to 0.15 V so that MF1's gate-to-bulk capacitance stays in R_S's pole as it always was. Any change that adds a few fF at X or lowers the folding drop will fail them. | open; watched |
