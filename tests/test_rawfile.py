import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from apftools.rawfile import RawFileError, read_raw, vector

CASES = Path(__file__).resolve().parent / "cases"
FC_HZ = 1 / (2 * np.pi * 1e3 * 159.155e-12)


# FILES FROM NGSPICE

@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    assert shutil.which("ngspice"), "ngspice is needed to make the raw files"
    shutil.copy(CASES / "rc_raw.cir", folder)
    run = subprocess.run(["ngspice", "-b", "rc_raw.cir"], cwd=folder,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_ngspice_ac(ngspice_files, name):
    plots = read_raw(ngspice_files / name)
    assert len(plots) == 1
    plot = plots[0]
    assert plot.plotname == "AC Analysis"
    assert plot.is_complex
    assert plot.names == ["frequency", "h", "v(out)"]
    freq = plot.scale
    assert freq.dtype == float
    assert freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(100e6)
    expected = 1 / (1 + 1j * freq / FC_HZ)
    np.testing.assert_allclose(plot.vector("H"), expected, rtol=1e-5)
    np.testing.assert_allclose(vector(plots, "V(OUT)"), expected, rtol=1e-5)


def test_ngspice_binary_equals_ascii(ngspice_files):
    binary = read_raw(ngspice_files / "rc_binary.raw")[0]
    ascii_ = read_raw(ngspice_files / "rc_ascii.raw")[0]
    for name in binary.names:
        np.testing.assert_allclose(binary.vectors[name], ascii_.vectors[name], rtol=1e-14)


@pytest.mark.parametrize("name", ["rc_plots.raw", "rc_plots_ascii.raw"])
def test_ngspice_several_plots(ngspice_files, name):
    plots = read_raw(ngspice_files / name)
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]
    transient, ac = plots
    assert not transient.is_complex and ac.is_complex
    time = transient.scale
    assert time[-1] == pytest.approx(3e-6)
    # ngspice writes the voltage vector vsrc as v(vsrc), and either name finds it
    np.testing.assert_allclose(vector(plots, "vsrc"), np.sin(2 * np.pi * 1e6 * time),
                               atol=1e-9)
    assert vector(plots, "v(vsrc)") is vector(plots, "VSRC")
    assert len(ac.scale) == 51


# SYNTHETIC FILES

@pytest.mark.parametrize("binary", [True, False])
def test_real_and_complex_round_trip(tmp_path, write_raw, binary):
    time = np.linspace(0, 1e-6, 7)
    freq = np.logspace(3, 6, 4)
    h = np.array([1 + 2j, -0.5j, 3.25, -1 - 1j])
    path = write_raw(tmp_path / "x.raw", [
        ("Transient Analysis", {"time": time, "V(a)": time * 2}),
        ("AC Analysis", {"frequency": freq, "h": h}),
    ], binary=binary)
    transient, ac = read_raw(path)
    np.testing.assert_allclose(transient.vector("v(a)"), time * 2, rtol=1e-14)
    np.testing.assert_allclose(transient.vector("a"), time * 2, rtol=1e-14)
    np.testing.assert_allclose(ac.scale, freq, rtol=1e-14)
    np.testing.assert_allclose(ac.vector("h"), h, rtol=1e-14)
    assert ac.vector("h").dtype == complex
    assert transient.flags == ("real",) and ac.flags == ("complex",)


def test_ambiguous_and_absent_vectors(tmp_path, write_raw):
    path = write_raw(tmp_path / "two.raw", [
        ("AC Analysis", {"frequency": [1.0, 2.0], "h": [1j, 2j]}),
        ("AC Analysis", {"frequency": [1.0, 2.0], "h": [3j, 4j]}),
    ])
    plots = read_raw(path)
    with pytest.raises(RawFileError, match=r"two\.raw: vector 'h' is in 2 plots"):
        vector(plots, "h")
    with pytest.raises(RawFileError, match=r"two\.raw: no plot holds a vector 'vnin'"):
        vector(plots, "vnin")
    with pytest.raises(RawFileError, match=r"has no vector 'vout'"):
        plots[0].vector("vout")


# BROKEN FILES

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match=r"absent\.raw: cannot open"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"\n")
    with pytest.raises(RawFileError, match=r"empty\.raw: file holds no plot"):
        read_raw(path)


@pytest.fixture
def good_text(tmp_path, write_raw):
    path = write_raw(tmp_path / "good.raw", [
        ("AC Analysis", {"frequency": [1.0, 2.0, 3.0], "h": [1j, 2j, 3j]})], binary=False)
    return path.read_text()


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_data(tmp_path, write_raw, binary):
    path = write_raw(tmp_path / "cut.raw", [
        ("AC Analysis", {"frequency": [1.0, 2.0, 3.0], "h": [1j, 2j, 3j]})], binary=binary)
    whole = path.read_bytes()
    path.write_bytes(whole[:-20] if binary else whole[:whole.rindex(b" 2\t")])
    message = (r"cut\.raw: binary data truncated, 3 points x 2 variables need 96 bytes"
               if binary else r"cut\.raw: ascii data truncated at point 2 of 3")
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    ("No. Variables: 2", "No. Variables: two", r"cannot read 'No\. Variables: two'"),
    ("No. Variables: 2\n", "", r"header has no 'No\. Variables:' line"),
    ("No. Points: 3", "No. Points: 3x", r"cannot read 'No\. Points: 3x'"),
    ("Flags: complex", "Flags: padded", r"flags 'padded' name neither real nor complex"),
    ("Variables:\n", "", r"unparsed header line '0\s+frequency"),
    ("Values:\n", "", r"expected 'Binary:' or 'Values:' after the 2 variables, found '0"),
    ("No. Variables: 2", "No. Variables: 1", r"after the 1 variables, found '1\s+h"),
    ("No. Variables: 2", "No. Variables: 3", r"variable 2 of 3 is unreadable: 'Values:'"),
    ("Title: * synthetic", "* synthetic", r"unparsed header line '\* synthetic'"),
    ("2.000000000000000e+00,", "2.0x0e+00,",
     r"cannot read value '2\.0x0e\+00,0\.0+e\+0' at point 1, variable 0"),
    ("\n 2\t", "\n 7\t", r"expected index 2 in the values, found '7'"),
])
def test_garbled_header_and_values(tmp_path, good_text, old, new, message):
    assert old in good_text
    path = tmp_path / "bad.raw"
    path.write_text(good_text.replace(old, new, 1))
    with pytest.raises(RawFileError, match=r"bad\.raw: .*" + message):
        read_raw(path)


def test_binary_trailing_garbage(tmp_path, write_raw):
    path = write_raw(tmp_path / "tail.raw", [
        ("AC Analysis", {"frequency": [1.0, 2.0], "h": [1j, 2j]})])
    path.write_bytes(path.read_bytes() + b"\x01\x02\x03garbage")
    with pytest.raises(RawFileError, match=r"tail\.raw: unexpected data after plot 1"):
        read_raw(path)
