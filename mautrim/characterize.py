"""Datasheet figures from several runs"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mautrim.measure import MeasurementError, read_table, run_path
from mautrim.report import ReportError, netlist_kind, run_name

COMMON_MODE_COLUMNS = ("vref_v", "dc_gain_db", "ugb_mhz", "pm_deg", "crossed")
NOMINAL_VREF = 0.9

# the loop bench's rows, which must hold over the range
LEAST_DC_GAIN_DB = 62.0
LEAST_UGB_MHZ = 7.0
LEAST_PM_DEG = 55.0

THD_LIMIT_DB = -60.0
THD_ROW = "thd"
AMPLITUDE = "output_vpp"


@dataclass(frozen=True)
class CommonModeRange:
    low_v: float
    high_v: float
    low_cause: str
    high_cause: str


@dataclass(frozen=True)
class Swing:
    vpp: float
    below: tuple
    above: tuple


def read_common_mode(path):
    """Read the common_mode bench's table of VREF, DC gain, bandwidth, phase margin and crossing flag."""
    data = read_table(path, COMMON_MODE_COLUMNS, 3)
    crossed = data[:, 4]
    if not np.all((crossed == 0) | (crossed == 1)):
        raise MeasurementError(f"{path}: the column crossed holds values other than 0 and 1")
    return data


def margins(row):
    """Margin of each criterion in a row of the table, None where the loop gain never crossed 0 dB."""
    _, dc_gain_db, ugb_mhz, pm_deg, crossed = row
    found = {"DC gain": dc_gain_db - LEAST_DC_GAIN_DB}
    for name, value, limit in (("bandwidth", ugb_mhz, LEAST_UGB_MHZ), ("phase margin", pm_deg, LEAST_PM_DEG)):
        found[name] = value - limit if crossed else None
    return found


def passes(row):
    return all(margin is not None and margin >= 0 for margin in margins(row).values())


def range_edge(inside, outside):
    """VREF where the first criterion is lost between a passing row and the failing row next to it.

    Each lost criterion is interpolated linearly on its margin. A criterion with no value in the
    failing row (no 0 dB crossing) is taken as lost at the passing row.
    """
    start = inside[0]
    edges = []
    for name, margin in margins(outside).items():
        if margin is not None and margin >= 0:
            continue
        if margin is None:
            edges.append((start, name))
            continue
        before = margins(inside)[name]
        fraction = before / (before - margin)
        edges.append((start + fraction * (outside[0] - start), name))
    return min(edges, key=lambda edge: abs(edge[0] - start))


def common_mode_range(table, nominal=NOMINAL_VREF):
    """The range of VREF about nominal over which every criterion holds, with the criterion lost at each end."""
    vref = table[:, 0]
    if not vref[0] <= nominal <= vref[-1]:
        raise MeasurementError(f"the sweep from {vref[0]:.4f} V to {vref[-1]:.4f} V does not hold {nominal} V")
    centre = int(np.argmin(np.abs(vref - nominal)))
    if not passes(table[centre]):
        raise MeasurementError(f"the criteria fail at VREF = {vref[centre]:.4f} V, next to {nominal} V")

    # walk out from the centre to the first failing row on each side
    low = centre
    while low > 0 and passes(table[low - 1]):
        low -= 1
    high = centre
    while high < len(vref) - 1 and passes(table[high + 1]):
        high += 1
    if low == 0 or high == len(vref) - 1:
        raise MeasurementError(f"the criteria hold to the end of the sweep ({vref[0]:.4f} V to {vref[-1]:.4f} V), "
                               "so the range is not found")

    low_v, low_cause = range_edge(table[low], table[low - 1])
    high_v, high_cause = range_edge(table[high], table[high + 1])
    return CommonModeRange(low_v, high_v, low_cause, high_cause)


def swing_at_limit(points, limit=THD_LIMIT_DB):
    """Largest output amplitude at which THD is still at most limit, from (Vpp, THD in dB) points.

    The crossing is interpolated linearly in dB against amplitude between the last amplitude that
    meets the limit and the first that misses it, counted from the smallest amplitude up.
    """
    ordered = sorted(points)
    if len(ordered) < 2:
        raise MeasurementError(f"{len(ordered)} amplitude(s), at least 2 needed")
    for vpp, thd_db in ordered:
        if not (math.isfinite(vpp) and math.isfinite(thd_db)) or vpp <= 0:
            raise MeasurementError(f"point ({vpp!r} Vpp, {thd_db!r} dB) is not a positive amplitude and a finite THD")
    for (vpp, thd_db), (next_vpp, next_thd_db) in zip(ordered, ordered[1:]):
        if vpp == next_vpp:
            raise MeasurementError(f"{vpp} Vpp appears twice")
    if ordered[0][1] > limit:
        raise MeasurementError(f"THD is {ordered[0][1]:.2f} dB already at the smallest amplitude, {ordered[0][0]} Vpp")

    for below, above in zip(ordered, ordered[1:]):
        if above[1] > limit:
            fraction = (limit - below[1]) / (above[1] - below[1])
            return Swing(below[0] + fraction * (above[0] - below[0]), below, above)
    raise MeasurementError(f"THD is {ordered[-1][1]:.2f} dB still at the largest amplitude, {ordered[-1][0]} Vpp")


def parse_where(where):
    """Corner and settings of a row's place, "tt gain=0.0 output_vpp=1.2" as ("tt", {"gain": "0.0", ...})."""
    words = where.split()
    if not words or "=" in words[0]:
        raise ReportError(f"place {where!r} names no corner")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise ReportError(f"place {where!r}: {word!r} is not a setting")
        settings[name] = value
    return words[0], settings


def read_thd_points(folder):
    """The thd row's figures of one run folder, keyed by corner and settings other than the amplitude."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"no {path}")
    with path.open() as values:
        reader = csv.DictReader(values)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ReportError(f"{path}: header {reader.fieldnames!r} lacks row, where, value or unit")
        records = [record for record in reader if record["row"] == THD_ROW]
    if not records:
        raise ReportError(f"{path} holds no figure of the row {THD_ROW}")

    points = {}
    for record in records:
        corner, settings = parse_where(record["where"])
        if AMPLITUDE not in settings:
            raise ReportError(f"{path}: {record['where']!r} sets no {AMPLITUDE}")
        if record["unit"] != "dB":
            raise ReportError(f"{path}: THD in {record['unit']!r}, expected dB")
        try:
            vpp, thd_db = float(settings.pop(AMPLITUDE)), float(record["value"])
        except ValueError:
            raise ReportError(f"{path}: {record['where']!r} = {record['value']!r} is not a number") from None
        group = " ".join([corner] + [f"{name}={value}" for name, value in sorted(settings.items())])
        netlist = netlist_kind(Path(folder) / "spec" / "thd" / run_name(record["where"]))
        points.setdefault(group, []).append((vpp, thd_db, netlist))
    return points


def gather_thd_points(folders):
    """Merge the thd points of several run folders; one amplitude given twice must agree."""
    merged = {}
    for folder in folders:
        for group, found in read_thd_points(folder).items():
            known = merged.setdefault(group, {})
            for vpp, thd_db, netlist in found:
                if vpp in known and known[vpp][0] != thd_db:
                    raise ReportError(f"{group} at {vpp} Vpp: {known[vpp][0]} dB and {thd_db} dB in two runs")
                known[vpp] = (thd_db, netlist)
    return merged


def _common_mode_command(arguments):
    path = run_path(arguments.table)
    print(f"finding the common-mode range in {path}", file=sys.stderr)
    found = common_mode_range(read_common_mode(path), arguments.nominal)
    print(f"note: the {found.low_cause} sets the lower end and the {found.high_cause} the upper end")
    print(f"cm_low_v = {found.low_v:.4f}")
    print(f"cm_high_v = {found.high_v:.4f}")


def _swing_command(arguments):
    print(f"reading the thd runs of {len(arguments.folders)} folder(s)", file=sys.stderr)
    for group, known in sorted(gather_thd_points(arguments.folders).items()):
        netlists = {netlist for _, netlist in known.values()}
        if len(netlists) != 1:
            raise ReportError(f"{group} mixes the netlists {', '.join(sorted(netlists))}")
        swing = swing_at_limit([(vpp, thd_db) for vpp, (thd_db, _) in known.items()], arguments.limit)
        print(f"{group}: swing_vpp = {swing.vpp:.4f} ({netlists.pop()}; {swing.below[1]:.2f} dB at {swing.below[0]:g} Vpp, "
              f"{swing.above[1]:.2f} dB at {swing.above[0]:g} Vpp)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mautrim.characterize")
    commands = parser.add_subparsers(dest="command", required=True)
    common = commands.add_parser("common-mode", help="the range of VREF from the common_mode bench's table")
    common.add_argument("--table", default="common_mode.txt", help="wrdata file, relative to $SIGNOFF_DIR when set")
    common.add_argument("--nominal", type=float, default=NOMINAL_VREF, help="VREF that must lie in the range, in V")
    common.set_defaults(run=_common_mode_command)
    swing = commands.add_parser("swing", help="output amplitude at the THD limit from thd runs over amplitude")
    swing.add_argument("folders", nargs="+", help="signoff sim output folders, each with spec/values.csv")
    swing.add_argument("--limit", type=float, default=THD_LIMIT_DB, help="THD limit in dB")
    swing.set_defaults(run=_swing_command)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (MeasurementError, ReportError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
