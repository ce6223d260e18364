"""Top-plate extremes of a test frame at the edge of the test-mode input window, and the normal frame after it."""

import os
import sys

from runsar import frames
from runsar.measure import MeasureError, sample_at

def figures(vectors):
    logic, analog = frames.levels()
    step = frames.lsb()
    t = vectors["time"]

    # Frames
    held = frames.sampling_instants(vectors, analog)
    if len(held) < 2:
        raise MeasureError(f"{len(held)} sampling instants, expected a test frame and a normal frame")
    test, normal = held[0], held[1]

    done = frames.done_edges(vectors, logic, after=test)
    if done.size and done[0] < normal:
        raise MeasureError(f"DONE at {done[0]:.4e} s in the first frame, so it was not a test frame")
    if done.size != 1:
        raise MeasureError(f"{done.size} DONE pulses after the normal frame's sampling instant at {normal:.4e} s, expected one")
    if done[0] > normal + 10 * frames.PERIOD:
        raise MeasureError(f"DONE at {done[0]:.4e} s does not follow sampling at {normal:.4e} s")

    # Test frame
    result = {}
    result["test_code"] = frames.code_at(vectors, test + 1.5 * frames.PERIOD, logic, frames.DAC_BITS)
    expected = os.environ.get("SIGNOFF_TC")
    if expected is not None and round(float(expected)) != result["test_code"]:
        raise MeasureError(f"the DAC took code {result['test_code']} in the test frame, not TC = {expected}")
    result["test_cmp"] = int(sample_at(t, vectors["v(cmp)"], test + 1.5 * frames.PERIOD) > logic)

    # The plates peak as the top switches close at the end of the test frame,
    # so the extremes are taken up to the next sampling instant.
    result.update(frames.plate_extremes(vectors, test, normal))

    # Normal frame
    vin = sample_at(t, vectors["v(vinp_source)"] - vectors["v(vinn_source)"], normal)
    code = frames.code_at(vectors, done[0] + frames.PERIOD / 2, logic)
    ideal = frames.ideal_code(vin, step)
    result["vin_mv"] = 1e3 * vin
    result["code"] = code
    result["ideal"] = ideal
    result["code_error_lsb"] = abs(code - ideal)
    return result


def main():
    return frames.post("testmode_window", figures)


if __name__ == "__main__":
    sys.exit(main())
