import argparse
import datetime
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from babuwb import MeasurementError
from babuwb import model

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NEXT_NOISE_FIGURE = 10.0                       # dB, the receiver after the LNA
LEADS = np.arange(0.0, 301e-9, 10e-9)          # enable lead sweep for the datasheet
SWEEP_PREAMBLE = 1e-6
ENVELOPE_MAX = 2.0                             # 6 dB over the settled gain


@dataclass
class Schedule:
    name: str
    period: float      # s
    on_time: float     # s, enable high in each period
    preamble: float    # s, to be received
    lead: float        # s, enable edge to the preamble's start


SCHEDULES = (
    Schedule("long preamble, no lead", 1e-3, 80e-6, 64e-6, 0.0),
    Schedule("long preamble, 1 us lead", 1e-3, 80e-6, 64e-6, 1e-6),
    Schedule("short preamble, no lead", 100e-6, 10e-6, 1e-6, 0.0),
    Schedule("short preamble, 100 ns lead", 100e-6, 10e-6, 1e-6, 100e-9),
    Schedule("short preamble, 250 ns lead", 100e-6, 10e-6, 1e-6, 250e-9),
)


def check_record(record, source):
    """The wake record's arrays and the settled figures, each finite and in range."""
    def array(name):
        values = np.asarray(record[name], float)
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{source}: {name} holds a value that is not a finite number")
        return values

    try:
        time, envelope, power, nf_envelope = (array(name) for name in
                                              ("time", "envelope", "supply_power", "nf_envelope_db"))
        gain, nf, sleep = (float(record[name]) for name in ("tone_gain", "tone_nf_db", "sleep_power"))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{source}: unreadable model record ({error!r})") from error
    if not (len(time) == len(envelope) == len(power) == len(nf_envelope)) or np.sum(time >= 0) < 2:
        raise MeasurementError(f"{source}: the wake record is incomplete")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{source}: the wake record's time does not increase")
    # The supply current reverses for a moment at the enable edge, so the power has no lower bound
    checks = (("envelope", envelope, 0.0, ENVELOPE_MAX), ("nf_envelope_db", nf_envelope, 0.0, np.inf),
              ("tone_gain", gain, 0.0, np.inf), ("tone_nf_db", nf, 0.0, np.inf),
              ("sleep_power", sleep, 0.0, np.inf))
    for name, values, low, high in checks:
        values = np.atleast_1d(values)
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{source}: {name} is not a finite number")
        if np.any(values < low) or np.any(values > high):
            raise MeasurementError(f"{source}: {name} lies outside {low:g} to {high:g}")
    if gain == 0:
        raise MeasurementError(f"{source}: tone_gain is zero")
    return time, envelope, power, nf_envelope, gain, nf, sleep


def read_corner(folder):
    path = Path(folder) / "model.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable model record ({error})") from error
    if not isinstance(record, dict):
        raise MeasurementError(f"{path}: unreadable model record")
    time, envelope, power, nf_envelope, gain, nf, sleep = check_record(record, path)
    awake = time >= 0
    return time[awake], envelope[awake], power[awake], nf_envelope[awake], gain, nf, sleep


def evaluate(schedule, corner):
    time, envelope, power, nf_envelope, gain, _, sleep = corner
    if schedule.lead + schedule.preamble > schedule.on_time:
        raise MeasurementError(f"{schedule.name}: the preamble ends after the enable falls")
    loss = model.sensitivity_loss_db(time, envelope, schedule.lead, schedule.preamble, gain, nf_envelope,
                                     NEXT_NOISE_FIGURE)
    energy = model.burst_energy(time, power, schedule.on_time, schedule.period, sleep)
    return loss, energy, energy / schedule.period


def tables(run_folder):
    lines = [f"# Written by make bursts on {datetime.date.today()}.",
             f"# Sensitivity loss against an always-on LNA (receiver after it at {NEXT_NOISE_FIGURE:g} dB NF),",
             "# with the LNA's gain and NF at each instant of the wake,",
             "# and supply energy per period, from the model bench's block runs in",
             f"# {run_folder}.",
             "# Sleep power is the analog core's from the model's wake run; the sequencer's clocked",
             "# current in sleep is not in it.",
             "",
             f"{'corner':8} {'schedule':30} {'period_us':>9} {'on_us':>7} {'preamble_us':>11} {'lead_ns':>7} "
             f"{'loss_db':>8} {'energy_nj':>9} {'power_uw':>9}"]
    sweep = ["corner,lead_ns,loss_db"]
    failures = 0
    for name in CORNERS:
        try:
            corner = read_corner(Path(run_folder) / name)
            for schedule in SCHEDULES:
                loss, energy, power = evaluate(schedule, corner)
                lines.append(f"{name:8} {schedule.name:30} {schedule.period * 1e6:9.1f} {schedule.on_time * 1e6:7.1f} "
                             f"{schedule.preamble * 1e6:11.2f} {schedule.lead * 1e9:7.0f} {round(loss, 3) + 0.0:8.3f} "
                             f"{energy * 1e9:9.3f} {power * 1e6:9.2f}")
            time, envelope, _, nf_envelope, gain, _, _ = corner
            for lead in LEADS:
                loss = model.sensitivity_loss_db(time, envelope, lead, SWEEP_PREAMBLE, gain, nf_envelope,
                                                 NEXT_NOISE_FIGURE)
                sweep.append(f"{name},{lead * 1e9:.0f},{round(loss, 4) + 0.0:.4f}")
        except MeasurementError as error:
            failures += 1
            lines.append(f"{name:8} FAILED: {error}")
    return lines, sweep, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m babuwb.bursts",
                                     description="Sensitivity loss and energy of burst schedules at every corner.")
    parser.add_argument("run", help="the model bench's folder of corner runs (spec/model)")
    parser.add_argument("table", help="text table to write")
    parser.add_argument("sweep", help="CSV of the loss against the enable lead")
    args = parser.parse_args(argv)

    lines, sweep, failures = tables(args.run)
    Path(args.table).write_text("\n".join(lines) + "\n")
    Path(args.sweep).write_text("\n".join(sweep) + "\n")
    print("\n".join(lines))
    if failures:
        print(f"bursts: {failures} corner(s) failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
