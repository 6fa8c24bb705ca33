import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "dc_error.py"

sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import dc_error  # noqa: E402
import loop_design as study  # noqa: E402


def run_folder(case, folder, setup=True, waveform=True, states=True):
    """Lay out a run folder from a case; the cases keep the waveforms as .txt files.

    The cases' states are constant, so the correction is zero there.
    """
    if setup:
        shutil.copy(CASES / case / "dc_setup.txt", folder / "dc_setup.txt")
    if waveform:
        shutil.copy(CASES / case / "dout.txt", folder / "dout.data")
    if states:
        shutil.copy(CASES / case / "states.txt", folder / "states.data")
    return folder


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                            capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return result, figures


def test_nominal_stream_on_the_line(tmp_path):
    result, figures = run(run_folder("dc_nominal", tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["density"] == pytest.approx(0.75, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_wcs_stream_off_the_line(tmp_path):
    # With R and C_s both 10% high, d = 0.75 needs 0.35 V x 1.21 = 0.4235 V on
    # the line; the case applies 0.383258 V, 8.048% of 0.5 V short.
    result, figures = run(run_folder("dc_wcs", tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["error_pct"] == pytest.approx(8.048, abs=2e-3)


@pytest.mark.parametrize("missing", ["dc_setup.txt", "dout.data", "states.data"])
def test_missing_file_fails(tmp_path, missing):
    run_folder("dc_nominal", tmp_path, setup=missing != "dc_setup.txt", waveform=missing != "dout.data",
               states=missing != "states.data")
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert missing in result.stderr


def test_garbled_setup_fails(tmp_path):
    result, _ = run(run_folder("dc_garbled", tmp_path))
    assert result.returncode != 0
    assert "cs_f 2e-12" in result.stderr


def test_missing_key_fails(tmp_path):
    run_folder("dc_nominal", tmp_path, setup=False)
    lines = (CASES / "dc_nominal" / "dc_setup.txt").read_text().splitlines()
    (tmp_path / "dc_setup.txt").write_text("\n".join(l for l in lines if not l.startswith("r_ohm")))
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "r_ohm" in result.stderr


def test_garbled_waveform_fails(tmp_path):
    run_folder("dc_nominal", tmp_path, waveform=False)
    text = (CASES / "dc_nominal" / "dout.txt").read_text().splitlines()
    text[20] = " 4.025e-06\tnan-ish"
    (tmp_path / "dout.data").write_text("\n".join(text))
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "dout.data:21" in result.stderr


def test_mid_level_sample_fails(tmp_path):
    result, _ = run(run_folder("dc_midlevel", tmp_path))
    assert result.returncode != 0
    assert "between 20% and 80%" in result.stderr


def test_short_record_fails(tmp_path):
    run_folder("dc_nominal", tmp_path, setup=False)
    text = (CASES / "dc_nominal" / "dc_setup.txt").read_text()
    (tmp_path / "dc_setup.txt").write_text(text.replace("periods = 64", "periods = 80"))
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "window needs" in result.stderr


def test_zero_capacitance_fails(tmp_path):
    # A failed charge count leaves cs_f at zero; that must stop the run, not divide.
    folder = run_folder("dc_nominal", tmp_path)
    text = (folder / "dc_setup.txt").read_text()
    lines = [("cs_f = 0" if line.startswith("cs_f") else line) for line in text.splitlines()]
    (folder / "dc_setup.txt").write_text("\n".join(lines) + "\n")
    result, figures = run(folder)
    assert result.returncode != 0
    assert "cs_f must be positive" in result.stderr
    assert "error_pct" not in figures


def model_run(folder, xin, settle=4, periods=32, long_periods=20000):
    """A modulator_dc run folder from the loop study's model of the drawn loop.

    Returns the plain ones-density of a long run of the same loop, the answer
    that the short record must find.
    """
    loop = dc_error.DRAWN_LOOP.at(1.0, 6)
    matrix, kick = study.period_map(loop)
    state = np.zeros(study.STATES)
    state[study.SIN] = xin * study.FULL_SCALE
    bits, states = [], []
    for _ in range(settle + long_periods + 1):
        states.append(state[study.LOOP_STATES].copy())
        bit = 1.0 if state[study.V2] >= 0 else 0.0
        bits.append(bit)
        state = matrix @ state + kick * (2 * bit - 1)
    long_density = float(np.mean(bits[settle:settle + long_periods]))

    fs, t_start, vdd = 5e6, 2e-6, 1.2
    edges = t_start + (np.arange(settle + periods + 1) - settle) / fs
    # each bit is on the node from 26 ns after its edge to 25 ns after the next
    with (folder / "dout.data").open("w") as stream:
        level = 0.0
        stream.write(f" 0.0 {level:.3f}\n")
        for edge, bit in zip(edges, bits):
            if edge <= 0:
                continue
            stream.write(f" {edge + 25e-9:.9e} {level:.3f}\n")
            level = bit * vdd
            stream.write(f" {edge + 26e-9:.9e} {level:.3f}\n")
        stream.write(f" {edges[-1] + 200e-9:.9e} {level:.3f}\n")
    with (folder / "states.data").open("w") as stream:
        stream.write("time m lp q v1 v2\n")
        for edge, row in zip(edges, states):
            if edge > 0:
                stream.write(" ".join(f"{value:.9e}" for value in (edge, *row)) + "\n")
    (folder / "dc_setup.txt").write_text(
        f"vdd = {vdd}\nvin_v = {xin * study.FULL_SCALE}\nvrefp_v = 0.85\nvrefn_v = 0.15\n"
        f"r_ohm = 100e3\ncs_f = 2e-12\nfs_hz = {fs}\nt_start_s = {t_start}\n"
        f"periods = {periods}\nt_sample_s = 125e-9\ncode = 6\n"
    )
    return long_density


@pytest.mark.parametrize("xin", [0.5, 0.25, -0.4])
def test_short_record_finds_the_long_run_density(tmp_path, xin):
    # The model's 32-period window alone is 0.0008 to 0.002 off the long run;
    # corrected it is within 0.0003. Twice the weights or their opposite
    # sign leaves 0.001 to 0.004.
    long_density = model_run(tmp_path, xin)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["density"] == pytest.approx(long_density, abs=4e-4)
    assert abs(figures["window_density"] - long_density) > 6e-4


def test_states_short_of_the_window_fail(tmp_path):
    model_run(tmp_path, 0.25)
    lines = (tmp_path / "states.data").read_text().splitlines()
    (tmp_path / "states.data").write_text("\n".join(lines[:-3]) + "\n")
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "the window needs" in result.stderr


def test_garbled_states_fail(tmp_path):
    model_run(tmp_path, 0.25)
    lines = (tmp_path / "states.data").read_text().splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0]
    (tmp_path / "states.data").write_text("\n".join(lines) + "\n")
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "states.data:11" in result.stderr


@pytest.mark.parametrize("name, before, after, message", [
    ("states.data", "time m lp q v1 v2", "time m lp x v1 v2", "no column q"),
    ("dc_setup.txt", "code = 6", "code = 16", "code must be"),
])
def test_edited_input_fails(tmp_path, name, before, after, message):
    model_run(tmp_path, 0.25)
    text = (tmp_path / name).read_text()
    assert before in text
    (tmp_path / name).write_text(text.replace(before, after))
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
