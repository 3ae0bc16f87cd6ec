"""The design note, doc/ldo_sizing.rst, written from the study's figures."""

CORNERS = ("tt", "slow", "fast")


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def number(value, digits=3):
    if isinstance(value, str):
        return value
    return f"{value:.{digits}g}"


def fixed(value, places=1):
    return f"{value:.{places}f}"


def area_text(value):
    return f"{value:,.0f}"


def heading(text, mark="-"):
    return f"{text}\n{mark * len(text)}\n"


def check_by_key(document, key):
    return next(item for item in document["checks"] + document["stretch"] if item["key"] == key)


def divider_part(d):
    divider = d["divider"]
    rows = [[name, fixed(row["rf1_ohm"] / 1e3), fixed(row["rf2_ohm"] / 1e3), fixed(row["vout_v"], 5),
             fixed(row["current_a"] * 1e6, 2)] for name, row in divider["conditions"].items()]
    shorts = [[row["half"], str(row["segment"]), str(row["units"]), fixed(row["vout_v"], 4),
               fixed(row["outside_v"] * 1e3, 1)] for row in divider["segment_shorts"]]
    units = [[half, fixed(row["vout_v"], 4), fixed(row["outside_v"] * 1e3, 1)]
             for half, row in divider["unit_shorts"].items()]
    return f"""{heading("Output voltage and divider")}
The plan sets VOUT to 0.637 V x (1 + 0.884), which is {fixed(divider['plan_vout_v'], 5)} V. We draw the
divider as {divider['units'][0]} units of rppd from VSENSE to FB (RF1) and {divider['units'][1]} units from FB
to VSS (RF2), a ratio of {fixed(divider['ratio'], 6)} and a nominal VOUT of {fixed(divider['vout_v'], 5)} V. The
resistances below come from the kit's rppd model for each segment as drawn, bends included,
so the ratio moves only by the bends' share.

{table(["Condition", "RF1 (kOhm)", "RF2 (kOhm)", "VOUT (V)", "Current at 1.2 V (uA)"], rows)}
Each segment of five or four units is one serpentine. A short across one whole segment must
move VOUT at least 10 mV outside 1.164 V to 1.236 V, so that the vout rows catch it.

{table(["Half", "Segment", "Units", "VOUT (V)", "Outside the window (mV)"], shorts)}
A short across a single unit stays inside the window, which is the known miss that only LVS
can catch (a negative figure is inside).

{table(["Half", "VOUT (V)", "Outside the window (mV)"], units)}"""


def pass_part(d):
    passing = d["pass"]
    rows = []
    for name, loads in passing["table"].items():
        for row in loads:
            rows.append([name, number(row["load_ma"]), fixed(row["gate_v"], 3), fixed(row["gm_s"], 3),
                         fixed(row["gds_s"], 3), fixed(row["cgg_pf"], 1), fixed(row["vsd_v"] * 1e3, 0)])
    drops = [[name, fixed(row["gate_floor_v"], 3), fixed(row["full_mv"], 1), fixed(row["quarter_mv"], 1)]
             for name, row in passing["dropout"].items()]
    return f"""{heading("Pass device")}
The pass device is {passing['fingers']} fingers of sg13_hv_pmos, {number(passing['finger_w_um'])} um by
{number(passing['l_um'])} um, as the pass array draws it, with 0.2 Ohm of wiring split between source and drain.
ngspice operating points of the bare device at slow and 1.35 V show that
{passing['fingers_for_floor']} fingers carry 100 mA with VOUT at 1.164 V and {passing['fingers_to_regulate']} with
VOUT at 1.2 V, in both cases with the gate no lower than the follower's sink can pull it. The drawn
array, the signed-off passarray_20mm, has {passing['fingers'] - passing['fingers_to_regulate']} fingers more than the
second figure, which covers what the extracted wiring adds beyond the 0.2 Ohm allowance.

The small-signal figures at each load come from ngspice operating points of the device
with its wiring (VSD is across the device and the wiring).

{table(["Condition", "Load (mA)", "Gate (V)", "gm (S)", "gds (S)", "Cgg (pF)", "VSD (mV)"], rows)}
The dropout row's own condition is 70 mA with VOUT 12 mV below its no-load value, and the
gate held at the follower's floor. A quarter of the array must miss the 150 mV limit at one
corner at least, so that the planted quarter-width fault is caught.

{table(["Corner", "Gate floor (V)", "Dropout (mV)", "Quarter array (mV)"], drops)}"""


def sizes_part(d):
    devices = [[row["name"], row["block"], row["model"], number(row["w_um"]), number(row["l_um"]),
                str(row["fingers"]), number(row["current_ua"]), row["reason"]] for row in d["sizes"]["devices"]]
    passives = [[row["name"], row["kind"], row["size"], row["value"], row["reason"]]
                for row in d["sizes"]["passives"]]
    bias = [[name, fixed(row["unit_ua"], 2), fixed(row["nb_v"], 3), fixed(row["pb_v"], 3), fixed(row["rb_kohm"], 2),
             fixed(row["startup_pull_up_ua"], 2), fixed(row["startup_release_ua"], 2)]
            for name, row in d["bias"].items()]
    return f"""{heading("Device sizes")}
Every size has its reason in one line. Currents are those at tt, in bias units of 5 uA. Every
finger is at most 10 um wide and 10 um long, and no channel is shorter than the kit's minimum
for its type.

{table(["Device", "Block", "Model", "W (um)", "L (um)", "Fingers", "Current (uA)", "Reason"], devices,
       [6, 8, 12, 5, 5, 5, 6, 53])}
{table(["Passive", "Kind", "Size", "Value at tt", "Reason"], passives, [8, 8, 24, 16, 44])}
The constant-gm bias sets the unit current with R_B. Its current follows 1/R_B squared and the
square of the temperature, so it is lowest at slow_cold and highest at fast_hot. The
start-up branch's release device must outweigh its pull-up several times once the bias runs,
so that the start-up turns off.

{table(["Condition", "Unit (uA)", "NB (V)", "PB (V)", "R_B (kOhm)", "Start-up pull-up (uA)",
        "Start-up release (uA)"], bias)}"""


def amplifier_part(d):
    rows = []
    for name, loads in d["amplifier"].items():
        row = loads[0]
        rows.append([name, fixed(row["gm_ms"], 3), fixed(row["r_x_mohm"], 0), fixed(row["dc_gain_db"], 1),
                     fixed(row["boost_p"], 1), fixed(row["boost_n"], 1), fixed(row["fold_pole_mhz"], 0),
                     fixed(row["mirror_pole_mhz"], 1), fixed(row["current_ua"], 1)])
    driver = []
    for name, loads in d["driver"].items():
        for row in loads:
            driver.append([name, number(row["load_ma"]), fixed(row["x_v"], 3), fixed(row["g_v"], 3),
                           fixed(row["d0_v"], 3), fixed(row["d1_v"], 3), fixed(row["vcf_v"], 3),
                           fixed(row["gate_pole_mhz"], 0), fixed(row["peaking_db"], 1), fixed(row["gain"], 3),
                           fixed(row["gate_pf"], 1), fixed(row["sink_ua"], 1), fixed(row["slew_ns"], 1)])
    return f"""{heading("Error amplifier and follower")}
The error amplifier is a folded cascode: an lv NMOS pair under hv NMOS cascodes whose gates sit
at VIN, hv PMOS folding sources, and a cascoded NMOS mirror under X. Both cascodes at X are gain
boosted, the PMOS one by a level-shifted PMOS pair (BP) and the NMOS one by a single device
(BN). Figures at 40 mA; the amplifier's operating point moves little with the load.

{table(["Condition", "gm (mS)", "R at X (MOhm)", "DC gain (dB)", "BP gain", "BN gain", "Fold pole (MHz)",
        "Mirror pole (MHz)", "Current (uA)"], rows)}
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

{table(["Condition", "Load (mA)", "X (V)", "G (V)", "D0 (V)", "D1 (V)", "VCF (V)", "Bandwidth (MHz)",
        "Peaking (dB)", "Gain", "Gate (pF)", "Sink (uA)", "Slew (ns)"], driver)}"""


def loop_part(d):
    rows = []
    for name, loads in d["loop"].items():
        for row in loads:
            rows.append([name, number(row["load_ma"]), fixed(row["gm_pass_s"], 3), fixed(row["output_pole_khz"], 1),
                         fixed(row["a_mid"], 1), fixed(row["zero_mhz"], 2), fixed(row["plan_unity_mhz"], 2),
                         fixed(row["unity_mhz"], 2), fixed(row["phase_margin_deg"], 1),
                         fixed(row["gain_margin_db"], 1), fixed(row["gate_pole_mhz"], 0),
                         fixed(row["rs_pole_mhz"], 0), fixed(row["psrr_10k_db"], 1), fixed(row["load_step_mv"], 2)])
    tenth = [[name] + [fixed(value, 1) for value in values] for name, values in d["cc_tenth"].items()]
    beta = d["loop"]["tt"][0]["beta"]
    return f"""{heading("Loop and compensation")}
The loop is the amplifier's gm into R_S and C_C from X to VIN, the follower, the pass device,
100 nF with 10 mOhm, and the divider with beta = {fixed(beta, 4)}. The mid-band gain is
A_mid = gm_ea R_S, the plan's unity-gain frequency is beta gm_pass A_mid (follower gain) / (2 pi C_L),
and the zero R_S C_C sits a quarter of the lowest f_u below it. R_S is sized so that a 14.5 mA
step moves VOUT by 8 mV at the lowest f_u (the 10 mV row less a fifth for wiring and
extraction). C_FF across RF1 cancels the pole of FB's capacitance.

The margins come from the study's own small-signal model of the whole loop (design/ldo/loop.py),
with every stage's gm, gds and capacitance from ngspice operating points at the condition. f_u
(model) and the margins are read off its loop gain; PSRR is VOUT over VIN at 10 kHz with the loop
closed. The load step is dI / (2 pi f_u C_L) for 14.5 mA.

{table(["Condition", "Load (mA)", "gm_pass (S)", "Output pole (kHz)", "A_mid", "Zero (MHz)",
        "f_u plan (MHz)", "f_u model (MHz)", "PM (deg)", "GM (dB)", "Gate pole (MHz)", "R_S pole (MHz)",
        "PSRR 10 kHz (dB)", "Load step (mV)"], rows)}
With C_C at a tenth the phase margin must fall below 50 degrees by a clear margin (to 40 degrees
or lower at the specification's corners), so that the planted fault is caught. The columns are
the three loads.

{table(["Condition", "40 mA (deg)", "70 mA (deg)", "100 mA (deg)"], tenth)}"""


def kit_loop_part(d):
    rows = []
    for name, entries in d["kit_loop"].items():
        for row in entries:
            study, kit = row["study"], row["kit"]
            rows.append([name, number(row["load_ma"]), row["wiring"],
                         fixed(study["phase_margin_deg"], 1), fixed(kit["phase_margin_deg"], 1),
                         fixed(study["gain_margin_db"], 1), fixed(kit["gain_margin_db"], 1),
                         str(study["crossings"]), str(kit["crossings"]),
                         ", ".join(fixed(value, 1) for value in kit["crossings_mhz"])])
    phase, gain = check_by_key(d, "loop_model_phase"), check_by_key(d, "loop_model_gain")
    bond = check_by_key(d, "phase_margin_bondwire")
    return f"""{heading("The loop model against the kit's devices")}
The study's loop model is checked against a loop that holds the kit's driver devices with their
bias references and the kit's pass device, around the same linear amplifier, divider, C_FF and
load. That loop is broken by a voltage probe in the sense line, between VOUT and VSENSE, and its
loop gain is -v(VOUT) / v(VSENSE) over an AC sweep from 1 kHz to 1 GHz; a servo through 1 MH sets
X's DC level. Both are read with the same margin function, the phase margin at every unity-gain
crossing and the gain margin at every -180 degree crossing. The study fails when the worst
margins of the plain loop differ by more than {number(phase['limit'])} degrees or {number(gain['limit'])} dB;
here they differ by at most {fixed(phase['value'], 2)} degrees ({phase['where']}) and {fixed(gain['value'], 2)} dB
({gain['where']}). The bond rows add 1 nH of bond wire and 0.5 nH of ESL in series with the load
capacitor. There the count of crossings matters, and the worst margin of the kit loop over all of
them is {fixed(bond['value'], 1)} degrees ({bond['where']}), against the 45 degree stretch row.

{table(["Condition", "Load (mA)", "Load wiring", "PM study (deg)", "PM kit (deg)", "GM study (dB)",
        "GM kit (dB)", "Crossings study", "Crossings kit", "Kit crossings (MHz)"], rows)}"""


def headroom_part(d):
    rows = []
    for name, row in d["headroom"].items():
        rows.append([name, number(row["vin_v"]),
                     f"{fixed(row['x_needed'][0], 3)} to {fixed(row['x_needed'][1], 3)}",
                     f"{fixed(row['x_available'][0], 3)} to {fixed(row['x_available'][1], 3)}",
                     f"{fixed(row['g_needed'][0], 3)} to {fixed(row['g_needed'][1], 3)}",
                     f"{fixed(row['g_available'][0], 3)} to {fixed(row['g_available'][1], 3)}",
                     fixed(row["spare_v"] * 1e3, 0), fixed(row["saturation_v"] * 1e3, 0), row["tightest"]])
    return f"""{heading("Headroom at X and G")}
X must cover what the follower needs over the three loads, and the amplifier's output range
must hold it with 50 mV to spare at each end. The same holds at G against the follower's own
range. Every condition is run at its own supply, and each corner again at the other end of
1.35 V to 1.6 V. The last two columns give the smallest drain voltage above saturation of any
device of the amplifier, the driver or the bias core, and which device that is.

{table(["Condition", "VIN (V)", "X needed (V)", "X available (V)", "G needed (V)", "G available (V)",
        "Spare (mV)", "Saturation spare (mV)", "Tightest"], rows)}"""


def soft_start_part(d):
    rows = [[name, fixed(row["ramp_na"], 1), fixed(row["release_us"], 1), fixed(row["floor_top_v"], 3),
             fixed(row["ramp_bottom_v"], 3), fixed(row["bottom_spare_v"] * 1e3, 0), fixed(row["clamp_leak_na"], 2),
             fixed(row["rise_v"], 3), fixed(row["fall_v"], 3),
             fixed(row["vin_minimum_v"], 3), fixed(row["vref_current_pa"], 2)]
            for name, row in d["soft_start"].items()]
    worst = d["startup_corner"]
    startup = [[name, row["load"], fixed(row["overshoot_mv"], 1), fixed(row["current_rise_ma_per_us"], 2)]
               for name, row in d["startup"].items()]
    return f"""{heading("Soft start and VREF detector")}
The floor on X starts at the off level and ramps down at a current of tens of nA from NB into
C_R. The release time is until the floor passes the lowest X of every condition and load
({fixed(d['soft_start_x_low_v'], 3)} V); the plan asks for 20 to 40 us at the specification's corners.

Once the floor has fallen, VR rests on a follower (MR4) whose gate VH sits at VIN / 2 on a ladder
of four equal lv PMOS devices. That bottom must stay at or above VIN - 1.2 V, so that MC1's
gate-drain stays within the thin-oxide limit, and low enough that MC1 is off at the lowest X of
its condition. Both come from kit operating points of the soft start with X held there.

The VREF detector compares the VREF port, ahead of the first 50 kOhm, with a threshold made by
a half bias unit in RTH1 and RTH2, and MD10 shorts RTH2 once VREF is up, which gives the
hysteresis. The threshold follows the bias current times an rppd resistance, so it moves with
temperature and process. The hold draws only the comparator's gate current from VREF.

{table(["Condition", "Ramp (nA)", "Release (us)", "Floor at release (V)", "Ramp end (V)",
        "Over VIN - 1.2 V (mV)", "MC1 into X (nA)", "Rising trip (V)",
        "Falling trip (V)", "VIN to resolve (V)", "Current from VREF (pA)"], rows)}
For a start with the reference already up, VOUT lags the pass current by the load's time constant
and the loop answers in about 1 / (2 pi f_u). The excess charge gives the overshoot estimate
below, at the worse of the 30 Ohm and 12 Ohm loads. It is highest at {worst}, which is where the
late-reference startup row will run.

{table(["Condition", "Load", "Overshoot (mV)", "Pass current rise (mA/us)"], startup)}"""


def budgets_part(d):
    iq = [[name, fixed(value, 1), fixed(d["quiescent_mismatch_ua"][name], 1)] for name, value in d["quiescent_ua"].items()]
    offset = [[name, fixed(value, 0)] for name, value in d["offset_uv"].items()]
    stress = [[where, row["device"], row["pair"].upper(), fixed(row["volts"], 3), fixed(row["junction_v"], 2)]
              for where, row in d["stress"].items()]
    area = d["area"]
    parts = [[name, area_text(value)] for name, value in area["primitives_um2"].items()]
    savings = [[name, area_text(value)] for name, value in area["savings_um2"].items()]
    left = area["total_um2"] - sum(area["savings_um2"].values())
    drawn = {"MA1", "MA2", "MA10", "MA11", "MA12", "MA13"}
    gate = sum(row["w_um"] * row["l_um"] * row["fingers"] for row in d["sizes"]["devices"] if row["name"] not in drawn)
    return f"""{heading("Budgets")}
Quiescent current is what VIN draws less the load: every bias unit at its condition's current,
the divider and the start-up branch. The second column adds three sigma of the bias unit's own
mismatch, from the threshold mismatch of MB1 and MB2 and of MB3 and MB4, which moves every copy
of the unit together.

{table(["Condition", "Iq (uA)", "Iq, unit 3 sigma high (uA)"], iq)}
The offset is the input-referred sigma at tt from the kit's Pelgrom figures, the pair and the
mirror and folding sources referred through their gm.

{table(["Part", "Sigma (uV)"], offset)}
Every thin-oxide device must see at most 1.32 V between any two terminals, and its junctions at
most 12 V. The states are the three loads once the soft start's ramp is over, the late-reference
hold with VIN up and VREF at 0 V, VOUT at 0 V with the floor released and X at the amplifier's low
end (its mirror node N2), and an overload that holds VOUT at 1.0 V with X there too. The driver's
nets in the hold and the two low states come from kit operating points with X held. The table
gives the largest of each condition and state.

{table(["Point", "Device", "Pair", "Volts", "Junction (V)"], stress)}
Area comes from the primitives as garprim builds them, rings included, times {number(area['packing'])} for
packing and routing. The single devices are stood in for by ring cells, one ring each, until the
device-row primitive exists.

{table(["Primitive", "Area (um2)"], parts)}
That is {area_text(area['blocks_um2'])} um2 of blocks and {area_text(area['total_um2'])} um2 with packing, against
the 40,000 um2 stretch row, which is therefore not met. The changes below would save the
figures given (packing included), and together they leave {area_text(left)} um2.

{table(["Change", "Saving (um2)"], savings)}
The rest would have to come from the device rows, the largest item that no limit fixes. They
hold {area_text(gate)} um2 of gate inside {area_text(area['primitives_um2']['device rows'] * area['packing'])} um2 with
packing, so rings shared by all devices of a block would have to save {area_text(left - 40000.0)} um2 of that,
{fixed(100 * (left - 40000.0) / (area['primitives_um2']['device rows'] * area['packing']), 0)} % of their area. We
expect the stretch row to stay unmet unless a part of the plan changes. The figure for shared rings waits for the
device-row primitive.
"""


def checks_part(d):
    rows = []
    for item in d["checks"] + d["stretch"]:
        sign = ">=" if item["side"] == "min" else "<="
        verdict = "pass" if item["passed"] else "fail"
        if item in d["stretch"]:
            verdict += " (stretch)"
        rows.append([item["key"], item["about"], f"{number(item['value'], 4)} {item['unit']}".strip(), item["where"],
                     f"{sign} {number(item['limit'], 4)}", verdict])
    return f"""{heading("Checks")}
``make sizing`` fails, naming the check, when any of these is missed. The stretch rows are
printed and never fail it.

{table(["Check", "What", "Worst", "Where", "Limit", "Verdict"], rows, [14, 34, 12, 16, 10, 14])}"""


def render(document):
    d = document
    phase = check_by_key(d, "phase_margin")
    psrr = check_by_key(d, "psrr_10k")
    iq = check_by_key(d, "quiescent")
    drop = check_by_key(d, "dropout")
    step = check_by_key(d, "load_step")
    sizes = {row["name"]: row for row in d["sizes"]["passives"]}
    parts = [
        "Regulator sizing\n================\n",
        f"""The 1.2 V regulator is sized in Python from the kit's device models before anything is drawn.
``make sizing`` runs design/ldo/sizing.py, which calls ngspice for every operating point and
sweep, one thread a run, and writes this note and design/ldo/sizing.json. Every figure below
comes from the run that wrote this file. This note is generated, so edit the study, not the
note.

In short, the pass device is {d['pass']['fingers']} fingers of 10 um by 0.4 um, C_C is {sizes['C_C']['value']}
({sizes['C_C']['size']}) and R_S is {sizes['R_S']['value']} ({sizes['R_S']['size']}). The worst phase margin
is {fixed(phase['value'], 1)} degrees ({phase['where']}), the worst PSRR at 10 kHz {fixed(psrr['value'], 1)} dB
({psrr['where']}), the highest quiescent current {fixed(iq['value'], 1)} uA ({iq['where']}), the dropout at
70 mA {fixed(drop['value'], 1)} mV ({drop['where']}) and the load-step estimate {fixed(step['value'], 2)} mV
({step['where']}).

The conditions are the specification's corners (tt, slow and fast) and five crossings of the
plan, each with its transistor corner, passives corner, supply and temperature.

{table(["Condition", "Process, passives, VIN, temperature"], [[name, label] for name, label in d["conditions"].items()])}""",
        divider_part(d), pass_part(d), sizes_part(d), amplifier_part(d), loop_part(d), kit_loop_part(d),
        headroom_part(d),
        soft_start_part(d), budgets_part(d), checks_part(d),
        f"""{heading("What the study leaves out")}
The study is a set of operating points and a linear model, not a simulation of the drawn
circuit. The bias core, the driver and the soft start's settled state are kit operating points
of their own netlists, with ideal currents standing in for the bias lines they take. The
amplifier is still built from single-device curves at estimated node voltages, each inner node
carries a 5 fF wiring allowance until extraction replaces it, the boosters' and the detector's
logic are estimated from single devices, and the device rows' areas come from ring cells. The
soft start's release at the crossings (it is shorter than 20 us at fast_hot) and the
large-signal start-up are left to the regulator's benches. The second simulations in the tests
compare one point of each kind of figure with ngspice.
""",
    ]
    return "\n".join(parts)
