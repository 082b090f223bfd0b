"""Write a deck of the bias cell alone at the corner of a signoff run folder: VDDA ramps up, the tails sink into 1 V.

Run it with ngspice in the folder it writes. It prints each tail current and the BIAS_GOOD and VDDA_OK levels at the
end, and writes VDDA, VDDA_OK, BIAS_GOOD and WAKE_RN over the ramp to levels.txt. With --fall VDDA stands at its
level for a tenth of the ramp time and then ramps back down to 0 V in the ramp time, and the figures are taken at
the top.
"""

import argparse
import pathlib
import shutil

DECK = """* bias cell probe
{header}
.include "{netlist}"
.param ramp = {ramp}
Vvdda vdda 0 PWL({supply})
Vrun run 0 PWL({supply})
Vstop stop 0 0
Vtu tail_upper 0 1.0
Vtl tail_lower 0 1.0
Xbias run stop tn tail_upper tail_lower bias_good vdda_ok wake_rn vdda 0 bias
.tran 10n {stop} 0 {{ramp/1000}}
.control
set num_threads=1
run
meas tran tail_upper find i(Vtu) at={end}
meas tran tail_lower find i(Vtl) at={end}
meas tran good find v(bias_good) at={end}
meas tran level find v(vdda_ok) at={end}
linearize v(vdda) v(vdda_ok) v(bias_good) v(wake_rn)
wrdata levels.txt v(vdda) v(vdda_ok) v(bias_good) v(wake_rn)
.endc
.end
"""


def header(run_sp):
    """The model and corner lines of a signoff run deck, up to its options and parameters."""
    lines = []
    for line in run_sp.splitlines()[1:]:
        if line.startswith(".include") and "libs.tech" not in line:
            break
        if line.startswith((".subckt", "X", "V", "B")):
            break
        lines.append(line)
    if not any(line.startswith(".param vdd") for line in lines):
        raise ValueError("the run deck sets no vdd before its netlists")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tests/cases/bias_probe.py")
    parser.add_argument("run", type=pathlib.Path, help="a run folder written by signoff sim (run.sp)")
    parser.add_argument("spiceinit", type=pathlib.Path, help="the .spiceinit that signoff wrote for the run")
    parser.add_argument("netlist", type=pathlib.Path, help="build/netlist/window.spice")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--ramp", type=float, default=20e-6, help="VDDA rise time in s")
    parser.add_argument("--fall", action="store_true", help="ramp VDDA back down after a hold")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    shutil.copy(args.spiceinit, args.out / ".spiceinit")
    if args.fall:
        supply = "0 0 {ramp} {vdd} {1.1*ramp} {vdd} {2.1*ramp} 0"
        stop, end = "{2.1*ramp}", f"{1.09 * args.ramp:g}"
    else:
        supply = "0 0 {ramp} {vdd}"
        stop, end = "{2*ramp}", f"{2 * args.ramp * 0.99:g}"
    deck = DECK.format(header=header((args.run / "run.sp").read_text()), netlist=args.netlist.resolve(),
                       ramp=f"{args.ramp:g}", end=end, supply=supply, stop=stop)
    (args.out / "run.sp").write_text(deck)
    print(f"wrote {args.out / 'run.sp'}")


if __name__ == "__main__":
    main()
