"""Simulator mode of the project's own ngspice runs"""

import subprocess

from mautrim.ngspice import kit_environment

DECK = """* mode check
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
vd d 0 0.9
vg g 0 0.7
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
.control
op
print -i(vd)
.endc
.end
"""


def test_project_runs_select_the_kits_mode(tmp_path):
    print("running a two-finger device with the kit's start-up file")
    environment = kit_environment(tmp_path)
    (tmp_path / "mode.sp").write_text(DECK.format(pdk=environment["PDK_ROOT"]))
    run = subprocess.run(["ngspice", "-b", "mode.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout[-2000:]
    assert "Compatibility modes selected: hs a" in run.stdout, "ngspice did not take the kit's ngbehavior=hsa"
