"""Noise bench: resonator 1's input-referred noise and the transconductors' third-order distortion."""

import re
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from . import ngspice, toplevel
from .ngspice import Corner
from .resonator_bench import INPUT_CM, MID_F, MID_Q, fixture, nodesets, trim_resonator

BAND = (24.5e6, 25.5e6)
CENTRE = 25e6
NOISE_POINTS = 41
FULL_SCALE = 0.5
TONE = 0.25
TONE_RMS = TONE / np.sqrt(2)
# plan's figure for the ideal loop, not a simulation
QUANTIZATION_SNR_DB = 63.0

SWEEP_POINTS = 201
# at the default tolerances the input gm's 82 dB hd3 read 5 dB off
TRANSFER_OPTIONS = ".options klu reltol=1e-6 abstol=1e-15 vntol=1e-10"
HARMONIC_POINTS = 256
# a ratio under 180 dB is rounding, not a measured curve
FLOOR = 1e-9
NODESET = re.compile(r"^\.nodeset v\(([^)]+)\)=(\S+)$")
VECTOR = re.compile(r"^(onoise\S*)\s*=\s*(\S+)\s*$", re.MULTILINE)
SHOWN_BLOCKS = 6


@dataclass
class Cell:
    """One transconductor under test: its instance, its input amplitude and its sweep."""
    tag: str
    label: str
    amplitude: float
    span: float
    instance: str = ""
    inputs: tuple = ()
    outputs: tuple = ()


CELLS = (
    Cell("input", "input transconductor at full scale", FULL_SCALE, 0.65),
    Cell("ota", "ota at the loop's peak state", 0.25, 0.4),
    Cell("coupler", "coupling transconductor at node a1's peak", 0.2, 0.35),
)


# measurement

def read_density(path) -> tuple:
    """Frequencies and output and input noise densities (V/rtHz) from a wrdata of a .noise run."""
    table = ngspice.read_table(path, 4)
    freq, output, input_ = table[:, 0], table[:, 1], table[:, 3]
    if not np.all(np.isfinite(table)) or np.any(output <= 0) or np.any(input_ <= 0):
        raise ngspice.SimulationError(f"{path.name} holds a noise density that is not positive")
    if np.any(np.diff(freq) <= 0) or not np.allclose(freq, table[:, 2]):
        raise ngspice.SimulationError(f"{path.name} has no rising frequency axis")
    # sqrnoise is set, so ngspice writes V^2/Hz
    return freq, np.sqrt(output), np.sqrt(input_)


def read_gain(path) -> tuple:
    table = ngspice.read_table(path, 3)
    gain = table[:, 1] + 1j * table[:, 2]
    if not np.all(np.isfinite(table)) or np.any(np.abs(gain) == 0):
        raise ngspice.SimulationError(f"{path.name} holds a gain that is zero or not finite")
    return table[:, 0], gain


def input_noise(freq, output, gain_freq, gain, band=BAND) -> tuple:
    """Input-referred density at the band centre and rms over the band, in volts.

    The gain comes from its own .ac run with the differential source, so
    both spectra must share the frequency axis and cover the band.
    """
    freq = np.asarray(freq, dtype=float)
    if freq.size != np.size(gain_freq) or not np.allclose(freq, gain_freq, rtol=1e-9):
        raise ngspice.SimulationError("the noise and gain sweeps have different frequencies")
    if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
        raise ngspice.SimulationError("the noise sweep does not cover the band")
    density = np.asarray(output) / np.abs(gain)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    rms = float(np.sqrt(np.trapezoid(density[inside] ** 2, freq[inside])))
    centre = float(np.interp(np.mean(band), freq, density))
    return centre, rms


def device_noise(text: str) -> dict:
    """Output noise power density of each device from a printout of a .noise summary plot.

    ngspice adds vectors for every part of a device's noise (its name, then
    a dot or an underscore and the part), so a vector whose name extends
    another's is left out.
    """
    values = {}
    for name, value in VECTOR.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise ngspice.SimulationError(f"noise vector {name} reads {value}") from None
    total = values.pop("onoise_spectrum", None)
    values.pop("onoise_total", None)
    if total is None or not total > 0:
        raise ngspice.SimulationError("the noise summary holds no output noise")
    devices = {}
    for name, value in values.items():
        cuts = [i for i, ch in enumerate(name) if ch in "._" and i > len("onoise")]
        if any(name[:i] in values for i in cuts):
            continue
        devices[name] = value
    if not devices or abs(sum(devices.values()) / total - 1) > 0.01:
        raise ngspice.SimulationError("the devices' noise does not add up to the output noise")
    return devices


def block_shares(devices: dict, depth: dict) -> dict:
    """Share of the output noise power by block; depth gives the path length kept under an instance."""
    shares = {}
    for name, value in devices.items():
        path = name[len("onoise") + 1:].split(".")
        if len(path) > 1 and len(path[0]) == 1:
            path = path[1:]
        keep = depth.get(path[0], 1)
        block = ".".join(path[:keep])
        shares[block] = shares.get(block, 0.0) + value
    total = sum(shares.values())
    if total <= 0:
        raise ngspice.SimulationError("the devices make no noise")
    return {block: value / total for block, value in sorted(shares.items(), key=lambda kv: -kv[1])}


def harmonic_ratio(vin, iout, amplitude: float, order: int = 3) -> float:
    """Amplitude of one harmonic over the fundamental for a sine of the given peak through a transfer curve."""
    vin = np.asarray(vin, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if vin.size < 8 or vin.size != iout.size or not np.all(np.isfinite(iout)):
        raise ValueError("the transfer curve must hold matching finite points")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("the transfer curve's input must rise")
    if not vin[0] <= -amplitude or not amplitude <= vin[-1]:
        raise ValueError(f"the transfer curve does not reach {amplitude} V either side of zero")
    phase = 2 * np.pi * np.arange(HARMONIC_POINTS) / HARMONIC_POINTS
    spectrum = np.fft.rfft(CubicSpline(vin, iout)(amplitude * np.sin(phase)))
    fundamental = abs(spectrum[1])
    if fundamental == 0:
        raise ValueError("the transfer curve passes no fundamental")
    return float(abs(spectrum[order]) / fundamental)


def ratio_db(ratio: float) -> float:
    """A ratio below one as a positive number of dB below the reference."""
    if not FLOOR < ratio < 1:
        raise ValueError(f"ratio {ratio} is not between the numerical floor and 1")
    return float(-20 * np.log10(ratio))


def iip3(amplitude: float, hd3: float) -> float:
    """Peak input of the third-order intercept of a cubic curve that gives hd3 at amplitude."""
    return float(amplitude / np.sqrt(3 * hd3))


def slope_at_zero(vin, iout) -> float:
    return float(CubicSpline(vin, iout)(0.0, 1))


def combine_db(*snr_db) -> float:
    """Signal over the sum of independent error powers, each given as dB below the signal."""
    return float(-10 * np.log10(sum(10 ** (-x / 10) for x in snr_db)))


# noise

def noise_deck(corner: Corner, codes: dict) -> str:
    control = [
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        f"ac lin {NOISE_POINTS} {BAND[0]:.6g} {BAND[1]:.6g}",
        "let gain = (v(a1p) - v(a1n)) / (v(sp) - v(sn))",
        "wrdata gain.txt gain",
        f"noise v(a1p,a1n) vinp lin {NOISE_POINTS} {BAND[0]:.6g} {BAND[1]:.6g}",
        "setplot noise1",
        "wrdata density.txt onoise_spectrum inoise_spectrum",
        f"noise v(a1p,a1n) vinp lin 1 {CENTRE:.6g} {CENTRE:.6g} 1",
        "print all > devices.txt",
        ".endc",
        ".end",
    ]
    # KLU gives wrong .noise results, so this deck uses the sparse solver
    return "\n".join([fixture(corner, codes=codes), ".options sparse", nodesets(corner), *control]) + "\n"


# distortion

def operating_point(corner: Corner) -> dict:
    values = {}
    for line in nodesets(corner).splitlines():
        m = NODESET.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    return values


def flatten(netlist: toplevel.Netlist, instance: str) -> dict:
    """Replace one resonator instance by its elements; returns old child names to new ones."""
    outer = netlist.element(instance)
    inner = toplevel.Netlist((toplevel.ROOT / "spice" / f"{outer.model}.sp").read_text(), outer.model)
    nets = dict(zip(inner.pins, outer.nets))
    renamed = {}
    flat = []
    for child in inner.elements:
        name = f"{child.name}_{outer.name}"
        renamed[child.name.lower()] = name
        flat.append(toplevel.Element(name, [nets.get(n, f"{outer.name}_{n}") for n in child.nets],
                                     child.model, list(child.params)))
    index = netlist.elements.index(outer)
    netlist.elements[index:index + 1] = flat
    return renamed


def rename_nodesets(lines: str, instance: str, renamed: dict, netlist: toplevel.Netlist,
                    held: set) -> str:
    """Nodesets of the flattened fixture, without nets that a source now holds."""
    nets = netlist.nets()
    elements = {e.name.lower() for e in netlist.elements}
    kept = []
    for line in lines.splitlines():
        m = NODESET.match(line)
        if not m:
            continue
        name = m.group(1).lower()
        parts = name.split(".")
        if parts[0] == instance.lower() and len(parts) > 2 and parts[1] in renamed:
            name = ".".join([renamed[parts[1]].lower(), *parts[2:]])
        elif parts[0] == instance.lower():
            continue
        if name in held:
            continue
        if ("." in name and name.split(".")[0] in elements) or ("." not in name and name in nets):
            kept.append(f".nodeset v({name})={m.group(2)}")
    return "\n".join(kept)


def place_cells(netlist: toplevel.Netlist, ports: dict) -> tuple:
    """Find the three transconductors in the top level; returns the cells and resonator 1."""
    def nets_of(element):
        return dict(zip(ports[element.model.lower()], element.nets))

    inputs = [e for e in netlist.instances_of("gm")
              if (nets_of(e)["inp"], nets_of(e)["inn"]) == ("inp", "inn")]
    if len(inputs) != 1:
        raise toplevel.NetlistError("no single gm on the modulator's inputs")
    gin = nets_of(inputs[0])
    node_a = (gin["outp"], gin["outn"])
    resonators = [e for e in netlist.instances_of("resonator")
                  if (nets_of(e)["ap"], nets_of(e)["an"]) == node_a]
    couplers = [e for e in netlist.instances_of("coupler")
                if (nets_of(e)["inp"], nets_of(e)["inn"]) == node_a]
    if len(resonators) != 1 or len(couplers) != 1:
        raise toplevel.NetlistError("no single resonator and coupler on the input gm's output")
    resonator = resonators[0].name

    renamed = flatten(netlist, resonator)
    children = [netlist.element(name) for name in renamed.values()]
    otas = [e for e in children if e.model.lower() == "ota"
            and (nets_of(e)["inp"], nets_of(e)["inn"]) == node_a]
    if len(otas) != 1:
        raise toplevel.NetlistError("no single ota of resonator 1 reads node a")

    placed = []
    for cell, element in zip(CELLS, (inputs[0], otas[0], couplers[0])):
        nets = nets_of(element)
        placed.append(Cell(cell.tag, cell.label, cell.amplitude, cell.span, element.name,
                           (nets["inp"], nets["inn"]), (nets["outp"], nets["outn"])))
    return placed, resonator, renamed


def transfer_deck(corner: Corner) -> tuple:
    """The open modulator with each cell's inputs on a bench sweep and its outputs held at their common mode.

    The outputs are held on their own nets, so the ota under test still
    loads node b as placed, and every cell keeps its real bias.
    """
    netlist = toplevel.Netlist.read()
    ports = toplevel.ports_of(corner.netlist)
    cells, resonator, renamed = place_cells(netlist, ports)
    point = operating_point(corner)

    sources = ["vsweep sweep 0 dc 0"]
    held = set()
    for cell in cells:
        if cell.tag == "input":
            centre = INPUT_CM
        else:
            centre = np.mean([point[n] for n in cell.inputs])
        for port, sign in (("inp", 1), ("inn", -1)):
            net = f"{cell.tag}_{port}"
            netlist.cut(cell.instance, port, net, ports)
            sources.append(f"b{cell.tag}_{port} {net} 0 v = {centre:.6g} {sign:+d} * "
                           f"{cell.span / 2:.6g} * v(sweep)")
        hold = np.mean([point[n] for n in cell.outputs])
        for port, net in zip(("outp", "outn"), cell.outputs):
            sources.append(netlist.ammeter(cell.instance, port, ports, f"meter_{cell.tag}_{port}"))
            sources.append(f"vhold_{net} {net} 0 dc {hold:.6g}")
            held.add(net)

    guide = rename_nodesets(nodesets(corner), resonator, renamed, netlist, held)
    control = [".control", "set num_threads=1",
               f"dc vsweep -1 1 {2 / (SWEEP_POINTS - 1):.6g}"]
    currents = []
    for cell in cells:
        control.append(f"let {cell.tag}_current = i(vmeter_{cell.tag}_outp) - i(vmeter_{cell.tag}_outn)")
        currents.append(f"{cell.tag}_current")
    control += [f"wrdata transfer.txt {' '.join(currents)}", ".endc", ".end"]
    deck = "\n".join([fixture(corner, netlist=netlist, drive="dc"), *sources, TRANSFER_OPTIONS,
                      guide, *control]) + "\n"
    return deck, cells


def distortion(corner: Corner) -> dict:
    deck, cells = transfer_deck(corner)
    workdir = corner.workdir / "transfer"
    ngspice.run(deck, workdir, "transfer")
    table = ngspice.read_table(workdir / "transfer.txt", 2 * len(cells))
    sweep = table[:, 0]
    curves = {}
    for index, cell in enumerate(cells):
        current = table[:, 2 * index + 1]
        curves[cell.tag] = (cell, sweep * cell.span, current)
    return curves


def main() -> int:
    corner = Corner.from_environment()
    print("figures from the schematic netlists, loop held open at the DAC inputs, resonator 1 after trim")
    r = trim_resonator(corner, 1)
    codes = {1: (r.f_code, r.q_code), 2: (MID_F, MID_Q)}
    print(f"resonator 1: f code {r.f_code}, q code {r.q_code}, f0 {r.f0 / 1e6:.4f} MHz, q {r.q:.1f}")

    workdir = corner.workdir / "noise"
    ngspice.run(noise_deck(corner, codes), workdir, "noise")
    freq, output, referred = read_density(workdir / "density.txt")
    gain_freq, gain = read_gain(workdir / "gain.txt")
    density, rms = input_noise(freq, output, gain_freq, gain)
    thermal_db = 20 * np.log10(TONE_RMS / rms)
    centre = int(np.argmin(np.abs(freq - CENTRE)))
    print("noise is an estimate from .noise, because ngspice's devices are silent in transient")
    print(f"gain from the differential source to node a1 at 25 MHz {abs(gain[centre]):.3g} V/V")
    print(f"ngspice's own input noise (vinp alone) at 25 MHz {referred[centre] * 1e9:.1f} nV/rtHz")
    print(f"input_noise_nv = {density * 1e9:.2f}")
    print(f"input_noise_band_uv = {rms * 1e6:.3f}")
    print(f"thermal_snr_db = {thermal_db:.2f}")
    resonators = {e.name.lower(): 2 for e in toplevel.Netlist.read().instances_of("resonator")}
    shares = block_shares(device_noise((workdir / "devices.txt").read_text()), resonators)
    print("output noise at 25 MHz by block: " + ", ".join(
        f"{block} {100 * share:.1f}%" for block, share in list(shares.items())[:SHOWN_BLOCKS]))

    curves = distortion(corner)
    print("iip3 is the peak differential at each cell's own input, from its hd3 as if the curve were cubic")
    for tag, (cell, vin, current) in curves.items():
        hd3 = harmonic_ratio(vin, current, cell.amplitude)
        print(f"{cell.label}: {cell.instance}, gm {abs(slope_at_zero(vin, current)) * 1e6:.1f} uS, "
              f"{cell.amplitude} V peak differential")
        print(f"hd3_{tag}_db = {ratio_db(hd3):.2f}")
        print(f"iip3_{tag}_v = {iip3(cell.amplitude, hd3):.3f}")

    cell, vin, current = curves["input"]
    distortion_db = ratio_db(harmonic_ratio(vin, current, TONE))
    print("input transconductor at the -6 dBFS tone, third harmonic taken as in-band error")
    print(f"distortion_snr_db = {distortion_db:.2f}")
    total = combine_db(QUANTIZATION_SNR_DB, thermal_db, distortion_db)
    print(f"budget with the plan's {QUANTIZATION_SNR_DB:.0f} dB for the ideal loop: {total:.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
