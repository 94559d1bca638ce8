from . import measure

BAND = 0.01
NODES = ("xp", "xn", "outp", "outn")

# name, code, whether the supply ramps, rail that holds the integrating nodes
STARTS = [("op0", 0, False, None), ("op15", 15, False, None),
          ("ramp0", 0, True, None), ("ramp15", 15, True, None),
          ("high0", 0, False, "vdd"), ("high15", 15, False, "vdd"),
          ("low0", 0, False, "vss"), ("low15", 15, False, "vss")]


def figures(records, vcm):
    """Settling time of every start against the operating-point start of its code, and each start's final
    common-mode error, from records of {name: (time, {node: voltage})}. A start that ends more than the band
    away from that state never settles, and is given the whole record."""
    for name, *_ in STARTS:
        if name not in records:
            raise measure.MeasurementError(f"there is no record of the start {name}")
        time, traces = records[name]
        if missing := [node for node in NODES if node not in traces]:
            raise measure.MeasurementError(f"the start {name} has no trace of {' '.join(missing)}")
    lengths = {float(records[name][0][-1]) for name, *_ in STARTS}
    if max(lengths) - min(lengths) > 1e-9 * max(lengths):
        raise measure.MeasurementError(f"the starts end at different times ({', '.join(f'{value:g}' for value in sorted(lengths))})")
    final = {name: {node: float(trace[-1]) for node, trace in traces.items()} for name, (_, traces) in records.items()}

    found = []
    for name, code, _, _ in STARTS:
        time, traces = records[name]
        target = final[f"op{code}"]
        times = [measure.settle_time(time, traces[node], target[node], BAND) for node in NODES]
        settled = None if None in times else max(times)
        common = [(final[name][f"{side}p"] + final[name][f"{side}n"]) / 2 - vcm for side in ("x", "out")]
        found.append((name, settled, max(abs(value) for value in common)))
    return max(lengths), found
