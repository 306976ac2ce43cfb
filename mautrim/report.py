"""Results tables for the README"""

import argparse
import csv
import json
import pathlib
import re
import statistics
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
ROWS = (
    ("dc_gain", "Open-loop DC gain", "dB", "at least 62", "{:.1f}"),
    ("ugb", "Unity-gain bandwidth, 2 pF", "MHz", "at least 7", "{:.2f}"),
    ("phase_margin", "Phase margin, unity gain, 2 pF", "deg", "at least 55", "{:.1f}"),
    ("gain_margin", "Gain margin, unity gain, 2 pF (own row)", "dB", "at least 10", "{:.1f}"),
    ("thd", "THD, 1.0 Vpp at 10 kHz", "dB", "at most -60", "{:.1f}"),
    ("gain", "Closed-loop gain at 10 kHz", "V/V", "9.8 to 10.2", "{:.4f}"),
    ("noise", "Input noise, 10 Hz to 100 kHz", "uVrms", "at most 40", "{:.2f}"),
    ("supply_current", "Supply current", "uA", "at most 200", "{:.1f}"),
    ("powerup_settle", "V(OUT) - V(VREF) after power-up", "mV", "at most 50", "{:.2f}"),
    ("kick", "Sampling capacitor within 0.22 mV after its kick, slower level (own row)", "us", "at most 3", "{:.2f}"),
)

# rows of the second gain: each on the bench of its gain-10 row with GAIN high, then the switch bench
GAIN20_ROWS = (
    ("gain20", "Closed-loop gain at 10 kHz, GAIN high", "V/V", "19.6 to 20.4", "{:.4f}", " gain=1"),
    ("thd_gain20", "THD, 1.0 Vpp at 10 kHz, GAIN high", "dB", "at most -60", "{:.1f}", " gain=1"),
    ("noise_gain20", "Input noise, 10 Hz to 100 kHz, GAIN high", "uVrms", "at most 40", "{:.2f}", " gain=1"),
    ("switch", "OUT within 1 mV after GAIN toggles, slower way", "us", "at most 5", "{:.2f}", ""),
    ("switch_gain10", "DC closed-loop gain, GAIN low", "V/V", "9.8 to 10.2", "{:.4f}", ""),
    ("switch_gain20", "DC closed-loop gain, GAIN high", "V/V", "19.6 to 20.4", "{:.4f}", ""),
)

CROSSING_ROWS = (
    ("thd_ff_hot_1v62", "THD, 1.0 Vpp at 10 kHz", "dB", "at most -70 (plan)", "{:.1f}"),
    ("phase_margin_ff_hot_1v62", "Phase margin, unity gain, 2 pF", "deg", "at least 55", "{:.1f}"),
)
CROSSING = "ff_hot vdd=1.62"


BENCH_OF_ROW = {"dc_gain": "loop", "ugb": "loop", "phase_margin": "loop", "gain_margin": "loop", "thd": "thd", "gain": "thd", "noise": "noise",
                "supply_current": "supply", "powerup_settle": "supply", "thd_ff_hot_1v62": "thd",
                "phase_margin_ff_hot_1v62": "loop", "gain20": "thd", "thd_gain20": "thd", "noise_gain20": "noise",
                "switch": "switch", "switch_gain10": "switch", "switch_gain20": "switch", "kick": "kick"}
LEAVES = {"mautrim_core": "core", "mautrim_trimdac": "DAC", "mautrim_divider": "divider"}


class ReportError(Exception):
    pass


def netlist_kind(run_folder):
    """The netlist of one run, from the cells that signoff wrote for it and the deck or levels it ran.

    "extracted leaves" when the core, the trim DAC and the divider were all extracted, "extracted
    core" (or another list) when some were, and "schematic" when none was, which the sign-off's own
    table calls a run that holds any schematic leaf. ", drawn routing" follows when the run's top
    level carried the drawn top's routing between the leaves. "flat extracted macro" names a run of
    the drawn top extracted whole.
    """
    cells = run_folder / "cells.spice"
    if not cells.is_file():
        raise ReportError(f"no {cells}: cannot tell whether the run was schematic or extracted")
    text = cells.read_text()
    if re.search(r"(?m)^\* mautrim, extracted\b", text):
        return "flat extracted macro"
    if not re.search(r"(?im)^\.subckt\s+mautrim_core\b", text):
        raise ReportError(f"{cells} holds no mautrim_core")
    extracted = [name for cell, name in LEAVES.items() if re.search(rf"(?m)^\* {cell}, extracted\b", text)]
    if len(extracted) == len(LEAVES):
        kind = "extracted leaves"
    else:
        kind = "extracted " + " and ".join(extracted) if extracted else "schematic"
    return kind + ", drawn routing" if routed(run_folder) else kind


def routed(run_folder):
    """Whether the run's deck, or the levels that its command wrote, held the drawn top's routing."""
    for name in ("run.sp", "levels.spice"):
        path = run_folder / name
        if path.is_file() and re.search(r"(?im)^\.subckt\s+mautrim_routing\b", path.read_text()):
            return True
    return False


def run_name(where):
    """The run folder of a row's place, "ff_hot vdd=1.62" as "ff_hot_vdd_1.62"."""
    return re.sub(r" (\w+)=", r"_\1_", where)


def row_netlist(folder, name, wheres):
    """The netlist of a row's runs, which must be the same at every corner."""
    bench = BENCH_OF_ROW[name]
    kinds = {netlist_kind(folder / "spec" / bench / run_name(where)) for where in wheres}
    if len(kinds) != 1:
        raise ReportError(f"the row {name} ran on {' and '.join(sorted(kinds))}")
    return kinds.pop()


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"no {path}: run signoff first")
    values = {}
    for record in csv.DictReader(path.open()):
        values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return values


def corner_table(folder, values, rows=ROWS):
    """One line a row, its figure at each corner. A row's sixth field names its own parameters, as " gain=1"."""
    lines = ["| row | limit | unit | netlist | " + " | ".join(CORNERS) + " |", "|---|---|---|---|" + "---|" * len(CORNERS)]
    for name, about, unit, limit, form, *own in rows:
        at = own[0] if own else ""
        if name not in values:
            raise ReportError(f"the run has no figure for the row {name}")
        figures = {corner: values[name][corner + at] for corner in CORNERS if corner + at in values[name]}
        if not figures:
            raise ReportError(f"the row {name} has no figure at{at or ' its corners'}")
        cells = [form.format(figures[corner]) if corner in figures else "" for corner in CORNERS]
        netlist = row_netlist(folder, name, [corner + at for corner in figures])
        lines.append(f"| {about} | {limit} | {unit} | {netlist} | " + " | ".join(cells) + " |")
    return lines


def crossing_table(folder, values):
    lines = ["| row | limit | unit | netlist | ff, 85 C, 1.62 V |", "|---|---|---|---|---|"]
    for name, about, unit, limit, form in CROSSING_ROWS:
        if CROSSING not in values.get(name, {}):
            raise ReportError(f"the run has no figure for the row {name} at {CROSSING}")
        netlist = row_netlist(folder, name, [CROSSING])
        lines.append(f"| {about} | {limit} | {unit} | {netlist} | {form.format(values[name][CROSSING])} |")
    return lines


# each drawn leaf's own configuration: its folder, its rows (name, words, limit, unit, format) and its
# corners in order
BLOCKS = (
    ("mautrim_core", "mautrim_core", "Core",
     (("core_phase_margin", "Phase margin of the core alone, unity gain, divider and 2 pF", "at least 55", "deg",
       "{:.1f}"),), CORNERS),
    ("mautrim_trimdac", "mautrim_trimdac", "Trim DAC",
     (("trimdac_step", "Step between codes 0 and 1 at the DAC's output (own row)", "40 to 60", "nA", "{:.2f}"),),
     ("tt", "ss_1v62", "ss_1v98", "ff_1v62", "ff_1v98")),
    ("mautrim_divider", "mautrim_divider", "Divider",
     (("divider_ratio", "Ratio from OUT to INN at a gain of 10 (own row)", "0.0995 to 0.1005", "V/V", "{:.5f}"),),
     CORNERS),
    ("mautrim_macro", "mautrim", "Macro",
     (("macro_thd", "THD, 1.0 Vpp at 10 kHz, gain of 10, flat extracted macro (own row)", "at most -60", "dB",
       "{:.1f}"),), CORNERS),
)


def block_table(folder, cell, words, rows, corners):
    """A drawn leaf's rows at every corner of its own configuration, with its area and wiring."""
    values = read_values(folder)
    report = folder / "report.json"
    if not report.is_file():
        raise ReportError(f"no {report}: run signoff first")
    figures = json.loads(report.read_text()).get("figures", {})
    missing = [name for name in (f"{cell}.area_um2", f"{cell}.wiring_fF") if name not in figures]
    missing += [name for name, *_ in rows if name not in values]
    if missing:
        raise ReportError(f"{folder} lacks {', '.join(missing)}")
    lines = ["| row | limit | unit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    for name, about, limit, unit, form in rows:
        lines.append(f"| {about} | {limit} | {unit} | "
                     + " | ".join(form.format(values[name][corner]) if corner in values[name] else ""
                                  for corner in corners) + " |")
    lines += ["", f"{words} area {figures[f'{cell}.area_um2']:.1f} um^2, wiring capacitance "
                  f"{figures[f'{cell}.wiring_fF']:.1f} fF."]
    return lines


def sample_table(folder, values):
    samples = []
    for where, untrimmed in values.get("offset_untrimmed", {}).items():
        number = int(re.fullmatch(r"tt sample (\d+)", where)[1])
        log = folder / "spec" / "trim" / f"tt_sample_{number}" / "command.log"
        code = re.search(r"(?m)^code = (-?\d+)$", log.read_text()) if log.is_file() else None
        if not code:
            raise ReportError(f"no final code in {log}")
        if where not in values.get("offset_trimmed_gain20", {}):
            raise ReportError(f"no trimmed offset at a gain of 20 for {where}")
        samples.append((number, untrimmed, int(code[1]), values["offset_trimmed"][where], values["trim_covers"][where],
                        values["offset_trimmed_gain20"][where]))
    if not samples:
        raise ReportError("the run has no trim samples")
    samples.sort()
    kinds = {netlist_kind(folder / "spec" / "trim" / f"tt_sample_{sample[0]}") for sample in samples}
    if len(kinds) != 1:
        raise ReportError(f"the trim samples ran on {' and '.join(sorted(kinds))}")
    untrimmed = [sample[1] for sample in samples]
    lines = [
        f"{len(samples)} samples on the {kinds.pop()}: untrimmed offset mean {statistics.fmean(untrimmed):.0f} uV, sigma "
        f"{statistics.stdev(untrimmed):.0f} uV, from {min(untrimmed):.0f} to {max(untrimmed):.0f} uV; trimmed offset at most "
        f"{max(sample[3] for sample in samples):.1f} uV, and {max(sample[5] for sample in samples):.1f} uV at a gain of 20 "
        f"with the same codes; covered in {sum(sample[4] == 1 for sample in samples)} of {len(samples)}.",
        "",
        "| sample | untrimmed (uV) | code | trimmed (uV) | at 20 (uV) | sample | untrimmed (uV) | code | trimmed (uV) | at 20 (uV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    half = (len(samples) + 1) // 2
    for left, right in zip(samples[:half], samples[half:] + [None] * (2 * half - len(samples))):
        cells = [f"{left[0]} | {left[1]:.0f} | {left[2]:+d} | {left[3]:.1f} | {left[5]:.1f}"]
        cells.append(f"{right[0]} | {right[1]:.0f} | {right[2]:+d} | {right[3]:.1f} | {right[5]:.1f}" if right else " | | | | ")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mautrim.report")
    parser.add_argument("--run", default="build/signoff/mautrim", help="folder of a signoff run")
    parser.add_argument("--blocks", default="build/signoff",
                        help="folder that holds the signoff run of each drawn cell's own configuration, by its name")
    arguments = parser.parse_args(argv)
    folder = ROOT / arguments.run
    try:
        values = read_values(folder)
        tables = [corner_table(folder, values), corner_table(folder, values, GAIN20_ROWS), crossing_table(folder, values),
                  sample_table(folder, values)]
        tables += [block_table(ROOT / arguments.blocks / config, *block) for config, *block in BLOCKS]
        print("\n\n".join("\n".join(table) for table in tables))
    except ReportError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
