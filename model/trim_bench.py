"""Trim bench: each resonator in its loop loads, trimmed by .ac over its whole range."""

import sys

from . import figures
from .ngspice import Corner
from .resonator_bench import trim_resonator, write_codes
from .trim import q_steps


def main() -> int:
    corner = Corner.from_environment()
    print("figures from the schematic netlists, f0_error_pct after trim and f0_untrimmed_pct before")
    results = {which: trim_resonator(corner, which) for which in (1, 2)}
    write_codes(corner.workdir / "codes.txt", results)

    for which, r in results.items():
        print(f"resonator {which}: f code {r.f_code}, q code {r.q_code}, "
              f"f0 {r.f0 / 1e6:.4f} MHz, q {r.q:.1f}, rounds {r.rounds}")
        print(f"f0_error_pct = {r.f0_error_pct:.4f}")
        print(f"f0_untrimmed_pct = {abs(r.untrimmed_pct):.3f}")
        print(f"untrimmed_signed_pct = {r.untrimmed_pct:.3f}")
        q0, step_low, step_high = q_steps(r.q_sweep)
        print(f"q_code0 = {q0:.2f}")
        print(f"q_step_min = {step_low:.5f}")
        print(f"q_step_max = {step_high:.5f}")

    worst, which = figures.worst_f0_error_pct(results)
    print(f"worst f0 error {worst:.4f} % in resonator {which}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
