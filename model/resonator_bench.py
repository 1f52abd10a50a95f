"""Resonator fixtures in their loop loads, and the .ac sweeps of the trim search."""

from pathlib import Path

from . import ngspice
from .ngspice import Corner, bits_of
from .trim import F_CODES, Q_CODES, Response, TrimResult, peak_from_ac, trim

# DAC multiples and coupling, as placed in spice/slate_bandpass.sp
DAC_UNITS = {"k4r": 7, "k4h": 17, "k2r": 6, "k2h": 22}
COUPLING_UNITS = 4
SOURCE_OHMS = 200
COARSE = (400, 12e6, 45e6)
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
    deck = fixture(corner, which) + "\n" + "\n".join(control) + "\n"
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


def sweep_f(corner: Corner, which: int, q_code: int, tag: str) -> list:
    settings = [(f, q_code, *COARSE) for f in range(F_CODES)]
    return _sweep(corner, which, f"fsweep{tag}", settings)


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
