# ============================================================================
# merge_fingers.py  RF-mode varactor units rebuilt from Magic's fingers
# ============================================================================
"""Merge the fingers that Magic extracts back into one RF-mode instance a drawn unit.

The RF mode adds its gate offset and bulk resistance once an instance, so a unit must be one
instance, as the kit's own LVS writes the rfnmos cell. Only the RF-mode MOS lines change. Each
group of fingers on the same four nets and length becomes the units that the schematic instance
on those nets holds, with w and ng of one unit and the group's junction areas shared out evenly.
The units of one varactor are then alike and in parallel, so they are written as one instance with
m, as netgen reduces them and as the schematic simulates them: an instance for each unit would cost
the load grid eighteen device evaluations for one.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MODEL = "sg13_lv_nmos"
KEYS = ("w", "l", "ng", "m", "as", "ad", "ps", "pd")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(ValueError):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not found:
        raise MergeError(f"not a number: {text!r}")
    return float(found[1]) * SUFFIX[found[2]]


def joined_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def device(line):
    """Name, nets (d g s b) and parameters of an sg13_lv_nmos instance line, else None."""
    words = line.split()
    if len(words) < 6 or words[0][:1].lower() != "x" or words[5].lower() != MODEL:
        return None
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise MergeError(f"unparsed word {word!r} in {line[:60]!r}")
        params[key.lower()] = value
    return words[0], tuple(words[1:5]), params


def schematic_units(text):
    """For each schematic varactor, keyed by its nets and length: its name, and w, ng and m of its units."""
    units = {}
    for line in joined_lines(text):
        found = device(line)
        if not found:
            continue
        name, nets, params = found
        if params.get("rfmode") != "1":
            continue
        key = group_key(nets, params)
        if key in units:
            raise MergeError(f"two schematic varactors on {nets}")
        units[key] = (name, number(params["w"]), int(params.get("ng", "1")), int(params.get("m", "1")))
    if not units:
        raise MergeError("the schematic holds no RF-mode varactor")
    return units


def group_key(nets, params):
    drain, gate, source, bulk = (net.lower() for net in nets)
    return tuple(sorted((drain, source))), gate, bulk, round(number(params["l"]) * 1e9)


def fmt(value, unit):
    return f"{value / SUFFIX[unit]:.6g}{unit}"


def merge(extracted, schematic):
    """The extracted netlist with each schematic varactor's fingers merged into its units.

    Returns the new text and the number of units written for each schematic varactor.
    """
    units = schematic_units(schematic)
    fingers = defaultdict(list)
    kept, first_at = [], {}
    for line in joined_lines(extracted):
        found = device(line)
        if found and found[2].get("rfmode") == "1":
            _, nets, params = found
            key = group_key(nets, params)
            if key not in units:
                raise MergeError(f"an RF-mode device on {nets} has no varactor in the schematic")
            fingers[key].append((nets, params))
            first_at.setdefault(key, len(kept))
            kept.append(None)
        else:
            kept.append(line)

    written = {}
    for key, (name, width, ng, count) in units.items():
        group = fingers.get(key)
        if not group:
            raise MergeError(f"no extracted finger for the varactor on {key[:3]}")
        finger_width = width / ng
        for _, params in group:
            if int(params.get("ng", "1")) != 1 or int(params.get("m", "1")) != 1:
                raise MergeError("a finger already carries ng or m")
            if abs(number(params["w"]) - finger_width) > 1e-3 * finger_width:
                raise MergeError(f"a finger of w={params['w']} in a varactor of {fmt(finger_width, 'u')} fingers")
        if len(group) != ng * count:
            raise MergeError(f"{len(group)} fingers on {key[:3]}, the schematic holds {count} units of {ng}")
        nets = group[0][0]
        total = {field: sum(number(params.get(field, "0")) for _, params in group) for field in ("as", "ad", "ps", "pd")}
        length = group[0][1]["l"]
        kept[first_at[key]] = (f"{name} {' '.join(nets)} {MODEL} w={fmt(width, 'u')} l={length} ng={ng} m={count} "
                               f"as={fmt(total['as'] / count, 'p')} ad={fmt(total['ad'] / count, 'p')} "
                               f"ps={fmt(total['ps'] / count, 'u')} pd={fmt(total['pd'] / count, 'u')} "
                               "rfmode=1 pre_layout=0")
        written[key] = count
    return "\n".join(line for line in kept if line is not None) + "\n", written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge Magic's varactor fingers into RF-mode units")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text, written = merge(args.extracted.read_text(), args.schematic.read_text())
    except (OSError, MergeError) as failure:
        print(f"merge_fingers: {failure}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* written by pudrin.merge_fingers from {args.extracted}\n" + text)
    for key, count in written.items():
        print(f"{'/'.join(key[0])}: {count} units")
    return 0


if __name__ == "__main__":
    sys.exit(main())
