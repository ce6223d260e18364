"""The converter's own transitions away from mid-scale, searched over runs of many frames."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from runsar import frames, runner, usage
from runsar.blocks import INTEGRATION
from runsar.measure import MeasureError, crossings, sample_at
from runsar.rawfile import RawFileError
from runsar.trips import TripSearch

TEMPLATE = runner.ROOT / "benches" / "transitions.sp"
WINDOW_LSB = 2.0
RESOLUTION_LSB = 0.05
POINTS = 16
SIMULATIONS = 2

# Each transition k/k+1 is named by its lower code k. Neighbours in this
# order sit far apart, so every judged frame tracks a large input step.
ORDER = (127, 1, 191, 63, 254, 31, 159, 64, 223, 95)

# Sequence timing from PD release, in clock periods. The first sampling
# instant falls 6.54 periods after release, and the input steps about 160 ns
# after each sampling instant, while the bottom plates are off the input.
RELEASE = 104e-9
FIRST_SAMPLE = 6.54
FRAME = 12
STEP_DELAY = 8 * frames.PERIOD + 100e-9
EDGE = 1e-9
TAIL = 9.0
COMPARISONS = 8

INPUT_LINES = re.compile(r"^VIN([PN]) vin([pn])_source 0 \{0\.5[+-]vin/2\}$", re.M)
STOP_LINE = re.compile(r"^tran 0\.5n \S+$", re.M)


def ideal(lower, step):
    """Ideal input of transition lower/lower+1."""
    return (lower + 1 - 128) * step


def deciding_comparison(lower):
    """Index from the frame's start of the comparison that splits lower from lower+1."""
    return 8 - (lower ^ (lower + 1)).bit_length()


def stop_time(count):
    return RELEASE + (FIRST_SAMPLE + FRAME * (count - 1) + TAIL) * frames.PERIOD


def sources(inputs):
    """PWL sources of VINP and VINN for one input a frame, the first frame included."""
    lines = []
    for name, sign in (("p", 1), ("n", -1)):
        points = [f"0 {0.5 + sign * inputs[0] / 2:.9e}"]
        for index, (before, after) in enumerate(zip(inputs, inputs[1:])):
            change = RELEASE + STEP_DELAY + index * FRAME * frames.PERIOD
            points.append(f"{change:.6e} {0.5 + sign * before / 2:.9e}")
            points.append(f"{change + EDGE:.6e} {0.5 + sign * after / 2:.9e}")
        body = "\n+ ".join(" ".join(points[start:start + 4]) for start in range(0, len(points), 4))
        lines.append(f"VIN{name.upper()} vin{name}_source 0 pwl({body})")
    return lines


def deck(header, netlist, inputs, saves=()):
    """The bench with one input a frame, stopped after the last frame's DONE."""
    body = runner.inline(TEMPLATE.read_text())
    title, rest = body.split("\n", 1)
    found = INPUT_LINES.findall(rest)
    if len(found) != 2:
        raise MeasureError(f"{TEMPLATE} lacks its two input sources on {{0.5+vin/2}} and {{0.5-vin/2}}")
    if len(STOP_LINE.findall(rest)) != 1:
        raise MeasureError(f"{TEMPLATE} has no single 'tran 0.5n STOP' line")
    positive, negative = sources(inputs)
    rest = INPUT_LINES.sub(lambda match: positive if match.group(1) == "P" else negative, rest)
    rest = STOP_LINE.sub(f"tran 0.5n {stop_time(len(inputs)):.6e}", rest)
    if saves:
        rest = rest.replace("\ntran ", "\nsave " + " ".join(saves) + "\ntran ", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", rest])


def frame_results(vectors, inputs):
    """Code, held input and top-plate differences of every frame of a run, the first frame included.

    The plates are read while the comparator integrates, so the difference
    carries the kick that returns through the drivers, which shifts the
    trips away from mid-scale.

    Every frame must hold the input it was given, steady over its whole
    tracking phase, and compare exactly eight times before its DONE.
    """
    logic, analog = frames.levels()
    t = vectors["time"]
    held = frames.sampling_instants(vectors, analog)
    done = frames.done_edges(vectors, logic)
    latch = crossings(t, vectors["v(xcore.latch)"], analog, "rise")
    source = vectors["v(vinp_source)"] - vectors["v(vinn_source)"]
    if len(held) != len(inputs):
        raise MeasureError(f"{len(held)} sampling instants, expected {len(inputs)} frames")
    if len(done) != len(inputs):
        raise MeasureError(f"{len(done)} DONE pulses, expected {len(inputs)} frames")

    results = []
    for index, (instant, wanted) in enumerate(zip(held, inputs)):
        finish = done[index]
        if not instant < finish < instant + 10 * frames.PERIOD:
            raise MeasureError(f"frame {index}: DONE at {finish:.4e} s does not follow sampling at {instant:.4e} s")
        tracked = sample_at(t, source, [instant - 4 * frames.PERIOD, instant])
        if np.max(np.abs(tracked - wanted)) > 1e-6:
            raise MeasureError(f"frame {index}: input {1e3 * tracked[1]:.4f} mV while tracking, "
                               f"expected {1e3 * wanted:.4f} mV")
        edges = latch[(latch > instant) & (latch < finish)]
        if edges.size != COMPARISONS:
            raise MeasureError(f"frame {index}: {edges.size} LATCH edges, expected {COMPARISONS}")
        code = frames.code_at(vectors, finish + frames.PERIOD / 2, logic)
        plates = sample_at(t, vectors["v(xcore.topp)"] - vectors["v(xcore.topn)"], edges + INTEGRATION)
        results.append((code, float(tracked[1]), plates))
    return results


class Transition:
    """One transition's search, with the runs that judged it."""

    def __init__(self, lower, step):
        self.lower = lower
        self.ideal = ideal(lower, step)
        self.step = step
        self.search = TripSearch(self.ideal - WINDOW_LSB * step, self.ideal + WINDOW_LSB * step,
                                 RESOLUTION_LSB * step, start=self.ideal, max_runs=POINTS)
        self.lines = []

    @property
    def name(self):
        return f"{self.lower}_{self.lower + 1}"

    def record(self, run, vin, code, plates):
        above = code >= self.lower + 1
        difference = plates[deciding_comparison(self.lower)]
        self.search.record(vin, above, difference)
        self.lines.append(f"{run} {1e3 * vin:.4f} {code} {int(above)} {1e3 * difference:.4f}")

    @property
    def error(self):
        return (self.search.trip - self.ideal) / self.step


def schedule(pending):
    """Split the next points, in order, into at most SIMULATIONS runs of near-equal length."""
    points = [(transition, vin) for transition in pending for vin in transition.search.propose()]
    runs = min(SIMULATIONS, len(points))
    bounds = np.linspace(0, len(points), runs + 1).round().astype(int)
    return [points[start:stop] for start, stop in zip(bounds, bounds[1:])]


def sequence(points):
    """Inputs of a run: the last point first, for the discarded frame, then each point."""
    inputs = [vin for _, vin in points]
    return [inputs[-1]] + inputs


def search(run_dir, header, netlist, order=ORDER):
    """Search every transition of order together, and return them with the run count.

    Each round runs the points that the searches propose, split into at most
    two runs. A run converts them one a frame from PD release, and its first
    frame repeats the last point and is discarded. Every judged frame thus
    follows a whole frame at another input, as in continuous conversion: its
    bottom plates track from that frame's last trial levels and its SR latch
    holds that frame's last decision.
    """
    step = frames.lsb()
    transitions = [Transition(lower, step) for lower in order]
    simulations = 0

    def judge(label, points):
        inputs = sequence(points)
        vectors = runner.simulate(run_dir / label, deck(header, netlist, inputs), "transitions.raw")
        return frame_results(vectors, inputs)[1:]

    try:
        with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
            while True:
                pending = [transition for transition in transitions if not transition.search.done]
                if not pending:
                    break
                runs = schedule(pending)
                labels = [f"run{simulations + index}" for index in range(len(runs))]
                simulations += len(runs)
                for label, points, results in zip(labels, runs, pool.map(judge, labels, runs)):
                    for (transition, vin), (code, held, plates) in zip(points, results):
                        transition.record(label, vin, code, plates)
    finally:
        lines = ["transition run vin_mv code above plates_mv"]
        for transition in transitions:
            lines += [f"{transition.name} {line}" for line in transition.lines]
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "search.txt").write_text("\n".join(lines) + "\n")
    return transitions, simulations


def table(transitions, step, corner, simulations, cpu):
    rows = [f"Transitions at {corner}, {simulations} runs, {cpu:.0f} CPU-s", "",
            "| Transition | Ideal (mV) | Trip (mV) | Error (LSB) | Bracket (mV) | Bracket (LSB) | Frames |",
            "|---|---|---|---|---|---|---|"]
    for transition in sorted(transitions, key=lambda item: item.lower):
        search = transition.search
        rows.append(f"| {transition.lower}/{transition.lower + 1} | {1e3 * transition.ideal:.3f} "
                    f"| {1e3 * search.trip:.3f} | {transition.error:+.3f} "
                    f"| {1e3 * search.low:.3f} to {1e3 * search.high:.3f} "
                    f"| {(search.low - transition.ideal) / step:+.3f} to {(search.high - transition.ideal) / step:+.3f} "
                    f"| {search.runs} |")
    return "\n".join(rows) + "\n"


def figures(transitions, step):
    result = {}
    for transition in transitions:
        result[f"error_{transition.name}_lsb"] = transition.error
        result[f"bracket_{transition.name}_lsb"] = (transition.search.high - transition.search.low) / step
        result[f"frames_{transition.name}"] = transition.search.runs
    result["transition_error_lsb"] = max(abs(transition.error) for transition in transitions)
    return result


def main():
    try:
        run_dir, header, netlist = runner.setting()
        transitions, simulations = search(run_dir, header, netlist)
        step = frames.lsb()
        result = figures(transitions, step)
        result["search_runs"] = simulations
        result["cpu_s"] = usage.cpu_seconds()
        corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
        (run_dir / "transitions.md").write_text(table(transitions, step, corner, simulations, result["cpu_s"]))
    except (KeyError, ValueError, MeasureError, RawFileError, OSError, subprocess.SubprocessError) as error:
        print(f"transitions: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
