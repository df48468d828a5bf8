"""Tests of the DAC linearity deck's completeness checks."""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECK = os.path.join(ROOT, "benches", "dac_lin.sp")
FIGURES = ("dnl_lsb", "min_step_lsb", "inl_lsb", "range_ratio_err_pct")
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice")


def header():
    models = os.path.join(KIT, "models")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".option reltol=1e-4 method=gear rshunt=1e12",
        ".temp 27",
        ".param vdd=3.3",
        ".param vddl=1.2",
        f".include {ROOT}/cells/ztc_ref.spice",
        f".include {ROOT}/cells/dac_core.spice",
        f".include {ROOT}/cells/dac_bias.spice",
    ])


def patched(folder, *edits):
    """Write a copy of the deck with the kit and cells in front and each edit applied once."""
    with open(DECK) as stream:
        title, body = stream.read().split("\n", 1)
    for old, new in edits:
        assert body.count(old) == 1, f"the deck no longer holds {old!r}"
        body = body.replace(old, new)
    body = body.replace(".include cells/dac.spice", f".include {ROOT}/cells/dac.spice")
    with open(os.path.join(folder, "run.sp"), "w") as stream:
        stream.write(title + "\n" + header() + "\n" + body)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            stream.write(f"osdi {KIT}/osdi/{model}.osdi\n")


def simulate(folder):
    assert shutil.which("ngspice"), "ngspice is missing"
    assert os.path.isdir(KIT), f"the kit is missing under PDK_ROOT ({KIT})"
    print(f"running ngspice in {folder}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    return result.stdout + result.stderr


def printed(log):
    return [line for line in log.splitlines() if line.split(" = ")[0].strip() in FIGURES]


# Short transfer

def test_short_transfer_prints_no_figure(tmp_path):
    patched(tmp_path, ("let ranges = 7\n", "let ranges = 1\n"), ("let codes = 32\n", "let codes = 3\n"))
    log = simulate(tmp_path)
    assert "Transient op started" not in log
    assert "dac_lin: 3 of 224 operating points converged, 3 settled" in log
    assert "an operating point failed or was not taken, nothing printed" in log
    assert printed(log) == []


# Failed operating points

def test_failed_operating_points_print_no_figure(tmp_path):
    # a second source across the counter electrode leaves no operating point at all
    patched(tmp_path, ("VCES CES 0 1.5\n", "VCES CES 0 1.5\nVCLASH CES 0 1.4\n"),
            ("let ranges = 7\n", "let ranges = 1\n"), ("let codes = 32\n", "let codes = 2\n"))
    log = simulate(tmp_path)
    assert "Transient op started" not in log
    assert "dac_lin: range 1 stopped after 0 of 41 points, step halved" in log
    assert "dac_lin: 0 of 224 operating points converged, 0 settled" in log
    assert printed(log) == []


if __name__ == "__main__":
    raise SystemExit(pytest.main(["-v", __file__]))
