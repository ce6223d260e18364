"""Convert bench: eight DC conversions from PD release on transistors, and
the model at the same corner and sample beside them."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from runsar import blocks, frames, model, runner, sndr, usage
from runsar.measure import MeasureError, crossings, sample_at
from runsar.rawfile import RawFileError

CONVERSIONS = 8
# The lowest and highest inputs lie within this many codes of the ends
FULL_SCALE_CODES = 4


def figures(vectors):
    logic, analog = frames.levels()
    step = frames.lsb()
    t = vectors["time"]

    releases = crossings(t, vectors["v(pd)"], logic, "fall")
    if len(releases) != 1:
        raise MeasureError(f"{len(releases)} PD releases, expected one")
    release = releases[0]

    done = frames.done_edges(vectors, logic, after=release)
    held = frames.sampling_instants(vectors, analog, after=release)
    if len(done) != CONVERSIONS:
        raise MeasureError(f"{len(done)} DONE pulses after release, expected {CONVERSIONS}")
    if len(held) < CONVERSIONS:
        raise MeasureError(f"{len(held)} sampling instants after release, expected {CONVERSIONS}")

    result = {}
    errors = []
    cmp_mismatches = 0
    residuals = []
    vdiff = vectors["v(xcore.topp)"] - vectors["v(xcore.topn)"]
    latch = crossings(t, vectors["v(xcore.latch)"], analog, "rise")

    for index in range(CONVERSIONS):
        sample = held[index]
        if not sample < done[index] < sample + 10 * frames.PERIOD:
            raise MeasureError(f"conversion {index}: DONE at {done[index]:.4e} s does not follow sampling at {sample:.4e} s")

        middle = done[index] + frames.PERIOD / 2
        code = frames.code_at(vectors, middle, logic)
        vin = sample_at(t, vectors["v(vinp_source)"] - vectors["v(vinn_source)"], sample)
        ideal = frames.ideal_code(vin, step)
        errors.append(abs(code - ideal))
        result[f"code_{index}"] = code
        result[f"ideal_{index}"] = ideal
        result[f"vin_{index}_mv"] = 1e3 * vin

        # CMP holds the bit-0 decision through DONE
        if int(sample_at(t, vectors["v(cmp)"], middle) > logic) != code & 1:
            cmp_mismatches += 1

        # MSB settling: top-plate drift over the last 2 ns before the comparator
        # fires. For tau up to 2.5 ns the residual left is at most 0.81 of it.
        fire = latch[latch > sample][0]
        residuals.append(abs(sample_at(t, vdiff, fire - 0.3e-9) - sample_at(t, vdiff, fire - 2.3e-9)))

    result["code_error_lsb"] = max(errors)

    # Top-plate excursions over the conversions, drive edges included
    result.update(frames.plate_extremes(vectors, held[0], done[-1]))
    result.update(full_scale_excess(vectors, held, done, [result[f"ideal_{index}"] for index in range(CONVERSIONS)]))
    result.update(frames.boosted_stress(vectors))
    result["boost_release_ns"] = 1e9 * frames.boost_release(vectors, held[:CONVERSIONS], analog)
    result["cmp_mismatches"] = cmp_mismatches
    result["msb_drift_mv"] = 1e3 * max(residuals)

    # Converting current over seven whole frames
    vdda = -vectors["i(vdda)"]
    vref = -vectors["i(vref)"]
    vddd = -vectors["i(vddd)"]
    start, stop = held[0], held[CONVERSIONS - 1]
    result["vdda_current_ua"] = 1e6 * frames.average(t, vdda, start, stop)
    result["vref_current_ua"] = 1e6 * frames.average(t, vref, start, stop)
    result["supply_current_ua"] = result["vdda_current_ua"] + result["vref_current_ua"]
    # Whole clock periods, so the clock's coupled charge averages out
    stop = release - 10e-9
    start = stop - 9 * frames.PERIOD
    result["powerdown_vdda_ua"] = 1e6 * frames.average(t, vdda, start, stop)
    result["powerdown_vref_ua"] = 1e6 * frames.average(t, vref, start, stop)
    result["powerdown_vddd_ua"] = 1e6 * frames.average(t, vddd, start, stop)
    result["powerdown_current_ua"] = (
        result["powerdown_vdda_ua"] + result["powerdown_vref_ua"] + result["powerdown_vddd_ua"]
    )
    return result


def full_scale_excess(vectors, held, done, ideals):
    """How far each top plate goes past VDDA or VSS in the frames of the
    lowest and the highest input, from sampling to DONE."""
    low, high = ideals.index(min(ideals)), ideals.index(max(ideals))
    if ideals[low] > FULL_SCALE_CODES or ideals[high] < 255 - FULL_SCALE_CODES:
        raise MeasureError(f"inputs span codes {ideals[low]} to {ideals[high]}, not both ends of the range")
    vdd = frames.corner_value("VDD")
    result = {}
    for polarity, index in (("negative", low), ("positive", high)):
        extremes = frames.plate_extremes(vectors, held[index], done[index])
        for plate in frames.PLATES:
            excess = max(extremes[f"{plate}_max_v"] - vdd, -extremes[f"{plate}_min_v"])
            result[f"{plate}_excess_{polarity}_v"] = excess
    return result


def transistor_run(run_dir, header, netlist):
    text = blocks.deck("convert.sp", header, netlist)
    return figures(runner.simulate(run_dir / "convert", text, "convert.raw"))


def model_figures(measured, parts, run_dir):
    """The model's codes for the inputs that the transistors converted, and
    its sine at this corner. The codes are noiseless, as the transistors' are."""
    converter = model.Converter(parts, noise=False)
    result = {}
    errors = []
    held = converter.track([1e-3 * measured[f"vin_{index}_mv"] for index in range(CONVERSIONS)])
    for index in range(CONVERSIONS):
        code = converter.convert(held[index])
        result[f"model_code_{index}"] = code
        errors.append(abs(code - measured[f"code_{index}"]))
    result["model_error_lsb"] = max(errors)

    result.update(sndr.parameters(parts))
    dynamic = sndr.dynamic(parts, run_dir, sndr.seed())
    result.update({f"model_{name}": value for name, value in dynamic.items()})
    return result


def main():
    try:
        run_dir, header, netlist = runner.setting()
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistors = pool.submit(transistor_run, run_dir, header, netlist)
            parts = pool.submit(blocks.simulate_blocks, run_dir, header, netlist)
            measured, parts = transistors.result(), parts.result()
        result = dict(measured)
        result.update(model_figures(measured, parts, run_dir))
        result["cpu_s"] = usage.cpu_seconds()
    except (KeyError, IndexError, ValueError, MeasureError, RawFileError, OSError,
            subprocess.SubprocessError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
