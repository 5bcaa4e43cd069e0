# ============================================================================
# cli.py   truebias command line
# ============================================================================

import argparse
import difflib
import os
import sys
from pathlib import Path

from . import benchchar, benchsize, char, design, ekv, layout, loop, matching, proof, render, screen, sizer
from .layout import pattern
from .weighting import SizerError

MODEL = "model/ekv_fit.toml"


def _design_build(sub):
    sub.add_argument("--design", default="design/nanobias.toml")
    sub.add_argument("--build", default="build")


def parser():
    top = argparse.ArgumentParser(prog="truebias")
    commands = top.add_subparsers(dest="command", required=True)
    _design_build(commands.add_parser("netlists", help="render build/cells/CELL.spice"))
    _design_build(commands.add_parser("layout", help="write build/mag/CELL.tcl and build/layout/CELL.json"))

    sub = commands.add_parser("characterise", help="write build/char/DEVICE_CORNER.csv and build/char/matching.toml")
    _design_build(sub)
    sub.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))

    sub = commands.add_parser("bench-char", help="time the batched grid against one deck a point")
    _design_build(sub)
    sub.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))

    sub = commands.add_parser("fit", help="fit the Appendix C model to the tables")
    _design_build(sub)
    sub.add_argument("--out", default=MODEL)
    sub.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))

    sub = commands.add_parser("fit-check", help="refit and compare with the committed model file")
    _design_build(sub)
    sub.add_argument("--committed", default=MODEL)
    sub.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))

    for name, text in (("size", "size both beta-multipliers and write the design file"),
                       ("size-check", "size again and compare with the committed design file"),
                       ("bench-size", "time the model search and both ngspice screens")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("--targets", default="design/targets.toml")
        sub.add_argument("--model", default=MODEL)
        sub.add_argument("--build", default="build")
        sub.add_argument("--design", default="design/nanobias.toml")

    sub = commands.add_parser("proof", help="compare the predictions with ngspice on the rendered cells")
    sub.add_argument("--design", default="design/nanobias.toml")
    sub.add_argument("--targets", default="design/targets.toml")
    sub.add_argument("--model", default=MODEL)
    sub.add_argument("--build", default="build")
    sub.add_argument("--misses", default="tests/proof_misses.txt")
    sub.add_argument("--signoff", default=proof.SIGNOFF_CONFIG, help="signoff configuration of the Monte Carlo")
    sub.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))

    sub = commands.add_parser("model", help="print the fitted parameters of one device")
    sub.add_argument("device")
    sub.add_argument("--corner", required=True, choices=char.CORNERS)
    sub.add_argument("--temp", required=True, type=float)
    sub.add_argument("--l", required=True, type=float)
    sub.add_argument("--file", default=MODEL)
    return top


def fit(args, out):
    text = ekv.format_model(ekv.fit_tables(args.design, args.build, args.jobs))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"fit: wrote {out}")
    return out


def fit_check(args):
    committed = ekv.load_model(args.committed)
    fresh = ekv.load_model(fit(args, Path(args.build) / "model" / "ekv_fit.toml"))
    misses, (drift, label) = ekv.compare(committed, fresh)
    print(f"fit-check: largest drift {100 * drift:.3f} % ({label})")
    for miss in misses:
        print(f"fit-check: {miss}", file=sys.stderr)
    if misses:
        print(f"fit-check: {len(misses)} figures moved by more than "
              f"{100 * ekv.DRIFT_LIMIT:g} % from {args.committed}", file=sys.stderr)
        return 1
    return 0


def size_check(args):
    fresh = sizer.main(args.model, args.targets, args.build, Path(args.build) / "size" / "nanobias.toml")
    try:
        committed = Path(args.design).read_text().splitlines()
    except OSError as err:
        print(f"size-check: cannot read {args.design} ({err.strerror})", file=sys.stderr)
        return 1
    diff = list(difflib.unified_diff(committed, fresh.read_text().splitlines(), args.design,
                                     str(fresh), lineterm=""))
    for line in diff:
        print(line, file=sys.stderr)
    if diff:
        print(f"size-check: {args.design} differs from a fresh sizing, run make size", file=sys.stderr)
        return 1
    print(f"size-check: {args.design} equals a fresh sizing")
    return 0


def model(args):
    if args.device not in design.DEVICES.values():
        raise ekv.FitError(f"device '{args.device}' is not one of {sorted(design.DEVICES.values())}")
    row = ekv.lookup(ekv.load_model(args.file), args.device, args.corner, args.temp, args.l)
    for name in ekv.PARAMETERS:
        print(f"{name} = {row[name]:.4g}")
    return 0


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.command == "netlists":
            render.main(args.design, args.build)
        elif args.command == "layout":
            layout.main(args.design, args.build)
        elif args.command == "characterise":
            char.main(args.design, args.build, args.jobs)
            matching.main(args.design, args.build, args.jobs)
        elif args.command == "bench-char":
            benchchar.main(args.design, args.build, args.jobs)
        elif args.command == "fit":
            fit(args, args.out)
        elif args.command == "fit-check":
            return fit_check(args)
        elif args.command == "size":
            sizer.main(args.model, args.targets, args.build, args.design)
        elif args.command == "size-check":
            return size_check(args)
        elif args.command == "proof":
            return proof.main(args.design, args.model, args.targets, args.build, args.misses, args.jobs,
                              signoff_config=args.signoff)
        elif args.command == "bench-size":
            return benchsize.main(args.model, args.targets, args.build)
        elif args.command == "model":
            return model(args)
    except (design.DesignError, pattern.PatternError, char.CharError, ekv.FitError,
            SizerError, loop.LoopError, screen.ScreenError, proof.ProofError, matching.MatchingError) as err:
        print(f"truebias {args.command}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
