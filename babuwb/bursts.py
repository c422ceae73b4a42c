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


def read_corner(folder):
    path = Path(folder) / "model.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
        time = np.array(record["time"], float)
        envelope = np.array(record["envelope"], float)
        power = np.array(record["supply_power"], float)
        gain, nf = float(record["tone_gain"]), float(record["tone_nf_db"])
        sleep = record["sleep_power"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: unreadable model record ({error})") from error
    if sleep is None or not (len(time) == len(envelope) == len(power)) or len(time) < 2:
        raise MeasurementError(f"{path}: the wake record is incomplete")
    awake = time >= 0
    return time[awake], envelope[awake], power[awake], gain, nf, float(sleep)


def evaluate(schedule, corner):
    time, envelope, power, gain, nf, sleep = corner
    if schedule.lead + schedule.preamble > schedule.on_time:
        raise MeasurementError(f"{schedule.name}: the preamble ends after the enable falls")
    loss = model.sensitivity_loss_db(time, envelope, schedule.lead, schedule.preamble, gain, nf,
                                     NEXT_NOISE_FIGURE)
    energy = model.burst_energy(time, power, schedule.on_time, schedule.period, sleep)
    return loss, energy, energy / schedule.period


def tables(run_folder):
    lines = [f"# Written by make bursts on {datetime.date.today()}.",
             f"# Sensitivity loss against an always-on LNA (receiver after it at {NEXT_NOISE_FIGURE:g} dB NF),",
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
            time, envelope, _, gain, nf, _ = corner
            for lead in LEADS:
                loss = model.sensitivity_loss_db(time, envelope, lead, SWEEP_PREAMBLE, gain, nf, NEXT_NOISE_FIGURE)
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
