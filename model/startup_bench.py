"""Start-up bench: every reference of the modulator loaded by all of its consumers."""

import sys

import numpy as np

from . import ngspice
from .ngspice import Corner, bits_of
from .resonator_bench import SOURCE_OHMS
from .toplevel import Netlist, code_pins, ports_of

RAMPS = {"fast": 10e-9, "slow": 20e-6}
SETTLE_SPAN = 15e-6
TIME_STEP = 10e-9
# 2 ns steps give the same settle times within 0.01 us
MAX_STEP = 10e-9
INPUT_CM = 0.9
F_CODE = 32
# with the loop open, a resonator at Q code 3 or 4 oscillates at ss_cold and its swing
# moves the tails' current, so the most damped code is used
Q_CODE = 0
# a consumer's bias current is taken at these ports of every cell on the reference
MEASURED = {"nbias": ("vss",), "dbias": ("outp", "outn")}
LEVEL = 0.9

# half the design value at tt: a reference stuck near zero would still meet 90% of its own final value
FLOORS = {
    "core": 0.037,      # v(degen), 5 uA on Rcore
    "dac": 0.36,        # v(forced), 0.72 V across Rdac
    "nbias": 1.0e-3,    # 205 unit gates at 10 uA
    "dbias": 80e-6,     # 41 DAC units at 4 uA
}
# the last 2 us of the run may still move by this share of the final value
DRIFT_SPAN = 2e-6
DRIFT_LIMIT = 0.01


def consumers(top: Netlist, net: str) -> list:
    """Every instance fed by a reference net, other than the bias cell that drives it."""
    found = [e for e in top.elements
             if e.is_instance and net in e.nets and e.model.lower() != "bias"]
    if not found:
        raise ngspice.SimulationError(f"nothing in the top level hangs on {net}")
    return found


def startup_deck(corner: Corner, ramp: str) -> tuple:
    """The top level with ammeters in the consumers of nbias and dbias.

    Every path to ground in an nbias consumer runs through a tail or mirror gated
    by nbias, so its ground current is its bias current. The DACs are measured at
    their outputs instead, because their switch drivers also sink to ground. Each
    DAC holds a +1 decision, so no DAC's state hangs on a latch that the static
    clock may leave balanced.
    """
    vdd = corner.vdd
    top = Netlist.read()
    ports = ports_of(corner.netlist)
    meters = {}
    lines = []
    for net, measured in MEASURED.items():
        meters[net] = []
        for element in consumers(top, net):
            for port in measured:
                meter = f"v{net}_{element.name.lower()}_{port}"
                inner = f"{net}_{element.name.lower()}_{port}"
                outer = top.cut(element.name, port, inner, ports)
                outer = "0" if outer == "vss" else outer
                # positive for current into the consumer's outputs and out of its ground
                if port == "vss":
                    lines.append(f"{meter} {inner} {outer} dc 0")
                else:
                    lines.append(f"{meter} {outer} {inner} dc 0")
                meters[net].append(meter)

    # the latches can stay balanced with the clock held, so every DAC gets a held decision
    for element in top.instances_of("dac"):
        top.cut(element.name, "d", "vdd", ports)
        top.cut(element.name, "db", "vss", ports)

    codes = code_pins(top.pins)
    sources = []
    for which in (1, 2):
        for pins, code in ((codes[which]["q"], Q_CODE), (codes[which]["f"], F_CODE)):
            for pin, bit in zip(pins, bits_of(code, len(pins))):
                sources.append(f"v{pin} {pin} {'vdd' if bit else '0'} dc 0")

    half = SOURCE_OHMS / 2
    stop = RAMPS[ramp] + SETTLE_SPAN
    saves = " ".join(f"i({m})" for group in meters.values() for m in group)
    sums = {name: " + ".join(f"i({m})" for m in group) for name, group in meters.items()}
    deck = [
        f"* modulator start-up, {ramp} supply ramp at {corner.name}",
        ngspice.includes(corner, ("resonator", "quantizer")),
        f"vdd vdd 0 pwl(0 0 {RAMPS[ramp]:.6g} {vdd})",
        "* clk is held low, because a running clock would cost thousands of cycles and draws on no reference",
        "vclk clk 0 dc 0",
        f"vinp sp 0 dc {INPUT_CM}",
        f"vinn sn 0 dc {INPUT_CM}",
        f"rsp sp inp {half}",
        f"rsn sn inn {half}",
        *sources,
        *top.lines(),
        *lines,
        ".option method=gear",
        ".control",
        "set num_threads=1",
        f"save v(xbias.degen) v(xbias.forced) {saves}",
        f"tran {TIME_STEP:.4g} {stop:.6g} 0 {MAX_STEP:.4g}",
        f"let nbias_current = {sums['nbias']}",
        f"let dbias_current = {sums['dbias']}",
        "wrdata startup.txt v(xbias.degen) v(xbias.forced) nbias_current dbias_current",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n", RAMPS[ramp]


def settle_time(time: np.ndarray, value: np.ndarray, ramp_end: float, name: str) -> float:
    """Time after the ramp at which the trace last rises through 90% of its final value."""
    final = value[-1]
    if not final > FLOORS[name]:
        raise ngspice.SimulationError(f"{name} ends at {final:.4g}, under its floor of {FLOORS[name]:.4g}")
    earlier = np.interp(time[-1] - DRIFT_SPAN, time, value)
    if abs(final - earlier) > DRIFT_LIMIT * final:
        raise ngspice.SimulationError(f"{name} still moves at the end of the run ({earlier:.4g} to {final:.4g})")
    level = LEVEL * final
    below = np.nonzero(value < level)[0]
    if below.size == 0:
        return 0.0
    last = below[-1]
    if last + 1 >= len(time):
        raise ngspice.SimulationError(f"{name} never reaches 90% of its final value")
    t0, t1 = time[last], time[last + 1]
    v0, v1 = value[last], value[last + 1]
    crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return max(0.0, crossing - ramp_end)


def main() -> int:
    corner = Corner.from_environment()
    workdir = corner.workdir / "startup"
    for ramp in RAMPS:
        deck, ramp_end = startup_deck(corner, ramp)
        run = workdir / ramp
        ngspice.run(deck, run, "startup")
        table = ngspice.read_table(run / "startup.txt", 8)
        time = table[:, 0]
        traces = {"core": table[:, 1], "dac": table[:, 3], "nbias": table[:, 5], "dbias": table[:, 7]}
        times = {name: settle_time(time, trace, ramp_end, name) for name, trace in traces.items()}
        finals = ", ".join(f"{name} {trace[-1]:.4g}" for name, trace in traces.items())
        slowest = max(times, key=times.get)
        print(f"{ramp} ramp: final {finals}; slowest {slowest} "
              + ", ".join(f"{name} {t * 1e6:.3f} us" for name, t in times.items()))
        print(f"settle_us = {times[slowest] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
