"""Crossing runs outside the corners"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field

from mautrim import oppoint, report
from mautrim.ngspice import ERROR
from mautrim.trimdac import CASE, SweepError, check_sweep, parse_sweep

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/mautrim.toml"
RUN_DIR = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "crossings-run.md"
PARALLEL_RUNS = 3
CROSSINGS_TOGETHER = 3

# A bench's run holds every row's own combination of parameters (the thd bench runs at both gains
# and at 1.62 V), so each signoff sim runs its combinations side by side.
SIM_JOBS = 3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", re.M)
FAILED_MEASURE = re.compile(r"(?im)^.*\bmeas\w*\b.*failed")


@dataclass(frozen=True)
class Crossing:
    label: str
    name: str
    about: str
    corner: str
    vdd: float | None = None
    passives: tuple | None = None


# The supply crossings are locked corners at the other supply. signoff cannot set res and cap, so
# the passive crossings rerun a locked corner's deck with the res and cap lines of its header swapped.
# The last two split the resistors from the capacitors, which the kit's rescap files allow: low R
# with high C gives the least bandwidth, and high R with low C the least gain margin.
CROSSINGS = (
    Crossing("a", "ss_hot_low_rc", "ss, 85 C, 1.62 V, low R and C", "ss_hot", passives=("low", "low")),
    Crossing("b", "ff_cold_high_rc", "ff, -40 C, 1.98 V, high R and C", "ff_cold", passives=("high", "high")),
    Crossing("c", "ff_hot_1v62", "ff, 85 C, 1.62 V, low R and C", "ff_hot", vdd=1.62),
    Crossing("d", "ss_cold_1v98", "ss, -40 C, 1.98 V, high R and C", "ss_cold", vdd=1.98),
    Crossing("e", "ss_hot_low_r_high_c", "ss, 85 C, 1.62 V, low R, high C", "ss_hot", passives=("low", "high")),
    Crossing("f", "ff_cold_high_r_low_c", "ff, -40 C, 1.98 V, high R, low C", "ff_cold", passives=("high", "low")),
)


@dataclass(frozen=True)
class Bench:
    key: str
    bench: str
    figures: tuple
    gain: int = 0
    output: str = "run.log"
    spice_log: str = "run.log"
    within: str = ""


# Runs at each crossing and the figures that each must print. The op bench always runs on the
# schematic, because its device probes do not exist in an extracted netlist and the extraction holds
# capacitance only. The other benches run on whatever the configuration lists. A run with gain 1 sets
# the deck parameter gain, so GAIN is high. The thd and noise benches already run with gain 1 for
# their gain-20 rows, so those runs are read from within the gain-10 run: a run of its own through
# --at gain=1 would also hold the gain-10 rows to gain 1, and signoff sim would fail on their miss.
# The trim command runs without mismatch.
DIVIDER = ("ron_kohm", "source_kohm", "input_pole_mhz", "closed_loop_mhz", "crossover_mhz", "pole_ratio", "c_inn_ff")
BENCHES = (
    Bench("op", "op", ()),
    Bench("loop", "loop", ("dc_gain_db", "ugb_mhz", "pm_deg", "gm_db")),
    Bench("thd", "thd", ("thd_db", "gain_vv")),
    Bench("thd_gain20", "thd", ("thd_db", "gain_vv"), gain=1, within="thd"),
    Bench("supply", "supply", ("idd_ua", "out_error_mv")),
    Bench("noise", "noise", ("in_uvrms",)),
    Bench("noise_gain20", "noise", ("in_uvrms",), gain=1, within="noise"),
    Bench("switch", "switch", ("settle_up_us", "settle_down_us", "settle_us", "gain10_vv", "gain20_vv")),
    Bench("divider", "divider", DIVIDER),
    Bench("divider_gain20", "divider", DIVIDER, gain=1),
    Bench("trim", "trim", ("vos_untrimmed_uv", "vos_trimmed_uv", "vos_trimmed_gain20_uv", "code", "covers"),
          output="command.log", spice_log="trim_ngspice.log"),
)

# Budgets of the plan that no row holds
PLAN = {
    "op.margin_rest": ("min", 0),
    "op.margin_low": ("min", 0),
    "op.margin_high": ("min", 0),
    "op.rz_gm6": ("min", 1.5),
    "thd.thd_db": ("max", -70),
    "divider.ron_kohm": ("max", 5),
    "divider_gain20.ron_kohm": ("max", 5),
    "divider.pole_ratio": ("min", 10),
}

# Figures of the report, in order: key, words, unit, format
SHOWN = (
    ("op.margin_rest", "Least VDS - Vdsat at rest", "V", "{:+.3f}"),
    ("op.margin_low", "Least VDS - Vdsat, OUT = 0.4 V", "V", "{:+.3f}"),
    ("op.margin_high", "Least VDS - Vdsat, OUT = 1.4 V", "V", "{:+.3f}"),
    ("op.rz_gm6", "Rz gm6", "", "{:.2f}"),
    ("trimdac.unit_na", "Trim DAC unit current", "nA", "{:.2f}"),
    ("trimdac.sweep", "Trim DAC code sweep", "", "{}"),
    ("loop.dc_gain_db", "Open-loop DC gain", "dB", "{:.1f}"),
    ("loop.ugb_mhz", "Unity-gain bandwidth", "MHz", "{:.2f}"),
    ("loop.pm_deg", "Phase margin", "deg", "{:.1f}"),
    ("loop.gm_db", "Gain margin", "dB", "{:.1f}"),
    ("thd.thd_db", "THD, 1.0 Vpp at 10 kHz", "dB", "{:.1f}"),
    ("thd.gain_vv", "Closed-loop gain (divider)", "V/V", "{:.4f}"),
    ("noise.in_uvrms", "Input noise, 10 Hz to 100 kHz", "uVrms", "{:.2f}"),
    ("supply.idd_ua", "Supply current", "uA", "{:.1f}"),
    ("supply.out_error_mv", "V(OUT) - V(VREF) after power-up", "mV", "{:.2f}"),
    ("thd_gain20.thd_db", "THD, 1.0 Vpp at 10 kHz, GAIN high", "dB", "{:.1f}"),
    ("thd_gain20.gain_vv", "Closed-loop gain, GAIN high", "V/V", "{:.4f}"),
    ("noise_gain20.in_uvrms", "Input noise, GAIN high", "uVrms", "{:.2f}"),
    ("switch.settle_up_us", "Settling after GAIN rises", "us", "{:.2f}"),
    ("switch.settle_down_us", "Settling after GAIN falls", "us", "{:.2f}"),
    ("switch.settle_us", "Settling after a GAIN toggle, slower edge", "us", "{:.2f}"),
    ("switch.gain10_vv", "DC gain, GAIN low", "V/V", "{:.4f}"),
    ("switch.gain20_vv", "DC gain, GAIN high", "V/V", "{:.4f}"),
    ("divider.ron_kohm", "Tap switch Ron at 0.9 V, GAIN low", "kOhm", "{:.3f}"),
    ("divider_gain20.ron_kohm", "Tap switch Ron at 0.9 V, GAIN high", "kOhm", "{:.3f}"),
    ("divider.source_kohm", "Resistance seen from INN, GAIN low", "kOhm", "{:.2f}"),
    ("divider_gain20.source_kohm", "Resistance seen from INN, GAIN high", "kOhm", "{:.2f}"),
    ("divider.c_inn_ff", "C(INN), GAIN low", "fF", "{:.0f}"),
    ("divider_gain20.c_inn_ff", "C(INN), GAIN high", "fF", "{:.0f}"),
    ("divider.input_pole_mhz", "Input pole, GAIN low", "MHz", "{:.2f}"),
    ("divider.closed_loop_mhz", "Closed-loop bandwidth, GAIN low", "MHz", "{:.3f}"),
    ("divider.crossover_mhz", "Loop crossover, GAIN low", "MHz", "{:.3f}"),
    ("divider.pole_ratio", "Input pole over the loop crossover, GAIN low", "", "{:.1f}"),
    ("divider_gain20.input_pole_mhz", "Input pole, GAIN high", "MHz", "{:.2f}"),
    ("divider_gain20.closed_loop_mhz", "Closed-loop bandwidth, GAIN high", "MHz", "{:.3f}"),
    ("divider_gain20.crossover_mhz", "Loop crossover, GAIN high", "MHz", "{:.3f}"),
    ("divider_gain20.pole_ratio", "Input pole over the loop crossover, GAIN high", "", "{:.1f}"),
    ("trim.vos_untrimmed_uv", "Offset at code 0, no mismatch", "uV", "{:+.1f}"),
    ("trim.code", "Trim code found", "", "{:.0f}"),
    ("trim.vos_trimmed_uv", "Trimmed offset, magnitude", "uV", "{:.1f}"),
    ("trim.vos_trimmed_gain20_uv", "Trimmed offset, GAIN high, magnitude", "uV", "{:.1f}"),
    ("trim.covers", "Trim range covers the offset (1 yes)", "", "{:.0f}"),
)

# Figures that must move when the passives are swapped, to show that the swap reached the resistors
MOVED_BY_PASSIVES = {"op": "rz_gm6", "divider": "source_kohm"}


class CrossingError(Exception):
    pass


@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    commands: list = field(default_factory=list)
    netlist: str = ""
    folder: pathlib.Path | None = None
    error: str = ""


def log(message):
    print(f"crossings: {message}", flush=True)


def bench_key(bench, gain):
    """The key of a bench's runs at a level of GAIN."""
    if gain == 0:
        return bench
    if gain == 1:
        return f"{bench}_gain20"
    raise CrossingError(f"no runs at gain {gain!r}, only at 0 and 1")


def row_keys(rows):
    """Rows that hold at every corner, by the key and figure of the runs that they judge.

    A row set to a gain through at judges the runs at that gain. A row at its own supply or
    temperature is held at conditions that no crossing has, so it is left out.
    """
    keyed = {}
    for row in rows:
        if "corners" in row or row.get("stretch"):
            continue
        at = dict(row.get("at", {}))
        gains = at.pop("gain", 0)
        if at:
            continue
        bench, figure = row["figure"].split(".", 1)
        for gain in gains if isinstance(gains, list) else [gains]:
            keyed.setdefault(f"{bench_key(bench, gain)}.{figure}", []).append(row)
    return keyed


def configuration():
    """Rows that hold at every corner, the benches, and each locked corner's supply and temperature."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    rows = row_keys(limits.get("spec", []) + config.get("spec", []))
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    corners = {corner["name"]: corner for corner in limits["corner"]}
    missing = [plan.bench for plan in BENCHES if plan.bench not in benches]
    missing += [crossing.corner for crossing in CROSSINGS if crossing.corner not in corners]
    if missing:
        raise CrossingError(f"{CONFIG} has no bench or corner {missing[0]}")
    return rows, benches, corners


def run_name(crossing, gain, given=True):
    """The folder that signoff names for a run at the crossing's corner, gain and supply.

    A gain given on the command line is named as a float (gain_1.0), and a row's own gain as written
    in its at (gain_1).
    """
    name = crossing.corner
    if gain:
        name += f"_gain_{float(gain)}" if given else f"_gain_{gain}"
    if crossing.vdd is not None:
        name += f"_vdd_{crossing.vdd:g}"
    return name


def run_within(crossing, plan):
    """The run folder of a plan that the run of another plan already holds, as a row's own place."""
    folder = RUN_DIR / crossing.name / plan.within / "spec" / plan.bench / run_name(crossing, plan.gain, given=False)
    if not folder.is_dir():
        raise CrossingError(f"no run folder {folder}: the {plan.within} run did not run at gain {plan.gain}")
    try:
        netlist = report.netlist_kind(folder)
    except report.ReportError as error:
        raise CrossingError(str(error)) from None
    return folder, f"the run {folder.relative_to(ROOT)} of the {plan.within} command above", netlist


def run_signoff(crossing, plan, settings):
    """Run one bench at the crossing's locked corner and supply, and return its run folder."""
    if plan.within:
        return run_within(crossing, plan)
    if shutil.which("signoff") is None:
        raise CrossingError("signoff is not on PATH")
    bench = plan.bench
    out = RUN_DIR / crossing.name / plan.key
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "-j", str(SIM_JOBS), "--out",
               str(out.relative_to(ROOT))]
    if crossing.vdd is not None:
        command += ["--at", f"vdd={crossing.vdd:g}"]
    if plan.gain:
        command += ["--at", f"gain={plan.gain}"]
    if "command" in settings:
        command += ["--samples", "0"]
    if bench == "op":
        command.append("--schematic")
    log(f"({crossing.label}) {' '.join(command)}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CrossingError(f"{' '.join(command)} failed: {(done.stdout + done.stderr).strip()[-600:]}")
    # A row with its own supply adds runs at that supply to every corner, so take the run by name.
    folder = out / "spec" / bench / run_name(crossing, plan.gain)
    if not folder.is_dir():
        raise CrossingError(f"no run folder {folder}")
    try:
        netlist = "schematic" if bench == "op" else report.netlist_kind(folder)
    except report.ReportError as error:
        raise CrossingError(str(error)) from None
    return folder, " ".join(command), netlist


def swap_passives(text, res, cap, header=False):
    """A run deck with the res and cap model lines of its header moved to the levels given.

    The corner's levels are set twice in the header: the continuous parameter files hold the sheet
    resistance of res_high_po and the MIM capacitance, and the rescap files hold the rest. Both
    must move, or the poly resistors and Cc stay where they were. The title of a command's header
    names only the corner, so with header set the new levels are added to it.
    """
    lines = text.split("\n")
    found = {}
    for kind in ("res", "cap"):
        found[kind] = [(index, match[1]) for index, line in enumerate(lines) if line.startswith(".include")
                       for match in [re.search(rf"continuous/parameters_{kind}_(high|low)\.spice$", line)] if match]
    rescap = [(index, match[1], match[2], match[3] or "") for index, line in enumerate(lines) if line.startswith(".include")
              for match in [re.search(r"rescap/res_(high|low)__cap_(high|low)(__lin)?\.spice$", line)] if match]
    if len(found["res"]) != 1 or len(found["cap"]) != 1 or sorted(entry[3] for entry in rescap) != ["", "__lin"]:
        raise CrossingError("the header must include one res and one cap parameter file and both rescap files of one corner")
    old_res, old_cap = found["res"][0][1], found["cap"][0][1]
    if any((entry[1], entry[2]) != (old_res, old_cap) for entry in rescap):
        raise CrossingError("the header's rescap files and parameter files name different corners")
    if (old_res, old_cap) == (res, cap):
        raise CrossingError(f"the header already has res {res} and cap {cap}")

    # move every line
    for kind, level in (("res", res), ("cap", cap)):
        index, old = found[kind][0]
        lines[index] = lines[index].replace(f"parameters_{kind}_{old}.spice", f"parameters_{kind}_{level}.spice")
    for index, _, _, suffix in rescap:
        lines[index] = re.sub(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice$", f"rescap/res_{res}__cap_{cap}{suffix}.spice",
                              lines[index])
    if re.fullmatch(r"\* .*res \w+, cap \w+", lines[0]):
        lines[0] = re.sub(r"res \w+, cap \w+$", f"res {res}, cap {cap}", lines[0])
    elif header and lines[0].startswith("* "):
        lines[0] += f", res {res}, cap {cap}"
    else:
        raise CrossingError(f"unexpected title line {lines[0]!r}")
    return "\n".join(lines)


def spice_environment(run_folder):
    """The start-up file that signoff wrote for the run, so that ngspice runs in the same mode."""
    folder = run_folder.parents[2] / "spice"
    if not (folder / ".spiceinit").is_file():
        raise CrossingError(f"no start-up file in {folder}")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")


def passive_folder(folder, passives):
    """A fresh folder beside a run folder for its rerun with the passives swapped."""
    res, cap = passives
    target = folder.parent / f"{folder.name}_res_{res}_cap_{cap}"
    if target.exists():
        shutil.rmtree(target)
    target.mkdir()
    return target


def rerun_with_passives(folder, passives, settings):
    """Run a copy of a run folder's deck with the passives swapped, then the bench's post script."""
    res, cap = passives
    target = passive_folder(folder, passives)

    # copy only the deck and cells, so that no output of the first run is left to read
    (target / "run.sp").write_text(swap_passives((folder / "run.sp").read_text(), res, cap))
    shutil.copy(folder / "cells.spice", target / "cells.spice")
    environment = spice_environment(folder)

    # run ngspice as signoff does
    log(f"ngspice -b run.sp in {target.relative_to(ROOT)}")
    with open(target / "run.log", "w") as output:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=target, env=environment,
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise CrossingError(f"ngspice exited with {done.returncode} in {target}")
    command = f"ngspice -b run.sp on a copy of {folder.relative_to(ROOT)} with res {res} and cap {cap}"

    # run the post script on the new output
    if "post" in settings:
        with open(target / "post.log", "w") as output:
            done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", settings["post"]], cwd=ROOT,
                                  env=dict(environment, SIGNOFF_DIR=str(target)), stdout=output, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise CrossingError(f"the post script of bench {settings['name']} failed in {target}")
        command += f", then {settings['post']}"
    return target, command


def rerun_command_with_passives(folder, passives, settings, crossing, corner):
    """Run a command bench again on a copy of its header with the passives swapped, and its netlist.

    The environment is the one that signoff gives a command, rebuilt from the locked corner, with no
    seed because the crossings run without mismatch.
    """
    res, cap = passives
    target = passive_folder(folder, passives)
    (target / "header.spice").write_text(swap_passives((folder / "header.spice").read_text(), res, cap, header=True))
    shutil.copy(folder / "cells.spice", target / "cells.spice")

    # rebuild the command's environment
    environment = {key: value for key, value in spice_environment(folder).items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(target / "header.spice"), SIGNOFF_NETLIST=str(target / "cells.spice"),
                       SIGNOFF_DIR=str(target), SIGNOFF_CORNER=crossing.name, SIGNOFF_PROCESS=corner["process"],
                       SIGNOFF_VDD=f"{crossing.vdd or corner['vdd']:g}", SIGNOFF_TEMP=f"{corner['temp']:g}")
    for name, value in corner.get("params", {}).items():
        environment[f"SIGNOFF_{name.upper()}"] = f"{value:g}"

    # run the command as signoff does
    log(f"{settings['command']} in {target.relative_to(ROOT)}")
    with open(target / "command.log", "w") as output:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", settings["command"]], cwd=ROOT,
                              env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise CrossingError(f"{settings['command']} exited with {done.returncode} in {target}")
    return target, (f"{settings['command']} on a copy of the header of {folder.relative_to(ROOT)} "
                    f"with res {res} and cap {cap}")


def read_figures(folder, names, temperature, output="run.log", spice_log="run.log"):
    """The figures that a run printed, each exactly once, from logs with no error at the right temperature.

    A deck prints to its ngspice log. A command prints to its own output and keeps ngspice's log apart.
    """
    logs = dict.fromkeys([spice_log, output])
    for name in logs:
        logs[name] = (folder / name).read_text(errors="replace")
        errors = [line.strip() for line in logs[name].splitlines() if ERROR.search(line)]
        if errors:
            raise CrossingError(f"{folder}/{name}: {errors[0]}")
    if FAILED_MEASURE.search(logs[spice_log]):
        raise CrossingError(f"{folder}/{spice_log}: a measure failed")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", logs[spice_log])}
    if not temperatures or any(abs(value - temperature) > 0.01 for value in temperatures):
        raise CrossingError(f"{folder}/{spice_log}: ran at {sorted(temperatures)} C, not {temperature} C")
    text = "\n".join(logs.values())
    if (folder / "post.log").is_file():
        text += "\n" + (folder / "post.log").read_text(errors="replace")
    figures = {}
    for name in names:
        found = [float(value) for key, value in FIGURE_LINE.findall(text) if key.lower() == name]
        if len(found) != 1:
            raise CrossingError(f"{folder}: {name} printed {len(found)} times, expected once")
        figures[name] = found[0]
    return figures


def op_figures(folder):
    """Least margins at rest and at both peaks, Rz gm6, and the mirror's VSD for the trim DAC."""
    points, product = oppoint.read_log(folder / "run.log")
    least = oppoint.least_margins(points)
    figures = {"rz_gm6": product}
    for side, key in ((0, "rest"), (-1, "low"), (1, "high")):
        figures[f"margin_{key}"], figures[f"device_{key}"] = least[side]
    mirror = [row for row in points[0][1] if row[0] == "xdut.xcore.xota.xm3"]
    if len(mirror) != 1:
        raise CrossingError(f"{folder}: no mirror device xm3 in the op log")
    figures["vsd3"] = mirror[0][4]
    return figures


def trimdac_sweep(crossing, op_run, supply):
    """The trim DAC's code sweep under the op run's header, with X and A at the mirror's level."""
    header = (op_run.folder / "run.sp").read_text().split("\n.include cells.spice", 1)
    if len(header) != 2:
        raise CrossingError(f"no cells line in {op_run.folder / 'run.sp'}")
    level = supply - op_run.figures["vsd3"]
    folder = RUN_DIR / crossing.name / "trimdac"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cells = [ROOT / "spice" / "mautrim_bias.spice", ROOT / "spice" / "mautrim_trimdac.spice"]
    deck = [header[0], f".param vx={level:.4f}", *(f".include {path}" for path in [*cells, CASE]), ".end", ""]
    (folder / "codes.sp").write_text("\n".join(deck))

    log(f"({crossing.label}) trim DAC code sweep, X and A at {level:.3f} V")
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "codes.sp"], cwd=folder,
                          env=spice_environment(op_run.folder), capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "codes.log").write_text(output)
    if done.returncode != 0:
        raise CrossingError(f"ngspice exited with {done.returncode} in {folder}")
    try:
        rows = parse_sweep(output)
    except SweepError as error:
        raise CrossingError(f"{folder}/codes.log: {error}") from None

    # judge the sweep as the code-sweep test does, and keep the reason of a miss
    command = (f"tests/cases/trimdac_codes.sp under the header of {op_run.folder.relative_to(ROOT)}/run.sp, "
               f"vx = {level:.3f} V")
    span = (rows[-1][1] - rows[-1][2]) - (rows[0][1] - rows[0][2])
    figures = {"unit_na": span / (2 * (len(rows) - 1)) * 1e9, "sweep": "passes"}
    try:
        check_sweep(rows, window=False)
    except SweepError as failure:
        figures["sweep"] = f"missed: {failure}"
    return figures, [command]


def bench_figures(plan, folder, temperature):
    """The figures of one run."""
    if plan.bench == "op":
        return op_figures(folder)
    return read_figures(folder, plan.figures, temperature, plan.output, plan.spice_log)


def run_bench(crossing, plan, settings, corner):
    run = Run()
    try:
        folder, command, run.netlist = run_signoff(crossing, plan, settings)
        run.commands.append(command)
        base = folder
        if crossing.passives and "command" in settings:
            folder, command = rerun_command_with_passives(folder, crossing.passives, settings, crossing, corner)
            run.commands.append(command)
        elif crossing.passives:
            folder, command = rerun_with_passives(folder, crossing.passives, settings)
            run.commands.append(command)
        run.folder = folder
        run.figures = bench_figures(plan, folder, corner["temp"])

        # check that the swap reached the resistors
        moved = MOVED_BY_PASSIVES.get(plan.bench)
        if crossing.passives and moved and bench_figures(plan, base, corner["temp"])[moved] == run.figures[moved]:
            raise CrossingError(f"{moved} did not move when res and cap were swapped")
    except (CrossingError, oppoint.OpError, OSError) as error:
        run.error = str(error)
        log(f"({crossing.label}) {plan.key} could not run: {error}")
        return run
    shown = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}" for key, value in run.figures.items())
    log(f"({crossing.label}) {plan.key}: {shown}")
    return run


def run_crossing(crossing, plans, benches, corners, jobs=PARALLEL_RUNS):
    corner = corners[crossing.corner]
    keys = {plan.key for plan in plans}
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        # run the plans of their own first, then those read from within them
        for stage in ([plan for plan in plans if not plan.within], [plan for plan in plans if plan.within]):
            futures = {}
            for plan in stage:
                if plan.within and plan.within not in keys:
                    runs[plan.key] = Run(error=f"it is read from the {plan.within} run, which was not chosen")
                    log(f"({crossing.label}) {plan.key} could not run: {runs[plan.key].error}")
                elif plan.within and runs[plan.within].error:
                    runs[plan.key] = Run(error=f"the {plan.within} run that holds it failed")
                    log(f"({crossing.label}) {plan.key} could not run: {runs[plan.key].error}")
                else:
                    futures[plan.key] = pool.submit(run_bench, crossing, plan, benches[plan.bench], corner)
            runs.update({key: future.result() for key, future in futures.items()})

    # sweep the trim DAC under the op run's header
    if "op" not in runs:
        log(f"({crossing.label}) trimdac: not run, because it needs the op run, which was not chosen")
        return runs
    runs["trimdac"] = Run(netlist="schematic")
    if runs["op"].error:
        runs["trimdac"].error = "the op run failed, so there is no header or mirror level"
    else:
        try:
            runs["trimdac"].figures, runs["trimdac"].commands = trimdac_sweep(crossing, runs["op"], crossing.vdd or corner["vdd"])
        except CrossingError as error:
            runs["trimdac"].error = str(error)
    trimdac = runs["trimdac"]
    log(f"({crossing.label}) trimdac: " + (trimdac.error or f"unit {trimdac.figures['unit_na']:.2f} nA, sweep {trimdac.figures['sweep']}"))
    return runs


def limit_text(key, rows):
    """The figure's rows and the plan's budget, in words."""
    limits = []
    for row in rows.get(key, []):
        words = [f"at least {row['min']:g}"] if "min" in row else []
        words += [f"at most {row['max']:g}"] if "max" in row else []
        limits.append(f"{', '.join(words)} (row {row['name']})")
    if key in PLAN:
        kind, bound = PLAN[key]
        limits.append(f"{'at least' if kind == 'min' else 'at most'} {bound:g} (plan)")
    return "; ".join(limits)


def meets(key, value, rows):
    bounds = [(row.get("min", -math.inf), row.get("max", math.inf)) for row in rows.get(key, [])]
    if key in PLAN:
        kind, bound = PLAN[key]
        bounds.append((bound, math.inf) if kind == "min" else (-math.inf, bound))
    return all(low <= value <= high for low, high in bounds)


def write_report(results, rows, revision):
    """Write the report and return the list of misses and runs that failed."""
    problems = []
    lines = [
        "# Crossing runs",
        "",
        f"Generated by mautrim/crossings.py (`make crossings`) on revision {revision}. Do not edit.",
        "",
        "## Figures",
        "",
        "A figure marked (missed) misses its row or the plan's budget. The netlist of each bench is in the "
        "table of commands.",
        "",
        "| figure | unit | limit | " + " | ".join(f"({crossing.label}) {crossing.name}" for crossing in CROSSINGS) + " |",
        "|---|---|---|" + "---|" * len(CROSSINGS),
    ]
    for key, words, unit, form in SHOWN:
        bench, name = key.split(".")
        limit, cells = limit_text(key, rows), []
        for crossing in CROSSINGS:
            run = results[crossing.name][bench]
            if run.error:
                cells.append("could not run")
                continue
            value = run.figures[name]
            cell = form.format(value)
            if name.startswith("margin_"):
                cell += f" ({run.figures['device_' + name.split('_')[1]]})"
            if isinstance(value, float):
                if not meets(key, value, rows):
                    cell += " (missed)"
                    problems.append(f"({crossing.label}) {words}: {form.format(value)} {unit}, {limit}")
            elif value != "passes":
                problems.append(f"({crossing.label}) {words}: {value}")
            cells.append(cell)
        lines.append(f"| {words} | {unit} | {limit} | " + " | ".join(cells) + " |")

    lines += ["", "## Commands", ""]
    for crossing in CROSSINGS:
        lines += [f"### ({crossing.label}) {crossing.about}", "", "| bench | netlist | run |", "|---|---|---|"]
        for bench, run in results[crossing.name].items():
            if run.error:
                problems.append(f"({crossing.label}) {bench} could not run: {run.error}")
                lines.append(f"| {bench} | | could not run: {run.error} |")
            else:
                lines.append(f"| {bench} | {run.netlist} | " + "; ".join(f"`{command}`" for command in run.commands) + " |")
        lines.append("")
    REPORT.write_text("\n".join(lines))
    log(f"wrote {REPORT.relative_to(ROOT)}")
    return problems


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mautrim.crossings")
    parser.add_argument("--only", help="run only these crossings, by letter (for example ac)")
    parser.add_argument("--bench", help="run only these benches or runs, with commas between them "
                                        f"(of {', '.join(plan.key for plan in BENCHES)}); a bench's name selects both gains")
    parser.add_argument("-j", "--jobs", type=int, default=PARALLEL_RUNS,
                        help=f"simulations at once (default {PARALLEL_RUNS})")
    arguments = parser.parse_args(argv)
    try:
        rows, benches, corners = configuration()
        chosen = [crossing for crossing in CROSSINGS if not arguments.only or crossing.label in arguments.only]
        plans = BENCHES
        if arguments.bench:
            names = set(arguments.bench.split(","))
            plans = tuple(plan for plan in BENCHES if plan.key in names or plan.bench in names)
            unknown = names - {plan.key for plan in BENCHES} - {plan.bench for plan in BENCHES}
            if unknown:
                raise CrossingError(f"no bench or run {sorted(unknown)[0]}")
        name = revision()
        for crossing in chosen:
            log(f"({crossing.label}) {crossing.about}")

        # run the crossings side by side, because each ends on one long THD transient
        with concurrent.futures.ThreadPoolExecutor(max_workers=CROSSINGS_TOGETHER) as pool:
            futures = {crossing.name: pool.submit(run_crossing, crossing, plans, benches, corners, arguments.jobs)
                       for crossing in chosen}
            results = {crossing_name: future.result() for crossing_name, future in futures.items()}
        if len(chosen) != len(CROSSINGS) or len(plans) != len(BENCHES):
            log("a partial run writes no report")
            return 0 if all(not run.error for runs in results.values() for run in runs.values()) else 1
        problems = write_report(results, rows, name)
    except CrossingError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        log(f"MISSED {problem}")
    log("every crossing met its rows and budgets" if not problems else f"{len(problems)} misses or failed runs")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
