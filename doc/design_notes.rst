Design notes
============

Each entry is a failure met while designing, with its cause and its fix. All
were seen on the schematic in ngspice. The figures come from the project's
benches at the corner named, or from one-off diagnostic decks of the same
cells, which are not kept.

The loop, duty, trim, resonator_q, psrr and noise benches trim the
resonators first, so their figures are after trim. The eld, dac,
stability and startup benches hold fixed codes (f code 32), so theirs are
before trim, and they do not depend on the resonators' tuning.

Bias and references
-------------------

Regular PMOS left no headroom
   The pfet_01v8 mirrors needed 1.2 to 1.3 V of gate-source voltage at 5 uA,
   which does not fit at 1.7 V. Every PMOS in the bias cell is now
   pfet_01v8_lvt.

DAC reference slow to settle
   The first precharge of the 67 kHz reference filter was one PMOS switch that
   shared the core's start node, which rises within 200 ns, so the reference
   took 5.7 us to settle. The precharge now has its own timer of about 2 us
   and a complementary switch pair.

DAC bias slow after the tail degeneration
   With the degenerated DAC half tails (note below) dbias settles at 1.04 V
   instead of 0.71 V at ss_cold, and the reference diode's conductance fell
   about fourfold. The dbias current then took 4.60 us to reach 90% on the
   fast ramp at ss_cold against the 5 us row (startup bench, schematic,
   fixed codes).
   Doubling the reference branch (M22, M23, M29 and Rdeg at 16 copies) gave
   3.51 us. The NMOS precharge switch M24 barely conducts at 1 V, and a PMOS
   beside it on the timer's slow ramp did no better, so the PMOS switch M30
   now takes its gate from a small inverter, and dbias settles in 3.03 us.

Core start delayed on a fast ramp
   On a 10 ns ramp the start node was coupled up through a drain junction,
   which turned the start-up device off, and the core started only after
   350 ns through the weak pull-down. A 0.2 pF capacitor on the start node
   holds it low during the ramp.

Model bin at ss_cold
   An nfet of W=0.42 L=20 fails the model's parameter check at ss_cold
   (negative Pclm). The device is now W=1.

False gain bump in the reference loop measurement
   Voltage injection alone showed a gain bump above 100 MHz from loading at
   the injection point. The stability deck uses Middlebrook's general method
   with voltage and current injection.

DAC unit copy error
   The output copy of the reference pass device sees a larger drain-source
   voltage than the device in the loop, which added 2.8% to the DAC unit. The
   DAC reference resistor was lengthened from L=182 to L=189.

Supply ripple on dbias
   Source resistors on the reference pass devices cut the ripple but dropped
   the loop's phase margin to -26 degrees. They were removed and dbias got a
   4 pF decoupling capacitor.

Slow start of the consumers under the modulator's loads
   With every consumer taken from the top level (205 unit gates on nbias and
   41 DAC units on dbias), the startup bench gave 4.88 us at ss_cold on the
   10 ns ramp, 4.19 us at tt and 3.48 us at ff_hot. At ss_cold dbias took
   4.88 us and the nbias consumers 4.42 us. The 100 kohm filters on dbias
   and nbias charge the consumers' gates as well as their own 4 pF, and vcm
   rose with a time constant near 1 us through R7 into the OTAs' own vcm
   filters, so the OTA common modes sat near the rails (node A at 1.53 V,
   node B near 0 V) for 2.5 us. Bypassing only the dbias and nbias filters
   (M24, M25) while the precharge timer runs gave 3.92 us, because the nbias
   consumers then waited for the common modes. M26 and M27 now bypass R7 as
   well, and the bench gives 2.56 us at ss_cold (the OTA common modes),
   1.57 us at tt and 1.19 us at ff_hot on the fast ramp, and at most 1.63 us
   on the 20 us ramp. In operation the switches' gates sit at vss or near
   vdd. In the worst supply-rejection sample at ss_cold (42.26 dB) the
   switches left in place with every pin on vss give the same figure, so the
   change from 43.5 to 42.3 dB in the worst of 20 comes from the mismatch
   draws, which the added devices shift for every device after them.

Full scale followed vdd
   The DAC reference forced 2/3 vdd across Rdac, so the DAC current moved
   with the supply while the input transconductance did not. Rdac and the
   input transconductor's degeneration are both res_high_po, W=1, and
   track. With the blocks alone at DC (a DAC unit steered into 0.9 V, the
   input transconductor with its outputs held) the ratio of DAC unit
   current to input transconductance was 0.35 dB low at ss_cold and
   0.33 dB high at ff_hot against tt, of which the supply made -0.50 and
   +0.47 dB and the incomplete degeneration of the input pair took back
   0.15 dB. The loop read a full scale of 0.473, 0.430 and 0.502 V at tt,
   ss_cold and ff_hot. The reference is now the core diode's gate voltage
   (ngate, 0.72 V at tt) through the same 66 kHz filter, so the DAC current
   no longer depends on vdd, and Rdac is four L=124.5 units. ngate rises
   3.9% at ss_cold and falls 1.8% at ff_hot, which leaves the block ratio
   within 0.11 dB of tt at both extremes. The loop then read 0.4945,
   0.4588 and 0.5027 V with Rdac at L=130 (loop bench, schematic, after
   trim), so the shortfall left at ss_cold (0.65 dB against tt) comes from
   the running loop, not from the DC ratio. It does not come from the input
   transconductance at 25 MHz (2 to 3% above its DC value at every
   corner), the clock (ck high for 4.96 to 4.99 ns at the three corners),
   the DAC unit's dependence on its output voltage (0.25% per 100 mV), or
   the trimmed f0 and Q (the normalised loop model with each run's f0 and
   Q gives the same tone within 0.2 dB), and it was not found. Rdac at
   L=124.5 (DAC unit 4.45, 4.23 and 4.89 uA) centres the three corners,
   and the loop reads 0.514, 0.473 and 0.508 V at tt, ss_cold and ff_hot,
   +0.24, -0.48 and +0.13 dB from 0.5 V. The forced node sits at 0.71 to
   0.75 V, where the reference amplifier's tail keeps 27 mV or more above
   saturation (ff_hot).

Resonator
---------

High threshold of pfet_01v8
   A W=2 L=2 pfet_01v8 diode needed 1.54 V of source-gate voltage. The OTA
   mirrors and main loads use pfet_01v8_lvt, or wide devices.

Linear range against tail headroom
   A wide input pair in weak inversion shrank the linear range, and a pair in
   strong inversion starved its tails at vcm = 0.9 V. The input pair is lvt,
   W=80 L=0.5, at 180 uA per side.

Input transconductor tails in triode
   At ss_cold the tails of the input gm left saturation on the negative peak of
   a full-scale input, for 3.7% HD3. The input devices were widened to W=320.

Single-stage CMFB too weak
   An extra 60 uA sink pulled node A down by 150 mV and collapsed node B at
   ss_cold. A slow integrating CMFB path on the main-load gate holds the DC
   common-mode error near zero.

Slow CMFB mirror in triode
   A regular PMOS mirror put the pair in triode with the common mode at 1.18 V.
   The mirror is lvt, and the heavy degeneration that then gave a 44 mV offset
   was lengthened to L=2.

Supply rejection of 30 to 38 dB
   Ripple on vcm moved the node common mode, which tail mismatch turned into a
   differential signal. vcm passes through an RC filter inside the OTA.

Supply rejection limited by the main loads
   The output conductance mismatch of the main loads held the supply rejection
   near 42 dB at ss_cold. The main loads are L=8 and the fast CMFB loads L=1.5.

CMFB loop cannot be opened at the pins
   Sense and drive share the output pin, so injecting there does not open the
   loop. The stability deck uses Blackman's impedance method, holding the load
   gates to vdd at AC only.

OTA tail noise at the input
   Resonator 1's two OTAs made 78 to 80% of the modulator's output noise at
   25 MHz, and their split tails alone 44 to 48%, because each tail on s1 or
   s2 reaches the output as a differential current. The noise bench gave
   325, 290 and 339 nV/rtHz at tt, ss_cold and ff_hot. Both tail halves now
   sit on the degeneration's midpoint sm, where their noise splits evenly
   into the two sides and stays common mode. Moved alone, the tails fell to
   0.106 V at ss_cold (13 mV above saturation) under the degeneration drop,
   lost 6 to 8% of their current and G fell by 3.6 to 4.5% (OTA alone, DC).
   With 19 units per half and the input pair widened from W=80 to W=160,
   s1 and s2 rose by 30 mV and G came back, but the open modulator's
   operating point failed at ss_cold (gmin and source stepping), so the trim
   bench stopped there. The pair is now W=192, which converges at every
   corner. The OTA alone gives 9.4, 8.9 and 9.6 nV/rtHz against 15.3, 13.8
   and 15.9, a linear range of 0.272, 0.208 and 0.336 V against 0.266, 0.198
   and 0.334 V (1 mV sweep steps), and tails 33 to 47 mV above saturation at
   rest (0.126 V at ss_cold) and 43 mV or more at 0.25 V peak. The noise bench gives 238, 217 and
   246 nV/rtHz, and both resonators trim at f codes 23, 2 and 53 to 54 (trim
   bench, all within 0.45%). The common-mode loops keep 56.5, 59.9 and
   50.6 degrees (stability bench), and start-up takes at most 2.74 us at
   ss_cold.

OTA tails starved of current at ss_cold
   The OTA tails ran from the constant-gm nbias, 7.22 uA a unit at ss_cold
   against 10.19 at tt and 14.06 at ff_hot, while the DAC current follows
   a voltage over a resistor. The OTA's linear output current (G times its
   linear span) followed the tail current, 150, 224 and 319 uA-equivalents
   at ss_cold, tt and ff_hot (OTA alone, 1 mV steps), and the loop's worst
   state (a1) reached 73.1% of the 0.200 V span at ss_cold (loop bench).
   nbias now comes from the DAC reference loop (M8, five W=3.6 copies of
   the pass device into nref), so every nbias consumer follows the DAC
   current, at 10.36, 9.79 and 11.47 uA a unit. With vcm at vdd/2 the
   larger tail current left the OTA tails at the edge of saturation at
   ss_cold (sm at 0.100 V against 0.105 V), so vcm now comes from a tap at
   0.54 vdd (R3 split into three quarters and a quarter, 0.922, 0.977 and
   1.031 V), which puts sm 43 mV above saturation at ss_cold, and the input
   pair is W=256 for a few millivolts more. The OTA alone gives a linear
   span of 0.280, 0.286 and 0.276 V at tt, ss_cold and ff_hot (1 mV steps)
   and G of 829, 769 and 912 uS in the span bench's units. The loop's
   worst state is a1 at every corner, at 59.4, 57.0 and 61.0% of the
   span read by the loop bench (0.280, 0.280 and 0.270 V in 10 mV steps)
   at tt, ss_cold and ff_hot, with notches of 25.1, 24.2 and
   27.5 dB (loop bench, schematic, after trim). At ss_cold and 45% and
   55% clock duty it is 64.1 and 62.2%, the tone sits 0.63 and 0.49 dB
   from its duty-corrected level, and the notch is 20.5 and 24.3 dB (duty
   bench). Power at tt is 4.57 mW. Both resonators trim within 0.47% at
   f codes 24 to 25, 8 to 9 and 50, with untrimmed f0 at mid code
   -6.9, -22.5 and +15.9%, and the common-mode loops keep at least 60.6,
   60.8 and 57.0 degrees (trim and stability benches).

Input noise at ss_cold after the tracking bias
   Every nbias consumer at ss_cold now carries 35% more current than on
   the constant-gm reference, and the DAC 20% more, so the noise bench's
   estimate of the input noise is 241, 229 and 243 nV/rtHz at tt, ss_cold
   and ff_hot against 238, 218 and 246 before. The DAC reference alone
   (with the W=256 pair and the constant-gm nbias) gave 220.5 nV/rtHz at
   ss_cold, so the fix of full scale costs about 1% there and the tail
   current the rest. Against the modulator's own full scale the thermal
   SNR of a -6 dBFS tone still rises by 0.6, 0.4 and 0.2 dB. Longer
   loads in the input transconductor (L=4) gave only 227.85 to
   227.08 nV/rtHz at ss_cold and were not kept. The input transconductor's
   tails, which now carry 35% more current at ss_cold, leave saturation on
   the negative peak of a full-scale input, and its HD3 at 0.5 V falls from
   53.4 to 47.3 dB there (67.6 to 66.4 dB at the -6 dBFS tone). The
   coupling transconductor's HD3 at 0.2 V reads 60.7, 61.4 and 58.8 dB
   against 93.1, 71.5 and 75.6 dB before. It is listed but not counted in
   the budget, and the cause was not traced.

Tracking nbias with vcm at vdd/2
   The first attempt moved nbias to the DAC reference and widened the
   input pair, with vcm unchanged. The loop at ss_cold gave 56.7% of the
   span, a full scale of 0.4755 V and a 25.7 dB notch, but the OTA tails
   sat at the edge of saturation, the closed-loop common-mode impedance of
   every resonator node peaked at 4.4 kohm near 3.35 MHz, and the stability
   bench's loop gains read phases of 389 to 392 degrees, which its margin
   formula cannot interpret (stability bench, ss_cold). The vcm tap above
   restored 60.8 degrees.

Low-density OTA tails
   A second attempt kept vcm at vdd/2 and gave the tails their own diode
   at a quarter of the nbias density (21 units of W=16 L=1 fed by a copy
   of pf), which put them 33 mV above saturation at ss_cold. The tail gate
   was then a high-impedance node that the tails' own overlap drove from
   sm, and the common-mode loops fell to 24.4 degrees at tt, 34.5 degrees
   with 1.8 pF on the gate and 49.7 degrees with a four-unit diode as
   well, while ss_cold still read 354 to 397 degrees (stability bench).
   It was taken out.

More OTA tail units on the constant-gm nbias
   Only the DAC reference changed, with a W=256 input pair and 21 tail
   units a half. The loop bench's open-modulator operating point at
   ss_cold put node A1 at 1.366 V and the run stopped, and the OTA alone
   reached only 171 uA-equivalents at ss_cold, for an estimated 74% of the
   span. It was not pursued.

Quantizer, DACs and clocks
--------------------------

Comparator hysteresis
   A NAND set-reset latch on the regeneration nodes loaded them unequally with
   its state, so a -10 mV input was decided as +1. Minimum inverters now buffer
   the regeneration nodes into a NOR latch.

DAC half-tail ratio across corners
   Half tails of W=2 L=1 fall in another model bin and gave 0.915 to 1.033 of
   half the W=4 L=1 unit across corners. Two W=4.25 L=1 devices in series
   hold within 0.3%.

DAC tail noise
   Resonator 1's input noise at ss_cold was 228.6 nV/rtHz, and its two DACs
   made 15.7% of the output noise power at 25 MHz (noise bench, an estimate
   from .noise, schematic, after trim). Their half tails ran near weak
   inversion with their sources on vss. Each half tail now stands on a
   115.5 um res_high_po (about 115k), which drops 0.26 V and cuts its noise
   current about fivefold, and the bias cell's reference copy carries the
   same degeneration. The DACs' share fell to 3.5% and the input noise to
   213.7 nV/rtHz at ss_cold. The copy's resistors are 120 um, 4% longer
   than the DAC's, because M22 now sits 0.3 V lower in drain voltage than
   M21 and lost 2% of its current. The steered k4h current is 0.2% above
   the previous revision at ss_cold and 0.8% above at tt, and its supply
   sensitivity fell from 0.121 to 0.094 %/V at tt (dac bench, schematic,
   fixed codes).

Slow DAC settling
   Regular-Vt switches at 0.9 V outputs sat near saturation, the tail node
   recovered slowly and the current overshot by 15 to 20% for 1.5 ns. The
   switches are lvt and stay in triode, and the current settles in 0.2 ns.

Ringing of ammeter currents
   Trapezoidal integration rang on the ammeter currents in the eld deck (the
   sign alternated every step). The deck uses gear integration.

clkb late at the falling edge of clk
   clkb rose 50 ps after clk fell because of its heavier enable load. A wider
   clkb PMOS and pass gate aligned them, and the clk driver NMOS was resized to
   restore the duty cycle.

Comparator clock early
   The replica path made clkc 70 ps early because its fanout was too light. A
   dummy gate load on the replica driver brings the loop delay within 15 ps of
   10 ns at every corner.

Loop delay read on a lighter clock
   The first eld deck built its own surroundings. It left out the 30 fF wires
   on ck and ckb, read the DACs 56 ns after the start with the driver rails
   near 1.77 V instead of their settled 1.736 V, and timed the loop delay from
   the comparator clock's 50% point. It gave an excess loop delay of 0.135,
   0.203 and 0.097 ns and a loop delay of 10.008, 10.026 and 9.986 ns at tt,
   ss_cold and ff_hot (worse of -40 and 85 C). The eld bench now loads the
   top-level netlist with only the comparator inputs cut, measures after
   310 ns, and times the loop delay from the comparator's effective sampling
   instant. An aperture sweep puts that instant 59 to 67 ps after the
   comparator clock's 50% point at tt, 108 to 131 ps at ss_cold and
   34 to 35 ps at ff_hot. On the unchanged circuit the excess loop delay
   is 0.152, 0.238 and 0.148 ns, and the loop delay is 9.951, 9.905 and
   10.051 ns (eld bench, schematic, worse of -40 and 85 C). The replica path
   in clkgen copies the latch-to-DAC delay but not the aperture, so the loop
   delay is 49 and 95 ps short at tt and ss_cold and 51 ps long at ff_hot.

DAC switching late at coarse steps
   With a 0.2 ns step limit and ngspice's default truncation tolerance, the
   HRZ DAC current crossed 50% 16 to 27 ps later than in a run at 5 ps
   steps, and the clock edges came 2 to 6 ps early (eld fixture, tt at
   85 C, first 80 ns). A 20 ps step limit kept a 7 ps error at 2.5 times the
   time points. The eld bench ran with trtol=1, which held both within 8 ps
   for 40% more time points, and lands on input points every 40 ps while the
   comparator regenerates in the sweep cycles. trtol=1 was paid on all 96
   cycles of the run, about 190 time points a cycle, and still left the
   switching 6 ps late at ss_cold and 85 C against a run with time points
   forced every 5 ps around the measured edges (loop delay error 0.1781
   against 0.1721 ns, eld 0.4063 against 0.4001 ns). The bench now keeps
   the default truncation tolerance and forces time points every 20 ps from
   0.3 ns before to 1.6 ns after both clock edges of the measured cycles,
   which gives 0.1716 and 0.4001 ns, within 0.5 ps of the 5 ps run, in
   half the CPU time (about 350 s a run, eld bench, schematic).
DAC switches broke before they made
   The switch turning off was driven by the NAND and the one turning on by
   the inverter after it, so every opening edge left the tail without a
   path. On the dac bench at tt (k4h, old cell) the tail dipped 79 mV and one
   output peaked at 171 uA on a 68 uA pulse (overshoot of the differential
   current 192%). Each switch pair is now driven by a cross-coupled NAND
   latch on the driver rail, whose falling output waits for the rising one,
   and dummy switches driven in antiphase sit on both outputs. The dip is
   18.5 mV at tt, 13.5 mV at ss_cold and 20.9 mV at ff_hot, and the
   overshoot 59%, 67% and 24%.

Steered DAC current followed vdd
   The dac bench gave 5.68 %/V at tt, 5.58 %/V at ss_cold and 7.34 %/V at
   ff_hot for the steered k4h DAC (old cell). Three paths were found with
   diagnostic runs of the bench's fixture. The DAC reference diode ripples
   0.44 V/V at 25 MHz and the bias cell's filter leaves 3.6 mV/V on dbias.
   With a clean dbias the cell gave 0.35 %/V at tt, so dbias carried the
   rest. With a 200 kohm and 1 pF filter in each unit
   (first attempt) tt fell to 0.31 %/V but ss_cold stayed at 1.48 %/V,
   because there the on switches sit near saturation and the tail followed
   the 79 mV/V of rail ripple by 0.58. Wider switches (second attempt, W=2)
   gave 0.53 %/V at ss_cold but 1.12 %/V at tt, because the on output then
   sees much more capacitance than the off output, and node A's 15 mV/V of
   common-mode ripple becomes differential current. The cell now has two
   100 kohm and 0.5 pF sections on its tail bias, two 50 kohm and 1.35 pF
   sections on the driver rail (5.6 mV/V of ripple), and dummy switches
   into a dummy tail node, so that each output always sees one switch on
   into a tail-like node. With a one-section rail (third attempt) ss_cold was
   still 1.65 %/V. The bench now gives 0.185, 0.203 and 0.280 %/V at tt,
   ss_cold and ff_hot, and the worst of 20 samples of psrr at ss_cold rose
   from 43.5 to 50.2 dB. The bias sections were first 200 kohm, which
   delayed the DAC current to 90% by 1.86 us after a dbias step at ss_cold.
   At 100 kohm it takes 0.93 us, for about the same rejection.

DAC pulse charge follows the node voltages
   A triode switch's tail takes the voltage of the output it is switched to,
   so at every edge the tail and dummy capacitance (about 7 fF a unit) is
   recharged from the outputs. The dac bench reads a charge error of +2.4%
   at tt, +0.6% at ss_cold and -2.9% at ff_hot, where outp - outn at the
   edges is +34, +4.5 and -25 mV, so about 0.5% is the cell's own and the
   rest follows the node difference. The sink grows with the voltage of the
   node it switches to, so the switching DACs load node A like a
   conductance that the static trim fixtures do not see. The opening and
   closing 50% points are matched within 20 ps by the slow pull-down in the
   data NAND.

Loop delay long after the DAC latch
   The comparator clock's replica path copied only the DAC's data NAND, and
   it was not changed when the DAC cell gained its latch on the filtered
   driver rail. The loop delay then came out long at every corner, by 0.156,
   0.178 and 0.164 ns at tt, ss_cold and ff_hot and by 0.140 to 0.218 ns at
   the crossed corners (eld bench, schematic, worse of -40 and 85 C). Slow
   nmos with low passives missed first, at 85 C, because its four DACs
   spread most there, from 51 ps late (xd2h) to 217 ps late (xd2r). At every
   corner the RZ DACs close the loop 40 to 110 ps later than the HRZ DACs.
   ck rises in about 200 ps (20 to 80%) against 90 ps for ckb, and its high
   phase is 11 to 44 ps short of half a period. The replica now copies the
   DAC's enable path as drawn: the NAND with its L=0.35 device, the
   inverter, and the cross-coupled latch with its switch and dummy gate
   loads, supplied through 100 kohm and 1.35 pF like a unit's driver rail.
   The comparator clock is buffered from the latch output that turns the new
   switch on, and the replica's dummy load is minimum. A two-section copy of
   the rail made the open modulator's operating point fail at ss with low
   passives at -40 C (ngspice fell back to a transient one and the eld bench
   stopped), so the copy is one section of the same resistance. The loop
   delay error is now 0.051 and 0.053 ns at tt, 0.063 and 0.060 ns at
   ss_cold, 0.086 and 0.089 ns at ff_hot and 0.062 and 0.087 ns at ss with
   low passives (eld bench, schematic, -40 and 85 C), and the race margin
   is unchanged at 0.226 ns or more. The error left is the spread between
   the DACs, centred on T. The replica adds about 5 uW at tt.

Loop delay at ss_cold after the vcm tap
   With vcm at 0.54 vdd the DAC outputs sit 72 mV higher at ss_cold, the
   on switch has less gate drive, and the loop delay from the comparator's
   sampling instant moved from 0.178 to 0.210 ns from T. The eld bench
   gives 10.21 ns, 0.2099 ns from T, at ss_cold and -40 C against the
   0.2 ns of the loop_delay row (0.1989 ns at 85 C), and 0.1564 ns at tt
   (schematic, after trim, before the clkgen replica change). The excess
   loop delay is 0.424 ns at ss_cold. A 17-unit DAC alone, steered at its
   enable edge, reached 50% of its step 320 ps after the edge with its
   outputs at 0.922 V and 300 ps at 0.85 V (ss_cold, 20 ps steps). It was
   not mended on its own. The clkgen replica of the DAC latch (note above)
   was merged with it, and on the merged design the loop delay error at
   ss_cold is 0.099 ns at -40 C and 0.057 ns at 85 C (eld bench,
   schematic, clean-clone CI run).

Modulator
---------

Slow operating point of the resonator fixtures
   The bias cell's start-up makes ngspice's gmin stepping fail, and source
   stepping took about 2 s for every .ac of the trim search, or 3 minutes for
   both resonators. Each fixture's operating point is now solved once and
   given to every later analysis as .nodeset lines, and the f search measures
   nine codes and refines near the predicted one. Both resonators trim in
   33 s at tt.

Resonator 2 latched at the start of the loop run
   The modulator's own operating point failed and ngspice fell back to a
   transient operating point with resonator 2's node B 1.04 V off balance. The
   first microsecond of the run was spent recovering, the states reached
   420% of the linear span and the notch read 15.4 dB. The loop deck now
   starts from the fixtures' operating points as .nodeset lines, and the
   states stay at 58% of the span with a 23.6 dB notch at tt.

Full scale 2 dB high
   With a 5 uA DAC unit the -6 dBFS tone came out at -8.1 dBFS at tt, a full
   scale of 0.63 V. The DAC reference resistor was lengthened by 1.25 for a
   4 uA unit, which also lowered the state swing. Full scale is 0.52 V at tt.

Supply ripple into the DACs
   With 20 mismatch samples at tt the supply rejection of resonator 1 fell to
   31.2 dB. The DAC copy of the reference current follows vdd at 25 MHz
   (0.34 V of ripple per volt at its diode), and the idle DACs turned that
   into differential current through half-tail mismatch. dbias and nbias now
   pass through 100 kohm and 4 pF low-pass filters, and the worst sample is
   35.3 dB. Without the DACs the same sample gives 57 dB, so the DAC cell is
   still the main supply path.

Comparator decisions inverted by the integration at ff_hot
   At ff_hot the loop's notch read 6.6 dB with the states bounded, and 126 of
   the last 300 decisions disagreed with the sign of a2 by up to 53 mV. The
   StrongARM regenerates with a 23 ps time constant at ff_hot, and
   trapezoidal steps of 60 to 90 ps turn that growing mode into an
   alternating one, so the latch resolved the wrong way. The loop deck now
   integrates with gear, as the eld deck already did, and the unchanged
   circuit gives 19.8 dB at ff_hot and 24.3 dB at tt. The loop bench also
   counts decisions that disagree with the sign of a2 by more than 5 mV, and
   fails its run above 3% of the cycles.

Common-mode relaxation of the resonator at ss_cold
   At ss_cold the trim search found no peak at most f codes, and ngspice's
   operating point fell back to a transient one with node A at 1.57 V and
   node B at 0.46 V. The circuit had no second DC state. Both node common
   modes swung rail to rail in antiphase: a tail with 0.2 V of headroom
   starved on a small node dip, the OTA's output flew high, and its slow
   CMFB integrator wound the main load off, which the fast path (a third of
   the load) could not make up. The OTA now has a fixed load of 10 units
   outside any loop, a smaller trimmed load, and lvt fast CMFB loads, so the
   fast path covers at least 0.78 of the trimmed load. From forced extreme
   starts and after 10 ns and 20 us supply ramps, the node common modes
   settle near vcm at every corner.

Capacitor range short at the corners
   With the first array, resonator 2 reached only 24.42 MHz at code 0 at
   ss_cold (its coupling transconductor loads node A more than the input
   one does), while resonator 1 needed code 59 of 63 at ff_hot. The fixed
   MIM part was cut by 5.5% and the unit raised by 4%, so resonator 2 trims
   at code 2 at ss_cold and resonator 1 at code 60 at ff_hot. The largest
   step is now about 1.25%, above the plan's 1.2% aim, for at most 0.63%
   of trim error.

Resonator 1 trimmed without its coupling load
   The resonator fixtures had been hand-made copies of the surroundings and
   left out the coupling transconductor's input on node A1, four gm cells
   with W=320 input pairs (1.24 pF per side at tt). The fixtures are now the
   modulator's own netlist with the loop held open at the DAC inputs
   (model/toplevel.py). The coupling transconductor is its own cell
   (coupler), W=16 L=0.5 input devices with 8-unit tails, 245 uS against
   the old 244 uS, and 22 fF per side. Node A2 carries a biased copy of the
   coupler's input, and each node A carries unbiased copies of the other
   node's transconductor outputs, so the two resonators now trim 0.6 to
   0.9% apart (trim bench, schematic, untrimmed) instead of 1.3 to 2.5%.

Capacitor array re-centred on the measured spread
   With every load in place the untrimmed f0 at mid code was -26.6% at
   ss_cold and +24.3% at ff_hot, and ff_hot needed code 62 of 63 in
   resonator 2. Since f0 = G/C, 1/f0 is a straight line in the code, and a
   fit of the nine coarse codes at each corner gave the fixed part and unit
   that leave the same margin at both ends. The unit is now 5 x 5 um and
   the fixed part 2 x 27.33 um square. Code 0 reaches 6.6% above 25 MHz at
   ss_cold and code 63 6.2% below it at ff_hot, the largest step near the
   ss_cold landing code is about 1.35%, and the trimmed codes are 5, 24
   and 54 to 55 at ss_cold, tt and ff_hot (trim bench, schematic).

Resonator pair oscillating through the coupler's gate-drain capacitance
   On the whole netlist the ringing bench read 1.0 dB of decay in resonator
   2 at tt, where its Q of 89 predicts 26 dB. The coupler's gate-drain
   overlap (4.5 fF of reverse transcapacitance at tt) feeds node A2 back to
   node A1, and with both resonators near Q 100 the loop through the pair
   had a gain of about 6 at 25 MHz. Half-width lvt devices with drain and
   source on the same output and the gate on the opposite input now cancel
   the overlap. W=7.5 leaves 0.23, 0.53 and 0.48 fF at tt, ss_cold and
   ff_hot (8 to 19 times less), and the decays are 14 to 37 dB at the
   three corners (resonator_q bench, schematic).

Ringing shortened by gear integration
   The ringing runs used gear integration, whose numerical damping at
   0.1 ns steps is small but grows fast with the step. They now use
   trapezoidal integration at 0.25 ns steps and KLU, which gives the same
   decay within 0.01 dB at tt in half the CPU time.
   At 0.5 ns steps the decay of resonator 2 at ss_cold is 20.68 dB against
   20.69 dB at 0.25 ns (1 ns steps give 20.60 dB), for half the CPU time
   again (48 s against 94 s a ring), so the bench now steps at 0.5 ns
   (the resonator_q bench's ringing deck rerun at each step, schematic,
   after trim, on the revision before the tracking bias).

Supply-rejection bench over its CPU time
   The psrr bench took about 65 s of CPU a sample at tt (2 samples,
   schematic, machine shared), the largest share of CI. Three ngspice
   processes each spent 3.3 s loading the deck, the guided operating point
   took 2,000 Newton iterations through gmin stepping, and each .ac solves
   its operating point afresh from the junction guesses. While the
   nodesets are held, every iteration costs about 25 ms instead of 1.6 ms,
   because ngspice clears the row of each of the 362 nodeset nodes by
   searching all 3,140 equations. Each state solved its operating point
   three times (once for the checks and once in each .ac), 1,066 held
   iterations in all. The checks now read the operating point that the
   signal .ac keeps (option keepopinfo), and the DAC currents come from
   the split state's, which leaves 668 iterations. The trim sweeps store
   only the six nets the responses read, which cut their .ac time from
   13.1 s to 8.9 s. Every printed value, each state's gains and node
   voltages included, is unchanged, and a sample takes about 49 s
   (psrr, tt, 2 samples). Giving the DAC nodes nodesets as well would
   cut the held iterations to 7 in the split state, but the steered
   states then fall back to gmin stepping, and the split state's .ac
   lands 0.07 dB away from the free-latch solution.
Comparator frozen by coarse steps in the loop run
   At 0.2 ns steps gear integration damps the StrongARM's growing mode, so
   an input of 2 uV stayed balanced for the whole half period at ff_hot
   (a comparator run on the quantizer with its clock path, schematic). The
   loop deck now puts breakpoints 60 ps apart into every regeneration
   window (0.4 to 1.0 ns after the clock edge, 1.6 ns for slow nmos), and
   ngspice restarts at a tenth of the gap after each one. With that a
   2 uV input resolves the right way at tt, ss_cold and ff_hot, in at most
   1.05 ns at ss_cold. Gaps of 80 ps gave wrong decisions at ff_hot. The
   loop bench also fails a run in which any decision has not resolved half
   a period after its clock edge.

Loop run over its CPU time
   The loop bench took 623 s of CPU at tt (schematic, machine shared)
   against a 600 s aim. A clock period held 121 time points, 56 of them in
   the regeneration window, 29 at the falling clock edge and 14 at the
   rising one, and one point in nine was rejected. Most rejections came
   from the transistors' small charges, whose truncation tolerance is set
   by the charge floor (chgtol, 1e-14 C by default) and not by reltol. The
   deck now sets chgtol to 1e-13 C, which cut the rejections by 60% in a
   60-cycle run. The resonator capacitors hold over 1 pC and stay under
   their relative tolerance. The guard's breakpoints now end at the
   window's end, where whole sources of four corners had carried them to
   1.06 ns (1.78 ns for slow nmos). At tt the transient takes 147,000
   Newton iterations instead of 193,000 and rejects 5 points a period
   instead of 15. Run side by side, the two decks took 412 s and 513 s of
   CPU.

   Over the first 12 cycles each deck makes the decisions of a run at 5 ps
   steps from the same operating point (at tt with chgtol alone changed,
   at ss_cold with both changes). The states differ from that run by at
   most 5.4 mV (A1) and 11.9 mV (A2) at tt, against 5.2 and 11.6 mV with
   the old deck, and by 1.8 and 3.0 mV at ss_cold, against 1.0 and 1.2 mV.
   The clock edges stay within 10 ps of it in both decks. The RZ latch's
   outputs rise 24 ps late in the new deck against at most 5 ps in the old
   one, and the HRZ latch's edges come at most 8 ps early against 7 to
   13 ps.

   Over the whole record the two decks' decisions part at the first cycle.
   The loop starts balanced (a2 is zero at tt and ff_hot) or from the latch
   state that the operating point picks (a2 at +1.5 mV in the old deck at
   ss_cold and at -1.5 mV in the new one), so the first decisions follow
   the numerics, and at tt even the new deck's 5 ps run starts the other
   way. A 1 ps shift of the guard alone parts the decisions after about
   110 cycles. The figures are therefore compared with the spread of such
   runs, and with runs at trtol=1 as a tighter reference:

   =======  ===========================  =======  ==========  ========  ========
   corner   run                          notch    full scale  headroom  power
   =======  ===========================  =======  ==========  ========  ========
   tt       old deck                     25.2 dB  0.4730 V    53.6 %    4.375 mW
   tt       old deck, guard 1 ps later   24.1 dB  0.4732 V    53.6 %    4.370 mW
   tt       old deck, trtol=1            23.1 dB  0.4768 V    53.5 %    4.373 mW
   tt       new deck                     25.4 dB  0.4749 V    54.4 %    4.368 mW
   tt       new deck, guard 1 ps later   26.4 dB  0.4747 V    54.4 %    4.369 mW
   ss_cold  old deck                     25.7 dB  0.4279 V    76.1 %    2.960 mW
   ss_cold  old deck, guard 1 ps later   28.0 dB  0.4293 V    73.1 %    2.958 mW
   ss_cold  new deck                     23.0 dB  0.4302 V    75.8 %    2.952 mW
   ss_cold  new deck, guard 1 ps later   23.4 dB  0.4301 V    77.1 %    2.956 mW
   ff_hot   old deck                     21.3 dB  0.5024 V    48.5 %    6.292 mW
   ff_hot   old deck, trtol=1            25.1 dB  0.5033 V    47.8 %    6.289 mW
   ff_hot   new deck                     25.8 dB  0.4997 V    50.6 %    6.299 mW
   =======  ===========================  =======  ==========  ========  ========

   The notch of a 300-sample record moves by up to 4 dB between runs that
   differ only in their steps (ff_hot, old deck against trtol=1). The new
   deck's notch lies within that spread at tt and ff_hot, and its two runs
   at ss_cold lie 2.3 and 2.7 dB under the old deck's lower one. Full scale
   differs from the trtol=1 runs by 0.8% (tt) and 0.2% (ff_hot) in the old
   deck and by 0.4% and 0.7% in the new one. Headroom stays within the
   spread of the old deck's runs, and power within 0.3% of them.

Bypass froze the clock generator at ss_cold
   With bypass=1 ngspice skips a device whose terminals moved less than the
   Newton tolerance since its last evaluation. Device evaluation takes 78%
   of the loop transient's CPU time, and bypass with the later guard window
   of the next note took 27% off it at tt (492 s against 672 s, the two
   decks run side by side, 3% of it from the window) with every decision
   resolved. At ss_cold 30 and 28 decisions resolved after T/2
   (duty bench at 45% and 55%). In three-cycle runs of that deck at duty
   0.45 the comparator clock never rose with bypass, with either window,
   and rose in every cycle without it. The loop deck keeps bypass off.

Loop run still over its CPU time
   The loop bench took 777 s of CPU alone at tt against an aim of 450 s. A
   period holds 95 time points at 4.2 Newton iterations each. In a
   13-cycle run at tt a period took about 500 iterations: 190 in the
   regeneration window (49 points, five in each 60 ps gap of the guard),
   115 from the falling clock edge to 6 ns (19 points, 3.7 of them
   rejected), 67 at the rising edge, 37 while the step grows back after the
   window and 92 in the rest of the period. Before the transient the trim
   takes 42 s (40 .ac sweeps, 11,216 frequencies) and the open modulator's
   operating point 10 s.

   Opening the window one gap before the comparator clock reaches a tenth
   of vdd (0.46 ns at tt and 0.58 ns at ss instead of 0.4 ns) saved 3% of
   the transient at tt (654 s against 677 s side by side) and 2% at
   ss_cold (848 s against 868 s, duty 0.45, with two decisions against the
   sign of a2 against none), because the points it removes take few
   iterations. Steps held at 25 ps through the shared library's
   sync callback, without breakpoints, gave 22% fewer points but 15% fewer
   iterations in 13-cycle runs, because the longer steps take more
   iterations each. Neither change was kept. The bench now fails a run in
   which the comparator clock rises before the guard opens, and prints the
   CPU time of its ngspice runs.

   Any change of the steps changes the record. The operating point leaves
   out and outb both high and a2 at -18 uV, so the first decisions follow
   the numerics. A guard 1 fs later or reltol raised by 0.01% left all 360
   decisions of the tt run unchanged, a guard 1 ps later parted them at the
   20th cycle and the later window at the first. Headroom is the largest
   state over the record, and the largest A1 of each 30-cycle block of one
   run ranges from 118 to 169 mV, so runs whose decisions part differ by
   several points of headroom and by up to 3.5 dB of notch (loop bench,
   schematic, after trim, 300 of 360 cycles analysed):

   =======  =========================  =======  =========  ==========  ========  ========
   corner   run                        notch    tone       full scale  headroom  power
   =======  =========================  =======  =========  ==========  ========  ========
   tt       deck of the revision       23.8 dB  -6.20 dB   0.5101 V    53.7 %    4.571 mW
   tt       guard 1 fs later           23.8 dB  -6.20 dB   0.5101 V    53.7 %    4.571 mW
   tt       reltol 1.0001e-3           23.8 dB  -6.20 dB   0.5101 V    53.7 %    4.571 mW
   tt       guard 1 ps later           27.2 dB  -6.20 dB   0.5106 V    60.2 %    4.570 mW
   tt       window from 0.46 ns        24.5 dB  -6.22 dB   0.5114 V    60.2 %    4.567 mW
   tt       and bypass                 24.1 dB  -6.28 dB   0.5148 V    54.3 %    4.566 mW
   ss_cold  deck, duty 0.45            23.3 dB  -6.84 dB   0.5492 V    64.0 %    3.908 mW
   ss_cold  window from 0.58 ns        22.2 dB  -6.81 dB   0.5474 V    64.2 %    3.908 mW
   =======  =========================  =======  =========  ==========  ========  ========

CI over its 30 minutes
   The clean-clone CI took 43 minutes before this round of bench work and
   33.6 minutes (2,018 s) after it, on the revision with the degenerated
   DAC tails: 1,798 s of benches and 204 s of the planted fault, on 8
   cores. signoff hands the runs to eight workers in the order of the rows,
   so the 60 psrr samples and six eld runs go first, the three loop runs
   started at 599, 619 and 801 s and the two duty runs at 855 and 938 s,
   and from about 1,100 s only those five 360-cycle runs were left, each
   taking 690 to 995 s under load. The psrr, dac and resonator_q benches
   (note above on the supply-rejection bench) and the eld bench (note
   below) give the same figures with 15 to 35% less CPU, and the loop bench
   found no change that keeps its figures (notes above). A second
   clean-clone run of the same benches, with only text changed, took
   27.3 minutes (1,640 s, 1,462 s of benches and 165 s of the fault) and
   printed the same figures, and its loop run at tt took 600 s of CPU
   against 781 s. A third run, again with only text changed, took
   31.7 minutes (1,903 s) and its loop run 741 s. The machine's speed
   varies by a fifth or more, so the aim is not shown to hold on every run
   and stands in ``signoff/pending``.

Loop locked in an fs/4 limit cycle at ss_cold
   With the input transconductor's degeneration lengthened from L=42 to
   L=46 (8% less gm, to centre full scale over the corners), the loop at
   ss_cold did not settle. From the tone's onset a2 grew by 30 to 60 mV a
   cycle to 0.49 V, the decisions locked into a ++-- pattern, and the run
   ended with the states at 245% of the OTA's linear span and a notch of
   -15.6 dB (loop bench, schematic). The same deck with L=42 settled at 69%
   of the span with a 25.5 dB notch. Short runs of 60 cycles on the L=46
   deck showed that the lock follows the tone's abrupt onset. A tone ramped
   in over 30 cycles settled, while a tone 4 dB smaller that starts at full
   amplitude also locked, and Q code 3 in place of 2 in resonator 1
   settled. The loop therefore has a second, overloaded state at ss_cold,
   where the OTA's linear span is smallest (200 mV against 270 mV at tt),
   and a step onset of the -6 dBFS tone can reach it. L=46 was taken back.
   The margin against this lock is not measured, and it stays an open item
   (a reset of the resonators on a long run of equal decisions, a wider OTA
   span at ss_cold, or a lower out-of-band gain would each widen it).

Resonator operating point at ss_cold with mismatch
   Six of 20 mismatch samples at ss_cold defeated gmin and source stepping,
   and ngspice fell back to a transient operating point, which the fixture
   refused. The fixture now starts from the bias cell's running state and
   takes a transient operating point only when the references run and
   every resonator node pair sits within 0.15 V of vcm and within 50 mV of
   balance.

DAC reference held back by the DAC units' filters
   The DAC cell's two-section tail-bias filter put 41 pF on dbias in all
   (1 pF a unit), which the 4 uA dref diode and the 100 kohm Rdf charged in
   about 7 us. On the startup bench with every consumer the DAC current
   stayed near zero for 4 us after a 10 ns ramp and settled at 8.6 us at
   ff_hot, and at ss_cold it had reached 14 uA of 144 uA after 15 us. Rdf is
   now 9 kohm, because the units' own capacitors make the low-pass pole
   with it. dref is fed by four copies of the reference current into four
   unit diodes, and a pfet adds about 15 uA into dref while the precharge
   timer runs. The startup bench gives 2.0, 2.8 and 1.5 us at tt, ss_cold
   and ff_hot (worse ramp, schematic), and the steered k4h DAC's supply
   sensitivity is 0.20, 0.42 and 0.51 %/V (dac bench).

DAC driver rails slow to settle in the eld bench
   With the two-section driver rail of the DAC cell the eld bench found a
   rail 2.2 to 6.4 mV from its settled value at tt and ss_cold after 340 ns,
   and refused the run. The rail's slow mode is about 180 ns. The bench now
   lets 60 periods pass after the aperture sweep, and measures after about
   0.9 us.

Stability deck with a fallen-back operating point
   At tt the stability deck's operating point fell back to a transient one,
   which froze the 1 kF loop-opening capacitors at arbitrary voltages and
   gave 51.8 degrees. The deck now sets .nodeset values for the bias cell's
   inner nodes and gives 61.2 degrees at tt.

Supply rejection at ss_cold, first two attempts
   With 20 mismatch samples at ss_cold the supply rejection of resonator 1 is
   22.1 dB at worst (13 samples under 34 dB), against 35.3 dB at tt and
   44.3 dB at ff_hot. Removing the two idle DACs from the worst sample gives
   60 dB, and an ideal dbias gives 33 dB, so both the ripple on dbias and
   the DAC cell's own coupling from its switch gates (at vdd in the split
   state) into its tails matter. The first attempt, the 100 kohm and 4 pF
   filters on dbias and nbias, lifted tt from 31.2 to 35.3 dB but left
   ss_cold at 22.1 dB. The second attempt, 3 pF from the reference
   amplifier's output to vdd, cut the ripple at the DAC copy's diode from
   0.34 to 0.035 V/V but dbias itself only from 6.9 to 4.4 mV/V, gave
   24.0 dB at ss_cold, and dropped the reference loop's phase margin to
   43.9 degrees at ff_hot, so it was taken out. The row stays open. A
   cascoded DAC tail, which would hold the tail current against the switch
   node and keep the tails' kickback off dbias, is the next candidate.

Supply rejection at ss_cold, third attempt
   With ammeters on the DACs of the worst ss_cold sample, the path was found
   to be the switch gates. The on switches sit close to saturation, so each
   tail node follows the gate by 0.4 to 0.7 V/V, and the two halves' tail
   nodes follow it differently with mismatch. A clean dbias changed nothing
   in that sample. A cascode on the tail raised its output resistance about
   18 times but added capacitance at the switch node and gave 18.4 dB, and
   wider switches moved the supply gain only from 0.051 to 0.041 V/V. The
   DAC drivers now run from a rail inside the cell that is fed through
   100 kohm and decoupled by 0.65 pF (a 2.5 MHz corner). Every period one
   driver output falls and rises whatever the data, so the rail's droop does
   not depend on the data. The worst of 20 samples is now 43.5 dB at
   ss_cold, 50.7 dB at tt and 50.9 dB at ff_hot, and the eld figures moved
   by at most 6 ps.

Start-up figures that depended on the run
   With the clock static, a latch can stay balanced after the ramp, and the
   DAC switch drivers then conduct from their rail to ground. The DACs' ground
   current differed by 7% between two runs, so the startup bench reads the
   DAC current at the DAC outputs. With the modulator loop open, a resonator
   at Q code 3 or 4 oscillated at ss_cold once steps were 2 ns (1 V of swing
   on node A2), which moved the nbias consumers' current by 10%, while gear
   at steps of 10 ns or more damped the oscillation. The bench holds the Q
   codes at 0 and steps of 10 ns, and steps of 2 ns give the same figures
   within 0.01 us at ss_cold.

Stability operating point at ss_cold on the top level
   The bias nodesets, which were taken at tt, did not guide the whole
   modulator's operating point at ss_cold, and ngspice fell back to a
   transient one. The stability bench accepts that only when it finishes
   with the references running and every resonator node's common mode within
   0.15 V of vcm, and it passes every node voltage to the .ac runs as
   .nodeset lines. The least phase margins are 60.5 degrees at tt,
   66.4 degrees at ss_cold and 56.2 degrees at ff_hot, all on node B.

Steered DAC current at slow nmos with low resistors
   At the crossed corner of slow nmos with low resistors and capacitors the
   steered k4h DAC current moved 1.74% per volt of vdd at 25 MHz (dac bench,
   schematic). An .ac run of the bench's fixture gave 35 mV/V on dbias,
   5.5 mV/V after the first section of the unit's tail-bias filter and
   0.79 mV/V on the tail gates, and the tails' transconductance turned that
   into 1.09 uA/V of the 1.37 uA/V. The two sections are now 300 kohm each
   in place of 100 kohm, with the same 0.5 pF, and give 0.49 %/V there.
   At tt, ss_cold and ff_hot the figure is 0.18, 0.16 and 0.21 %/V against
   0.20, 0.42 and 0.51 (on the revision before the tracking bias, which
   gives 0.12, 0.25 and 0.25 %/V in the clean-clone CI run). It does not fall further, because the node A
   ripple (15 to 17 mV/V) drives about 100 fF of switch and dummy
   capacitance on each output of the 17-unit DAC. Start-up at ss_cold takes
   3.10 us against 2.76 us (startup bench).

Steered DAC states solved by a transient operating point
   The psrr and dac benches started every DAC state from the all-split
   operating point's .nodeset lines, which held each DAC's latch drivers in
   their split state. In a steered state direct iteration, gmin stepping and
   source stepping then failed, and ngspice fell back to a transient
   operating point for up to eight of the ten .ac runs of a psrr sample, at
   about 35 s each. That point was not checked, and it depended on the path
   to it: at ss_cold sample 15 resonator 1's signal gain with the RZ DACs
   steered read 3.28 V/V from one transient operating point and 3.82 V/V
   from direct iteration. The DAC instances' nodes are now left out of the
   nodesets, direct iteration may take 500 steps, and each state's
   operating point is checked like the fixture's (references running, every
   state pair within 0.15 V of vcm and 50 mV of balance). A psrr sample at
   ss_cold takes 50 to 85 s against 150 to 390 s. Over the 20 samples at
   ss_cold the worst figure is unchanged (40.66 dB, sample 18); samples 4,
   7, 10 and 19 moved by 1.0 to 2.6 dB (psrr bench, schematic). The dac
   bench now fails a steered operating point that is not found by direct
   iteration, and gives 0.419 %/V at ss_cold as before, in 105 s against
   566 s.

Eld bench run time
   The eld bench took 515 to 553 s of CPU a run (tt, ss_cold and ff_hot,
   two runs at once on the shared machine). 43% of its time points fell in
   the 80 periods that only let the DAC driver rails settle after the
   aperture sweep, and the main run repeated the timing run's gmin stepping.
   The sweep run now starts from the timing run's operating point and stops
   22 periods after the sweep, and a measuring run of 8 periods starts from
   a settled state (every node as .ic). Reduced rank extrapolation over the
   states of the last ten pairs of periods gives that state. Each driver
   rail node comes from an exponential fitted to its means over pairs of
   periods, and the rail check requires that fit to hold within 2 mV when
   its last four periods are left out. The sweep itself is unchanged, so
   the aperture moves by at most 0.04 ps. The bench takes 33% fewer time
   points (14,400 to 14,700 against 21,500 to 22,100 a run) and 337 to
   374 s of CPU a run, and eld_ns, loop_delay_error_ns and margin_ns at
   tt, ss_cold and ff_hot are within 1.8 ps of the old bench's (largest
   at ss_cold and 85 C, loop delay error 0.0548 against 0.0566 ns; eld
   bench, schematic, -40 and 85 C).

Aperture swept before the clock replica settles
   The eld bench sweeps the comparator's aperture in the first periods
   after its operating point, while the clkgen replica rail (rrail, about
   120 ns) is still settling. Moved to a settled circuit, the sweep found
   the comparator clock 26 ps later and the aperture 5.6 ps shorter (39.40
   against 45.01 ps at tt and 85 C, eld bench, schematic), which the loop
   delay error inherits. The sweep was left where it is, because the eld
   bench's speed-up had to keep its figures, and the loop delay rows keep
   about 0.1 ns of margin.

Resonator 2 still ringing at the measured edges
   A first version of the shortened eld bench moved only the rail nodes and
   started the measuring run from the sweep run's last point, 0.5 us after
   the clock started. Resonator 2 still rang there, and the current step of
   its 3-unit RZ DAC (xd2r) pauses between 0.49 and 0.51 of its swing for
   about 40 ps, so its 50% crossing jumped by up to 23 ps from cycle to
   cycle. eld_ns moved by -5.0 and +4.1 ps and loop_delay_error_ns by -4.5
   and +4.5 ps at tt (-40 and 85 C), and by up to 4.8 ps at ss_cold
   (eld bench, schematic), while the aperture and race margin held within
   0.1 ps. From the extrapolated state the four measured cycles repeat
   within 0.6 ps, as in the old bench after 1.1 us. The eld and loop delay
   figures therefore depend on xd2r's plateau, and a change of a fraction of
   a percent in its current can move them by up to 23 ps.

Trim range short at fast transistors and -40 C
   The sign-off and crossed corners run ff only at 85 C and ss only
   at -40 C, so the array's range had not been checked at the other ends.
   Run at ff_hot with -40 C (trim bench, schematic, on commit 9b69e3c), the
   untrimmed f0 is 27.1 to 29.6% high. After trim both resonators sit at
   the last f code (63), and resonator 2 stays 1.73% above 25 MHz at 1.9 V
   and 1.15% at 1.8 V. At ss_cold with 85 C and 1.7 V both resonators need
   code 0, and resonator 1 stays 0.82% below. Both ends of the array are
   reached. Moving the whole array by the 0.73% that brings resonator 2
   within 1% at the cold end would leave resonator 1 about 1.55% low at the
   hot one (reckoned from these figures, not run), so re-centring cannot
   meet both. A wider range (a larger unit or a seventh bit) was not built,
   and the fast, cold end stands in ``signoff/pending``.

SNDR budget
-----------

The budget adds three error powers in the 1 MHz band (24.5 to 25.5 MHz)
against the -6 dBFS tone (0.25 V peak, 0.177 V rms differential). The
quantization term is the plan's 63 dB for the ideal loop, not a simulation.
The thermal term is the noise bench's estimate from .noise, because
ngspice's devices make no noise in transient. It is resonator 1's output
noise on the open modulator at the trimmed codes, with every DAC split,
referred to the differential source behind the 200 ohm source resistors
and integrated over the band.

The distortion term is an approximation. The tone's third harmonic falls at
75 MHz, out of band, and a single tone makes no in-band third-order
intermodulation, so the term is the input transconductor's HD3 at the tone
amplitude counted as if it were in-band noise. Each HD3 comes from a DC
transfer curve of the cell as placed in the top level, with its real bias
and its outputs held at their common mode, and a sine of the given peak
passed through the curve. The OTA and coupling transconductor figures are
listed but not counted. Their inputs carry the loop states, which are
mostly shaped quantization noise, so their in-band effect is noise folding
that only the behavioural model with their curves can estimate.

======== ============= ============ ========== ============ ============== ============= ======== ========
corner   resonator 1   input noise  thermal    input gm     input gm       ota HD3       coupler  total
         codes, Q      (nV/rtHz)    (dB)       HD3, 0.5 V   HD3, 0.25 V    0.25 V        HD3      (dB)
======== ============= ============ ========== ============ ============== ============= ======== ========
tt       24, 3, 92     226.5        57.9       77.4         86.0           44.5          60.7     56.7
ss_cold  8, 3, 79      213.7        58.4       47.3         66.4           45.2          61.4     56.6
ff_hot   49, 3, 86     229.3        57.7       59.1         71.7           44.1          58.8     56.5
======== ============= ============ ========== ============ ============== ============= ======== ========

The table comes from the noise bench at each corner on the revision with
the degenerated DAC tails (``signoff sim signoff/bandpass.toml noise
--corner C``, schematic, after trim). HD3 figures are in dB below the
fundamental, the coupler's at 0.2 V peak. The input transconductor's HD3
does not follow a cubic law at tt (77.4 dB at full scale and 86.0 dB at
the tone, where a cubic law puts them 12 dB apart), so its printed IIP3 is
only an equivalent.

Thermal noise sets the total. The input noise is still more than twice
the plan's 100 nV/rtHz. Resonator 1's two OTAs make 66 to 69% of the
output noise power at 25 MHz, mostly their degeneration resistors, loads
and input pairs, since the tails sit on the degeneration's midpoint. The
input transconductor gives 16 to 18%, its tails most of it, because they
sit on its sources for headroom. The qneg cell gives 11 to 12% and
resonator 1's DACs 3.5 to 3.8%. The OTA's HD3 at 0.25 V is 44 to 45 dB at
every corner, and the input transconductor's 47.3 dB at full scale and
ss_cold is the largest distortion figure. Both must be confirmed in the
behavioural model.

The budget takes the tone as 0.25 V peak, while the modulator's own full
scale moves with the corner. The loop bench in the clean-clone CI run of
the README reads full scale as 0.516, 0.485 and 0.526 V at tt, ss_cold and
ff_hot (schematic, after trim), so a tone at -6 dBFS of that full scale is
0.27 dB larger, 0.26 dB smaller and 0.45 dB larger, for margins of about
7.0, 6.3 and 6.9 dB against 50 dB. The thermal term is an estimate from
.noise on the open modulator with its DACs split, not a simulation of the
running loop.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the crossed corners
of ``corners/crossed.toml`` (``signoff sim corners/crossed.toml trim eld
startup stability dac``, schematic, no mismatch, the trim bench after trim
and the others at their fixed codes) on the
revision with the degenerated DAC tails, the one that the clean-clone CI
run of the README ran.

================ ============ ============= ============ ============ ============ ============
corner           f0 error     CMFB margin   settling     eld, worse   loop delay   steered k4h
                 worst (%)    least (deg)   worst (us)   temp (ns)    error (ns)   DAC (%/V)
================ ============ ============= ============ ============ ============ ============
ff, 1.7 V, 85 C  0.25         56.3          2.42         0.254        0.056        0.25
ss, 1.9 V, -40 C 0.50         64.9          2.27         0.323        0.084        0.08
ss, R and C low  1.08         40, by hand   2.62         0.408        0.102        0.31
ff, R and C high 0.38         62.2          2.21         0.218        0.043        0.24
sf               0.32         62.6          2.54         0.264        0.066        0.16
fs               0.45         57.2          2.04         0.310        0.068        0.18
================ ============ ============= ============ ============ ============ ============

Two figures miss at slow nmos with low passives (1.7 V, -40 C), and both
stand in ``signoff/pending``. The untrimmed f0 there is 27.6% and 28.3%
high, both resonators trim to the last f code (63), and resonator 2 stays
1.08% above 25 MHz. On the bias before the tracking one, whose nbias was
constant-gm, the same corner trimmed within 0.23%, so the tail current that
now follows the DAC reference over a low resistor raises G beyond the
array's range.

The stability bench stops there on resonator 1's node B. Its sweeps were
read again with a start at 1 Hz (``signoff sim corners/crossed.toml
stability --corner ss_passives_low``, schematic, the sweeps read by a
one-off script). The closed-loop common-mode impedance of node B is
39.5 ohm at dc and peaks at 2.18 kohm near 7 MHz, against 1.65 kohm at
4.5 MHz at ss_cold. With this OTA's own CMFB opened, the rest of the
resonator presents -60.7 kohm there, so the return ratio starts at
180 degrees with one open-loop pole in the right half plane, and the bench,
which expects a stable open loop, stops. Counted by Nyquist's criterion,
the loop encircles -1 once counterclockwise and the closed loop is stable.
It crosses unity near 10 MHz at -140 degrees, a 40 degree margin against
the 45 degree row, and it is conditionally stable, with the gain able to
fall 10.6 dB before the loop fails. This margin was read by hand from the
sweeps, not by the bench, and stands in ``signoff/pending``.

At the same corner the loop delay error was 0.218 ns before the clkgen
replica copied the DAC latch and is 0.102 ns now. The steered DAC's
sensitivity was 1.74 %/V with the first tail-bias filter, 0.49 %/V with the
longer one and is 0.31 %/V with the degenerated tails. The eld bench at
fast nmos with high passives and 85 C once stopped with a driver rail
2.5 mV from its settled value after 900 ns, which led to the longer
settling and then to the extrapolated settled state.
