"""Trimmed offset drift on the transistors"""

import argparse
import re
import statistics
import sys
from pathlib import Path

from mautrim import model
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


def read_samples(folder):
    """Code and offsets by temperature of each sample of a drift run's folder, by sample number."""
    samples = {}
    for log in sorted(Path(folder).glob("spec/drift/tt_sample_*/command.log")):
        number = int(re.search(r"tt_sample_(\d+)$", log.parent.name)[1])
        text = log.read_text()
        figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
        try:
            samples[number] = {"code": int(figures["code"]),
                               **{temperature: float(figures[f"vos_{'m' if temperature < 0 else ''}{abs(temperature):.0f}c_uv"])
                                  for temperature in TEMPERATURES}}
        except (KeyError, ValueError):
            raise MeasurementError(f"{log} lacks a code or an offset at each temperature") from None
    if not samples:
        raise MeasurementError(f"no drift samples under {folder}")
    return samples


def side_slopes(values):
    """Slopes from 27 C out to each other temperature."""
    return {temperature: (values[temperature] - values[TRIM_TEMPERATURE]) / (temperature - TRIM_TEMPERATURE)
            for temperature in TEMPERATURES if temperature != TRIM_TEMPERATURE}


def against_model(folder, fit_path):
    """Each sample's drift against the model's at its code, and the spread of the slopes about the model's."""
    fit = model.Fit.load(fit_path)
    samples = read_samples(folder)
    print("| sample | code | -40 C (uV) | 27 C (uV) | 85 C (uV) | drift, transistors (uV/C) | drift, model at that code (uV/C) |")
    print("|---|---|---|---|---|---|---|")
    differences = {temperature: [] for temperature in TEMPERATURES if temperature != TRIM_TEMPERATURE}
    within = 0
    for number, sample in sorted(samples.items()):
        code = sample["code"]
        modelled = {temperature: (fit.drift[temperature]["vos"]
                                  - model.correction(code, model.step(fit, temperature), fit.bit_weights)) * 1e6
                    for temperature in TEMPERATURES}
        for temperature, slope in side_slopes(sample).items():
            differences[temperature].append(slope - side_slopes(modelled)[temperature])
        transistors = abs(worst_slope(sample))
        limit = model.trimmed_drift(fit, code) * 1e6
        within += transistors <= limit
        print(f"| {number} | {code:+d} | {sample[-40]:+.1f} | {sample[27]:+.1f} | {sample[85]:+.1f} | "
              f"{transistors:.2f} | {limit:.2f} |")
    for temperature, values in differences.items():
        print(f"slopes toward {temperature:+.0f} C differ from the model's without mismatch by a sigma of "
              f"{statistics.pstdev(values):.2f} uV/C")
    print(f"{within} of {len(samples)} samples within the model's drift at their code")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mautrim.drift",
                                     description="hold a trimmed sample at its code over temperature, or compare a "
                                                 "run's samples with the model")
    parser.add_argument("--against-model", nargs=2, metavar=("RUN", "FIT"),
                        help="compare the samples of a drift run's folder with a model fit file")
    arguments = parser.parse_args(argv)
    try:
        if arguments.against_model:
            against_model(*arguments.against_model)
        else:
            run()
    except (TrimError, SimulationError, MeasurementError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
