#!/usr/bin/env python3
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from apftools import (MeasurementError, RawFileError, flatness_db, nearest_code,  # noqa: E402
                      read_raw, show)
from apftools.blocks import (phase_crossing, single_pole, slope_at_zero,  # noqa: E402
                             tanh_scale, triode_fit)
from apftools.modelcard import (PRINTED, corner_header, limits_corner,  # noqa: E402
                                model_card, same_header)
from apftools.netlist import (inline_schematic, mim_instances, read_elements,  # noqa: E402
                              subckt_lines, subckt_names, wiring_capacitance)

CODES = range(8)
TARGET_HZ = 1e6
BAND_HZ = (100e3, 10e6)
GU_SPAN = 0.02         # V of vid for the slope at zero
IU_SPAN = 0.15         # V of vid for the tanh fit, the largest input of the records
POLE_BAND = (100e3, 10e6)
VC_MARGIN = 0.1        # V each side of the VCs for the triode fit
MIM = "sky130_fd_pr__cap_mim_m3_1"
OSDI = ROOT / "build" / "model" / "apf.osdi"
LIMITS = ROOT / "signoff" / "apf.limits.toml"


class RunError(Exception):
    pass


def complain(message: str) -> None:
    print(f"model: {message}", file=sys.stderr)


# NGSPICE

def ngspice(folder: Path, name: str, text: str) -> None:
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    lines = (folder / f"{name}.log").read_text(errors="replace").splitlines()
    errors = [line for line in lines if "error" in line.lower() and "reltol" not in line.lower()]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise RunError(f"{name}.sp failed: {first} (see {name}.log)")


def plot(folder: Path, name: str, scale: str):
    plots = [p for p in read_raw(folder / name)
             if p.scale_name.lower() in (scale, f"v({scale})")]
    if len(plots) != 1:
        raise RawFileError(f"{name}: expected one plot with scale '{scale}', found {len(plots)}")
    return plots[0]


def control(lines: list[str]) -> str:
    return "\n".join([".control", "set num_threads=1", *lines, ".endc", ".end", ""])


# DECKS

def bench_body(keep_dut: bool) -> str:
    """Source, code drive and load of the ac bench, without its analyses.

    Without the DUT the lines that reach into apf_top go too.
    """
    lines = (ROOT / "benches" / "ac.sp").read_text().splitlines()[1:]
    body = []
    for line in lines:
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".control":
            break
        if keyword in (".include", ".end"):
            continue
        if not keep_dut and ("xdut" in line.lower()):
            continue
        body.append(line)
    return "\n".join(body) + "\n"


def top_deck(title: str, header: Path, netlist: Path, analyses: list[str]) -> str:
    return (f"* {title}\n.include {header}\n.include {netlist}\n.include schematic.spice\n"
            + bench_body(keep_dut=True) + control(analyses))


def code_sweep_deck(header: Path, netlist: Path) -> str:
    analyses = []
    for code in CODES:
        analyses += [f"alterparam code={code}", "reset", "ac dec 20 0.3meg 3meg",
                     "let h = (v(outp)-v(outn))/(v(sp)-v(sn))",
                     f"write top_code{code}.raw h", "destroy all"]
    return top_deck("apf_top, extracted core: code sweep", header, netlist, analyses)


def near_deck(header: Path, netlist: Path, code: int, name: str) -> str:
    analyses = [f"alterparam code={code}", "reset", "op",
                "let vc = v(xdut.vc)", f"write {name}_op.raw vc"]
    if name == "near":
        analyses += ["ac dec 100 100k 10meg", "let h = (v(outp)-v(outn))/(v(sp)-v(sn))",
                     "write near_ac.raw h"]
    return top_deck(f"apf_top, extracted core: code {code}", header, netlist, analyses)


def code_bits(code: int) -> list[int]:
    return [(code >> bit) & 1 for bit in range(3)]


def active_units(code: int) -> int:
    return 2 + code


def ota_deck(header: Path, netlist: Path, code: int) -> str:
    def held(tag, pins, cell):
        p, n = f"{tag}p", f"{tag}n"
        return (f"X{tag} vdd 0 {pins} {p} {n} {tag}cmc vtail enb0 enb1 enb2 {cell}\n"
                f"V{p} {p} 0 dc 0.6 ac {0.5 if 'out' in tag else 0}\n"
                f"V{n} {n} 0 dc 0.6 ac {0.5 if 'out' in tag else 0} 180\n"
                f"B{tag} {tag}cmc 0 V = {{vdd-1.15}} + 1e6*(i(V{p})+i(V{n}))\n")
    # Each slice has its outputs held at 0.6 V and its output CM set by an
    # ideal loop on the held sources; the out copies are driven on the outputs.
    text = (f"* apf_ota1 and apf_ota_slice at code {code}, outputs held\n.include {header}\n"
            f".include {netlist}\n.include schematic.spice\n"
            "Vdd vdd 0 {vdd}\nVrefs vrefs 0 {vdd}\nIref vrefs iref 10u\nVcm vcm 0 0.6\n"
            + "".join(f"Vcode{bit} code{bit} 0 {{vdd*{value}}}\n"
                      for bit, value in enumerate(code_bits(code)))
            + "XBIAS vdd 0 iref code0 code1 code2 vtail enb0 enb1 enb2 apf_bias\n"
            "Vip ip vcm dc 0 ac 0.5\nEin in vcm ip vcm -1\n"
            + held("lag", "ip in", "apf_ota1")
            + held("dir", "ip in", "apf_ota_slice")
            + held("lagout", "vcm vcm", "apf_ota1")
            + held("dirout", "vcm vcm", "apf_ota_slice"))
    return text + control([
        "dc Vip -0.15 0.15 0.0025",
        "let vid = v(ip)-v(in)",
        "let isc = (i(Vlagp)-i(Vlagn))/2",
        "write ota_dc.raw vid isc",
        "ac dec 20 10k 100meg",
        "let lag = (i(Vlagp)-i(Vlagn))/2",
        "let direct = (i(Vdirp)-i(Vdirn))/2",
        "let yin = -i(Vip)/0.5",
        "let ylag = -(i(Vlagoutp)-i(Vlagoutn))",
        "let ydir = -(i(Vdiroutp)-i(Vdiroutn))",
        "write ota_ac.raw lag direct yin ylag ydir",
    ])


def triode_deck(header: Path, vc: float, code: int, mims: list[tuple[float, float]]) -> str:
    # group enables are active low
    text = (f"* apf_trires alone at code {code}, and the MIM units\n.include {header}\n"
            ".include schematic.spice\n"
            f"Vvc vc 0 {vc:.6g}\n"
            + "".join(f"Venb{bit} enb{bit} 0 {{vdd*{1 - value}}}\n"
                      for bit, value in enumerate(code_bits(code)))
            + "XDC p n mid vc 0 enb0 enb1 enb2 apf_trires\nVmid mid 0 0.6\nIdiff n p dc 1u\n"
            "XAC ap an amid vc 0 enb0 enb1 enb2 apf_trires\nVamid amid 0 0.6\n"
            "Vap ap 0 dc 0.6 ac 0.5\nVan an 0 dc 0.6 ac 0.5 180\n")
    for index, (width, length) in enumerate(mims):
        text += (f"XM{index} m{index} 0 {MIM} w={width:g} l={length:g}\n"
                 f"Vm{index} m{index} 0 dc 0.6 ac 1\n")
    lets = [f"let ym{index} = -i(Vm{index})" for index in range(len(mims))]
    return text + control([
        "ac lin 1 1meg 1meg", "let ytri = -(i(Vap)-i(Van))", *lets,
        "write tri_ac.raw ytri " + " ".join(f"ym{index}" for index in range(len(mims))),
        "dc Vvc 1.0 1.8 0.005",
        f"let ru = {active_units(code)}*(v(p)-v(n))/2e-6",
        "write tri_dc.raw ru",
    ])


def model_deck(header: Path, card: str, code: int, analyses: list[str],
               source: str | None = None) -> str:
    """apf_model in place of apf_top, in the ac bench's source, code drive and load."""
    body = bench_body(keep_dut=False)
    if source is not None:
        body = "\n".join(source if line.split()[:1] == ["Vsp"] else line
                         for line in body.splitlines()) + "\n"
    return (f"* apf_model at code {code}\n.include {header}\n.include schematic.spice\n"
            + body + f"{card}\nNapf vdd 0 vcm inp inn outp outn code0 code1 code2 apfm\n"
            + control([f"pre_osdi {OSDI}", f"alterparam code={code}", "reset", *analyses]))


def model_ac(name: str) -> list[str]:
    return ["ac dec 100 100k 10meg", "let h = (v(outp)-v(outn))/(v(sp)-v(sn))",
            f"write {name}.raw h"]


# MEASUREMENTS

def op_value(path: Path, name: str) -> float:
    plots = [p for p in read_raw(path) if p.find(name)]
    if len(plots) != 1 or plots[0].vector(name).size != 1:
        raise RawFileError(f"{path.name}: expected one operating point with '{name}'")
    value = float(np.real(plots[0].vector(name)[0]))
    if not np.isfinite(value):
        raise MeasurementError(f"{path.name}: {name} is {value}")
    return value


def at(freq, values, f):
    index = int(np.argmin(np.abs(np.log(freq / f))))
    if abs(np.log(freq[index] / f)) > 0.01:
        raise MeasurementError(f"no point near {f:.4g} Hz")
    return values[index]


def ota_figures(folder: Path, units: int) -> dict:
    dc = plot(folder, "ota_dc.raw", "v-sweep")
    vid, isc = dc.vector("vid"), dc.vector("isc")
    slope = slope_at_zero(vid, isc, GU_SPAN)
    ac = plot(folder, "ota_ac.raw", "frequency")
    freq = ac.scale
    omega = 2 * np.pi * 1e6
    return {
        "gu": slope / units,
        "iu": tanh_scale(vid, isc, slope, IU_SPAN) / units,
        "fpl": single_pole(freq, ac.vector("lag"), *POLE_BAND),
        "fpd": single_pole(freq, ac.vector("direct"), *POLE_BAND),
        "gou": float(ac.vector("ylag")[0].real) / units,
        "cin_lag": float(at(freq, ac.vector("yin"), 1e6).imag) / omega,
        "cout_lag": float(at(freq, ac.vector("ylag"), 1e6).imag) / omega,
        "cout_dir": float(at(freq, ac.vector("ydir"), 1e6).imag) / omega,
    }


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        here = {"process": os.environ["SIGNOFF_PROCESS"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "res": os.environ.get("SIGNOFF_RES"),
                "cap": os.environ.get("SIGNOFF_CAP")}
    except (KeyError, ValueError) as error:
        complain(f"signoff's environment is incomplete: {error}")
        return 1
    if not OSDI.is_file():
        complain(f"{OSDI} is missing (make model)")
        return 1

    try:
        # CELLS AND HEADERS
        netlist_text = netlist.read_text()
        template = header.read_text()
        (folder / "schematic.spice").write_text(
            inline_schematic(ROOT / "cells" / "apf_top.spice", subckt_names(netlist_text)))
        if not same_header(corner_header(template, **here), template):
            raise MeasurementError("the kit header of this corner cannot be rebuilt from itself")
        typical = limits_corner(LIMITS, "tt")
        header_tt = folder / "header_tt.spice"
        header_tt.write_text(corner_header(template, typical["process"], typical["vdd"],
                                           typical["temp"], typical.get("res"),
                                           typical.get("cap")))

        capacitors, devices = read_elements(subckt_lines(netlist_text, "apf_core"))
        mims = mim_instances(devices, "bp", MIM)
        sizes = sorted(set(mims))
        if not sizes:
            raise MeasurementError(f"no {MIM} on bp in the netlist")

        # CODE SWEEP
        ngspice(folder, "top_codes", code_sweep_deck(header, netlist))
        f0_by_code = {}
        for code in CODES:
            data = plot(folder, f"top_code{code}.raw", "frequency")
            f0 = phase_crossing(data.scale, data.vector("h"))
            if f0 is not None:
                f0_by_code[code] = f0
        if not f0_by_code:
            raise MeasurementError("no code crosses -90 deg from 0.3 to 3 MHz")
        code = nearest_code(f0_by_code, TARGET_HZ)

        # CODE_NEAR HERE AND AT TT, THE SLICES AT CODE_NEAR
        # The off units' gates and drains load b and out less than the on
        # ones, so the slices are measured at code_near and not all on.
        with ThreadPoolExecutor(max_workers=2) as pool:
            typical_run = pool.submit(ngspice, folder, "tt_op",
                                      near_deck(header_tt, netlist, code, "tt"))
            near_run = pool.submit(ngspice, folder, "near",
                                   near_deck(header, netlist, code, "near"))
            typical_run.result()
            ngspice(folder, "ota", ota_deck(header, netlist, code))
            near_run.result()
        ota = ota_figures(folder, active_units(code))
        vc = op_value(folder / "near_op.raw", "vc")
        vc_tt = op_value(folder / "tt_op.raw", "vc")
        near = plot(folder, "near_ac.raw", "frequency")
        f0_tran = phase_crossing(near.scale, near.vector("h"))
        if f0_tran is None:
            raise MeasurementError(f"near_ac.raw: code {code} does not cross -90 deg")

        # TRIODE UNIT AND MIM AT THIS VC
        ngspice(folder, "tri", triode_deck(header, vc, code, sizes))
        tri = plot(folder, "tri_dc.raw", "v-sweep")
        window = (min(vc, vc_tt) - VC_MARGIN, max(vc, vc_tt) + VC_MARGIN)
        kr, vtr = triode_fit(tri.scale, 1 / tri.vector("ru"), window)
        ru = float(np.interp(vc, tri.scale, tri.vector("ru")))
        tri_ac = plot(folder, "tri_ac.raw", "frequency")
        omega = 2 * np.pi * float(tri_ac.scale[0])
        c_tri = float(tri_ac.vector("ytri")[0].imag) / omega
        c_mim = {size: float(tri_ac.vector(f"ym{index}")[0].imag) / omega
                 for index, size in enumerate(sizes)}

        # NODE CAPACITANCES
        # The netlist holds wiring and MIM; the devices on each node come
        # from the block runs: OTA1 outputs, the b slices' gates and R3 on b,
        # and three slices' outputs and R4 on out.
        c = sum(c_mim[size] for size in mims)
        wiring_b = wiring_capacitance(capacitors, "bp", "bn")
        wiring_out = wiring_capacitance(capacitors, "outp", "outn")
        cb = wiring_b + ota["cout_lag"] + 2 * ota["cin_lag"] + c_tri
        cout = wiring_out + 2 * ota["cout_lag"] + ota["cout_dir"] + c_tri

        parameters = {"gu": ota["gu"], "iu": ota["iu"], "fpl": ota["fpl"], "fpd": ota["fpd"],
                      "gou": ota["gou"], "kr": kr, "vtr": vtr, "vc": vc, "c": c, "cb": cb,
                      "cout": cout}
        for name, (printed, scale) in PRINTED.items():
            show(printed, parameters[name] / scale)
        show("ru_kohm", ru / 1e3)
        show("ru_fit_kohm", 1e-3 / (kr * (vc - vtr)))
        show("vc_tt_v", vc_tt)
        show("wiring_b_ff", wiring_b * 1e15)
        show("wiring_out_ff", wiring_out * 1e15)
        show("code_near", code)
        show("f0_tran_mhz", f0_tran / 1e6)
        show("flat_tran_db", flatness_db(near.scale, near.vector("h"), *BAND_HZ))

        # MODEL
        card = model_card("apfm", {**parameters, "servo": 0})
        (folder / "apf_model.mod").write_text(card + "\n")
        frozen = model_card("apfm", {**parameters, "servo": 0, "vc": vc_tt})
        with ThreadPoolExecutor(max_workers=2) as pool:
            frozen_run = pool.submit(ngspice, folder, "frozen",
                                     model_deck(header, frozen, code, model_ac("frozen")))
            ngspice(folder, "model", model_deck(header, card, code, model_ac("model")))
            frozen_run.result()
        model = plot(folder, "model.raw", "frequency")
        f0_model = phase_crossing(model.scale, model.vector("h"))
        if f0_model is None:
            raise MeasurementError("model.raw: the model does not cross -90 deg")
        show("f0_model_mhz", f0_model / 1e6)
        show("flat_model_db", flatness_db(model.scale, model.vector("h"), *BAND_HZ))
        show("f0_err_pct", 100 * abs(f0_model - f0_tran) / f0_tran)
        held = plot(folder, "frozen.raw", "frequency")
        show("frozen_flat_db", flatness_db(held.scale, held.vector("h"), *BAND_HZ))
    except (RunError, RawFileError, MeasurementError, OSError) as error:
        complain(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
