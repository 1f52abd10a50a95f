Design review
=============

The plan was reviewed before design work by reviewers who had read only the
requirements and the plan. Each finding below was worked as a concrete case on
the plan's normalised loop or its budgets. A second set of cases (C1 to C4) came
from a later reading of the plan and the specification, without simulation.
The fix column gives what the design now does. The last column names the test
or signoff run that covers the case, or says that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - An .ac search cannot tell Q from -Q, so a search aiming mid-window picks
       an oscillating code (Q = 54, 188, -130 for codes 5, 6, 7).
     - serious
     - Q takes the sign of the phase slope at the peak and codes with negative
       damping are rejected. The ringing test uses a kick of about 10 mV and
       reads the late-cycle envelope.
     - ``tests/test_trim.py`` (negative-damping pick), resonator_q bench at
       every corner, fault ``qneg_degeneration_short``
   * - R2
     - With a constant-gm reference for the DACs, full scale moves by 2 to 5 dB
       over corners.
     - serious
     - The DAC unit current is the core diode's gate voltage across a
       res_high_po resistor, the kit type of the input transconductor's
       degeneration, so neither follows vdd.
     - loop bench prints ``fullscale_v`` at every corner: 0.510, 0.478 and
       0.518 V at tt, ss_cold and ff_hot (schematic, after trim), within
       0.4 dB of 0.5 V
   * - R3
     - With unit coupling, resonator 2 swings about three times as far as
       resonator 1.
     - serious
     - The coupling transconductor and k2r, k2h are scaled together so that
       both resonators peak alike. The bitstream is unchanged.
     - loop bench prints the peak of every state at every corner. The worst
       state is 53.7, 61.7 and 56.5% of the OTA linear span at tt, ss_cold
       and ff_hot (schematic, after trim)
   * - R4
     - A noise aim of 30 nV/rtHz cannot coexist with the state swing.
     - serious
     - G and C were raised in the plan, then halved again for power (C3). The
       input noise is an estimate from .noise.
     - noise bench prints resonator 1's input noise from .noise at every
       corner, labelled an estimate; the model that uses it is not built
   * - R5
     - A low native Q cannot reach the Q window with a 3-bit code.
     - serious
     - An always-on part of qneg sets code-0 Q between 12 and 25, with steps of
       0.011 to 0.013 in 1/Q.
     - trim bench prints ``q_code0``, ``q_step_min`` and ``q_step_max`` at every
       corner
   * - R6
     - Trimming Q before f runs at the wrong frequency, and a narrow sweep keeps
       a stale measure.
     - moderate
     - f at a middle Q code, then Q near 25 MHz, then f again until neither
       moves. Each f sweep covers 12 to 45 MHz, and a failed measure rejects
       its code.
     - ``tests/test_trim.py``, trim bench at every corner
   * - R7
     - A slow supply ramp gives a negative or meaningless start-up figure.
     - moderate
     - ``settle_us`` is measured from the end of the ramp, and is zero when 90%
       is reached during the ramp. A reference that never reaches 90% fails the
       run.
     - startup bench, both ramps, every corner
   * - R8
     - The DAC windows end on the clock edge that opens their source latch.
     - moderate
     - The gate's clock input must beat the latch's clock-to-output. The eld
       bench prints that margin.
     - eld bench on the top level's loads, project row race_margin at both
       temperatures of every corner
   * - R9
     - The agreement row has little room for model error.
     - moderate
     - The model must reproduce the same 300-sample record from rest with the
       same tone phase.
     - not covered yet: the model is not built
   * - C1
     - The SNDR model treats the resonators as linear, so its row can pass
       while the circuit misses 50 dB.
     - serious
     - The model must take the large-signal curves of the ota, qneg and the
       coupling transconductor at each corner. Not built yet.
     - listed in ``signoff/pending``
   * - C2
     - A clock duty error moves the RZ/HRZ boundary, which the plan neither
       limits nor tests.
     - serious
     - The instability was not reproduced. The behavioural loop of
       ``model/loop.py`` (D = 1, 16,384 samples, -6 dBFS, three tone phases)
       gave 63.0 to 63.8 dB SQNR at 45% duty and 63.1 to 64.5 dB at 55%,
       against 62.6 to 67.1 dB at 50%, with peak states 10 to 20% higher.
       The input duty range is now 45 to 55%, and the transistor loop runs
       at both limits at ss_cold (finding V8).
     - duty bench, rows duty_notch, duty_headroom and duty_tone
   * - C3
     - The planned G, C and linear range cannot fit 5 mW.
     - serious
     - G and C are halved (0.4 mS, 2.5 pF), with the input and coupling
       transconductors and the DAC currents. The whole modulator's power at
       tt is in the README (loop bench, schematic), above the 3.5 mW aim and
       within the 5 mW row.
     - loop bench ``power_mw`` at tt
   * - C4
     - The DAC reference is left out of the start-up and stability checks.
     - serious
     - The DAC reference has its own start-up. ``settle_us`` is the slowest of
       all reference currents, and the reference amplifier's loop is in the
       stability bench.
     - startup and stability benches

Review of the first cut
-----------------------

The first transistor-level cut was then reviewed by reading its cells,
levels, benches and code and by short runs of single benches. Findings V1 to
V10 came from that review and W1 to W3 from a second reading of the plan's
changes. The last column names the bench or row that now covers each case.
Figures are from the schematic, from the runs named in the README, after
trim for the benches that trim and at fixed codes for the others.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - Resonator 1 was trimmed without the coupling transconductor's input,
       so the loop ran it about 10% low.
     - serious
     - Every resonator fixture is the modulator's own netlist with the loop
       held open at the DAC inputs. The coupling transconductor is its own
       low-capacitance cell (22 fF per side), node A2 carries a copy of its
       input and each node A the other's transconductor outputs, and the
       capacitor array was re-centred on the measured spread.
     - trim, resonator_q and psrr benches, rows f0, q and q_ringdown
   * - V2
     - Supply rejection was measured only with every DAC split.
     - serious
     - psrr_db is the worst over five states (all split, RZ pair steered
       either way, HRZ pair steered either way), each with its DC current
       balanced by the bench. The steered DAC was made insensitive to vdd
       (W1).
     - psrr bench, rows psrr and psrr_stretch
   * - V3
     - The start-up bench under-loaded nbias and dbias.
     - moderate
     - The startup bench runs the whole modulator with every consumer found
       by net. dbias, nbias and vcm filters are bypassed while the
       precharge timer runs.
     - startup bench, row startup
   * - V4
     - The eld bench's clock was lighter than the loop's and its driver
       rails had not settled.
     - moderate
     - The eld bench is the top level cut only at the quantizer input and
       the DAC outputs. It measures after 80 cycles, once every DAC driver
       rail is within 2 mV of its settled value, and forces time points
       every 20 ps around the measured clock edges.
     - eld bench, row eld
   * - V5
     - Loop delay and race margin gated nothing, and the delay was timed
       from the comparator clock.
     - moderate
     - An aperture sweep finds the effective sampling instant at every
       corner and temperature end.
     - eld bench, project rows loop_delay and race_margin
   * - V6
     - Coarse steps froze the comparator's regeneration in the loop run.
     - moderate
     - Breakpoints 60 ps apart fill every regeneration window, and a run in
       which a decision has not resolved half a period after its clock edge
       fails. The run at tt took 781, 600 and 741 CPU seconds in three
       clean-clone CI runs, against its 10-minute aim (listed in
       ``signoff/pending``).
     - loop bench at every corner
   * - V7
     - The DAC switches broke before they made.
     - moderate
     - Each switch pair is driven by a cross-coupled latch, with dummy
       switches against feedthrough.
     - dac bench (tail_dip_mv, overshoot_pct, charge_error_pct)
   * - V8
     - Clock duty had no range.
     - moderate
     - The input duty is specified from 45 to 55%, and the loop runs at both
       limits at ss_cold.
     - duty bench, rows duty_notch, duty_headroom and duty_tone
   * - V9
     - The README's main command failed without saying why and left out
       its needs.
     - moderate
     - ``make loop`` prints where the full printout is. The README states
       why it exits non-zero and what it needs.
     - README, Getting started
   * - V10
     - The model's tests left most of the loop untested.
     - moderate
     - Not done yet. It belongs to the behavioural model's work.
     - listed in ``signoff/pending`` (model)
   * - W1
     - The steered DAC's supply-sensitivity bound was 28% too loose.
     - serious
     - The DAC's driver rail and tail bias are filtered inside the cell, and
       its half tails are degenerated, so the steered k4h DAC stays under
       0.7% per volt.
     - dac bench, project row dac_supply
   * - W2
     - The duty range breaks the headroom row at ss_cold.
     - serious
     - The OTA tails and every nbias consumer now follow the DAC reference,
       and vcm sits at 0.54 vdd, so the OTA's linear span at ss_cold is
       0.28 V against 0.20 V and the swing at ss_cold and 50% duty is 61.8%
       of it. At 45% and 55% duty the loop gives 61.9 and 61.6%, with the
       tone 0.22 and 0.31 dB from its duty-corrected level. No duty-cycle
       corrector was built.
     - duty bench, rows duty_notch, duty_headroom and duty_tone
   * - W3
     - A 6-bit array could not cover the spread with unequal node A loads.
     - moderate
     - Node A loads are equal within 0.6 to 0.9% of f0, and the steps are
       at most 1.4%. With the tracking bias the trimmed codes are 24 to 25,
       8 to 9 and 49 to 50 of 0 to 63 at tt, ss_cold and ff_hot. At the
       crossed corner of slow nmos with low passives both resonators need
       more than code 63, and resonator 2 stays 1.08% high (listed in
       ``signoff/pending``).
     - trim bench, row f0
