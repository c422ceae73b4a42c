import contextlib
import io
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from babuwb.figures import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
Z0 = 50.0
FIGURE_LINE = re.compile(r"^[a-z0-9_]+ = \S+$")


def simulate(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def simulated(factory, deck):
    """A module's own folder holding the run of one deck of tests/cases."""
    folder = factory.mktemp(deck.removesuffix(".sp"))
    simulate(deck, folder)
    return folder


def run_figures(*args):
    """The command run in this process, to spare an interpreter start for each case."""
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        returncode = main([str(arg) for arg in args])
    return subprocess.CompletedProcess(args, returncode, stdout.getvalue(), stderr.getvalue())


def figures(*args):
    result = run_figures(*args)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines and all(FIGURE_LINE.match(line) for line in lines), result.stdout
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def fails(*args, match):
    result = run_figures(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(match, result.stderr), result.stderr


def s_from_abcd(a, b, c, d):
    den = a + b / Z0 + c * Z0 + d
    return np.array([[(a + b / Z0 - c * Z0 - d) / den, 2 * (a * d - b * c) / den],
                     [2 / den, (-a + b / Z0 - c * Z0 + d) / den]])


def s_from_y(y):
    unit = np.eye(2)
    return (unit - Z0 * y) @ np.linalg.inv(unit + Z0 * y)


def expected_figures(s):
    (s11, s12), (s21, s22) = s
    delta = abs(s11 * s22 - s12 * s21)
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + delta ** 2) / (2 * abs(s12 * s21))
    return {"s21_min_db": 20 * np.log10(abs(s21)), "s11_max_db": 20 * np.log10(abs(s11)),
            "flatness_db": 0.0, "k_min": k, "delta_max": delta}


# Series 24 ohm then shunt 51 ohm, as in tests/cases/attenuator.sp.
ATTENUATOR = s_from_abcd(1 + 24 / 51, 24.0, 1 / 51, 1.0)
ATTENUATOR_S21_DB = 20 * np.log10(abs(ATTENUATOR[1, 0]))


@pytest.fixture(scope="module")
def attenuator_sp(tmp_path_factory):
    return simulated(tmp_path_factory, "attenuator_sp.sp")


@pytest.fixture(scope="module")
def attenuator_wake(tmp_path_factory):
    return simulated(tmp_path_factory, "attenuator_wake.sp")


# COMMAND LINE

def test_module_runs_as_a_command(attenuator_sp, tmp_path):
    command = [sys.executable, "-m", "babuwb.figures", "sparams"]
    good = subprocess.run(command + [str(attenuator_sp)], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert [line.split(" = ")[0] for line in good.stdout.splitlines()] == [
        "s21_min_db", "s11_max_db", "flatness_db", "k_min", "delta_max"]
    bad = subprocess.run(command + [str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "wide.s2p: no such file" in bad.stderr


# S-PARAMETERS

def check_attenuator(result):
    expected = expected_figures(ATTENUATOR)
    assert list(result) == list(expected)
    assert result["s21_min_db"] == pytest.approx(expected["s21_min_db"], abs=0.001)
    assert result["s11_max_db"] == pytest.approx(expected["s11_max_db"], abs=0.05)
    assert result["flatness_db"] == pytest.approx(0.0, abs=1e-4)
    assert result["k_min"] == pytest.approx(expected["k_min"], rel=1e-4)
    assert result["delta_max"] == pytest.approx(expected["delta_max"], rel=1e-4)


def test_attenuator_sparams(attenuator_sp):
    check_attenuator(figures("sparams", attenuator_sp))


def test_feedback_amplifier_sparams_keep_their_ports(tmp_path):
    # Unlike the attenuator, S21 differs from S12 and S11 from S22, so a
    # swapped port or column moves every figure.
    simulate("feedback_amp_sp.sp", tmp_path)
    gm, rin, rfb, rout = 0.1, 100.0, 300.0, 75.0
    y = np.array([[1 / rin + 1 / rfb, -1 / rfb], [gm - 1 / rfb, 1 / rout + 1 / rfb]])
    expected = expected_figures(s_from_y(y))
    result = figures("sparams", tmp_path)
    for name in ("s21_min_db", "s11_max_db"):
        assert result[name] == pytest.approx(expected[name], abs=0.001)
    for name in ("k_min", "delta_max"):
        assert result[name] == pytest.approx(expected[name], rel=1e-4)


def copy_without_line(source, target, line_number):
    lines = source.read_text().splitlines(keepends=True)
    target.write_text("".join(lines[:line_number] + lines[line_number + 1:]))


@pytest.mark.parametrize("name, line, match", [
    ("band.s2p", -1, "uniform grid from 3.1 to 5 GHz"),
    ("band.s2p", 10, "uniform grid from 3.1 to 5 GHz"),
    ("wide.s2p", -1, "231 points at 100 a decade"),
    ("wide.s2p", 5, "231 points at 100 a decade"),
])
def test_sweep_missing_part_of_its_grid_fails(attenuator_sp, tmp_path, name, line, match):
    fails_without_line("sparams", attenuator_sp, tmp_path, ("wide.s2p", "band.s2p"), name, line, match)


def fails_without_line(bench, source, tmp_path, files, name, line, match, options=()):
    """The bench's post on copies of its Touchstone files, with one line of one file left out."""
    for other in files:
        shutil.copy(source / other, tmp_path / other)
    lines = (source / name).read_text().splitlines(keepends=True)
    copy_without_line(source / name, tmp_path / name, line % len(lines))
    fails(bench, tmp_path, *options, match=match)


def garbled_and_missing_fail(bench, source, tmp_path, name, number):
    """The post fails on a Touchstone file with one number garbled, and on one that is missing."""
    shutil.copy(source / "wide.s2p", tmp_path / "wide.s2p")
    text = (source / name).read_text()
    (tmp_path / name).write_text(text.replace(number, number.replace("e", "x"), 1))
    fails(bench, tmp_path, match=f"{name}: unreadable Touchstone file")
    (tmp_path / name).unlink()
    fails(bench, tmp_path, match=f"{name}: no such file")


def test_garbled_or_missing_touchstone_fails(attenuator_sp, tmp_path):
    garbled_and_missing_fail("sparams", attenuator_sp, tmp_path, "band.s2p", "e-01")


# HIGH SETTING

HIGH_BAND = ["--band", "6.0e9", "10.6e9"]


@pytest.fixture(scope="module")
def attenuator_sp_high(tmp_path_factory):
    return simulated(tmp_path_factory, "attenuator_sp_high.sp")


@pytest.fixture(scope="module")
def pad_3db_high(tmp_path_factory):
    return simulated(tmp_path_factory, "pad_3db_high.sp")


def test_attenuator_sparams_over_the_high_band(attenuator_sp_high):
    check_attenuator(figures("sparams", attenuator_sp_high, *HIGH_BAND))


def test_matched_3db_pad_reads_3db_over_the_high_band(pad_3db_high):
    assert figures("noise", pad_3db_high, *HIGH_BAND)["nf_max_db"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("options, match", [
    ([], "uniform grid from 3.1 to 5 GHz"),
    (["--band", "6.0e9", "10.5e9"], "uniform grid from 6 to 10.5 GHz"),
    (["--band", "6.1e9", "10.6e9"], "uniform grid from 6.1 to 10.6 GHz"),
    (["--band", "3.1e9", "5.0e9"], "uniform grid from 3.1 to 5 GHz"),
])
@pytest.mark.parametrize("bench", ["sparams", "noise"])
def test_high_band_sweep_against_other_edges_fails(attenuator_sp_high, pad_3db_high, bench, options, match):
    folder = attenuator_sp_high if bench == "sparams" else pad_3db_high
    fails(bench, folder, *options, match=match)


def test_low_band_sweeps_against_the_high_edges_fail(attenuator_sp, tmp_path):
    fails("sparams", attenuator_sp, *HIGH_BAND, match="uniform grid from 6 to 10.6 GHz")
    simulate("pad_3db.sp", tmp_path)
    fails("noise", tmp_path, *HIGH_BAND, match="uniform grid from 6 to 10.6 GHz")


@pytest.mark.parametrize("line", [-1, 40])
def test_high_band_sweep_missing_a_point_fails(attenuator_sp_high, tmp_path, line):
    fails_without_line("sparams", attenuator_sp_high, tmp_path, ("wide.s2p", "band.s2p"), "band.s2p", line,
                       "uniform grid from 6 to 10.6 GHz", HIGH_BAND)


@pytest.mark.parametrize("edges", [["6.0e9"], ["10.6e9", "6.0e9"], ["6.0e9", "6.0e9"], ["0", "10.6e9"],
                                   ["nan", "10.6e9"], ["6GHz", "10.6e9"]])
@pytest.mark.parametrize("bench", ["sparams", "noise"])
def test_band_that_is_no_band_is_refused(attenuator_sp_high, bench, edges):
    with pytest.raises(SystemExit) as refused:
        run_figures(bench, attenuator_sp_high, "--band", *edges)
    assert refused.value.code == 2


# STABILITY TO 40 GHZ

@pytest.fixture(scope="module")
def feedback_amp_wide(tmp_path_factory):
    folder = tmp_path_factory.mktemp("feedback_amp_wide")
    simulate("feedback_amp_wide.sp", folder)
    return folder


def test_feedback_amplifier_stability_to_40_ghz(feedback_amp_wide):
    gm, rin, rfb, rout = 0.1, 100.0, 300.0, 75.0
    y = np.array([[1 / rin + 1 / rfb, -1 / rfb], [gm - 1 / rfb, 1 / rout + 1 / rfb]])
    expected = expected_figures(s_from_y(y))
    result = figures("sparams_wide", feedback_amp_wide)
    assert list(result) == ["k_min", "k_min_ghz", "delta_max"]
    assert result["k_min"] == pytest.approx(expected["k_min"], rel=1e-4)
    assert result["delta_max"] == pytest.approx(expected["delta_max"], rel=1e-4)
    assert 0.1 <= result["k_min_ghz"] <= 40


@pytest.mark.parametrize("name, line, match", [
    ("high.s2p", -1, "uniform grid from 20 to 40 GHz"),
    ("high.s2p", 50, "uniform grid from 20 to 40 GHz"),
    ("wide.s2p", -1, "231 points at 100 a decade"),
])
def test_stability_sweep_missing_part_of_its_grid_fails(feedback_amp_wide, tmp_path, name, line, match):
    fails_without_line("sparams_wide", feedback_amp_wide, tmp_path, ("wide.s2p", "high.s2p"), name, line, match)


def test_stability_refuses_the_band_sweep(attenuator_sp, tmp_path):
    shutil.copy(attenuator_sp / "wide.s2p", tmp_path / "wide.s2p")
    shutil.copy(attenuator_sp / "band.s2p", tmp_path / "high.s2p")
    fails("sparams_wide", tmp_path, match="uniform grid from 20 to 40 GHz")


def test_garbled_or_missing_stability_touchstone_fails(feedback_amp_wide, tmp_path):
    garbled_and_missing_fail("sparams_wide", feedback_amp_wide, tmp_path, "high.s2p", "e+10")


# NOISE

def test_matched_3db_pad_reads_3db(tmp_path):
    simulate("pad_3db.sp", tmp_path)
    assert figures("noise", tmp_path)["nf_max_db"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("case, match", [
    ("noise_truncated.raw", "uniform grid from 3.1 to 5 GHz"),
    ("garbled_header.raw", "bad header line"),
    ("garbled_count.raw", "ends inside a plot"),
])
def test_bad_noise_file_fails(tmp_path, case, match):
    shutil.copy(CASES / case, tmp_path / "noise.raw")
    fails("noise", tmp_path, match=match)


def test_missing_noise_file_fails(tmp_path):
    fails("noise", tmp_path, match="noise.raw: no such file")


# WAKE

WAKE_OPTIONS = ["--stop", "400e-9", "--emf", "0.02", "--tone", "4e9"]


def test_wake_on_attenuator_gives_its_s21(attenuator_wake):
    result = figures("wake", attenuator_wake, *WAKE_OPTIONS)
    assert list(result) == ["tone_gain_db", "wake_ns", "ready_ns", "spur_dbc"]
    assert result["tone_gain_db"] == pytest.approx(ATTENUATOR_S21_DB, abs=0.05)
    assert result["ready_ns"] == pytest.approx(70.0, abs=0.01)
    assert 0 <= result["wake_ns"] < 1.0
    assert result["spur_dbc"] < -80


def test_wake_stop_time_must_match_the_run(attenuator_wake):
    fails("wake", attenuator_wake, "--stop", "500e-9", "--emf", "0.02", "--tone", "4e9",
          match="truncated")


@pytest.mark.parametrize("change", ["short", "long"])
def test_binary_wake_file_with_wrong_byte_count_fails(attenuator_wake, tmp_path, change):
    data = (attenuator_wake / "wake.raw").read_bytes()
    (tmp_path / "wake.raw").write_bytes(data[:-8] if change == "short" else data + bytes(8))
    fails("wake", tmp_path, *WAKE_OPTIONS, match="wake.raw")


@pytest.mark.parametrize("case, match", [
    ("wake_truncated.raw", "truncated run, it ends at 150 ns"),
    ("unknown_vector.raw", r"no plot holds time, v\(rfout\)"),
])
def test_bad_wake_file_fails(tmp_path, case, match):
    shutil.copy(CASES / case, tmp_path / "wake.raw")
    fails("wake", tmp_path, *WAKE_OPTIONS, match=match)


def test_missing_wake_file_fails(tmp_path):
    fails("wake", tmp_path / "absent", *WAKE_OPTIONS, match="wake.raw: no such file")


# IIP3

IIP3_OPTIONS = ["--pin", "-40", "--f1", "3.95e9", "--f2", "4.05e9"]


def test_cubic_two_tone_deck_gives_its_iip3(tmp_path):
    simulate("cubic_two_tone.sp", tmp_path)
    result = figures("iip3", tmp_path, "--stop", "80e-9", *IIP3_OPTIONS)
    assert result["iip3_dbm"] == pytest.approx(-10.0, abs=0.2)


def test_truncated_two_tone_file_fails(tmp_path):
    shutil.copy(CASES / "wake_truncated.raw", tmp_path / "iip3.raw")
    fails("iip3", tmp_path, "--stop", "400e-9", *IIP3_OPTIONS, match="truncated")


def test_missing_two_tone_file_fails(tmp_path):
    fails("iip3", tmp_path, "--stop", "80e-9", *IIP3_OPTIONS, match="iip3.raw: no such file")
