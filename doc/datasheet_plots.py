"""Datasheet curves"""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mautrim import characterize, measure, model  # noqa: E402
from mautrim.model_bench import FIT_FILE  # noqa: E402
from mautrim.report import ReportError  # noqa: E402
from mautrim.trim import CODE_MAX, CODE_MIN  # noqa: E402

CONFIG = "signoff/mautrim.toml"
RUNS = ROOT / "build" / "datasheet"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LOOP_CORNERS = ("tt", "ss_hot", "ff_hot")
SWING_CORNERS = ("tt", "ss_cold", "ss_hot")
SWING_AMPLITUDES_VPP = {0: (1.15, 1.2, 1.25, 1.3), 1: (1.1, 1.15, 1.2, 1.25)}
THD_ROWS = ("thd", "thd_ff_hot_1v62", "thd_gain20")
# A run that forces GAIN holds the gain rows of the other level to the wrong gain, and they miss.
GAIN_ROWS = ("gain_tt", "gain", "gain20")

# figures of the characterisation benches, by bench, as the datasheet gives them
CHARACTERISTICS = {
    "kick": ("settle_us", "kick_high_us", "kick_low_us"),
    "slew": ("slew_up_vus", "slew_down_vus", "step_up_vus", "step_down_vus"),
    "rejection": ("psrr_vdd_1k_db", "psrr_vdd_100k_db", "psrr_vss_1k_db", "psrr_vss_100k_db", "cmrr_1k_db",
                  "cmrr_100k_db"),
    "common_mode": ("cm_low_v", "cm_high_v"),
}
OUTPUT_AMPLITUDES_VPP = (0.2, 0.5, 1.0, 1.2, 1.4, 1.6)
SIZE_IN = (6.0, 3.6)
DPI = 100
RUNS_TOGETHER = 4
KICK_GAINS = (0, 1)
KICK_SPAN_US = 5.0
KICK_LIMIT_US = 3.0


class PlotError(Exception):
    pass


def log(message):
    print(f"datasheet_plots: {message}", flush=True)


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"cannot read the revision: {error}") from None
    return commit + (" with local changes" if dirty else "")


def simulate(name, benches, corners, jobs, extra=(), may_miss=()):
    """Run benches through signoff sim into build/datasheet/NAME; a failed run stops the plots.

    signoff sim exits 1 when a row is missed. A run is kept only when every row it prints is met or
    measured, apart from misses of the rows named in may_miss, which are printed.
    """
    folder = RUNS / name
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--out", str(folder),
               "-j", str(jobs), *extra]
    log("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (RUNS / f"{name}.log").write_text(output)
    statuses = re.findall(r"^row (\S+), (\w+)\b", output, re.MULTILINE)
    unexpected = [f"{row} {status}" for row, status in statuses
                  if status not in ("met", "measured") and not (status == "missed" and row in may_miss)]
    tolerated = (result.returncode == 1 and not unexpected
                 and any(status == "missed" for _, status in statuses))
    if result.returncode != 0 and not tolerated:
        raise PlotError(f"{' '.join(command)} exited {result.returncode} ({', '.join(unexpected) or 'no row missed'}); "
                        f"see build/datasheet/{name}.log")
    for line in re.findall(r"^row \S+, missed\b.*$", output, re.MULTILINE):
        log(f"note: {line}")
    return folder


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise PlotError(f"missing {path.relative_to(ROOT)}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path.relative_to(ROOT)} holds no data")
    names = lines[0]
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError as error:
        raise PlotError(f"{path.relative_to(ROOT)}: {error}") from None
    if any(len(row) != len(names) for row in rows):
        raise PlotError(f"{path.relative_to(ROOT)} has rows of unequal length")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def read_values(folder):
    """Rows of a run's values.csv as (row, where, value)."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"missing {path.relative_to(ROOT)}")
    try:
        with open(path) as table:
            return [(entry["row"], entry["where"], float(entry["value"])) for entry in csv.DictReader(table)]
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path.relative_to(ROOT)}: {error!r}") from None


def save(figure, name, source):
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / f"{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"Generated by doc/datasheet_plots.py from {source}"})
    plt.close(figure)
    log(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


# curves

def plot_loop(folder, source):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(SIZE_IN[0], 4.4))
    for corner in LOOP_CORNERS:
        data = read_columns(folder / "spec" / "loop" / corner / "loop_gain.txt")
        gain_axes.semilogx(data["frequency"], data["gain_db"], label=corner)
        phase_axes.semilogx(data["frequency"], data["phase_deg"], label=corner)
    gain_axes.axhline(0, color="grey", linewidth=0.6)
    phase_axes.axhline(-180 + 55, color="grey", linewidth=0.6, linestyle="--")
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_ylim(-40, 80)
    phase_axes.set_ylim(-270, 10)
    gain_axes.legend(fontsize=8)
    gain_axes.grid(True, which="both", linewidth=0.3)
    phase_axes.grid(True, which="both", linewidth=0.3)
    gain_axes.set_title("Unity-gain loop, 2 pF, extracted leaves", fontsize=10)
    save(figure, "loop_gain", source)


def plot_noise(folder, source, parameters):
    data = read_columns(folder / "spec" / "noise" / "tt" / "noise_density.txt")
    figure, axes = plt.subplots(figsize=SIZE_IN)
    density_nv = [value * 1e9 for value in data["inoise_spectrum"]]
    axes.loglog(data["frequency"], density_nv, label="transistors, .noise")
    modelled = model.noise_density(parameters, data["frequency"]) * 1e9
    axes.loglog(data["frequency"], modelled, linestyle="--", label="model, white floor and flicker corner")
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Input-referred noise density at tt, 1 kOhm source", fontsize=10)
    save(figure, "noise_density", source)


def plot_thd(folder, source, parameters):
    points = {"1.8": [], "1.62": [], "gain 20": []}
    for row, where, value in read_values(folder):
        if row not in ("thd", "thd_ff_hot_1v62", "thd_gain20"):
            continue
        found = re.search(r"output_vpp=(\S+)", where)
        if not found:
            raise PlotError(f"THD row {row} at {where!r} names no output amplitude")
        series = "gain 20" if row == "thd_gain20" else "1.62" if "vdd=1.62" in where else "1.8"
        points[series].append((float(found[1]), value))
    for series, found in points.items():
        if len(found) != len(OUTPUT_AMPLITUDES_VPP):
            raise PlotError(f"expected {len(OUTPUT_AMPLITUDES_VPP)} THD points for {series}, found {len(found)}")
        found.sort()

    # draw the model up to the last transistor amplitude, which its fits must hold
    figure, axes = plt.subplots(figsize=SIZE_IN)
    amplitudes = [0.1 + 0.05 * index for index in range(round((OUTPUT_AMPLITUDES_VPP[-1] - 0.1) / 0.05) + 1)]
    for gain, color in zip(model.GAINS, ("C0", "C2")):
        curve = model.thd_against_amplitude(parameters, amplitudes, gain=gain)
        level = "low" if gain == model.GAINS[0] else "high"
        axes.plot(amplitudes, [point["thd_db"] for point in curve], color=color, label=f"model, THD, GAIN {level}, 1.8 V")
        axes.plot(amplitudes, [point["hd2_db"] for point in curve], color=color, linewidth=0.7, linestyle="--",
                  label=f"model, HD2, GAIN {level}")
        axes.plot(amplitudes, [point["hd3_db"] for point in curve], color=color, linewidth=0.7, linestyle=":",
                  label=f"model, HD3, GAIN {level}")
    markers = (("1.8", "o", "C0", "transistors, GAIN low, 1.8 V"), ("1.62", "s", "C1", "transistors, GAIN low, 1.62 V"),
               ("gain 20", "^", "C2", "transistors, GAIN high, 1.8 V"))
    for series, marker, color, label in markers:
        axes.plot([point[0] for point in points[series]], [point[1] for point in points[series]], marker,
                  color=color, linestyle="none", label=label)
    axes.axhline(-60, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("output amplitude (Vpp), centred at 0.9 V")
    axes.set_ylabel("THD (dB)")
    axes.set_ylim(-125, -25)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="upper left", ncol=2)
    axes.set_title("THD at 10 kHz, 2 pF, tt process at 27 C", fontsize=10)
    save(figure, "thd_amplitude", source)


def plot_codes(folder, source, parameters):
    path = folder / "spec" / "codes" / "tt" / "codes.csv"
    if not path.is_file():
        raise PlotError(f"missing {path.relative_to(ROOT)}")
    try:
        with open(path) as table:
            rows = [(int(entry["code"]), float(entry["offset_uv"])) for entry in csv.DictReader(table)]
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path.relative_to(ROOT)}: {error!r}") from None
    codes = [row[0] for row in rows]
    if codes != list(range(CODE_MIN, CODE_MAX + 1)):
        raise PlotError(f"{path.relative_to(ROOT)} does not hold every code from {CODE_MIN} to {CODE_MAX} once")
    measured = [row[1] for row in rows]
    modelled = [offset * 1e6 for offset in model.offset_against_code(parameters, codes)]

    # offset, then the model's error below it
    figure, (offset_axes, error_axes) = plt.subplots(2, 1, sharex=True, figsize=(SIZE_IN[0], 4.4),
                                                     gridspec_kw={"height_ratios": (2, 1)})
    offset_axes.plot(codes, [value / 1e3 for value in measured], ".", label="transistors, no mismatch")
    offset_axes.plot(codes, [value / 1e3 for value in modelled], linewidth=0.8, label="model")
    error_axes.plot(codes, [model_value - value for model_value, value in zip(modelled, measured)], ".-",
                    linewidth=0.5, markersize=3)
    offset_axes.set_ylabel("input offset (mV)")
    error_axes.set_ylabel("model error (uV)")
    error_axes.set_xlabel("trim code")
    offset_axes.grid(True, linewidth=0.3)
    error_axes.grid(True, linewidth=0.3)
    offset_axes.legend(fontsize=8)
    offset_axes.set_title("Input offset against trim code, inputs shorted, tt", fontsize=10)
    save(figure, "offset_codes", source)


def plot_samples(folder, source, yield_text):
    untrimmed = {}
    trimmed = {}
    for row, where, value in read_values(folder):
        if row == "offset_untrimmed":
            untrimmed[where] = value
        elif row == "offset_trimmed":
            trimmed[where] = value
    if not untrimmed or untrimmed.keys() != trimmed.keys():
        raise PlotError("the trim run holds no samples, or unmatched ones")
    samples = sorted(untrimmed, key=lambda where: int(where.split()[-1]))
    figure, axes = plt.subplots(figsize=SIZE_IN)
    numbers = [int(where.split()[-1]) for where in samples]
    axes.plot(numbers, [untrimmed[where] for where in samples], "o", markersize=4, label="untrimmed (code 0)")
    axes.plot(numbers, [trimmed[where] for where in samples], "s", markersize=4, label="trimmed, magnitude")
    for limit in (model.OFFSET_LIMIT_UV, -model.OFFSET_LIMIT_UV):
        axes.axhline(limit, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("input offset (uV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    title = f"Offset of {len(samples)} mismatch samples at tt, extracted leaves"
    if yield_text:
        title += f"\n{yield_text}"
    axes.set_title(title, fontsize=10)
    save(figure, "offset_samples", source)


def plot_kick(folder, source):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for gain in KICK_GAINS:
        path = folder / "spec" / "kick" / f"tt_gain_{gain:.1f}" / "kick_wave.txt"
        data = read_columns(path)
        try:
            wave = measure.KickWave(*(np.array(data[name]) for name in measure.KICK_COLUMNS))
            found = measure.kicks(wave)
        except (KeyError, measure.MeasurementError) as error:
            raise PlotError(f"{path.relative_to(ROOT)}: {error}") from None

        # error of the capacitor against its final value, from each join
        for entry in found:
            after = (wave.time >= entry.join) & (wave.time <= entry.join + KICK_SPAN_US * 1e-6)
            axes.semilogy((wave.time[after] - entry.join) * 1e6, np.abs(wave.sample[after] - entry.final) * 1e3,
                          color="C0" if entry.above_vref else "C1", linestyle="-" if gain == 0 else "--",
                          linewidth=1.0,
                          label=f"gain {10 * (1 + gain)}, OUT {entry.final:.1f} V, {entry.settle_us:.2f} us")
    axes.axhline(measure.KICK_BAND * 1e3, color="grey", linewidth=0.8, linestyle="--", label="0.22 mV band")
    axes.axvline(KICK_LIMIT_US, color="grey", linewidth=0.6, linestyle="-.", label=f"{KICK_LIMIT_US:g} us limit")
    axes.set_xlim(0, KICK_SPAN_US)
    axes.set_ylim(1e-3, 1e3)
    axes.set_xlabel("time after the join (us)")
    axes.set_ylabel("|V(sample) - final| (mV)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Kick of a 2 pF sampling capacitor from VREF through 200 Ohm at tt", fontsize=10)
    save(figure, "kick_settling", source)


FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(?=\s|$)", re.MULTILINE | re.IGNORECASE)
RUN_FOLDER = re.compile(r"^(" + "|".join(CORNERS) + r")_gain_([01])\.0$")


def read_figures(folder, bench):
    """Figures that each run of a bench printed, keyed by (corner, gain level), from its logs."""
    found = {}
    runs = folder / "spec" / bench
    if not runs.is_dir():
        raise PlotError(f"missing {runs.relative_to(ROOT)}")
    for run in sorted(runs.iterdir()):
        place = RUN_FOLDER.match(run.name)
        if not place:
            raise PlotError(f"{run.relative_to(ROOT)} is not a run at a corner and a GAIN level")
        figures = {}
        for log in ("run.log", "post.log"):
            if (run / log).is_file():
                figures.update({name: float(value) for name, value in FIGURE.findall((run / log).read_text())})
        found[(place[1], int(place[2]))] = figures
    return found


def characteristics(folder, bench, names):
    """Rows of minimum, tt and maximum over the corners of each figure at each GAIN level."""
    figures = read_figures(folder, bench)
    rows = []
    for level in (0, 1):
        for name in names:
            values = {corner: figures.get((corner, level), {}).get(name) for corner in CORNERS}
            missing = [corner for corner, value in values.items() if value is None]
            if missing:
                raise PlotError(f"{bench} printed no {name} at GAIN {level} at {', '.join(missing)}")
            worst = {"min": min(values, key=values.get), "max": max(values, key=values.get)}
            rows.append(f"| {name} | {10 * (1 + level)} | {values[worst['min']]:.4g} ({worst['min']}) | "
                        f"{values['tt']:.4g} | {values[worst['max']]:.4g} ({worst['max']}) |")
    return rows


def swing_rows(folders):
    """Output amplitude at -60 dB THD at 1.62 V for each corner and GAIN level of the swing runs."""
    try:
        groups = characterize.gather_thd_points(folders)
        rows = []
        for group, known in sorted(groups.items()):
            found = characterize.swing_at_limit([(vpp, thd_db) for vpp, (thd_db, _) in known.items()])
            rows.append(f"| swing_vpp | {group} | {found.vpp:.4f} | {found.below[1]:.2f} dB at {found.below[0]:g} Vpp, "
                        f"{found.above[1]:.2f} dB at {found.above[0]:g} Vpp |")
    except (measure.MeasurementError, ReportError) as error:
        raise PlotError(f"output swing: {error}") from None
    return rows


def write_characteristics(source):
    """The datasheet's characterisation figures, written to build/datasheet/characteristics.md."""
    lines = [f"# Characteristics from {source}", "", "| figure | gain | min | tt | max |", "|---|---|---|---|---|"]
    for bench, names in CHARACTERISTICS.items():
        lines += characteristics(RUNS / bench, bench, names)
    lines += ["", "| figure | place | Vpp | bracket |", "|---|---|---|---|"]
    lines += swing_rows([RUNS / f"swing_gain{level}" for level in SWING_AMPLITUDES_VPP])
    path = RUNS / "characteristics.md"
    path.write_text("\n".join(lines) + "\n")
    for line in lines:
        log(line)
    log(f"wrote {path.relative_to(ROOT)}")


def model_parameters(folder):
    path = folder / "spec" / "model" / "tt" / FIT_FILE
    if not path.is_file():
        raise PlotError(f"missing {path.relative_to(ROOT)}")
    return model.Fit.load(path)


def yield_summary(fit):
    population = model.trim_population(fit)
    return (f"model: {100 * population['yield']:.2f} % of {population['draws']} parts within "
            f"{model.OFFSET_LIMIT_UV:g} uV, "
            f"{population['uncovered']} uncovered")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet_plots.py")
    parser.add_argument("--plots-only", action="store_true", help="plot the runs already in build/datasheet")
    parser.add_argument("-j", "--jobs", type=int, default=8, help="cores for the signoff sim runs together (default 8)")
    arguments = parser.parse_args(argv)

    try:
        RUNS.mkdir(parents=True, exist_ok=True)
        stamp = RUNS / "revision.txt"
        if not arguments.plots_only:
            stamp.unlink(missing_ok=True)
            current = revision()
            amplitudes = ",".join(f"{vpp:g}" for vpp in OUTPUT_AMPLITUDES_VPP)
            # The THD bench also runs its 1.62 V row at each amplitude, which clips at the largest ones,
            # and its gain-20 rows, whose THD row may miss there too.
            runs = [
                ("thd", ["thd"], ["tt"], ["--at", f"output_vpp={amplitudes}"], ("thd_ff_hot_1v62", "thd_gain20")),
                ("loop", ["loop"], LOOP_CORNERS, [], ()),
                ("noise", ["noise"], ["tt"], [], ()),
                ("codes", ["codes"], ["tt"], [], ()),
                ("model", ["model"], ["tt"], [], ()),
                ("trim", ["trim"], ["tt"], [], ()),
            ]
            # The kick row holds at both gains today, so a miss at a gain of 20 stops the plots too.
            runs += [(bench, [bench], CORNERS, ["--at", "gain=0,1"], ()) for bench in CHARACTERISTICS]
            # THD at 1.62 V about the -60 dB crossing of each gain, where the THD rows miss by design
            runs += [(f"swing_gain{level}", ["thd"], SWING_CORNERS,
                      ["--at", "vdd=1.62", "--at", "output_vpp=" + ",".join(f"{vpp:g}" for vpp in found),
                       "--at", f"gain={level}"], THD_ROWS + GAIN_ROWS)
                     for level, found in SWING_AMPLITUDES_VPP.items()]
            runs.sort(key=lambda run: run[0] not in ("thd", "swing_gain0", "swing_gain1"))

            # run the benches side by side, sharing the cores
            with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_TOGETHER) as pool:
                futures = [pool.submit(simulate, name, benches, corners, max(1, arguments.jobs // RUNS_TOGETHER),
                                       extra, may_miss)
                           for name, benches, corners, extra, may_miss in runs]
                for future in futures:
                    future.result()
            stamp.write_text(current + "\n")
        if not stamp.is_file():
            raise PlotError("no runs in build/datasheet; run without --plots-only first")
        source = f"signoff sim runs on revision {stamp.read_text().strip()} (make datasheet-plots)"

        # draw each curve
        parameters = model_parameters(RUNS / "model")
        plot_loop(RUNS / "loop", source)
        plot_noise(RUNS / "noise", source, parameters)
        plot_thd(RUNS / "thd", source, parameters)
        plot_codes(RUNS / "codes", source, parameters)
        plot_samples(RUNS / "trim", source, yield_summary(parameters))
        plot_kick(RUNS / "kick", source)
        write_characteristics(source)
    except (PlotError, model.ModelError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
