"""Q bench: Q at the trimmed codes with its sign, then a small kick and 360 cycles of ringing."""

import sys

import numpy as np

from . import ngspice, toplevel
from .ngspice import Corner
from .resonator_bench import (NODES, code_lines, session, sweep_f, sweep_q, trim_resonator,
                              write_codes)
from .trim import TrimError, TrimResult, pick_f

PERIOD = 10e-9
CYCLES = 360
# one RZ DAC steered this long moves its node A by about 10 mV
KICK_SECONDS = {1: 2.0e-9, 2: 5.0e-9}
KICK_START = 1e-9
EDGE = 0.1e-9
STEP = 0.5e-9
EARLY = (20, 60)
LATE = (CYCLES - 40, CYCLES)


def kick_dac(netlist: toplevel.Netlist, which: int) -> str:
    """The RZ DAC into node A of the resonator, the smaller of its two DACs."""
    p, n = NODES[which]
    for dac in netlist.instances_of("dac"):
        if dac.nets[4] == "ck" and set(dac.nets[5:7]) == {p, n}:
            return dac.name
    raise toplevel.NetlistError(f"no RZ DAC on node A of resonator {which}")


def ringing_lines(corner: Corner, which: int, codes: dict) -> list:
    """Control lines that kick one resonator from the loaded fixture and write its ringing.

    The fixture of the trim sweeps is the ringing deck's own circuit, so the
    kick is set on it by alter: the trimmed codes, the RZ DAC on node A
    steered, and its enable pulsed once.
    """
    vdd = corner.vdd
    netlist = toplevel.Netlist.read()
    dac = kick_dac(netlist, which)
    stop = KICK_START + KICK_SECONDS[which]
    pulse = (f"[ 0 0 {KICK_START:.4g} 0 {KICK_START + EDGE:.4g} {vdd} "
             f"{stop:.4g} {vdd} {stop + EDGE:.4g} 0 ]")
    lines = []
    for resonator, (f_code, q_code) in codes.items():
        lines += code_lines(resonator, f_code, q_code, vdd)
    lines += [f"alter @v{dac}_en[pwl] = {pulse}",
              f"alter v{dac}_d dc={vdd}",
              f"alter v{dac}_db dc=0"]
    p, n = NODES[which]
    lines += [
        # trapezoidal, because gear's numerical damping would shorten the ringing
        "option method=trap",
        f"tran {STEP:.4g} {CYCLES * PERIOD:.4g} 0 {STEP:.4g}",
        "linearize",
        f"let a = v({p}) - v({n})",
        f"wrdata ring{which}.txt a",
        "destroy all",
        # back to the split state, a constant enable with no breakpoints
        f"alter @v{dac}_en[pwl] = [ 0 0 ]",
        f"alter v{dac}_d dc=0",
        f"alter v{dac}_db dc={vdd}",
    ]
    return lines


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
    trimmed = {which: (r.f_code, r.q_code) for which, r in codes.items()}
    run = session(corner)
    for which in codes:
        run.command(ringing_lines(corner, which, trimmed))
        table = ngspice.read_table(run.workdir / f"ring{which}.txt", 2)
        fall, early = decay_db(table[:, 0], table[:, 1])
        print(f"resonator {which}: early envelope {early * 1e3:.2f} mV")
        print(f"decay_db = {fall:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
