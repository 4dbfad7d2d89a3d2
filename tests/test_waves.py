# ============================================================================
# test_waves.py  Waveform measurements against signals with known answers
# ============================================================================
import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import waves  # noqa: E402


def write_wrdata(path, time, *vectors):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {vector[index]:.12e}" for vector in vectors) + "\n")


def sine_run(amplitude=0.011, third=0.0, offset=0.9, phase=0.3):
    time = numpy.linspace(0, 5e-3, 20001)
    angle = 2 * math.pi * 1e3 * time + phase
    out = offset + amplitude * numpy.sin(angle) + third * amplitude * numpy.sin(3 * angle)
    return time, out


def test_fundamental_amplitude_and_mean():
    time, out = sine_run(amplitude=0.011)
    amplitudes, mean = waves.harmonics(time, out, 3e-3, 2)
    assert amplitudes[0] == pytest.approx(0.011, rel=1e-3)
    assert mean == pytest.approx(0.9, abs=1e-6)
    assert waves.thd(amplitudes) < 1e-4


def test_thd_of_known_third_harmonic():
    time, out = sine_run(third=0.02)
    amplitudes, _ = waves.harmonics(time, out, 3e-3, 2)
    assert waves.thd(amplitudes) == pytest.approx(0.02, rel=1e-2)
    assert amplitudes[2] == pytest.approx(0.011 * 0.02, rel=1e-2)


def test_window_outside_run_fails():
    time, out = sine_run()
    with pytest.raises(waves.WaveError):
        waves.harmonics(time, out, 4e-3, 2)


def trim_run(levels, done_at, release=5e-6, stop=40e-6):
    """OUT steps through levels, one per clock cycle after release; clock 1 MHz."""
    time = numpy.arange(0, stop, 10e-9)
    clock = numpy.where(((time - 0.5e-6) % 1e-6) < 0.5e-6, 1.8, 0.0)
    clock[time < 0.5e-6] = 0.0
    out = numpy.full_like(time, levels[0])
    for step, level in enumerate(levels):
        out[time >= release + step * 1e-6 + 0.1e-6] = level
    done = numpy.where(time >= done_at, 1.8, 0.0)
    return time, out, done, clock


def test_cycles_count_to_last_entry():
    # inside 2.1 us after release, out again, back in 4.1 us after release
    time, out, done, clock = trim_run([1.2, 1.1, 0.9, 0.8, 0.85, 0.9, 0.9], done_at=30e-6)
    assert waves.trim_cycles(time, out, done, clock, 5e-6, 40e-6, 1.8) == 5


def test_cycles_zero_when_never_outside():
    time, out, done, clock = trim_run([0.9, 0.91, 0.9], done_at=20e-6)
    assert waves.trim_cycles(time, out, done, clock, 5e-6, 40e-6, 1.8) == 0


def test_cycles_order_matters():
    early = trim_run([1.2, 0.9, 0.9, 0.9], done_at=30e-6)
    late = trim_run([1.2, 1.2, 1.2, 1.2, 0.9], done_at=30e-6)
    assert waves.trim_cycles(*early[:4], 5e-6, 40e-6, 1.8) < waves.trim_cycles(*late[:4], 5e-6, 40e-6, 1.8)


def test_missing_done_fails():
    time, out, done, clock = trim_run([1.2, 0.9], done_at=1.0)
    with pytest.raises(waves.WaveError):
        waves.trim_cycles(time, out, done, clock, 5e-6, 40e-6, 1.8)


def test_ending_outside_fails():
    time, out, done, clock = trim_run([0.9, 1.2], done_at=20e-6)
    with pytest.raises(waves.WaveError):
        waves.trim_cycles(time, out, done, clock, 5e-6, 40e-6, 1.8)


def test_read_wrdata_round_trip_and_garbled(tmp_path):
    path = tmp_path / "run.txt"
    time = numpy.linspace(0, 1e-3, 11)
    write_wrdata(path, time, time * 2, time * 3)
    read_time, vectors = waves.read_wrdata(str(path), ["a", "b"])
    assert vectors["b"][5] == pytest.approx(3 * time[5])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(str(path), ["a", "b", "c"])
    path.write_text("0 1 0 2\n1e-3 nan? 1e-3 3\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(str(path), ["a", "b"])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(str(tmp_path / "absent.txt"), ["a"])


def test_system_cli_prints_figures(tmp_path, capsys):
    time = numpy.arange(0, 5.2e-3, 50e-9)
    clock = numpy.where((time % 1e-6) < 0.5e-6, 0.0, 1.8)
    out = numpy.where(time < 109.7e-6, 1.1, 0.9)
    modulated = time >= 200e-6
    out = out + numpy.where(modulated, 0.012 * numpy.sin(2 * math.pi * 1e3 * (time - 200e-6)), 0)
    done = numpy.where(time > 118e-6, 1.8, 0.0)
    path = tmp_path / "system.txt"
    write_wrdata(path, time, out, done, clock)
    assert waves.main(["waves.py", "system", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["amp_mv"]) == pytest.approx(12.0, rel=1e-2)
    assert float(printed["level_v"]) == pytest.approx(0.9, abs=1e-3)
    assert int(printed["cycles"]) == 10


def test_cli_missing_file_fails(tmp_path):
    assert waves.main(["waves.py", "system", str(tmp_path)]) == 1
    assert waves.main(["waves.py", "nobench"]) == 2


def two_trims(first_level=0.91, second_level=0.88, first_code=20, second_code=21, second_done=True):
    """Two trims as trim.sp runs them: releases at 101 and 225 us, OUT entering the window
    3.2 and 6.4 us after each release."""
    time = numpy.arange(0, 250e-6, 20e-9)
    burst = ((time > 81e-6) & (time < 125e-6)) | (time > 225e-6)
    clock = numpy.where(burst & (((time - 0.5e-6) % 1e-6) < 0.5e-6), 1.8, 0.0)
    out = numpy.full_like(time, 0.7)
    out[(time >= 104.2e-6) & (time < 125e-6)] = first_level
    out[time >= 231.4e-6] = second_level
    done = numpy.where(((time > 118e-6) & (time < 125e-6)) | ((time > 242e-6) & second_done), 1.8, 0.0)
    code = numpy.where(time < 125e-6, first_code, second_code)
    bits = [numpy.where((code >> bit) & 1, 1.8, 0.0) for bit in range(5)]
    return time, out, done, clock, bits


def test_trim_cli_two_trims(tmp_path, capsys):
    time, out, done, clock, bits = two_trims()
    write_wrdata(tmp_path / "trim.txt", time, out, done, clock, *bits)
    assert waves.main(["waves.py", "trim", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["level_v"]) == pytest.approx(0.88)
    assert int(printed["cycles"]) == 7
    assert float(printed["retrim_level_v"]) == pytest.approx(0.91)
    assert int(printed["retrim_cycles"]) == 4
    assert int(printed["release_cycles"]) == 7
    assert int(printed["code_running"]) == 20
    assert int(printed["code_release"]) == 21
    assert int(printed["code_shift"]) == 1


def test_trim_worse_level_and_shift_either_way(tmp_path, capsys):
    time, out, done, clock, bits = two_trims(first_level=0.87, second_level=0.92, first_code=5, second_code=2)
    write_wrdata(tmp_path / "trim.txt", time, out, done, clock, *bits)
    assert waves.main(["waves.py", "trim", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["level_v"]) == pytest.approx(0.87)
    assert int(printed["code_shift"]) == 3
    assert waves.farther(0.87, 0.92) == 0.87
    assert waves.farther(0.92, 0.87) == 0.87
    assert waves.farther(0.95, 0.86) == 0.95


def test_trim_without_done_has_no_cycles(tmp_path, capsys):
    # the second trim never raises DONE: levels stand, the worse cycle count is left out
    time, out, done, clock, bits = two_trims(second_done=False)
    write_wrdata(tmp_path / "trim.txt", time, out, done, clock, *bits)
    assert waves.main(["waves.py", "trim", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert "cycles" not in printed and "release_cycles" not in printed
    assert int(printed["retrim_cycles"]) == 4


def test_trim_missing_or_short_waveform_fails(tmp_path):
    assert waves.main(["waves.py", "trim", str(tmp_path)]) == 1
    time, out, done, clock, bits = two_trims()
    write_wrdata(tmp_path / "trim.txt", time, out, done, clock)
    assert waves.main(["waves.py", "trim", str(tmp_path)]) == 1


def test_contrast_cli_per_current(tmp_path, capsys):
    amplitudes = {"10n": 0.009, "100n": 0.010, "1u": 0.011, "1u5": 0.0125, "10u": 0.015}
    for label, amplitude in amplitudes.items():
        time, out = sine_run(amplitude=amplitude, offset=0.8 if label == "10u" else 0.95)
        write_wrdata(tmp_path / f"contrast_{label}.txt", time, out)
    assert waves.main(["waves.py", "contrast", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["amp_10n_mv"]) == pytest.approx(9.0, rel=1e-2)
    assert float(printed["amp_10u_mv"]) == pytest.approx(15.0, rel=1e-2)
    assert float(printed["amp_1u5_mv"]) == pytest.approx(12.5, rel=1e-2)
    assert float(printed["swing_10u_mv"]) == pytest.approx(115.0, rel=1e-2)
    assert float(printed["swing_100n_mv"]) == pytest.approx(60.0, rel=1e-2)
    (tmp_path / "contrast_1u5.txt").unlink()
    assert waves.main(["waves.py", "contrast", str(tmp_path)]) == 1
    time, out = sine_run(amplitude=0.0125, offset=0.95)
    write_wrdata(tmp_path / "contrast_1u5.txt", time, out)
    (tmp_path / "contrast_1u.txt").write_text("0 0.9\n")
    assert waves.main(["waves.py", "contrast", str(tmp_path)]) == 1
