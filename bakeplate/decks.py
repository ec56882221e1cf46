"""Bench decks of the primitive sweep, rendered from the templates in benches/."""

from itertools import product

from bakeplate.primitive import render

# gates and delay bench timing, in ns
HOLD = 5
EDGE = 0.1
STEP = 0.1
DELAY_STEP = 0.005


def mirror_deck(entries):
    return render("mirror.sp.j2", mirrors=entries)


def pair_deck(entries):
    return render("pair.sp.j2", pairs=entries)


def combinations(inputs):
    """Every input combination in truth-table order, the first input as the most significant bit."""
    return list(product((0, 1), repeat=inputs))


def wave(levels, hold=HOLD, edge=EDGE):
    """PWL points of one input that takes the given level in each hold period in turn."""
    points = [(0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * hold
            points += [(start, levels[index - 1]), (start + edge, levels[index])]
    return " ".join(f"{time:g}n {'{vdd}' if level else '0'}" for time, level in points)


def sequence(table, expected):
    """Steps that visit every combination once, each entered from one of the opposite output.

    An output left floating then keeps the wrong level and reads wrong, where entering from a
    combination of the same output would let it pass. Returns the steps and, for each
    combination in table order, its step.
    """
    steps, samples = [], []
    for levels, level in zip(table, expected):
        before = next((other for other, result in zip(table, expected) if result != level), None)
        if before is not None:
            steps.append(before)
        steps.append(levels)
        samples.append(len(steps) - 1)
    return steps, samples


def gate_entry(name, inputs, logic, ties):
    """One gate of the bench: its waves, its expected outputs and its loads' tied inputs.

    logic maps a tuple of input levels to the output level, and ties are the nets on the
    inputs of a load copy other than the first.
    """
    if len(ties) != inputs - 1:
        raise ValueError(f"{name}: {inputs} inputs need {inputs - 1} tied load inputs, "
                         f"not {len(ties)}")
    table = combinations(inputs)
    expected = [int(logic(levels)) for levels in table]
    if any(level not in (0, 1) for level in expected):
        raise ValueError(f"{name}: the logic must give 0 or 1")
    steps, samples = sequence(table, expected)
    waves = [wave([levels[position] for levels in steps]) for position in range(inputs)]
    return {"name": name, "waves": waves, "expected": expected, "samples": samples,
            "steps": len(steps), "ties": list(ties)}


def gate_deck(entries, hold=HOLD):
    stop = hold * max(entry["steps"] for entry in entries)
    return render("gates.sp.j2", gates=entries, hold=hold, step=STEP, stop=stop)


def delay_entry(name, inputs, driven, inverting, ties):
    """One gate of the delay bench, given its input names and the one driven.

    The other inputs take the tied nets in order, and so do the load copies' inputs after
    the first.
    """
    if driven not in inputs:
        raise ValueError(f"{name}: {driven!r} is not one of its inputs {inputs}")
    if len(ties) != len(inputs) - 1:
        raise ValueError(f"{name}: {len(inputs)} inputs need {len(inputs) - 1} tied inputs, "
                         f"not {len(ties)}")
    position = inputs.index(driven)
    nets = list(ties[:position]) + ["IN"] + list(ties[position:])
    return {"name": name, "input": driven, "nets": nets, "inverting": bool(inverting),
            "ties": list(ties)}


def delay_deck(entries):
    return render("delay.sp.j2", gates=entries, edge=EDGE, step=DELAY_STEP)
