#!/usr/bin/env python3
# ============================================================================
# gen_dac7.py  Generator of the seven-bit tap DAC netlist
# ============================================================================
import os
import sys

# String
# The string is fed at its top by a PTAT current from bias and ends at vss, so every tap is
# that current times a share of rppd and follows neither vdd nor the sheet resistance.
# 128 units of 22.3 ohm span 0.55 V with bias's 190 uA at tt and 27 C.
RES_LENGTH = 1.0             # um
STRING_WIDTH = 14.78         # um
SHEET, CONTACT, DELTA_W = 260.0, 35.0, 0.006   # rppd ohm/sq, ohm um per end, um

# Selection switches, in fingers of 4.5 um: wider single fingers of the lv models return
# wrong drain currents
TAP_WIDTH, TAP_FINGERS = 18, 4
GROUP_WIDTH, GROUP_FINGERS = 54, 12

# Diffusion extents for as/ad/ps/pd, um
END, SHARED = 0.34, 0.38


def unit_ohm(width):
    return SHEET * RES_LENGTH / (width + DELTA_W) + 2 * CONTACT / width


def num(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def mos(name, kind, drain, gate, source, width, fingers=1, note=""):
    finger = width / fingers
    inner = (fingers - 1) // 2
    if fingers % 2:
        area = finger * (END + inner * SHARED)
        perim = 2 * (finger * (inner + 1) + END + inner * SHARED)
        source_area, drain_area, source_perim, drain_perim = area, area, perim, perim
    else:
        source_area = finger * (2 * END + (fingers - 2) / 2 * SHARED)
        drain_area = finger * SHARED / 2 * fingers
        source_perim = 2 * (finger * (fingers / 2 + 1) + 2 * END + (fingers - 2) / 2 * SHARED)
        drain_perim = (finger + SHARED) * fingers
    model, bulk = ("sg13_lv_nmos", "vss") if kind == "n" else ("sg13_lv_pmos", "vdd")
    line = (f"x{name:<7} {drain:<6} {gate:<6} {source:<6} {bulk:<4} {model} w={num(width)}u l=0.13u "
            f"ng={fingers} as={num(source_area)}p ad={num(drain_area)}p "
            f"ps={num(source_perim)}u pd={num(drain_perim)}u")
    return line + (f"  ; {note}" if note else "")


def ruled(title):
    rule = "* " + "-" * 76
    return ["", rule, f"* {title}", rule]


def nand2(name, out, a, b):
    return [mos(f"{name}n", "n", out, a, f"{name}s", 2, note="series pair, twice the width"),
            mos(f"{name}m", "n", f"{name}s", b, "vss", 2, note="series pair, twice the width"),
            mos(f"{name}p", "p", out, a, "vdd", 1, note="drives two small NOR inputs"),
            mos(f"{name}q", "p", out, b, "vdd", 1, note="drives two small NOR inputs")]


def nor2(name, out, a, b, wn, wp, note):
    return [mos(f"{name}n", "n", out, a, "vss", wn, note=note),
            mos(f"{name}m", "n", out, b, "vss", wn, note=note),
            mos(f"{name}p", "p", f"{name}s", a, "vdd", wp, note="series pair, twice the nMOS"),
            mos(f"{name}q", "p", out, b, f"{name}s", wp, note="series pair, twice the nMOS")]


def build():
    ws = STRING_WIDTH
    lines = [
        "* " + "=" * 76,
        "* dac7.spice  Seven-bit rppd string DAC, generated file",
        "* " + "=" * 76,
        "* Written by cells/gen_dac7.py. Do not edit by hand, rerun the generator.",
        "",
        ".subckt dac7 d0 d1 d2 d3 d4 d5 d6 en out top vdd vss",
    ]

    lines += ruled("Input inverters")
    for bit in range(7):
        lines += [mos(f"i{bit}n", "n", f"d{bit}b", f"d{bit}", "vss", 1, note="light load on the input wiring"),
                  mos(f"i{bit}p", "p", f"d{bit}b", f"d{bit}", "vdd", 2, note="balanced edges"),
                  mos(f"t{bit}n", "n", f"d{bit}t", f"d{bit}b", "vss", 1, note="a few predecoder gates"),
                  mos(f"t{bit}p", "p", f"d{bit}t", f"d{bit}b", "vdd", 2, note="balanced edges")]
    lines += [mos("ien", "n", "enb", "en", "vss", 1, note="light load on the input wiring"),
              mos("iep", "p", "enb", "en", "vdd", 2, note="balanced edges")]

    lines += ruled("Predecoders, active low")
    for name, (low, high) in (("a", (0, 1)), ("b", (3, 4)), ("c", (5, 6))):
        for k in range(4):
            first = f"d{low}t" if k & 1 else f"d{low}b"
            second = f"d{high}t" if k & 2 else f"d{high}b"
            lines += nand2(f"{name}{k}", f"{name}{k}b", first, second)

    lines += ruled("Tap lines, one of eight")
    lines.append("* Each line drives 16 tap gates, about 0.4 pF.")
    for k in range(8):
        lines += nor2(f"f{k}", f"f{k}", f"a{k & 3}b", "d2b" if k & 4 else "d2t", 2, 4,
                      "edges of 3 ns into 16 tap gates")

    lines += ruled("Group lines, one of sixteen")
    for j in range(16):
        lines += nor2(f"g{j}", f"g{j}", f"b{j & 3}b", f"c{j >> 2}b", 1, 2, "one group gate")

    lines += ruled("Off clamp")
    lines.append("* bias stops the string's current while en is low, so the string needs no gate")
    lines.append(mos("clamp", "n", "out", "enb", "vss", 1, note="holds out at vss while off"))

    lines += ruled("String, 128 units from vss (tap 0) to top")
    lines.append(f"* Units of {unit_ohm(ws):.1f} ohm; top takes the current from bias.")
    for i in range(128):
        lower = "vss" if i == 0 else f"t{i}"
        upper = "top" if i == 127 else f"t{i + 1}"
        lines.append(f"xr{i:<5} {lower:<5} {upper:<5} vss rppd w={num(ws)}u l={num(RES_LENGTH)}u b=0")

    lines += ruled("Tap switches onto 16 group buses")
    lines.append("* Every bus holds one tap for every code, so no bus floats.")
    lines.append("* nMOS with gates at vdd pass every tap, because the top tap stays under 0.7 V.")
    lines.append(f"* {TAP_WIDTH}u sets the on-resistance at the top tap at slow_cold, where body")
    lines.append("* effect leaves the least overdrive.")
    for i in range(128):
        tap = "vss" if i == 0 else f"t{i}"
        lines.append(mos(f"s{i}", "n", f"bus{i // 8}", f"f{i % 8}", tap, TAP_WIDTH, TAP_FINGERS))

    lines += ruled("Group switches onto out")
    lines.append(f"* {GROUP_WIDTH}u nMOS, three times the tap switch for the least resistance per area.")
    for j in range(16):
        lines.append(mos(f"w{j}", "n", "out", f"g{j}", f"bus{j}", GROUP_WIDTH, GROUP_FINGERS))

    lines += ["", ".ends dac7"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "dac7.spice")
    with open(target, "w") as handle:
        handle.write(build())
