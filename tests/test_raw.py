import struct
from pathlib import Path

import pytest

from babuwb.raw import RawFileError, read_plot, read_raw

CASES = Path(__file__).parent / "cases"


def binary_raw(names, rows, plotname="Transient Analysis"):
    header = ["Title: binary test plot", f"Plotname: {plotname}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    values = [value for row in rows for value in row]
    return ("\n".join(header) + "\n").encode() + struct.pack(f"<{len(values)}d", *values)


def read_raw_bytes(folder, data):
    path = folder / "test.raw"
    path.write_bytes(data)
    return read_raw(path)


ASCII_COMPLEX = """Title: complex test plot
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tV(RFOUT)\tvoltage
Values:
 0\t1.000000e+09,0.000000e+00
\t5.000000e-01,-2.500000e-01

 1\t2.000000e+09,0.000000e+00
\t2.500000e-01,-5.000000e-01

"""


# GOOD FILES

def test_binary_plot_reads_back(tmp_path):
    rows = [(0.0, 1.0), (1e-9, -2.0), (2e-9, 3.0)]
    plot = read_raw_bytes(tmp_path, binary_raw(["time", "v(rfout)"], rows))[0]
    assert plot.vector("time") == pytest.approx([0.0, 1e-9, 2e-9])
    assert plot.vector("v(rfout)") == pytest.approx([1.0, -2.0, 3.0])


def test_complex_ascii_plot_and_case_of_names(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(ASCII_COMPLEX)
    plot = read_plot(path, ["v(rfout)"])
    assert plot.is_complex
    assert plot.vector("V(rfout)") == pytest.approx([0.5 - 0.25j, 0.25 - 0.5j])


def test_plot_is_chosen_by_its_vectors(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(ASCII_COMPLEX.encode() + binary_raw(["time", "v(enable)"], [(0, 0), (1, 1)]))
    assert read_plot(path, ["time"]).name == "Transient Analysis"
    assert read_plot(path, ["frequency"]).name == "AC Analysis"
    with pytest.raises(RawFileError, match="no plot holds"):
        read_plot(path, ["time", "v(rfout)"])


def test_two_plots_with_the_vectors_are_ambiguous(tmp_path):
    path = tmp_path / "twice.raw"
    plot = binary_raw(["time", "v(rfout)"], [(0, 0), (1, 1)])
    path.write_bytes(plot + plot)
    with pytest.raises(RawFileError, match="2 plots"):
        read_plot(path, ["time", "v(rfout)"])


# BAD FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no plot"):
        read_raw_bytes(tmp_path, b"")


def test_garbled_header_fails():
    with pytest.raises(RawFileError, match="bad header line 'No. Pints: 4'"):
        read_raw(CASES / "garbled_header.raw")


def test_declared_count_above_data_fails():
    with pytest.raises(RawFileError, match="ends inside a plot"):
        read_raw(CASES / "garbled_count.raw")


def test_unknown_vector_fails():
    with pytest.raises(RawFileError, match=r"no plot holds time, v\(rfout\)"):
        read_plot(CASES / "unknown_vector.raw", ["time", "v(rfout)", "v(enable)", "v(ready)"])


@pytest.mark.parametrize("change", ["short", "long", "junk"])
def test_binary_byte_count_must_match(tmp_path, change):
    data = binary_raw(["time", "v(rfout)"], [(0.0, 1.0), (1e-9, 2.0)])
    data = {"short": data[:-8], "long": data + bytes(8), "junk": data + b"\x01" * 1000}[change]
    with pytest.raises(RawFileError):
        read_raw_bytes(tmp_path, data)


def test_ascii_value_that_is_not_a_number_fails(tmp_path):
    data = ASCII_COMPLEX.replace("2.500000e-01,-5", "2.5x0000e-01,-5")
    with pytest.raises(RawFileError, match="bad value"):
        read_raw_bytes(tmp_path, data.encode())


def test_extra_ascii_point_fails(tmp_path):
    data = ASCII_COMPLEX + " 2\t3.000000e+09,0.000000e+00\n\t1.0e-01,0.0e+00\n\n"
    with pytest.raises(RawFileError):
        read_raw_bytes(tmp_path, data.encode())


def test_not_finite_value_fails(tmp_path):
    data = binary_raw(["time", "v(rfout)"], [(0.0, 1.0), (1e-9, float("nan"))])
    with pytest.raises(RawFileError, match="not finite"):
        read_raw_bytes(tmp_path, data)
