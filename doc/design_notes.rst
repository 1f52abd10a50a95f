Design notes
============

Each entry is a failure met while designing, with its cause and its fix. All
were seen on the schematic in ngspice. The figures come from the project's
benches at the corner named, or from one-off diagnostic decks of the same
cells, which are not kept.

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
