import argparse
import sys

import numpy as np

# RANGE AND KIT
P_LEAST = 0.63  # resistance times capacitance factor against nominal
P_MOST = 1.60
CODES = 32
PELGROM_PCT_UM = 4.64  # sw_mm_sky130_fd_pr__res_xhigh_po, one sigma


def unit_sigma(w_um, l_um):
    return PELGROM_PCT_UM / 100.0 / np.sqrt(w_um * l_um)


# SEGMENTS
# Each segment as (series or parallel, units). A unit of 4 LSB makes the two
# low bits from units in parallel, a unit of 2 LSB only the lowest.
LAYOUTS = {
    4: {16: ("series", 4), 8: ("series", 2), 4: ("series", 1), 2: ("parallel", 2), 1: ("parallel", 4)},
    2: {16: ("series", 8), 8: ("series", 4), 4: ("series", 2), 2: ("series", 1), 1: ("parallel", 2)},
}


def segment(units, kind):
    if kind == "series":
        return float(np.sum(units))
    return float(1.0 / np.sum(1.0 / units))


def bank(rng, sigma, lsb_per_unit, fixed_units):
    if lsb_per_unit not in LAYOUTS:
        raise ValueError(f"no segment layout for a unit of {lsb_per_unit} LSB")
    fixed = segment(1.0 + sigma * rng.standard_normal(fixed_units), "series")
    weights = {}
    for bit, (kind, count) in LAYOUTS[lsb_per_unit].items():
        weights[bit] = segment(1.0 + sigma * rng.standard_normal(count), kind)
    codes = np.arange(CODES)
    # a segment is in circuit when its bit is low, as its switch is then open
    resistance = np.full(CODES, fixed)
    for bit, weight in weights.items():
        resistance += ((codes & bit) == 0) * weight
    return resistance


def worst_error(resistance, nominal, points):
    # The best code at each p, as a search that finds the nearest code would.
    p = np.linspace(P_LEAST, P_MOST, points)
    error = p[:, None] * resistance[None, :] / nominal - 1.0
    return float(np.max(np.min(np.abs(error), axis=1)))


def study(sigma, lsb_per_unit, samples, seed, points=2001):
    # The fixed part is the nominal over P_MOST and 31 LSB span the range.
    lsb = 1.0 / lsb_per_unit
    nominal = 31 * lsb / (1.0 / P_LEAST - 1.0 / P_MOST)
    fixed_units = int(round(nominal / P_MOST))
    rng = np.random.default_rng(seed)
    worst = [worst_error(bank(rng, sigma, lsb_per_unit, fixed_units), nominal, points)
             for _ in range(samples)]
    return np.array(worst)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mocra.unit_mismatch")
    parser.add_argument("--samples", type=int, default=4000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    if args.samples < 1:
        print("unit_mismatch: --samples must be at least 1", file=sys.stderr)
        return 1
    print("| width (um) | unit length (um) | unit sigma | unit in LSB | median | 99th percentile | worst |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for w_um, l_um in ((0.35, 8.5), (0.69, 19.9)):
        sigma = unit_sigma(w_um, l_um)
        for lsb_per_unit in (2, 4):
            worst = study(sigma, lsb_per_unit, args.samples, args.seed)
            print(f"| {w_um} | {l_um} | {100 * sigma:.2f} % | {lsb_per_unit} "
                  f"| {100 * np.median(worst):.2f} % | {100 * np.percentile(worst, 99):.2f} % "
                  f"| {100 * worst.max():.2f} % |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
