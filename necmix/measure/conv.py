import argparse
import math
import os
import sys

from necmix.measure.current import core_current_ma
from necmix.measure.iip3 import peak_volts
from necmix.measure.irr import gain_mismatch_db, irr_db, phase_error_deg
from necmix.measure.oxide import bench_largest
from necmix.measure.phasor import POINTS_PER_LO, WaveformError, last_window, read_waveforms, resample, transform

VECTORS = ("v(if_i_p)", "v(if_i_n)", "v(if_q_p)", "v(if_q_n)", "i(vdd)")


def conv_figures(path, p_in_dbm=-30.0, f_lo=2.4e9, f_if=10e6, window_ns=100.0, settling_ns=50.0,
                 points_per_lo=POINTS_PER_LO):
    """The conv bench's figures from its wrdata file, in print order."""
    t, waves = read_waveforms(path, VECTORS)
    t0, t1 = last_window(t, window_ns * 1e-9, settling_ns * 1e-9)
    v_rf = peak_volts(p_in_dbm)

    x = {}
    for side in ("i", "q"):
        differential = waves[f"v(if_{side}_p)"] - waves[f"v(if_{side}_n)"]
        tk, xk = resample(t, differential, t0, t1, f_lo, points_per_lo, tones=(f_if,))
        x[side] = transform(tk, xk, f_if)
        if x[side] == 0:
            raise WaveformError(f"no {f_if:.6g} Hz tone on the {side.upper()} output")

    return {
        "gain_i_db": 20 * math.log10(abs(x["i"]) / v_rf),
        "gain_q_db": 20 * math.log10(abs(x["q"]) / v_rf),
        "irr_db": irr_db(x["i"], x["q"]),
        "core_current_ma": core_current_ma(t, waves["i(vdd)"], t0, t1, f_lo, points_per_lo),
        "gain_mismatch_db": gain_mismatch_db(x["i"], x["q"]),
        "phase_error_deg": phase_error_deg(x["i"], x["q"]),
    }


def default_file(name):
    """A bench's file in the run's folder; the decks write index 0, one run a folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError(f"no FILE given and SIGNOFF_DIR is not set (looked for {name})")
    return os.path.join(folder, name)


def arguments(bench, description, window_ns):
    parser = argparse.ArgumentParser(prog=f"python3 -m necmix.measure.{bench}", description=description)
    parser.add_argument("file", nargs="?", help=f"wrdata file (default $SIGNOFF_DIR/{bench}_0.dat)")
    parser.add_argument("--p-in-dbm", type=float, default=-30.0, help="RF power of a tone (dBm, 100 ohm)")
    parser.add_argument("--f-lo", type=float, default=2.4e9, help="LO frequency (Hz)")
    parser.add_argument("--window-ns", type=float, default=window_ns, help="window at the end of the file")
    parser.add_argument("--settling-ns", type=float, default=50.0, help="least time before the window")
    return parser


def report(bench, run, errors=(WaveformError,)):
    """Print 'name = value' lines of run(), or the reason on stderr and a non-zero exit."""
    try:
        values = run()
    except errors as e:
        print(f"{bench}: {e}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = arguments("conv", "Conversion gain, image rejection and core current of the conv bench.", 100.0)
    parser.add_argument("--f-if", type=float, default=10e6, help="IF of the RF tone (Hz)")
    parser.add_argument("--oxide", metavar="NETLIST",
                        help="also the largest device voltage, from nodes_0.dat beside FILE and the "
                             "devices of subcircuit qmixer in NETLIST")
    args = parser.parse_args(argv)
    path = args.file or default_file("conv_0.dat")

    def run():
        figures = conv_figures(path, args.p_in_dbm, args.f_lo, args.f_if, args.window_ns, args.settling_ns)
        if args.oxide:
            nodes = os.path.join(os.path.dirname(os.path.abspath(path)), "nodes_0.dat")
            figures["largest_device_v"], _ = bench_largest(nodes, args.oxide)
        return figures

    return report("conv", run)


if __name__ == "__main__":
    sys.exit(main())
