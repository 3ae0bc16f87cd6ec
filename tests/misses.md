# Known test misses

Test cases that fail and stay in, and weaknesses found by probing or reasoning that no test catches yet. None of these fails CI.

| case | what it shows | status |
|---|---|---|
| `tests/test_passarray.py::test_fingers_within_kit_check` (both pass arrays) | The kit's own xschem device check allows at most 10 um a finger and flags every pass-array finger ("finger width is too big, w/ng = 20.0, max. w/ng < 10.0u"). The plan draws 20 um fingers so that the regulator's array stays at about 1,000 fingers for the CI budget. Halving the finger doubles the device count of every regulator run. | open; xfail (strict) until the finger width is settled against the CI budget |
| ring cells on their own | signoff's lvs refuses a schematic that holds no device, so a tap ring can't be signed off on its own and neither ring kind is listed as a signed-off cell. A trial run of both ring cells passed drc and pex. Both ring kinds are drawn, checked and matched by lvs inside each pass array, and the ring tests check closure and contacts on the generator's rectangles. | open; the rings are signed off only as part of the pass arrays |
| ring check: contact gap limit | `garprim.ringcheck` flags a ring stretch with more than 0.48 um between contacts. Magic leaves up to 0.455 um where the pass array's n+ tap strips meet its n-well ring (over l from 0.40 to 0.70 um), and one missing contact leaves 0.52 um, so the limit sits between two figures of today's geometry with 0.025 um and 0.04 um to spare. A wider ring with one contact column, or a strip whose contacts start farther from the ring, would be flagged although it is contacted as well as today's. `tests/test_ringcheck.py` pins both ends. | open; a limit taken from the rule deck would need the rings redrawn to a fixed contact pitch |
| ring check: what it does not look at | The ring's net is not checked, so a floating ring or one tied to the wrong supply passes. Neither are the Metal1 over the ring's contacts, whether the n-well ring shares the PMOS's well, or the latch-up distance. Only end fingers are checked for dummies, and a finger whose gate, source and drain share a signal net counts as one. A gate only partly under pSD, NWell or ThickGateOx is counted as lv or NMOS and shows only as a count mismatch. Counts are compared per model, so a wrong W or L is left to lvs. | open |
| ring check: MIM units and rppd bodies | The check recognises MOS gates only. Its netlist reader refuses rppd and MIM lines, so a cell with either fails until the check and its tests grow with those primitives. | open until the MIM array and rppd string are built |
| mirror bench: instance order | `tests/test_mirror_copy.py` takes each mirror's figure from `values.csv` by print order, because the table has no instance column. signoff writes equal values of one corner once, which would shift the order; the test then fails on the count, but the table itself would hold one figure fewer. | open |
| mirror bench: magnitude only | The bench prints the magnitude of the copy error, so the comparison test can catch a figure at twice or half the estimate, or taken at the wrong end of the sweep, but not a reversed sign of the error. | open |
| mirror bench: ideal bias | The bench feeds each reference and each cascode bias device from an ideal current source, so whether the regulator's real bias has the headroom is not checked. The fold mirror's VC is near 1.1 V at a 1.35 V supply. | open until the bias block is built |
| mirror_sink_n below 0.6 V | The locked row starts at 0.6 V across the output. Below it the lv sink's copy error grows to -1.2 % at 0.4 V (tt) and -2.9 % (slow), and -4.7 % and -9.2 % at 0.3 V, so it can't be the input pair's tail, whose node sits at 0.19 V to 0.34 V. The fold mirror reaches -2.0 % at 0.3 V at slow. Figures from schematic sweeps outside the bench. | open; the tail source needs another arrangement |
| mirror mismatch and stress | The copy-error row has no mismatch samples, and the sink's 0.3 um fingers match poorly. The sink's output cascode sees about 1.25 V from drain to source in the fast-corner bench, close to the 1.32 V thin-oxide limit, with no check until the stress check exists. | open until the stress check (`unbuilt:check/soa`) |
