import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model.py"
RECORDS = ROOT / "scripts" / "model_records.py"
CASES = ROOT / "tests" / "cases"
KIT = "/opt/pdk/sky130A/libs.tech/combined"

HEADER = f""".include {KIT}/continuous/parameters_fet_tt.spice
.include {KIT}/continuous/parameters_res_nom.spice
.include {KIT}/continuous/parameters_cap_nom.spice
.include {KIT}/corners/tt.spice
.include {KIT}/corners/tt/specialized_cells.spice
.include {KIT}/rescap/res_typical__cap_typical.spice
.include {KIT}/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
"""


def run(command, env):
    merged = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    merged.update(env)
    return subprocess.run([sys.executable, str(command)], capture_output=True, text=True,
                          env=merged, cwd=ROOT, timeout=120)


def corner_env(folder, header, netlist):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
            "SIGNOFF_TEMP": "27", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}


def test_bench_needs_signoffs_environment():
    result = run(BENCH, {})
    assert result.returncode != 0
    assert "environment" in result.stderr
    assert " = " not in result.stdout


@pytest.fixture
def model_ready():
    # a missing kit or model is a failure, never a skip
    assert Path(KIT).is_dir(), f"the SKY130 kit is not at {KIT}"
    assert (ROOT / "build" / "model" / "apf.osdi").is_file(), "build/model/apf.osdi is missing: run make model"


@pytest.mark.parametrize("damage, says", [
    ("no temp", "no .temp"), ("netlist without core", "no subckt apf_core"),
    ("truncated netlist", "no .ends")])
def test_bench_fails_on_garbled_input(tmp_path, damage, says, model_ready):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(HEADER.replace(".temp 27\n", "") if damage == "no temp" else HEADER)
    text = (CASES / "core_caps.spice").read_text()
    if damage == "netlist without core":
        text = text.replace("apf_core", "apf_other")
    if damage == "truncated netlist":
        text = text.split(".ends")[0]
    netlist.write_text(text)
    result = run(BENCH, corner_env(tmp_path, header, netlist))
    assert result.returncode != 0
    assert result.stderr.startswith("model: ") and says in result.stderr
    assert "f0_err_pct" not in result.stdout


def test_records_refuse_a_run_without_figures(tmp_path):
    (tmp_path / "command.log").write_text("gu_us = 9.3\nmodel: top_codes.sp failed\n")
    result = subprocess.run([sys.executable, str(RECORDS), str(tmp_path),
                             "--out", str(tmp_path / "out"), "--doc", str(tmp_path / "x.rst"),
                             "--figures", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "x.rst").exists()
