Design notes
============

Each entry is a failure met while designing, with its cause and its fix. All
were seen on the schematic in ngspice.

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
