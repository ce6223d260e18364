"""The converter's own 127/128 transition, searched over normal frames."""

import subprocess
import sys

from runsar import frames, runner, testmode, usage
from runsar.measure import MeasureError
from runsar.rawfile import RawFileError


def main():
    try:
        run_dir, header, netlist = runner.setting()
        trip = testmode.search(run_dir, header, netlist, False)
    except (KeyError, MeasureError, RawFileError, OSError, subprocess.SubprocessError) as error:
        print(f"midscale: {error}", file=sys.stderr)
        return 1
    step = frames.lsb()
    print(f"trip_normal_mv = {1e3 * trip.centre:.4f}")
    print("\n".join(testmode.midscale_lines(trip, step)))
    print(f"trip_bracket_lsb = {trip.width / step:.4f}")
    print(f"search_runs = {trip.runs}")
    print(f"cpu_s = {usage.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
