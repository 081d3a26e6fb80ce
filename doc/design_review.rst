.. ---------------------------------------------------------------------------
.. design_review.rst    review findings of the leerx plan and their cover
.. ---------------------------------------------------------------------------

===================
leerx design review
===================

1 Findings
==========

The plan was reviewed before design work by working concrete cases through it
at the worst corner, with real loads and parasitics. Each finding below has
its failing case, its severity, the fix that the design carries, and the
bench or run that covers it. Bench names are those of ``signoff/leerx.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A CG TIA of about 2.2 kohm loaded by the mixer is a two-pole stage
       near 1 to 2 GHz. It lags 35 to 85 deg at 915 MHz, turns the loop
       admittance inductive and leaves the loop with almost no margin.
     - serious
     - The CG current is mirrored 1:8 into a CG TIA of about 440 ohm, the
       mixer is a light voltage-mode quad, and the forward path is held to
       25 deg of lag at 915 MHz.
     - tia bench (transimpedances, CG path phase at 915 MHz, margin of both
       TIAs in both settings), loop bench, ac and reject benches at every
       corner
   * - R2
     - Rejection against stability: a second-order forward path with g a
       spread by 7 % gave 6.7 dB of rejection at 52 deg, and no point with
       both 7 dB and 45 deg.
     - serious
     - The loop's knobs (CG size, mirror ratio, Rser, input capacitance,
       TIA feedback capacitance, buffer Ro) are mapped at tt, ss_hot and
       ff_cold before the sizing is frozen.
     - ``make loop-sweep`` (``results/loop_sweep.csv``), loop and reject
       benches
   * - R3
     - Bias from iref alone moves g a by about 25 % over corners, and the
       forward-path phase by about 55 deg.
     - serious
     - A constant-gm reference on res_high_po, with its start-up, biases
       the CG and the loop buffer (ibcg, ibrep).
     - reject bench prints g a and the loop admittance at 915 MHz, ac bench
       the forward-path phase, at every corner; startup bench covers the
       reference's start-up
   * - R4
     - A bank of 6.4 to 9.7 pF has no margin over the MIM corners: code 0
       centres at 928 MHz at cap high with parasitics, code 15 near 860 MHz
       at cap low.
     - serious
     - The bank spans 6.1 to 10.0 pF nominal with its switches and
       parasitics, about 14 MHz per code.
     - notch bench at every corner
   * - R5
     - With 16 MHz per code the centring error reaches 8 MHz, and with g a
       10 % high the S11 margin of 1 to 1.5 dB is gone.
     - moderate
     - Each bench chooses the code with the least \|S11\| at 915 MHz, per
       range, and prints it.
     - ac bench in both ranges at every corner
   * - R6
     - The blocker row is desensitization, which sets in 3 dB below each
       stage's 1 dB compression.
     - serious
     - Each stage keeps its own 1 dB compression near twice its blocker
       swing, and the CS and CG devices stay above 0.15 V of overdrive.
     - blocker bench at every corner
   * - R7
     - An inverter TIA's transimpedance is R - 1/gm, so an R and 2R pair
       gives 59 and 139 ohm and unbalances the CS half between ranges.
     - moderate
     - Each feedback setting is sized for its own transimpedance.
     - tia bench prints both transimpedances, noise bench runs both ranges
   * - R8
     - The instance temperature of the port resistor moves its resistance
       but not its noise, so at 85 C a true 6.18 dB NF reads 5.50 dB.
     - moderate
     - Every noise run sets the port's ``dtemp`` to 16.85 C less the
       circuit temperature.
     - ``tests/test_measure.py``: a 6 dB pad at 85 C with the port at
       290 K reads 6.73 dB
   * - R9
     - The loop can cross unity four times, two of them beside the band,
       with as little as 28 deg at one of them.
     - moderate
     - The loop figure is the least margin over every crossing from 10 MHz
       to 10 GHz, for nine source impedances.
     - loop bench
   * - R10
     - The buffer and replica stacks need about 1.7 V at ss_cold against
       1.71 V.
     - moderate
     - The follower pair and its replica use low-Vt devices, and the
       replica's current sources sit outside the signal stack.
     - replica bench prints the device margins at every corner, startup
       bench covers the start-up at every corner
