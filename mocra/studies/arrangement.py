import argparse
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import differential_evolution

from mocra.spice import MeasureError

CODES = np.arange(32)
P_LEAST = 0.63
P_MOST = 1.60
GRID = 4001           # p values at which the worst error is taken
SEED = 1


def bits(index):
    return (CODES >> index) & 1


def shunt(resistance, closed, parallel):
    return np.where(closed == 1, resistance * parallel / (resistance + parallel), resistance)


# ARRANGEMENTS
# Each gives the resistance at every code, in units of the nominal resistor,
# from its element values, and the elements' sum as a measure of its area.
@dataclass(frozen=True)
class Arrangement:
    name: str
    about: str
    bounds: tuple
    devices: int
    switches: int

    def levels(self, values):
        return LEVELS[self.name](*values)

    def area(self, values):
        return AREAS[self.name](*values)


def series_levels(fixed, lsb):
    return fixed + lsb * (31 - CODES)


def series_area(fixed, lsb):
    return fixed + 31 * lsb


# Bits 3 and 4 each close a shunt across the chain of bits 0 to 2.
def shunted_levels(fixed, chain, lsb, shunt3, shunt4):
    chain_value = chain + lsb * (7 - (CODES & 7))
    conductance = bits(3) / shunt3 + bits(4) / shunt4
    return fixed + chain_value / (1 + chain_value * conductance)


def shunted_area(fixed, chain, lsb, shunt3, shunt4):
    return fixed + chain + 7 * lsb + shunt3 + shunt4


# The top bit shorts a series segment, bits 0 to 3 close binary conductances.
def conductance_levels(fixed, top, base, step):
    return fixed + np.where(bits(4) == 0, top, 0) + 1 / (base + step * (CODES & 15))


def conductance_area(fixed, top, base, step):
    # each branch k of conductance 2^k step is one resistor of 1 / (2^k step)
    return fixed + top + 1 / base + sum(1 / (2 ** index * step) for index in range(4))


# Bits 0 and 1 in series, and bits 2, 3 and 4 each close a shunt at its own
# level, with a series part between levels.
def nested_levels(chain, lsb, shunt2, middle, shunt3, outer, shunt4):
    value = chain + lsb * ((1 - bits(0)) + 2 * (1 - bits(1)))
    value = shunt(value, bits(2), shunt2) + middle
    value = shunt(value, bits(3), shunt3) + outer
    return shunt(value, bits(4), shunt4)


def nested_area(chain, lsb, shunt2, middle, shunt3, outer, shunt4):
    return chain + 3 * lsb + shunt2 + middle + shunt3 + outer + shunt4


LEVELS = {"series": series_levels, "shunted": shunted_levels, "conductance": conductance_levels,
          "nested": nested_levels}
AREAS = {"series": series_area, "shunted": shunted_area, "conductance": conductance_area, "nested": nested_area}
ARRANGEMENTS = (
    Arrangement("series", "fixed part and five series segments of 1 to 16 LSB, each shorted by its switch",
                ((0.3, 1.0), (0.005, 0.1)), 6, 5),
    Arrangement("shunted", "fixed part, a chain of three series segments, and two shunts across the chain "
                "that bits 3 and 4 switch in", ((0.0, 0.5), (0.3, 3.0), (0.005, 0.3), (0.3, 20.0), (0.2, 10.0)), 7, 5),
    Arrangement("conductance", "fixed part, a series top segment, and four switched binary conductances "
                "with a fixed one", ((0.0, 0.6), (0.1, 1.0), (0.3, 3.0), (0.005, 0.3)), 7, 5),
    Arrangement("nested", "two series segments, and shunts that bits 2, 3 and 4 switch in at three nested levels",
                ((0.05, 2.0), (0.005, 0.3), (0.1, 10.0), (0.0, 2.0), (0.1, 10.0), (0.0, 2.0), (0.1, 10.0)), 9, 5),
)


# WORST QUANTISATION
def worst_error(levels, p_least=P_LEAST, p_most=P_MOST, points=GRID):
    """Largest, over p in the range, of the error of the best code."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (32,) or not np.all(np.isfinite(levels)):
        raise MeasureError("a bank has 32 finite levels")
    check_range(p_least, p_most)
    if np.any(np.diff(levels) >= 0):
        return 1.0
    spread = np.linspace(p_least, p_most, points)
    return float(np.abs(np.outer(spread, levels) - 1).min(axis=1).max())


def check_range(p_least, p_most):
    """A p range must be finite, positive and run upwards."""
    if not (np.isfinite(p_least) and np.isfinite(p_most)):
        raise MeasureError(f"the p range {p_least:g} to {p_most:g} is not finite")
    if not 0.0 < p_least < p_most:
        raise MeasureError(f"the p range {p_least:g} to {p_most:g} is not positive and upwards")


def series_closed_form(p_least=P_LEAST, p_most=P_MOST):
    """The plain series bank's least worst error e and its fixed part and LSB,
    from Rf = (1 + e) / p_most, LSB = Rf 2e / (1 - e), Rf + 31 LSB = (1 - e) / p_least."""
    check_range(p_least, p_most)
    def excess(error):
        fixed = (1 + error) / p_most
        return fixed * (1 + 62 * error / (1 - error)) - (1 - error) / p_least

    low, high = 0.0, 0.5
    if excess(low) >= 0:
        return 0.0, 1 / p_most, 0.0
    for _ in range(200):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    error = (low + high) / 2
    fixed = (1 + error) / p_most
    return error, fixed, fixed * 2 * error / (1 - error)


def optimise(arrangement, p_least=P_LEAST, p_most=P_MOST, seed=SEED, iterations=1500):
    result = differential_evolution(lambda values: worst_error(arrangement.levels(values), p_least, p_most, 801),
                                    arrangement.bounds, seed=seed, maxiter=iterations, popsize=30, tol=1e-12,
                                    polish=False)
    values = tuple(float(value) for value in result.x)
    return values, worst_error(arrangement.levels(values), p_least, p_most)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mocra.studies.arrangement")
    parser.add_argument("--p-least", type=float, default=P_LEAST)
    parser.add_argument("--p-most", type=float, default=P_MOST)
    args = parser.parse_args(argv)
    try:
        check_range(args.p_least, args.p_most)
        error, fixed, lsb = series_closed_form(args.p_least, args.p_most)
        print(f"series, closed form: worst {100 * error:.3f} %, fixed {fixed:.4f}, LSB {lsb:.4f}, "
              f"total {series_area(fixed, lsb):.3f}")
        print("| arrangement | devices | switches | worst error | largest step | resistance in all elements |")
        print("| --- | --- | --- | --- | --- | --- |")
        for arrangement in ARRANGEMENTS:
            values, worst = optimise(arrangement, args.p_least, args.p_most)
            levels = arrangement.levels(values)
            step = float(np.max(-np.diff(levels) / levels[1:]))
            print(f"| {arrangement.name} | {arrangement.devices} | {arrangement.switches} | {100 * worst:.3f} % "
                  f"| {100 * step:.2f} % | {arrangement.area(values):.2f} R |")
    except MeasureError as error:
        print(f"arrangement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
