import sys

from necmix.measure.conv import arguments, default_file, report
from necmix.measure.iip3 import iip3_dbm, im3_margin_db
from necmix.measure.phasor import POINTS_PER_LO, WaveformError, last_window, read_waveforms, resample, transform

VECTORS = ("v(if_i_p)", "v(if_i_n)", "v(if_q_p)", "v(if_q_n)")


def twotone_figures(path, p_in_dbm=-30.0, f_lo=2.4e9, f_if1=10e6, f_if2=12e6, window_ns=500.0,
                    settling_ns=50.0, points_per_lo=POINTS_PER_LO):
    """The twotone bench's figures from its wrdata file; p_in_dbm is the power of each tone."""
    if not 0 < f_if1 < f_if2 < 2 * f_if1:
        raise WaveformError(f"tones at {f_if1:.6g} and {f_if2:.6g} Hz: need 0 < f1 < f2 < 2 f1")
    tones = (f_if1, f_if2, 2 * f_if1 - f_if2, 2 * f_if2 - f_if1)  # fundamentals, then IM3 low and high

    t, waves = read_waveforms(path, VECTORS)
    t0, t1 = last_window(t, window_ns * 1e-9, settling_ns * 1e-9)

    figures, margins = {}, {}
    for side in ("i", "q"):
        differential = waves[f"v(if_{side}_p)"] - waves[f"v(if_{side}_n)"]
        tk, xk = resample(t, differential, t0, t1, f_lo, points_per_lo, tones=tones)
        amplitudes = [abs(transform(tk, xk, f)) for f in tones]
        figures[f"iip3_{side}_dbm"] = iip3_dbm(p_in_dbm, *amplitudes)
        margins[f"im3_margin_{side}_db"] = im3_margin_db(*amplitudes)
    figures.update(margins)
    return figures


def main(argv=None):
    parser = arguments("twotone", "Input intercept (IIP3) of the I and Q outputs of the twotone bench.", 500.0)
    parser.add_argument("--f-if1", type=float, default=10e6, help="IF of the lower tone (Hz)")
    parser.add_argument("--f-if2", type=float, default=12e6, help="IF of the upper tone (Hz)")
    args = parser.parse_args(argv)
    return report("twotone", lambda: twotone_figures(
        args.file or default_file("twotone_0.dat"), args.p_in_dbm, args.f_lo, args.f_if1, args.f_if2,
        args.window_ns, args.settling_ns))


if __name__ == "__main__":
    sys.exit(main())
