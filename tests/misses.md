# Known test misses

Test cases that fail and stay in, and weaknesses found by probing or reasoning that no test catches yet. None of these fails CI.

| case | what it shows | status |
|---|---|---|
| `tests/test_passarray.py::test_fingers_within_kit_check` (both pass arrays) | The kit's own xschem device check allows at most 10 um a finger and flags every pass-array finger ("finger width is too big, w/ng = 20.0, max. w/ng < 10.0u"). The plan draws 20 um fingers so that the regulator's array stays at about 1,000 fingers for the CI budget. Halving the finger doubles the device count of every regulator run. | open; xfail (strict) until the finger width is settled against the CI budget |
| ring cells on their own | signoff's lvs refuses a schematic that holds no device, so a tap ring can't be signed off on its own and neither ring kind is listed as a signed-off cell. A trial run of both ring cells passed drc and pex. Both ring kinds are drawn, checked and matched by lvs inside each pass array, and the ring tests check closure and contacts on the generator's rectangles. | open; the rings are signed off only as part of the pass arrays |
| missing guard ring or dummy | Extraction never sees a missing ring or dummy. The ring and dummy tests here read the generator's own rectangles, not the GDS, so a ring lost between the Tcl and the GDS would pass them. | open until the own ring check reads the GDS |
