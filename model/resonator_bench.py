"""Resonator fixtures in their loop loads, and the .ac sweeps of the trim search."""

import atexit
from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice, operating_point, toplevel
from .ngspice import Corner, bits_of
from .trim import (F_CODES, Q_CODES, Response, TrimResult, peak_from_ac, pick_f,
                   refine_code, trim)

SOURCE_OHMS = 200
CLOCK_OHMS = 50
INPUT_CM = 0.9
MID_F = 32
MID_Q = 3
COARSE = (200, 12e6, 45e6)
COARSE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
REFINE_ROUNDS = 3
FINE_SPAN = 0.04
FINE_POINTS = 401
# resonator 2 is read against node a1, so resonator 1's peak drops out
RESPONSE = {1: "(v(a1p) - v(a1n)) / (v(inp) - v(inn))",
            2: "(v(a2p) - v(a2n)) / (v(a1p) - v(a1n))"}
NODES = {1: ("a1p", "a1n"), 2: ("a2p", "a2n")}
DAC_PORTS = ("d", "db", "en")


@dataclass
class DacState:
    """Each DAC split (0) or steered to +1 or -1, with the clock pin's level."""
    steer: dict = field(default_factory=dict)
    clock_high: bool = False
    name: str = "split"

    def of(self, dac: str) -> int:
        return self.steer.get(dac, 0)


SPLIT = DacState()


def loop_states(netlist: toplevel.Netlist) -> list:
    """The states the loop holds: all split, and each window's DACs steered either way.

    While clk is high the RZ DACs (enabled by ck) carry the decision and the
    HRZ DACs are split; while clk is low it is the other way round.
    """
    rz = [d.name for d in netlist.instances_of("dac") if d.nets[4] == "ck"]
    hrz = [d.name for d in netlist.instances_of("dac") if d.nets[4] == "ckb"]
    if not rz or not hrz:
        raise toplevel.NetlistError("the DAC enables are not on ck and ckb")
    states = [SPLIT]
    for sign, word in ((1, "plus"), (-1, "minus")):
        states.append(DacState({d: sign for d in rz}, True, f"rz_{word}"))
        states.append(DacState({d: sign for d in hrz}, False, f"hrz_{word}"))
    return states


def ports(corner: Corner) -> dict:
    return toplevel.ports_of(corner.netlist)


def fixture(corner: Corner, state: DacState = SPLIT, drive: str = "ac",
            codes: dict | None = None, balance: dict | None = None,
            netlist: toplevel.Netlist | None = None) -> str:
    """The modulator's own netlist with the loop held open at the DAC inputs.

    Every DAC's data and enable come from the bench, and each DAC output
    passes an ammeter. The input is driven from a 200 ohm source at its
    common mode, clk is static, and balance (node to amperes) cancels the
    differential DC current of steered DACs. A bench that cuts more nets
    passes its own copy of the top level as netlist.
    """
    vdd = corner.vdd
    netlist = netlist or toplevel.Netlist.read()
    known = ports(corner)
    sources = []
    for dac in netlist.instances_of("dac"):
        for port in DAC_PORTS:
            netlist.cut(dac.name, port, f"{dac.name}_{port}", known)
        sign = state.of(dac.name)
        level = {"en": vdd if sign else 0, "d": vdd if sign > 0 else 0,
                 "db": vdd if sign < 0 or not sign else 0}
        sources += [f"v{dac.name}_{p} {dac.name}_{p} 0 dc {level[p]}" for p in DAC_PORTS]
        for port in ("outp", "outn"):
            sources.append(netlist.ammeter(dac.name, port, known, f"meter_{dac.name}_{port}"))

    ac_p = " ac 0.5" if drive == "ac" else ""
    ac_n = " ac 0.5 180" if drive == "ac" else ""
    half = SOURCE_OHMS / 2
    lines = [
        f"* modulator held open at {corner.name}, dacs {state.name}",
        ngspice.includes(corner, toplevel.LEVELS),
        f"vdd vdd 0 dc {vdd}",
        f"vinp sp 0 dc {INPUT_CM}{ac_p}",
        f"vinn sn 0 dc {INPUT_CM}{ac_n}",
        f"rsp sp inp {half}",
        f"rsn sn inn {half}",
        f"vclock clocksource 0 dc {vdd if state.clock_high else 0}",
        f"rclock clocksource clk {CLOCK_OHMS}",
        *netlist.lines(),
        *sources,
    ]
    codes = codes or {}
    pins = toplevel.code_pins(netlist.pins)
    for which in (1, 2):
        f_code, q_code = codes.get(which, (MID_F, MID_Q))
        lines += [f"v{pin} {pin} 0 dc {vdd * b}"
                  for pin, b in zip(pins[which]["f"], bits_of(f_code, 6))]
        lines += [f"v{pin} {pin} 0 dc {vdd * b}"
                  for pin, b in zip(pins[which]["q"], bits_of(q_code, 3))]
    for node, amperes in (balance or {}).items():
        lines.append(f"ibalance_{node} 0 {node} dc {amperes:.6e}")
    return "\n".join(lines)


_NODESETS = {}
STATE_NODES = (("a1p", "a1n"), ("b1p", "b1n"), ("a2p", "a2n"), ("b2p", "b2n"))
DIFFERENTIAL_ERROR = 0.05


def operating_nodes(corner: Corner) -> dict:
    """One operating point of the open modulator, all DACs split, every state pair balanced."""
    key = str(corner.workdir)
    if key not in _NODESETS:
        _NODESETS[key] = operating_point.solve(fixture(corner), corner.workdir / "fixture",
                                               STATE_NODES, DIFFERENTIAL_ERROR)
    return _NODESETS[key]


def nodesets(corner: Corner, leave_out=()) -> str:
    """.nodeset lines from the open modulator's operating point.

    The bias cell's start-up makes the plain operating point slow to find, so
    every later analysis starts from this solution. A bench that changes the
    state of some instances leaves their nodes out, so that a latch held the
    other way is not pulled against its new state.
    """
    return operating_point.nodeset_lines(operating_nodes(corner), leave_out)


def loop_nodesets(corner: Corner, instance: str = "xdut", leave_out=()) -> str:
    """The open modulator's operating point, renamed into the closed loop's hierarchy.

    The modulator's own operating point fails in ngspice, and the fallback
    (a transient operating point) leaves resonator 2 latched a volt off
    balance, which costs a microsecond of the 360-cycle run to recover.
    Only nets that the closed loop has under the same name are kept.
    """
    netlist = toplevel.Netlist.read()
    inner = netlist.nets() - set(netlist.pins)
    keep = []
    for line in nodesets(corner, leave_out).splitlines():
        name, value = line[len(".nodeset v("):].split(")=")
        top = name.split(".", 1)[0]
        if "." in name and netlist_has(netlist, top) or name in inner:
            keep.append(f".nodeset v({instance}.{name})={value}")
    return "\n".join(keep)


def netlist_has(netlist: toplevel.Netlist, element: str) -> bool:
    return any(e.name.lower() == element.lower() for e in netlist.elements)


def code_lines(which: int, f_code: int, q_code: int, vdd: float) -> list:
    pins = toplevel.code_pins(toplevel.Netlist.read().pins)[which]
    lines = [f"alter v{pin} dc={vdd * b}" for pin, b in zip(pins["f"], bits_of(f_code, 6))]
    return lines + [f"alter v{pin} dc={vdd * b}" for pin, b in zip(pins["q"], bits_of(q_code, 3))]


_SESSIONS = {}


def session(corner: Corner) -> ngspice.Session:
    """The open modulator loaded once for every sweep of a run."""
    key = str(corner.workdir)
    if key not in _SESSIONS:
        deck = fixture(corner) + "\n" + nodesets(corner) + "\n.option klu\n.end\n"
        _SESSIONS[key] = ngspice.Session(deck, corner.workdir / "sweeps", "fixture")
        atexit.register(_SESSIONS[key].close)
        # the responses read these nets alone, and each .ac point otherwise stores every node
        nets = sorted({"inp", "inn", *(net for pair in NODES.values() for net in pair)})
        _SESSIONS[key].command(["save " + " ".join(f"v({net})" for net in nets)])
    return _SESSIONS[key]


def close_sessions() -> None:
    """Ends the sweep processes, so that a long analysis after the trim runs alone."""
    for run in _SESSIONS.values():
        run.close()
    _SESSIONS.clear()


def _sweep(corner: Corner, which: int, name: str, settings: list) -> list:
    """.ac sweeps on the loaded fixture; settings are (f_code, q_code, points, start, stop)."""
    run = session(corner)
    control = []
    for index, (f_code, q_code, points, start, stop) in enumerate(settings):
        control += code_lines(which, f_code, q_code, corner.vdd)
        control += [f"ac lin {points} {start:.6g} {stop:.6g}",
                    f"let response = {RESPONSE[which]}",
                    f"wrdata {name}_{which}_{index}.txt response",
                    "destroy all"]
    run.command(control)
    responses = []
    for index in range(len(settings)):
        try:
            table = ngspice.read_table(run.workdir / f"{name}_{which}_{index}.txt", 3)
        except ngspice.SimulationError:
            responses.append(Response(None, None))
            continue
        responses.append(peak_from_ac(table[:, 0], table[:, 1] + 1j * table[:, 2]))
    return responses


def sweep_f(corner: Corner, which: int, q_code: int, tag: str) -> dict:
    """Peaks of a coarse set of f codes, then of the codes around the predicted one."""
    coarse = list(COARSE_CODES)
    measured = dict(zip(coarse, _sweep(corner, which, f"fsweep{tag}",
                                       [(f, q_code, *COARSE) for f in coarse])))
    for step in range(REFINE_ROUNDS):
        guess = refine_code(measured)
        near = [c for c in (guess - 1, guess, guess + 1) if 0 <= c < F_CODES and c not in measured]
        if not near:
            break
        found = _sweep(corner, which, f"fine{tag}_{step}", [(f, q_code, *COARSE) for f in near])
        measured.update(zip(near, found))
        best = pick_f(measured)
        if all(c in measured for c in (best - 1, best + 1) if 0 <= c < F_CODES):
            break
    return measured


def sweep_q(corner: Corner, which: int, f_code: int, tag: str) -> list:
    """Every Q code at one f code, on a fine sweep around the code-0 peak."""
    centre = _sweep(corner, which, f"centre{tag}", [(f_code, 0, *COARSE)])[0].f0
    if centre is None:
        return [Response(None, None)] * Q_CODES
    span = (centre * (1 - FINE_SPAN), centre * (1 + FINE_SPAN))
    settings = [(f_code, q, FINE_POINTS, *span) for q in range(Q_CODES)]
    return _sweep(corner, which, f"qsweep{tag}", settings)


def trim_resonator(corner: Corner, which: int) -> TrimResult:
    count = iter(range(1, 100))
    return trim(lambda q: sweep_f(corner, which, q, str(next(count))),
                lambda f: sweep_q(corner, which, f, str(next(count))))


def write_codes(path: Path, results: dict) -> None:
    lines = [f"{which} {r.f_code} {r.q_code} {r.f0:.6e} {r.q:.4f}" for which, r in results.items()]
    path.write_text("\n".join(lines) + "\n")
