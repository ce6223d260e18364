"""Test-mode trip point at code 128 against the normal 127/128 transition, on the whole core."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

from runsar import frames, runner, usage
from runsar.measure import MeasureError, crossings, sample_at
from runsar.rawfile import RawFileError
from runsar.trips import TripSearch

TEMPLATE = runner.ROOT / "benches" / "testmode.sp"
WINDOW_LSB = 2.0
RESOLUTION_LSB = 0.05
RUNS = 16
SIMULATIONS = 2

PARAMS = ".param vin=0 tm=0 code=128"


def deck(header, netlist, vin, test_mode):
    body = runner.inline(TEMPLATE.read_text())
    title, rest = body.split("\n", 1)
    if PARAMS not in rest:
        raise MeasureError(f"{TEMPLATE} has no line {PARAMS!r} to set the input and mode")
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        rest.replace(PARAMS, f".param vin={vin:.9e} tm={int(test_mode)} code=128"),
    ])


# The judged decision is read 1.5 periods after the second sampling instant,
# after the c4 edge: CMP holds the test comparison, and DAC7 holds the MSB
# that a normal frame registered there, which decides between 127 and 128.
READ = 1.5


def decision(vectors, test_mode):
    """True when the second frame found the input above the code-128 level."""
    logic, analog = frames.levels()
    held = frames.sampling_instants(vectors, analog)
    if len(held) < 2:
        raise MeasureError(f"{len(held)} sampling instants, expected two frames")
    judged = vectors["v(cmp)"] if test_mode else vectors["v(dac7)"]
    return sample_at(vectors["time"], judged, held[1] + READ * frames.PERIOD) > logic


def plates(vectors):
    """Top-plate difference v(topp) - v(topn) as the comparator clock rises for the judged decision."""
    _, analog = frames.levels()
    held = frames.sampling_instants(vectors, analog)
    if len(held) < 2:
        raise MeasureError(f"{len(held)} sampling instants, expected two frames")
    t = vectors["time"]
    edges = crossings(t, vectors["v(xcore.latch)"], analog, "rise")
    edges = edges[(edges > held[1]) & (edges < held[1] + READ * frames.PERIOD)]
    if edges.size == 0:
        raise MeasureError(f"no LATCH edge after the second sampling instant at {held[1]:.4e} s")
    return sample_at(t, vectors["v(xcore.topp)"] - vectors["v(xcore.topn)"], edges[0])


class Trip(NamedTuple):
    low: float
    high: float
    runs: int

    @property
    def centre(self):
        return (self.low + self.high) / 2

    @property
    def width(self):
        return self.high - self.low


def search(run_dir, header, netlist, test_mode, pool=None):
    """Bracket the trip of one mode, and return the judged ends and the run count.

    A run holds its input for two frames from PD release and only the second
    is judged, so the SR latch enters the judged decision holding a real
    earlier one. Every run's input, decision and top-plate difference go to
    search.txt in the mode's folder.
    """
    step = frames.lsb()
    folder = run_dir / ("test" if test_mode else "normal")
    trips = TripSearch(-WINDOW_LSB * step, WINDOW_LSB * step, RESOLUTION_LSB * step,
                       start=0.0, max_runs=RUNS)

    def judge(label, vin):
        vectors = runner.simulate(folder / label, deck(header, netlist, vin, test_mode), "testmode.raw")
        return decision(vectors, test_mode), plates(vectors)

    own = pool is None
    if own:
        pool = ThreadPoolExecutor(max_workers=SIMULATIONS)
    lines = ["run vin_mv decision plates_mv"]
    try:
        while not trips.done:
            points = trips.propose()
            labels = [f"run{trips.runs + index}" for index in range(len(points))]
            for label, vin, (judged, difference) in zip(labels, points, pool.map(judge, labels, points)):
                trips.record(vin, judged, difference)
                lines.append(f"{label} {1e3 * vin:.4f} {int(judged)} {1e3 * difference:.4f}")
    finally:
        if own:
            pool.shutdown()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "search.txt").write_text("\n".join(lines) + "\n")
    return Trip(trips.low, trips.high, trips.runs)


def midscale_lines(trip, step):
    """The midscale figures of a normal-mode search, as both benches print them."""
    return [f"midscale_offset_lsb = {trip.centre / step:.4f}",
            f"midscale_error_lsb = {abs(trip.centre) / step:.4f}"]


def main():
    try:
        run_dir, header, netlist = runner.setting()

        # both searches share one pool, so at most two simulations run at once
        with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool, ThreadPoolExecutor(max_workers=2) as modes:
            normal, test = modes.map(lambda mode: search(run_dir, header, netlist, mode, pool), [False, True])
    except (KeyError, MeasureError, RawFileError, OSError, subprocess.SubprocessError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    step = frames.lsb()
    print(f"trip_normal_mv = {1e3 * normal.centre:.4f}")
    # the normal search is the midscale bench's, so its figures stand for that bench here
    print("\n".join(midscale_lines(normal, step)))
    print(f"trip_test_mv = {1e3 * test.centre:.4f}")
    print(f"trip_error_lsb = {abs(test.centre - normal.centre) / step:.4f}")
    print(f"trip_normal_bracket_lsb = {normal.width / step:.4f}")
    print(f"trip_test_bracket_lsb = {test.width / step:.4f}")
    print(f"normal_search_runs = {normal.runs}")
    print(f"test_search_runs = {test.runs}")
    print(f"cpu_s = {usage.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
