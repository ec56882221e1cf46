"""What the dummy-node driver holds: its tracking error, output resistance and random offset.

`python3 -m designs.pfd_cp.follower BUILD` runs the follower of the built netlist with the pump's
bias at every corner and supply, and writes BUILD/pfd_cp/follower.json and follower.md.
"""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bakeplate.bench import BenchError, read_figures, run_ngspice
from bakeplate.devices import MODEL
from bakeplate.mismatch import coefficient, models_file
from designs.pfd_cp import sizing

CPOUT = 0.6
SUPPLIES = (1.1, 1.2, 1.3)
# devices of one side of the stage, for the hand figures
SIDE = {"pair_n": ("xn2", "n"), "pair_p": ("xp2", "p"), "fold": ("xf2", "p"), "casc_p": ("xc2", "p"),
        "casc_n": ("xk2", "n"), "sink": ("xs2", "n"), "out_p": ("xmo", "p"), "out_n": ("xms", "n")}
PARAMETERS = ("gm", "gds", "gmbs")


def vector(name, polarity, parameter):
    return f"@m.xfol.{name}.msky130_fd_pr__{MODEL[polarity]}[{parameter}]"


def deck(netlist, process, temp, vdd, analysis):
    """The follower with the pump's bias, its input held at 0.6 V."""
    lines = [f"* dummy-node driver {process} {temp} {vdd}", f".lib {sizing.LIBRARY} {process}",
             f".temp {temp}", f".include {netlist}", f"Vdd VDD 0 {vdd}", f"Iref VDD IREF {sizing.IREF}",
             "Xbias IREF PBIAS CASCN CASCP VDD 0 bias",
             "Xfol IN OUT IREF PBIAS CASCN CASCP VDD 0 follower",
             f"Vin IN 0 {CPOUT}", "Cdummy OUT 0 4p"]
    if analysis == "op":
        saved = [vector(name, polarity, parameter) for name, polarity in SIDE.values() for parameter in PARAMETERS]
        lines += [".control", "save all " + " ".join(saved), "op",
                  f"let error_mv = (v(out) - {CPOUT}) * 1000", "print error_mv"]
        lines += [f"print {item}" for item in saved]
    else:
        # a 1 A probe into the output, read at 100 Hz, gives the output resistance
        lines += ["Iprobe 0 OUT dc 0 ac 1", ".control", "ac dec 1 100 100",
                  "let rout = abs(v(out))", "print rout"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def read_op(output):
    figures = {"error_mv": read_figures(output, "error_mv")[0]}
    for key, (name, polarity) in SIDE.items():
        for parameter in PARAMETERS:
            text = vector(name, polarity, parameter)
            found = [line for line in output.splitlines() if line.strip().startswith(text + " =")]
            if len(found) != 1:
                raise BenchError(f"no {text} in the follower's operating point")
            figures[f"{key}.{parameter}"] = abs(float(found[0].split("=")[1]))
    return figures


def parallel(*values):
    return 1 / sum(1 / value for value in values)


def output_resistance(figures):
    """Closed-loop output resistance from the operating point, by hand.

    The input Gm of both pairs lands on the stage's output node Y, which sees the pfet cascode
    over the fold source and nfet pair above and the nfet cascode over the sink and pfet pair
    below. The output stage then has gain gm_MO (ro_MO || ro_MS), and the loop divides its
    open-loop resistance by one plus the loop gain.
    """
    def get(key, parameter):
        return figures[f"{key}.{parameter}"]

    def ro(key):
        return 1 / get(key, "gds")

    gm_in = get("pair_n", "gm") + get("pair_p", "gm")
    below_up = parallel(ro("fold"), ro("pair_n"))
    below_down = parallel(ro("sink"), ro("pair_p"))
    up = ro("casc_p") + (1 + (get("casc_p", "gm") + get("casc_p", "gmbs")) * ro("casc_p")) * below_up
    down = ro("casc_n") + (1 + (get("casc_n", "gm") + get("casc_n", "gmbs")) * ro("casc_n")) * below_down
    stage = parallel(up, down)
    load = parallel(ro("out_p"), ro("out_n"))
    loop = gm_in * stage * get("out_p", "gm") * load
    return load / (1 + loop)


def random_offset(figures, devices):
    """Input-referred offset sigma at 0.6 V, with both pairs on, from the kit's threshold mismatch."""
    total = 0.0
    for key in ("pair_n", "pair_p", "fold", "sink"):
        polarity = SIDE[key][1]
        unit = devices[key]
        sigma = coefficient(MODEL[polarity], models_file()) / math.sqrt(unit["w"] * unit["l"])
        total += 2 * (figures[f"{key}.gm"] * sigma) ** 2
    return math.sqrt(total) / (figures["pair_n.gm"] + figures["pair_p.gm"])


def points():
    return [(name, process, temp, vdd) for name, process, temp in sizing.corners() for vdd in SUPPLIES]


def characterise(build, jobs=2):
    build = Path(build)
    netlist = (build / "spice" / "pfd_cp.spice").resolve()
    if not netlist.is_file():
        raise BenchError(f"no netlist at {netlist} (make schematic)")
    sizes = json.loads((build / "pfd_cp" / "sizes.json").read_text())
    folder = build / "pfd_cp" / "follower"

    def run(point):
        name, process, temp, vdd = point
        output = run_ngspice(deck(netlist, process, temp, vdd, "op"), folder / f"{name}_{vdd:g}")
        return read_op(output)

    with ThreadPoolExecutor(jobs) as pool:
        figures = dict(zip(points(), pool.map(run, points())))

    name, process, temp, _ = points()[0]
    nominal = figures[(name, process, temp, 1.2)]
    output = run_ngspice(deck(netlist, process, temp, 1.2, "ac"), folder / "ac")
    switch_nodes = sizes["dummy"]["c_up"] + sizes["dummy"]["c_down"]
    sigma = random_offset(nominal, sizes["follower"]["devices"])
    return {
        "range": sizes["follower"]["range"],
        "error_mv": {f"{name} {temp:g} C {vdd:g} V": values["error_mv"]
                     for (name, _, temp, vdd), values in figures.items()},
        "rout_hand": output_resistance(nominal),
        "rout_ac": read_figures(output, "rout")[0],
        "offset_sigma_mv": sigma * 1e3,
        "offset_3sigma_fc": 3 * sigma * switch_nodes * 1e15,
        "track_limit_mv": sizes["dummy"]["track_limit"] * 1e3,
    }


def report(figures):
    lines = ["<!-- Generated by designs/pfd_cp/follower.py; do not edit. -->", "",
             "| Point | Dummy node less CPOUT at 0.6 V (mV) |", "|---|---|"]
    lines += [f"| {point} | {error:+.3f} |" for point, error in figures["error_mv"].items()]
    lines += ["",
              f"- Relied on from {figures['range'][0]} to {figures['range'][1]} V; tracking error allowed "
              f"{figures['track_limit_mv']:.1f} mV.",
              f"- Output resistance at tt, 1.2 V and 0.6 V: {figures['rout_hand']:.2f} ohm by hand from the "
              f"operating point, {figures['rout_ac']:.2f} ohm by .ac at 100 Hz. With 1 uA of idle current "
              f"that is {figures['rout_ac'] * 1e-6 * 1e6:.4f} uV.",
              f"- Random offset at 0.6 V: {figures['offset_sigma_mv']:.2f} mV sigma, "
              f"{figures['offset_3sigma_fc']:.2f} fC a cycle at 3 sigma through both switch nodes."]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="designs.pfd_cp.follower")
    parser.add_argument("build", nargs="?", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv[1:])
    figures = characterise(args.build, args.jobs)
    folder = Path(args.build) / "pfd_cp"
    (folder / "follower.json").write_text(json.dumps(figures, indent=2) + "\n")
    (folder / "follower.md").write_text(report(figures))
    print(report(figures))


if __name__ == "__main__":
    main(sys.argv)
