"""Resonator fixtures in their loop loads, and the .ac sweeps of the trim search."""

import re

from pathlib import Path

from . import ngspice
from .ngspice import Corner, bits_of
from .trim import (F_CODES, Q_CODES, Response, TrimResult, peak_from_ac, pick_f,
                   refine_code, trim)

# DAC multiples and coupling, as placed in spice/slate_bandpass.sp
DAC_UNITS = {"k4r": 7, "k4h": 17, "k2r": 3, "k2h": 14}
COUPLING_UNITS = 4
SOURCE_OHMS = 200
COARSE = (200, 12e6, 45e6)
COARSE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
REFINE_ROUNDS = 3
FINE_SPAN = 0.04
FINE_POINTS = 401


def fixture(corner: Corner, which: int, drive: str = "ac") -> str:
    """Resonator `which` (1 or 2) with its bias and the loads it has in the loop.

    Resonator 1 is driven by the input gm from a 200 ohm source, resonator 2
    by the coupling gm from a source at the node common mode. The idle DACs
    (split) and, for resonator 2, the comparator load node A as in the loop.
    """
    vdd = corner.vdd
    half = SOURCE_OHMS / 2
    ac_p = " ac 0.5" if drive == "ac" else ""
    ac_n = " ac 0.5 180" if drive == "ac" else ""
    if which == 1:
        driver = "\n".join([
            f"vinp sp 0 dc 0.9{ac_p}",
            f"vinn sn 0 dc 0.9{ac_n}",
            f"rsp sp inp {half}",
            f"rsn sn inn {half}",
            "xgin vdd 0 inp inn ap an nbias gm",
        ])
        dacs = [("k4r", DAC_UNITS["k4r"]), ("k4h", DAC_UNITS["k4h"])]
        extra = ""
    else:
        driver = "\n".join([
            f"vinp inp 0 dc {vdd / 2}{ac_p}",
            f"vinn inn 0 dc {vdd / 2}{ac_n}",
            f"xgc vdd 0 inp inn ap an nbias gm m={COUPLING_UNITS}",
        ])
        dacs = [("k2r", DAC_UNITS["k2r"]), ("k2h", DAC_UNITS["k2h"])]
        extra = "xcmp vdd 0 ap an 0 cmpp cmpn comparator"
    lines = [
        f"* resonator {which} fixture at {corner.name}",
        ngspice.includes(corner, ("resonator",)),
        f"vdd vdd 0 dc {vdd}",
        "xbias vdd 0 vcm nbias dbias bias",
        driver,
        "xres vdd 0 ap an bp bn vcm q0 q1 q2 f0 f1 f2 f3 f4 f5 nbias resonator",
    ]
    for name, units in dacs:
        lines.append(f"xd{name} vdd 0 0 vdd 0 ap an dbias dac m={units}")
    if extra:
        lines.append(extra)
    lines += [f"vf{i} f{i} 0 dc 0" for i in range(6)]
    lines += [f"vq{i} q{i} 0 dc 0" for i in range(3)]
    return "\n".join(lines)


_NODESETS = {}
NODE_LINE = re.compile(r"^\s*([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$")


def nodesets(corner: Corner, which: int) -> str:
    """.nodeset lines from one operating point of the fixture.

    The bias cell's start-up makes the plain operating point slow to find
    (gmin stepping fails and source stepping takes about 2 s), so every
    later analysis of the same fixture starts from this solution.
    """
    key = (str(corner.workdir), which)
    if key not in _NODESETS:
        workdir = corner.workdir / f"resonator{which}"
        deck = fixture(corner, which) + "\n" + "\n".join(
            [".control", "set num_threads=1", "op", "print all > nodes.txt", ".endc", ".end"]) + "\n"
        ngspice.run(deck, workdir, "operating_point")
        lines = []
        for line in (workdir / "nodes.txt").read_text().splitlines():
            m = NODE_LINE.match(line)
            if m and "#" not in m.group(1):
                lines.append(f".nodeset v({m.group(1)})={float(m.group(2)):.6g}")
        if len(lines) < 10:
            raise ngspice.SimulationError("the fixture's operating point holds too few nodes")
        _NODESETS[key] = "\n".join(lines)
    return _NODESETS[key]


def loop_nodesets(corner: Corner) -> str:
    """The fixtures' operating points, renamed into the modulator's hierarchy.

    The modulator's own operating point fails in ngspice, and the fallback
    (a transient operating point) leaves resonator 2 latched a volt off
    balance, which costs a microsecond of the 360-cycle run to recover.
    """
    lines = []
    for which in (1, 2):
        rename = {"ap": f"a{which}p", "an": f"a{which}n", "bp": f"b{which}p", "bn": f"b{which}n"}
        if which == 1:
            rename.update({"nbias": "nbias", "dbias": "dbias", "vcm": "vcm"})
        prefixes = {"xres.": f"xres{which}.", "xgin.": "xgin.", "xgc.": "xgc."}
        if which == 1:
            prefixes["xbias."] = "xbias."
        for line in nodesets(corner, which).splitlines():
            name, value = line[len(".nodeset v("):].split(")=")
            if name in rename:
                target = rename[name]
            else:
                head = next((p for p in prefixes if name.startswith(p)), None)
                if head is None:
                    continue
                target = prefixes[head] + name[len(head):]
            lines.append(f".nodeset v(xdut.{target})={value}")
    return "\n".join(lines)


def code_lines(prefix: str, code: int, width: int, vdd: float) -> list:
    return [f"alter v{prefix}{i} dc={vdd if b else 0}" for i, b in enumerate(bits_of(code, width))]


def _sweep(corner: Corner, which: int, name: str, settings: list) -> list:
    """One ngspice run of .ac sweeps; settings are (f_code, q_code, points, start, stop)."""
    control = [".control", "set num_threads=1"]
    for index, (f_code, q_code, points, start, stop) in enumerate(settings):
        control += code_lines("f", f_code, 6, corner.vdd)
        control += code_lines("q", q_code, 3, corner.vdd)
        control += [f"ac lin {points} {start:.6g} {stop:.6g}",
                    f"wrdata {name}_{index}.txt v(ap)-v(an)"]
    control += [".endc", ".end"]
    deck = fixture(corner, which) + "\n" + nodesets(corner, which) + "\n" + "\n".join(control) + "\n"
    workdir = corner.workdir / f"resonator{which}"
    ngspice.run(deck, workdir, name)
    responses = []
    for index in range(len(settings)):
        try:
            table = ngspice.read_table(workdir / f"{name}_{index}.txt", 3)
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
