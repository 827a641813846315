# ============================================================================
# scan.py  Scan and update stimulus for the phase table
# ============================================================================
"""PWL stimulus that loads the phase table by scan and steps its phase word."""

FRAME_BITS = 22
PERIOD = 10e-9
EDGE = 100e-12
# in the port order of pudrin_ctrl, buses MSB first, as d_cosim takes its input vector
INPUTS = ("clk", "rst_n", "scan_en", "scan_in", "load", "update",
          "phase4", "phase3", "phase2", "phase1", "phase0", "read")


def frame_bits(element, state, c1, c2):
    """Bits of one frame {element, state, c1, c2}, MSB first."""
    fields = ((element, 3, "element"), (state, 5, "state"),
              (c1, 7, "c1"), (c2, 7, "c2"))
    bits = []
    for value, width, name in fields:
        if not isinstance(value, int) or isinstance(value, bool):
            raise TypeError(f"{name} must be an integer, got {value!r}")
        if not 0 <= value < (1 << width):
            raise ValueError(f"{name} = {value} does not fit in {width} bits")
        bits += [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]
    return bits


def stimulus(entries, element, updates, dwell=200e-9, reset_cycles=2):
    """Return ({input: PWL text}, {event: time in s}) for the table inputs.

    entries  list of (state, c1, c2), loaded in order
    element  element number carried in every frame
    updates  phase words, each taken on one update strobe and held for dwell
    """
    if not entries:
        raise ValueError("no table entries to load")
    dwell_cycles = max(1, round(dwell / PERIOD))

    # One level per input and clock cycle
    # Inputs change on the falling edge, half a period from the sampling edge.
    cycles = []
    events = {}

    def cycle(**levels):
        cycles.append(levels)

    for _ in range(reset_cycles):
        cycle(rst_n=0)
    cycle()

    for index, (state, c1, c2) in enumerate(entries):
        events[f"frame{index}"] = (len(cycles) + 0.5) * PERIOD
        for bit in frame_bits(element, state, c1, c2):
            cycle(scan_en=1, scan_in=bit)
        cycle(load=1)
        cycle()
    events["loaded"] = len(cycles) * PERIOD

    for index, word in enumerate(updates):
        if not isinstance(word, int) or not 0 <= word < 32:
            raise ValueError(f"phase word {word!r} is not 0 to 31")
        phase = {f"phase{bit}": (word >> bit) & 1 for bit in range(5)}
        events[f"update{index}"] = (len(cycles) + 0.5) * PERIOD
        cycle(update=1, **phase)
        for _ in range(dwell_cycles - 1):
            cycle(**phase)
    stop = len(cycles) * PERIOD
    events["stop"] = stop

    # Levels per input, with rst_n high and everything else low by default
    default = {name: 0 for name in INPUTS}
    default["rst_n"] = 1
    waves = {}
    for name in INPUTS:
        if name == "clk":
            continue
        levels = [step.get(name, default[name]) for step in cycles]
        waves[name] = _pwl([(n * PERIOD, level) for n, level in enumerate(levels)])

    clock = []
    for n in range(len(cycles)):
        clock += [(n * PERIOD, 0), ((n + 0.5) * PERIOD, 1)]
    waves["clk"] = _pwl(clock)
    return waves, events


def _pwl(changes):
    """PWL points in units of vdd, with a ramp of EDGE at each change."""
    points = [(0.0, changes[0][1])]
    level = changes[0][1]
    for time, new in changes[1:]:
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return " ".join(f"{time * 1e9:.4f}n {value}" for time, value in points)


def spice_sources(waves, vdd="vdd", prefix="v"):
    """One PWL voltage source per input, levels scaled by the vdd parameter."""
    lines = []
    for name in INPUTS:
        points = waves[name].split()
        scaled = " ".join(
            f"{points[i]} {{{points[i + 1]}*{vdd}}}" for i in range(0, len(points), 2))
        lines.append(f"{prefix}{name} {name}_src 0 pwl({scaled})")
    return "\n".join(lines) + "\n"
