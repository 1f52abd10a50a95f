"""Supply rejection of resonator 1 in the open modulator, worst over the DAC states the loop holds."""

import re
import sys

import numpy as np

from . import ngspice, operating_point, toplevel
from .ngspice import Corner
from .resonator_bench import (DIFFERENTIAL_ERROR, MID_F, MID_Q, NODES, SPLIT, STATE_NODES,
                              fixture, loop_states, nodesets, trim_resonator)

F_TEST = 25e6
FIGURE = re.compile(r"^(signal|supply)_(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
NODE = re.compile(r"^node_(\w+?)_at_(\S+)\s*=\s*(\S+)\s*$", re.MULTILINE)
CHECKED = ("vcm", *operating_point.RUNNING, *(node for pair in STATE_NODES for node in pair))


def dac_currents(netlist: toplevel.Netlist) -> list:
    """Control lines that keep each DAC's whole current, read at the all-split operating point."""
    lines = ["set split_plot = $curplot", "setplot const"]
    for dac in netlist.instances_of("dac"):
        meters = [f"{{$split_plot}}.vmeter_{dac.name}_{port}#branch" for port in ("outp", "outn")]
        lines.append(f"let whole_{dac.name} = {' + '.join(meters)}")
    return lines + ["setplot $split_plot"]


def state_lines(netlist: toplevel.Netlist, state, vdd: float) -> list:
    """Control lines that set one DAC state, cancel its differential DC current and run both .ac.

    Every .ac solves the state's operating point afresh, so the checks read
    the one kept from the signal .ac instead of solving it a third time.
    """
    lines = [f"alter vclock dc={vdd if state.clock_high else 0}"]
    excess = {node: [] for pair in NODES.values() for node in pair}
    for dac in netlist.instances_of("dac"):
        sign = state.of(dac.name)
        levels = {"en": vdd if sign else 0, "d": vdd if sign > 0 else 0,
                  "db": vdd if sign <= 0 else 0}
        lines += [f"alter v{dac.name}_{port} dc={level}" for port, level in levels.items()]
        outp, outn = dac.nets[5:7]
        if sign and outp in excess:
            # a steered DAC sinks its whole current from one side instead of half from each
            excess[outp].append(f"{sign / 2:+g} * const.whole_{dac.name}")
            excess[outn].append(f"{-sign / 2:+g} * const.whole_{dac.name}")
    for node, terms in excess.items():
        lines += [f"let excess_{node} = 0 {' '.join(terms)}",
                  f"alter ibalance_{node} dc = $&excess_{node}"]

    p, n = NODES[1]
    for kind, signal, supply in (("signal", 0.5, 0), ("supply", 0, 1)):
        lines += [
            f"alter @vinp[acmag] = {signal}",
            f"alter @vinn[acmag] = {signal}",
            f"alter @vdd[acmag] = {supply}",
            f"ac lin 1 {F_TEST:.6g} {F_TEST:.6g}",
            f"let gain = mag(v({p}) - v({n}))",
            f'echo "{kind}_{state.name} = $&gain"',
        ]
        if kind != "signal":
            continue

        # the operating point that the signal .ac solved
        lines.append("setplot previous")
        if state is SPLIT:
            lines += dac_currents(netlist)
        for node in CHECKED:
            tag = node.replace(".", "_")
            lines += [f"let node_{tag} = v({node})",
                      f'echo "node_{state.name}_at_{node} = $&node_{tag}"']
    return lines


def psrr_deck(corner: Corner, codes: dict) -> tuple:
    netlist = toplevel.Netlist.read()
    states = loop_states(netlist)
    balance = {node: 0.0 for pair in NODES.values() for node in pair}
    deck = fixture(corner, codes=codes, balance=balance).replace(
        f"vdd vdd 0 dc {corner.vdd}", f"vdd vdd 0 dc {corner.vdd} ac 0")
    # a steered DAC's latch flips from its split state, which can take direct
    # iteration past its default 100 steps
    control = [".option klu itl1=500 keepopinfo", ".control", "set num_threads=1"]
    if states[0] is not SPLIT:
        raise toplevel.NetlistError("the all-split state must come first")
    for state in states:
        control += state_lines(netlist, state, corner.vdd)
    control += [".endc", ".end"]
    # the DACs' latch drivers change state with the DAC, so their nodes are left free
    dacs = [dac.name for dac in netlist.instances_of("dac")]
    return deck + "\n" + nodesets(corner, dacs) + "\n" + "\n".join(control) + "\n", states


def rejection(text: str, states: list) -> dict:
    """psrr in dB for every state; a state without both gains or off its operating point fails."""
    log = text.lower()
    if log.count("transient op started") != log.count("transient op finished successfully"):
        raise ngspice.SimulationError("a state's operating point did not converge")
    for state in states:
        nodes = {node: float(value) for name, node, value in NODE.findall(text) if name == state.name}
        missing = [node for node in CHECKED if node not in nodes]
        if missing:
            raise ngspice.SimulationError(f"state {state.name} printed no operating point for {missing[0]}")
        try:
            operating_point.check(nodes, STATE_NODES, DIFFERENTIAL_ERROR)
        except ngspice.SimulationError as error:
            raise ngspice.SimulationError(f"state {state.name}: {error}") from None
    found = {}
    for kind, name, value in FIGURE.findall(text):
        found[(kind, name)] = float(value)
    result = {}
    for state in states:
        signal = found.get(("signal", state.name))
        supply = found.get(("supply", state.name))
        if signal is None or supply is None:
            raise ngspice.SimulationError(f"state {state.name} printed no gain")
        if not (np.isfinite(signal) and np.isfinite(supply)) or signal <= 0 or supply <= 0:
            raise ngspice.SimulationError(f"state {state.name}: unusable gains {signal}, {supply}")
        result[state.name] = (20 * np.log10(signal / supply), signal, supply)
    return result


def main() -> int:
    corner = Corner.from_environment()
    print("figures from the schematic netlists, resonator 1 after trim, loop held open at the DAC inputs")
    r = trim_resonator(corner, 1)
    deck, states = psrr_deck(corner, {1: (r.f_code, r.q_code), 2: (MID_F, MID_Q)})
    text = ngspice.run(deck, corner.workdir / "psrr", "psrr")
    table = rejection(text, states)
    print(f"resonator 1: f code {r.f_code}, q code {r.q_code}, f0 {r.f0 / 1e6:.4f} MHz, q {r.q:.1f}")
    for name, (db, signal, supply) in table.items():
        print(f"dacs {name}: signal {signal:.4g} V/V, supply {supply:.4g} V/V, {db:.2f} dB")
    worst = min(table, key=lambda k: table[k][0])
    print(f"worst state {worst}")
    print(f"psrr_db = {table[worst][0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
