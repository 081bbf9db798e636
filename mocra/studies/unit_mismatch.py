import argparse
import math
import sys

import numpy as np

from mocra import design_values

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


def worst_error(resistance, nominal, points, p_least=P_LEAST, p_most=P_MOST):
    # The best code at each p, as a search that finds the nearest code would.
    p = np.linspace(p_least, p_most, points)
    error = p[:, None] * resistance[None, :] / nominal - 1.0
    return float(np.max(np.min(np.abs(error), axis=1)))


def exact_worst(levels, nominal, p_least, p_most):
    """The worst error of the best code over every p from p_least to p_most,
    and the p where it falls. It is taken at both ends and wherever two
    neighbouring levels tie, where no grid can miss it."""
    if not (0.0 < p_least <= p_most):
        raise ValueError(f"no p range from {p_least:g} to {p_most:g}")
    values = np.unique(np.asarray(levels, dtype=float))
    if values.size == 0 or values[0] <= 0.0 or nominal <= 0.0:
        raise ValueError("the levels and the nominal value must be positive")
    ties = 2.0 * nominal / (values[:-1] + values[1:])
    candidates = np.concatenate(([p_least, p_most], ties[(ties > p_least) & (ties < p_most)]))
    errors = np.min(np.abs(candidates[:, None] * values[None, :] / nominal - 1.0), axis=1)
    where = int(np.argmax(errors))
    return float(errors[where]), float(candidates[where])


def study(sigma, lsb_per_unit, samples, seed, points=2001):
    # The fixed part is the nominal over P_MOST and 31 LSB span the range.
    lsb = 1.0 / lsb_per_unit
    nominal = 31 * lsb / (1.0 / P_LEAST - 1.0 / P_MOST)
    fixed_units = int(round(nominal / P_MOST))
    rng = np.random.default_rng(seed)
    worst = [worst_error(bank(rng, sigma, lsb_per_unit, fixed_units), nominal, points)
             for _ in range(samples)]
    return np.array(worst)


# ONE DEVICE A SEGMENT
# The chosen arrangement: a plain series bank, fixed part and segments of 1 to
# 16 LSB sized by mocra.studies.arrangement's closed form, each one device of the
# unit's width and its own length.
ETCH_UM = 0.056
CROWDING_UM = 0.0672
CROWDING_BELOW_UM = 0.69
SHEET = 2000.0


def ohm_per_um(w_um):
    return SHEET / (w_um - ETCH_UM - CROWDING_UM * max(CROWDING_BELOW_UM - w_um, 0.0))


def device_bank(resistance, w_um, p_least=P_LEAST, p_most=P_MOST):
    """Fixed part and segment values in Ohm, lengths in um and sigmas of the
    series bank for a resistor of the given nominal value."""
    from mocra.studies.arrangement import series_closed_form
    _, fixed, lsb = series_closed_form(p_least, p_most)
    values = np.array([fixed] + [lsb * 2 ** bit for bit in range(5)]) * resistance
    lengths = values / ohm_per_um(w_um)
    return values, lengths, unit_sigma(w_um, lengths)


# The bank is sized for a range that holds 3 sigma of the resistor's own
# mismatch, and each drawn bank is then held to the range without it, so
# that the mismatch counts once.
def device_study(resistance, w_um, samples, seed, sized=(P_LEAST, P_MOST), held=(P_LEAST, P_MOST), points=2001):
    if w_um <= ETCH_UM:
        raise ValueError(f"a width of {w_um} um leaves no resistor after the etch bias")
    values, _, sigmas = device_bank(resistance, w_um, *sized)
    rng = np.random.default_rng(seed)
    codes = np.arange(CODES)
    worst = []
    for _ in range(samples):
        drawn = values * (1.0 + sigmas * rng.standard_normal(values.size))
        level = np.full(CODES, drawn[0])
        for bit in range(5):
            level += ((codes >> bit) & 1 == 0) * drawn[bit + 1]
        worst.append(worst_error(level, resistance, points, *held))
    return np.array(worst)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mocra.studies.unit_mismatch")
    parser.add_argument("--samples", type=int, default=4000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--device", action="store_true", help="study one device a segment")
    parser.add_argument("--banks", action="store_true", help="study the drawn banks of design/banks.tcl")
    parser.add_argument("--values", default=VALUES, help="design values with the banks (with --banks)")
    parser.add_argument("--held", type=float, nargs=2, default=(0.644, 1.564), metavar=("P_LEAST", "P_MOST"),
                        help="p range the drawn banks are held to, without the resistor's own mismatch")
    args = parser.parse_args(argv)
    if args.samples < 1:
        print("unit_mismatch: --samples must be at least 1", file=sys.stderr)
        return 1
    least, most = args.held
    if not (math.isfinite(least) and math.isfinite(most) and 0.0 < least < most):
        print(f"unit_mismatch: --held {least:g} {most:g} is no finite, positive and upward p range", file=sys.stderr)
        return 1
    if args.device:
        return device_table(args.samples, args.seed, args.held)
    if args.banks:
        try:
            return banks_table(args.samples, args.seed, tuple(args.held), args.values)
        except ValueError as error:
            print(f"unit_mismatch: {error}", file=sys.stderr)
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


# The first integrator's 330 kOhm and the second's two resistors of the
# design table, at each width.
DEVICE_CASES = (("Rin1, Rdac1", 330e3), ("R2", 1.25e6), ("Rdac2", 1.99e6))
DEVICE_WIDTHS = (0.35, 0.69, 1.0, 1.41)


def device_table(samples, seed, held):
    print("| resistor | width (um) | LSB device length (um) | LSB sigma | poly area (um2) | median | "
          "99th percentile | worst |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    for name, resistance in DEVICE_CASES:
        for w_um in DEVICE_WIDTHS:
            _, lengths, sigmas = device_bank(resistance, w_um)
            worst = device_study(resistance, w_um, samples, seed, held=tuple(held))
            print(f"| {name} | {w_um} | {lengths[1]:.2f} | {100 * sigmas[1]:.2f} % | {w_um * lengths.sum():.0f} "
                  f"| {100 * np.median(worst):.2f} % | {100 * np.percentile(worst, 99):.2f} % "
                  f"| {100 * worst.max():.2f} % |")
    return 0


# THE DRAWN BANKS
# Each bank of design/banks.tcl as drawn: the parts' values and sizes from
# build/design/dsm.values, a closed switch at its on-resistance in parallel
# with its segment.
VALUES = str(design_values.VALUES)
PARTS = ("f", "s16", "s8", "s4", "s2", "s1")
EXTRACTED_EXTRA_UM = 0.16


def read_banks(path=VALUES):
    from mocra.readers.bank_reader import read_values, table
    from mocra.readers.layout import ReaderError
    try:
        values = read_values(path)
        names = sorted({key[5:-4] for key in values if key.startswith("bank_") and key.endswith("_dac")})
        if not names:
            raise ValueError(f"{path} holds no bank; write it with make build")
        banks = []
        for name in names:
            parts = table(values, name)
            prefix = f"bank_{name}_"
            banks.append({
                "name": name, "value": values[prefix + "value_ohm"], "switch": values[prefix + "switch_ohm"],
                "devices": int(values[prefix + "devices"]),
                "range": (values[prefix + "p_min"], values[prefix + "p_max"]),
                "ohm": np.array([values[f"{prefix}{part}_ohm"] for part in PARTS]),
                "width": np.array([parts[part][1] for part in PARTS]),
                "length": np.array([parts[part][2] for part in PARTS])})
    except (ReaderError, KeyError) as error:
        raise ValueError(str(error)) from error
    return banks


def drawn_levels(ohm, switch):
    codes = np.arange(CODES)
    level = np.full(CODES, ohm[0])
    for bit in range(5):
        segment = ohm[5 - bit]
        closed = segment * switch / (segment + switch)
        level += np.where((codes >> bit) & 1, closed, segment)
    return level


def drawn_study(bank, samples, seed, held, points=2001):
    sigmas = unit_sigma(bank["width"], bank["length"] + EXTRACTED_EXTRA_UM)
    rng = np.random.default_rng(seed)
    worst = [worst_error(drawn_levels(bank["ohm"] * (1.0 + sigmas * rng.standard_normal(len(PARTS))),
                                      bank["switch"]), bank["value"], points, *held)
             for _ in range(samples)]
    return np.array(worst), sigmas


def banks_table(samples, seed, held, path=VALUES):
    banks = read_banks(path)
    print("| bank | p range | matched worst over the range | at p |")
    print("| --- | --- | --- | --- |")
    for bank in banks:
        worst, where = exact_worst(drawn_levels(bank["ohm"], bank["switch"]), bank["value"], *bank["range"])
        print(f"| {bank['name']} | {bank['range'][0]:.4f} to {bank['range'][1]:.4f} | {100 * worst:.3f} % "
              f"| {where:.4f} |")
    print()
    print("| bank | width (um) | devices | LSB sigma | poly area (um2) | matched | median | 99th percentile | worst |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    total = 0
    for bank in banks:
        matched = worst_error(drawn_levels(bank["ohm"], bank["switch"]), bank["value"], 2001, *held)
        worst, sigmas = drawn_study(bank, samples, seed, held)
        area = float(np.sum(bank["width"] * bank["length"]))
        total += bank["devices"]
        print(f"| {bank['name']} | {bank['width'][0]:g} | {bank['devices']} | {100 * sigmas[-1]:.2f} % | {area:.0f} "
              f"| {100 * matched:.2f} % | {100 * np.median(worst):.2f} % | {100 * np.percentile(worst, 99):.2f} % "
              f"| {100 * worst.max():.2f} % |")
    print(f"res_xhigh_po devices in the {len(banks)} banks of one side: {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
