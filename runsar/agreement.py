"""Agreement bench: the model's codes against the transistors' on the DC run."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from runsar import blocks, convert, model, sndr, testmode
from runsar.measure import MeasureError
from runsar.rawfile import RawFileError


def transistor_run(run_dir, header, netlist):
    text = blocks.deck("convert.sp", header, netlist)
    return convert.figures(testmode.simulate(run_dir / "convert", text, "convert.raw"))


def main():
    try:
        run_dir, header, netlist = testmode.setting()

        with ThreadPoolExecutor(max_workers=2) as pool:
            transistors = pool.submit(transistor_run, run_dir, header, netlist)
            parts = pool.submit(blocks.simulate_blocks, run_dir, header, netlist)
            measured, parts = transistors.result(), parts.result()

        # The comparison is noiseless, as the transistors' is.
        converter = model.Converter(parts, noise=False)

        result = {}
        errors = []
        for index in range(convert.CONVERSIONS):
            vin = 1e-3 * measured[f"vin_{index}_mv"]
            code = converter.convert(vin)
            result[f"model_code_{index}"] = code
            result[f"transistor_code_{index}"] = measured[f"code_{index}"]
            errors.append(abs(code - measured[f"code_{index}"]))
        # the model's sine at this corner, beside the typical row
        result.update(sndr.parameters(parts))
        result.update(sndr.dynamic(parts, run_dir, sndr.seed()))
    except (KeyError, ValueError, MeasureError, RawFileError, OSError, subprocess.SubprocessError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    result["model_error_lsb"] = max(errors)
    result["transistor_error_lsb"] = measured["code_error_lsb"]
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
