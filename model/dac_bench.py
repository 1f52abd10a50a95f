"""DAC bench: the feedback DACs in the modulator with the loop held open."""

import sys

import numpy as np

from . import ngspice
from .ngspice import Corner, bits_of
from .resonator_bench import SOURCE_OHMS, loop_nodesets
from .toplevel import Netlist, code_pins, ports_of

F_TEST = 25e6
PERIOD = 10e-9
INPUT_CM = 0.9
Q_CODE = 4
F_CODE = 32
EDGE = 0.2e-9
CLOCK_DELAY = 1e-9
# the driver rail settles with a 65 ns time constant, so the edges are read late
SETTLE_PERIODS = 40
MEASURED_PERIODS = 2
STEP = 10e-12
UNDER_TEST = "xd4h"


def net_of(element, port: str, ports: dict) -> str:
    return element.nets[ports[element.model.lower()].index(port)]


def meter_names(name: str) -> tuple:
    return f"m{name}p", f"m{name}n"


def fixture(corner: Corner, dut: str, polarity: int, clocked: bool) -> tuple:
    """Top level with every DAC's data held by the bench; returns (lines, steered DAC names).

    The DAC under test and every DAC sharing its window are steered by
    `polarity` (the level of d). With `clocked` the windows follow the
    clock path, otherwise en is held too and the other windows are shut.
    """
    vdd = corner.vdd
    ports = ports_of(corner.netlist)
    top = Netlist.read()
    dacs = top.instances_of("dac")
    window = net_of(top.element(dut), "en", ports)
    steered = [e.name for e in dacs if net_of(e, "en", ports) == window]

    sources = []
    for e in dacs:
        levels = {"d": polarity, "db": 1 - polarity}
        if not clocked:
            levels["en"] = 1 if e.name in steered else 0
        for port, level in levels.items():
            net = f"{e.name}_{port}"
            top.cut(e.name, port, net, ports)
            sources.append(f"v{net} {net} 0 dc {vdd * level:.4g}")

    meters = []
    for name in steered:
        for port, meter in zip(("outp", "outn"), meter_names(name)):
            meters.append(top.ammeter(name, port, ports, meter))

    half = SOURCE_OHMS / 2
    if clocked:
        width = PERIOD / 2 - EDGE
        clock = f"vclk clocksource 0 pulse(0 {vdd} {CLOCK_DELAY} {EDGE} {EDGE} {width:.4g} {PERIOD:.4g})"
    else:
        clock = "vclk clocksource 0 dc 0"
    codes = code_pins(top.pins)
    pins = []
    for which in (1, 2):
        for kind, code, width in (("q", Q_CODE, 3), ("f", F_CODE, 6)):
            for pin, bit in zip(codes[which][kind], bits_of(code, width)):
                pins.append(f"v{pin} {pin} 0 dc {vdd * bit}")

    lines = [
        f"* dac bench at {corner.name}",
        ngspice.includes(corner, ("resonator", "quantizer")),
        f"vdd vdd 0 dc {vdd} ac 1",
        f"vinp sp 0 dc {INPUT_CM}",
        f"vinn sn 0 dc {INPUT_CM}",
        f"rsp sp inp {half}",
        f"rsn sn inn {half}",
        clock,
        "rclk clocksource clk 50",
        *pins,
        *sources,
        *meters,
        *top.lines(),
        "cout out 0 20f",
        "coutb outb 0 20f",
    ]
    return lines, steered


def balance_lines(corner: Corner, dut: str, steered: list, currents: dict, scale: float) -> list:
    """Bench current sources that return each steered DAC's differential current to its nodes."""
    ports = ports_of(corner.netlist)
    top = Netlist.read()
    lines = []
    for name in steered:
        e = top.element(name)
        plus, minus = net_of(e, "outp", ports), net_of(e, "outn", ports)
        sink_p, sink_n = currents[name]
        lines.append(f"ibal{name} {minus} {plus} dc {scale * (sink_p - sink_n) / 2:.6g}")
    return lines


def operating_point(corner: Corner, dut: str, polarity: int) -> dict:
    """Sink currents of the steered DACs at the held-open operating point."""
    lines, steered = fixture(corner, dut, polarity, clocked=False)
    names = [m for name in steered for m in meter_names(name)]
    control = [".control", "set num_threads=1", "op",
               "print " + " ".join(f"i(v{m})" for m in names) + " > currents.txt",
               ".endc", ".end"]
    nodes = loop_nodesets(corner).replace("v(xdut.", "v(")
    deck = "\n".join(lines + [nodes] + control) + "\n"
    workdir = corner.workdir / "dac" / f"{dut}_{polarity}"
    ngspice.run(deck, workdir, "operating_point")
    values = read_prints(workdir / "currents.txt")
    currents = {}
    for name in steered:
        p, n = meter_names(name)
        currents[name] = (values[f"i(v{p})"], values[f"i(v{n})"])
    return currents


def read_prints(path) -> dict:
    """name = value lines of an ngspice print."""
    if not path.exists():
        raise ngspice.SimulationError(f"ngspice wrote no {path.name}")
    values = {}
    for line in path.read_text().splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            values[name.strip().lower()] = float(value.split()[0])
    if not values:
        raise ngspice.SimulationError(f"{path.name} holds no values")
    return values


def supply_sensitivity(corner: Corner, dut: str, polarity: int, currents: dict) -> tuple:
    """Steered DC differential current and its 25 MHz change per volt of vdd."""
    lines, steered = fixture(corner, dut, polarity, clocked=False)
    lines += balance_lines(corner, dut, steered, currents, 1.0)
    p, n = meter_names(dut)
    control = [".control", "set num_threads=1", "op",
               f"let steady = i(v{p}) - i(v{n})",
               "wrdata steady.txt steady",
               f"ac lin 1 {F_TEST:.6g} {F_TEST:.6g}",
               f"let ripple = i(v{p}) - i(v{n})",
               "wrdata ripple.txt ripple",
               ".endc", ".end"]
    nodes = loop_nodesets(corner).replace("v(xdut.", "v(")
    deck = "\n".join(lines + [nodes] + control) + "\n"
    workdir = corner.workdir / "dac" / f"{dut}_{polarity}"
    ngspice.run(deck, workdir, "supply")
    steady = ngspice.read_table(workdir / "steady.txt", 2)[0, 1]
    table = ngspice.read_table(workdir / "ripple.txt", 3)
    return steady, complex(table[0, 1], table[0, 2])


def sensitivity_pct(steady: float, ripple: complex) -> float:
    """100 x |25 MHz differential current per volt| over the steered DC differential current."""
    if not np.isfinite(steady) or abs(steady) < 1e-9:
        raise ValueError(f"no steered current ({steady})")
    if not np.isfinite(abs(ripple)):
        raise ValueError("the ripple is not finite")
    return 100.0 * abs(ripple) / abs(steady)


def main() -> int:
    corner = Corner.from_environment()
    print("figures from the schematic netlists, loop held open at the DAC inputs")
    worst = None
    for polarity in (1, 0):
        currents = operating_point(corner, UNDER_TEST, polarity)
        steady, ripple = supply_sensitivity(corner, UNDER_TEST, polarity, currents)
        pct = sensitivity_pct(steady, ripple)
        print(f"{UNDER_TEST} d={polarity}: steered {steady * 1e6:.3f} uA, "
              f"25 MHz ripple {abs(ripple) * 1e9:.2f} nA/V, {pct:.4f} %/V")
        worst = pct if worst is None else max(worst, pct)
    print(f"supply_pct_per_v = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
