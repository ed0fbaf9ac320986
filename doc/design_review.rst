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
     - Harmonic-reject demodulator with branches at -45, 0 and +45 degrees weighted 1 : sqrt(2) : 1, and a 3 MHz RC ahead of the branches. The 45 degree phases come from falling-edge retiming in the clock generator.
     - ``function``, ``error_a_res``, ``error_a_cap``, ``error_b_res``, ``error_b_cap`` at every corner
   * - 2
     - Every transient: with ``hold`` shorting each integrating capacitor, the integrator inputs are pulled to the output common mode and the demodulator resistors drive microamperes into IIN, which rails VOUT.
     - blocks every transient row
     - Integrator input and output common mode both at 0.3 V. ``hold`` joins output to output and input to input, never an output to an input.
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
     - The demodulator has no reference-side path, so the integrator inputs sit at the DC of IIN and no DC leaves IIN.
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
     - Demodulator resistors on the IIN side, servo source gate referred to VDD, input-pair wells on the tail.
     - ``supply_tone`` at every corner
   * - 9
     - Slow corner: a 10 kHz lock-in crossover and a fast servo mode that outlasts ``hold`` leave 0.11 % in the last chopper period of a run that a loose settle check passes.
     - degrades margin
     - Lock-in crossover near 40 kHz at tt. Fast servo only while ``hold`` is high. The measurement fails when the last two chopper periods differ by more than 0.02 %.
     - ``function`` prints ``settle_us`` at every corner; the settle check in the measurement code
   * - 10
     - CI time: 0.4 CPU-s per simulated us is too optimistic for 400 to 550 transistors with 8 clock edges per us.
     - degrades the 30-minute aim
     - Acquisition and power merged into ``function``; the first full-loop bench measures the rate and the bench lengths follow it.
     - the rate recorded in the design notes from the first full-loop run
