"""Expected frames of the controller for its self-checking logic bench."""

import random
import sys
from dataclasses import dataclass
from typing import Optional

from runsar.frames import ideal_code
from runsar.model import BITS, MIDSCALE, sar_search

# Inputs are integers in sixteenths of an LSB, so the bench compares exactly
STEPS = 16
FULL_SCALE = MIDSCALE * STEPS
CODES = 1 << BITS

# Clock and frame
HALF_PERIOD_PS = 20833
FRAME_CYCLES = (11, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10)
NORMAL_FIRING = tuple(range(3, 11))
TEST_FIRING = (3,)

# CODE held from PD until the next normal frame ends
RESET_CODE = 0

# PD edges are kept at least 3 ns away from every clock edge, so the
# synchroniser never sees a race that Icarus would settle by event order.
SAFE_PHASES_PS = ((3000, 17000), (24000, 38000))

SEED = 20240611
FIELDS = 20


@dataclass(frozen=True)
class PowerDown:
    cycle: int           # controller cycle in which PD rises
    assert_ps: int       # after that cycle's rising clock edge
    cycles: int          # rising clock edges between assertion and release
    release_ps: int      # after the last of those edges, or after the cycle's own edge when cycles is 0


@dataclass(frozen=True)
class Frame:
    level: int                   # input in sixteenths of an LSB, held at the sampling instant
    tm: bool
    tc: int
    trials: tuple                # DAC codes of the comparisons, in firing order
    decisions: tuple
    result: Optional[int]        # the search's code, None in a test frame or a cut frame
    code: int                    # CODE once the frame has ended
    done: bool
    glitch: bool = False         # TM and TC inverted from mid c5 to mid c8
    powerdown: Optional[PowerDown] = None

    @property
    def test_cmp(self):
        """Decision of the test comparison, None unless a whole test frame."""
        if self.tm and self.powerdown is None:
            return self.decisions[0]
        return None


def above(level):
    """Ideal comparator: the held input against the DAC code's level."""
    return lambda dac: level >= (dac - MIDSCALE) * STEPS


def expected_code(level):
    return ideal_code(level, STEPS)


def fired_before(powerdown, firing):
    """How many of the frame's comparisons come before PD rises."""
    position = FRAME_CYCLES.index(powerdown.cycle)
    count = 0
    for cycle in firing:
        earlier = FRAME_CYCLES.index(cycle) < position
        same_cycle_late = cycle == powerdown.cycle and powerdown.assert_ps > HALF_PERIOD_PS
        if earlier or same_cycle_late:
            count += 1
    return count


def frame(level, tm, tc, held_code, glitch=False, powerdown=None):
    """One frame from the model's search, given the CODE held before it."""
    result, trials = sar_search(above(level), tc if tm else None)
    dacs = tuple(dac for dac, _ in trials)
    decisions = tuple(decision for _, decision in trials)

    if powerdown is not None:
        count = fired_before(powerdown, TEST_FIRING if tm else NORMAL_FIRING)
        return Frame(level, tm, tc, dacs[:count], decisions[:count], None, RESET_CODE, False,
                     glitch, powerdown)

    if tm:
        return Frame(level, True, tc, dacs, decisions, None, held_code, False, glitch)
    return Frame(level, False, tc, dacs, decisions, result, result, True, glitch)


def phase(rng):
    low, high = rng.choice(SAFE_PHASES_PS)
    return rng.randint(low, high)


def random_powerdown(rng, cycle):
    assert_ps = phase(rng)
    cycles = rng.choice((0, 1, 1, 2, 3, 5))
    release_ps = phase(rng)

    # A pulse shorter than a clock needs room after it in the same period
    if cycles == 0:
        later = [(max(low, assert_ps + 2000), high) for low, high in SAFE_PHASES_PS
                 if high >= assert_ps + 2000]
        if later:
            low, high = rng.choice(later)
            release_ps = rng.randint(low, high)
        else:
            cycles = 1
    return PowerDown(cycle, assert_ps, cycles, release_ps)


def random_level(rng):
    return rng.randint(-FULL_SCALE - 2 * STEPS, FULL_SCALE + 2 * STEPS)


def near_trip(rng, tc):
    """An input either side of a test code's trip, within 1 V (128 LSB) of it."""
    trip = (tc - MIDSCALE) * STEPS
    offset = rng.choice((0, -1, 1, -STEPS, STEPS, rng.randint(-FULL_SCALE, FULL_SCALE - 1)))
    return trip + offset


def plan(seed=SEED, random_frames=220):
    """Frame settings (level, tm, tc, glitch, powerdown) in running order."""
    rng = random.Random(seed)
    settings = []

    def normal(level, glitch=False):
        settings.append((level, False, rng.randrange(CODES), glitch, None))

    def test(tc, level, glitch=False):
        settings.append((level, True, tc, glitch, None))

    # Settle on ordinary frames
    for _ in range(3):
        normal(random_level(rng))

    # Edge codes, far outside, at and next to each end and the midscale step
    for level in (-FULL_SCALE - 100, -FULL_SCALE - 1, -FULL_SCALE, -FULL_SCALE + STEPS - 1,
                  -FULL_SCALE + STEPS, FULL_SCALE - STEPS - 1, FULL_SCALE - STEPS, FULL_SCALE - 1,
                  FULL_SCALE, FULL_SCALE + 100, -STEPS - 1, -STEPS, -1, 0, 1, STEPS - 1, STEPS):
        normal(level)

    # Each bit's own step and the alternating patterns, at and just below the transition
    for code in (1, 2, 4, 8, 16, 32, 64, 85, 170, 191, 223, 239, 247, 251, 253, 254, 255):
        normal((code - MIDSCALE) * STEPS)
        normal((code - MIDSCALE) * STEPS - 1)

    # Test frames either side of the trip, alone and in runs
    for tc in (0, 1, 64, 127, 128, 129, 192, 254, 255):
        test(tc, (tc - MIDSCALE) * STEPS)
        test(tc, (tc - MIDSCALE) * STEPS - 1)
        normal(random_level(rng))
    for _ in range(6):
        for _ in range(rng.randint(1, 4)):
            tc = rng.randrange(CODES)
            test(tc, near_trip(rng, tc), glitch=rng.random() < 0.3)
        normal(random_level(rng), glitch=rng.random() < 0.3)

    # Random frames over full scale, with some test frames and upsets mixed in
    for _ in range(random_frames):
        if rng.random() < 0.2:
            tc = rng.randrange(CODES)
            test(tc, near_trip(rng, tc), glitch=rng.random() < 0.1)
        else:
            normal(random_level(rng), glitch=rng.random() < 0.1)

    # PD in every cycle of a normal frame and of a test frame, then recovery
    mid_frame = []
    for cycle in FRAME_CYCLES:
        for tm in (False, True):
            tc = rng.randrange(CODES)
            level = near_trip(rng, tc) if tm else random_level(rng)
            mid_frame.append((level, tm, tc, False, random_powerdown(rng, cycle)))
    rng.shuffle(mid_frame)

    # Most recoveries start in normal mode, a few with TM already high
    for index, setting in enumerate(mid_frame):
        position = rng.randrange(10, len(settings) - 5)
        recovery = [setting]
        if index % 8 == 7:
            tc = rng.randrange(CODES)
            recovery.append((near_trip(rng, tc), True, tc, False, None))
        recovery.append((random_level(rng), False, rng.randrange(CODES), False, None))
        recovery.append((random_level(rng), False, rng.randrange(CODES), False, None))
        settings[position:position] = recovery

    for _ in range(3):
        normal(random_level(rng))
    return settings


def frames(seed=SEED, random_frames=220):
    held = RESET_CODE
    result = []
    for level, tm, tc, glitch, powerdown in plan(seed, random_frames):
        current = frame(level, tm, tc, held, glitch, powerdown)
        held = current.code
        result.append(current)
    return result


def line(current):
    powerdown = current.powerdown or PowerDown(-1, 0, 0, 0)
    trials = list(current.trials) + [-1] * (BITS - len(current.trials))
    cmp = -1 if current.test_cmp is None else int(current.test_cmp)
    values = [current.level, int(current.tm), current.tc, int(current.glitch), current.code,
              int(current.done), cmp, len(current.trials), powerdown.cycle, powerdown.assert_ps,
              powerdown.cycles, powerdown.release_ps] + trials
    assert len(values) == FIELDS
    return " ".join(str(value) for value in values)


def write(path, sequence):
    """One frame a line, the order that tests/rtl/tb_runsar_logic.sv reads."""
    with open(path, "w") as file:
        for current in sequence:
            file.write(line(current) + "\n")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m runsar.vectors FILE", file=sys.stderr)
        return 2
    sequence = frames()
    write(argv[1], sequence)
    print(f"frames = {len(sequence)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
