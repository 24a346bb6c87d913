import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from apftools import gmid
from apftools.rawfile import RawFileError

ROOT = Path(__file__).resolve().parents[1]
TT = gmid.CORNERS[0]


def run_cli(arguments, cwd, environ):
    environ = dict(environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "apftools.gmid", *arguments], cwd=cwd,
                          env=environ, capture_output=True, text=True, timeout=120)


# KIT AND TOOL ERRORS

def test_unknown_kit_exits_2(tmp_path):
    result = run_cli(["--kit", "nokit", "--out", str(tmp_path / "out")], tmp_path, os.environ)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert "nokit" in lines[0] and "sky130" in lines[0]
    assert not (tmp_path / "out").exists()


def test_missing_pdk_root_fails(tmp_path):
    environ = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_cli(["--out", str(tmp_path / "out")], tmp_path, environ)
    assert result.returncode == 1
    assert "PDK_ROOT" in result.stderr
    assert not (tmp_path / "out").exists()


def test_kit_without_library(tmp_path):
    with pytest.raises(gmid.GmidError, match="no model library"):
        gmid.resolve_kit("sky130", {"PDK_ROOT": str(tmp_path)})


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(gmid.GmidError, match="ngspice"):
        gmid.find_ngspice()


def test_failed_run_is_an_error(tmp_path):
    deck = "* broken deck\nx1 a b no_such_cell\n.control\nop\nwrite out.raw\n.endc\n.end\n"
    with pytest.raises(gmid.GmidError, match="failed"):
        gmid.run_ngspice(gmid.find_ngspice(), deck, tmp_path, "a broken deck")


# SYNTHETIC SWEEP FILES

def synthetic_sweep(vgs):
    vectors = {"v-sweep": vgs}
    for name, length, _ in gmid.saturation_instances((1.0,)):
        parameters = {"id": [2e-6 * (k + 1) for k in range(len(vgs))],
                      "gm": [2e-5 * (k + 1) for k in range(len(vgs))],
                      "gds": [1e-7] * len(vgs),
                      "vth": [0.45] * len(vgs),
                      "cgg": [20e-15] * len(vgs),
                      "cgso": [2e-15] * len(vgs),
                      "cgdo": [2e-15] * len(vgs),
                      "cgbo": [1e-15] * len(vgs)}
        for parameter, values in parameters.items():
            key = gmid.probe(name, "nfet_01v8", parameter)
            vectors[f"i({key})" if parameter == "id" else key] = values
    return vectors


def test_sweep_rows_known_answer(tmp_path, write_raw):
    path = write_raw(tmp_path / "sweep.raw", [("DC transfer characteristic",
                                               synthetic_sweep(gmid.vgs_grid(TT)))])
    rows = gmid.saturation_rows(path, "nfet_01v8", TT, (1.0,))
    assert len(rows) == 2 * len(gmid.vgs_grid(TT))
    row = gmid.select(rows, l_um=1.0, vds=0.9, vgs=0.2)[0]
    assert row["id_per_um"] == pytest.approx(6e-6 / 10, rel=1e-12)
    assert row["gm_id"] == pytest.approx(10.0, rel=1e-12)
    assert row["gm_gds"] == pytest.approx(600.0, rel=1e-12)
    assert row["ft_hz"] == pytest.approx(6e-5 / (2 * math.pi * 25e-15), rel=1e-12)
    assert row["cgg_per_um2"] == pytest.approx(25e-15 / 10, rel=1e-12)
    assert row["vth"] == pytest.approx(0.45)


def test_truncated_sweep_is_rejected(tmp_path, write_raw):
    path = write_raw(tmp_path / "sweep.raw", [("DC transfer characteristic",
                                               synthetic_sweep(gmid.vgs_grid(TT)))])
    data = path.read_bytes()
    for cut in (len(data) - 1, len(data) // 2, data.index(b"Binary:") + 8, 40):
        path.write_bytes(data[:cut])
        with pytest.raises(RawFileError):
            gmid.saturation_rows(path, "nfet_01v8", TT, (1.0,))


def test_short_sweep_is_rejected(tmp_path, write_raw):
    path = write_raw(tmp_path / "sweep.raw", [("DC transfer characteristic",
                                               synthetic_sweep(gmid.vgs_grid(TT)[:-1]))])
    with pytest.raises(gmid.GmidError, match="points"):
        gmid.saturation_rows(path, "nfet_01v8", TT, (1.0,))


def test_missing_vector_is_rejected(tmp_path, write_raw):
    vectors = synthetic_sweep(gmid.vgs_grid(TT))
    del vectors[gmid.probe("xs01", "nfet_01v8", "cgdo")]
    path = write_raw(tmp_path / "sweep.raw", [("DC transfer characteristic", vectors)])
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.saturation_rows(path, "nfet_01v8", TT, (1.0,))


# INTERPOLATION

def falling_table():
    rows = []
    for k in range(12):
        vgs = 0.1 * k
        gm_id = (5.0, 12.0)[k] if k < 2 else 24.0 - 20.0 * vgs
        rows.append({"vgs": vgs, "gm_id": gm_id, "id_per_um": 1e-9 * math.exp(10 * vgs),
                     "gm_gds": 100 * vgs})
    return rows


def test_density_at_gm_id_known_answer():
    point = gmid.at_gm_id(falling_table(), 11.0)
    assert point.vgs == pytest.approx(0.65, rel=1e-9)
    assert point.id_per_um == pytest.approx(1e-9 * math.exp(6.5), rel=1e-9)
    assert point.gm_gds == pytest.approx(65.0, rel=1e-9)


def test_density_uses_the_falling_side():
    rows = falling_table()
    point = gmid.at_gm_id(rows[::-1], 8.0)
    assert point.vgs == pytest.approx(0.8, rel=1e-9)
    assert point.id_per_um == pytest.approx(1e-9 * math.exp(8.0), rel=1e-9)


def test_density_outside_the_table():
    assert gmid.at_gm_id(falling_table(), 21.0) is None
    assert gmid.at_gm_id(falling_table(), 1.0) is None


def test_triode_w_over_l_known_answer():
    slope = 2e-4  # sheet conductance per volt of overdrive
    rows = [{"vov": 0.05 * k, "vth": 0.55, "r_sq_ohm": 1 / (slope * 0.05 * k)} for k in range(1, 10)]
    assert gmid.triode_w_over_l(rows, 0.225) == pytest.approx(1 / (slope * 0.225 * 61.4e3), rel=1e-9)
    assert gmid.triode_w_over_l(rows, 0.6) is None
    assert gmid.triode_vth(rows, 0.2) == pytest.approx(0.55)


def test_avt_known_answer():
    differences = [1e-3, -1e-3, 3e-3, -3e-3]
    sigma = math.sqrt(20e-6 / 3)
    assert gmid.avt(differences, 4.0) == pytest.approx(sigma * 2 / math.sqrt(2), rel=1e-12)
    with pytest.raises(gmid.GmidError):
        gmid.avt([1e-3], 4.0)


# NGSPICE RUNS

@pytest.fixture(scope="module")
def kit():
    return gmid.resolve_kit("sky130"), gmid.find_ngspice()


def test_real_sweep(kit, tmp_path):
    library, ngspice = kit
    table, triode = gmid.run_sweep(library, ngspice, "nfet_01v8_lvt", TT, tmp_path, lengths=(1.0,))
    rows = gmid.select(table, l_um=1.0, vds=0.9)
    assert len(rows) == len(gmid.vgs_grid(TT))
    assert all(later["id_per_um"] > earlier["id_per_um"] for earlier, later in zip(rows, rows[1:]))
    assert 20 < max(row["gm_id"] for row in rows) < 40
    assert 0.3 < rows[0]["vth"] < 0.7
    point = gmid.at_gm_id(rows, 10.0)
    assert 1e-6 < point.id_per_um < 2e-5
    assert 0.1 < gmid.triode_w_over_l(triode, 0.25) < 1.0

    raw = tmp_path / "sweep.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    with pytest.raises(RawFileError):
        gmid.saturation_rows(raw, "nfet_01v8_lvt", TT, (1.0,))


def test_mismatch_is_repeatable(kit, tmp_path):
    library, ngspice = kit
    currents = {device: 1e-6 for device in gmid.DEVICES}
    first = gmid.run_mismatch(library, ngspice, currents, tmp_path / "first", pairs=2, seed=7)
    second = gmid.run_mismatch(library, ngspice, currents, tmp_path / "second", pairs=2, seed=7)
    assert first == second
    assert all(sigma > 0 for sigma, _ in first.values())
    assert gmid.kit_matching(library)["nfet_01v8"] == pytest.approx(3.356e-3)
