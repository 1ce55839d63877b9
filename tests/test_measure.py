import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.raw import RawFileError, read_raw, signal
from measure.tone import (imbalance_db, phase_error_deg, phasor, rejection_db, sideband,
                          tone_figures)

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/tone_pair.sp"

FREQ = 8e9
START = 0.5e-9
CYCLES = 8
IMBALANCE = 0.3
PHASE_ERROR = 3.0
DIVIDER = 1000 / 1050


def write_binary_raw(path, vectors, plotname="Transient Analysis"):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = [
        "Title: written by the measurement tests",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    header = ("\n".join(lines) + "\n").encode()
    path.write_bytes(header + table.astype("<f8").tobytes())


def expected_rejection(imbalance, phase_error):
    gain = 10 ** (-imbalance / 20)
    error = math.radians(phase_error)
    wanted = 1 + 2 * gain * math.cos(error) + gain**2
    image = 1 - 2 * gain * math.cos(error) + gain**2
    return 10 * math.log10(wanted / image)


@pytest.fixture(scope="module")
def tone_raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tone")
    assert shutil.which("ngspice"), "ngspice is needed to write the raw files"
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def pair_phasors(vectors, i_nodes="ip,in", q_nodes="qp,qn"):
    time = signal(vectors, "time")
    i_phasor = phasor(time, signal(vectors, i_nodes), FREQ, START, CYCLES)
    q_phasor = phasor(time, signal(vectors, q_nodes), FREQ, START, CYCLES)
    return i_phasor, q_phasor


def test_known_pair_from_transient(tone_raws):
    i_phasor, q_phasor = pair_phasors(read_raw(tone_raws / "tone_tran.raw"))

    assert imbalance_db(i_phasor, q_phasor) == pytest.approx(IMBALANCE, rel=0.01)
    assert phase_error_deg(i_phasor, q_phasor) == pytest.approx(PHASE_ERROR, rel=0.01)
    assert sideband(i_phasor, q_phasor) == 1
    assert rejection_db(i_phasor, q_phasor) == pytest.approx(
        expected_rejection(IMBALANCE, PHASE_ERROR), abs=0.1)
    assert abs(i_phasor) == pytest.approx(0.1 * DIVIDER, rel=0.005)
    assert math.degrees(np.angle(i_phasor)) == pytest.approx(0.0, abs=0.05)


def test_ascii_matches_binary(tone_raws):
    binary = read_raw(tone_raws / "tone_tran.raw")
    ascii_ = read_raw(tone_raws / "tone_tran_ascii.raw")

    assert sorted(binary) == sorted(ascii_)
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("name", ["tone_ac.raw", "tone_ac_ascii.raw"])
def test_complex_ac_pair(tone_raws, name):
    vectors = read_raw(tone_raws / name)
    frequency = signal(vectors, "frequency")
    assert np.iscomplexobj(frequency)
    index = int(np.argmin(abs(frequency.real - FREQ)))
    i_phasor = signal(vectors, "ip,in")[index]
    q_phasor = signal(vectors, "qp,qn")[index]

    assert abs(i_phasor) == pytest.approx(0.1 * DIVIDER, rel=1e-6)
    assert imbalance_db(i_phasor, q_phasor) == pytest.approx(IMBALANCE, rel=1e-4)
    assert phase_error_deg(i_phasor, q_phasor) == pytest.approx(PHASE_ERROR, rel=1e-4)
    assert sideband(i_phasor, q_phasor) == 1


def test_swapped_pair_flips_sideband(tone_raws):
    vectors = read_raw(tone_raws / "tone_tran.raw")
    i_phasor, q_phasor = pair_phasors(vectors)
    swapped_i, swapped_q = pair_phasors(vectors, "qp,qn", "ip,in")

    assert sideband(swapped_i, swapped_q) == -1
    assert rejection_db(swapped_i, swapped_q) == pytest.approx(-rejection_db(i_phasor, q_phasor))
    assert imbalance_db(swapped_i, swapped_q) == pytest.approx(-IMBALANCE, rel=0.01)
    assert phase_error_deg(swapped_i, swapped_q) == pytest.approx(PHASE_ERROR, rel=0.01)


@pytest.mark.parametrize("i_amplitude, q_amplitude, sign", [(1.0, 0.5, 1), (0.5, 1.0, -1)])
def test_imbalance_sign_in_both_orders(i_amplitude, q_amplitude, sign):
    time = np.linspace(0, 2e-9, 4001)
    omega = 2 * math.pi * FREQ
    i_phasor = phasor(time, i_amplitude * np.cos(omega * time), FREQ, START, CYCLES)
    q_phasor = phasor(time, q_amplitude * np.sin(omega * time), FREQ, START, CYCLES)

    assert imbalance_db(i_phasor, q_phasor) == pytest.approx(sign * 20 * math.log10(2), rel=1e-4)


@pytest.mark.parametrize("lag, error", [(95.0, 5.0), (85.0, -5.0)])
def test_phase_error_sign_in_both_orders(lag, error):
    time = np.linspace(0, 2e-9, 4001)
    omega = 2 * math.pi * FREQ
    i_phasor = phasor(time, np.cos(omega * time), FREQ, START, CYCLES)
    q_phasor = phasor(time, np.cos(omega * time - math.radians(lag)), FREQ, START, CYCLES)

    assert phase_error_deg(i_phasor, q_phasor) == pytest.approx(error, rel=1e-3)
    assert phase_error_deg(q_phasor, i_phasor) == pytest.approx(error, rel=1e-3)


def test_non_uniform_grid(tmp_path):
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.05e-12, 4e-12, 3000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    omega = 2 * math.pi * FREQ
    gain = 10 ** (-IMBALANCE / 20)
    offset = 0.3
    i_wave = np.cos(omega * time + 0.4)
    q_wave = gain * np.cos(omega * time + 0.4 - math.radians(90 + PHASE_ERROR))
    path = tmp_path / "grid.raw"
    write_binary_raw(path, {"time": time, "v(ip)": offset + i_wave / 2, "v(in)": offset - i_wave / 2,
                            "v(qp)": offset + q_wave / 2, "v(qn)": offset - q_wave / 2})

    figures = tone_figures(*pair_phasors(read_raw(path)))

    assert figures["imbalance_db"] == pytest.approx(IMBALANCE, rel=0.01)
    assert figures["phase_error_deg"] == pytest.approx(PHASE_ERROR, rel=0.01)
    assert figures["sideband"] == 1
    assert figures["i_amplitude"] == pytest.approx(1.0, rel=0.002)


def test_truncated_binary_raises(tone_raws, tmp_path):
    data = (tone_raws / "tone_tran.raw").read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(data[: len(data) - 100])

    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_ascii_raises(tone_raws, tmp_path):
    lines = (tone_raws / "tone_tran_ascii.raw").read_text().splitlines()
    path = tmp_path / "truncated.raw"
    path.write_text("\n".join(lines[: len(lines) - 10]) + "\n")

    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_garbled_header_raises(tone_raws, tmp_path):
    data = (tone_raws / "tone_tran.raw").read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(b"No. Points:", b"No. Pointz:", 1))

    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_raw_raises(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_window_outside_data_raises():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        phasor(time, np.cos(2 * math.pi * FREQ * time), FREQ, 0.5e-9, CYCLES)
    with pytest.raises(ValueError):
        phasor(time, np.cos(2 * math.pi * FREQ * time), FREQ, 0.0, 2.5)


def test_command_line(tone_raws):
    done = subprocess.run(
        [sys.executable, "-m", "measure.tone", str(tone_raws / "tone_tran.raw"), "--freq", "8e9",
         "--i", "ip,in", "--q", "qp,qn", "--start", str(START), "--cycles", str(CYCLES)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())

    assert sorted(figures) == sorted(["imbalance_db", "phase_error_deg", "sideband",
                                      "rejection_db", "i_amplitude", "q_amplitude"])
    assert float(figures["imbalance_db"]) == pytest.approx(IMBALANCE, rel=0.01)
    assert float(figures["sideband"]) == 1


def test_command_line_fails_on_missing_file(tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "measure.tone", str(tmp_path / "absent.raw"), "--freq", "8e9",
         "--i", "ip,in", "--q", "qp,qn", "--start", "0", "--cycles", "1"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "imbalance_db" not in done.stdout
