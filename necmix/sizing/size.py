import argparse
import datetime
import os
import sys

from necmix.drive import SUPPLIES, DriveError, write_drive
from necmix.measure.phasor import WaveformError
from necmix.passives import PassiveError
from necmix.sizing import curves as device_curves
from necmix.sizing.conditions import CORNERS, CORRECTIONS, GAIN_AIM_DB, OUT, ROOT, VDD, SizingError, rows
from necmix.sizing.design import netlist
from necmix.sizing.headroom import headroom_checks, verdicts
from necmix.sizing.loss import layout_loss, quad_copies
from necmix.sizing.proposal import alternatives, correct, couple, gain_target_db, propose
from necmix.sizing.report import report, run_label
from necmix.sizing.runs import operating_point, run_design


# FLOW

def least_gain(results):
    return min(min(f["gain_i_db"], f["gain_q_db"]) for (corner, vdd), f in results.items() if vdd == VDD)


def size_all(out_dir=OUT, jobs=2, log=print):
    """The whole study: tables, proposal, layout loss, corrections, checks and alternatives."""
    limits = rows()
    tables = device_curves.load(os.path.join(out_dir, "curves.csv"))
    study = {"limits": limits, "tables": tables}

    first = propose(tables, loss_db=0.0, limits=limits)
    first = couple(first, operating_point(first, "tt", os.path.join(out_dir, "op_first")), first.notes)
    log(f"first proposal: R_L {first.r_load_ohm:g} ohm, switches {first.switch_w_um:g} um")
    loss = layout_loss(first, out_dir, jobs=jobs)
    study["loss"] = loss
    study["loss_copies"] = quad_copies(first)
    log("layout loss: " + ", ".join(f"{c} {v[2]:.3f} dB" for c, v in loss.items()))

    design = propose(tables, loss_db=max(0.0, loss["ss"][2]), limits=limits)
    design = couple(design, operating_point(design, "tt", os.path.join(out_dir, "op")), design.notes)
    target = gain_target_db(max(0.0, loss["ss"][2]), limits)
    study["target"] = target
    passes = []
    for k in range(CORRECTIONS):
        results = run_design(design, os.path.join(out_dir, f"pass{k}"), twotone=False, jobs=jobs)
        gain = least_gain(results)
        passes.append((design.r_load_ohm, design.bleed_units, gain))
        log(f"pass {k}: R_L {design.r_load_ohm:g} ohm, {design.bleed_units} bleeding units, least gain {gain:.2f} dB")
        if target <= gain <= target + GAIN_AIM_DB + 0.75:
            break
        design = correct(design, tables, gain, target, design.notes)
    study["passes"] = passes

    study["drive_pins"] = design.drive.pins()
    results = run_design(design, os.path.join(out_dir, "final"), supplies=SUPPLIES, jobs=jobs)
    study["design"], study["results"] = design, results
    study["op"] = {c: operating_point(design, c, os.path.join(out_dir, f"op_{c}")) for c in CORNERS}
    study["verdicts"] = verdicts(results, limits, target)
    study["headroom"] = headroom_checks(results)
    log("final: " + ", ".join(f"{c} {results[(c, VDD)]['gain_i_db']:.2f} dB" for c in CORNERS))

    study["alternatives"] = []
    for alt in alternatives(design):
        study["alternatives"].append((alt, run_design(alt, os.path.join(out_dir, "alternatives"), jobs=jobs)))
        log(f"alternative '{alt.name}' done")
    return study


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m necmix.sizing.size",
                                     description="Sizing study of the core: proposal, checks and report.")
    parser.add_argument("command", choices=("all", "loss", "propose"))
    parser.add_argument("--out", default=OUT, help="run folder (curves.csv is read from it)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc", "sizing.md"))
    parser.add_argument("--drive", default=os.path.join(ROOT, "xschem", "drive.toml"))
    args = parser.parse_args(argv)
    start = datetime.datetime.now()
    label = run_label()  # at the start: the tree may change while the runs go on
    try:
        limits = rows()
        tables = device_curves.load(os.path.join(args.out, "curves.csv"))
        if args.command == "propose":
            design = propose(tables, limits=limits)
            for note in design.notes:
                print(note)
            print(netlist(design))
            return 0
        if args.command == "loss":
            design = propose(tables, limits=limits)
            design = couple(design, operating_point(design, "tt", os.path.join(args.out, "op_first")),
                            design.notes)
            for corner, (sch, rc, loss) in layout_loss(design, args.out, jobs=args.jobs).items():
                print(f"loss_{corner}_db = {loss:.4f}  (schematic {sch:.4f} dB, rc {rc:.4f} dB)")
            return 0
        study = size_all(args.out, args.jobs)
    except (SizingError, PassiveError, DriveError, device_curves.CurvesError, WaveformError) as e:
        print(f"sizing: {e}", file=sys.stderr)
        return 1
    seconds = (datetime.datetime.now() - start).total_seconds()
    design = study["design"]
    with open(os.path.join(args.out, "qmixer_proposal.spice"), "w") as fh:
        fh.write(netlist(design))
    write_drive(design.drive, args.drive)
    with open(args.doc, "w") as fh:
        fh.write(report(study, label, seconds))
    failed = [v for v in study["verdicts"] if not v[4]] + [h for h in study["headroom"] if not h[4]]
    for item in failed:
        print(f"sizing: not met: {item}", file=sys.stderr)
    print(f"sizing: wrote {args.doc} and {args.drive} in {seconds:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
