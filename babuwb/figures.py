import argparse
import math
import sys
from pathlib import Path

from babuwb import MeasurementError
from babuwb.picks import Pick


def _band_edge(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a frequency")
    return value


def _add_band(bench):
    bench.add_argument("--band", nargs=2, type=_band_edge, metavar=("START", "STOP"),
                       help="edges of the linear sweep (Hz), by default the low band of 3.1 to 5.0 GHz")


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m babuwb.figures",
                                     description="Print a bench's figures as 'name = number'.")
    benches = parser.add_subparsers(dest="bench", required=True)

    bench = benches.add_parser("sparams", help="wide.s2p and band.s2p")
    bench.add_argument("folder")
    _add_band(bench)

    bench = benches.add_parser("sparams_wide", help="wide.s2p and high.s2p")
    bench.add_argument("folder")

    bench = benches.add_parser("noise", help="noise.raw")
    bench.add_argument("folder")
    _add_band(bench)

    bench = benches.add_parser("wake", help="wake.raw")
    bench.add_argument("folder")
    bench.add_argument("--stop", type=float, required=True, help="transient stop time (s)")
    bench.add_argument("--emf", type=float, required=True, help="source EMF amplitude (V)")
    bench.add_argument("--tone", type=float, required=True, help="tone frequency (Hz)")

    bench = benches.add_parser("iip3", help="iip3.raw")
    bench.add_argument("folder")
    bench.add_argument("--stop", type=float, required=True, help="transient stop time (s)")
    bench.add_argument("--pin", type=float, required=True, help="available power of each tone (dBm)")
    bench.add_argument("--f1", type=float, required=True, help="lower tone (Hz)")
    bench.add_argument("--f2", type=float, required=True, help="upper tone (Hz)")

    bench = benches.add_parser("spur", help="spur.raw and spur_s21.raw")
    bench.add_argument("folder")
    bench.add_argument("--stop", type=float, required=True, help="transient stop time (s)")
    bench.add_argument("--clock", type=float, required=True, help="clock frequency (Hz)")
    bench.add_argument("--harmonic", type=float, required=True, help="harmonic of the clock to read")
    bench.add_argument("--periods", type=float, required=True, help="clock periods before the stop to read")

    for bench in benches.choices.values():
        bench.add_argument("--core", metavar="SCHEMATIC",
                           help="fail unless the run's cells.spice holds the extracted core, with rfmode=1 "
                                "on as many transistors as this schematic has")
    return parser


def _checked_band(parser, args):
    band = getattr(args, "band", None)
    if band is not None and band[0] >= band[1]:
        parser.error(f"--band {band[0]:g} {band[1]:g}: the start must lie below the stop")


def figures(args):
    results = {}
    if args.core:
        from babuwb.netlist import radio_figures
        results = radio_figures(Path(args.folder) / "cells.spice", args.core)
    return results | bench_figures(args)


def bench_figures(args):
    # Import per bench, since scikit-rf and scipy take most of a run's time.
    edges = {"edges": tuple(args.band)} if getattr(args, "band", None) else {}
    if args.bench == "sparams":
        from babuwb.sparams import read_sparam_figures
        return read_sparam_figures(args.folder, **edges)
    if args.bench == "sparams_wide":
        from babuwb.sparams import read_stability_figures
        return read_stability_figures(args.folder)
    if args.bench == "noise":
        from babuwb.noise import read_noise_figures
        return read_noise_figures(args.folder, **edges)
    if args.bench == "wake":
        from babuwb.wake import read_wake_figures
        return read_wake_figures(args.folder, args.stop, args.emf, args.tone)
    if args.bench == "spur":
        from babuwb.spur import read_spur_figures
        return read_spur_figures(args.folder, args.stop, args.clock, args.harmonic, args.periods)
    from babuwb.iip3 import read_iip3_figures
    return read_iip3_figures(args.folder, args.stop, args.pin, args.f1, args.f2)


def report(results, label):
    """Print figures as 'name = number', only once every one is a number, so a failed run leaves stdout empty."""
    lines = []
    for name, result in results.items():
        value = result.value if isinstance(result, Pick) else float(result)
        if not math.isfinite(value):
            print(f"{label}: error: {name} is {value}, not a number", file=sys.stderr)
            return 1
        if isinstance(result, Pick):
            print(f"{name} at {result.where}", file=sys.stderr)
        lines.append(f"{name} = {value:.6g}")
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = _parser()
    args = parser.parse_args(argv)
    _checked_band(parser, args)
    try:
        results = figures(args)
    except (MeasurementError, OSError) as error:
        print(f"babuwb.figures {args.bench}: error: {error}", file=sys.stderr)
        return 1
    return report(results, f"babuwb.figures {args.bench}")


if __name__ == "__main__":
    sys.exit(main())
