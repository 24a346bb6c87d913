import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
AC_POST = ROOT / "benches" / "ac_post.py"
TRAN_POST = ROOT / "benches" / "tran_post.py"

F0_BY_CODE = [0.42e6, 0.63e6, 0.85e6, 1.07e6, 1.30e6, 1.52e6, 1.75e6, 2.2e6]
NEAR = 3
DROOP_DB = 0.35  # at 10 MHz, from 0 dB at 100 kHz
NOISE_V = 45e-9  # at 1 MHz
TONE_HZ = 1e6
OMEGA = 2 * np.pi * TONE_HZ


def run(post, folder=None, env=None):
    command = [sys.executable, str(post)] + ([str(folder)] if folder else [])
    merged = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    merged.update(env or {})
    result = subprocess.run(command, capture_output=True, text=True, env=merged,
                            cwd=ROOT, timeout=120)
    lines = result.stdout.splitlines()
    figures = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return result, lines, figures


def names(lines):
    return [line.split(" = ")[0] for line in lines]


# AC BENCH

def ac_folder(folder, write_raw, inverted=(), mode="nominal"):
    (folder / "ac_mode.txt").write_text(mode + "\n")
    freq = np.logspace(4, 8, 41)
    decades = np.clip(np.log10(freq / 100e3), 0, None)
    for code, f0 in enumerate(F0_BY_CODE):
        s = 1j * freq / f0
        h = (1 - s) / (1 + s) * 10 ** (-DROOP_DB / 2 * decades / 20)
        if code in inverted:
            h = -h
        write_raw(folder / f"ac_code{code}.raw", [
            ("AC Analysis", {"frequency": freq, "h": h, "v(outp)": h / 2})])
        noise_freq = np.logspace(5, 7, 11)
        density = NOISE_V * (1 + code) / (1 + NEAR) * (noise_freq / 1e6) ** -0.3
        write_raw(folder / f"noise_code{code}.raw", [
            ("Noise Spectral Density Curves", {"frequency": noise_freq, "vnin": density})])
    return folder


AC_NAMES = [f"f0_code{code}_mhz" for code in range(8)] + [
    "code_near", "f0_near_mhz", "flat_db", "noise_nv", "gain_lf_db", "gain_10mhz_db"]


def test_ac_post_figures(tmp_path, write_raw):
    result, lines, figures = run(AC_POST, ac_folder(tmp_path, write_raw))
    assert result.returncode == 0, result.stderr
    assert names(lines) == AC_NAMES
    for code, f0 in enumerate(F0_BY_CODE):
        assert figures[f"f0_code{code}_mhz"][0] == pytest.approx(f0 / 1e6, rel=2e-3)
    assert figures["code_near"] == [NEAR]
    assert figures["f0_near_mhz"][0] == pytest.approx(1.07, rel=2e-3)
    assert figures["flat_db"][0] == pytest.approx(DROOP_DB, abs=1e-4)
    assert figures["gain_lf_db"][0] == pytest.approx(0.0, abs=1e-4)
    assert figures["gain_10mhz_db"][0] == pytest.approx(-DROOP_DB, abs=1e-4)
    assert figures["noise_nv"][0] == pytest.approx(NOISE_V * 1e9, rel=1e-4)


def test_ac_post_reads_signoff_dir(tmp_path, write_raw):
    result, lines, _ = run(AC_POST, env={"SIGNOFF_DIR": str(ac_folder(tmp_path, write_raw))})
    assert result.returncode == 0, result.stderr
    assert names(lines) == AC_NAMES


def test_ac_post_truncated_file(tmp_path, write_raw):
    folder = ac_folder(tmp_path, write_raw)
    path = folder / "ac_code5.raw"
    path.write_bytes(path.read_bytes()[:-100])
    result, lines, _ = run(AC_POST, folder)
    assert result.returncode == 1
    assert names(lines) == [f"f0_code{code}_mhz" for code in range(8) if code != 5]
    assert "ac_code5.raw: binary data truncated" in result.stderr
    assert "code_near: needs f0 at every code" in result.stderr


def test_ac_post_inverted_code(tmp_path, write_raw):
    result, lines, _ = run(AC_POST, ac_folder(tmp_path, write_raw, inverted=[NEAR]))
    assert result.returncode == 1
    assert f"f0_code{NEAR}_mhz" not in names(lines)
    assert "code_near" not in names(lines)
    assert f"f0_code{NEAR}_mhz: ac_code{NEAR}.raw: f0: response is inverted" in result.stderr


def test_ac_post_missing_noise(tmp_path, write_raw):
    folder = ac_folder(tmp_path, write_raw)
    (folder / f"noise_code{NEAR}.raw").unlink()
    result, lines, _ = run(AC_POST, folder)
    assert result.returncode == 1
    assert names(lines) == [name for name in AC_NAMES if name != "noise_nv"]
    assert f"noise_nv: {folder}/noise_code{NEAR}.raw: cannot open" in result.stderr


def test_ac_post_real_h_refused(tmp_path, write_raw):
    folder = ac_folder(tmp_path, write_raw)
    write_raw(folder / "ac_code0.raw", [
        ("AC Analysis", {"frequency": [1e4, 1e8], "h": [1.0, 1.0]})])
    result, lines, _ = run(AC_POST, folder)
    assert result.returncode == 1
    assert "ac_code0.raw: vector 'h' must be complex" in result.stderr


def test_ac_post_needs_the_mode(tmp_path, write_raw):
    folder = ac_folder(tmp_path, write_raw)
    (folder / "ac_mode.txt").unlink()
    result, lines, _ = run(AC_POST, folder)
    assert result.returncode == 1
    assert lines == []
    assert "ac_mode.txt: cannot open" in result.stderr


def sample_folder(folder, write_raw, codes):
    ac_folder(folder, write_raw, mode="sample")
    for code in range(8):
        (folder / f"noise_code{code}.raw").unlink()
        if code not in codes:
            (folder / f"ac_code{code}.raw").unlink()
    return folder


def test_ac_post_sample_walk(tmp_path, write_raw):
    # a sample's walk from code 2 upwards passes 1 MHz at code 3
    result, lines, figures = run(AC_POST, sample_folder(tmp_path, write_raw, [2, 3]))
    assert result.returncode == 0, result.stderr
    assert names(lines) == ["f0_code2_mhz", "f0_code3_mhz", "code_near", "f0_near_mhz",
                            "flat_db", "gain_lf_db", "gain_10mhz_db"]
    assert figures["code_near"] == [NEAR]
    assert figures["flat_db"][0] == pytest.approx(DROOP_DB, abs=1e-4)


def test_ac_post_sample_short_of_the_target(tmp_path, write_raw):
    result, lines, _ = run(AC_POST, sample_folder(tmp_path, write_raw, [2]))
    assert result.returncode == 1
    assert "code_near" not in names(lines)
    assert "the codes run ([2]) do not reach 1 MHz" in result.stderr


def test_ac_post_sample_with_a_gap(tmp_path, write_raw):
    result, _, _ = run(AC_POST, sample_folder(tmp_path, write_raw, [2, 4]))
    assert result.returncode == 1
    assert "contiguous codes from code 2, found [2, 4]" in result.stderr


# TRAN BENCH

def tran_grid(t_stop, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-9, 4e-9, int(t_stop / 2.5e-9) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < t_stop]
    return np.append(time, t_stop)


def tran_record(t_stop=40e-6, seed=3, vc_tau=1e-6, tone=True, vc_ramp=0.0):
    time = tran_grid(t_stop, seed)
    level = 0.05 if tone else 0.0
    vsrc = level * np.cos(OMEGA * time)
    phase = OMEGA * time - np.radians(92)
    vout = 0.97 * level * (np.cos(phase) + 0.005 * np.cos(2 * phase + 0.4))
    return {
        "time": time,
        "vsrc": vsrc,
        "vout": vout,
        "vc": 1.2 - 0.4 * np.exp(-time / vc_tau) + vc_ramp * time / 1e-6,
        "cm_b": 0.6 + 0.1 * np.exp(-time / 1.6e-6) + 0.2 * vsrc,
        "cm_out": 0.6 + 0.05 * np.exp(-time / 1e-6) + 0.1 * vsrc,
        "cm_rep": 0.6 + 0.2 * np.exp(-time / 1.5e-6),
    }


def averaged_settle(amplitude, tau, tolerance, period=1e-6):
    stretch = (np.exp(period / tau) - 1) / (period / tau)
    return tau * np.log(amplitude * stretch / tolerance)


def tran_folder(folder, write_raw, **near):
    write_raw(folder / "tran_near.raw", [("Transient Analysis", tran_record(**near))])
    write_raw(folder / "tran_code0.raw",
              [("Transient Analysis", tran_record(seed=4, vc_tau=2e-6, tone=False))])
    write_raw(folder / "tran_code7.raw",
              [("Transient Analysis", tran_record(seed=5, tone=False, vc_ramp=2e-3))])
    (folder / "code_near.txt").write_text("4\n")
    return folder


TRAN_NAMES = (["code_near", "settle_us", "gain_db", "lag_deg", "thd_pct"]
              + [f"hd{k}_dbc" for k in range(2, 10)]
              + ["* code 0", "settle_us", "* code 7", "settle_us"])


def test_tran_post_figures(tmp_path, write_raw):
    result, lines, figures = run(TRAN_POST, tran_folder(tmp_path, write_raw))
    assert result.returncode == 0, result.stderr
    assert names(lines) == TRAN_NAMES
    assert figures["code_near"] == [4]
    near, code0, code7 = figures["settle_us"]
    assert near == pytest.approx(averaged_settle(0.1, 1.6e-6, 1e-3) * 1e6, abs=0.01)
    assert code0 == pytest.approx(2 * np.log(0.4 / 1e-3), abs=0.01)
    assert code7 == 40.0
    assert figures["gain_db"][0] == pytest.approx(20 * np.log10(0.97), abs=1e-3)
    assert figures["lag_deg"][0] == pytest.approx(92, abs=0.02)
    assert figures["thd_pct"][0] == pytest.approx(0.5, abs=2e-3)
    assert figures["hd2_dbc"][0] == pytest.approx(20 * np.log10(0.005), abs=0.05)
    assert max(figures[f"hd{k}_dbc"][0] for k in range(3, 10)) < -90


def test_tran_post_missing_record(tmp_path, write_raw):
    folder = tran_folder(tmp_path, write_raw)
    (folder / "tran_code7.raw").unlink()
    result, lines, _ = run(TRAN_POST, folder)
    assert result.returncode == 1
    assert names(lines) == TRAN_NAMES[:-1]
    assert "tran_code7.raw: cannot open" in result.stderr


def test_tran_post_short_record(tmp_path, write_raw):
    folder = tran_folder(tmp_path, write_raw, t_stop=20e-6)
    result, lines, _ = run(TRAN_POST, folder)
    assert result.returncode == 1
    assert names(lines) == ["code_near", "* code 0", "settle_us", "* code 7", "settle_us"]
    assert "tran_near.raw: record ends at 20 us, at least 30 us is needed" in result.stderr


def test_tran_post_garbled_code_and_missing_vector(tmp_path, write_raw):
    folder = tran_folder(tmp_path, write_raw)
    (folder / "code_near.txt").write_text("near\n")
    record = tran_record()
    del record["vout"]
    write_raw(folder / "tran_near.raw", [("Transient Analysis", record)])
    result, lines, _ = run(TRAN_POST, folder)
    assert result.returncode == 1
    assert names(lines) == ["settle_us", "* code 0", "settle_us", "* code 7", "settle_us"]
    assert "code_near.txt: expected one code from 0 to 7, found 'near'" in result.stderr
    assert "has no vector 'vout'" in result.stderr


def test_tran_post_no_code_found(tmp_path):
    (tmp_path / "code_near.txt").write_text("none\n")
    result, lines, _ = run(TRAN_POST, tmp_path)
    assert result.returncode == 1
    assert "code_near" not in names(lines)
    assert "no code has its -90 deg point" in result.stderr
    assert "tran_near.raw: cannot open" in result.stderr
