"""Trimmed offset drift on the transistors"""

import os
import sys

from mautrim.measure import MeasurementError, offset_uv
from mautrim.model import TEMPERATURES, TRIM_TEMPERATURE
from mautrim.ngspice import Ngspice, SimulationError
from mautrim.trim import CORE_LEVEL, TOP_LEVEL, TrimBench, TrimError, bench_deck, defined_subcircuits, level_text, \
    sar_search, SUPPLIES


def run(header, netlist, folder):
    with open(netlist) as netlist_file:
        netlist_cells = defined_subcircuits(netlist_file.read())
    levels = os.path.join(folder, "levels.spice")
    with open(levels, "w") as levels_file:
        levels_file.write("* levels above the sign-off's cells\n")
        for path in (CORE_LEVEL, TOP_LEVEL):
            with open(path) as level_file:
                levels_file.write(level_text(level_file.read(), netlist_cells))
    deck = os.path.join(folder, "drift.sp")
    with open(deck, "w") as deck_file:
        deck_file.write(bench_deck("mautrim trimmed drift, inputs shorted", header, netlist, levels,
                                   os.path.abspath(SUPPLIES)))

    spice = Ngspice(os.path.join(folder, "drift_ngspice.log"))
    try:
        spice.source(deck)

        # trim at 27 C
        spice.command(f"option temp={TRIM_TEMPERATURE!r}")
        bench = TrimBench(spice)
        untrimmed = offset_uv(*bench.run(0))
        code = sar_search(bench.difference).code
        bench.set_code(code)

        # hold the code over temperature
        offsets = {}
        for temperature in TEMPERATURES:
            spice.command(f"option temp={temperature!r}")
            voltages = spice.operating_point("out", "vref")
            offsets[temperature] = offset_uv(voltages["out"], voltages["vref"])
            print(f"{temperature:+.0f} C at code {code:+d}: offset {offsets[temperature]:+.2f} uV")
        if spice.fallbacks:
            raise TrimError(f"{spice.fallbacks} operating points converged only through the transient fallback")
    finally:
        spice.close()

    slopes = [(offsets[temperature] - offsets[TRIM_TEMPERATURE]) / (temperature - TRIM_TEMPERATURE)
              for temperature in TEMPERATURES if temperature != TRIM_TEMPERATURE]
    print(f"vos_untrimmed_uv = {untrimmed:.3f}")
    print(f"code = {code}")
    for temperature in TEMPERATURES:
        print(f"vos_{'m' if temperature < 0 else ''}{abs(temperature):.0f}c_uv = {offsets[temperature]:.3f}")
    print(f"drift_uv_per_c = {abs(max(slopes, key=abs)):.4f}")


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (folder and header and netlist):
            raise TrimError("$SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST must be set")
        print(f"trimmed drift at corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed "
              f"{os.environ.get('SIGNOFF_SEED') or 'none'}")
        run(os.path.abspath(header), os.path.abspath(netlist), folder)
    except (TrimError, SimulationError, MeasurementError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
