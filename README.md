# slate-bandpass

slate-bandpass is a continuous-time fourth-order bandpass delta-sigma modulator in SKY130 for the IF of a low-power radio receiver. It digitizes a 25 MHz IF into a one-bit stream at 100 MHz (fs/4 centre, OSR 50), for 50 dB SNDR in the 1 MHz band from 24.5 to 25.5 MHz. It runs from 1.7 to 1.9 V over -40 to 85 C.

The loop is the fs/4 structure derived from a second-order lowpass prototype by replacing z^-1 with -z^-2, so both noise-transfer zero pairs sit at fs/4. Two gm-C resonators in cascade are closed by four current DACs. An RZ and an HRZ DAC feed node A of each resonator, with the pulses placed exactly one clock period after the comparator samples, so the four DAC weights reproduce the prototype exactly. Each resonator has a 6-bit capacitor code for its centre frequency and a 3-bit code for its Q.

```
            +-------+      +-------------+      +-------+      +-------------+      +-----------+
 inp/inn -->|  gm   |----->| resonator 1 |--A-->|  gm   |----->| resonator 2 |--A-->| quantizer |--> out/outb
            | input |  A   | ota ota qneg|      | x4    |  A   | ota ota qneg|      | StrongARM |
            +-------+      | cap  cap    |      +-------+      | cap  cap    |      | master    |
                           +-------------+                     +-------------+      | slave     |
                              ^        ^                          ^        ^        +-----------+
                              |        |                          |        |          |     |
                          k4r (RZ)  k4h (HRZ)                 k2r (RZ)  k2h (HRZ) <----+ rz  + hz
                           7 units   17 units                  3 units   14 units
 clk --> clkgen (clk, clkb, comparator clock through a replica of the latch-to-DAC delay)
 bias: constant-gm reference (nbias), DAC reference (dbias, vdd fraction over res_high_po), vcm
```

## Results

Every figure below is from the schematic in ngspice, after trim except the untrimmed f0, from the run named beside it. "loop tt" is `signoff sim signoff/bandpass.toml loop --corner tt`, and likewise for the other benches and corners. The behavioural model and the drawn layout do not exist yet, so no figure comes from either.

| figure | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|
| notch at fs/4, 360 cycles at -6 dBFS (dB) | 20.9 | 23.1 | 24.3 | at least 15 | loop |
| tone level for a -6 dBFS input (dBFS) | -6.20 | -6.03 | -6.06 | | loop |
| full scale (V peak differential) | 0.510 | 0.501 | 0.502 | 0.5 within 1 dB | loop |
| peak state over the OTA linear range (%) | 50.4 | 69.4 | 43.3 | at most 80 | loop |
| power (mW) | 4.09 | 2.75 | 5.89 | at most 5 at tt | loop |
| f0 error after trim, worst resonator (%) | 0.43 | 0.39 | 0.27 | at most 1 | trim |
| untrimmed f0 at mid code, worst resonator (%) | -7.7 | -26.6 | +24.4 | reported | trim |
| Q at the trimmed code, lowest resonator | 66.0 | 56.8 | 55.0 | 25 to 250 | resonator_q |
| ringing decay over 360 cycles, least (dB) | 14.4 | 29.6 | 19.9 | at least 3 | resonator_q |
| supply rejection, worst of 20 mismatch samples (dB) | 50.7 | 43.5 | 50.9 | at least 34 | psrr |
| excess loop delay, worse of -40 and 85 C (ns) | 0.135 | 0.203 | 0.097 | at most 1.0 | eld |
| CMFB and reference loop phase margin, least (deg) | 61.2 | 67.2 | 56.9 | at least 45 | stability |
| reference settling after a supply ramp (us) | 2.83 | 3.45 | 2.27 | at most 5 | startup |

The SNDR row (model, 65,536 samples) and the model's agreement with the transistor loop wait for the behavioural model. The supply-rejection row is held to the schematic until resonator 1 is drawn and extracted. Items not met or not built are listed in `signoff/pending`.

The loop bench at tt, which trims both resonators and then runs the 360-cycle transistor modulator, took 487 s of CPU time and at most 292 MB of memory (`/usr/bin/time -v` around `signoff sim signoff/bandpass.toml loop --corner tt`, on an otherwise idle machine). The transient runs with gear integration and a 0.2 ns maximum step.

## Getting started

On a fresh machine of the project's kind (ngspice, xschem and signoff installed), one command runs the modulator at the typical corner and prints its figures, and the other passes the tests:

```
make setup loop
make setup test
```

`make setup` installs the Python packages that the model and the benches import (numpy, scipy, matplotlib, pytest). CI (`.ci/run`) also installs the Debian packages it uses, netlists every cell, runs `make setup test`, prints `signoff/pending`, and runs `signoff run signoff/bandpass.toml` whole.

## Sign-off

`signoff` is a tool that the project needs but does not contain. It runs the benches at the three corners of the specification (tt at 1.8 V and 27 C, ss_cold at 1.7 V and -40 C with resistors and capacitors high, ff_hot at 1.9 V and 85 C with both low), with fixed-seed mismatch where a row asks for it, and holds each figure to its row. Only its last line SIGNOFF PASS is a signed-off verdict. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is not a sign-off.

One bench at one corner runs as `make sim BENCH=trim CORNER=ss_cold`.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | IF input, 0.9 V common mode, 0.5 V peak differential full scale |
| clk | input | 100 MHz clock, rail to rail |
| q1_0 to q1_2, q2_0 to q2_2 | input | Q codes of resonators 1 and 2 |
| f1_0 to f1_5, f2_0 to f2_5 | input | capacitor codes of resonators 1 and 2 |
| out, outb | output | bitstream, high for +1, valid while clk is low |

## Files

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells |
| spice/ | resonator, quantizer and the top level slate_bandpass |
| benches/ | ngspice decks (eld, stability, startup) |
| model/ | spectrum and SNDR code, trim search, command benches, behavioural loop |
| signoff/ | configuration, the locked limits, open items |
| tests/ | pytest tests, planted faults |
| doc/ | design review table and design notes |
