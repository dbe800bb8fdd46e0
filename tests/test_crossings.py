import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
import raw  # noqa: E402

VDD = 3.3
EDGE = 1e-9
STEP = 0.2e-9


def clock(rises, falls, stop):
    """Points of a trapezoid clock with the given rising and falling edge starts."""
    corners = [(0.0, 0.0)]
    for start, high in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        corners += [(start, 0.0 if high else VDD), (start + EDGE, VDD if high else 0.0)]
    corners.append((stop, corners[-1][1]))
    times = [index * STEP for index in range(int(stop / STEP) + 1)]
    values, segment = [], 0
    for time in times:
        while segment + 1 < len(corners) - 1 and corners[segment + 1][0] <= time:
            segment += 1
        (t0, v0), (t1, v1) = corners[segment], corners[segment + 1]
        values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return times, values


def pins(times, changes):
    """Trim pin voltages at each time. changes holds (start of the pins' ramp, code), the
    first at time zero; each pin crosses VDD/2 half an edge after its ramp starts."""
    values = []
    for time in times:
        code = changes[0][1]
        bits = [VDD * (code >> bit & 1) for bit in range(4)]
        for start, new in changes[1:]:
            if time <= start:
                break
            share = min((time - start) / EDGE, 1.0)
            bits = [old + share * (VDD * (new >> bit & 1) - old) for bit, old in enumerate(bits)]
        values.append(bits)
    return values


def plot_bytes(times, values, title="synthetic", changes=((0.0, 0),), supply=VDD):
    """A plot at VDD, or with the clock, the pins and v(vdd) scaled to supply."""
    scale = supply / VDD
    head = (f"Title: {title}\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: 7\nNo. Points: {len(times)}\nVariables:\n"
            "\t0\ttime\ttime\n\t1\tv(clk)\tvoltage\n\t2\tv(vdd)\tvoltage\n"
            + "".join(f"\t{3 + bit}\tv(trim{bit})\tvoltage\n" for bit in range(4))
            + "Binary:\n")
    data = b"".join(struct.pack("<7d", t, scale * v, supply, *(scale * b for b in bits))
                    for t, v, bits in zip(times, values, pins(times, list(changes))))
    return head.encode() + data


def periodic(period=50e-9, count=10, duty=0.5, drift=0.0, start=10e-9):
    """Rising edges every period, falling edges at duty plus drift per period."""
    rises = [start + k * period for k in range(count)]
    falls = [rise + (duty + k * drift) * period for k, rise in enumerate(rises)]
    return rises, falls, start + count * period + period / 2


def crossing_times(edges):
    """Where each edge of the trapezoid passes VDD/2."""
    return [t + EDGE / 2 for t in edges]


def run_folder(tmp_path, plots, windows):
    """Writes the plots and the windows, each (plot, t_first, t_last, freq[, code])."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / crossings.WAVES).write_bytes(b"".join(plots))
    lines = []
    for plot, t_first, t_last, freq, *code in windows:
        lines.append(f"window {plot} {t_first:.9g} {t_last:.9g} {freq:.9g} "
                     f"{code[0] if code else 0}\n")
    (tmp_path / crossings.WINDOWS).write_text("".join(lines))
    return tmp_path


def measured(edges, first, last):
    """The window and frequency that .meas would give between two edges."""
    times = crossing_times(edges)
    return times[first], times[last], (last - first) / (times[last] - times[first]) * 1e-6


def one_window(tmp_path, scale=1.0):
    rises, falls, stop = periodic()
    t_first, t_last, freq = measured(rises, 2, 6)
    folder = run_folder(tmp_path, [plot_bytes(*clock(rises, falls, stop))],
                        [(1, t_first, t_last, freq * scale)])
    return crossings.count_errors(folder)


def test_agreement_is_near_zero(tmp_path):
    assert one_window(tmp_path)[0] < 1e-3


def test_just_past_half_a_percent(tmp_path):
    assert 0.5 < one_window(tmp_path, 1.0051)[0] < 0.51


def test_just_inside_half_a_percent(tmp_path):
    assert 0.48 < one_window(tmp_path, 1.0049)[0] < 0.5


def test_meas_at_twice_the_clock(tmp_path):
    assert one_window(tmp_path, 2.0)[0] == pytest.approx(50, abs=0.01)


def test_meas_at_half_the_clock(tmp_path):
    assert one_window(tmp_path, 0.5)[0] == pytest.approx(100, abs=0.01)


def test_rising_edges_are_counted_not_falling(tmp_path):
    # The duty cycle drifts by 2% of a period each period, so the falling edges run
    # slower than the rising ones.
    rises, falls, stop = periodic(drift=0.02)
    waves = plot_bytes(*clock(rises, falls, stop))
    by_rising = measured(rises, 2, 6)
    # the falls after the second and sixth rises, so that two rises come before
    by_falling = measured(falls, 1, 5)
    errors = crossings.count_errors(run_folder(tmp_path / "count", [waves, waves],
                                               [(1, *by_rising), (2, *by_falling)]))
    assert errors[0] < 1e-3
    assert errors[1] == pytest.approx(2.0, abs=0.05)
    # falls 2 to 6 start after three rises, so the window is not placed as a bench's
    with pytest.raises(crossings.CountError, match="starts 3 rising edges into"):
        crossings.count_errors(run_folder(tmp_path / "late", [waves, waves],
                                          [(1, *by_rising), (2, *measured(falls, 2, 6))]))


def test_window_taken_from_the_meas_not_from_the_plot(tmp_path):
    # .meas ran over four periods and divided by five
    rises, falls, stop = periodic()
    t_first, t_last, freq = measured(rises, 2, 6)
    folder = run_folder(tmp_path, [plot_bytes(*clock(rises, falls, stop))],
                        [(1, t_first, t_last, freq * 5 / 4)])
    assert crossings.count_errors(folder)[0] == pytest.approx(20, abs=0.01)


def test_windows_of_several_plots_in_order(tmp_path):
    slow, fast = periodic(period=60e-9), periodic(period=40e-9)
    plots = [plot_bytes(*clock(*slow)), plot_bytes(*clock(*fast))]
    windows = [(1, *measured(slow[0], 2, 6)), (2, *measured(fast[0], 2, 7)),
               (2, *measured(fast[0], 2, 6)[:2], 1.01 * measured(fast[0], 2, 6)[2])]
    errors = crossings.count_errors(run_folder(tmp_path / "placed", plots, windows))
    assert errors[0] < 1e-3 and errors[1] < 1e-3
    assert errors[2] == pytest.approx(100 * 0.01 / 1.01, abs=1e-3)
    # the third window on rises 3 to 8 starts one edge late
    windows[2] = (2, *measured(fast[0], 3, 8)[:2], 1.01 * measured(fast[0], 3, 8)[2])
    with pytest.raises(crossings.CountError, match="starts 3 rising edges into"):
        crossings.count_errors(run_folder(tmp_path / "late", plots, windows))


def good_folder(tmp_path):
    rises, falls, stop = periodic()
    return run_folder(tmp_path, [plot_bytes(*clock(rises, falls, stop))],
                      [(1, *measured(rises, 2, 6))])


def test_missing_raw_fails(tmp_path):
    folder = good_folder(tmp_path)
    (folder / crossings.WAVES).unlink()
    with pytest.raises(crossings.CountError, match="cannot read"):
        crossings.count_errors(folder)


def test_missing_window_file_fails(tmp_path):
    folder = good_folder(tmp_path)
    (folder / crossings.WINDOWS).unlink()
    with pytest.raises(crossings.CountError, match="cannot read"):
        crossings.count_errors(folder)


def test_cut_raw_fails(tmp_path):
    folder = good_folder(tmp_path)
    data = (folder / crossings.WAVES).read_bytes()
    (folder / crossings.WAVES).write_bytes(data[:-100])
    with pytest.raises(crossings.CountError, match="cut short"):
        crossings.count_errors(folder)


def test_garbled_raw_header_fails(tmp_path):
    folder = good_folder(tmp_path)
    data = (folder / crossings.WAVES).read_bytes()
    (folder / crossings.WAVES).write_bytes(data.replace(b"No. Points", b"No Points"))
    with pytest.raises(crossings.CountError):
        crossings.count_errors(folder)


@pytest.mark.parametrize("name", ["clk", "vdd"])
def test_raw_without_the_clock_or_the_supply_fails(tmp_path, name):
    folder = good_folder(tmp_path)
    data = (folder / crossings.WAVES).read_bytes()
    (folder / crossings.WAVES).write_bytes(data.replace(f"v({name})".encode(), b"v(other)"))
    with pytest.raises(crossings.CountError, match=f"no vector v\\({name}\\)"):
        crossings.count_errors(folder)


@pytest.mark.parametrize("line", ["window 1 1e-7 3e-7 0", "window 1 1e-7 3e-7 twenty 0",
                                  "frame 1 1e-7 3e-7 20 0", "window 1 3e-7 1e-7 20 0",
                                  "window 0 1e-7 3e-7 20 0", "window 1 1e-7 3e-7 -20 0",
                                  "window 1 1e-7 3e-7 nan 0", "window 1 1e-7 3e-7 20",
                                  "window 1 1e-7 3e-7 20 16", "window 1 1e-7 3e-7 20 -1",
                                  "window 1 1e-7 3e-7 20 7.5", "window 1 1e-7 3e-7 20 eight",
                                  "window 1 1e-7 3e-7 20 8 8"])
def test_garbled_window_line_fails(tmp_path, line):
    folder = good_folder(tmp_path)
    (folder / crossings.WINDOWS).write_text(line + "\n")
    with pytest.raises(crossings.CountError):
        crossings.count_errors(folder)


@pytest.mark.parametrize("line", ["window 1 1e-7 1e-7 20 0", "window 1 -1e-7 3e-7 20 0",
                                  "window 1 1e-7 3e-7 0 0"])
def test_window_that_was_not_measured_fails(tmp_path, line):
    folder = good_folder(tmp_path)
    (folder / crossings.WINDOWS).write_text(line + "\n")
    with pytest.raises(crossings.CountError, match="is not a measured window"):
        crossings.count_errors(folder)


def test_empty_window_file_fails(tmp_path):
    folder = good_folder(tmp_path)
    (folder / crossings.WINDOWS).write_text("\n")
    with pytest.raises(crossings.CountError, match="no window"):
        crossings.count_errors(folder)


def test_window_past_the_plot_fails(tmp_path):
    folder = good_folder(tmp_path)
    (folder / crossings.WINDOWS).write_text("window 1 1e-7 9e-7 20 0\n")
    with pytest.raises(crossings.CountError, match="outside the plot"):
        crossings.count_errors(folder)


def test_window_before_the_plot_fails(tmp_path):
    # the plot's first 30 ns are cut off, and the window opens at 20 ns
    rises, falls, stop = periodic()
    times, values = clock(rises, falls, stop)
    kept = [index for index, time in enumerate(times) if time >= 30e-9]
    waves = plot_bytes([times[i] for i in kept], [values[i] for i in kept])
    folder = run_folder(tmp_path, [waves], [(1, 20e-9, measured(rises, 2, 6)[1], 20.0)])
    with pytest.raises(crossings.CountError, match="outside the plot"):
        crossings.count_errors(folder)


def test_plot_without_a_window_fails(tmp_path):
    rises, falls, stop = periodic()
    waves = plot_bytes(*clock(rises, falls, stop))
    folder = run_folder(tmp_path, [waves, waves], [(1, *measured(rises, 2, 6))])
    with pytest.raises(crossings.CountError, match="2 plots"):
        crossings.count_errors(folder)


def test_window_naming_a_missing_plot_fails(tmp_path):
    rises, falls, stop = periodic()
    folder = run_folder(tmp_path, [plot_bytes(*clock(rises, falls, stop))],
                        [(2, *measured(rises, 2, 6))])
    with pytest.raises(crossings.CountError, match="names plot 2"):
        crossings.count_errors(folder)


@pytest.mark.parametrize("supply", [1.5, 3.0, 3.6])
def test_threshold_is_half_the_plots_supply(tmp_path, supply):
    # A clock that swings to 1.5 V never reaches 1.65 V, half the nominal supply.
    rises, falls, stop = periodic()
    folder = run_folder(tmp_path, [plot_bytes(*clock(rises, falls, stop), supply=supply)],
                        [(1, *measured(rises, 2, 6))])
    assert crossings.count_errors(folder)[0] < 1e-3


@pytest.mark.parametrize("count", [0, 1])
def test_plot_with_fewer_than_two_rising_crossings_fails(tmp_path, count):
    rises, falls = [10e-9][:count], [35e-9][:count]
    folder = run_folder(tmp_path, [plot_bytes(*clock(rises, falls, 100e-9))],
                        [(1, 5e-9, 50e-9, 20.0)])
    with pytest.raises(crossings.CountError, match=f"rises through VDD/2 {count} times"):
        crossings.count_errors(folder)


def test_plot_of_one_point_fails(tmp_path):
    folder = run_folder(tmp_path, [plot_bytes([0.0], [0.0])], [(1, 0.0, 1e-9, 20.0)])
    with pytest.raises(crossings.CountError, match="has 1 points"):
        crossings.count_errors(folder)


def test_window_with_one_crossing_fails(tmp_path):
    rises, falls, stop = periodic()
    times = crossing_times(rises)
    folder = run_folder(tmp_path, [plot_bytes(*clock(rises, falls, stop))],
                        [(1, times[2] - 20e-9, times[2] + 20e-9, 20.0)])
    with pytest.raises(crossings.CountError, match="1 rising crossings"):
        crossings.count_errors(folder)


def test_main_prints_each_value_and_fails_without_a_folder(tmp_path, capsys, monkeypatch):
    folder = good_folder(tmp_path)
    assert crossings.main([str(folder)]) == 0
    assert capsys.readouterr().out.startswith("count_error_pct = ")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert crossings.main([]) == 1
    (folder / crossings.WAVES).unlink()
    assert crossings.main([str(folder)]) == 1


def test_reads_what_ngspice_writes(tmp_path):
    deck = """* pulse written twice
Vclk clk 0 pulse(0 3.3 10n 1n 1n 24n 50n)
Vdd vdd 0 3.3
Rclk clk 0 1k
.control
set appendwrite
tran 0.2n 400n
write crossings.raw v(clk) v(vdd)
tran 0.2n 300n
write crossings.raw v(clk) v(vdd)
.endc
.end
"""
    (tmp_path / "pulse.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    plots = raw.read(tmp_path / "crossings.raw")
    assert len(plots) == 2
    assert plots[1].vector("time")[-1] == pytest.approx(300e-9)
    rises = crossings.rising_crossings(plots[0].vector("time"), plots[0].vector("v(clk)"),
                                       1.65)
    assert rises[0] == pytest.approx(10.5e-9, abs=1e-12)
    assert rises[3] - rises[0] == pytest.approx(150e-9, abs=1e-12)


# window placement

def trim_run(tmp_path, shift=0, change_after=1e-9, codes=(6, 7, 8), labels=None, late=0):
    """A trim bench's plot: each code holds for eight periods and the pins cross VDD/2
    change_after the eighth rising crossing. Each code's window runs from its segment's
    third rising edge, or late edges after it, to its eighth, moved by shift edges, and is
    labelled with the code."""
    rises, falls, stop = periodic(count=8 * len(codes))
    times = crossing_times(rises)
    changes = [(0.0, codes[0])]
    for index, code in enumerate(codes[1:], 1):
        changes.append((times[8 * index - 1] + change_after - EDGE / 2, code))
    windows = []
    for index, code in enumerate(labels or codes):
        first, last = 8 * index + 2 + shift + late, 8 * index + 7 + shift
        if 0 <= first and last < len(rises):
            windows.append((1, *measured(rises, first, last), code))
    waves = plot_bytes(*clock(rises, falls, stop), changes=changes)
    return run_folder(tmp_path, [waves], windows)


def test_windows_inside_their_codes_pass(tmp_path):
    errors = crossings.count_errors(trim_run(tmp_path))
    assert len(errors) == 3 and max(errors) < 1e-3


def test_window_shifted_four_edges_later_fails(tmp_path):
    with pytest.raises(crossings.CountError, match="runs past the end of its segment"):
        crossings.count_errors(trim_run(tmp_path, shift=4))


def test_window_shifted_four_edges_earlier_fails(tmp_path):
    with pytest.raises(crossings.CountError, match="lies in the segment of code 6"):
        crossings.count_errors(trim_run(tmp_path, shift=-4))


def test_window_shifted_by_a_whole_code_fails(tmp_path):
    # Every window then counts whole periods of one code, so the count agrees.
    with pytest.raises(crossings.CountError, match="of code 6 lies in the segment of code 7"):
        crossings.count_errors(trim_run(tmp_path, shift=8))


def test_window_one_edge_early_fails(tmp_path):
    with pytest.raises(crossings.CountError, match="starts 1 rising edges into its segment"):
        crossings.count_errors(trim_run(tmp_path, shift=-1))


def test_window_starting_one_edge_late_inside_its_segment_fails(tmp_path):
    with pytest.raises(crossings.CountError, match="starts 3 rising edges into its segment"):
        crossings.count_errors(trim_run(tmp_path, late=1))


def test_pins_changing_just_before_the_last_edge_fail(tmp_path):
    with pytest.raises(crossings.CountError, match="runs past the end"):
        crossings.count_errors(trim_run(tmp_path, change_after=-0.1e-9))


def test_pins_changing_just_after_the_last_edge_pass(tmp_path):
    assert max(crossings.count_errors(trim_run(tmp_path, change_after=0.1e-9))) < 1e-3


def test_window_starting_on_a_segment_boundary_is_in_the_later_segment(tmp_path):
    folder = trim_run(tmp_path)
    plot = raw.read(folder / crossings.WAVES)[0]
    found = crossings.edges(plot)
    boundary = found.stretches[1][0]
    window = crossings.Window(1, boundary, boundary + 10e-9, 20.0, 7)
    with pytest.raises(crossings.CountError, match="of code 7 starts 0 rising edges into"):
        crossings.check_placement(window, found.stretches, found.rises, found.tolerance)


def test_window_labelled_with_another_code_fails(tmp_path):
    with pytest.raises(crossings.CountError, match="of code 9 lies in the segment of code 8"):
        crossings.count_errors(trim_run(tmp_path, codes=(8,), labels=(9,)))


def test_code_read_from_every_pin(tmp_path):
    # codes 1, 2, 4 and 8 each set one pin alone
    errors = crossings.count_errors(trim_run(tmp_path, codes=(1, 2, 4, 8)))
    assert len(errors) == 4 and max(errors) < 1e-3


def test_raw_without_a_trim_pin_fails(tmp_path):
    folder = trim_run(tmp_path)
    data = (folder / crossings.WAVES).read_bytes()
    (folder / crossings.WAVES).write_bytes(data.replace(b"v(trim2)", b"v(trimx)"))
    with pytest.raises(crossings.CountError, match="no vector v\\(trim2\\)"):
        crossings.count_errors(folder)
