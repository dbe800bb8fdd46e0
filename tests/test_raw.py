import math
import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import raw  # noqa: E402

TIMES = [0.0, 1e-9, 2e-9]
CLOCK = [0.0, 1.65, 3.3]


def plot_bytes(times=TIMES, clock=CLOCK, plotname="Transient Analysis"):
    """A real binary plot of time and v(clk)."""
    head = (f"Title: synthetic\nDate: none\nPlotname: {plotname}\nFlags: real\n"
            f"No. Variables: 2\nNo. Points: {len(times)}\nVariables:\n"
            "\t0\ttime\ttime\n\t1\tv(clk)\tvoltage\nBinary:\n")
    data = b"".join(struct.pack("<2d", time, value) for time, value in zip(times, clock))
    return head.encode() + data


def write(tmp_path, data):
    path = tmp_path / "waves.raw"
    path.write_bytes(data)
    return path


# good files

def test_two_plots_read_in_order(tmp_path):
    second = plot_bytes([0.0, 5e-9], [3.3, 0.0], plotname="Operating Point")
    plots = raw.read(write(tmp_path, plot_bytes() + second))
    assert [plot.name for plot in plots] == ["Transient Analysis", "Operating Point"]
    assert [len(plot.vector("time")) for plot in plots] == [3, 2]
    assert plots[0].vector("V(CLK)")[1] == 1.65
    assert plots[1].vector("time")[1] == pytest.approx(5e-9, rel=1e-12)


def test_plot_of_one_variable_and_no_points_is_read(tmp_path):
    data = (plot_bytes([], [])
            .replace(b"No. Variables: 2", b"No. Variables: 1")
            .replace(b"\t1\tv(clk)\tvoltage\n", b""))
    (plot,) = raw.read(write(tmp_path, data))
    assert plot.vectors == {"time": ()}


def test_missing_vector_is_named(tmp_path):
    (plot,) = raw.read(write(tmp_path, plot_bytes()))
    with pytest.raises(raw.RawError, match="no vector v\\(vdd\\) \\(it has time, v\\(clk\\)\\)"):
        plot.vector("v(vdd)")


# garbled files

@pytest.mark.parametrize("old, new, message", [
    (b"No. Variables: 2", b"No. Variables: 0", "gives 0 variables"),
    (b"No. Points: 3", b"No. Points: -1", "and -1 points"),
    (b"No. Points", b"No Points", "lacks its variable or point count"),
    (b"No. Variables: 2", b"No. Variables: two", "lacks its variable or point count"),
    (b"Date: none\n", b"Date: none\ngarbage line\n", "cannot parse header line 'garbage line'"),
    (b"\t1\tv(clk)\tvoltage\n", b"\t1\tv(clk)\n", "cannot parse variable line '1 v\\(clk\\)'"),
    (b"Binary:\n", b"Values:\n", "found 'Values:' \\(only binary raw files are read\\)"),
    (b"Flags: real", b"Flags: complex", "only real plots are read, this one is complex"),
    (b"Flags: real", b"Flags:", "only real plots are read, this one is $"),
    (b"Flags: real\n", b"", "lacks its Flags line"),
    (b"No. Variables: 2", b"No. Variables:", "lacks its variable or point count"),
    (b"No. Points: 3", b"No. Points:", "lacks its variable or point count"),
    (b"No. Variables: 2", b"No. Variables: 1", r"expected Binary:, found '1\\tv\(clk\)\\tvoltage'"),
    (b"No. Variables: 2", b"No. Variables: 3", "cannot parse variable line 'Binary:'"),
])
def test_garbled_header_fails(tmp_path, old, new, message):
    path = write(tmp_path, plot_bytes().replace(old, new, 1))
    with pytest.raises(raw.RawError, match=message):
        raw.read(path)


@pytest.mark.parametrize("end, message", [
    (b"Date: none", "ends inside a plot header"),
    (b"\t1\tv(clk)", "ends inside a variable list"),
    (b"Binary:", "ends before the data"),
])
def test_file_ending_in_the_header_fails(tmp_path, end, message):
    data = plot_bytes()
    path = write(tmp_path, data[:data.index(end) + len(end)])
    with pytest.raises(raw.RawError, match=message):
        raw.read(path)


def test_cut_data_fails(tmp_path):
    path = write(tmp_path, plot_bytes()[:-1])
    with pytest.raises(raw.RawError, match="cut short \\(47 of 48 bytes\\)"):
        raw.read(path)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("column, vector", [("times", "time"), ("clock", "v\\(clk\\)")])
def test_value_that_is_not_finite_fails(tmp_path, column, vector, value):
    path = write(tmp_path, plot_bytes(**{column: [0.0, value, 3.3]}))
    with pytest.raises(raw.RawError, match=f"vector {vector} holds a value that is not finite"):
        raw.read(path)


@pytest.mark.parametrize("data", [b"", b"\n"])
def test_file_without_a_plot_fails(tmp_path, data):
    path = write(tmp_path, data)
    with pytest.raises(raw.RawError, match="waves.raw: no plot"):
        raw.read(path)


def test_bytes_after_the_last_plot_fail(tmp_path):
    data = plot_bytes()
    path = write(tmp_path, data + b"garbage\n")
    with pytest.raises(raw.RawError, match=f"expected a plot at byte {len(data)}"):
        raw.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="cannot read .*waves.raw"):
        raw.read(tmp_path / "waves.raw")
