"""Supply rejection of resonator 1 with its bias, at the trimmed codes."""

import sys

import numpy as np

from . import ngspice
from .ngspice import Corner, bits_of
from .resonator_bench import fixture, trim_resonator

F_TEST = 25e6


def psrr_deck(corner: Corner, f_code: int, q_code: int) -> str:
    vdd = corner.vdd
    lines = [l for l in fixture(corner, 1).splitlines()
             if not (l.startswith("vf") or l.startswith("vq") or l.startswith("vdd "))]
    lines.append(f"vdd vdd 0 dc {vdd} ac 0")
    lines += [f"vf{i} f{i} 0 dc {vdd * b}" for i, b in enumerate(bits_of(f_code, 6))]
    lines += [f"vq{i} q{i} 0 dc {vdd * b}" for i, b in enumerate(bits_of(q_code, 3))]
    lines += [
        ".control",
        "set num_threads=1",
        f"ac lin 1 {F_TEST:.6g} {F_TEST:.6g}",
        "let sig = mag(v(ap) - v(an))",
        "wrdata signal.txt sig",
        "alter @vinp[acmag] = 0",
        "alter @vinn[acmag] = 0",
        "alter @vdd[acmag] = 1",
        f"ac lin 1 {F_TEST:.6g} {F_TEST:.6g}",
        "let sup = mag(v(ap) - v(an))",
        "wrdata supply.txt sup",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main() -> int:
    corner = Corner.from_environment()
    print("figures from the schematic netlists, after trim")
    r = trim_resonator(corner, 1)
    workdir = corner.workdir / "psrr"
    ngspice.run(psrr_deck(corner, r.f_code, r.q_code), workdir, "psrr")
    signal = ngspice.read_table(workdir / "signal.txt", 2)[0, 1]
    supply = ngspice.read_table(workdir / "supply.txt", 2)[0, 1]
    if not (np.isfinite(signal) and np.isfinite(supply)) or signal <= 0 or supply <= 0:
        raise ngspice.SimulationError(f"unusable gains: signal {signal}, supply {supply}")
    print(f"resonator 1: f code {r.f_code}, q code {r.q_code}")
    print(f"signal gain {signal:.4g} V/V, supply gain {supply:.4g} V/V")
    print(f"psrr_db = {20 * np.log10(signal / supply):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
