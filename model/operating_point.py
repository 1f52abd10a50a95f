"""The open modulator's operating point, guided to the bias cell's running state and checked."""

import re
from pathlib import Path

from . import ngspice

# the bias cell's start-up defeats gmin and source stepping at tt, so the operating point
# is guided to the running state
BIAS_NODESETS = {
    "xbias.start": 1.78, "xbias.charged": 1.8, "xbias.charging": 0, "xbias.degen": 0.076,
    "xbias.ngate": 0.72, "xbias.pgate": 1.02, "xbias.mirror": 1.12, "xbias.tail": 0.59,
    "xbias.drive": 1.15, "xbias.comp": 1.15, "xbias.ref": 0.72, "xbias.forced": 0.72,
    "xbias.sense": 0.72, "xbias.dref": 1.0, "xbias.nref": 0.72,
    "nbias": 0.72, "dbias": 1.0, "vcm": 0.9,
}
# half the running values at tt
RUNNING = {"xbias.degen": 0.037, "xbias.forced": 0.36}
CM_ERROR = 0.15
NODE_LINE = re.compile(r"^\s*([A-Za-z0-9_.#()]+)\s*=\s*([-+0-9.eE]+)\s*$")
MIN_NODES = 100


def guide() -> str:
    return "\n".join(f".nodeset v({node})={value}" for node, value in BIAS_NODESETS.items())


def read_nodes(path: Path) -> dict:
    """Node voltages from a 'print all' listing, lower-cased; branch currents are left out."""
    if not path.exists():
        raise ngspice.SimulationError(f"ngspice wrote no {path.name}")
    nodes = {}
    for line in path.read_text().splitlines():
        match = NODE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if "#" in name or name.startswith(("i(", "@")):
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        nodes[name] = float(match.group(2))
    return nodes


def check(nodes: dict, pairs, differential: float | None = None) -> None:
    """The references run, and every pair sits at vcm and, with a differential bound, in balance."""
    for node, floor in RUNNING.items():
        if not nodes.get(node, 0) > floor:
            raise ngspice.SimulationError(f"{node} is {nodes.get(node)} V at the operating point, under {floor}")
    for positive, negative in pairs:
        p, n = nodes[positive.lower()], nodes[negative.lower()]
        if abs((p + n) / 2 - nodes["vcm"]) > CM_ERROR:
            raise ngspice.SimulationError(f"{positive}, {negative} at {p:.3f}, {n:.3f} V, "
                                          f"common mode off vcm {nodes['vcm']:.3f} V")
        if differential is not None and abs(p - n) > differential:
            raise ngspice.SimulationError(f"{positive}, {negative} at {p:.3f}, {n:.3f} V, "
                                          f"more than {differential * 1e3:.0f} mV apart")


def solve(deck: str, workdir: Path, pairs, differential: float | None = None) -> dict:
    """One guided operating point of a deck without its .end, checked.

    At ss_cold some mismatch samples defeat gmin and source stepping, and
    ngspice falls back to a transient operating point. That is taken only
    when it finishes and passes the same checks as a direct one.
    """
    control = [".control", "set num_threads=1", "op", "print all > nodes.txt", ".endc", ".end"]
    log = ngspice.run(deck + "\n" + guide() + "\n" + "\n".join(control) + "\n", workdir,
                      "operating_point").lower()
    if "transient op started" in log and "transient op finished successfully" not in log:
        raise ngspice.SimulationError("the operating point did not converge")
    nodes = read_nodes(workdir / "nodes.txt")
    if len(nodes) < MIN_NODES:
        raise ngspice.SimulationError("the operating point holds too few nodes")
    check(nodes, pairs, differential)
    return nodes


def nodeset_lines(nodes: dict, leave_out=()) -> str:
    """.nodeset lines for every node but those inside the instances left out."""
    prefixes = tuple(f"{name.lower()}." for name in leave_out)
    return "\n".join(f".nodeset v({node})={value:.6g}" for node, value in nodes.items()
                     if not node.startswith(prefixes))
