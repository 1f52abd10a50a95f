# slate-bandpass

slate-bandpass is a continuous-time fourth-order bandpass delta-sigma modulator in SKY130 for the IF of a low-power radio receiver. It digitizes a 25 MHz IF into a one-bit stream at 100 MHz (fs/4 centre, OSR 50), for 50 dB SNDR in the 1 MHz band from 24.5 to 25.5 MHz. It runs from 1.7 to 1.9 V over -40 to 85 C, with an input clock duty of 45 to 55%.

The loop is the fs/4 structure derived from a second-order lowpass prototype by replacing z^-1 with -z^-2, so both noise-transfer zero pairs sit at fs/4. Two gm-C resonators in cascade are closed by four current DACs. An RZ and an HRZ DAC feed node A of each resonator, with the pulses placed exactly one clock period after the comparator samples, so the four DAC weights reproduce the prototype exactly. Each resonator has a 6-bit capacitor code for its centre frequency and a 3-bit code for its Q.

```
            +-------+      +-------------+      +---------+      +-------------+      +-----------+
 inp/inn -->|  gm   |----->| resonator 1 |--A-->| coupler |----->| resonator 2 |--A-->| quantizer |--> out/outb
            | input |  A   | ota ota qneg|      |         |  A   | ota ota qneg|      | StrongARM |
            +-------+      | cap  cap    |      +---------+      | cap  cap    |      | master    |
                           +-------------+                       +-------------+      | slave     |
                              ^        ^                            ^        ^        +-----------+
                              |        |                            |        |          |     |
                          k4r (RZ)  k4h (HRZ)                   k2r (RZ)  k2h (HRZ) <----+ rz  + hz
                           7 units   17 units                    3 units   14 units
 clk --> clkgen (clk, clkb, comparator clock through a replica of the latch-to-DAC delay)
 bias: constant-gm core, DAC reference (the core diode's gate voltage over res_high_po) for dbias and nbias, vcm at 0.54 vdd
```

Each node A also carries unbiased copies of the other node A's transconductor ports (node A2 a biased copy of the coupler's input), so both resonators see the same load and trim to the same codes.

## Results

Every figure below is from the schematic in ngspice. The loop, duty, trim, resonator_q, psrr and noise figures are after trim, except the untrimmed f0; the eld, dac, stability and startup benches hold fixed codes (f code 32) and are before trim. "loop" names `signoff sim signoff/bandpass.toml loop --corner C`, and likewise for the other benches; the figures are from the clean-clone runs of `.ci/run` on commits 77b0ca4, f472fe4 and a015303, whose circuits and benches this revision keeps unchanged and which printed the same figures. Each ran `signoff run signoff/bandpass.toml` whole. The two noise rows come from `signoff sim signoff/bandpass.toml noise --corner tt,ss_cold,ff_hot` on the same circuits and benches, because no row uses that bench. No figure comes from a behavioural model or a drawn layout, because neither exists yet. Noise is an estimate from .noise, because ngspice's devices make no noise in transient.

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| noise-shaping notch at fs/4, 360 cycles at -6 dBFS (dB) | 20.6 | 28.7 | 24.1 | at least 15 | loop |
| tone level for a -6 dBFS input (dBFS) | -6.29 | -5.76 | -6.47 | | loop |
| full scale (V peak differential) | 0.516 | 0.485 | 0.526 | 0.5 within 1 dB (aim) | loop |
| peak state over the OTA linear span (%) | 55.3 | 61.8 | 62.6 | at most 80 | loop |
| power (mW) | 4.61 | 3.94 | 5.52 | at most 5 at tt | loop |
| f0 error after trim, worst resonator (%) | 0.43 | 0.46 | 0.33 | at most 1 | trim |
| untrimmed f0 at mid code, worst resonator (%) | -6.9 | -22.5 | +15.8 | reported | trim |
| Q at the trimmed code, lowest resonator | 66 | 58 | 64 | 25 to 250 | resonator_q |
| ringing decay over 360 cycles, least (dB) | 23.9 | 29.8 | 22.3 | at least 3 | resonator_q |
| supply rejection, worst of 5 DAC states and 20 mismatch samples (dB) | 48.4 | 44.4 | 46.3 | at least 34 (stretch 46) | psrr |
| steered k4h DAC current against vdd at 25 MHz (%/V) | 0.11 | 0.23 | 0.25 | at most 0.7 (project) | dac |
| excess loop delay, worse of -40 and 85 C (ns) | 0.287 | 0.418 | 0.256 | at most 1.0 | eld |
| loop delay from the sampling instant, distance from 10 ns (ns) | 0.083 | 0.098 | 0.090 | at most 0.2 (project) | eld |
| DAC window race margin, least (ns) | 0.279 | 0.378 | 0.224 | above 0 (project) | eld |
| CMFB and reference loop phase margin, least (deg) | 60.6 | 60.8 | 57.0 | at least 45 | stability |
| reference settling after a supply ramp (us) | 2.21 | 3.03 | 1.76 | at most 5 | startup |
| resonator 1 input noise at 25 MHz, an estimate from .noise (nV/rtHz) | 227 | 214 | 229 | | noise |
| thermal SNR of a 0.25 V tone in 1 MHz, from the same estimate (dB) | 57.9 | 58.4 | 57.7 | | noise |

The f0 row holds at the temperature and supply of the trim. At tt, the f0 of either resonator at f code 24 and Q code 3 (resonator 1's trimmed codes at 27 C and 1.8 V) moves by 4.9 to 6.4% from its value there when the temperature goes to -40 or 85 C, at 1.7, 1.8 and 1.9 V. A part must therefore be trimmed again as its temperature moves. The trim meets 1% at the three sign-off corners, but its range ends inside the stated operating conditions. At fast transistors, -40 C and 1.9 V the trim ends at the last f code, which leaves f0 more than 1% above 25 MHz, with resonator 2 1.73% high after trim. At 1.8 V resonator 2 is 1.15% high, and at 1.7 V both resonators are within 1%. At slow transistors, 85 C and 1.7 V both resonators trim to the first f code, which leaves resonator 1 0.82% below 25 MHz, within 1% but at the end of the range. These figures come from the trim bench on the schematic, run on commit 9b69e3c with the corner's temperature and supply moved (`signoff sim signoff/bandpass.toml trim --corner ff_hot --at temp=-40 --at vdd=1.7,1.8,1.9`, and likewise at ss_cold with temp=85, and at tt as it stands and with temp=-40,85). The held-code figure is read from the files of the bench's first f sweep, which the bench does not print. The fast, cold end is listed in `signoff/pending`.

At the duty limits the loop runs at ss_cold only (duty bench, same run):

| figure | 45% duty | 55% duty | limit |
|---|---|---|---|
| notch at fs/4 (dB) | 26.4 | 23.4 | at least 15 |
| peak state over the OTA linear span (%) | 61.9 | 61.6 | at most 80 |
| tone against its duty-corrected level (dB) | 0.22 | 0.31 | at most 1 |

The SNDR row (model, 65,536 samples) and the model's agreement with the transistor loop wait for the behavioural model. The supply-rejection row is held to the schematic until resonator 1 is drawn and extracted. Items not met or not built are listed in `signoff/pending` with their figures.

The three clean-clone runs of `.ci/run` took 33.6 minutes (2,018 s: 1,798 s of benches and 204 s of the planted fault), 27.3 minutes (1,640 s: 1,462 s and 165 s) and 31.7 minutes (1,903 s: 1,673 s and 213 s) on this machine's 8 cores with nothing else running, against a 30-minute aim. The same work took a fifth less time in the second run, because this machine's speed varies, so the aim is not shown to hold on every run and stays in `signoff/pending`. signoff takes the benches in the order of the rows, so the 60 supply-rejection samples and the six eld runs come first, the three loop runs and the two duty runs start after 530 to 940 s, and the run ends with the five 360-cycle loops alone. The loop bench prints the CPU time of its ngspice runs. At tt it took 781, 600 and 741 s in the three runs (709, 542 and 685 s in the transient), against a 10-minute aim (listed in `signoff/pending`). The bench's speed-ups tried so far, and why each was kept or dropped, are in the design notes.

A 10 mV supply tone at 25.1 MHz was run once at tt outside CI (`signoff sim signoff/bandpass.toml loop --corner tt --at supply_tone=0.01`) on the revision before the tracking bias and the clkgen replica of the DAC latch. No spur was resolved in the 300-sample record: the bins on either side of the tone's main lobe moved by under 2.5 dB, while the bins further out moved by up to 8 dB and the notch read 22.0 dB against 25.2 dB without the tone. A spur about 75 dB under the tone, as the supply rejection at tt predicts, is below what this record can show.

## Getting started

The project needs Python 3.10 or later (3.11 is used), numpy 2.0 or later, scipy and pytest, ngspice 45, xschem, SKY130 (sky130A under `$PDK_ROOT`, default /opt/pdk) and the `signoff` command. On a fresh machine of the project's kind, one command runs the modulator at the typical corner and prints its figures, and the other passes the tests:

```
make setup loop
make setup test
```

`make setup` installs the Python packages that the benches import. `make loop` trims both resonators, runs the whole transistor modulator for 360 cycles and prints the figures and the path of the bench's full printout. It exits non-zero for now, because the loop bench prints no `stf_error_db` until the behavioural model reproduces its record, and signoff counts the agreement row's missing figure as a failure. Every other row of the run is printed with its verdict.

CI (`.ci/run`) also installs the Debian packages it uses, netlists every cell, runs `make setup test`, prints `signoff/pending`, and runs `signoff run signoff/bandpass.toml` whole.

## Sign-off

`signoff` is a tool that the project needs but does not contain. It runs the benches at the three corners of the specification (tt at 1.8 V and 27 C, ss_cold at 1.7 V and -40 C with resistors and capacitors high, ff_hot at 1.9 V and 85 C with both low), with fixed-seed mismatch where a row asks for it, and holds each figure to its row. Only its last line SIGNOFF PASS is a signed-off verdict. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is not a sign-off.

One bench at one corner runs as `make sim BENCH=trim CORNER=ss_cold`. `make crossed` runs each block's shortest bench at the crossed corners of `corners/crossed.toml` (fast nmos at 1.7 V and 85 C, slow at 1.9 V and -40 C, slow nmos with low passives, fast nmos with high passives, sf and fs). It is not part of CI, and its last results are in the design notes.

## Benches

Every bench's fixture is the modulator's own netlist (`spice/slate_bandpass.sp`, read by `model/toplevel.py`), cut only at the nets that the bench drives or measures.

| bench | kind | fixture | figures |
|---|---|---|---|
| loop | command | the whole modulator, 360 cycles at -6 dBFS and 25.333 MHz from a 200 ohm source, after trimming both resonators | notch_db, tone_dbfs, fullscale_v, headroom_pct, power_mw |
| duty | command | as loop, with the input clock at 45 and 55% duty | the same, and tone_shift_error_db |
| trim | command | loop held open at the DAC inputs, .ac over the whole code range | f0_error_pct, f0_untrimmed_pct, Q code steps |
| resonator_q | command | as trim, then a kick through one RZ DAC and 360 cycles of ringing | q, decay_db |
| psrr | command | as trim, worst of five DAC states with their DC current balanced | psrr_db |
| dac | command | as trim, one DAC steered, plus a transient through the real clock path | supply_pct_per_v, overshoot_pct, tail_dip_mv, charge_error_pct |
| noise | command | as trim, .noise of resonator 1, and transfer curves of the three transconductors | input_noise_nv, thermal_snr_db, hd3_*_db |
| eld | command | cut at the quantizer input and the DAC outputs, aperture sweep, measured from the extrapolated settled state, at -40 and 85 C | eld_ns, loop_delay_error_ns, margin_ns |
| stability | command | every CMFB loop of both resonators and the DAC reference loop | pm_deg |
| startup | command | the whole modulator with its supply ramping in 10 ns and in 20 us | settle_us |

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | IF input, 0.9 V common mode, 0.5 V peak differential full scale |
| clk | input | 100 MHz clock, rail to rail, 45 to 55% duty |
| q1_0 to q1_2, q2_0 to q2_2 | input | Q codes of resonators 1 and 2, from the trim. Codes above the trimmed one can leave a resonator negatively damped, so that it oscillates. At tt the trim picks code 3, and the .ac Q sweep of the trim bench reads negative Q at code 4 in resonator 1 and from code 5 in both (schematic, the trim runs named under Results). |
| f1_0 to f1_5, f2_0 to f2_5 | input | capacitor codes of resonators 1 and 2, from the trim. The codes hold f0 within 1% only near the temperature and supply at which they were found. A part must be trimmed again as its temperature moves. |
| out, outb | output | bitstream, high for +1, valid while clk is low |

## Files

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells |
| spice/ | resonator, quantizer and the top level slate_bandpass |
| model/ | command-bench drivers, the top-level reader, spectrum and SNDR code, trim search, and `loop.py`, a normalised behavioural loop (ideal resonators, exact DAC pulses, duty and delay) used for the review cases; it is not yet the error and noise model |
| corners/ | the crossed corners, run by `make crossed` outside CI |
| signoff/ | configuration, the locked limits, open items |
| tests/ | pytest tests, planted faults |
| doc/ | design review table and design notes |
