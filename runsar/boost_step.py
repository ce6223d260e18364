"""Boosted-device stress and codes of the stiff-source -FS, +FS, -FS run."""

import sys

from runsar import frames
from runsar.measure import MeasureError, sample_at

# ideal codes of the three conversions
EXPECTED = [0, 255, 0]


def figures(vectors):
    logic, analog = frames.levels()
    step = frames.lsb()
    t = vectors["time"]

    held = frames.sampling_instants(vectors, analog)
    done = frames.done_edges(vectors, logic)
    if len(done) != len(EXPECTED):
        raise MeasureError(f"{len(done)} DONE pulses, expected {len(EXPECTED)}")
    if len(held) < len(EXPECTED):
        raise MeasureError(f"{len(held)} sampling instants, expected {len(EXPECTED)}")

    result = {}
    errors = []
    for index, expected in enumerate(EXPECTED):
        sample = held[index]
        if not sample < done[index] < sample + 10 * frames.PERIOD:
            raise MeasureError(f"conversion {index}: DONE at {done[index]:.4e} s does not follow sampling at {sample:.4e} s")

        # the steps between full-scale codes are the point of the run
        vin = sample_at(t, vectors["v(vinp_source)"] - vectors["v(vinn_source)"], sample)
        ideal = frames.ideal_code(vin, step)
        if ideal != expected:
            raise MeasureError(f"conversion {index}: input {1e3 * vin:.1f} mV is code {ideal}, not {expected}")

        code = frames.code_at(vectors, done[index] + frames.PERIOD / 2, logic)
        errors.append(abs(code - ideal))
        result[f"code_{index}"] = code
        result[f"ideal_{index}"] = ideal

    result["code_error_lsb"] = max(errors)
    result.update(frames.boosted_stress(vectors))
    return result


def main():
    return frames.post("boost_step", figures)


if __name__ == "__main__":
    sys.exit(main())
