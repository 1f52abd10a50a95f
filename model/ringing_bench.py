"""Q bench: Q at the trimmed codes with its sign, then a small kick and 360 cycles of ringing."""

import sys

import numpy as np

from . import ngspice
from .ngspice import Corner, bits_of
from .resonator_bench import fixture, sweep_f, sweep_q, trim_resonator, write_codes
from .trim import TrimError, TrimResult, pick_f

PERIOD = 10e-9
CYCLES = 360
# a short differential pulse on the driver moves node A by about 10 mV
KICK_VOLTS = {1: 0.08, 2: 0.02}
KICK_SECONDS = 10e-9
EARLY = (20, 60)
LATE = (CYCLES - 40, CYCLES)


def ringing_deck(corner: Corner, which: int, f_code: int, q_code: int) -> str:
    vdd = corner.vdd
    deck = fixture(corner, which, drive="none")
    kick = KICK_VOLTS[which] / 2
    start, stop = 1e-9, 1e-9 + KICK_SECONDS
    # the driver sources become a differential pulse around their own common mode
    lines = []
    for line in deck.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in ("vinp", "vinn"):
            node, cm = line.split()[1], float(line.split()[4])
            sign = 1 if name == "vinp" else -1
            level = cm + sign * kick
            line = (f"{name} {node} 0 pwl(0 {cm} {start} {cm} {start + 0.2e-9} {level} "
                    f"{stop} {level} {stop + 0.2e-9} {cm})")
        lines.append(line)
    codes = [f"vf{i} f{i} 0 dc {vdd * b}" for i, b in enumerate(bits_of(f_code, 6))]
    codes += [f"vq{i} q{i} 0 dc {vdd * b}" for i, b in enumerate(bits_of(q_code, 3))]
    lines = [l for l in lines if not (l.startswith("vf") or l.startswith("vq"))] + codes
    lines += [
        ".control",
        "set num_threads=1",
        "save v(ap) v(an)",
        f"tran 0.1n {CYCLES * PERIOD:.4g} 0 0.1n",
        "linearize",
        "let a = v(ap) - v(an)",
        "wrdata ring.txt a",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decay_db(time: np.ndarray, wave: np.ndarray) -> tuple:
    """Envelope fall from early to late cycles, and the early envelope in volts."""
    def envelope(first, last):
        window = (time >= first * PERIOD) & (time < last * PERIOD)
        if not np.any(window):
            raise ngspice.SimulationError("ringing record is short")
        return float(np.max(np.abs(wave[window])))
    early = envelope(*EARLY)
    late = envelope(*LATE)
    if early <= 0 or late <= 0:
        raise ngspice.SimulationError("ringing envelope is zero")
    return 20 * np.log10(early / late), early


def least_enhanced(corner: Corner, which: int) -> TrimResult:
    """Code 0 at the nearest f code, for a resonator that has no positively damped code."""
    f_code = pick_f(sweep_f(corner, which, 0, "z"))
    code0 = sweep_q(corner, which, f_code, "z")[0]
    if not code0.valid:
        raise TrimError("code 0 gave no measurable Q")
    return TrimResult(f_code, 0, code0.f0, code0.q, code0.f0)


def main() -> int:
    corner = Corner.from_environment()
    print("figures from the schematic netlists, after trim")
    codes = {}
    for which in (1, 2):
        try:
            codes[which] = trim_resonator(corner, which)
        except TrimError as err:
            if "positive damping" not in str(err):
                raise
            # the row is judged on the measured Q of the least enhanced code
            print(f"resonator {which}: {err}; judged at Q code 0")
            codes[which] = least_enhanced(corner, which)
    write_codes(corner.workdir / "codes.txt", codes)
    for which, r in codes.items():
        print(f"resonator {which}: f code {r.f_code}, q code {r.q_code}, f0 {r.f0 / 1e6:.4f} MHz")
        print(f"q = {r.q:.2f}")
    for which, r in codes.items():
        workdir = corner.workdir / f"ring{which}"
        ngspice.run(ringing_deck(corner, which, r.f_code, r.q_code), workdir, "ring")
        table = ngspice.read_table(workdir / "ring.txt", 2)
        fall, early = decay_db(table[:, 0], table[:, 1])
        print(f"resonator {which}: early envelope {early * 1e3:.2f} mV")
        print(f"decay_db = {fall:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
