* device rows: drain current of each drawn row against a bare kit device
* Each row and its bare twin see the same terminal voltages in saturation,
* |VGS| = |VDS| = 0.9 V for lv and 1.3 V for hv, with source and bulk joined.
* The bare device has the row's W, L and ng, so wiring is what the ratio sees.

* lv NMOS, 4 fingers of 2 um at L = 0.5 um
Xlvn d_lvn g_lv 0 0 mos_lvn
XKlvn dk_lvn g_lv 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
Vd_lvn d_lvn 0 0.9
Vdk_lvn dk_lvn 0 0.9

* lv PMOS, 4 fingers of 4 um at L = 0.5 um
Xlvp d_lvp 0 s_lv s_lv 0 mos_lvp
XKlvp dk_lvp 0 s_lv s_lv sg13_lv_pmos w=16u l=0.5u ng=4
Vd_lvp d_lvp 0 0
Vdk_lvp dk_lvp 0 0

* hv NMOS, 8 fingers of 5 um at L = 0.5 um
Xhvn d_hvn g_hv 0 0 mos_hvn
XKhvn dk_hvn g_hv 0 0 sg13_hv_nmos w=40u l=0.5u ng=8
Vd_hvn d_hvn 0 1.3
Vdk_hvn dk_hvn 0 1.3

* hv PMOS, 2 fingers of 10 um at L = 1 um
Xhvp d_hvp 0 s_hv s_hv 0 mos_hvp
XKhvp dk_hvp 0 s_hv s_hv sg13_hv_pmos w=20u l=1u ng=2
Vd_hvp d_hvp 0 0
Vdk_hvp dk_hvp 0 0

Vg_lv g_lv 0 0.9
Vg_hv g_hv 0 1.3
Vs_lv s_lv 0 0.9
Vs_hv s_hv 0 1.3

.control
set num_threads=1
op

* drain current into each row in uA, then the row over its bare twin
foreach name lvn lvp hvn hvp
  let row = -i(vd_$name)
  let bare = -i(vdk_$name)
  let drain = row * 1e6
  let ratio = row / bare
  echo "drain_ua_$name = $&drain"
  echo "current_ratio = $&ratio"
end
.endc
.end
