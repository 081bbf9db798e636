import argparse
import os
import shutil
import sys
from pathlib import Path

from mocra.spice import MeasureError, library, parse_figures, read_netlist, run_deck, spice_lines, spice_number

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "passive" / "leaf_values.sp"
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "passive"
FIGURES = ("res_kohm", "cap_ff")
TOLERANCE = 0.02

# MODEL CARD AT TT
# sky130_fd_pr__res_xhigh_po and sky130_fd_pr__cap_mim_m3_1 in the kit's
# combined library, typical corner, tnom 25 C for the resistor. The combined
# MIM model is area only, on the drawn sides grown by sw_cap_mim_dw.
RSHEET = 2000.0
ETCH_UM = 0.056
CROWDING_UM = 0.0672
CROWDING_BELOW_UM = 0.69
LENGTH_BIAS_UM = 0.0592
HEAD_OHM_UM = 188.2
HEAD_EXTRA_UM = 1.41
BODY_TC1 = -1.47e-3 - 5e-7 * RSHEET
BODY_TC2 = 2.7e-6
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
RES_TNOM_C = 25.0
MIM_AREA_FF = 2.00
MIM_GROWTH_UM = 0.15  # sw_cap_mim_dw, added to both sides


def hand_resistance_kohm(w_um, l_um, temp_c):
    weff = w_um - ETCH_UM - CROWDING_UM * max(CROWDING_BELOW_UM - w_um, 0.0)
    leff = l_um - LENGTH_BIAS_UM
    delta = temp_c - RES_TNOM_C
    body = RSHEET * leff / weff * (1 + BODY_TC1 * delta + BODY_TC2 * delta ** 2)
    head = HEAD_OHM_UM / (weff + HEAD_EXTRA_UM) * (1 + HEAD_TC1 * delta + HEAD_TC2 * delta ** 2)
    return (body + 2 * head) / 1e3


def hand_capacitance_ff(w_um, l_um, wiring_ff=0.0):
    return MIM_AREA_FF * (w_um + MIM_GROWTH_UM) * (l_um + MIM_GROWTH_UM) + wiring_ff


# NETLISTS
def device(text, path, name):
    for line in spice_lines(text):
        tokens = line.split()
        if tokens[0][0].lower() == "x" and name in tokens:
            sizes = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
            if "w" not in sizes and name.endswith("_0p35"):
                sizes["w"] = "0.35"
            if "w" not in sizes or "l" not in sizes:
                raise MeasureError(f"{path}: {name} has no w or l")
            return spice_number(sizes["w"]), spice_number(sizes["l"])
    raise MeasureError(f"{path} holds no {name}")


def plate_wiring_ff(text, path="cap", top="TOP", bottom="BOT"):
    total = 0.0
    for line in spice_lines(text):
        tokens = line.split()
        if tokens[0][0].lower() != "c":
            continue
        if len(tokens) < 4:
            raise MeasureError(f"{path}: capacitor line {line!r} has no value")
        if {tokens[1], tokens[2]} == {top, bottom}:
            total += spice_number(tokens[3]) * 1e15
    return total


def hand_values(res_text, cap_text, temp_c, res_path="res", cap_path="cap"):
    res_w, res_l = device(res_text, res_path, "sky130_fd_pr__res_xhigh_po_0p35")
    cap_w, cap_l = device(cap_text, cap_path, "sky130_fd_pr__cap_mim_m3_1")
    return {"res_kohm": hand_resistance_kohm(res_w, res_l, temp_c),
            "cap_ff": hand_capacitance_ff(cap_w, cap_l, plate_wiring_ff(cap_text, cap_path))}


def compare(measured, hand):
    errors = []
    for name in FIGURES:
        error = measured[name] / hand[name] - 1.0
        if abs(error) > TOLERANCE:
            errors.append(f"{name} = {measured[name]:.4g} against {hand[name]:.4g} by hand, "
                          f"{100 * error:+.1f} % is past {100 * TOLERANCE:.0f} %")
    if errors:
        raise MeasureError("; ".join(errors))


# RUN
def run(res_path, cap_path, pdk_root, out=OUT, process="tt", temp_c=27.0):
    for path in (res_path, cap_path):
        if not Path(path).exists():
            raise MeasureError(f"{path} is missing, build and extract the 1x1 arrays first")
    res_text, cap_text = read_netlist(res_path), read_netlist(cap_path)
    hand = hand_values(res_text, cap_text, temp_c, res_path, cap_path)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    (out / "corner.spice").write_text(f".lib {library(pdk_root)} {process}\n.temp {temp_c:g}\n")
    shutil.copy(res_path, out / "res_r1c1.spice")
    shutil.copy(cap_path, out / "cap_r1c1.spice")
    shutil.copy(DECK, out / DECK.name)
    run_deck(out, DECK.name)
    path = out / "figures.txt"
    if not path.exists():
        raise MeasureError(f"ngspice printed no figures into {path}")
    measured = parse_figures(path.read_text(errors="replace"), FIGURES)
    compare(measured, hand)
    return measured, hand


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mocra.leaf_values")
    parser.add_argument("--netlists", type=Path, default=EXTRACTED)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("leaf_values: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        measured, hand = run(args.netlists / "res_r1c1.spice", args.netlists / "cap_r1c1.spice",
                             pdk_root, args.out)
    except MeasureError as error:
        print(f"leaf_values: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name}: simulated {measured[name]:.2f}, by hand {hand[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
