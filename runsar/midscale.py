"""The converter's own 127/128 transition, bisected over normal frames."""

import subprocess
import sys

from runsar import frames, testmode
from runsar.measure import MeasureError
from runsar.rawfile import RawFileError


def main():
    try:
        run_dir, header, netlist = testmode.setting()
        trip = testmode.search(run_dir, header, netlist, False)
    except (KeyError, MeasureError, RawFileError, OSError, subprocess.SubprocessError) as error:
        print(f"midscale: {error}", file=sys.stderr)
        return 1
    print(f"trip_normal_mv = {1e3 * trip:.4f}")
    print(f"midscale_offset_lsb = {trip / frames.lsb():.4f}")
    print(f"midscale_error_lsb = {abs(trip) / frames.lsb():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
