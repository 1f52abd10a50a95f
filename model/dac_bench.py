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
# the two-section driver rail settles over about 150 ns, so the edges are read late
SETTLE_PERIODS = 20
MEASURED_PERIODS = 2
STEP = 20e-12
MAX_STEP = 0.2e-9
# forced time points around each measured clock edge, so the switching spikes are resolved
FINE_STEP = 20e-12
FINE_SPAN = (-0.1e-9, 1.1e-9)
UNDER_TEST = "xd4h"
EDGE_POLARITY = 1
EDGE_GUARD = 0.3e-9
SETTLED = 1.2e-9
# a steered DAC's latch flips from its split state, which can take direct iteration
# past its default 100 steps
ITERATIONS = ".option itl1=500"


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


def window_figures(corner: Corner, dut: str, polarities) -> dict:
    """Sink currents, steered DC current and 25 MHz supply ripple of every DAC in dut's window.

    The DACs sharing a window are steered together, so one held-open
    fixture serves all of them, and each polarity is set on it by alter.
    Returns {polarity: (currents, {name: (steady, ripple)})}.
    """
    lines, steered = fixture(corner, dut, polarities[0], clocked=False)
    lines += balance_lines(corner, dut, steered, {name: (0.0, 0.0) for name in steered}, 1.0)
    deck = "\n".join(lines + [free_dacs(corner), ITERATIONS + " keepopinfo", ".end"]) + "\n"
    workdir = corner.workdir / "dac" / dut
    run = ngspice.Session(deck, workdir, "window")
    try:
        return {polarity: steered_state(corner, run, steered, polarity) for polarity in polarities}
    finally:
        run.close()


def steered_state(corner: Corner, run: ngspice.Session, steered: list, polarity: int) -> tuple:
    vdd = corner.vdd
    names = [m for name in steered for m in meter_names(name)]
    levels = []
    for e in Netlist.read().instances_of("dac"):
        levels += [f"alter v{e.name}_d dc={vdd * polarity:.4g}",
                   f"alter v{e.name}_db dc={vdd * (1 - polarity):.4g}"]
    zero = [f"alter ibal{name} dc=0" for name in steered]
    currents_file = f"currents_{polarity}.txt"
    direct(run.command(levels + zero + [
        "op", "print " + " ".join(f"i(v{m})" for m in names) + f" > {currents_file}",
        "destroy all"]))
    values = read_prints(run.workdir / currents_file)
    currents = {}
    for name in steered:
        p, n = meter_names(name)
        currents[name] = (values[f"i(v{p})"], values[f"i(v{n})"])

    # the .ac solves the balanced operating point and keeps it, so the steady current is read there
    balance = [f"alter {line.split()[0]} dc={line.split()[-1]}"
               for line in balance_lines(corner, steered[0], steered, currents, 1.0)]
    control = balance + [f"ac lin 1 {F_TEST:.6g} {F_TEST:.6g}"]
    for name in steered:
        p, n = meter_names(name)
        control += [f"let ripple = i(v{p}) - i(v{n})", f"wrdata ripple_{name}_{polarity}.txt ripple"]
    control.append("setplot previous")
    for name in steered:
        p, n = meter_names(name)
        control += [f"let steady = i(v{p}) - i(v{n})", f"wrdata steady_{name}_{polarity}.txt steady"]
    direct(run.command(control + ["destroy all"]))
    found = {}
    for name in steered:
        steady = ngspice.read_table(run.workdir / f"steady_{name}_{polarity}.txt", 2)[0, 1]
        table = ngspice.read_table(run.workdir / f"ripple_{name}_{polarity}.txt", 3)
        found[name] = (steady, complex(table[0, 1], table[0, 2]))
    return currents, found


def direct(log: str) -> None:
    """A steered state's operating point must come from direct iteration, not a transient."""
    if "transient op started" in log.lower():
        raise ngspice.SimulationError("the operating point fell back to a transient one")


def free_dacs(corner: Corner) -> str:
    """The open modulator's operating point without the DACs' nodes, whose latches the bench sets."""
    dacs = [e.name for e in Netlist.read().instances_of("dac")]
    return loop_nodesets(corner, leave_out=dacs).replace("v(xdut.", "v(")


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


def sensitivity_pct(steady: float, ripple: complex) -> float:
    """100 x |25 MHz differential current per volt| over the steered DC differential current."""
    if not np.isfinite(steady) or abs(steady) < 1e-9:
        raise ValueError(f"no steered current ({steady})")
    if not np.isfinite(abs(ripple)):
        raise ValueError("the ripple is not finite")
    return 100.0 * abs(ripple) / abs(steady)


def edges_deck(corner: Corner, dut: str, polarity: int, currents: dict) -> tuple:
    """Clocked fixture with the steered DACs' mean currents returned; returns (deck, en net)."""
    lines, steered = fixture(corner, dut, polarity, clocked=True)
    # the windows are open half of each period
    lines += balance_lines(corner, dut, steered, currents, 0.5)
    ports = ports_of(corner.netlist)
    element = Netlist.read().element(dut)
    window = net_of(element, "en", ports)
    nodes = f"v({net_of(element, 'outp', ports)}) v({net_of(element, 'outn', ports)})"
    p, n = meter_names(dut)
    stop = (SETTLE_PERIODS + MEASURED_PERIODS) * PERIOD + CLOCK_DELAY
    start = SETTLE_PERIODS * PERIOD + CLOCK_DELAY
    points = []
    for edge in start + np.arange(3) * PERIOD / 2:
        points += list(edge + np.arange(FINE_SPAN[0], FINE_SPAN[1], FINE_STEP))
    # a breakpoint source, its corners pin the time steps
    corners = " ".join(f"{t:.5e} {1e-3 * (k % 2):g}" for k, t in enumerate(points))
    lines += [f"vpin pin 0 pwl(0 0 {corners})", "rpin pin 0 1meg"]
    control = [
        ".control", "set num_threads=1",
        f"save v({window}) i(v{p}) i(v{n}) v({dut}.taila) v({dut}.tailb) v({dut}.rail) {nodes}",
        f"tran {STEP:.4g} {stop:.6g} {start:.6g} {MAX_STEP:.4g}",
        f"wrdata edges.txt v({window}) i(v{p}) i(v{n}) v({dut}.taila) v({dut}.tailb) v({dut}.rail) {nodes}",
        ".endc", ".end",
    ]
    nodesets = free_dacs(corner)
    deck = "\n".join(lines + [nodesets, "* gear, because trapezoidal integration rings on the ammeter currents",
                               ".option method=gear", ITERATIONS] + control) + "\n"
    return deck, window


def crossings(time: np.ndarray, wave: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times at which a waveform crosses a level in one direction, interpolated."""
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_figures(time, enable, sink_p, sink_n, tails, vdd: float, polarity: int) -> dict:
    """Overshoot, tail dip and pulse charge error of one DAC over one whole period.

    The window is open while enable is high, and d = 1 steers the current
    into outp. Levels are means over each state from SETTLED after its
    edge, so the edges stay out of them.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 100 or np.any(np.diff(time) <= 0):
        raise ValueError("the record is too short or not in time order")
    opens = crossings(time, enable, vdd / 2, True)
    closes = crossings(time, enable, vdd / 2, False)
    if opens.size < 1:
        raise ValueError("the window never opens in the record")
    start = opens[0]
    later = closes[closes > start]
    after = opens[opens > start]
    if later.size < 1 or after.size < 1:
        raise ValueError("the record holds no whole period after the first window opens")
    close, end = later[0], after[0]
    period = end - start

    def mean(wave, a, b):
        if a < time[0] or b > time[-1]:
            raise ValueError("a level falls outside the record")
        grid = np.linspace(a, b, 64)
        return float(np.mean(np.interp(grid, time, wave)))

    diff = np.asarray(sink_p) - np.asarray(sink_n)
    on_level = mean(diff, start + SETTLED, close)
    split_level = mean(diff, close + SETTLED, end)
    step = on_level - split_level
    if abs(step) < 1e-9:
        raise ValueError("the DAC does not switch")
    if (step > 0) != bool(polarity):
        raise ValueError("the DAC steers against its data in the window")

    # a whole period starting mid-split, so both edges fall inside it
    origin = start - 0.5 * (end - close)
    span = (time >= origin) & (time <= origin + period)
    charge = np.trapezoid(diff[span] - split_level, time[span])
    ideal = step * (close - start)

    excursion = np.max(np.abs(diff[span] - split_level))
    overshoot = max(0.0, 100.0 * (excursion / abs(step) - 1.0))

    peak = 0.0
    for sink in (np.asarray(sink_p), np.asarray(sink_n)):
        peak = max(peak, float(np.max(np.abs(sink[span]))))

    # each tail against its settled levels on either side of the edge
    dip = 0.0
    for tail in tails:
        tail = np.asarray(tail)
        for edge in (start, close):
            before = mean(tail, edge - EDGE_GUARD, edge - 0.25 * EDGE_GUARD)
            after = mean(tail, edge + 3 * EDGE_GUARD, edge + 4 * EDGE_GUARD)
            inside = (time >= edge) & (time <= edge + 4 * EDGE_GUARD)
            dip = max(dip, min(before, after) - float(np.min(tail[inside])))

    return {"step": step, "window": close - start, "overshoot_pct": overshoot,
            "peak": peak, "tail_dip_mv": abs(dip) * 1e3,
            "charge_error_pct": abs(100.0 * (charge / ideal - 1.0))}


def edges(corner: Corner, dut: str, polarity: int, currents: dict) -> dict:
    deck, _ = edges_deck(corner, dut, polarity, currents)
    workdir = corner.workdir / "dac" / f"{dut}_{polarity}"
    direct(ngspice.run(deck, workdir, "edges"))
    table = ngspice.read_table(workdir / "edges.txt", 16)
    time = table[:, 0]
    found = pulse_figures(time, table[:, 1], table[:, 3], table[:, 5],
                          (table[:, 7], table[:, 9]), corner.vdd, polarity)
    found["rail"] = float(np.mean(table[:, 11]))
    # the tail follows the output it is switched to, so this difference moves charge at each edge
    edges_at = np.concatenate([crossings(time, table[:, 1], corner.vdd / 2, rising) for rising in (True, False)])
    found["nodes"] = float(np.mean(np.interp(edges_at, time, table[:, 13] - table[:, 15])))
    return found


def worst(values: dict) -> tuple:
    """Largest figure and its key."""
    if not values:
        raise ValueError("no figures to pick from")
    key = max(values, key=lambda k: values[k])
    return values[key], key


def main() -> int:
    corner = Corner.from_environment()
    print("figures from the schematic netlists, loop held open at the DAC inputs")
    ports = ports_of(corner.netlist)
    dacs = Netlist.read().instances_of("dac")
    window = net_of(Netlist.read().element(UNDER_TEST), "en", ports)
    others = [e.name for e in dacs if e.name.lower() != UNDER_TEST]
    other_window = next((e.name for e in dacs if net_of(e, "en", ports) != window), None)
    if other_window is None:
        raise ValueError("every DAC shares the window of the one under test")
    measured = window_figures(corner, UNDER_TEST, (EDGE_POLARITY, 1 - EDGE_POLARITY))
    measured_other = window_figures(corner, other_window, (EDGE_POLARITY,))

    sensitivity = {}
    found = None
    for polarity in (1, 0):
        currents, steered = measured[polarity]
        steady, ripple = steered[UNDER_TEST]
        sensitivity[polarity] = sensitivity_pct(steady, ripple)
        print(f"{UNDER_TEST} d={polarity}: steered {steady * 1e6:.3f} uA, "
              f"25 MHz ripple {abs(ripple) * 1e9:.2f} nA/V, {sensitivity[polarity]:.4f} %/V")
        # the two sides are mirror images, so one polarity carries the edge figures
        if polarity == EDGE_POLARITY:
            found = edges(corner, UNDER_TEST, polarity, currents)
            print(f"{UNDER_TEST} d={polarity}: pulse {found['step'] * 1e6:.3f} uA over "
                  f"{found['window'] * 1e9:.4f} ns, overshoot {found['overshoot_pct']:.2f} %, "
                  f"single-ended peak {found['peak'] * 1e6:.1f} uA, "
                  f"tail dip {found['tail_dip_mv']:.2f} mV, charge error {found['charge_error_pct']:.3f} %, "
                  f"driver rail {found['rail']:.3f} V, outp - outn at the edges {found['nodes'] * 1e3:.1f} mV")

    for name in others:
        steered = measured[EDGE_POLARITY][1]
        if name not in steered:
            steered = measured_other[EDGE_POLARITY][1]
        if name not in steered:
            raise ValueError(f"{name} is in neither window")
        steady, ripple = steered[name]
        print(f"{name} d={EDGE_POLARITY}: steered {steady * 1e6:.3f} uA, "
              f"{sensitivity_pct(steady, ripple):.4f} %/V")

    value, polarity = worst(sensitivity)
    print(f"worst polarity d={polarity}")
    print(f"supply_pct_per_v = {value:.4f}")
    for key in ("overshoot_pct", "tail_dip_mv", "charge_error_pct"):
        print(f"{key} = {found[key]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
