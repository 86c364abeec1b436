import pytest

from measure.energy import Waveform, WaveformError, energy, integrate_power, read_wrdata


def write_wrdata(path, rows, names=("time", "v(vdd)", "i(vmeas_core)")):
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def constant(path, current, voltage=1.2, stop=10e-9, points=101):
    rows = [(stop * k / (points - 1), voltage, current) for k in range(points)]
    return write_wrdata(path, rows)


def test_constant_power_gives_ivt(tmp_path):
    waveform = read_wrdata(constant(tmp_path / "supply.txt", 250e-6))
    assert energy(waveform, 2e-9, 7e-9, "v(vdd)", "i(vmeas_core)") == pytest.approx(250e-6 * 1.2 * 5e-9, rel=1e-9, abs=0)


def test_window_edges_between_points_are_interpolated(tmp_path):
    waveform = read_wrdata(constant(tmp_path / "supply.txt", 100e-6, points=11))
    assert energy(waveform, 1.25e-9, 3.6e-9, "v(vdd)", "i(vmeas_core)") == pytest.approx(100e-6 * 1.2 * 2.35e-9, rel=1e-9, abs=0)


def test_halved_current_is_caught(tmp_path):
    full = read_wrdata(constant(tmp_path / "full.txt", 200e-6))
    half = read_wrdata(constant(tmp_path / "half.txt", 100e-6))
    e_full = energy(full, 0, 10e-9, "v(vdd)", "i(vmeas_core)")
    e_half = energy(half, 0, 10e-9, "v(vdd)", "i(vmeas_core)")
    assert e_full == pytest.approx(2.4e-12, rel=1e-9, abs=0)
    assert e_half == pytest.approx(e_full / 2, rel=1e-9, abs=0)


def test_ramp_uses_every_point():
    # p = t on [0, 1] then 1 on [1, 2]: integral over [0.5, 1.5] is 0.375 + 0.5
    time = [0.0, 1.0, 2.0]
    power = [0.0, 1.0, 1.0]
    assert integrate_power(time, power, 0.5, 1.5) == pytest.approx(0.875)
    assert integrate_power(time, power, 0.0, 2.0) == pytest.approx(1.5)


def test_pulse_inside_one_window_only():
    time = [0.0, 1.0, 1.1, 1.2, 1.3, 3.0]
    power = [0.0, 0.0, 2.0, 2.0, 0.0, 0.0]
    assert integrate_power(time, power, 0.0, 1.0) == 0.0
    assert integrate_power(time, power, 1.0, 3.0) == pytest.approx(0.4)
    assert integrate_power(time, power, 1.3, 3.0) == 0.0


def test_swapped_window_edges_raise(tmp_path):
    waveform = read_wrdata(constant(tmp_path / "supply.txt", 1e-4))
    with pytest.raises(WaveformError):
        energy(waveform, 7e-9, 2e-9, "v(vdd)", "i(vmeas_core)")
    with pytest.raises(WaveformError):
        energy(waveform, 2e-9, 2e-9, "v(vdd)", "i(vmeas_core)")


def test_truncated_waveform_raises(tmp_path):
    waveform = read_wrdata(constant(tmp_path / "supply.txt", 1e-4, stop=6e-9))
    with pytest.raises(WaveformError, match="outside"):
        energy(waveform, 2e-9, 7e-9, "v(vdd)", "i(vmeas_core)")
    with pytest.raises(WaveformError, match="outside"):
        energy(waveform, -1e-9, 2e-9, "v(vdd)", "i(vmeas_core)")


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("line", [
    "1.0e-9 1.2 abc",
    "1.0e-9 1.2",
    "1.0e-9 1.2 1e-4 5",
    "1.0e-9 1.2 nan",
    "",
])
def test_garbled_line_raises(tmp_path, line):
    path = constant(tmp_path / "supply.txt", 1e-4)
    lines = path.read_text().splitlines()
    lines.insert(3, line)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_missing_column_raises(tmp_path):
    path = write_wrdata(tmp_path / "supply.txt", [(0, 1.2), (1e-9, 1.2)], names=("time", "v(vdd)"))
    waveform = read_wrdata(path)
    with pytest.raises(WaveformError, match="no column"):
        energy(waveform, 0, 1e-9, "v(vdd)", "i(vmeas_core)")


@pytest.mark.parametrize("times", [(0, 1e-9, 1e-9, 2e-9), (0, 2e-9, 1e-9, 3e-9)])
def test_time_must_increase(tmp_path, times):
    path = write_wrdata(tmp_path / "supply.txt", [(t, 1.2, 1e-4) for t in times])
    with pytest.raises(WaveformError, match="does not increase"):
        read_wrdata(path)


def test_header_must_start_with_time():
    with pytest.raises(WaveformError):
        Waveform(["v(vdd)", "time"], [[1.2, 0.0], [1.2, 1.0]])
