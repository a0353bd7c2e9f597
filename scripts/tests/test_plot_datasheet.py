import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import plot_datasheet  # noqa: E402


def write_run(root, bench, name, lines, settings=None):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    deck = ["* run at tt, 1.2 V, 27 C", ".temp {}".format((settings or {}).get("temp", 27))]
    deck += [f".param {key}={value}" for key, value in (settings or {}).items() if key != "temp"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    if lines is not None:
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def trip_lines(errors_mv, figures=True):
    lines = ["Note: No compatibility mode selected!"]
    for code, error in enumerate(errors_mv):
        lines.append(f"trip point of code {code} at {plot_datasheet.threshold(code) + error * 1e-3:.6f} V")
    if figures:
        lines += [f"trip_err_max_mv = {max(errors_mv)}", f"trip_err_min_mv = {min(errors_mv)}"]
    return lines


def test_three_sigma_band_known_answer(tmp_path):
    # code 0 at +1, +3 and +5 mV: mean 3 mV, population sigma sqrt(8/3) mV
    for sample, offset in enumerate([1.0, 3.0, 5.0], start=1):
        errors = [offset] + [-offset] * 7
        write_run(tmp_path, "trip", f"tt_sample_{sample}", trip_lines(errors))
    samples, failed = plot_datasheet.trip_samples(tmp_path)
    assert failed == {}
    mean, low, high = plot_datasheet.band(samples["tt"])
    half = 3 * np.sqrt(8 / 3)
    assert mean[0] == pytest.approx(3.0, abs=1e-3)
    assert low[0] == pytest.approx(3.0 - half, abs=1e-3)
    assert high[0] == pytest.approx(3.0 + half, abs=1e-3)
    assert mean[7] == pytest.approx(-3.0, abs=1e-3)
    assert high[7] - low[7] == pytest.approx(2 * half, abs=1e-3)


def test_failed_sample_left_out_and_named(tmp_path):
    for sample in (1, 2, 3):
        write_run(tmp_path, "trip", f"slow_sample_{sample}", trip_lines([float(sample)] * 8))
    write_run(tmp_path, "trip", "slow_sample_4", trip_lines([0.5] * 8)[:4])
    stopped = trip_lines([0.5] * 8)
    stopped.insert(3, 'doAnalyses: TRAN:  Timestep too small; time = 1.18e-07: trouble with node "vdd"')
    write_run(tmp_path, "trip", "slow_sample_5", stopped)
    samples, failed = plot_datasheet.trip_samples(tmp_path)
    assert len(samples["slow"]) == 3
    assert [run.sample for run in failed["slow"]] == [4, 5]


def test_missing_trip_runs_fail(tmp_path):
    with pytest.raises(plot_datasheet.InputError):
        plot_datasheet.trip_samples(tmp_path)
    assert plot_datasheet.main(["plots", "--trip", str(tmp_path), "-o", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out" / "trip_error.png").exists()


def test_garbled_trip_point_fails(tmp_path):
    lines = trip_lines([1.0] * 8)
    lines[3] = "trip point of code 2 at 1.04x V"
    write_run(tmp_path, "trip", "tt_sample_1", lines)
    with pytest.raises(plot_datasheet.InputError):
        plot_datasheet.trip_samples(tmp_path)


def test_trip_points_against_printed_extremes(tmp_path):
    lines = trip_lines([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0])
    lines[-2] = "trip_err_max_mv = 4.0"
    write_run(tmp_path, "trip", "tt_sample_1", lines)
    with pytest.raises(plot_datasheet.InputError):
        plot_datasheet.trip_samples(tmp_path)


def test_empty_figure_is_a_failed_run(tmp_path):
    write_run(tmp_path, "current", "tt_vdd_0.9", ["i_avg_ua = "], {"vdd": 0.9})
    write_run(tmp_path, "current_rate", "tt_period_2e-08", ["clock_mhz = 50", "i_avg_ua = 15.7"])
    points, failed = plot_datasheet.current_points(tmp_path, "current", "vdd")
    assert len(points) == 0 and [run.folder.name for run, _ in failed] == ["tt_vdd_0.9"]
    with pytest.raises(plot_datasheet.InputError):
        plot_datasheet.plot_current(tmp_path, tmp_path, tmp_path / "out")


def test_unparsed_figure_fails(tmp_path):
    write_run(tmp_path, "current", "tt_vdd_0.9", ["i_avg_ua = 1.5.7"], {"vdd": 0.9})
    with pytest.raises(plot_datasheet.InputError):
        plot_datasheet.current_points(tmp_path, "current", "vdd")


def test_latency_worst_phase_either_order(tmp_path):
    for name, cycles in (("tt", [1.02, 0.61]), ("fast", [0.61, 1.02])):
        lines = [f"phase -1e-09 s: {cycles[0]} cycles", f"phase 2e-09 s: {cycles[1]} cycles",
                 "latency_cycles = 1.02"]
        write_run(tmp_path, "latency", name, lines)
    curves = {run.corner: plot_datasheet.latency_curve(run) for run in plot_datasheet.runs(tmp_path, "latency")}
    assert curves["tt"][:, 0] == pytest.approx([-1.0, 2.0])
    assert curves["tt"][:, 1] == pytest.approx([1.02, 0.61])
    assert curves["fast"][:, 1] == pytest.approx([0.61, 1.02])


def test_latency_figure_off_the_phases_fails(tmp_path):
    write_run(tmp_path, "latency", "tt", ["phase 0 s: 0.8 cycles", "latency_cycles = 1.6"])
    with pytest.raises(plot_datasheet.InputError):
        plot_datasheet.latency_curve(plot_datasheet.runs(tmp_path, "latency")[0])


def test_decision_worse_direction_either_order(tmp_path):
    lines = ["overdrive 0.5 mV: 4.8 ns below, 4.6 ns above", "overdrive 2 mV: 3.9 ns below, 4.1 ns above",
             "threshold_offset_mv = -0.03"]
    write_run(tmp_path, "decision_overdrive", "slow_vdd_1.0", lines, {"vdd": 1.0})
    curve = plot_datasheet.decision_curve(plot_datasheet.runs(tmp_path, "decision_overdrive")[0])
    assert curve[:, 0] == pytest.approx([0.5, 2.0])
    assert plot_datasheet.worse(curve[:, 1], curve[:, 2]) == pytest.approx([4.8, 4.1])


def test_failed_decision_run_fails(tmp_path):
    lines = ["overdrive 0.5 mV: decision failed", "threshold search or a timed decision failed, no figure"]
    write_run(tmp_path, "decision_overdrive", "slow_vdd_1.0", lines, {"vdd": 1.0})
    with pytest.raises(plot_datasheet.InputError):
        plot_datasheet.decision_curve(plot_datasheet.runs(tmp_path, "decision_overdrive")[0])


def test_sweep_table_records_failed_run(tmp_path):
    write_run(tmp_path, "current", "tt_vdd_1.2", ["i_avg_ua = 15.7"], {"vdd": 1.2})
    write_run(tmp_path, "current", "tt_vdd_0.9", ["doAnalyses: Too many iterations without convergence"],
              {"vdd": 0.9})
    table = tmp_path / "current.txt"
    assert plot_datasheet.main(["table", "--supply", str(tmp_path), "-o", str(table)]) == 1
    text = table.read_text()
    assert "15.70" in text
    assert "tt_vdd_0.9" in text and "failed" in text.lower()


def test_temperature_table_values(tmp_path):
    write_run(tmp_path, "trip", "tt_temp_110", trip_lines([2.5] * 8), {"temp": 110})
    write_run(tmp_path, "trip", "tt_temp_-20", trip_lines([-1.25] * 8), {"temp": -20})
    table = tmp_path / "temperature.txt"
    assert plot_datasheet.main(["table", "--temperature", str(tmp_path), "-o", str(table)]) == 0
    rows = [line.split() for line in table.read_text().splitlines() if line.startswith("7 ")]
    assert rows == [["7", "1.1500", "-1.25", "+2.50"]]


def test_plots_written(tmp_path):
    for sample in (1, 2):
        write_run(tmp_path, "trip", f"tt_sample_{sample}", trip_lines([float(sample)] * 8))
    out = tmp_path / "out"
    assert plot_datasheet.main(["plots", "--trip", str(tmp_path), "-o", str(out)]) == 0
    assert (out / "trip_error.png").stat().st_size > 1000


def test_source_names_extracted_and_schematic_blocks(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("latch.spice", "ladder.schematic.spice", "sg13g2_buf_1.spice"):
        (tmp_path / "netlists" / name).write_text("")
    note = plot_datasheet.source_note(tmp_path, "trip runs")
    assert "latch extracted" in note
    assert "ladder from schematic netlists" in note
    assert "sg13g2" not in note


def test_every_plot_written(tmp_path):
    write_run(tmp_path, "latency", "tt", ["phase -1e-09 s: 1.02 cycles", "latency_cycles = 1.02"])
    write_run(tmp_path, "decision_overdrive", "slow_vdd_1.0",
              ["overdrive 2 mV: 3.9 ns below, 4.1 ns above", "threshold_offset_mv = 0.1"], {"vdd": 1.0})
    for vdd, current in ((0.9, 10.9), (1.2, 15.7)):
        write_run(tmp_path, "current", f"tt_vdd_{vdd}", [f"i_avg_ua = {current}"], {"vdd": vdd})
    write_run(tmp_path, "current_rate", "tt_period_2e-08", ["clock_mhz = 50", "i_avg_ua = 15.7"], {"vdd": 1.2})
    out = tmp_path / "out"
    arguments = ["plots", "--latency", str(tmp_path), "--decision", str(tmp_path), "--current", str(tmp_path),
                 "--rate", str(tmp_path), "-o", str(out)]
    assert plot_datasheet.main(arguments) == 0
    for name in ("latency_phase.png", "decision_overdrive.png", "supply_current.png"):
        assert (out / name).stat().st_size > 1000
