"""Macro view, its testbench and the view bench tests"""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "view_sign_bit_positive.patch"
END = "view testbench finished"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load(ROOT / "logic" / "bench.py", "view_bench")


def copy_project(folder):
    for part in ("logic", "tests/cases"):
        shutil.copytree(ROOT / part, folder / part)


def run_view_bench(project, out, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(out))
    if path is not None:
        environment["PATH"] = path
    print(f"running the view bench in {project}")
    result = subprocess.run([sys.executable, str(project / "logic" / "bench.py"), "view"], capture_output=True,
                            text=True, env=environment)
    print(result.stdout)
    return result


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if " = " in line]


# output parsing

def test_parse_view_known_answer():
    text = ("view testbench: 15 cases, step 266.1 uV, gains 9.974 and 19.892\n"
            "case six_tenths_step: offset 159.7 uV, code 1, residual -106.4 uV at 10 and -106.4 uV at 20\n"
            "FAIL beyond_top_9000_uv: final code 30, expected 31\n"
            f"failures = 1\n{END}\n"
            "/tmp/x/logic/mautrim_view_tb.sv:226: $finish called at 592250000 (1ps)\n")
    assert bench.parse_view(text) == 1


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "case top_of_range: offset 8249.1 uV, code 31\nwatchdog: the testbench did not reach its end\n",
    f"failures = x\n{END}\n",
    f"case typical_offset: offset -158.0 uV, code x, residual 108.1 uV\nfailures = 0\n{END}\n",
    f"FAIL typical_offset: with GAIN high: code -1 busy 0 done 1x\nfailures = 1\n{END}\n",
    f"case typical_offset: offset -158.0 uV, code -1, residual nan uV at 10\nfailures = 0\n{END}\n",
    f"case typical_offset: offset -158.0 uV, code -1, residual -inf uV at 10\nfailures = 0\n{END}\n",
    f"VVP ERROR: operand width mismatch\nfailures = 0\n{END}\n",
    f"failures = 0\nfailures = 0\n{END}\n",
    "",
])
def test_parse_view_refuses(text):
    with pytest.raises(bench.LogicError):
        bench.parse_view(text)


@pytest.mark.parametrize("line", [
    "case six_tenths_step_above_17: offset 4683.4 uV, code 18",
    "pass trim5_floating: OUT is not a number",
    "running mautrim_view_tb",
    "/tmp/x/z/logic/mautrim_view_tb.sv:226: $finish called at 592250000 (1ps)",
])
def test_unknown_pattern_passes_known_lines(line):
    bench.refuse_unknowns(line)


# the view bench on the project

def test_view_bench_passes(tmp_path):
    result = run_view_bench(ROOT, tmp_path)
    assert result.returncode == 0
    assert figure_lines(result.stdout) == ["failures = 0"]
    log = (tmp_path / "mautrim_view_tb.log").read_text()
    assert log.count("case ") == 15
    assert END in log


def test_view_bench_catches_the_planted_sign_bug(tmp_path):
    assert shutil.which("patch"), "patch is not on PATH"
    project = tmp_path / "project"
    copy_project(project)
    print(f"planting {FAULT.name}")
    planted = subprocess.run(["patch", "-p1", "-d", str(project), "-i", str(FAULT)], capture_output=True, text=True)
    print(planted.stdout + planted.stderr)
    assert planted.returncode == 0
    assert "wire [5:0] code" in (project / "logic" / "mautrim.v").read_text()
    result = run_view_bench(project, tmp_path / "out")
    assert result.returncode == 0
    figures = figure_lines(result.stdout)
    assert len(figures) == 1 and figures[0].startswith("failures = ")
    assert int(figures[0].split(" = ")[1]) > 0


def failed_run_on_a_changed_copy(tmp_path, change):
    """The view bench on a copy of the project that change(project) altered, which must fail without a figure."""
    project = tmp_path / "project"
    copy_project(project)
    change(project)
    result = run_view_bench(project, tmp_path / "out")
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    return result


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path.name} no longer holds {old!r}"
    path.write_text(text.replace(old, new))


def test_view_bench_fails_on_compile_error(tmp_path):
    failed_run_on_a_changed_copy(tmp_path, lambda project: edit(project / "logic" / "mautrim.v", "endmodule", ""))


def test_view_bench_fails_on_lint_warning(tmp_path):
    # a wire that nothing drives or reads
    def add_spare_wire(project):
        edit(project / "logic" / "mautrim.v", "    real gain;\n", "    real gain;\n    wire spare;\n")

    result = failed_run_on_a_changed_copy(tmp_path, add_spare_wire)
    assert "verilator lint" in result.stdout


def test_view_bench_fails_on_missing_view(tmp_path):
    result = failed_run_on_a_changed_copy(tmp_path, lambda project: (project / "logic" / "mautrim.v").unlink())
    assert "missing logic/mautrim.v" in result.stdout


def test_view_bench_fails_on_a_run_without_its_end(tmp_path):
    failed_run_on_a_changed_copy(
        tmp_path, lambda project: edit(project / "logic" / "mautrim_view_tb.sv", f'$display("{END}");', ""))


def test_view_bench_fails_without_verilator(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("iverilog", "vvp"):
        (tools / tool).symlink_to(shutil.which(tool))
    result = run_view_bench(ROOT, tmp_path / "out", path=str(tools))
    assert result.returncode != 0
    assert "not on PATH: verilator" in result.stdout
    assert figure_lines(result.stdout) == []


def test_view_bench_fails_on_old_icarus(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "iverilog"
    fake.write_text("#!/bin/sh\necho 'Icarus Verilog version 11.0 (stable) ()'\n")
    fake.chmod(0o755)
    result = run_view_bench(ROOT, tmp_path / "out", path=f"{tools}{os.pathsep}{os.environ['PATH']}")
    assert result.returncode != 0
    assert "Icarus 13 is needed" in result.stdout
    assert figure_lines(result.stdout) == []


# the view alone

def test_view_pins(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    compiled = tmp_path / "pins.vvp"
    print("compiling mautrim_view_pins_tb")
    result = subprocess.run(["iverilog", "-g2012", "-s", "mautrim_view_pins_tb", "-o", str(compiled),
                             str(CASES / "mautrim_view_pins_tb.sv"), str(bench.VIEW)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    print("running mautrim_view_pins_tb")
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert bench.parse_figure(result.stdout, "failures", "view pin test finished") == 0
    assert result.stdout.count("pass ") == 26
