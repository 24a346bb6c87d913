from apftools import figure_line


def test_integer_prints_as_is():
    assert figure_line("code_near", 2) == "code_near = 2"


def test_float_keeps_six_digits():
    assert figure_line("f0_near_mhz", 0.94976612) == "f0_near_mhz = 0.949766"


def test_residue_reads_as_zero():
    assert figure_line("gain_db", -1e-16) == "gain_db = 0"
