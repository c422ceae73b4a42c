import argparse
import sys
from pathlib import Path

import numpy as np

from babuwb import MeasurementError
from babuwb.figures import report
from babuwb.raw import read_plot
from babuwb.transient import check_run, check_steps, check_window, resample
from babuwb.wake import (ENVELOPE_PERIODS, LOGIC_HIGH_MIN, SAMPLES_PER_PERIOD, SETTLE_BAND_DB,
                         SETTLED_WINDOW, envelope, last_outside, tone_envelope)

BEFORE_WINDOW = 20e-9
PINS = {"rewake": "v(enable)", "reset": "v(rst_n)"}


def crossings(time, values, level):
    """Rising and falling crossings of level, each interpolated."""
    above = values >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    at = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return at[rising], at[~rising]


def first_after(edges, instant, what):
    later = edges[edges > instant]
    if later.size == 0:
        raise MeasurementError(f"{what} after {instant * 1e9:.6g} ns")
    return later[0]


def mode_figures(time, rfout, pin, ready, precharge, stop, emf, tone, clock,
                 pin_name="v(enable)", label="mode run"):
    time = np.asarray(time)
    pin, ready, precharge = (np.asarray(values) for values in (pin, ready, precharge))
    check_run(time, stop, label)

    # DROP AND RELEASE
    # The pin must end high, so its last crossing is the release and the one before it the drop.
    high = pin[-1]
    if high < LOGIC_HIGH_MIN:
        raise MeasurementError(f"{pin_name} ends at {high:.3g} V, so it is never released")
    level = high / 2
    pin_rises, pin_falls = crossings(time, pin, level)
    if pin_falls.size == 0:
        raise MeasurementError(f"{pin_name} never falls")
    drop = pin_falls[-1]
    release = pin_rises[-1]

    # READY AND PRECHARGE
    if np.interp(drop, time, ready) < level:
        raise MeasurementError(f"v(ready) is low when {pin_name} falls at {drop * 1e9:.6g} ns")
    ready_rises, ready_falls = crossings(time, ready, level)
    ready_off = first_after(ready_falls, drop, "v(ready) never falls")
    ready_back = first_after(ready_rises, drop, "v(ready) never rises")
    if ready_back < release:
        raise MeasurementError(f"v(ready) rises at {ready_back * 1e9:.6g} ns, before "
                               f"{pin_name} is released at {release * 1e9:.6g} ns")
    precharge_rises, precharge_falls = crossings(time, precharge, level)
    precharge_on = first_after(precharge_rises, drop, "v(precharge) never rises")
    precharge_off = first_after(precharge_falls, precharge_on, "v(precharge) never falls")

    # WINDOWS
    settled_start = stop - SETTLED_WINDOW
    check_window(time, settled_start, stop, label)
    if settled_start < release:
        raise MeasurementError(f"{label}: settled window starts at {settled_start * 1e9:.6g} ns, "
                               f"before the release at {release * 1e9:.6g} ns")
    half_box = ENVELOPE_PERIODS / (2 * tone)
    start = drop - BEFORE_WINDOW - 2 * half_box
    check_window(time, start, stop, label)
    check_steps(time, start, stop, tone, label)

    # ENVELOPE
    rate = SAMPLES_PER_PERIOD * tone
    count = int(np.floor((stop - start) * rate + 1e-6))
    grid = start + np.arange(count) / rate
    centre, amplitude = envelope(grid, resample(time, rfout, grid), tone)
    settled = np.mean(amplitude[centre >= settled_start])
    if not settled > 0:
        raise MeasurementError(f"{label}: no tone at v(rfout) in the settled window")
    before = np.mean(amplitude[(centre >= drop - BEFORE_WINDOW) & (centre <= drop - half_box)])
    with np.errstate(divide="ignore"):
        level_db = 20 * np.log10(amplitude / settled)

    # ENTRY AND RECOVERY
    # The envelope can enter the band and leave it again (at the end of the precharge), so
    # the first instant inside and the last instant outside are both taken.
    inside = (centre >= release) & (abs(level_db) <= SETTLE_BAND_DB)
    if not np.any(inside):
        raise MeasurementError(f"{label}: the envelope never comes within {SETTLE_BAND_DB} dB "
                               f"of its settled value after the release")
    entry = centre[np.argmax(inside)] - release
    outside = np.nonzero((centre >= release) & ~inside)[0]
    recovery = centre[outside[-1]] - release if outside.size else 0.0

    return {
        "ready_off_ns": (ready_off - drop) * 1e9,
        "precharge_on_ns": (precharge_on - release) * 1e9,
        "precharge_off_ns": (precharge_off - release) * 1e9,
        "ready_ns": (ready_back - release) * 1e9,
        "ready_periods": (ready_back - release) * clock,
        "level_before_db": 20 * np.log10(before / settled),
        "lowest_db": np.min(level_db[centre >= drop]),
        "entry_ns": entry * 1e9,
        "recovery_ns": recovery * 1e9,
        "tone_gain_db": 20 * np.log10(2 * settled / emf),
    }


def band_figures(time, rfout, band, ready, stop, emf, tone, label="band run"):
    time = np.asarray(time)
    band, ready = np.asarray(band), np.asarray(ready)
    check_run(time, stop, label)

    # BAND EDGE
    # The pin must change once, in either direction, while ready is high.
    swing = np.max(band) - np.min(band)
    if swing < LOGIC_HIGH_MIN:
        raise MeasurementError(f"v(band) swings {swing:.3g} V, so it never changes")
    rises, falls = crossings(time, band, np.min(band) + swing / 2)
    if rises.size + falls.size != 1:
        raise MeasurementError(f"v(band) changes {rises.size + falls.size} times, not once")
    edge = rises[0] if rises.size else falls[0]
    if np.interp(edge, time, ready) < LOGIC_HIGH_MIN:
        raise MeasurementError(f"v(ready) is low when v(band) changes at {edge * 1e9:.6g} ns")

    # WINDOWS
    settled_start = stop - SETTLED_WINDOW
    if settled_start < edge:
        raise MeasurementError(f"{label}: settled window starts at {settled_start * 1e9:.6g} ns, "
                               f"before the band change at {edge * 1e9:.6g} ns")
    start = edge - BEFORE_WINDOW
    check_window(time, start, stop, label)
    check_steps(time, start, stop, tone, label)

    # ENVELOPE
    grid, output, centre, settled, level_db = tone_envelope(time, rfout, start, stop, tone, label)
    half_box = ENVELOPE_PERIODS / (2 * tone)
    before = (centre >= start + half_box) & (centre <= edge - half_box)
    inside = (centre >= edge) & (abs(level_db) <= SETTLE_BAND_DB)
    if not np.any(inside):
        raise MeasurementError(f"{label}: the envelope never comes within {SETTLE_BAND_DB} dB "
                               f"of its settled value after the band change")

    return {
        "rising": float(rises.size),
        "level_before_db": float(np.mean(level_db[before])),
        "entry_ns": (centre[np.argmax(inside)] - edge) * 1e9,
        "recovery_ns": last_outside(centre, level_db, edge) * 1e9,
        "tone_gain_db": 20 * np.log10(2 * settled / emf),
    }


def read_band_figures(folder, stop, emf, tone):
    path = Path(folder) / "band_change.raw"
    names = ["time", "v(rfout)", "v(band)", "v(ready)"]
    plot = read_plot(path, names)
    vectors = [plot.vector(name) for name in names]
    return band_figures(*vectors, stop=stop, emf=emf, tone=tone, label=str(path))


def read_mode_figures(case, folder, stop, emf, tone, clock):
    path = Path(folder) / f"{case}.raw"
    names = ["time", "v(rfout)", PINS[case], "v(ready)", "v(precharge)"]
    plot = read_plot(path, names)
    vectors = [plot.vector(name) for name in names]
    return mode_figures(*vectors, stop=stop, emf=emf, tone=tone, clock=clock,
                        pin_name=PINS[case], label=str(path))


# COMMAND LINE

def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m babuwb.modes",
                                     description="Print a mode case's figures as 'name = number'.")
    parser.add_argument("case", choices=sorted(PINS) + ["band"],
                        help="rewake reads rewake.raw, reset reads reset.raw, band reads band_change.raw")
    parser.add_argument("folder")
    parser.add_argument("--stop", type=float, required=True, help="transient stop time (s)")
    parser.add_argument("--emf", type=float, required=True, help="source EMF amplitude (V)")
    parser.add_argument("--tone", type=float, required=True, help="tone frequency (Hz)")
    parser.add_argument("--clock", type=float, help="sequencer clock (Hz), for rewake and reset")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        if args.case == "band":
            results = read_band_figures(args.folder, args.stop, args.emf, args.tone)
        elif args.clock is None:
            raise MeasurementError("--clock is needed for the rewake and reset cases")
        else:
            results = read_mode_figures(args.case, args.folder, args.stop, args.emf, args.tone,
                                        args.clock)
    except (MeasurementError, OSError) as error:
        print(f"babuwb.modes {args.case}: error: {error}", file=sys.stderr)
        return 1
    return report(results, f"babuwb.modes {args.case}")


if __name__ == "__main__":
    sys.exit(main())
