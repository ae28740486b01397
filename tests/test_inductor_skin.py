"""Skin-effect inductor tests, from an ngspice AC run of the committed model"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MODELS = [ROOT / "circuits" / "inductor_skin.sp", ROOT / "circuits" / "inductor_q10.sp"]
INDUCTANCES = {"line": 0.28e-9, "choke": 30e-9}
DC_OHM_PER_HENRY = 0.07 / 1e-9


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("inductor")

    # drive each model with 1 A of AC current, so its voltage is its impedance
    lines = ["Inductor models"] + [f".include {path}" for path in MODELS]
    names = []
    for kind, henry in INDUCTANCES.items():
        for model in ("inductor_skin", "inductor_q10"):
            node = f"{model}_{kind}"
            lines += [f"I{node} 0 {node} dc 1 ac 1", f"X{node} {node} 0 {model} l={henry:g}"]
            names.append(node)
    saved = " ".join(f"v({name})" for name in names)
    lines += [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        "op", f"wrdata dc.dat {saved}",
        "ac dec 100 1e8 1e11", f"wrdata ac.dat {saved}", ".endc", ".end",
    ]
    (folder / "inductors.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "inductors.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    print(f"ran ngspice on {len(names)} inductors in {folder}")

    # read DC resistance and AC impedance
    dc = np.loadtxt(folder / "dc.dat", skiprows=1, ndmin=2)
    ac = np.loadtxt(folder / "ac.dat", skiprows=1)
    freq = ac[:, 0]
    impedance = {}
    for index, name in enumerate(names):
        impedance[name] = (dc[0, 1 + index], ac[:, 1 + 2 * index] + 1j * ac[:, 2 + 2 * index])
    return freq, impedance


def at(freq, values, f):
    return complex(np.interp(f, freq, values.real), np.interp(f, freq, values.imag))


@pytest.mark.parametrize("kind", list(INDUCTANCES))
def test_skin_model_has_q_of_10_and_its_inductance_at_10_ghz(sweep, kind):
    freq, impedance = sweep
    _, z = impedance[f"inductor_skin_{kind}"]
    z10 = at(freq, z, 10e9)
    assert z10.imag / z10.real == pytest.approx(10, rel=0.02)
    assert z10.imag / (2 * math.pi * 10e9) == pytest.approx(INDUCTANCES[kind], rel=0.02)


@pytest.mark.parametrize("kind", list(INDUCTANCES))
def test_skin_model_keeps_the_dc_resistance(sweep, kind):
    _, impedance = sweep
    dc, _ = impedance[f"inductor_skin_{kind}"]
    assert dc == pytest.approx(DC_OHM_PER_HENRY * INDUCTANCES[kind], rel=1e-3)


@pytest.mark.parametrize("kind", list(INDUCTANCES))
@pytest.mark.parametrize("f", [0.1e9, 0.3e9, 1e9, 3e9, 30e9, 100e9])
def test_skin_resistance_rises_as_sqrt_f(sweep, kind, f):
    freq, impedance = sweep
    _, z = impedance[f"inductor_skin_{kind}"]
    rdc = DC_OHM_PER_HENRY * INDUCTANCES[kind]
    skin = at(freq, z, f).real - rdc
    skin_10g = at(freq, z, 10e9).real - rdc
    assert skin / skin_10g == pytest.approx(math.sqrt(f / 10e9), rel=0.03)


@pytest.mark.parametrize("kind", list(INDUCTANCES))
def test_skin_model_keeps_more_q_at_40_ghz_than_the_q10_model(sweep, kind):
    freq, impedance = sweep
    skin = at(freq, impedance[f"inductor_skin_{kind}"][1], 40e9)
    q10 = at(freq, impedance[f"inductor_q10_{kind}"][1], 40e9)

    # Q rises as sqrt(f) in one and falls as 1/f in the other
    assert skin.imag / skin.real == pytest.approx(20, rel=0.05)
    assert q10.imag / q10.real == pytest.approx(2.5, rel=0.05)
