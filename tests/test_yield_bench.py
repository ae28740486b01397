"""Yield bench tests"""

import numpy as np
import pytest

from ladder.errors import MeasurementError
from ladder.yield_bench import length_sigma, longer_devices, mismatch_header, spread_terms

HEADER = """* slow_hot
.lib {models}/cornerMOSlv.lib mos_ss
.lib {models}/cornerMOShv.lib mos_ss
.lib {models}/cornerRES.lib res_wcs
.lib {models}/cornerCAP.lib cap_wcs
.lib {models}/cornerHBT.lib hbt_wcs
.lib {models}/cornerDIO.lib dio_ss
.option seed=1
.temp 85
"""

NETLIST = """.subckt da_core g1 g2 g3 g4 d1 d2 d3 d4 gend dend ibias vdd vss
x1.xm1 x1.x g1 x1.s vss sg13_lv_nmos w=8e-05 l=0.13u ng=80
x1.xm2 d1 x1.gate2m x1.x vss sg13_lv_nmos w=0.00016 l=0.13u ng=80
x2.xm1 x2.x g2 x2.s vss sg13_lv_nmos w=8e-05 l=0.13u ng=80
x2.xm2 d2 x2.gate2m x2.x vss sg13_lv_nmos w=0.00016 l=0.13u ng=80
x3.xm1 x3.x g3 x3.s vss sg13_lv_nmos w=8e-05 l=0.13u ng=80
x3.xm2 d3 x3.gate2m x3.x vss sg13_lv_nmos w=0.00016 l=0.13u ng=80
x4.xm1 x4.x g4 x4.s vss sg13_lv_nmos w=8e-05 l=0.13u ng=80
x4.xm2 d4 x4.gate2m x4.x vss sg13_lv_nmos w=0.00016 l=0.13u ng=80
xmirror.xm1 xmirror.x ibias xmirror.s vss sg13_lv_nmos w=8e-06 l=0.13u ng=8
.ends da_core
"""


def test_mismatch_header_switches_sections_and_seed():
    text = mismatch_header(HEADER.format(models="/kit/models"), 7)
    print("mismatch header:", text.replace("\n", " | "))
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/models/cornerCAP.lib cap_wcs_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_ss\n" in text
    assert text.count(".option seed=") == 1 and ".option seed=7" in text


def test_mismatch_header_without_a_library_fails():
    header = HEADER.format(models="/kit/models").replace(".lib /kit/models/cornerRES.lib res_wcs\n", "")
    with pytest.raises(MeasurementError, match="cornerRES.lib"):
        mismatch_header(header, 1)


def test_longer_devices_moves_only_the_cells_chosen_device():
    text = longer_devices(NETLIST, 1, 2e-9)
    lines = text.splitlines()
    print("longer M1:", [line for line in lines if "l=1.32e-07" in line])
    assert sum("l=1.32e-07" in line for line in lines) == 4
    assert all(line.startswith("x") and ".xm1 " in line for line in lines if "l=1.32e-07" in line)
    assert "xmirror.xm1 xmirror.x ibias xmirror.s vss sg13_lv_nmos w=8e-06 l=0.13u" in text


def test_longer_devices_with_a_cell_missing_fails():
    netlist = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("x4.xm2"))
    with pytest.raises(MeasurementError, match="found 3 lines for M2"):
        longer_devices(netlist, 2, 2e-9)


def test_spread_terms_recover_shared_and_cell_sigmas():
    # draw a known shared and per-cell spread on two parameters
    generator = np.random.default_rng(5)
    seeds, cells = 4000, 4
    shared_sigma, cell_sigma = np.array([0.03, 0.01]), np.array([0.02, 0.04])
    nominal = np.log(np.array([[30e-3, 80e-15]] * cells))
    samples = (nominal[None, :, :] + generator.standard_normal((seeds, 1, 2)) * shared_sigma
               + generator.standard_normal((seeds, cells, 2)) * cell_sigma)
    shared, own = spread_terms(samples, nominal)
    print("shared sigma", np.sqrt(np.diag(shared)), "cell sigma", np.sqrt(np.diag(own)))
    assert np.allclose(np.sqrt(np.diag(shared)), shared_sigma, rtol=0.05)
    assert np.allclose(np.sqrt(np.diag(own)), cell_sigma, rtol=0.05)


def test_length_sigma_reads_the_kit_file(tmp_path):
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_dl_mm      = 2e-9\n")
    header = HEADER.format(models=tmp_path)
    print("length sigma", length_sigma(header))
    assert length_sigma(header) == pytest.approx(2e-9)


def test_length_sigma_without_the_kit_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        length_sigma(HEADER.format(models=tmp_path))
