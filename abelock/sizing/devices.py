"""Netlist lines of kit devices and of the project's own thick-oxide gates, with the kit's figures the sizing uses."""

import math

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES = "sky130_fd_pr__res_xhigh_po_0p35"

# kit figures at tt, 27 C, read from dc sweeps of W/L = 1/1 devices (n from 130 mV a decade below threshold)
THERMAL_VOLTAGE = 0.02569
SLOPE_FACTOR = 2.2
KP_N = 112e-6                 # A/V2, strong inversion, nfet_g5v0d10v5
KP_P = 35e-6                  # A/V2, strong inversion, pfet_g5v0d10v5
VTH_N = 0.95
VTH_P = 1.10
COX = 3.0e-3                  # F/m2, 11.4 nm of thick gate oxide
MIM_AREA = 2.0e-15            # F/um2, camimc
MIM_PERIMETER = 0.19e-15      # F/um, cpmimc
MIM_SHRINK = 0.025            # um per side, m3_dw in the model
MIM_MATCHING = 0.028          # relative sigma of a 1 um2 unit, scaled by 1/sqrt(area)
XHIGH_SHEET = 2000.0          # Ohm per square, res_xhigh_po
LONGEST = 20.0                # um, the longest g5v0d10v5 channel the kit's models bin
NARROWEST = 0.42              # um
BOLTZMANN = 1.380649e-23


def mim_capacitance(w, l):
    wc, lc = w - 2 * MIM_SHRINK, l - 2 * MIM_SHRINK
    return MIM_AREA * wc * lc + MIM_PERIMETER * 2 * (wc + lc)


def mim_sigma(w, l, units):
    """Relative sigma of a capacitor of this many units."""
    return MIM_MATCHING / math.sqrt((w - 2 * MIM_SHRINK) * (l - 2 * MIM_SHRINK) * units)


class Netlist:
    """Lines of one subcircuit; devices are numbered as they are added."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = ports.split()
        self.lines = []
        self.count = {}

    def _name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def _check(self, w, l):
        if w < NARROWEST - 1e-9 or not 0.5 - 1e-9 <= l <= LONGEST + 1e-9:
            raise ValueError(f"{self.name}: the kit models no g5v0d10v5 of w {w} um and l {l} um")

    def nfet(self, d, g, s, w, l, b="VSS"):
        self._check(w, l)
        self.lines.append(f"X{self._name('MN')} {d} {g} {s} {b} {NFET} W={w:g} L={l:g}")

    def pfet(self, d, g, s, w, l, b="VDDA"):
        self._check(w, l)
        self.lines.append(f"X{self._name('MP')} {d} {g} {s} {b} {PFET} W={w:g} L={l:g}")

    def mim(self, top, bottom, w, l, units=1):
        for _ in range(units):
            self.lines.append(f"X{self._name('C')} {top} {bottom} {MIM} W={w:g} L={l:g}")

    def resistor(self, a, b, length, body="VSS"):
        self.lines.append(f"X{self._name('R')} {a} {b} {body} {RES} L={length:g}")

    def instance(self, cell, *nets):
        self.lines.append(f"X{self._name('X')} {' '.join(nets)} {cell}")

    def comment(self, text):
        self.lines.append(f"* {text}")

    def text(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines, f".ends {self.name}", ""])


# thick-oxide logic on VDDA, or on VCCD where the supply pins say so
LOGIC = {"n": 0.5, "p": 1.0, "l": 0.5}


def gates():
    """The project's own gates: inverter, nand2, nand3, nor2, transmission gate and a reset flip-flop."""
    n, p, l = LOGIC["n"], LOGIC["p"], LOGIC["l"]
    cells = []

    inv = Netlist("hv_inv", "A Y VDD VSS")
    inv.pfet("Y", "A", "VDD", p, l, "VDD")
    inv.nfet("Y", "A", "VSS", n, l)
    cells.append(inv)

    nand2 = Netlist("hv_nand2", "A B Y VDD VSS")
    nand2.pfet("Y", "A", "VDD", p, l, "VDD")
    nand2.pfet("Y", "B", "VDD", p, l, "VDD")
    nand2.nfet("Y", "A", "m", 2 * n, l)
    nand2.nfet("m", "B", "VSS", 2 * n, l)
    cells.append(nand2)

    nand3 = Netlist("hv_nand3", "A B C Y VDD VSS")
    for pin in "ABC":
        nand3.pfet("Y", pin, "VDD", p, l, "VDD")
    nand3.nfet("Y", "A", "m1", 3 * n, l)
    nand3.nfet("m1", "B", "m2", 3 * n, l)
    nand3.nfet("m2", "C", "VSS", 3 * n, l)
    cells.append(nand3)

    nor2 = Netlist("hv_nor2", "A B Y VDD VSS")
    nor2.pfet("m", "A", "VDD", 2 * p, l, "VDD")
    nor2.pfet("Y", "B", "m", 2 * p, l, "VDD")
    nor2.nfet("Y", "A", "VSS", n, l)
    nor2.nfet("Y", "B", "VSS", n, l)
    cells.append(nor2)

    tg = Netlist("hv_tg", "A B EN ENB VDD VSS")
    tg.nfet("A", "EN", "B", n, l)
    tg.pfet("A", "ENB", "B", p, l, "VDD")
    cells.append(tg)

    # positive-edge flip-flop with an active-low reset that clears Q. Master and slave are opened by two
    # non-overlapping phases: each phase waits until the other phase and its complement have both switched off, so
    # that no edge leaves the two latches open together. With the clock and its one complement on the switches, a
    # flip-flop of the wake-up count toggled on the falling edge at ff, -40 C and 3.6 V.
    dff = Netlist("hv_dffr", "D CK RN Q QB VDD VSS")
    dff.instance("hv_inv", "CK", "ckb", "VDD", "VSS")
    dff.instance("hv_nor2", "CK", "slave_late", "master", "VDD", "VSS")
    dff.instance("hv_inv", "master", "master_b", "VDD", "VSS")
    dff.instance("hv_inv", "master_b", "master_late", "VDD", "VSS")
    dff.instance("hv_nor2", "ckb", "master_late", "slave", "VDD", "VSS")
    dff.instance("hv_inv", "slave", "slave_b", "VDD", "VSS")
    dff.instance("hv_inv", "slave_b", "slave_late", "VDD", "VSS")
    dff.instance("hv_tg", "D", "m", "master", "master_b", "VDD", "VSS")
    dff.instance("hv_nand2", "m", "RN", "mb", "VDD", "VSS")
    dff.instance("hv_inv", "mb", "mf", "VDD", "VSS")
    dff.instance("hv_tg", "mf", "m", "master_b", "master", "VDD", "VSS")
    dff.instance("hv_tg", "mb", "s", "slave", "slave_b", "VDD", "VSS")
    dff.instance("hv_inv", "RN", "r", "VDD", "VSS")
    dff.instance("hv_nor2", "s", "r", "Q", "VDD", "VSS")
    dff.instance("hv_inv", "Q", "QB", "VDD", "VSS")
    dff.instance("hv_tg", "QB", "s", "slave_b", "slave", "VDD", "VSS")
    cells.append(dff)
    return cells
