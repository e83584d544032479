import math

import numpy as np
import pytest

from flonda_meas import measure, record_plots, records
from flonda_meas.model_bench import PARAMETERS, BenchError

VALUES = {name: 1.0 for name in PARAMETERS}
BODY = """.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

.control
set num_threads=1
op
.endc
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def bandpass(freq, centre, quality):
    x = freq / centre
    return 0.5 * (x / quality) / np.sqrt((1 - x * x) ** 2 + (x / quality) ** 2)


# GRIDS

def test_f0_grid_covers_the_range_in_quarter_octaves():
    grid = records.f0_grid()
    assert grid[0] == pytest.approx(100.0) and grid[-1] == pytest.approx(16000.0)
    for f0 in (1000.0, 8000.0):
        assert any(math.isclose(value, f0, rel_tol=1e-9) for value in grid)
    assert max(b / a for a, b in zip(grid, grid[1:])) <= 2 ** 0.25 * (1 + 1e-9)
    assert len(grid) == 31


def test_f0_grid_refuses_a_falling_range():
    with pytest.raises(ValueError):
        records.f0_grid(16000.0, 100.0)


def test_amplitudes_are_geometric_from_a_sixteenth_to_a_half():
    values = records.amplitudes()
    assert values[0] == pytest.approx(20e-9 / 16) and values[-1] == pytest.approx(10e-9)
    assert np.allclose(np.diff(np.log(values)), math.log(8) / 6)


def test_bias_for_the_1k_setting():
    assert records.bias_for(1000.0) == pytest.approx(2.113e-9, rel=1e-3)


# INPUTS

def test_missing_corner_folder_fails(tmp_path):
    with pytest.raises(BenchError):
        records.corner_inputs(str(tmp_path), "tt")


def test_corner_without_header_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    write(tmp_path / "tt", "command.log", "".join(f"{name} = 1\n" for name in PARAMETERS))
    with pytest.raises(BenchError):
        records.corner_inputs(str(tmp_path), "tt")


# DECKS

def test_model_body_places_the_model_and_loads_it_first():
    lines = records.model_body(BODY, "/tmp/flonda.osdi", VALUES).splitlines()
    assert not any("flonda.spice" in line or line.startswith("xdut") for line in lines)
    assert any(line.startswith("nchannel vdd 0 iin itst ibias idc test iout ipad flonda_model") for line in lines)
    assert lines[lines.index(".control") + 1] == "pre_osdi /tmp/flonda.osdi"
    assert lines[0] == f".include {records.ROOT}/benches/harness.sp"


def test_model_body_without_the_channel_fails():
    with pytest.raises(BenchError):
        records.model_body(BODY.replace("xdut", "* xdut"), "/tmp/flonda.osdi", VALUES)


def test_model_body_with_other_wiring_fails():
    with pytest.raises(BenchError):
        records.model_body(BODY.replace("iout ipad", "ipad iout"), "/tmp/flonda.osdi", VALUES)


# MEASUREMENT

def test_f0_figures_of_a_known_bandpass(tmp_path):
    freq = np.logspace(2, 4, 201)
    write(tmp_path, "op.txt", "i(vmout) = 2.0e-08\ni(vmbias) = 2.113e-09\nv(tempc) = 2.7e+01\n")
    write(tmp_path, "response.txt", "".join(f"{f:.9g} {m:.9g}\n" for f, m in zip(freq, bandpass(freq, 1100.0, 2.0))))
    figures = records.f0_figures(str(tmp_path))
    assert figures["f0_hz"] == pytest.approx(1100.0, rel=1e-3)
    assert figures["f0_err_pct"] == pytest.approx(100 * (1100.0 / measure.nominal_f0(2.113e-9, 27) - 1), abs=0.1)
    assert figures["q"] == pytest.approx(2.0, rel=1e-2)


def test_f0_figures_without_a_response_fails(tmp_path):
    write(tmp_path, "op.txt", "i(vmout) = 2.0e-08\ni(vmbias) = 2.113e-09\nv(tempc) = 2.7e+01\n")
    with pytest.raises(OSError):
        records.f0_figures(str(tmp_path))


def test_f0_figures_of_a_false_operating_point_fail(tmp_path):
    write(tmp_path, "op.txt", "i(vmout) = 1.0e-12\ni(vmbias) = 2.113e-09\nv(tempc) = 2.7e+01\n")
    with pytest.raises(BenchError):
        records.f0_figures(str(tmp_path))


def tone_file(folder, tone, second):
    time = np.linspace(0, 20 / tone, 8001)
    current = 20e-9 + 5e-9 * np.sin(2 * np.pi * tone * time) + second * 5e-9 * np.sin(4 * np.pi * tone * time)
    write(folder, "tone.txt", "".join(f"{t:.12g} {i:.12g}\n" for t, i in zip(time, current)))


def test_thd_figures_of_a_known_harmonic(tmp_path):
    write(tmp_path, "op.txt", "iout_rest_na 20.1\ntone 7768\n")
    tone_file(tmp_path, 7768.0, 0.02)
    figures = records.thd_figures(str(tmp_path))
    assert figures["thd_pct"] == pytest.approx(2.0, rel=1e-2)
    assert figures["tone_hz"] == 7768.0


def test_thd_figures_without_the_tone_fail(tmp_path):
    write(tmp_path, "op.txt", "iout_rest_na 20.1\n")
    tone_file(tmp_path, 7768.0, 0.02)
    with pytest.raises(measure.MeasureError):
        records.thd_figures(str(tmp_path))


def test_thd_figures_of_a_garbled_operating_point_fail(tmp_path):
    write(tmp_path, "op.txt", "iout_rest_na twenty\ntone 7768\n")
    tone_file(tmp_path, 7768.0, 0.02)
    with pytest.raises(measure.MeasureError):
        records.thd_figures(str(tmp_path))


# RECORDS

def test_record_written_and_read_back(tmp_path):
    path = str(tmp_path / "f0.csv")
    rows = [{"corner": "tt", "f0_nominal_hz": 1000.0, "f0_err_pct": 0.25, "status": "ok"},
            {"corner": "tt", "f0_nominal_hz": 2000.0, "f0_err_pct": -1.5, "status": "ok"}]
    records.write_record(path, records.F0_COLUMNS, rows)
    back = record_plots.read_record(path, ("f0_nominal_hz", "f0_err_pct"))
    assert [row["f0_err_pct"] for row in back] == [0.25, -1.5]
    assert back[0]["corner"] == "tt"


def test_failed_point_is_kept_for_its_mark(tmp_path):
    path = str(tmp_path / "f0.csv")
    rows = [{"corner": "tt", "f0_nominal_hz": 1000.0, "f0_err_pct": 0.25, "status": "ok"},
            {"corner": "tt", "f0_nominal_hz": 2000.0, "status": "failed in x: deck: ngspice failed"},
            {"corner": "tt", "f0_nominal_hz": 4000.0, "f0_err_pct": -1.5, "status": "ok"}]
    records.write_record(path, records.F0_COLUMNS, rows)
    back = record_plots.read_record(path, ("f0_nominal_hz", "f0_err_pct"))
    freq, error = record_plots.series(back, "f0_nominal_hz", "f0_err_pct", corner="tt")
    assert freq == [1000.0, 2000.0, 4000.0]
    assert error[0] == 0.25 and math.isnan(error[1]) and error[2] == -1.5


@pytest.mark.parametrize("text", [
    "corner,f0_nominal_hz,f0_err_pct,status\ntt,1000,0.2,\n",
    "corner,f0_nominal_hz,f0_err_pct,status\ntt,1000,abc,ok\n",
    "corner,f0_nominal_hz,status\ntt,1000,ok\n",
], ids=["unknown status", "garbled number", "missing column"])
def test_garbled_record_fails(tmp_path, text):
    path = write(tmp_path, "f0.csv", text)
    with pytest.raises(measure.MeasureError):
        record_plots.read_record(str(path), ("f0_nominal_hz", "f0_err_pct"))


def test_empty_record_fails(tmp_path):
    path = write(tmp_path, "f0.csv", "corner,f0_nominal_hz,f0_err_pct,status\n")
    with pytest.raises(measure.MeasureError):
        record_plots.read_record(str(path), ("f0_nominal_hz", "f0_err_pct"))


def test_summary_reports_a_failed_end_instead_of_its_neighbour():
    rows = [{"corner": "tt", "f0_nominal_hz": 100.0, "status": "failed in x: no operating point"},
            {"corner": "tt", "f0_nominal_hz": 105.1, "f0_err_pct": 3.7, "q": 2.1, "status": "ok"},
            {"corner": "tt", "f0_nominal_hz": 1000.0, "f0_err_pct": 0.27, "q": 2.1, "status": "ok"}]
    (line,) = records.f0_summary(rows, ["tt"])[1:]
    assert line.split()[1:4] == ["failed", "+0.27", "failed"]


# COMMAND

def test_missing_run_folder_fails_and_leaves_no_record(tmp_path):
    osdi = write(tmp_path, "flonda.osdi", "")
    stale = write(tmp_path, "f0_vs_bias.csv", "corner,status\n")
    args = ["f0", "tt", "--run", str(tmp_path / "absent"), "--osdi", str(osdi), "--out", str(tmp_path)]
    assert records.main(args) == 1
    assert not stale.exists()


def test_missing_model_fails(tmp_path):
    args = ["thd", "tt", "--run", str(tmp_path), "--osdi", str(tmp_path / "flonda.osdi"), "--out", str(tmp_path)]
    assert records.main(args) == 1
