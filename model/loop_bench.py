"""Loop bench: trim both resonators, run the transistor modulator for 360 cycles, analyse."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import figures, ngspice, spectrum, toplevel
from .ngspice import Corner, bits_of
from .resonator_bench import SOURCE_OHMS, close_sessions, loop_nodesets, trim_resonator, write_codes

PERIOD = 10e-9
CYCLES = 360
KEPT = 300
TONE_BIN = 76
TONE_HZ = TONE_BIN / KEPT / PERIOD
AMPLITUDE = 0.25
FULL_SCALE = 0.5
INPUT_CM = 0.9
STATES = ("a1", "b1", "a2", "b2")
FLOP = "sky130_fd_sc_hd__dfxtp_1"
# the comparator samples about 1.45 ns after each clock period starts (1 ns bench delay)
SAMPLING_DELAY = 1.45e-9
DECISION_MARGIN = 5e-3
MAX_WRONG = 0.03
CLOCK_START = 1e-9
EDGE = 0.2e-9
# regeneration window after each rising clock edge; ngspice restarts at a tenth
# of the gap after each breakpoint, so steps stay under 25 ps there
GUARD_START = 0.4e-9
GUARD_STOP = {"fast": 1.0e-9, "slow": 1.6e-9}
GUARD_GAP = 60e-12
MAX_STEP = 0.5e-9
SUPPLY_TONE_HZ = 25.1e6
COMPARATOR = "xdut.xquant.xcomparator"


def duty_cycle() -> float:
    """Input clock duty from the corner's duty parameter, 0.5 where it has none."""
    value = os.environ.get("SIGNOFF_DUTY") or os.environ.get("SIGNOFF_duty")
    duty = float(value) if value else 0.5
    if not 0.3 < duty < 0.7:
        raise ngspice.SimulationError(f"clock duty {duty} is out of range")
    return duty


def pulse_gain(duty: float, rz_weight: float, hrz_weight: float) -> float:
    """fs/4 content of one decision's DAC pulses, per period, with the RZ/HRZ boundary at duty x T.

    The RZ pulse spans [T, (1 + duty) T] and the HRZ pulse [(1 + duty) T, 2T].
    """
    omega = np.pi / 2

    def pulse(start, stop):
        return (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop)) / (1j * omega)

    return float(abs(rz_weight * pulse(1.0, 1.0 + duty) + hrz_weight * pulse(1.0 + duty, 2.0)))


def resonator1_weights() -> tuple:
    """Signed unit counts of the RZ and HRZ DACs into node A1, from the top level.

    A DAC whose outp is on a1p takes current from it on a one, a negative weight.
    """
    weights = {}
    for dac in toplevel.Netlist.read().instances_of("dac"):
        if set(dac.nets[5:7]) != {"a1p", "a1n"}:
            continue
        units = next((float(p.split("=")[1]) for p in dac.params if p.lower().startswith("m=")), 1.0)
        sign = -1.0 if dac.nets[5] == "a1p" else 1.0
        weights[dac.nets[4]] = weights.get(dac.nets[4], 0.0) + sign * units
    if set(weights) != {"ck", "ckb"}:
        raise toplevel.NetlistError("resonator 1 has no RZ and HRZ DAC pair on ck and ckb")
    return weights["ck"], weights["ckb"]


def expected_tone_dbfs(duty: float) -> float:
    """The -6 dBFS tone's level when only the DAC pulses' fs/4 content moves with duty."""
    rz, hrz = resonator1_weights()
    return (20 * np.log10(AMPLITUDE / FULL_SCALE)
            + 20 * np.log10(pulse_gain(0.5, rz, hrz) / pulse_gain(duty, rz, hrz)))


def supply_tone() -> float:
    """Amplitude of a supply tone at SUPPLY_TONE_HZ, from the supply_tone parameter, 0 where unset."""
    value = os.environ.get("SIGNOFF_SUPPLY_TONE") or os.environ.get("SIGNOFF_supply_tone")
    return float(value) if value else 0.0


def guard_stop() -> float:
    """End of the regeneration window; slow nmos regenerates a 2 uV input in about 1.05 ns."""
    process = os.environ.get("SIGNOFF_PROCESS", "tt").lower()
    return GUARD_STOP["slow" if process.startswith("s") else "fast"]


def step_guard(start: float = GUARD_START, stop: float | None = None,
               gap: float = GUARD_GAP) -> list:
    """Pulse sources on their own nodes whose corners are breakpoints in every regeneration window.

    Without them the gear integrator takes steps of a few hundred ps, which
    freezes a StrongARM fed less than about 200 uV, and the decision falls
    to the reset edge. The corners lie `gap` apart from the start of the
    window to its end. Each source puts four of them into every period, and
    the last source overlaps the one before where the count is not a
    multiple of four, because ngspice merges coinciding breakpoints.
    """
    stop = guard_stop() if stop is None else stop
    count = int(round((stop - start) / gap)) + 1
    firsts = list(range(0, count - 4, 4)) + [max(count - 4, 0)]
    lines = []
    for k, first in enumerate(firsts):
        delay = CLOCK_START + start + first * gap
        lines += [f"vguard{k} guard{k} 0 pulse(0 1 {delay:.6g} {gap:.4g} {gap:.4g} {gap:.4g} {PERIOD:.4g})",
                  f"rguard{k} guard{k} 0 1k"]
    return lines


def kit_cell(name: str) -> str:
    """One subcircuit of the kit's standard-cell netlist."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = path.read_text()
    start = text.find(f".subckt {name} ")
    if start < 0:
        raise ngspice.SimulationError(f"{name} is not in {path}")
    end = text.find(".ends", start)
    return text[start:end + len(".ends")]


def ota_range(corner: Corner) -> float:
    """Peak differential input over which the ota's gm stays within 10%."""
    vdd = corner.vdd
    deck = "\n".join([
        f"* ota large-signal transfer at {corner.name}",
        ngspice.includes(corner, ()),
        f"vdd vdd 0 dc {vdd}",
        "xbias vdd 0 vcm nbias dbias bias",
        "vip inp vcm dc 0",
        "bin inn 0 v = 2 * v(vcm) - v(inp)",
        "xota vdd 0 inp inn outp outn vcm nbias ota",
        "bop holdp 0 v = v(vcm)",
        "bon holdn 0 v = v(vcm)",
        "vop outp holdp dc 0",
        "von outn holdn dc 0",
        ".control",
        "set num_threads=1",
        "dc vip -0.4 0.4 0.005",
        "let vd = 2 * v(inp) - 2 * v(vcm)",
        "let io = i(vop) - i(von)",
        "wrdata otadc.txt vd io",
        ".endc",
        ".end",
    ]) + "\n"
    workdir = corner.workdir / "ota"
    ngspice.run(deck, workdir, "otadc")
    table = ngspice.read_table(workdir / "otadc.txt", 4)
    vd = table[:, 1]
    return figures.linear_range(vd, table[:, 3])


def loop_deck(corner: Corner, codes: dict, cycles: int = CYCLES, duty: float = 0.5,
              ripple: float = 0.0) -> str:
    vdd = corner.vdd
    supply = f"vdd vdd 0 dc {vdd}" + (f" sin({vdd} {ripple:.4g} {SUPPLY_TONE_HZ:.6g})" if ripple else "")
    high = duty * PERIOD - EDGE
    half = SOURCE_OHMS / 2
    pins = []
    for which in (1, 2):
        pins += [f"q{which}_{i}" for i in range(3)]
    for which in (1, 2):
        pins += [f"f{which}_{i}" for i in range(6)]
    code_sources = []
    for which in (1, 2):
        q = bits_of(codes[which].q_code, 3)
        f = bits_of(codes[which].f_code, 6)
        code_sources += [f"vq{which}_{i} q{which}_{i} 0 dc {vdd * b}" for i, b in enumerate(q)]
        code_sources += [f"vf{which}_{i} f{which}_{i} 0 dc {vdd * b}" for i, b in enumerate(f)]
    stop = cycles * PERIOD
    lines = [
        f"* whole modulator at {corner.name}",
        ngspice.includes(corner, ("resonator", "quantizer", "slate_bandpass")),
        kit_cell(FLOP),
        supply,
        f"vclk clks 0 pulse(0 {vdd} {CLOCK_START:.4g} {EDGE:.4g} {EDGE:.4g} {high:.4g} {PERIOD:.4g})",
        "rclk clks clk 50",
        f"vinp sp 0 dc {INPUT_CM} sin({INPUT_CM} {AMPLITUDE / 2} {TONE_HZ:.9g} 0 0 0)",
        f"vinn sn 0 dc {INPUT_CM} sin({INPUT_CM} {-AMPLITUDE / 2} {TONE_HZ:.9g} 0 0 0)",
        f"rsp sp inp {half}",
        f"rsn sn inn {half}",
        *code_sources,
        "xdut vdd 0 inp inn clk " + " ".join(pins) + " out outb slate_bandpass",
        f"xflop clk out 0 0 vdd vdd q {FLOP}",
        "cout out 0 20f",
        loop_nodesets(corner),
        "coutb outb 0 20f",
        *step_guard(),
        "* gear, because trapezoidal steps of about 60 ps invert the comparator's regeneration at ff_hot",
        "* charge floor of 0.1 pC, because the default 0.01 pC let the transistors' small charges reject",
        "* one step in nine. The resonator capacitors hold over 1 pC and keep their relative tolerance",
        "* no bypass, because it kept the clock generator from switching at ss_cold",
        ".option method=gear klu chgtol=1e-13",
        ".control",
        "set num_threads=1",
        "save v(out) i(vdd) v(xdut.a1p) v(xdut.a1n) v(xdut.b1p) v(xdut.b1n)"
        f" v(xdut.a2p) v(xdut.a2n) v(xdut.b2p) v(xdut.b2n) v(xdut.ckc) v({COMPARATOR}.ap) v({COMPARATOR}.an)",
        f"tran 0.2n {stop:.4g} 0 {MAX_STEP:.4g}",
        "let a1 = v(xdut.a1p) - v(xdut.a1n)",
        "let b1 = v(xdut.b1p) - v(xdut.b1n)",
        "let a2 = v(xdut.a2p) - v(xdut.a2n)",
        "let b2 = v(xdut.b2p) - v(xdut.b2n)",
        "let isup = -i(vdd)",
        f"let regeneration = v({COMPARATOR}.ap) - v({COMPARATOR}.an)",
        "wrdata loop.txt v(out) a1 b1 a2 b2 isup v(xdut.ckc) regeneration",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def resolution_times(time: np.ndarray, clock: np.ndarray, regeneration: np.ndarray,
                     vdd: float) -> np.ndarray:
    """Time from each rising comparator clock edge to the regeneration nodes parting by vdd / 2.

    A decision that has not parted by the falling edge counts as never
    resolved (infinite).
    """
    high = clock > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    if rises.size < 2:
        raise ngspice.SimulationError("the comparator clock has no edges")
    apart = np.abs(regeneration) > vdd / 2
    times = []
    for start in rises:
        later = falls[falls > start]
        stop = later[0] if later.size else time.size
        hit = np.flatnonzero(apart[start:stop])
        times.append(time[start + hit[0]] - time[start] if hit.size else np.inf)
    return np.array(times)


def clock_onsets(time: np.ndarray, clock: np.ndarray, vdd: float) -> np.ndarray:
    """Time from each input clock edge to the comparator clock rising through a tenth of vdd."""
    above = clock > 0.1 * vdd
    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    if rises.size < 2:
        raise ngspice.SimulationError("the comparator clock has no edges")
    return (time[rises] - CLOCK_START) % PERIOD


def analyse(table: np.ndarray, vdd: float, guard_start: float = GUARD_START) -> dict:
    time = table[:, 0]
    if time[-1] < CYCLES * PERIOD * 0.999:
        raise ngspice.SimulationError(f"transient stopped at {time[-1]:.3g} s")
    out = table[:, 1]
    states = {name: table[:, 2 * (k + 1) + 1] for k, name in enumerate(STATES)}
    supply = table[:, 11]

    # the step guard must be open before the comparator starts to evaluate
    onset = clock_onsets(time, table[:, 13], vdd)
    if np.min(onset) < guard_start:
        raise ngspice.SimulationError(f"the comparator clock rose {np.min(onset) * 1e12:.0f} ps after the "
                                      f"clock edge, before the step guard opened at {guard_start * 1e12:.0f} ps")

    # every decision must resolve within half a period
    resolve = resolution_times(time, table[:, 13], table[:, 15], vdd)
    late = int(np.sum(resolve > PERIOD / 2))
    if late:
        raise ngspice.SimulationError(f"{late} comparator decisions resolved after T/2")

    # the slave holds its decision while the clock is low
    sample_times = (np.arange(CYCLES) + 0.8) * PERIOD + 1e-9
    levels = np.interp(sample_times, time, out)
    undecided = np.abs(levels - vdd / 2) < 0.25 * vdd
    if np.any(undecided):
        raise ngspice.SimulationError(f"{int(undecided.sum())} samples of out are neither high nor low")
    decisions = np.where(levels > vdd / 2, 1.0, -1.0)

    # out at sample k carries the comparator's decision of edge k - 1
    edge_times = np.arange(CYCLES - 1) * PERIOD + SAMPLING_DELAY
    a2 = np.interp(edge_times, time, states["a2"])
    clear = np.abs(a2) > DECISION_MARGIN
    wrong = int(np.sum(clear & (np.sign(a2) != decisions[1:])))
    if wrong > MAX_WRONG * CYCLES:
        raise ngspice.SimulationError(f"{wrong} decisions disagree with the sign of a2 by more than "
                                      f"{DECISION_MARGIN * 1e3:.0f} mV")
    bits = decisions[-KEPT:]

    kept = time >= (CYCLES - KEPT) * PERIOD
    power = vdd * np.trapezoid(supply[kept], time[kept]) / (time[kept][-1] - time[kept][0])
    peaks = {name: float(np.max(np.abs(v))) for name, v in states.items()}
    return {"bits": bits, "power_w": float(power), "peaks": peaks, "wrong": wrong,
            "slowest": float(np.max(resolve)), "onset": float(np.min(onset))}


def child_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main() -> int:
    corner = Corner.from_environment()
    print("figures from the schematic netlists, both resonators after trim")
    codes = {which: trim_resonator(corner, which) for which in (1, 2)}
    close_sessions()
    write_codes(corner.workdir / "codes.txt", codes)
    span = ota_range(corner)

    duty = duty_cycle()
    ripple = supply_tone()
    workdir = corner.workdir / "loop"
    before = child_cpu()
    ngspice.run(loop_deck(corner, codes, duty=duty, ripple=ripple), workdir, "loop")
    transient_cpu = child_cpu() - before
    table = ngspice.read_table(workdir / "loop.txt", 16)
    result = analyse(table, corner.vdd)
    np.savetxt(workdir / "bits.txt", result["bits"], fmt="%d")

    bits = result["bits"]
    tone = spectrum.tone_dbfs(bits, TONE_BIN)
    headroom, worst_state = figures.headroom_pct(result["peaks"], span)
    for which, r in codes.items():
        print(f"resonator {which}: f code {r.f_code}, q code {r.q_code}, f0 {r.f0 / 1e6:.4f} MHz, q {r.q:.1f}")
    for name, peak in result["peaks"].items():
        print(f"state {name}: peak {peak * 1e3:.1f} mV, {100 * peak / span:.1f} % of the linear span")
    print(f"ota linear span {span * 1e3:.1f} mV peak differential")
    print(f"worst state {worst_state}")
    print(f"clock duty {100 * duty:.1f} %")
    if ripple:
        print(f"supply tone {ripple * 1e3:.1f} mV at {SUPPLY_TONE_HZ / 1e6:.1f} MHz")
    print(f"decisions against the sign of a2 beyond 5 mV: {result['wrong']} wrong")
    print(f"slowest comparator decision {result['slowest'] * 1e12:.0f} ps after its clock edge")
    print(f"comparator clock at a tenth of vdd {result['onset'] * 1e12:.0f} ps after the clock edge at the "
          f"earliest, step guard from {GUARD_START * 1e12:.0f} to {guard_stop() * 1e12:.0f} ps")
    print(f"ngspice cpu time {child_cpu():.0f} s, {transient_cpu:.0f} s of it in the loop transient")
    print(f"notch_db = {spectrum.notch_db(bits):.3f}")
    print(f"tone_dbfs = {tone:.3f}")
    print(f"fullscale_v = {AMPLITUDE / 10 ** (tone / 20):.4f}")
    print(f"tone level expected from the DAC pulses at this duty {expected_tone_dbfs(duty):.3f} dBFS")
    print(f"tone_shift_error_db = {abs(tone - expected_tone_dbfs(duty)):.3f}")
    print(f"headroom_pct = {headroom:.2f}")
    print(f"power_mw = {result['power_w'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
