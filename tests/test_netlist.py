from pathlib import Path

import pytest

from apftools.modelcard import (corner_header, figures_of, model_card, parameters_from,
                                same_header)
from apftools.netlist import (inline_schematic, mim_instances, read_elements, spice_number,
                              subckt_lines, subckt_names, wiring_capacitance)
from apftools.response import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
KIT = "/opt/pdk/sky130A/libs.tech/combined"


# NUMBERS AND CAPACITORS

@pytest.mark.parametrize("text, value", [
    ("1.95484e-14", 1.95484e-14), ("12.5f", 12.5e-15), ("2pF", 2e-12), ("3meg", 3e6),
    ("23.95", 23.95), ("1u", 1e-6)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "1..2", "abc", "2x"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(MeasurementError):
        spice_number(text)


def core_elements():
    return read_elements(subckt_lines((CASES / "core_caps.spice").read_text(), "apf_core"))


def test_wiring_counts_the_partner_twice():
    capacitors, _ = core_elements()
    # 10 fF to bn, 30 fF to vss, 5 fF to m3; the C outside the subckt is not read
    assert wiring_capacitance(capacitors, "bp", "bn") == pytest.approx(55e-15)
    assert wiring_capacitance(capacitors, "bn", "bp") == pytest.approx(20e-15 + 7e-15)
    assert wiring_capacitance(capacitors, "outp", "outn") == pytest.approx(2 * 4e-15 + 100e-15)


def test_mim_instances_on_a_net():
    _, devices = core_elements()
    assert sorted(mim_instances(devices, "bp", "sky130_fd_pr__cap_mim_m3_1")) == [
        (2.0, 3.0), (23.95, 23.95), (23.95, 23.95)]
    assert mim_instances(devices, "outp", "sky130_fd_pr__cap_mim_m3_1") == []


def test_netlist_refuses_missing_or_open_subckt():
    text = (CASES / "core_caps.spice").read_text()
    with pytest.raises(MeasurementError, match="no subckt"):
        subckt_lines(text, "apf_top")
    with pytest.raises(MeasurementError, match=".ends"):
        subckt_lines(text.split(".ends apf_core")[0], "apf_core")
    capacitors, _ = core_elements()
    with pytest.raises(MeasurementError, match="no capacitor"):
        wiring_capacitance(capacitors, "vc", "vss")


def test_garbled_capacitor_line_fails():
    with pytest.raises(MeasurementError):
        read_elements(["Cw9 bp 1.2f"])
    with pytest.raises(MeasurementError):
        read_elements(["Cw9 bp vss 1.2q"])


# SCHEMATIC BESIDE THE NETLIST

def test_inline_drops_the_cells_of_the_netlist(tmp_path):
    (tmp_path / "child.spice").write_text(".subckt leaf a b\nR1 a b 1k\n.ends\n"
                                          ".subckt listed a\nR1 a 0 1k\n.ends\n")
    (tmp_path / "top.spice").write_text(".include child.spice\n.subckt top a\nX1 a 0 leaf\n.ends\n")
    text = inline_schematic(tmp_path / "top.spice", {"listed"})
    assert subckt_names(text) == {"leaf", "top"}
    assert ".include" not in text


def test_inline_refuses_missing_include(tmp_path):
    (tmp_path / "top.spice").write_text(".include nothere.spice\n")
    with pytest.raises(MeasurementError, match="cannot open"):
        inline_schematic(tmp_path / "top.spice", set())


# HEADER OF ANOTHER CORNER

SS_HEADER = f"""* run at ss, 1.71 V, -40 C, res high, cap high
.param MC_MM_SWITCH=0
.include {KIT}/continuous/parameters_fet_ss.spice
.include {KIT}/continuous/parameters_res_high.spice
.include {KIT}/continuous/parameters_cap_high.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/corners/ss.spice
.include {KIT}/corners/ss/specialized_cells.spice
.include {KIT}/rescap/res_high__cap_high.spice
.include {KIT}/rescap/res_high__cap_high__lin.spice
.option seed=1 rshunt=1e12
.temp -40
.param vdd=1.71
"""

@pytest.fixture
def kit():
    # a missing kit is a failure, never a skip
    assert Path(KIT).is_dir(), f"the SKY130 kit is not at {KIT}"


needs_kit = pytest.mark.usefixtures("kit")


@needs_kit
def test_typical_header_from_slow_cold():
    text = corner_header(SS_HEADER, "tt", 1.8, 27)
    assert "parameters_fet_tt.spice" in text and "parameters_res_nom.spice" in text
    assert "corners/tt/specialized_cells.spice" in text
    assert "rescap/res_typical__cap_typical__lin.spice" in text
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert "_ss" not in text and "/ss" not in text and "high" not in text
    assert ".option seed=1 rshunt=1e12" in text


@needs_kit
def test_header_rebuilds_itself():
    assert same_header(corner_header(SS_HEADER, "ss", 1.71, -40, "high", "high"), SS_HEADER)
    assert not same_header(corner_header(SS_HEADER, "ss", 1.71, -40, "low", "low"), SS_HEADER)


def test_header_refuses_nokit_and_unknown_settings():
    with pytest.raises(MeasurementError, match="no file"):
        corner_header(SS_HEADER.replace(KIT, "/opt/nokit"), "tt", 1.8, 27)
    with pytest.raises(MeasurementError, match="unknown"):
        corner_header(SS_HEADER, "tt", 1.8, 27, "medium")
    with pytest.raises(MeasurementError, match=".temp"):
        corner_header(SS_HEADER.replace(".temp -40\n", ""), "tt", 1.8, 27)


# PRINTED PARAMETERS

LOG = """gu_us = 9.3264
iu_ua = 2.0015
fpl_mhz = 57.07
fpd_mhz = 129.46
gou_ns = 154.3
kr_us_per_v = 68.1
vtr_v = 1.168
vc_v = 1.4355
c_pf = 10.455
cb_pf = 1.298
cout_ff = 289.0
model: something else
"""


def test_parameters_from_printed_figures():
    parameters = parameters_from(figures_of(LOG))
    assert parameters["gu"] == pytest.approx(9.3264e-6)
    assert parameters["cout"] == pytest.approx(289e-15)
    assert parameters["fpl"] == pytest.approx(57.07e6)
    card = model_card("apfm", parameters)
    assert card.startswith(".model apfm apf_model gu=9.3264e-06 ")


def test_parameters_missing_or_contradicting_fail():
    with pytest.raises(MeasurementError, match="cout_ff"):
        parameters_from(figures_of(LOG.replace("cout_ff = 289.0\n", "")))
    with pytest.raises(MeasurementError, match="twice"):
        figures_of(LOG + "gu_us = 4.1\n")
