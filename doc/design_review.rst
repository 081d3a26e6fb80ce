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
     - The CG drains drive a CG TIA of about 430 ohm directly, with no
       mirror, because the mirror's own noise was multiplied and never
       cancelled. The mixer is a light voltage-mode quad, and the forward
       path in the closed loop lags 7 to 26 deg at 915 MHz over the
       corners (ac bench, whole sign-off run, schematic).
     - tia bench (transimpedances, CG path phase at 915 MHz, margin of both
       TIAs in both settings), loop bench, ac and reject benches at every
       corner
   * - R2
     - Rejection against stability: a second-order forward path with g a
       spread by 7 % gave 6.7 dB of rejection at 52 deg, and no point with
       both 7 dB and 45 deg.
     - serious
     - The loop's knobs (CG size, CG trim resistor, Rser, input
       capacitance, TIA feedback capacitance, buffer Ro) are mapped at tt,
       ss_hot and ff_cold, and the operating point is chosen from the map
       (section 2).
     - ``make loop-sweep`` (``results/loop_sweep.csv``), loop and reject
       benches
   * - R3
     - Bias from iref alone moves g a by about 25 % over corners, and the
       forward-path phase by about 55 deg.
     - serious
     - A constant-gm reference on res_high_po, with its start-up, biases
       the CG, the current-source pfets of both TIAs (ibcg) and the loop
       buffer (ibrep).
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
     - blocker bench at every corner, ``make blocker-sweep`` from -18 to
       -8 dBm at tt and ss_hot (``results/blocker_sweep.csv``)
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

2 Loop operating point
======================

The loop map varies one knob at a time about the chosen point and runs the
ac, noise, reject and loop benches at tt, ss_hot and ff_cold. The table
below gives the worst figure of the three corners at each point, from
``results/loop_sweep.csv`` (schematic). The CG size scales the CG copies,
the trim is the length of the CG feedback resistor, and Rser scales the
number of parallel Rser strips (so 2 halves the resistance).

.. list-table::
   :header-rows: 1

   * - Point
     - Rejection (dB)
     - Loop PM (deg)
     - S11 (dB)
     - NF (dB)
   * - chosen
     - 3.99
     - 53.5
     - -14.2
     - 5.00
   * - CG size 0.75
     - 3.53
     - 79.0
     - -16.0
     - 4.99
   * - CG size 1.25
     - 4.35
     - 44.3
     - -12.4
     - 5.00
   * - trim 0.6 um
     - 3.84
     - 59.5
     - -14.2
     - 5.02
   * - trim 1.0 um
     - 4.14
     - 48.1
     - -14.1
     - 4.97
   * - Rser strips 0.5
     - 3.37
     - 90.7
     - -15.9
     - 4.97
   * - Rser strips 2
     - 4.30
     - 42.1
     - -12.9
     - 5.01
   * - input +0.3 pF
     - 3.90
     - 57.2
     - -12.4
     - 5.11
   * - input +0.6 pF
     - 3.29
     - 59.5
     - -13.4
     - 5.25
   * - TIA feedback 20 fF
     - 3.97
     - 54.3
     - -14.4
     - 5.04
   * - TIA feedback 50 fF
     - 3.94
     - 57.9
     - -14.7
     - 5.12
   * - buffer 0.75
     - 3.92
     - 64.5
     - -14.5
     - 5.01
   * - buffer 1.5
     - 4.02
     - 44.5
     - -13.9
     - 4.97

Every knob that raises the rejection lowers the loop margin, as the review
found. No point of the map reaches 7 dB, and the best one that keeps 45 deg
(trim 1.0 um) gives 4.14 dB with 3 deg to spare at ss_hot. The chosen point
gives up 0.15 dB of rejection against it and keeps 8.5 deg of margin at
ss_hot, which mismatch and the extracted core will need. The rejection row
stays open, with its attempts in the design notes.

The map above was made on the schematic with a CG trim resistor of 0.8 um.
Section 3 explains why the drawn core runs with 0.6 um.

3 Review of the first circuit and of the layout plan
====================================================

The first circuit and the plan for drawing the core were reviewed in
the same way. The table below carries each finding, with the fix that the
design now has and the run that covers it. Figures are from the whole
``signoff run`` of both configurations with the core extracted, unless the
entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - A single 1:N mirror in the CG path makes that path non-inverting, so
       the loop would feed back positively.
     - serious
     - Already handled. The CG drains drive the CG TIA directly, with no
       mirror, and the forward path lags 10 to 31 deg at 915 MHz.
     - ac bench (forward-path phase at every corner), loop bench
   * - R12
     - The start-up bench passed a dead circuit. A reference stuck at zero
       current leaves every node flat, which settles at once.
     - serious
     - The startup bench finds the working operating point itself (an
       ``.op`` with ``.nodeset`` on the reference) and measures settling
       against it. Nodes must come within 10 mV and the supply and CG bias
       currents within 1 % of their working values, or the run fails. The
       CG current is read from a 0 V source in the choke return, so no
       device probe is needed.
     - startup bench at every corner (each bias printed over its working
       value); measurement tests in which a flat zero run and a run that
       settles to a wrong value both fail
   * - R13
     - The eight reflection phases were set from the upper crossing only,
       so at a 100 MHz crossing every source sat near 150 ohm.
     - serious
     - The loop bench finds every unity crossing of the matched source and
       runs eight phases at each one's own frequency, 1 + 8 sources for each
       crossing. The row is the least margin over all of them.
     - loop bench, which prints each crossing's frequency and least margin
   * - R14
     - With loop_en low the buffer's coupling capacitors short outn at RF,
       so the loop-off mode is a crippled LNA and the reference of the
       rejection rows.
     - serious
     - The ac and noise benches print gain, S11 and NF with the loop off in
       both ranges. Two repairs that keep the CG path working were built
       and measured, and neither was kept (design notes, section 2.3).
       The loop-off mode stays as it was.
     - ac and noise benches (loop-off figures beside the rows)
   * - R15
     - The least Re(Zin) from 10 MHz to 10 GHz is the choke's loss at
       10 MHz and says nothing about the loop.
     - moderate
     - The loop bench also prints the least Re(Zin) from 100 MHz to 10 GHz
       and Re(Zin) at each loop crossing.
     - loop bench
   * - R16
     - Every knob that adds rejection takes loop margin, and the worst
       rejection and the worst margin fall at opposite corners.
     - serious
     - The fitted model's least loop margin agrees with the loop bench on
       the transistors within 0.9 deg at tt, ss_hot and ff_cold, and its
       full-range rejection within 0.06 dB at the four corners. On it the
       frontier was mapped over g a, Rser, Ro and the core's in-band share,
       with g a free and held over the corners and the loop-off state as
       built and repaired. No point reaches 7 dB with 45 deg at every
       corner. The best is 5.19 dB (ff_cold) with 46.8 deg, with g a held
       at 4.5, so the rows are out of reach of this loop (design notes,
       section 2.2). Both stay pending with their figures. After the
       seventh attempt the refitted frontier gives 4.53 dB with 45 deg and
       g a as built, the figure that counts (R22).
     - model bench at every corner; ``make frontier``
       (``results/rejection_frontier.csv``)
   * - R17
     - The loop-off repair and the extraction share the margin at ss_hot.
       Each was given at most 3 deg.
     - serious
     - The extraction cost more than its share: the margin at ss_hot fell
       from 56.6 deg on the schematic to 44.9 deg, with g a up 6 % and
       7 deg more lag at tt. The CG trim resistor was cut from 0.8 to
       0.6 um, which gives 51.1 deg. The loop-off repair then cost 4.4 deg
       and was not kept. That schematic held one of the CG pfet's 48 source
       resistors (design notes, section 1.3). With all 48, the extraction
       costs 11.3 deg at ss_hot, most of it in the wiring on tincg.
     - loop bench at every corner on the extracted core
   * - R18
     - A drawn core would merge the TIA break nets, its configuration could
       not load it, and device probes vanish in a flat extraction.
     - serious
     - The core keeps tincs, fbcs, tincg and fbcg as labelled pins, joined
       in ``leerx.spice``. ``signoff/leerx_core.toml`` lists the buffer,
       replica and bias as schematic cells. The startup bench reads node
       voltages and source currents only. The core row tia_pm_core reads
       60.2 to 69.0 deg, but it cannot be signed off while its loads have
       no layout, so it stays pending.
     - tia bench in both configurations, startup bench
   * - R19
     - A circuit fault planted in a core file is invisible once the core is
       simulated from its layout.
     - serious
     - The circuit faults are in blocks that stay schematic. One is in the
       bank and fails the notch row. The other draws the replica's current
       sink at a third of its width, which the model reads from the
       buffer's block runs. What the loop adds to B1dB on the model then
       falls from 5.2 to 6.5 dB to 2.5 dB at tt, 2.5 dB at ss_hot and
       -3.5 dB at ss_cold, under the project row's 3 dB. At ff_cold it stays
       at 3.2 dB, so the fault is caught at three of the four corners. A
       sink ten times too narrow fails ff_cold too (1.1 dB), but at ss_hot
       and ss_cold the fit then refuses the starved follower, whose
       output-side compression no longer follows its gate-source form (30 %
       apart, against 1 to 4 % as built), and signoff counts a row that is
       not measured as no catch. The layout fault is a patch to the layout
       script.
     - faults check of both configurations
   * - R20
     - Resistors under one square cannot be built from a strip unit, and
       dummy slices drawn as disabled copies fail LVS.
     - serious
     - Each resistor is drawn as the schematic's single device, the two
       TIA feedback resistors side by side with level heads. The dummies at
       the ends of the slice row are shorted devices.
     - LVS of the core; loop and tia benches
   * - R21
     - The extracted core writes one device per finger, so transients
       roughly triple and CI can pass 30 minutes.
     - moderate
     - The extraction holds 685 devices. The blocker bench runs 250 ns at a
       20 ps step and measures over 50 to 250 ns, which still holds whole
       periods of both tones. Where Newton fails, ngspice goes straight to
       source stepping, which took the ff_cold runs from minutes to seconds.
     - run times in the design notes, section 1.6; CI time in the README

4 Review of the plan for attempt 7, every block drawn and the N-path mode
=========================================================================

The plan for the seventh attempt on rejection, for drawing the remaining
blocks and for the N-path notch was reviewed in the same way. The table
below carries each finding. Its figures come from the whole sign-off run
and ``make loop-budget``, both with the core extracted, and from the tia
bench on the schematic where the entry says so. R24 and R25 belong to the
N-path mode, which is not built yet, so their runs have not been made. R26
and R31 were run with every block drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The frontier's 5.19 dB held g a at one value over the corners, while
       the circuit spreads it by a ratio of 1.37 (3.32 at ff_cold to 4.53
       at ss_hot). With g a as built the best point was 4.32 dB.
     - serious
     - The spread was split into its factors. The CG TIA's transimpedance
       moves from 0.80 to 1.22 of its tt value with the res_high_po corner
       (0.84 and 1.15 from the passive corner alone at tt), the CG's
       effective transconductance offsets a little of it (0.94 to 1.05), and
       the buffer gain moves under 0.5 %. At sf and fs g a moves by -2.3 and
       +2.0 %. Every resistor of the loop and of the constant-gm bias is
       res_high_po, so no lever within the plan holds g a within 10 %. A
       feedback capacitor that flattens the transimpedance to 5 % costs 40
       to 50 deg of forward lag (tia bench, schematic). As built after
       attempt 7, g a runs from 3.42 (ff_cold) to 4.58 (ss_hot), 0.85 to
       1.14 of tt. The frontier now reports g a as built and held apart, and
       only the as-built figure counts.
     - ``make loop-budget`` (``results/ga_factors.csv``, tt, ss_hot,
       ff_cold, sf, fs); ``make frontier``
   * - R23
     - A plain pfet_01v8 follower at 0.15 um needs about 0.2 V more gate
       drive than the lvt device, and the replica's sink already had only
       0.15 V at ss_cold.
     - serious
     - That lever was dropped. outn's load was cut with the lvt pfet
       follower at half its width (400 um) and its coupling capacitor at
       5 pF, the replica diode scaled with it. At ss_cold vgp sits at
       0.222 V and the sink keeps 0.117 V, and the replica margin is 82.6
       to 85.5 deg over the corners.
     - replica bench at every corner, printing vgp and the sink margin at
       ss_cold
   * - R24
     - In N-path mode the out-of-band floor is Ro + Rser + 2 Ron, and 1 mW
       of clock power leaves 2 Ron near 50 to 60 ohm, no better than the LC
       notch.
     - serious
     - N-path mode in the full range only, its switches sized from the
       rejection target.
     - N-path reject bench with the switch width swept at ff_cold, and
       N-path power at tt; not yet run, since the mode is not built
   * - R25
     - A notch clock at the channel leaks into rfin as an in-channel tone
       for a low-IF receiver.
     - serious
     - The mode serves a zero-IF receiver whose LO also clocks the notch,
       so the leak mixes to DC.
     - N-path function bench with no RF input and with a tone a few MHz
       off the notch, over mismatch samples; not yet run
   * - R26
     - An extraction writes a device per finger, so drawing the bank's
       switches and the buffer in narrow fingers would about double the
       whole circuit's devices and bring the ff_cold function run near
       30 minutes.
     - serious
     - Static switches as few wide fingers: the bank's extraction holds 146
       devices, 60 of them switch fingers of 37.5 um and 30 the MIM units
       of its gate line decoupling. The buffer's nfet
       follower stays at 64 fingers of 5 um, because 10 um fingers gave
       about 33 ohm of gate resistance (one-end contacts), which the
       capacitance-only extraction hides and which cost 2.9 deg of loop
       margin at ss_hot on the schematic; its pfet follower is 32 fingers
       of 12.5 um, and the buffer holds 132 devices. The blocks together
       hold 1,009 devices (core 685, bank 146, buffer 132, replica 25, bias
       21) and the macro 1,034. The function and blocker transients take a
       40 ps step and the start-up run a 10 ns step, each checked at tt
       against the shorter step. A clean-clone CI run of this design
       took 13.0 min on 8 cores and 79 CPU minutes.
     - device count of each extraction and CI time per configuration in
       the README; ss_cold loop run and ff_cold function run timed on the
       full extraction (design notes, section 1.8)
   * - R31
     - A logic cell on the bank pins leaves the switch gates off RF
       ground: 38.8 deg at ss_hot.
     - serious
     - Local two-inverter driver, 1.7 pF MIM per 150 um switch unit.
     - buf_1 on every bench pin; macro rows at ss, 1.89 V, -20 C
   * - R32
     - Fast devices, low R and C, 85 C: more bank switches on at the low
       MIM corner load rfin with their gates; NF 5.88 dB.
     - serious
     - Switch units of 150 um, CG trim 0.55 um.
     - nf_full_ff_hot row
