"""Trimmed offset drift on the transistors"""

import sys

from mautrim.measure import MeasurementError, offset_uv
from mautrim.model import TEMPERATURES, TRIM_TEMPERATURE, worst_slope
from mautrim.ngspice import SimulationError
from mautrim.trim import CORE_LEVEL, SUPPLIES, TOP_LEVEL, TrimBench, TrimError, open_bench, sar_search


def run():
    spice, _ = open_bench(CORE_LEVEL, TOP_LEVEL, SUPPLIES, "trimmed drift", "drift",
                          "mautrim trimmed drift, inputs shorted")
    try:
        # trim at 27 C
        spice.command(f"option temp={TRIM_TEMPERATURE!r}")
        bench = TrimBench(spice)
        untrimmed = offset_uv(*bench.run(0))
        result = sar_search(bench.difference)
        if result.out_of_range:
            raise TrimError(f"the search ended at code {result.code} out of range, so the sample cannot be trimmed")
        code = result.code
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

    print(f"vos_untrimmed_uv = {untrimmed:.3f}")
    print(f"code = {code}")
    for temperature in TEMPERATURES:
        print(f"vos_{'m' if temperature < 0 else ''}{abs(temperature):.0f}c_uv = {offsets[temperature]:.3f}")
    print(f"drift_uv_per_c = {abs(worst_slope(offsets)):.4f}")


def main():
    try:
        run()
    except (TrimError, SimulationError, MeasurementError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
