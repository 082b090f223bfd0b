"""Size the window comparator from its equations and write the SPICE netlists of comparator and window."""

import argparse
import collections
import math
import pathlib

from . import devices as d
from .devices import Netlist

VREF = 1.65
VDDA = 3.3
VDDA_LOW = 3.0
TEMPERATURE = 300.15

# simulated with tests/cases/bias_probe.py on the netlist of commit 11ac6a8: the reference at tt, and the preamplifier
# tail at sf_cold_low, which the record's equations miss by more than 30 %
SIMULATED_REFERENCE = 0.247e-6
SIMULATED_COLD_TAIL = 2.23e-6

# the record every generator reads: device sizes in um, capacitor units in counts
SIZES = {
    # capacitor ladder
    "unit": 9.0,                  # side of one cap_mim_m3_1 unit
    "c_in": 21,
    "c_th_upper": 6,
    "c_th_lower": 5,
    "offset_cap": 6.0,            # side of each offset capacitor (one unit of its own size)
    # preamplifier
    "pre_in_w": 4.0, "pre_in_l": 1.0,
    "pre_load_w": 1.2, "pre_load_l": 2.0,
    "pre_cross_w": 0.72, "pre_cross_l": 2.0,
    # tail mirror: reference units and output units, unit w and l, cascode l
    "tail_w": 1.0, "tail_l": 4.0, "tail_cascode_l": 1.0, "tail_ratio": 12,
    # switches
    "sum_switch_n": 4.05, "sum_switch_p": 8.1,
    "bottom_switch_n": 4.0, "bottom_switch_p": 8.0,
    "latch_switch_n": 1.0, "latch_switch_p": 2.0, "hold_w": 0.42, "isolate_w": 2.0,
    "switch_l": 0.5,
    # strongarm latch
    "latch_in_w": 8.0, "latch_in_l": 1.0,
    "latch_tail_w": 4.0, "latch_tail_l": 0.5,
    "latch_n_w": 2.0, "latch_p_w": 2.0, "latch_reset_w": 1.0, "latch_l": 0.5,
    # pmos gate capacitors that hold the strongarm's inputs while they are isolated from the offset capacitors
    "gate_cap_w": 2.0, "gate_cap_l": 2.0,
    # bias
    "bias_current": 0.4e-6,
    "bias_ratio": 4,
    "bias_n_w": 2.0, "bias_n_l": 4.0,
    "bias_p_w": 2.0, "bias_p_l": 8.0,
    "cascode_bias_w": 0.42, "cascode_bias_l": 8.0,
    # start-up and VDDA level
    "startup_stack": 4, "starve_ratio": 4,
    "level_diode_w": 0.42, "level_diode_l": 10.0, "level_read_w": 0.42, "level_read_l": 4.0,
    # clock generator
    "timeout_cap": 2.0,           # side of the latch phase's time-out MIM capacitor
    "timer_mirror_cap": 4.0,      # w and l of the pmos capacitor on the timers' mirror gate bt
    "reset_cap": 2.0,             # side of the preamplifier reset timer's MIM capacitor
    "latch_hold_stages": 4,       # inverters between closing the sr latch's inputs and resetting the strongarm
    "wake_count": 4,
    # fingers of each device of the comparator, which the widths above are shared among
    "fingers": {"bottom_switch_n": 2, "bottom_switch_p": 4, "sum_switch": 9, "pre_load": 1, "pre_cross": 1,
                "latch_switch_n": 1, "latch_switch_p": 2, "latch_tail": 2, "latch_n": 2, "latch_p": 2,
                "latch_reset": 1, "nor_p": 2, "pre_in": 4, "latch_in": 4, "isolate": 1, "gate_cap": 1},
}


def thresholds(sizes):
    k_upper = sizes["c_th_upper"] / sizes["c_in"]
    k_lower = sizes["c_th_lower"] / sizes["c_in"]
    return k_upper, k_lower


def timer_time(side, current):
    """Time for a current to charge a timer's MIM capacitor and 8 fF of gates and wiring to VDDA / 2."""
    return (d.mim_capacitance(side, side) + 8e-15) * VDDA / 2 / current


def level_parts(s, read_units=1):
    """|Vgs| of the level detector's PMOS diode and Vgs of its read devices in parallel, square law at the bias
    current."""
    current = s["bias_current"]
    diode = d.VTH_P + math.sqrt(2 * current / (d.KP_P * s["level_diode_w"] / s["level_diode_l"]))
    read = d.VTH_N + math.sqrt(2 * current / (d.KP_N * read_units * s["level_read_w"] / s["level_read_l"]))
    return diode, read


def record(sizes):
    """The sizing equations with the chosen values, as lines of text."""
    s = sizes
    lines = []

    def say(text):
        lines.append(text)

    k_upper, k_lower = thresholds(s)
    ratio_db = 20 * math.log10(k_upper / k_lower)
    unit_c = d.mim_capacitance(s["unit"], s["unit"])
    say("thresholds")
    say(f"  k = C_th / C_in: upper {s['c_th_upper']}/{s['c_in']} = {k_upper:.4f}, lower {s['c_th_lower']}/{s['c_in']} = {k_lower:.4f}")
    say(f"  trip = VREF (1 + k): upper {VREF * (1 + k_upper):.4f} V, lower {VREF * (1 + k_lower):.4f} V")
    say(f"  window ratio 20 log10(k_upper / k_lower) = {ratio_db:.3f} dB (1.5 dB within 0.1 dB: {abs(ratio_db - 1.5) <= 0.1})")

    say("capacitor mismatch")
    say(f"  unit {s['unit']:g} um: C = camimc (w - 0.05)^2 + cpmimc 4 (w - 0.05) = {unit_c * 1e15:.1f} fF")
    for name, k, count in (("upper", k_upper, s["c_th_upper"]), ("lower", k_lower, s["c_th_lower"])):
        sigma_k = math.hypot(d.mim_sigma(s["unit"], s["unit"], count), d.mim_sigma(s["unit"], s["unit"], s["c_in"]))
        say(f"  {name}: sigma(trip) = VREF k sqrt(s_th^2 + s_in^2) = {VREF * k * sigma_k * 1e3:.3f} mV")

    c_sum = (s["c_in"] + s["c_th_upper"]) * unit_c
    c_dummy = dummy_units(s) * unit_c
    to_input = c_sum / (s["c_in"] * unit_c)
    say("sampling noise")
    say(f"  C_sum = (C_in + C_th) = {c_sum * 1e12:.3f} pF; sqrt(kT / C_sum) C_sum / C_in = "
        f"{math.sqrt(d.BOLTZMANN * TEMPERATURE / c_sum) * to_input * 1e6:.1f} uVrms on the positive node")
    say(f"  C_dummy = C_sum / {DUMMY_SHARE} = {c_dummy * 1e12:.3f} pF; sqrt(kT / C_dummy) C_sum / C_in = "
        f"{math.sqrt(d.BOLTZMANN * TEMPERATURE / c_dummy) * to_input * 1e6:.1f} uVrms on the negative node")

    tail = s["tail_ratio"] * s["bias_current"]
    gm = tail / 2 / (d.SLOPE_FACTOR * d.THERMAL_VOLTAGE)
    load_current = tail / 2 / (1 + s["pre_cross_w"] / s["pre_load_w"])
    overdrive = math.sqrt(2 * load_current / (d.KP_P * s["pre_load_w"] / s["pre_load_l"]))
    gm_load = 2 * load_current / overdrive
    gm_cross = gm_load * s["pre_cross_w"] / s["pre_load_w"]
    gain = gm / (gm_load - gm_cross)
    c_os = d.mim_capacitance(s["offset_cap"], s["offset_cap"])
    c_load = c_os + 20e-15
    tau = c_load / (gm_load - gm_cross)
    say("preamplifier")
    say(f"  tail = {s['tail_ratio']} x {s['bias_current'] * 1e6:g} uA = {tail * 1e6:.2f} uA; gm = I / (n Vt) = {gm * 1e6:.1f} uS")
    say(f"  load: diode with cross-coupled pair of ratio {s['pre_cross_w'] / s['pre_load_w']:.2f}, Vov = {overdrive:.3f} V,"
        f" gm_d - gm_x = {(gm_load - gm_cross) * 1e6:.2f} uS")
    say(f"  gain = gm / (gm_d - gm_x) = {gain:.1f} (at least 20 asked)")
    reset_time = timer_time(s["reset_cap"], s["bias_current"])
    settle = 300e-9 - reset_time
    say(f"  C_os = {c_os * 1e15:.1f} fF; tau = (C_os + 20 fF) / (gm_d - gm_x) = {tau * 1e9:.1f} ns")
    say(f"  auto-zero after the reset at 1 MHz: {settle * 1e9:.0f} ns = {settle / tau:.1f} tau, exp(-t / tau) ="
        f" {math.exp(-settle / tau):.1%} of the preamplifier's offset left (at most 2 % asked)")
    # the square-law load and the record's bias current miss the simulated gain and settling by more than 30 %
    simulated_tau = 100e-9
    say(f"  simulated with tests/cases/fixed_vpk_probe.py on the netlist of commit 90cc128: gain 11.6 at tt; with"
        f" 10 mV of preamplifier offset the stored output settles with tau = 86 ns at sf_cold_low and"
        f" {simulated_tau * 1e9:.0f} ns at ff, -40 C, 3.6 V with res high, {settle / simulated_tau:.1f} tau in the"
        f" {settle * 1e9:.0f} ns above = {math.exp(-settle / simulated_tau):.0%} left; the self-timed latch phase"
        f" leaves about 495 ns of auto-zero at 1 MHz (overdrive bench), {(495e-9 - 60e-9) / simulated_tau:.1f} tau"
        f" after a 60 ns reset = {math.exp(-(495e-9 - 60e-9) / simulated_tau):.1%} left")

    ron = 1 / (d.KP_N * s["bottom_switch_n"] / s["switch_l"] * (VDDA - VREF - d.VTH_N))
    say("switches")
    say(f"  bottom plate: Ron < 1 / (KP W/L (VDDA - VREF - Vth)) = {ron / 1e3:.2f} kOhm; tau with C_in = {ron * s['c_in'] * unit_c * 1e9:.1f} ns")
    for supply in (VDDA, VDDA_LOW):
        ron_n = 1 / (d.KP_N * s["sum_switch_n"] / s["switch_l"] * (supply - VREF - d.VTH_N))
        ron_p = 1 / (d.KP_P * s["sum_switch_p"] / s["switch_l"] * (VREF - d.VTH_P))
        node_tau = ron_n * ron_p / (ron_n + ron_p) * c_sum
        say(f"  summing node at VDDA {supply:g} V: tau = (Ron_n || Ron_p) C_sum = {node_tau * 1e9:.1f} ns,"
            f" {reset_time / node_tau:.0f} tau in the {reset_time * 1e9:.0f} ns preamplifier reset (at least 10 asked)")
    charge = s["sum_switch_n"] * s["switch_l"] * 1e-12 * d.COX * (VDDA - VREF - d.VTH_N) / 2
    say(f"  summing-node NMOS charge W L Cox Vov / 2 = {charge * 1e15:.2f} fC, {charge / c_sum * 1e3:.3f} mV on C_sum (common mode on both nodes)")

    tail_on = d.KP_N / 2 * s["latch_tail_w"] / s["latch_tail_l"] * (VDDA - d.VTH_N) ** 2
    latch_gm = math.sqrt(2 * d.KP_N * s["latch_n_w"] / s["latch_l"] * tail_on / 2)
    regeneration = 20e-15 / latch_gm * math.log(VDDA / 2 / 0.05)
    say("latch")
    say(f"  tail current KP/2 W/L (VDDA - Vth)^2 = {tail_on * 1e3:.2f} mA; gm of a cross-coupled NMOS = {latch_gm * 1e3:.2f} mS")
    say(f"  regeneration from 50 mV to VDDA/2: (20 fF / gm) ln(1.65 V / 50 mV) = {regeneration * 1e9:.3f} ns")
    gate_on = d.KP_N / 2 * d.LOGIC["n"] / d.LOGIC["l"] * (VDDA - d.VTH_N) ** 2
    slow_on = d.KP_N / 2 * d.LOGIC["n"] / d.LOGIC["l"] * (1.8 - d.VTH_N) ** 2
    gate = 15e-15 * VDDA / gate_on
    slow = 15e-15 * 1.8 / slow_on
    shifter = 4 * gate
    decision = shifter + 4 * gate + regeneration + 4 * gate + 2 * slow
    say(f"  gate delay C VDD / I_on with 15 fF of gate, drain and wire: {gate * 1e9:.3f} ns on VDDA,"
        f" {slow * 1e9:.3f} ns on VCCD")
    say(f"  decision at 50 mV = up-shifter (4 gates) + 4 clock gates + regeneration + 4 gates + 2 gates on VCCD"
        f" = {decision * 1e9:.2f} ns")

    resistance = d.SLOPE_FACTOR * d.THERMAL_VOLTAGE * math.log(s["bias_ratio"]) / s["bias_current"]
    say("bias")
    say(f"  R = n Vt ln K / I = {resistance / 1e3:.0f} kOhm, {resistance / d.XHIGH_SHEET * 0.35:.1f} um of 0.35 um xhigh_po")
    # the square-law and weak-inversion estimates above miss the simulated currents by more than 30 % at cold
    say("  simulated with tests/cases/bias_probe.py on the netlist of commit 11ac6a8: preamplifier tail 2.96 uA at tt,"
        " 2.23 uA at sf_cold_low and 4.06 uA at fs_hot_high, so the reference is about 0.247 uA at tt; with the"
        " multiplier pair and the tail mirror drawn in equal units the tt tail fell from 3.64 uA (commit 645a313)")

    timeout = timer_time(s["timeout_cap"], s["bias_current"])
    hold = (s["latch_hold_stages"] + 3) * gate
    say("clock")
    say(f"  latch phase: ends once both sr latches hold the decision, {decision * 1e9:.1f} ns at 50 mV, or at the"
        f" time-out (C + 8 fF of gates) (VDDA / 2) / I = {timeout * 1e9:.0f} ns")
    # the bias probe's reference current is some 25 % below the record's, which lengthens every timer
    cold = SIMULATED_COLD_TAIL / s["tail_ratio"]
    say(f"  with the simulated reference of about {SIMULATED_REFERENCE * 1e6:.2f} uA at tt (bias probe, above) the"
        f" time-out is {timeout * s['bias_current'] / SIMULATED_REFERENCE * 1e9:.0f} ns, and at sf_cold_low (tails"
        f" {SIMULATED_COLD_TAIL * 1e6:.2f} uA, a reference of {cold * 1e6:.3f} uA)"
        f" {timeout * s['bias_current'] / cold * 1e9:.0f} ns")
    say(f"  strongarm reset {s['latch_hold_stages']} inverters, a nor and an inverter after LATCHB rises:"
        f" {hold * 1e9:.2f} ns")
    say(f"  auto-zero at 1 MHz with the time-out taken: 500 ns - {timeout * 1e9:.0f} ns - {hold * 1e9:.1f} ns ="
        f" {(500e-9 - timeout - hold) * 1e9:.0f} ns (at least 300 ns asked)")
    say(f"  preamplifier reset = (C + 8 fF of gates) (VDDA / 2) / I = {reset_time * 1e9:.0f} ns"
        f" of the 300 ns auto-zero at 1 MHz")

    stack = 0.42 / (s["startup_stack"] * d.LONGEST)
    pull_up = d.KP_P / 2 * stack * (VDDA - d.VTH_P) ** 2
    say("start-up and levels")
    say(f"  start-up pull-up: {s['startup_stack']} pmos of 0.42/{d.LONGEST:g} in series, KP/2 W/L (VDDA - Vth)^2 ="
        f" {pull_up * 1e6:.2f} uA against a sink of {s['starve_ratio']} x {s['bias_current'] * 1e6:g} uA")
    diode, read = level_parts(s)
    say(f"  VDDA level: |Vgs| of the pmos diode + Vgs of the nmos read, each at {s['bias_current'] * 1e6:g} uA"
        f" = {diode:.2f} V + {read:.2f} V = {diode + read:.2f} V")

    # every branch that carries a copy of the reference while the block runs: the multiplier's two, the mirror's input
    # and cascode bias, both tails, the level detector's two, the timers' mirror (TN and bt), and the start-up pull-up
    # against its sink
    branches = 2 + 2 + 2 * s["tail_ratio"] + 2 + 2
    static = branches * s["bias_current"] + pull_up
    say("supply")
    say(f"  static VDDA current = ({branches} x {s['bias_current'] * 1e6:g} uA) + the start-up pull-up"
        f" {pull_up * 1e6:.2f} uA = {static * 1e6:.2f} uA; with the simulated reference of about"
        f" {SIMULATED_REFERENCE * 1e6:.2f} uA, {(branches * SIMULATED_REFERENCE + pull_up) * 1e6:.2f} uA")
    return lines, resistance, decision


def hand_decision_ns(sizes):
    return record(sizes)[2] * 1e9


Fet = collections.namedtuple("Fet", "name kind drain gate source w l fingers")
Pair = collections.namedtuple("Pair", "name kind w l fingers style nets")

# the summing nodes' array: C_th and C_in in rows of this many units, and the negative node's dummy, a ninth of
# their sum, as one more column; the ring of dummy units is this narrow
COLUMNS = 9
DUMMY_SHARE = 9
EDGE = 2.1


def finger(total, fingers):
    """Width of one finger of a device of this total width, which must fall on the grid."""
    w = round(total / fingers, 6)
    if abs(round(w / 0.005) * 0.005 - w) > 1e-9:
        raise ValueError(f"{total} um in {fingers} fingers is off the 0.005 um grid")
    return w


def comparator_parts(s):
    """Every device of one comparator: single fets, the two matched pairs and the capacitor counts."""
    l, ll = s["switch_l"], s["latch_l"]
    f = s["fingers"]

    def fet(name, kind, drain, gate, source, total, length, key):
        return Fet(name, kind, drain, gate, source, finger(total, f[key]), length, f[key])

    bottom_n, bottom_p = s["bottom_switch_n"], s["bottom_switch_p"]
    sum_n = finger(s["sum_switch_n"], f["sum_switch"])
    sum_p = finger(s["sum_switch_p"], f["sum_switch"])
    fets = [
        fet("bin_vpk_n", "n", "BIN", "BAZ", "VPK", bottom_n, l, "bottom_switch_n"),
        fet("bin_vpk_p", "p", "BIN", "BAZB", "VPK", bottom_p, l, "bottom_switch_p"),
        fet("bin_ref_n", "n", "BIN", "BCM", "VREF", bottom_n, l, "bottom_switch_n"),
        fet("bin_ref_p", "p", "BIN", "BCMB", "VREF", bottom_p, l, "bottom_switch_p"),
        fet("bth_vss_n", "n", "BTH", "BAZ", "VSS", bottom_n, l, "bottom_switch_n"),
        fet("bth_ref_n", "n", "BTH", "BCM", "VREF", bottom_n, l, "bottom_switch_n"),
        fet("bth_ref_p", "p", "BTH", "BCMB", "VREF", bottom_p, l, "bottom_switch_p"),
        # the negative node's switches are a ninth of the positive node's, as its dummy is, so that charge
        # injection steps both nodes alike
        Fet("sump_n", "n", "SUMP", "SAZ", "VREF", sum_n, l, f["sum_switch"]),
        Fet("sump_p", "p", "SUMP", "SAZB", "VREF", sum_p, l, f["sum_switch"]),
        Fet("sumn_n", "n", "SUMN", "SAZ", "VREF", sum_n, l, f["sum_switch"] // DUMMY_SHARE),
        Fet("sumn_p", "p", "SUMN", "SAZB", "VREF", sum_p, l, f["sum_switch"] // DUMMY_SHARE),
        fet("load_n", "p", "ON", "ON", "VDDA", s["pre_load_w"], s["pre_load_l"], "pre_load"),
        fet("load_p", "p", "OP", "OP", "VDDA", s["pre_load_w"], s["pre_load_l"], "pre_load"),
        fet("cross_n", "p", "ON", "OP", "VDDA", s["pre_cross_w"], s["pre_cross_l"], "pre_cross"),
        fet("cross_p", "p", "OP", "ON", "VDDA", s["pre_cross_w"], s["pre_cross_l"], "pre_cross"),
        fet("prst_n", "n", "OP", "PRST", "ON", s["latch_switch_n"], l, "latch_switch_n"),
        fet("prst_p", "p", "OP", "PRSTB", "ON", s["latch_switch_p"], l, "latch_switch_p"),
        fet("lp_n", "n", "LP", "SAZ", "VREF", s["latch_switch_n"], l, "latch_switch_n"),
        fet("lp_p", "p", "LP", "SAZB", "VREF", s["latch_switch_p"], l, "latch_switch_p"),
        fet("ln_n", "n", "LN", "SAZ", "VREF", s["latch_switch_n"], l, "latch_switch_n"),
        fet("ln_p", "p", "LN", "SAZB", "VREF", s["latch_switch_p"], l, "latch_switch_p"),
        # the strongarm's inputs are cut from the offset capacitors through the latch phase, because its kick
        # reached the preamplifier's outputs through them, and the preamplifier's halves, unequal by the offset it
        # stores, turned that common kick into a differential one; a pmos capacitor on each input holds it meanwhile
        fet("isolate_p", "p", "GP", "ISOLATE", "LP", s["isolate_w"], l, "isolate"),
        fet("isolate_n", "p", "GN", "ISOLATE", "LN", s["isolate_w"], l, "isolate"),
        fet("gate_cap_p", "p", "VDDA", "GP", "VDDA", s["gate_cap_w"], s["gate_cap_l"], "gate_cap"),
        fet("gate_cap_n", "p", "VDDA", "GN", "VDDA", s["gate_cap_w"], s["gate_cap_l"], "gate_cap"),
        fet("tail", "n", "XT", "LATCH", "VSS", s["latch_tail_w"], s["latch_tail_l"], "latch_tail"),
        fet("regen_np", "n", "ZP", "ZN", "XP", s["latch_n_w"], ll, "latch_n"),
        fet("regen_nn", "n", "ZN", "ZP", "XN", s["latch_n_w"], ll, "latch_n"),
        fet("regen_pp", "p", "ZP", "ZN", "VDDA", s["latch_p_w"], ll, "latch_p"),
        fet("regen_pn", "p", "ZN", "ZP", "VDDA", s["latch_p_w"], ll, "latch_p"),
    ]
    for node in ("ZP", "ZN", "XP", "XN"):
        fets.append(fet(f"reset_{node.lower()}", "p", node, "LATCH", "VDDA", s["latch_reset_w"], ll, "latch_reset"))

    # sr latch of nor gates, set and reset only while LATCHB is low, because an output of the strongarm dips
    # while it resets; Q is high when the last decision had VPK below the trip point
    n, p, gate_l = d.LOGIC["n"], d.LOGIC["p"], d.LOGIC["l"]
    for name, a, b, y in (("set", "ZP", "LATCHB", "SET"), ("reset", "ZN", "LATCHB", "RESET"),
                          ("q", "RESET", "QB", "Q"), ("qb", "SET", "Q", "QB")):
        fets += [Fet(f"{name}_pa", "p", f"{name}_m", a, "VDDA", finger(2 * p, f["nor_p"]), gate_l, f["nor_p"]),
                 Fet(f"{name}_pb", "p", y, b, f"{name}_m", finger(2 * p, f["nor_p"]), gate_l, f["nor_p"]),
                 Fet(f"{name}_na", "n", y, a, "VSS", n, gate_l, 1),
                 Fet(f"{name}_nb", "n", y, b, "VSS", n, gate_l, 1)]

    # the node between the gating nor's pmos floats between latch phases at a level the last decision set, and
    # kicked the strongarm outputs towards it at the next strobe, so it is held on VDDA through auto-zero
    for name in ("set", "reset"):
        fets.append(Fet(f"{name}_hold", "p", f"{name}_m", "SAZB", "VDDA", s["hold_w"], gate_l, 1))

    pairs = [
        Pair("preamp", "n", finger(s["pre_in_w"], f["pre_in"]), s["pre_in_l"], f["pre_in"], "ABBA",
             {"DA": "ON", "GA": "SUMP", "DB": "OP", "GB": "SUMN", "S": "TAIL", "B": "VSS"}),
        Pair("latch", "n", finger(s["latch_in_w"], f["latch_in"]), s["latch_in_l"], f["latch_in"], "ABBA",
             {"DA": "XP", "GA": "GP", "DB": "XN", "GB": "GN", "S": "XT", "B": "VSS"}),
    ]
    return fets, pairs


def capacitor_map(s):
    """Rows of the summing nodes' array: C_th (T) and C_in (I) point-symmetric, the dummy (D) in columns beside them."""
    from ..layout.mim import symmetric_map
    rows = -(-(s["c_in"] + s["c_th"]) // COLUMNS)
    dummy = dummy_units(s)
    if dummy % rows:
        raise ValueError(f"a dummy of {dummy} units does not fill columns of {rows}")
    return [line + "D" * (dummy // rows) for line in symmetric_map(rows, COLUMNS, {"T": s["c_th"], "I": s["c_in"]})]


def dummy_units(s):
    """Units of the negative node's dummy, the same in both comparators."""
    return round((s["c_in"] + s["c_th_upper"]) / DUMMY_SHARE)


CAPACITORS = {"T": ("CTH", "SUMP", "BTH"), "I": ("CIN", "SUMP", "BIN"), "D": ("CDUMMY", "SUMN", "VREF")}
OFFSET_CAPACITORS = {"P": ("COSP", "LP", "OP"), "N": ("COSN", "LN", "ON")}


def comparator(s):
    """One auto-zeroed comparator at finger level, with the dummies of its pairs and arrays: the LVS schematic."""
    from ..layout.matched import common_centroid_pair
    from ..layout.mim import mim_array

    c = Netlist("comparator", COMPARATOR_PORTS)
    fets, pairs = comparator_parts(s)
    c.comment("summing nodes: C_in and C_th on the positive node, a ninth of their sum on the negative")
    array = mim_array(s["unit"], s["unit"], capacitor_map(s), CAPACITORS, shield="VSS", edge=EDGE, name="sum_array")
    c.lines += array.netlist
    c.comment("offset capacitors, top plate on the latch input")
    offset = mim_array(s["offset_cap"], s["offset_cap"], ["PN"], OFFSET_CAPACITORS, shield="VSS", edge=EDGE,
                       name="offset_array")
    c.lines += [f"XOFFSET_{line[1:]}" for line in offset.netlist]
    c.comment("preamplifier and strongarm input pairs")
    for pair in pairs:
        c.lines += common_centroid_pair(pair.kind, pair.w, pair.l, pair.fingers, pair.style, nets=pair.nets,
                                        name=f"ccpair_{pair.name}", prefix=f"M{pair.name.upper()}_").netlist
    c.comment("switches, loads, strongarm and sr latch")
    for fet in fets:
        model, body = (d.NFET, "VSS") if fet.kind == "n" else (d.PFET, "VDDA")
        c._check(fet.w, fet.l)
        for number in range(fet.fingers):
            c.lines.append(f"XM{fet.name.upper()}_{number + 1} {fet.drain} {fet.gate} {fet.source} {body} {model}"
                           f" W={fet.w:g} L={fet.l:g}")
    return c


COMPARATOR_PORTS = ("VPK VREF Q QB SET RESET TAIL VDDA VSS SAZ SAZB BAZ BAZB BCM BCMB LATCH LATCHB ISOLATE PRST"
                    " PRSTB")
PAIR_PORTS = ("VPK VREF Q_UPPER QB_UPPER Q_LOWER QB_LOWER SET_UPPER RESET_UPPER SET_LOWER RESET_LOWER TAIL_UPPER"
              " TAIL_LOWER VDDA VSS SAZ SAZB BAZ BAZB BCM BCMB LATCH LATCHB ISOLATE PRST PRSTB")
OWN = ("Q", "QB", "SET", "RESET", "TAIL")


def comparator_pair():
    """Both comparators, each with its own flags and tail, sharing every other port."""
    pair = Netlist("comparator_pair", PAIR_PORTS)
    for side in ("upper", "lower"):
        pair.instance(f"comparator_{side}",
                      *[f"{net}_{side.upper()}" if net in OWN else net for net in COMPARATOR_PORTS.split()])
    return pair


TIMERS = {"T": ("CTMO", "tmo", "VSS"), "P": ("CPRS", "prs", "VSS")}


def timer_array(s):
    """The two timers' MIM units side by side under a shield on ground, without a dummy ring, because dummies 2 um
    long leave Magic no whole top contact beside their via4."""
    from ..layout.mim import mim_array
    if s["timeout_cap"] != s["reset_cap"]:
        raise ValueError("the time-out and reset capacitors share one array of equal units")
    return mim_array(s["timeout_cap"], s["timeout_cap"], ["TP"], TIMERS, dummies=0, shield="VSS", name="mimarray_timers")


def timer(w, s, node, enable_b):
    """A node charged by a copy of the bias current while enable_b is low, emptied while it is high, and read. The
    copy's drain is switched and swings with each clock edge, so its gate is the timers' own mirror bt and not BP."""
    l = d.LOGIC["l"]
    w.pfet(node, enable_b, f"{node}_src", 1.0, l)
    w.pfet(f"{node}_src", "bt", "VDDA", s["bias_p_w"], s["bias_p_l"])
    w.nfet(node, enable_b, "VSS", 1.0, l)
    w.instance("hv_inv", node, f"{node}_b", "VDDA", "VSS")
    w.instance("hv_inv", f"{node}_b", f"{node}_done", "VDDA", "VSS")


def tail_mirror(s):
    from ..layout.matched import cascoded_mirror
    return cascoded_mirror("n", s["tail_w"], s["tail_l"], s["tail_cascode_l"], (s["tail_ratio"], s["tail_ratio"]), 1,
                           rows=3, nets={"IN": "tail_in", "VC": "vc", "B": "VSS", "OUT1": "TAIL_UPPER",
                                         "OUT2": "TAIL_LOWER"}, name="cmirror_bias_tail", prefix="MTAIL_")


def resistor_length(resistance):
    """Body length in um of the 0.35 um xhigh_po that makes this resistance, as drawn and netlisted."""
    return round(resistance / d.XHIGH_SHEET * 0.35, 2)


def multiplier_pair(s):
    from ..layout.matched import ratioed_pair
    return ratioed_pair("n", s["bias_n_w"], s["bias_n_l"], (1, s["bias_ratio"]),
                        {"DA": "bn", "GA": "bn", "SA": "VSS", "DB": "BP", "GB": "bn", "SB": "br", "B": "VSS"},
                        name="ccpair_bias_multiplier", prefix="MBETA_")


BIAS_PORTS = "RUN STOP TN TAIL_UPPER TAIL_LOWER BIAS_GOOD VDDA_OK WAKE_RN VDDA VSS"


def bias(s, resistance):
    """Beta multiplier with its start-up, the preamplifier tails, the bias-good and VDDA-level detectors, and the
    wake-up count's reset."""
    b = Netlist("bias", BIAS_PORTS)
    l = d.LOGIC["l"]

    b.comment("beta multiplier; PD pulls the gates to their rails")
    p_w, p_l = s["bias_p_w"], s["bias_p_l"]
    b.lines += multiplier_pair(s).netlist
    b.resistor("br", "VSS", resistor_length(resistance))
    b.pfet("bn", "BP", "VDDA", p_w, p_l)
    b.pfet("BP", "BP", "VDDA", p_w, p_l)
    b.pfet("BP", "RUN", "VDDA", 1.0, l)
    b.nfet("bn", "STOP", "VSS", 1.0, l)

    b.comment("a copy of the reference into the diode TN, from which the clock cell's timers take their own mirror:")
    b.comment("the timers switch their sources' drains, and no such drain may sit on BP, which the tails follow (W8)")
    b.pfet("TN", "BP", "VDDA", p_w, p_l)
    b.nfet("TN", "TN", "VSS", s["bias_n_w"], s["bias_n_l"])

    b.comment("reference into the tail mirror, and the cascode bias")
    b.pfet("tail_in", "BP", "VDDA", p_w, p_l)
    b.pfet("vc", "BP", "VDDA", p_w, p_l)
    b.nfet("vc", "vc", "VSS", s["cascode_bias_w"], s["cascode_bias_l"])
    b.nfet("tail_in", "STOP", "VSS", 1.0, l)
    b.nfet("vc", "STOP", "VSS", 1.0, l)
    tw, tl = s["tail_w"], s["tail_l"]
    b.lines += tail_mirror(s).netlist

    b.comment("start-up: a weak pull-up on starve against a copy of the tail reference; while the loop carries no")
    b.comment("current starve stays high and pulls the pmos gates down, and the loop's own current cuts it off")
    chain = s["startup_stack"]
    b.pfet("starve", "STOP", "su_1", 0.42, l)
    for link in range(1, chain + 1):
        b.pfet(f"su_{link}", "VSS", "VDDA" if link == chain else f"su_{link + 1}", 0.42, d.LONGEST)
    b.nfet("starve", "tail_in", "VSS", tw * 2 * s["starve_ratio"], tl)
    b.nfet("starve", "STOP", "VSS", 1.0, l)
    b.nfet("BP", "starve", "VSS", 0.42, 1.0)
    b.instance("hv_inv", "starve", "BIAS_GOOD", "VDDA", "VSS")

    b.comment("VDDA level: a pmos diode and an nmos gate in series must carry copies of the reference current;")
    b.comment("once VDDA_OK is up a second read device lowers the level that releases it, for hysteresis")
    b.pfet("lvl", "lvl", "VDDA", s["level_diode_w"], s["level_diode_l"])
    b.nfet("lvl", "tail_in", "VSS", tw * 2, tl)
    b.pfet("low", "BP", "VDDA", p_w, p_l)
    b.nfet("low", "lvl", "VSS", s["level_read_w"], s["level_read_l"])
    b.nfet("low", "lvl", "low_h", s["level_read_w"], s["level_read_l"])
    b.nfet("low_h", "VDDA_OK", "VSS", 1.0, l)
    b.instance("hv_inv", "low", "VDDA_OK", "VDDA", "VSS")

    b.comment("the wake-up count stays in reset until the bias is good and VDDA is up")
    b.instance("hv_nand3", "RUN", "BIAS_GOOD", "VDDA_OK", "wake_r", "VDDA", "VSS")
    b.instance("hv_inv", "wake_r", "WAKE_RN", "VDDA", "VSS")
    return b


CLOCK_PORTS = ("CLK PD RUN STOP CK TN SET_UPPER RESET_UPPER SET_LOWER RESET_LOWER LATCH LATCHB PHASE SAZ SAZB BAZ"
               " BAZB BCM BCMB PRST PRSTB VDDA VCCD VSS")


def clock(s):
    """Up-shifters, power-down, the latch phase, the auto-zero and bottom-plate phases and the preamplifier reset."""
    w = Netlist("clock", CLOCK_PORTS)
    l = d.LOGIC["l"]

    w.comment("up-shifters: CLK and PD to VDDA; PD reads as asserted while VCCD is absent")
    for name in ("CLK", "PD"):
        w.nfet(f"{name}_nb", name, "VSS", 0.5, l)
        w.pfet(f"{name}_nb", name, "VCCD", 1.0, l, "VCCD")
        w.nfet(f"{name}_hb", name, "VSS", 4.0, l)
        w.nfet(f"{name}_h", f"{name}_nb", "VSS", 4.0, l)
        w.pfet(f"{name}_hb", f"{name}_h", "VDDA", 0.42, 1.0)
        w.pfet(f"{name}_h", f"{name}_hb", "VDDA", 0.42, 1.0)
    w.pfet("vccd_lost", "VCCD", "vccd_lost_m", 0.42, 20.0)
    w.pfet("vccd_lost_m", "VCCD", "VDDA", 0.42, 20.0)
    w.nfet("vccd_lost", "VCCD", "VSS", 1.0, 1.0)
    w.comment("while VCCD is lost the PD up-shifter is set to asserted, and it keeps that state until its input")
    w.comment("reads PD low, so that a PD tied high holds the block from the first moment that VCCD rises once VDDA")
    w.comment("is up (W9); while VDDA is still rising, RUN can rise for a short time")
    w.nfet("PD_hb", "vccd_lost", "VSS", 1.0, l)
    w.instance("hv_nor2", "PD_h", "vccd_lost", "RUN", "VDDA", "VSS")
    w.instance("hv_inv", "RUN", "STOP", "VDDA", "VSS")

    w.comment("the clock inside the block stops low while PD is high or VCCD is lost, so that the block then draws")
    w.comment("only leakage and the shifter's own edges")
    w.instance("hv_nand2", "CLK_h", "RUN", "ck_gb", "VDDA", "VSS")
    w.instance("hv_inv", "ck_gb", "CK", "VDDA", "VSS")

    w.comment("latch phase: from the strobe until both sr latches have taken the decision, or the time-out")
    w.instance("hv_inv", "CK", "ck_b", "VDDA", "VSS")
    timer(w, s, "tmo", "ck_b")
    w.instance("hv_nor2", "SET_UPPER", "RESET_UPPER", "open_upper", "VDDA", "VSS")
    w.instance("hv_nor2", "SET_LOWER", "RESET_LOWER", "open_lower", "VDDA", "VSS")
    w.instance("hv_nor2", "open_upper", "open_lower", "resolved", "VDDA", "VSS")
    w.instance("hv_nor2", "resolved", "tmo_done", "end_b", "VDDA", "VSS")
    w.instance("hv_inv", "end_b", "end", "VDDA", "VSS")
    w.instance("hv_nor2", "end", "ended", "ended_b", "VDDA", "VSS")
    w.instance("hv_nor2", "ck_b", "ended_b", "ended", "VDDA", "VSS")
    w.instance("hv_nand2", "CK", "ended_b", "LATCHB", "VDDA", "VSS")

    w.comment("the strongarm resets a few gates after LATCHB has closed the sr latch's inputs, so that no dip of its")
    w.comment("outputs can reach the sr latch whatever the time step")
    w.instance("hv_inv", "LATCHB", "PHASE", "VDDA", "VSS")
    previous = "PHASE"
    for stage in range(1, s["latch_hold_stages"] + 1):
        w.instance("hv_inv", previous, f"phase_{stage}", "VDDA", "VSS")
        previous = f"phase_{stage}"
    w.instance("hv_nor2", "PHASE", previous, "latch_off", "VDDA", "VSS")
    w.instance("hv_inv", "latch_off", "LATCH", "VDDA", "VSS")

    w.comment("auto-zero: the rest of CLK high once the strongarm is reset")
    w.instance("hv_nand3", "CK", "ended", "latch_off", "az_b", "VDDA", "VSS")
    w.instance("hv_inv", "az_b", "SAZ", "VDDA", "VSS")
    w.instance("hv_inv", "SAZ", "SAZB", "VDDA", "VSS")
    w.comment("bottom-plate phases: BAZ follows SAZ late, BCM is its non-overlapping complement")
    w.instance("hv_nor2", "az_b", "bcm_d", "baz_n", "VDDA", "VSS")
    w.instance("hv_inv", "baz_n", "baz_1", "VDDA", "VSS")
    w.instance("hv_inv", "baz_1", "BAZ", "VDDA", "VSS")
    w.instance("hv_inv", "BAZ", "BAZB", "VDDA", "VSS")
    w.instance("hv_inv", "BAZB", "baz_d", "VDDA", "VSS")
    w.instance("hv_nor2", "SAZ", "baz_d", "bcm_n", "VDDA", "VSS")
    w.instance("hv_inv", "bcm_n", "bcm_1", "VDDA", "VSS")
    w.instance("hv_inv", "bcm_1", "BCM", "VDDA", "VSS")
    w.instance("hv_inv", "BCM", "BCMB", "VDDA", "VSS")
    w.instance("hv_inv", "BCMB", "bcm_d", "VDDA", "VSS")

    w.comment("preamplifier reset: the first part of auto-zero, timed by the bias current so that it does not shrink")
    w.comment("at high VDDA while the bottom plates still swing")
    timer(w, s, "prs", "SAZB")
    w.instance("hv_nor2", "SAZB", "prs_done", "PRST", "VDDA", "VSS")
    w.instance("hv_inv", "PRST", "PRSTB", "VDDA", "VSS")

    w.comment("the timers' mirror: a copy of TN into the pmos diode bt, whose gate the timers' sources share")
    w.nfet("bt", "TN", "VSS", s["bias_n_w"], s["bias_n_l"])
    w.pfet("bt", "bt", "VDDA", s["bias_p_w"], s["bias_p_l"])
    w.pfet("VDDA", "bt", "VDDA", s["timer_mirror_cap"], s["timer_mirror_cap"])

    w.comment("timing capacitors")
    w.lines += timer_array(s).netlist
    return w


FLAGS_PORTS = "CK WAKE_RN Q_UPPER QB_UPPER Q_LOWER QB_LOWER UP DOWN VDDA VCCD VSS"


def flags(s):
    """The wake-up count, the flag gating and the down-shifters."""
    w = Netlist("flags", FLAGS_PORTS)
    w.comment(f"wake-up count: {s['wake_count']} falling CLK edges after reset, then the flags are enabled")
    # a ripple counter's last bit rises after a power of two of edges
    bits = s["wake_count"].bit_length()
    if s["wake_count"] != 1 << (bits - 1):
        raise ValueError(f"a wake-up count of {s['wake_count']} edges is not a power of two")
    w.instance("hv_nor2", "CK", "enable", "count_ck", "VDDA", "VSS")
    previous = "count_ck"
    for bit in range(bits):
        w.instance("hv_dffr", f"count_qb{bit}", previous, "WAKE_RN", f"count_q{bit}", f"count_qb{bit}", "VDDA", "VSS")
        previous = f"count_qb{bit}"
    w.instance("hv_inv", previous, "enable", "VDDA", "VSS")

    w.comment("flags: each gated by the other's complement, then down to VCCD")
    w.instance("hv_nand3", "enable", "Q_LOWER", "Q_UPPER", "up_b", "VDDA", "VSS")
    w.instance("hv_nand3", "enable", "QB_LOWER", "QB_UPPER", "down_b", "VDDA", "VSS")
    for flag in ("up", "down"):
        w.instance("hv_inv", f"{flag}_b", f"{flag}_h", "VDDA", "VSS")
        w.instance("hv_inv", f"{flag}_h", f"{flag}_l", "VCCD", "VSS")
        w.instance("hv_inv", f"{flag}_l", flag.upper(), "VCCD", "VSS")
    return w


def window(s):
    w = Netlist("window", "VPK VREF CLK PD UP DOWN VDDA VCCD VSS")
    w.instance("bias", "run", "stop", "tn", "tail_upper", "tail_lower", "bias_good", "vdda_ok", "wake_rn", "VDDA",
               "VSS")
    w.instance("clock", "CLK", "PD", "run", "stop", "ck", "tn", "set_upper", "reset_upper", "set_lower",
               "reset_lower", "LATCH", "LATCHB", "phase", "SAZ", "SAZB", "BAZ", "BAZB", "BCM", "BCMB", "PRST", "PRSTB",
               "VDDA", "VCCD", "VSS")
    w.instance("comparator_pair", "VPK", "VREF", "q_upper", "qb_upper", "q_lower", "qb_lower", "set_upper",
               "reset_upper", "set_lower", "reset_lower", "tail_upper", "tail_lower", "VDDA", "VSS", "SAZ", "SAZB",
               "BAZ", "BAZB", "BCM", "BCMB", "LATCH", "LATCHB", "phase", "PRST", "PRSTB")
    w.instance("flags", "ck", "wake_rn", "q_upper", "qb_upper", "q_lower", "qb_lower", "UP", "DOWN", "VDDA", "VCCD",
               "VSS")
    return w


def netlists(sizes):
    upper = dict(sizes, c_th=sizes["c_th_upper"])
    lower = dict(sizes, c_th=sizes["c_th_lower"])
    cells = d.gates()
    for side, values in (("upper", upper), ("lower", lower)):
        cell = comparator(values)
        cell.name = f"comparator_{side}"
        cells.append(cell)
    cells.append(comparator_pair())
    lines, resistance, _ = record(sizes)
    cells += [bias(sizes, resistance), clock(sizes), flags(sizes), window(sizes)]
    return cells, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelock.sizing.window")
    parser.add_argument("--out", default="build/netlist", type=pathlib.Path)
    args = parser.parse_args(argv)
    cells, lines = netlists(SIZES)
    print("\n".join(lines))
    args.out.mkdir(parents=True, exist_ok=True)
    head = "* written by abelock.sizing.window from its size record; do not edit\n"
    (args.out / "window.spice").write_text(head + "\n".join(cell.text() for cell in cells))
    by_name = {cell.name: cell for cell in cells}
    for side in ("upper", "lower"):
        (args.out / f"comparator_{side}.spice").write_text(head + by_name[f"comparator_{side}"].text())
    (args.out / "comparator_pair.spice").write_text(
        head + "".join(by_name[name].text() for name in ("comparator_upper", "comparator_lower", "comparator_pair")))
    gates = "".join(cell.text() for cell in d.gates())
    for name in ("bias", "clock", "flags"):
        (args.out / f"{name}.spice").write_text(head + gates + by_name[name].text())
    k_upper, k_lower = thresholds(SIZES)
    (args.out / "window_thresholds.spice").write_text(
        head + f".param k_upper = {k_upper:.10g} k_lower = {k_lower:.10g}\n"
        f".param wake_count = {SIZES['wake_count']}\n")
    (args.out / "window_sizing.txt").write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}/window.spice, window_thresholds.spice and window_sizing.txt")


if __name__ == "__main__":
    main()
