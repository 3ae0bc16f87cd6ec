Primitives
==========

Every primitive is one module in ``garprim/`` that draws a cell from a small
set of parameters and writes its xschem symbol and schematic from the same
set, so the layout and the netlist can't drift apart. ``check()`` refuses a
parameter set that the module can't draw, and names the parameter and the
limit. Every MOS finger stays inside the kit's device range (at most 10 um
wide and 10 um long). Every primitive sits inside a p+ tap ring on VSS (on B
for a device row's NMOS), and every PMOS also inside an n-well ring, and
``garprim.ringcheck`` checks both, and the end dummies, on the GDS.

The signed-off instances are listed in ``garprim/cells.py``. Unless a figure
says otherwise, it comes from ``signoff run signoff/garprim.toml`` on
2026-12-23 at the change that redrew the pass array in 10 um fingers (fifteen
cells, held to two cores with taskset, 261 s of wall time). The mirror, pair,
MIM and rppd figures are the same as in the earlier run at the change that
added this datasheet. Each figure was taken on the extracted layout with its
wiring. The corners are tt (1.5 V, 27 C), slow (ss with wcs passives, 1.35 V,
85 C) and fast (ff with bcs passives, 1.6 V, -40 C).

Guard rings
-----------

``guardring.py`` draws closed, contacted tap rings: a p+ tap ring in the
substrate, and an n+ tap ring whose n-well covers the whole enclosed box.
``device_rings()`` gives a MOS primitive its rings, a p+ ring for NMOS and an
n-well ring inside a p+ ring for PMOS. A ring carries one row of contacts down
its middle, so its width is held between 0.30 um (0.32 um for hv, where the
ThickGateOx grown round it must meet TGO.f) and 0.64 um, on a 10 nm step so
that the contact row stays on the grid.

signoff's lvs needs a device in the schematic, so each ring kind is signed off
around one small device drawn by ``ringcell.py``. The device is a row of
fingers sharing the drain, with a dummy at each end tied to the rail, its
source on the rail, its drain on a Metal2 bus (D) and its gate tapped beside
the row (G).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``kind``
     - ``ptap`` or ``nwell``
   * - ``inner``
     - the box that the ring's diffusion leaves free, in um
   * - ``width``
     - ring width, 0.30 um (0.32 um for hv) to 0.64 um
   * - ``oxide``
     - ``lv`` or ``hv``, which sets the tap layers and the well enclosure

.. list-table::
   :header-rows: 1

   * - Cell
     - Ring and device
     - Area
   * - ``guardring_ptap``
     - p+ tap ring (VSS) round an sg13_lv_nmos of two 1 um by 0.13 um fingers
     - 27.5 um2
   * - ``guardring_nwell``
     - n-well ring (VDD) inside a p+ tap ring (VSS) round an sg13_hv_pmos of
       two 1 um by 0.5 um fingers
     - 105.3 um2

Pass-device array
-----------------

``passarray.py`` draws sg13_hv_pmos fingers in rows, with source and drain
regions alternating, a dummy finger at each row end tied to VIN, and straps on
Metal1, Metal2, Metal3 and two TopMetal1 plates sized from the design current
against the electromigration limits. n+ tap strips between the rows tie the
well within the latch-up distance. ``check()`` applies every limit that the
straps and plates apply, so a set that it accepts is always drawn. The via
stacks under the plates are sized to whole cut pitches, so that Metal4 and
Metal5 enclose every cut by the end cap.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``w``, ``l``
     - finger width (1.34 um to 10 um) and channel length (0.4 um to 10 um)
   * - ``fingers``, ``rows``
     - active fingers, dummies not counted, and the number of rows (an even
       count per row)
   * - ``current_ma``
     - design current of the straps

Ports are VIN (source), G (gate), VOUT (drain) and VSS (p+ ring).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - ron at tt, slow, fast (limit 1.5 Ohm)
   * - ``passarray_20mm``
     - 2,000 fingers of 10 um at 0.4 um, ten rows of 200, 150 mA
     - 20,361 um2 (167 um by 122 um)
     - 0.575, 0.846, 0.415 Ohm
   * - ``passarray_2mm``
     - 200 fingers of 10 um at 0.4 um, four rows, 15 mA
     - 2,585 um2
     - not measured
   * - ``passarray_oddl``
     - 164 fingers of 4.08 um at 0.665 um, two rows, 2.2 mA
     - 1,607 um2
     - not measured
   * - ``passarray_stacks``
     - 128 fingers of 9.74 um at 1.07 um, four rows, 22.8 mA
     - 2,976 um2
     - not measured

The last two are regression cells. ``passarray_oddl`` has l/2 off the 5 nm
grid, which once shrank the dummy gates' contacts below Cnt.a and left them
floating, and ``passarray_stacks`` once failed M4.c1, M5.c1 and V4.c1 under
its plates. ``tests/test_passarray_ron.py`` estimates the 20 mm array's
on-resistance at tt as 0.566 Ohm, the channel from one ngspice run of the bare
device (0.514 Ohm) plus 52 mOhm of straps, most of it in the plates and
trunks. That is 2 % below the bench.

Cascoded current mirror
-----------------------

``mirror.py`` draws a wide-swing cascoded mirror. The reference and output
units are interleaved in one row in a symmetric order, and their cascodes sit
in two strips above, with the cascode gates on the port VC. Every strip ends
in dummy fingers whose gate, source and drain share one net.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``model``
     - any of the four kit MOS devices
   * - ``w``, ``l``
     - mirror finger width and length, um
   * - ``ref``, ``out``
     - reference and output units, so the ratio is out / ref
   * - ``cw``, ``cl``
     - cascode finger width and length, um
   * - ``unit_fingers``
     - fingers of one unit (even)
   * - ``dummies``
     - dummy fingers at each strip end
   * - ``unit_ua``
     - design current of one unit, for the straps

Ports are IN, OUT, VC and VSS, and VDD for a PMOS mirror.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device, ratio, mirror and cascode fingers
     - Area
     - Copy error at tt, slow, fast (limit 2 %)
     - Copy-error sigma, 30 samples at tt (limit 2 %)
     - 300 samples
     - Pelgrom estimate
   * - ``mirror_bias_p``
     - sg13_hv_pmos, 1:2, 3 by 1.3 um and 4 by 0.5 um
     - 410.8 um2
     - 0.07, 0.07, 0.07 %
     - 1.05 % (``mirror_sigma_bias``)
     - 1.30 %
     - 1.34 %
   * - ``mirror_fold_n``
     - sg13_hv_nmos, 2:2, 2 by 3 um and 4 by 0.5 um
     - 525.4 um2
     - 0.17, 0.14, 0.17 %
     - 1.50 % (``mirror_sigma_fold``)
     - 1.34 %
     - 1.32 %
   * - ``mirror_sink_n``
     - sg13_lv_nmos, 1:4, 0.5 by 4 um and 0.5 by 1 um
     - 458.7 um2
     - 0.48, 0.40, 0.59 %
     - 1.15 % (``mirror_sigma_sink``)
     - 1.38 %
     - 1.40 %

Each mirror has two figures. The copy error (``copy_error_pct``, row
``mirror_copy``) is the systematic error alone. It is taken on the nominal
models without mismatch, as the worst magnitude over 0.6 V to the supply
across the output. The copy-error sigma includes mismatch. The bench prints
the signed copy error at exactly 0.9 V across the output under a name for
each mirror (``copy_bias_pct``, ``copy_fold_pct`` and ``copy_sink_pct``), and
each mirror's row takes its sigma over signoff's 30 fixed-seed mismatch
samples at tt. Each mirror needs a figure of its own because a statistic
row takes one value a sample. The signed value at one point is used because
the sigma of the worst magnitude over the sweep reads 0.6 to 1.0 of the true
one. For the PMOS mirror the voltage across the output is VDD minus V(OUT).

The copy errors hold with each VC taken, as the mirror bench takes it, from a
diode-connected device of the cascode's type at 5 uA: sg13_hv_pmos 4 by 2 um
from VDD for ``mirror_bias_p``, sg13_hv_nmos 2 by 4 um for ``mirror_fold_n``
and sg13_lv_nmos 0.3 by 4 um for ``mirror_sink_n``. ``mirror_sink_n`` needs a
VC that high. A lower one, such as from a diode-connected sg13_lv_nmos of a
quarter of one cascode unit's W/L (0.5 by 2 um) at 5 uA, takes its mirror
devices out of saturation and fails the 2 % row:

.. list-table::
   :header-rows: 1

   * - ``mirror_sink_n``, VC from
     - VC at tt, slow, fast
     - Mirror drains at tt
     - Copy error at tt, slow, fast
   * - the bench's diode, 0.3 by 4 um
     - 0.85, 0.98, 0.72 V
     - 0.37 V
     - as in the table above
   * - a diode of 0.5 by 2 um
     - 0.58, 0.65, 0.51 V
     - 0.14 V
     - 5.9, 3.9, 8.0 %

With the low VC the input's gate rises from 0.57 V to 0.67 V at tt to carry
the same 5 uA. These figures come from ``signoff sim`` of the extracted cells
on 2026-12-23, with a copy of the mirror bench that adds the second sink and
prints each VC and the mirror drains (``v(xsink.dr)``, ``v(xsink.do)``) at
0.6 V across the output; that copy is not committed. Only the sink was run
with the lower VC.

A mirror's copy error reaches the amplifier's input through the pair's gm,
so the mirrors are sized for matching as well as for headroom. The kit's
mismatch model draws, for every device, a threshold shift with a sigma of
delvto_mm over the root of its gate area, a factor on its mobility with a
sigma of factuo_mm over the same root, and absolute shifts of its width and
length with sigmas of dw_mm and dl_mm.

.. list-table::
   :header-rows: 1

   * - Device
     - delvto_mm
     - factuo_mm
     - dw_mm, dl_mm
   * - sg13_hv_nmos
     - 7 mV um
     - 0.5 % um
     - 3 nm, 3 nm
   * - sg13_hv_pmos
     - 4.5 mV um
     - 0.4 % um
     - 3 nm, 3 nm
   * - sg13_lv_nmos
     - 3.9 mV um
     - 0.5 % um
     - 4 nm, 2 nm

Extraction makes every finger a device of its own. A side of n fingers of w
by l then has threshold and factor sigmas over the root of its whole area
n w l, while its width and length terms fall only with the root of n. The
threshold reaches the current through gm/Id, and both sides add::

   sigma^2 = sum over both sides of ((gm/Id * delvto_mm)^2 + factuo_mm^2) / (n w l)
                                    + ((dw_mm / w)^2 + (dl_mm / l)^2) / n

For example, a side of the fold mirror is four fingers of 2 by 3 um (24 um2)
at a gm/Id of 6.4, so its threshold term is 7 mV um times 6.4 over the root
of 24 um2, 0.91 %, and the sigma is 1.32 % for both sides. The estimates in
the table take gm/Id from the bench's operating point at tt (6.7, 6.4 and
5.6).

More gate area and a lower gm/Id both lower the sigma, and a longer channel
gives both at once. The first signed-off sizes (2 by 0.5 um, 2 by 1 um and 0.3
by 2 um mirror fingers, on 287.5, 260.6 and 259.6 um2) had sigmas of 3.2 %,
3.9 % and 2.4 % in a 300-sample run of the same kind. A longer channel also
raises the mirror's saturation voltage, so the bias and fold mirrors have
wide, short cascodes (4 by 0.5 um) whose lower VGS gives the mirror that drain
voltage with VC where it was. At 1.35 V, VC of the bias mirror is 0.25 V above
VSS at the slow corner (85 C), 0.28 V at tt and 0.33 V with fast devices at
-40 C, and lower when slow devices are cold: 0.22 V at 27 C and 0.21 V at
-40 C. VC of the fold mirror stays between 1.0 V and 1.12 V in the same runs
(the copy of the bench above, ``--at vdd=1.35`` and ``--at temp=-40,27`` at
slow). Note that the fold mirror's gate node now carries three times the gate area at
a lower gm, which puts its pole near 80 MHz at tt (an AC run of the schematic
with an ideal reference source, against 570 MHz before). The sink's width
spread is 1.3 % a finger at 0.3 um, so its fingers are now 0.5 um wide.

The figures in the table come from ``signoff run`` of a configuration that
holds only the three mirror cells, built from this library, with the mirror
bench and rows of ``signoff/garprim.toml``, on 2026-12-23. The 300-sample
column is ``signoff sim`` of the same configuration with ``--corner tt
--samples 300`` on the extracted cells, and
``tests/fixtures/mirror_fold_sigma_300.txt`` keeps the fold mirror's values
from it. signoff's 30 seeds read 0.81, 1.11 and 0.83 of the 300-sample
figures. ``tests/test_mirror_sigma.py`` compares the fold mirror's row with
both the 300-sample run and the estimate.

Common-centroid differential pair
---------------------------------

``diffpair.py`` draws both sides of a pair in one row as ABBA, repeated for
more units (ABBAABBA for four units a side), so both sides share one centroid.
The A gates go up to a poly bar above the row (INP) and the B gates down to one
below it (INN). Every drain stripe runs to the same height whichever side it
belongs to, so the two drains see the same wiring. A dummy finger at each end
has its gate, source and drain on TAIL.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``model``
     - any of the four kit MOS devices
   * - ``w``, ``l``
     - finger width and length, um
   * - ``units``
     - units a side (even)
   * - ``unit_fingers``
     - fingers of one unit (even, so every unit starts and ends on TAIL)
   * - ``dummies``
     - dummy fingers at each end
   * - ``tail_ua``
     - design tail current, for the straps; a region is sized for the whole
       tail in one side

Ports are INP, INN, DP (drain of the INP side), DN, TAIL and VSS, and VDD for
a PMOS pair.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Offset sigma, 30 samples at tt (limit 2 mV)
     - Pelgrom estimate
   * - ``diffpair_ea_n``
     - sg13_lv_nmos, 2.7 by 1 um fingers, 2 units of 4 fingers a side, 32 uA
     - 224.3 um2
     - 0.981 mV
     - 1.19 mV
   * - ``diffpair_cmp_p``
     - sg13_lv_pmos, 1 by 0.5 um fingers, 4 units of 2 fingers a side, 10 uA
     - 211.8 um2
     - 1.006 mV (own row ``pair_offset_cmp``)
     - 1.56 mV

The offset is the differential input at which the two drain currents are
equal with both drains held at one voltage (1.0 V for the NMOS pair, 0.3 V for
the PMOS pair) and the inputs at 0.637 V. The Pelgrom estimate takes the
kit's mismatch parameters (sg13g2_lv_nmos_delvto_mm of 3.9 mV um, and the
current-factor, width and length terms). signoff draws the same 30 seeds in
every run, and those read low: scratch runs of 300 samples
(``signoff sim --samples 300``) gave 1.18 mV and 1.46 mV, within 6 % of the
estimates. At tt the EA pair has a gm of 0.31 mS at 16 uA a side, and its tail
sits at 0.32 V to 0.33 V over the corners (scratch ``signoff sim`` runs).

Device row
----------

``mos.py`` draws one device of any of the four kit MOS types in one row,
for the regulator's follower, boosters, bias devices and switches, which
neither the mirror nor the pair fits. The fingers share diffusion with
sources and drains alternating. Every source stripe drops on Metal1 to a
source bus on Metal2 just below the row, and every drain stripe runs past it
to a drain bus below that. The gates join on a poly bar above the row with a
contacted Metal1 strap along its length. One or more dummy fingers at each
end have their gates contacted beside the bar and tied on Metal1 to the
source region outside them. An NMOS row sits in a p+ tap ring, and a PMOS row
in an n-well ring inside a p+ tap ring.

An odd finger count is allowed, and then one end of the row is a drain. The
dummy beside it still has its gate on the source beyond it, so it is an off
device from D to S, and the schematic holds it as a device of its own (MD2)
so that lvs compares it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``model``
     - sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos
   * - ``w``, ``l``
     - finger width (0.30 um to 10 um) and length (the kit's minimum for the
       model to 10 um)
   * - ``fingers``
     - active fingers, 1 to 64
   * - ``dummies``
     - dummy fingers at each end, 1 to 4
   * - ``current_ua``
     - design drain current, for the straps

The straps follow the electromigration limits at 105 C in the SG13G2 Process
Specification, section 2.15. A region between two fingers carries two
fingers' share of the design current. Its Metal1 stripe widens from 0.26 um
once that share passes the 0.36 mA of a narrow line, and ``check()`` refuses
the set when the stripe no longer fits between its neighbours (for example
above 1,400 uA for 4 fingers at l = 0.5 um) or when the contacts across the
finger (0.3 mA each) can't carry it. The buses grow from 0.30 um at 2 mA an
um, and a bus grows by one Via1 row at a time until every stripe's landing
carries its region.

The ports are D, G and S on metal, and B, the ring that holds the bulk. A
PMOS row also has VSS, its outer p+ ring.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device, fingers, design current
     - Area
     - Current against a bare device at tt, slow, fast (own row
       ``mos_current``, 0.95 to 1.05)
   * - ``mos_lvn``
     - sg13_lv_nmos, 4 of 2 by 0.5 um, 20 uA
     - 65.2 um2
     - 0.985, 0.989, 0.979
   * - ``mos_lvp``
     - sg13_lv_pmos, 4 of 4 by 0.5 um, 40 uA
     - 151.5 um2
     - 0.994, 0.995, 0.992
   * - ``mos_hvn``
     - sg13_hv_nmos, 8 of 5 by 0.5 um, 70 uA
     - 139.9 um2
     - 0.980, 0.985, 0.973
   * - ``mos_hvp``
     - sg13_hv_pmos, 2 of 10 by 1 um, 30 uA
     - 273.5 um2
     - 0.998, 0.998, 0.997

The areas and ratios come from ``signoff run signoff/garprim.toml`` on
2026-12-23 at the change that added the device row. The bench
(``benches/mos.sp``) holds each extracted row and a bare kit device
of the same W, L and ng at the same terminal voltages, with gate-source and
drain-source voltages of 0.9 V in magnitude (1.3 V for hv) and source and
bulk joined, and prints the ratio of
the two drain currents. The rows carry 0.93 mA (mos_lvn) to 2.3 mA (mos_hvn)
at tt there, well above their design currents, so the ratio shows the
wiring's drop at its largest. On the schematic netlist the bench reads 945.5 uA
for mos_lvn at tt, four times one finger's 236.4 uA from an ngspice operating
point of the bare device (``tests/test_mos_current.py``).

MIM capacitor array
-------------------

``capmim.py`` draws cap_cmim units in rows and columns with rings of dummy
units all round. One Metal5 sheet under every unit is the bottom plate (BOT).
The used units' TopMetal1 plates are bridged to each other (TOP), and the
dummies' plates are bridged only to other dummies and tied down to the sheet
through TopVia1 at the array's edge, so every dummy is shorted to BOT.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``w``, ``l``
     - unit size, 2 um to 30 um a side
   * - ``rows``, ``columns``
     - used units
   * - ``dummies``
     - rings of dummy units around them

Ports are TOP, BOT and VSS. BOT carries the sheet's capacitance to the
substrate, so it goes to the low-impedance side (VIN for C_C, VSS for the
filter).

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Drawn value
     - Area
     - cap error at tt, slow, fast (limit 15 %)
   * - ``capmim_cc``
     - 8 by 8 of 6.4 um, 10 by 10 with the dummies
     - 3.998 pF
     - 6,028 um2
     - 1.49, 11.35, 8.37 %
   * - ``capmim_filter``
     - 6 by 6 of 4.25 um, 8 by 8 with the dummies
     - 1.000 pF
     - 2,098 um2
     - 2.62, 12.40, 7.16 %

The drawn value is the kit's nominal capacitance of the used units (1.5 fF
an um2 and 0.04 fF an um of edge). The error is measured from TOP to BOT at
1 MHz. At tt it is mostly the unit edges counted twice, once in the kit's
model and once as wiring by the extraction, and at slow and fast it is the
kit's corner spread of about 10 %.

rppd resistor string
--------------------

``rppd.py`` draws equal rppd units side by side and joins them in segments.
Inside a segment the units form one poly serpentine with contacts only at its
two heads, and neighbouring segments are strapped on Metal1 at their heads.
Taps can sit on any segment boundary, so a segment boundary is where the
design needs metal. One dummy unit at each end has both heads on the ring's
VSS. GDS from Magic lacks EXTBlock over the bodies, which the build adds.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``w``, ``l``
     - unit width and length between the bends, um
   * - ``segments``
     - units in each segment, in order along the string
   * - ``taps``
     - (port, segment boundary) pairs; both ends need one, and a tap named
       VSS joins the ring
   * - ``dummies``
     - dummy units at each end

The ports are the taps, and VSS. Each segment is one rppd in the schematic,
with b bends and each leg's share of the head legs in its l.

.. list-table::
   :header-rows: 1

   * - Cell
     - Segments (units)
     - Resistance at tt, slow, fast
     - Area
   * - ``rppd_divider``
     - RF1 5, 5, 5, 4, 4, 5, 5, 5 (38); RF2 5, 5, 5, 5, 4, 4, 5, 5, 5 (43);
       1 by 10 um units; taps VSENSE, FB, VSS
     - RF1 112.9, 125.5, 100.7 kOhm; RF2 127.7, 142.0, 114.0 kOhm
     - 1,645 um2
   * - ``rppd_filter``
     - 5, 4, 4, 4 and 4, 4, 4, 5; taps A, M, B
     - each half 50.7, 56.3, 45.2 kOhm
     - 740 um2

The resistances come from ``signoff sim signoff/garprim.toml rppd --corner
CORNER --samples 0`` on the same day. The divider's ratio error against the
drawn 38/43 is +0.014 % at every corner without mismatch, and 0.330 % as
3 sigma over 30 mismatch samples at tt (limit 0.5 %, row string_ratio). A unit
with its share of the bends is about 2.9 kOhm, so the divider draws 5.0 uA at
1.2 V.

A short across one segment moves VOUT to 1.126 V or 1.141 V (RF1) and 1.274 V
or 1.258 V (RF2), outside the 1.164 V to 1.236 V window. A short across one
unit leaves it inside, and neither the output rows nor signoff's lvs catch it
(``tests/misses.md``).
