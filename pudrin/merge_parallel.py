# ============================================================================
# merge_parallel.py  Parallel MOS fingers of an extraction as one instance
# ============================================================================
"""Merge the MOS fingers that Magic extracts one by one into one instance a parallel group.

Fingers of one model, width and length on the same gate, bulk and pair of drain and source nets
are in parallel, and a PSP instance of ng fingers simulates them as the schematic writes them.
Each group becomes one instance with the group's total width and junction areas, with every
finger's diffusion counted on the side that the group's first finger calls its drain. A dummy
with all four terminals on one net carries nothing and is dropped. The wiring capacitors and
every other line stay as extracted. A transient of the whole element evaluates every instance at
every time point: with the bias and vmid as Magic extracts them (291 fingers against the
schematics' 54 instances) a stepped tone ran 50 % longer.

    python -m pudrin.merge_parallel EXTRACTED OUTPUT
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from .merge_fingers import MergeError, fmt, number

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("as", "ad", "ps", "pd")


def finger(line):
    """Name, model, nets (d g s b) and parameters of a MOS finger line, else None."""
    words = line.split()
    if len(words) < 6 or words[0][:1].lower() != "x" or words[5].lower() not in MODELS:
        return None
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise MergeError(f"unparsed word {word!r} in {line[:60]!r}")
        params[key.lower()] = value
    unknown = set(params) - {"w", "l", "ng", "m", "rfmode", "pre_layout", *AREAS}
    if unknown:
        raise MergeError(f"a finger with {', '.join(sorted(unknown))}: {line[:60]!r}")
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"a finger without {key}: {line[:60]!r}")
    if params.get("rfmode", "0") != "0":
        raise MergeError(f"an RF-mode device belongs to merge_fingers: {line[:60]!r}")
    if int(params.get("ng", "1")) != 1 or int(params.get("m", "1")) != 1:
        raise MergeError(f"a finger already carries ng or m: {line[:60]!r}")
    return words[0], words[5].lower(), words[1:5], params


def merge(text):
    """The extraction with each parallel group of MOS fingers as one instance.

    Returns the new text, the number of instances written and the number of dummies dropped.
    """
    lines = re.sub(r"\n\+", " ", text).splitlines()
    groups = defaultdict(list)
    kept, first_at, dropped = [], {}, 0
    for line in lines:
        found = finger(line)
        if not found:
            kept.append(line)
            continue
        name, model, nets, params = found
        drain, gate, source, bulk = (net.lower() for net in nets)
        if len({drain, gate, source, bulk}) == 1:
            dropped += 1
            continue
        key = (model, tuple(sorted((drain, source))), gate, bulk,
               round(number(params["l"]) * 1e9), round(number(params["w"]) * 1e9))
        groups[key].append((name, nets, params))
        first_at.setdefault(key, len(kept))
        kept.append(None)

    for key, group in groups.items():
        name, nets, params = group[0]
        drain = nets[0].lower()
        total = dict.fromkeys(AREAS, 0.0)
        for _, finger_nets, finger_params in group:
            areas = {field: number(finger_params.get(field, "0")) for field in AREAS}
            if finger_nets[0].lower() != drain:
                areas["as"], areas["ad"], areas["ps"], areas["pd"] = areas["ad"], areas["as"], areas["pd"], areas["ps"]
            for field in AREAS:
                total[field] += areas[field]
        count = len(group)
        kept[first_at[key]] = (f"{name} {' '.join(nets)} {key[0]} w={fmt(number(params['w']) * count, 'u')} "
                               f"l={params['l']} ng={count} as={fmt(total['as'], 'p')} ad={fmt(total['ad'], 'p')} "
                               f"ps={fmt(total['ps'], 'u')} pd={fmt(total['pd'], 'u')} pre_layout=0")
    return "\n".join(line for line in kept if line is not None) + "\n", len(groups), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge Magic's parallel MOS fingers into one instance a group")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text, instances, dropped = merge(args.extracted.read_text())
    except (OSError, MergeError) as failure:
        print(f"merge_parallel: {failure}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* written by pudrin.merge_parallel from {args.extracted}\n" + text)
    print(f"{args.output}: {instances} MOS instances, {dropped} dummies on one net dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
