"""Stub macro runs"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

STUB_HEADER = """* stub header
.option seed={seed}
.temp 27
.param vdd={vdd}
.param vref=0.9
.param stub_vos={vos} stub_step={step} stub_gain=1e6
"""


def run_stub(module, folder, vos_uv, *options, step_uv=243.0, vdd=1.8, netlist=None, environment=None, core=None):
    """Run a command bench module on the stub macro, whose offset and trim step are set in its header."""
    header = folder / "header.spice"
    header.write_text(STUB_HEADER.format(seed=7, vdd=vdd, vos=f"{vos_uv}u", step=f"{step_uv}u"))
    told = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist or CASES / "trim_stub_leaves.spice"),
                SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_VREF="0.9", SIGNOFF_SEED="7", SIGNOFF_CORNER="tt")
    told.update(environment or {})
    done = subprocess.run([sys.executable, "-m", module, "--core", str(core or CASES / "trim_stub_core.spice"),
                           "--top", str(CASES / "trim_stub_top.spice"), *options],
                          cwd=ROOT, env=told, capture_output=True, text=True, timeout=300)
    print(done.stdout.strip())
    return done


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", stdout)}
