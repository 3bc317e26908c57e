"""Corner header tests."""

import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import corners, ngspice  # noqa: E402

pytestmark = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")

DEVICES = """
Vg g 0 0.6
Vd d 0 {vdd}
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vr r 0 1
XR1 r 0 0 sky130_fd_pr__res_high_po_0p69 l=20
XC1 c 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Vc c 0 dc 0 ac 1
.control
op
let id_ua = -i(vd)*1e6
let r_kohm = 1/(-i(vr))/1000
print id_ua
print r_kohm
ac lin 1 1meg 1meg
let c_pf = imag(-i(vc))/(2*pi*1meg)*1e12
print c_pf
.endc
.end
"""


def test_corners_come_from_the_limits_file():
    found = corners.corners()
    print(found)
    assert found == {
        "tt": {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": "nom", "cap": "nom"},
        "ss_cold": {"process": "ss", "vdd": 1.62, "temp": 0.0, "res": "high", "cap": "high"},
        "ss_hot": {"process": "ss", "vdd": 1.62, "temp": 70.0, "res": "high", "cap": "high"},
        "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 70.0, "res": "low", "cap": "low"}}


@pytest.mark.parametrize("name, fet, rescap", [
    ("tt", "parameters_fet_tt", "res_typical__cap_typical"),
    ("ss_cold", "parameters_fet_ss", "res_high__cap_high"),
    ("ff_hot", "parameters_fet_ff", "res_low__cap_low"),
])
def test_header_lines(name, fet, rescap):
    text = corners.header(name, seed=7)
    settings = corners.corners()[name]
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert any(fet in path for path in includes)
    assert sum(rescap in path for path in includes) == 2
    assert any(f"parameters_res_{settings['res']}." in path for path in includes)
    assert any(f"parameters_cap_{settings['cap']}." in path for path in includes)
    assert ".lib" not in text
    assert text.splitlines()[-3:] == [f".temp {settings['temp']:g}", f".param vdd={settings['vdd']:g}",
                                      ".option seed=7"]
    assert ".param MC_MM_SWITCH=0" in text
    assert ".param MC_MM_SWITCH=1" in corners.header(name, mismatch=True)
    print(len(includes), "includes for", name)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_section_header_matches_lib_call_and_passives_move(tmp_path):
    # the '.lib' call takes seconds, so it is made once, at tt
    library = corners.library() / "sky130.lib.spice"
    lib_header = f".lib {library} tt\n.temp 27\n.param vdd=1.8\n"
    reference = ngspice.run("* lib call\n" + lib_header + DEVICES, tmp_path / "lib",
                            figures=("id_ua", "r_kohm", "c_pf"))["figures"]
    tasks = [{"deck": f"* {name}\n" + corners.header(name) + DEVICES, "folder": tmp_path / name,
              "figures": ("id_ua", "r_kohm", "c_pf")} for name in corners.corners()]
    found = {name: result["figures"] for name, result in zip(corners.corners(), ngspice.run_many(tasks, jobs=3))}
    print("lib call", reference)
    for name, figures in found.items():
        print(name, figures)
    assert found["tt"] == pytest.approx(reference, rel=1e-6)
    assert found["ss_hot"]["r_kohm"] > 1.1 * found["tt"]["r_kohm"] > 1.2 * found["ff_hot"]["r_kohm"]
    assert found["ss_hot"]["c_pf"] > 1.08 * found["tt"]["c_pf"] > 1.16 * found["ff_hot"]["c_pf"]
    assert found["ff_hot"]["id_ua"] > found["tt"]["id_ua"]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_mismatch_seed_moves_small_devices(tmp_path):
    pair = """
Vg g 0 0.5
Vd d 0 {vdd}
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
op
let id_na = -i(vd)*1e9
print id_na
.endc
.end
"""
    tasks = [{"deck": "* mismatch\n" + corners.header("tt", seed=seed, mismatch=mismatch) + pair,
              "folder": tmp_path / f"seed_{seed}_{mismatch}", "figures": ("id_na",)}
             for seed, mismatch in ((1, False), (3, False), (1, True), (3, True), (1, True))]
    currents = [result["figures"]["id_na"] for result in ngspice.run_many(tasks, jobs=3)]
    print("drain current, nA:", currents)
    assert currents[0] == currents[1]
    assert currents[2] == currents[4]
    assert abs(currents[2] - currents[3]) > 0.05 * currents[0]
