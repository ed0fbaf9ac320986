Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan. Each finding below carries its failing case, the fix taken into the design, and the bench or run that covers it now. A finding whose bench still misses its row is listed in ``signoff/pending`` as well.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Range A, 1 MHz, full scale, ideal blocks: square-wave mixers on both sides leave 1.32 % loop error, because the 3rd, 5th and 7th LO harmonics of the remodulated current fold to DC in the demodulator.
     - blocks loop error
     - Harmonic-reject demodulator with branches at -45, 0 and +45 degrees weighted 1 : sqrt(2) : 1. The output pole of the sense amplifier near 3 MHz filters the 7th and 9th harmonics ahead of the branches. The 45 degree phases come from falling-edge retiming in the clock generator.
     - ``function``, ``error_a_res``, ``error_a_cap``, ``error_b_res``, ``error_b_cap`` at every corner
   * - 2
     - Every transient: with ``hold`` shorting each integrating capacitor, the integrator inputs are pulled to the output common mode and the demodulator resistors drive microamperes into IIN, which rails VOUT.
     - blocks every transient row
     - Integrator input and output common mode both at 0.3 V. ``hold`` joins output to output and input to input, never an output to an input. Since the sense amplifier took over the sensing, no resistor touches IIN at all.
     - ``function``: its operating point is solved with ``hold`` high, and a railed VOUT shows as a missed ``error_pct``
   * - 3
     - The SC CMFB control node sees only capacitors and gates in reset, so its level is left to leakage and the common mode starts far off.
     - blocks start-up and the operating point
     - While ``hold`` is high the control node is tied to the joined outputs and the refresh capacitors are discharged to ``vcm``.
     - ``integrator_loop`` checks the operating point with ``hold`` high; ``startup`` and ``function`` start from it
   * - 4
     - Range B, slow and cold at 1.08 V: at lock the remodulator must drive the whole output-node current, 12.6 to 14.8 uA, and the switches had no overdrive at a 0.4 V common mode.
     - blocks loop error in range B when slow
     - Remodulator sized for 15 uA peak within +-70 mV at a 0.3 V common mode, integrator DC gain of at least 80 dB when slow.
     - ``error_b_res`` and ``error_b_cap`` at ``slow_cold``; ``integrator_loop`` at every corner
   * - 5
     - Zero-input mismatch samples: integrator inputs halfway between IIN and VREF03 draw 19 nA per mV of amplifier offset from IIN and saturate the servo.
     - blocks zero-input output
     - The demodulator resistors hang on the sense-amplifier outputs, so IIN sees only a gate and no DC leaves it. The sense amplifier's own offset sits at DC and is chopped away by the LO.
     - ``zero_input`` with 8 fixed-seed mismatch samples
   * - 6
     - Range A: a shunt returning to VREF03 carries the VOUT signal into the amplifier's reference, which the loop copies onto IIN with a gain of 12.
     - degrades margin, may block loop error
     - The range-A shunt returns to VPARK, a 0.3 V node of its own. VREF03 drives only the input pair's gate.
     - ``error_a_res`` and ``error_a_cap``; the extracted ``cf_bank`` is not drawn yet
   * - 7
     - Range B from reset: a synchroniser that resets to range A switches the bank two clock edges after release and dumps 1.75 pC into IIN.
     - degrades margin
     - RANGE drives the range switches directly, so the operating point is solved in the pin's range. The servo runs fast while ``hold`` is high, and ``hold`` restarts on a synchronised RANGE change.
     - ``error_b_res`` and ``error_b_cap`` start in range B; ``function`` changes range under a second reset; ``clockgen_bench`` checks the restart of ``hold``
   * - 8
     - Supply tone in range A: demodulator switch gates at VDD couple 35 fF into IIN, and a servo source referred to the wrong rail moves with the tone.
     - blocks supply-tone rejection
     - Switch gates couple into the integrators' virtual grounds, behind the sense amplifier, not into IIN. Servo source gate referred to VDD, input-pair wells on the tail.
     - ``supply_tone`` at every corner
   * - 9
     - Slow corner: a 10 kHz lock-in crossover and a fast servo mode that outlasts ``hold`` leave 0.11 % in the last chopper period of a run that a loose settle check passes.
     - degrades margin
     - Lock-in crossover of 40 to 60 kHz. Fast servo only while ``hold`` is high. The measurement extrapolates the error left after the last of three chopper periods and fails above 0.02 %.
     - ``function`` prints ``settle_us`` at every corner; the settle check and its unit tests
   * - 10
     - CI time: 0.4 CPU-s per simulated us is too optimistic for 400 to 550 transistors with 8 clock edges per us.
     - degrades the 30-minute aim
     - Acquisition and power merged into ``function``; the first full-loop bench measures the rate and the bench lengths follow it.
     - the rate recorded in the design notes from the first full-loop run

Second round
------------

The first whole loop on transistors was read as a second review: its netlists, a whole CI run, DFTs of the supply-tone and loop-error waveforms at every corner, and an AC run of the whole IP with the generator in reset. The plan was then changed (sense amplifier, servo, bank, crossover window), and the changed plan was reviewed again for faults between the parts (rows 18 to 22).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Supply tone at every corner: in its band the lock-in loop holds IIN at the integrators' input common mode, which followed VDD by 24 % at 1 MHz, so the tone came out 17 dB above itself.
     - blocks supply-tone rejection
     - A sense amplifier between IIN and VREF03 ahead of fully differential demodulators. No resistor touches IIN.
     - ``supply_tone`` at every corner; the table of supply paths in the analog notes
   * - 12
     - IIN moved 12 mV/V and the folding nodes 0.20 and 0.28 V/V with VDD, and the lock-in loop divides an input-referred tone 25 kHz from f0 by only 1.2 to 2.
     - blocks supply-tone rejection
     - Cascoded, symmetric tail and folding sources, cascode biases at a fixed drop, VREF03 filtered from cascoded sources.
     - ``supply_tone``; the table of supply paths
   * - 13
     - The DC servo was a loaded transconductor: VOUT's DC at 0.485 to 0.806 V over corners, a V-to-I that needs 1.1 V at 1.08 V, ``startup`` never settled, and the +-50 nA cases saturated.
     - blocks start-up, swing and servo stability
     - A servo with the DC gain of an integrator that cannot rail during a supply ramp.
     - ``startup``, ``servo_loop``, ``dc_leak``; VOUT minus VOCM printed by every whole-loop run
   * - 14
     - VOUT's saturated swing ended near vcp + abs(Vtp), 0.12 V lower at 1.08 V, while ``function`` reached 0.79 V. The remodulator tail had well under 0.15 V at 1.08 V slow and cold.
     - degrades loop error at the slow and low-supply corners
     - PMOS cascode bias at a fixed drain-source voltage. Remodulator pair in moderate inversion with degeneration.
     - vds - vdsat printed in the analog notes at slow_cold and at the ff, 85 C, 1.08 V crossing; ``error_*`` at every corner; ``make crossings``
   * - 15
     - The settle check compared only the last two chopper periods and passed a tail of 88 us still 0.2 % from its end. Settle and ready times could not exceed the record. The tone fit had no ramp, so 10 mV of drift read as 0.19 mV at the tone.
     - a pass can be wrong
     - The remaining error is extrapolated from three chopper periods, a time within two chopper periods of the end is refused, and the tone fit has DC and ramp terms.
     - unit tests with the 88 us tail, a growing output, a late settling time and a weak tone on a ramp
   * - 16
     - A 10 pF and a 25 pF MIM over 5625 um2, a 3.1 mm rhigh and a 20 um long NMOS cannot be drawn by the kit's PCells. IIN sat on the bottom plates of the bank.
     - blocks drawing
     - Repeated instances within the PCell limits. IIN and X on the top plates.
     - the netlists; DRC and LVS once the leaves are drawn
   * - 17
     - No bench showed the lock-in loop's margin. At slow_cold the loop still moved 0.08 % per chopper period 60 us after ``hold``.
     - degrades margin, hides a ringing loop
     - Own row ``lockin_loop``: 90 deg less the rotation of the acquisition transient, at least 45 deg at every corner.
     - ``lockin_loop`` from the ``function`` run; ``make lockin_sweep`` at 200 kHz and 2 MHz
   * - 18
     - A change from range A to B put 7 pF times 0.25 V on IIN and moved VOUT's DC by 0.22 V, which the servo could not clear within ``hold``.
     - blocks a range change
     - Node X rests at VPARK (0.3 V) in range A, the level that IIN gives it in range B, so C7 keeps its charge.
     - own row ``range_change``: a change at 2 MHz without reset, VOUT's DC after ``hold``
   * - 19
     - A servo crossing 100 kHz in ``hold`` drives f0 current through a subthreshold sink, which rectifies it into a DC step that sends VOUT to a rail at release.
     - blocks every run from reset with signal present
     - In ``hold`` the servo averages VOUT over whole f0 periods, so its sink never carries f0.
     - VOUT minus VOCM after release in every whole-loop run; ``dc_leak``
   * - 20
     - A gain of 10 in the sensing path moves the crossover to about 400 kHz unless R or C_int changes, and a larger R keeps 3 pA/rtHz of resistor noise in band in range B.
     - degrades in-band noise
     - The gain is absorbed in the integrating capacitors (at least 3.5 pF).
     - the in-band noise estimate in the analog notes
   * - 21
     - A crossover of 30 kHz with 25 deg of lag settles in 34 us and divides the supply tone by only 1.19.
     - blocks settling at that corner
     - Crossover window 40 to 60 kHz, amplifier tone below -70 dB.
     - ``lockin_loop`` prints the crossover; ``settle_us``; ``supply_tone``
   * - 22
     - At 2 MHz the rotation reaches 45 to 56 deg, and range B needs 26 to 30 uA from the remodulator.
     - stretch row
     - Remodulator sized for 30 uA within +-70 mV; a fixed derotation where the margin needs one.
     - ``make lockin_sweep``; ``model_2mhz`` once the model exists

Cases from a reading of the plan
--------------------------------

These cases were worked from the plan and the specification without simulation, and each was then run on the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Range A with 20 nA of DUT leakage: a servo whose attenuator is bypassed in ``hold`` balances the leakage with its full current, and at release the attenuator turns the same state into 0.2 nA, so VOUT runs to a rail.
     - blocks every run with leakage
     - No bypass and no change of current scale at release. The servo's state and sink current carry across the release.
     - ``dc_leak`` (20 nA after a reset, VOUT minus VOCM printed)
   * - 24
     - The loop-error rows run on the schematic core, so drawn coupling into IIN (6 fF adds 0.6 % in range A) would pass unseen.
     - blocks the loop-error requirement
     - The four error benches run at every corner with the extracted input pair, bank and demodulators once they are drawn.
     - listed in ``signoff/pending`` until the core is drawn
   * - 25
     - In range A node X carries the VOUT swing beside IIN, and four to eight facing unit edges couple 4 to 8 fF, 0.4 to 0.8 % of error.
     - blocks the loop-error requirement in range A
     - The bank is drawn with X treated as VOUT: IIN's plates and routing are shielded from X, and the 1 fF budget covers VOUT and X together.
     - listed in ``signoff/pending`` with the drawn bank
   * - 26
     - A range change at 2 MHz moved VOUT's DC by 0.22 V and a servo with a 20 kHz hold crossover left 80 mV at the end of ``hold``.
     - blocks a range change
     - No charge moves at a range change (row 18).
     - own row ``range_change``

The drawn core in the whole loop
--------------------------------

The landed design with its drawn leaves was read again in the whole loop: a CI run on a clean clone, DFTs of its waveforms, AC runs of the whole IP with the generator in reset, and block runs of the servo and the bias. A reading of the planned repairs before any design work added items 33 and 34.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - At 200 kHz the loop error reached 1.55 % (range A) and 1.30 % (range B) at fast_hot. The servo's continuous proportional path, VOUT through a 40 kHz low-pass into the pair, passed 0.95 % (tt) to 1.7 % (fast_hot) of j 2 pi f0 Cf into IIN beside Cf, falling as 1/f0 squared.
     - blocks the low end of the band
     - The pair takes the held average of each period's two samples instead of filtered VOUT. The only continuous path left is the integral path behind a 10 kHz low-pass and a second pole near 20 kHz.
     - own row ``servo_feedthrough`` (every path at most 0.05 % from 200 kHz to 2 MHz, both ranges, every corner); ``make lockin_sweep``
   * - 30
     - slow_cold, range B: VOUT's DC sat 25.9 mV below VOCM. The sampler's transmission gates had 116 kohm (track, dump) and 49 kohm (join) at VOCM, so 4 pF did not settle in a 45 deg window and samples above and below VOCM settled unequally.
     - blocks the servo's +-20 mV
     - Bootstrapped track switches, bottom-plate sampling, range-B units with their own switches, share and dump gates with their PMOS well on the node they settle to.
     - own rows ``sampler_error`` (sampler bench, range B, 2 MHz) and ``servo_level`` (VOUT - VOCM in ``function``)
   * - 31
     - VOCM, VREF03, VPARK and VCM were IBIAS times rppd. At ff, 85 C, 1.08 V with slow resistors VOCM was 0.647 V and the swing's top left the output cascode 73 mV out of saturation (140 mV with IBIAS 10 % high).
     - degrades margin at the crossings
     - VREF03, VPARK and VCM are ratios of a diode voltage and VOCM is 0.505 VDD, the middle of the window. The case of slow resistors with 11 uA stays short by 25 mV, because the window's ends are the amplifier's own IBIAS times rppd drops.
     - ``swing_window`` at every corner and at the seven crossings of ``make crossings``; listed in ``signoff/pending``
   * - 33
     - With every continuous servo path removed, the integrator would have no DC state, and after power-up the sampler alone would need 36 to 300 us to bring it from a rail.
     - blocks start-up
     - The integral path stays, behind the low-pass, with the slew diodes across its resistor.
     - ``startup``; ``servo_feedthrough``
   * - 34
     - Without the proportional pair the sampled loop's margin falls with f0 (26 deg at 200 kHz in a loop model), since its proportional gain scales with f0 against a fixed zero.
     - blocks servo stability at the low end of the band
     - The pair stays, fed from the held average. Its other input comes from a replica of the range-A sampling units that samples VOCM, so both inputs take the same share kick and the pair keeps the gain that the loop deck assumes.
     - own row ``servo_band`` (``servo_loop`` at 200 kHz and 2 MHz with the sampling delays)
   * - 35
     - Range B, no source or load capacitance: 39.6 deg at tt, since the VOUT load set the dominant pole.
     - blocks stability
     - 0.7 pF behind 2.5 kohm on VOUT inside the amplifier.
     - ``charge_amp_loop``, no load and 2 pF
