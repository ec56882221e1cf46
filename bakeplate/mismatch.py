"""Monte Carlo spread of the matched pairs beside the figure Pelgrom's law gives."""

import math
import re
import statistics
import sys
from pathlib import Path

from bakeplate.bench import BenchError, read_figures, run_ngspice
from bakeplate.devices import KIT, MODEL, pdk_root
from bakeplate.sweep import PAIRS, pair_name, pairs

# gate step of side 1 in the sensitivity run
STEP = 1e-4

# lone units in the threshold-spread run
SPREAD_UNITS = 200


def combined(root=None):
    """The kit's combined ngspice models, the ones signoff simulates with."""
    return Path(root or pdk_root()) / KIT / "libs.tech" / "combined"


def models_file(root=None):
    return combined(root) / "continuous" / "models_global.spice"


def coefficient(model, path):
    """The kit's threshold mismatch of one device, in V um: sigma(Vth) = coefficient / sqrt(W L)."""
    text = Path(path).read_text()
    found = re.findall(rf"^\+?\s*sw_mm_vth0_sky130_fd_pr__{re.escape(model)}\s*=\s*(\S+)", text,
                       re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{path}: expected one threshold mismatch for {model}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError as err:
        raise BenchError(f"{path}: {model} threshold mismatch is not a number: "
                         f"{found[0]!r}") from err
    if not value > 0:
        raise BenchError(f"{path}: {model} threshold mismatch is not positive: {value}")
    return value


def pelgrom_pct(coefficient, gm_id, area1, area2):
    """1-sigma of I1 / (ratio x I2) - 1 in %, for sides of the given gate areas (um2)."""
    return 100 * gm_id * coefficient * math.sqrt(1 / area1 + 1 / area2)


def sensitivity_deck(entry, netlist, root=None):
    """The pair bench's bias at 1.2 V with side 1's gate one step further on, at tt and 27 C."""
    library = combined(root) / "sky130.lib.spice"
    name, units, step = entry["name"], entry["units"], STEP
    if entry["polarity"] == "n":
        bias = ["Vg2 g2 0 0.8", f"Vg1 g1 g2 {step}", "Vda d1 0 0.6", "Vdb d2 0 0.6",
                f"Is s 0 {10 * units}u", f"X1 d1 d2 g1 g2 s 0 {name}"]
    else:
        bias = ["Vg2 vdd g2 0.8", f"Vg1 g1 g2 {-step}", "Vda vdd d1 0.6", "Vdb vdd d2 0.6",
                f"Is vdd s {10 * units}u", f"X1 d1 d2 g1 g2 s vdd {name}"]
    return "\n".join([
        f"* {name}: imbalance for a {step * 1e3:g} mV gate step on side 1",
        f".lib {library} tt", ".temp 27", Path(netlist).read_text(), "Vdd vdd 0 1.2", *bias,
        ".control", "op",
        f"let change = (abs(i(vda)) / ({entry['ratio']} * abs(i(vdb))) - 1) / {step}",
        "print change", ".endc", ".end", ""])


def gm_over_id(entry, netlist, folder, root=None):
    """gm/Id of the pair's units, from the change of I1 / (ratio x I2) for a small gate step.

    A step of side 1's gate towards turning it on acts as the opposite threshold shift,
    so the figure must come out positive.
    """
    value = read_figures(run_ngspice(sensitivity_deck(entry, netlist, root), folder), "change")
    if len(value) != 1 or not value[0] > 0:
        raise BenchError(f"{entry['name']}: gate step read {value}, expected one positive figure")
    return value[0]


def spread_deck(polarity, w, l, count, root=None):
    """count lone diode-connected units at 10 uA each, with mismatch on, at tt and 27 C."""
    library = combined(root) / "sky130.lib.spice"
    model = f"sky130_fd_pr__{MODEL[polarity]}"
    lines = [f"* {count} lone {MODEL[polarity]} units of W={w} L={l}, gate-source voltage at 10 uA",
             f".lib {library} tt", ".param MC_MM_SWITCH=1", ".option seed=1", ".temp 27",
             "Vdd vdd 0 1.2"]
    for index in range(count):
        if polarity == "n":
            lines += [f"X{index} d{index} d{index} 0 0 {model} W={w} L={l} nf=1",
                      f"I{index} vdd d{index} 10u"]
        else:
            lines += [f"X{index} d{index} d{index} vdd vdd {model} W={w} L={l} nf=1",
                      f"I{index} d{index} 0 10u"]
    lines += [".control", "op"]
    for index in range(count):
        drop = f"v(d{index})" if polarity == "n" else f"v(vdd) - v(d{index})"
        lines += [f"let vgs = {drop}", "print vgs"]
    return "\n".join(lines + [".endc", ".end", ""])


def device_spread(polarity, w, l, count, folder, root=None):
    """Sample sigma of the gate-source voltage of count lone units, in V."""
    values = read_figures(run_ngspice(spread_deck(polarity, w, l, count, root), folder), "vgs")
    if len(values) != count:
        raise BenchError(f"{len(values)} gate-source voltages for {count} units")
    return statistics.stdev(values)


def sample_sigmas(folder, names):
    """RMS of each pair's imbalance over every mismatch sample under folder, with the count.

    The systematic imbalance after extraction is under 0.01 %, so the RMS of the printed
    magnitudes stands for the 1-sigma spread.
    """
    logs = sorted(Path(folder).glob("tt_sample_*/run.log"))
    if not logs:
        raise BenchError(f"no mismatch samples under {folder}")
    squares = [0.0] * len(names)
    for log in logs:
        values = read_figures(log.read_text(), "imbalance_pct")
        if len(values) != len(names):
            raise BenchError(f"{log}: {len(values)} imbalance figures for {len(names)} pairs")
        squares = [total + value ** 2 for total, value in zip(squares, values)]
    return {name: math.sqrt(total / len(logs)) for name, total in zip(names, squares)}, len(logs)


def report(folder, build="build", root=None):
    entries = pairs()
    sigmas, count = sample_sigmas(folder, [entry["name"] for entry in entries])
    lines = ["| Pair | Samples | Sigma (MC) | gm/Id | Coefficient | Pelgrom | MC / Pelgrom |",
             "|---|---|---|---|---|---|---|"]
    for size, entry in zip(PAIRS, entries):
        polarity, w, l, _, ratio, ring = size
        if ratio != 1 or ring:
            continue
        name = pair_name(*size)
        slope = coefficient(MODEL[polarity], models_file(root))
        gm_id = gm_over_id(entry, Path(build) / "spice" / f"{name}.spice",
                           Path(build) / "mismatch" / name, root)
        area = entry["units"] / 2 * w * l
        hand = pelgrom_pct(slope, gm_id, area, area)
        lines.append(f"| {name} | {count} | {sigmas[name]:.3f} % | {gm_id:.2f} /V | "
                     f"{slope * 1e3:.3f} mV um | {hand:.3f} % | {sigmas[name] / hand:.2f} |")
    lines += ["", "| Unit | Units | Sigma of Vgs | Coefficient / sqrt(W L) | Ratio |",
              "|---|---|---|---|---|"]
    for polarity, w, l in sorted({(size[0], size[1], size[2]) for size in PAIRS if size[4] == 1}):
        spread = device_spread(polarity, w, l, SPREAD_UNITS,
                               Path(build) / "mismatch" / f"spread_{polarity}_{w:g}_{l:g}", root)
        expected = coefficient(MODEL[polarity], models_file(root)) / math.sqrt(w * l)
        lines.append(f"| {MODEL[polarity]} W={w:g} L={l:g} | {SPREAD_UNITS} | "
                     f"{spread * 1e3:.2f} mV | "
                     f"{expected * 1e3:.2f} mV | {spread / expected:.2f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m bakeplate.mismatch SAMPLES_FOLDER")
    print(report(sys.argv[1]))
