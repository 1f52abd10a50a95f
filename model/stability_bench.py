"""Stability bench: every CMFB loop of the resonators and the DAC reference loop, in the modulator."""

import sys

import numpy as np

from . import ngspice
from . import operating_point as op
from .ngspice import Corner, bits_of
from .resonator_bench import SOURCE_OHMS
from .toplevel import ROOT, Netlist, code_pins, ports_of

INPUT_CM = 0.9
F_CODE = 32
Q_CODE = 3
HOLD = "loop_open"
CMFB_SWEEP = "dec 40 1e4 1e10"
REFERENCE_SWEEP = "dec 40 10 1e9"
# the load gates of each ota's cmfb paths, held to vdd at ac to open its loop
LOAD_GATES = ("pc", "pb")
OPEN = 1e3
CLOSED = 1e-30

def cmfb_loops(top: Netlist, ports: dict) -> list:
    """(resonator, ota, positive net, negative net) for every ota output in the top level."""
    inner = Netlist((ROOT / "spice" / "resonator.sp").read_text(), "resonator")
    resonator_ports = ports["resonator"]
    ota_ports = ports["ota"]
    loops = []
    for resonator in top.instances_of("resonator"):
        outer = dict(zip(resonator_ports, resonator.nets))
        for ota in inner.instances_of("ota"):
            nets = dict(zip(ota_ports, ota.nets))
            loops.append((resonator.name.lower(), ota.name.lower(),
                          outer[nets["outp"]], outer[nets["outn"]]))
    return loops


def fixture(corner: Corner) -> tuple:
    """The top level with the DACs held idle, the clock static and the test sources."""
    vdd = corner.vdd
    top = Netlist.read()
    ports = ports_of(corner.netlist)
    for dac in top.instances_of("dac"):
        top.cut(dac.name, "en", HOLD, ports)

    codes = code_pins(top.pins)
    sources = []
    for which in (1, 2):
        for pins, code in ((codes[which]["q"], Q_CODE), (codes[which]["f"], F_CODE)):
            sources += [f"v{pin} {pin} 0 dc {vdd * bit}" for pin, bit in zip(pins, bits_of(code, len(pins)))]

    loops = cmfb_loops(top, ports)
    tests = []
    for resonator, ota, positive, negative in loops:
        tag = f"{resonator}_{ota}"
        tests += [f"itest_{tag}_p 0 {positive} dc 0 ac 0",
                  f"itest_{tag}_n 0 {negative} dc 0 ac 0"]
        tests += [f"chold_{tag}_{gate} {resonator}.{ota}.{gate} vdd {CLOSED}" for gate in LOAD_GATES]

    half = SOURCE_OHMS / 2
    lines = [
        f"* stability of the modulator's feedback loops at {corner.name}",
        ngspice.includes(corner, ("resonator", "quantizer")),
        f"vdd vdd 0 dc {vdd}",
        "* every dac is held idle (split), which opens the modulator loop, and the clock is static",
        f"vhold {HOLD} 0 dc 0",
        "vclk clk 0 dc 0",
        f"vinp sp 0 dc {INPUT_CM}",
        f"vinn sn 0 dc {INPUT_CM}",
        f"rsp sp inp {half}",
        f"rsn sn inn {half}",
        *sources,
        *top.lines(),
        *tests,
        "* the bias cell's rloop is opened by alter and replaced by this copy in series",
        "* with the injection sources, so the dc point is unchanged",
        "xrloop injection xbias.sense 0 sky130_fd_pr__res_high_po W=1 L=30 mult=1 m=1",
        "vinject injection xbias.forced dc 0 ac 0",
        "iinject 0 injection dc 0 ac 0",
    ]
    return "\n".join(lines) + "\n", loops


def operating_point(deck: str, workdir, loops: list) -> str:
    """.nodeset lines for every node, from one checked operating point.

    The loop gains are taken about this point, so every ota output pair
    must sit at vcm.
    """
    pairs = [(positive, negative) for _, _, positive, negative in loops]
    return op.nodeset_lines(op.solve(deck, workdir, pairs))


def phase_margin(frequency: np.ndarray, loop: np.ndarray, name: str) -> tuple:
    """Unity-gain frequency and phase margin of a loop gain; negative feedback reads near 0 degrees at dc."""
    magnitude = np.abs(loop)
    phase = np.unwrap(np.angle(loop)) * 180 / np.pi
    if abs(phase[0]) >= 90 or magnitude[0] <= 1:
        raise ngspice.SimulationError(f"{name}: no loop gain above 1 with negative feedback at the sweep's start")
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size == 0:
        raise ngspice.SimulationError(f"{name}: the loop gain never falls through 1")
    k = falling[0]
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossover = np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    return crossover, 180 + crossing_phase


def main() -> int:
    corner = Corner.from_environment()
    workdir = corner.workdir / "stability"
    deck, loops = fixture(corner)
    nodesets = operating_point(deck, workdir, loops)

    control = [".control", "set num_threads=1"]
    for index, (resonator, ota, positive, negative) in enumerate(loops):
        tag = f"{resonator}_{ota}"
        control += [f"alter @itest_{tag}_p[acmag] = 0.5", f"alter @itest_{tag}_n[acmag] = 0.5"]
        control += [f"ac {CMFB_SWEEP}", f"wrdata closed_{index}.txt (v({positive})+v({negative}))/2"]
        control += [f"alter chold_{tag}_{gate} {OPEN}" for gate in LOAD_GATES]
        control += [f"ac {CMFB_SWEEP}", f"wrdata open_{index}.txt (v({positive})+v({negative}))/2"]
        control += [f"alter chold_{tag}_{gate} {CLOSED}" for gate in LOAD_GATES]
        control += [f"alter @itest_{tag}_p[acmag] = 0", f"alter @itest_{tag}_n[acmag] = 0"]

    # dac reference loop by middlebrook's general method, voltage then current injection
    control += [
        "alter @r.xbias.xrloop.rbody[resistance] = 1e12",
        "alter vinject ac = 1",
        f"ac {REFERENCE_SWEEP}",
        "wrdata voltage.txt v(xbias.forced) v(injection)",
        "alter vinject ac = 0",
        "alter iinject ac = 1",
        f"ac {REFERENCE_SWEEP}",
        "wrdata current.txt i(vinject)",
        ".endc",
        ".end",
    ]
    ngspice.run(deck + nodesets + "\n" + "\n".join(control) + "\n", workdir, "stability")

    for index, (resonator, ota, positive, negative) in enumerate(loops):
        closed = ngspice.read_table(workdir / f"closed_{index}.txt", 3)
        opened = ngspice.read_table(workdir / f"open_{index}.txt", 3)
        if closed.shape != opened.shape or not np.allclose(closed[:, 0], opened[:, 0]):
            raise ngspice.SimulationError(f"{resonator}.{ota}: the two sweeps differ in frequency")
        # blackman: open-loop over closed-loop common-mode impedance
        loop = (opened[:, 1] + 1j * opened[:, 2]) / (closed[:, 1] + 1j * closed[:, 2]) - 1
        crossover, margin = phase_margin(closed[:, 0], loop, f"{resonator}.{ota}")
        print(f"{resonator}.{ota} cmfb ({positive}, {negative}): unity at {crossover / 1e6:.2f} MHz")
        print(f"pm_deg = {margin:.3f}")

    voltage = ngspice.read_table(workdir / "voltage.txt", 6)
    current = ngspice.read_table(workdir / "current.txt", 3)
    forced = voltage[:, 1] + 1j * voltage[:, 2]
    injected = voltage[:, 4] + 1j * voltage[:, 5]
    through = current[:, 1] + 1j * current[:, 2]
    voltage_ratio = -forced / injected
    current_ratio = through / (1 - through)
    loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    crossover, margin = phase_margin(voltage[:, 0], loop, "dac reference loop")
    print(f"dac reference loop: unity at {crossover / 1e6:.3f} MHz")
    print(f"pm_deg = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
