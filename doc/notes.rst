.. ---------------------------------------------------------------------------
.. notes.rst    design failures of leerx, with cause and fix
.. ---------------------------------------------------------------------------

==================
leerx design notes
==================

1 Design failures
=================

Each failure met while building the first circuit is listed below with its
cause and fix, block by block. Its figures come from runs of the schematic
netlists, in the block benches or with ``signoff sim`` on the benches of
``signoff/leerx.toml``, at tt unless a corner is named.

1.1 Notch bank
--------------

**Switch too wide for one device.** A single 1520 um switch (nf 304) gave
"could not find a valid modelname". The nfet_01v8 bins stop near 1010 um of
total width, so each binary switch is a 190 um unit repeated with mult 1, 2,
4 and 8.

**pi undefined in parameters.** signoff runs ngspice in its hsa
compatibility mode, where ``pi`` is not defined in ``.param`` expressions.
The choke's series resistance failed to evaluate. The board file writes
2 pi as a number.

**Code loop lost its results.** A vector made by ``let`` inside the code loop
of the notch bench vanished when the next ``ac`` opened a new plot. Each
result is now copied into a ``set`` variable right after its ``meas``.

**Code 0 close to 940 MHz.** With the fixed part sized for 6.1 pF at code 0,
the highest centre at ss_hot is 948.7 MHz, 8.7 MHz above the limit. That
still meets the 5 MHz target, so the span of 6.1 to 10.0 pF is kept.

1.2 Buffer, replica and bias
----------------------------

**No gate headroom with standard devices.** nfet_01v8 and pfet_01v8 at
L = 0.15 um have Vth near 0.7 V from the reverse short-channel effect. At
1.3 mA the follower nfet needed Vgs of 0.71 to 0.77 V even at W = 200 um, which
put vgn 50 to 80 mV under vdd at ss_cold. The follower pair and replica use
the low-Vt devices, and vgn then sits 0.21 V under vdd.

**Replica loop had no port on it.** The replica loop closes inside its cell,
so a bench could not open it. A 1.1 kohm res_high_po (RSENSE) is placed
between the mid node and the OTA input, and the replica bench inserts its
probe across it by hierarchical node names.

**Start-up pfet failed the model check.** The weak start-up pfet at
0.42/20 um failed BSIM4 parameter checking at ss (negative Pclm), which ends
the run. It is 0.42/8 um now.

**OTA tail out of saturation at ss_cold.** The standard-Vt input pair needed
too much Vgs. The pair is low-Vt, with a wider tail.

**Buffer Ro of 31 ohm at 1.3 mA.** Cgs feeds the output back into the
100 ohm source of outn, so the gate moves about half as much as the output
at 915 MHz. Ro with an ideal drive is 24 ohm. The buffer runs at about
1.57 mA at tt to bring Ro under 30 ohm. Ro still reaches 32 to 34 ohm at
the ss corners.

**Loop-off state still drove the branch.** With 1 um switches on the
buffer gates, the 6 and 10 pF coupling capacitors still moved the gates at
RF, and with loop_en low the buffer output followed outn at about half
amplitude. The switches are 100 um (nfet) and 200 um (pfet), well below the
coupling reactance.

**Constant-gm core in triode.** 8/2 um pfets sat at Vsg of 1.39 V and left
MN2 in triode. The pfets are 40/2 um, MN1 is 2/2 um and the resistor was
trimmed.

**Plain ngspice differs from the sign-off runs.** signoff's start-up file
sets ``ngbehavior=hsa``. Without it a four-finger device carried 12 % more
current than four single fingers. Every block is tuned under hsa.

1.3 Core
--------

**Single mirror made the CG path non-inverting.** The first CG mirrored its
nfet current 1:N into the CG TIA, which flips the sign. A 1:1 pfet mirror
followed by an N-times nfet mirror put the inversion back.

**Mirror ratios far off.** ngspice picks the sky130 bin from the total width,
so total widths of 5 to 7 um at L = 0.15 um gave a negative u0 or about a
sixth of the expected current. Ratios are set with copies of one device.

**Slice halves did not track over corners.** The nfet diode and the pfet
mirror of the slice bias sat in different bins and at different Vds, and
1.4 mA reached the CS TIA at ss_cold. The slice gates are biased from
cascoded replicas of one slice finger.

**Mirror noise dominated the NF.** With the loop closed the NF was 16.2 dB
at tt. The 1:8 double mirror's noise is multiplied and never reaches rfin,
so it is never cancelled, and its 1.2 um devices added flicker noise at
915 MHz. The CG drains now drive the CG TIA directly, and the CG nfet is
L = 0.3 um at 0.85 mA.

**CG gates not held at RF.** A 0.45 pF decoupling capacitor is 390 ohm at
915 MHz, so the CG gate followed rfin. The gate capacitors are 3.2 pF.

**TIAs starved at ss_cold.** The two thresholds of a self-biased inverter
take 1.5 V of the 1.71 V supply, and each TIA fell from 1.6 to 0.34 mA. The
forward path then lagged 48 deg and S11 rose to -8.5 dB. The TIA pfet is now
a current source mirrored from the constant-gm current ibcg, AC-coupled to
the input so the inverter keeps its gm. The higher output level then left
the full-range switch off at ss_cold, so that switch is a low-Vt nfet.

**Loop margin lost at high CG gain.** A CG gain that gave g a of 7.8 crossed
unity again at 1.73 GHz with 15.7 deg and a negative Re(Zin). A 235 ohm
res_high_po in series with the CG TIA feedback holds g a near 4 at tt.

**Loop margin lost in the extraction.** With the core extracted, the loop
margin at ss_hot fell from 56.6 deg on the schematic (``signoff sim`` of the
loop bench with ``--schematic``) to 44.9 deg (first whole sign-off run on the
extraction), against the 3 deg that the plan allowed the extraction. The
operating point did not move (supply current 13.20 mA extracted against
13.13 mA on the schematic, an operating point of the port deck at tt), but
g a rose from 3.89 to 4.13 at tt and its lag from 23 to 30 deg (reject
bench at tt, both netlists). The grounded wiring on rfin,
tincs, tincg and outn is only 21 to 40 fF each, so most of the change is
taken to come from the drawn devices' own junction and overlap capacitance,
which the schematic estimates from formulas. That split was not measured.
The CG trim resistor was cut from 0.8 to 0.6 um, which gives 51.1 deg at
ss_hot with the core extracted and every other met row still met.

**CG pfet starved in the schematic.** The CG pfet's source feed R1 was one
instance of the kit's fixed-width resistor res_high_po_0p35 with m = 48,
and ngspice ignores m on that wrapper, so the schematic held one strip
where the layout draws 48. The pfet then carried about the replica's
current, a 48th of its share, and the tia bench at tt read a CG path gain of
2.58 on the schematic against 4.12 extracted. LVS matched, because netgen
merges parallel devices. R1 is now a vector instance of 48 resistors. With
it the schematic reads 3.94 (tia bench at tt) and a loop margin of 62.4 deg
at ss_hot (``signoff sim`` of the loop bench with ``--schematic``), so the
56.6 deg quoted above came from the starved pfet, and the extraction costs
11.3 deg at ss_hot.

**Where the extraction's margin goes.** The loop bench of the whole run at
ss_hot (51.1 deg) was rerun in ngspice on copies of its extracted netlist
with groups of the 624 wiring capacitors removed. This is a study on copies,
not a netlist of the product. The least margin became the following.

.. list-table::
   :header-rows: 1

   * - Wiring capacitors removed
     - Margin at ss_hot (deg)
   * - none
     - 51.1
   * - all
     - 64.2
   * - every one on tincg, fbcg, fbcgr and the CG TIA's pfet gate (43)
     - 66.7
   * - tincg to the CG pfet source, rfin and tincs (35 fF)
     - 56.0
   * - tincg to the supplies, ibcg and the CG bias, and the fbcg side (43 fF)
     - 55.3
   * - the CG TIA's pfet gate (9)
     - 52.2
   * - rfin (10)
     - 52.1
   * - outn and the CG TIA's switch node (20)
     - 48.4

Most of the cost is the wiring on tincg, the CG TIA's input, which runs
from the CG at the rfin edge through the channel to the TIAs on the far side,
on a bus at 0.8 um pitch beside tincs and outn. outn's own wiring, mostly
30 fF to the switch node of R2, adds margin. A shorter tincg route with
room on both sides is the first change for the next drawing of the core.

1.4 Board
---------

**Choke tuned the input to the wrong code.** With a 22 nH choke the code
chosen for the least \|S11\| left the notch off resonance at 915 MHz. The
loop then returned the CG noise in quadrature, and the NF stayed near 7.4 dB
at tt. A 6 nH choke moves the chosen code to the tank's resonance and gives
4.6 dB at tt.

1.5 Benches
-----------

**Two-point linear sweep.** ``ac lin 2 915meg 1015meg`` returns only the
first point in ngspice 45. The reject bench runs ``ac lin 3 815meg 1015meg``.

**Search results lost between analyses.** Vectors made by ``let`` belong to
the plot of the analysis that ran last, so a loop over bank codes lost its
best value at the next ``ac``. The search keeps its vectors in the
``const`` plot, which every analysis can read. A vector can only be given a
new value there, not created, so the loop bench creates its own first.

**TIA bench loaded by a capacitor.** The first TIA bench loaded outn with an
ideal 0.6 pF for the loop buffer. The real buffer input is 0.44 pF with a
negative conductance at 915 MHz, so the bench read more CG lag than the
circuit has. The bench now loads outn with the buffer, replica and bias
cells, the buffer output ending in Cdc and the 330 ohm in-band branch.

**Upper crossing from the voltage ratio.** The loop bench first placed the
upper crossing from the voltage-injection ratio alone. Near 2.5 GHz that
ratio read 1.05 where the full loop gain was 0.28, because the buffer input
is no high-impedance node there. The crossing now comes from the full
Tian loop gain, with the first injection's plot named through
``$curplot``.

**Start-up passed a dead circuit.** The settle measure compared each node
with its own final value, so a reference that never started read as settled
at once. The deck now finds the working operating point with ``.nodeset`` on
the reference and measures against it, within 10 mV for nodes and 1 % for
the supply and CG bias currents. The CG current is the current of a 0 V
source in the choke return. With the start-up kick removed, the run fails.

**Reflection phases set at one crossing.** The eight line delays were set
from the upper crossing only. They are now set at every unity crossing of
the matched source, 1 + 8 sources for each crossing.

**Blocker run too long on the extracted core.** A 300 ns run at a 10 ps
step took 17 min a run at each corner. The bench now runs 250 ns at a 20 ps
step and measures over 50 to 250 ns, which holds whole periods of both
tones. ``signoff sim`` of the blocker bench at tt on the extracted core read
a gain change of 0.096 dB before and 0.100 dB after.

**Operating points slow at ff_cold.** At ff_cold gmin stepping failed on
every bank code, and only source stepping converged. On the extracted core
each such point took seconds, and the ac, noise, reject and loop runs took
8 to 19 min. Both configurations set ``gminsteps=0``, so ngspice goes to
source stepping at once. The first three codes of the ac bench's bank
search at ff_cold, rerun in ngspice from its run folder on the extraction,
took 24 s before and 7 s after, with the same least \|S11\|.

1.6 Layout and extraction
-------------------------

**Generators draw at the cell origin.** The kit's device procedures draw at
the origin of the edit cell, not at the box. Each device is drawn in a
scratch cell, placed, and flattened into the cell being built.

**Resistors lost from the extraction.** Loading the full DRC style before
``extract`` in the same Magic run dropped every res_high_po device from
the netlist. The layout script runs neither, and signoff extracts and
checks the GDS in Magic runs of its own.

**Magic crash after a deleted scratch cell.** Deleting a scratch cell after
``flatten -doinplace`` made a later ``drc check`` in the same run crash.
The TIA part of the script keeps its scratch cells until Magic exits.

**Slice pitch.** Each slice's cascode capacitor has a plate of its own, which
must stay 1.34 um from the next slice's (capm.11). The slice pitch is
13.0 um.

**Core pins open.** The first core had its vdd and vss pins beside the ends
of their metal3 tracks, and LVS reported the front block's supplies as
separate nets. The pins now sit on the tracks. A later run reloaded an old
``leerx_core.mag`` with its old labels, so ``make layout`` starts in an
empty folder.

**Run times with the extraction.** The extracted core holds 685 devices,
one for each finger and strip. In the first whole run on it, with
eight runs sharing the eight cores, the ss_cold blocker run took 1009 s and
the ss_cold loop run 194 s. The whole run took 31.8 min.

1.7 Model
---------

**Follower distortion counted twice.** The first buffer model gave gm and
Ro a cubic term each, both fitted from the buffer's block runs. Together they
counted the follower's gate-source distortion twice, and the model's IIP3 at
tt came out near 0 dBm. The buffer now has one cubic term on its gate-source
voltage, v_in - beta v_out, which reduces to the gm form with the output
shorted and to the Ro form with the input shorted. The fit checks that the
two measured coefficients agree with that form within 25 % (1 to 4 % over
the corners in the model bench's runs).

**Ro knob past unity gain.** Scaling the buffer's output conductance alone
took the follower's voltage gain to 1.8. ``ro_scale`` now scales Ro at a
fixed voltage gain, as the Thevenin buffer of the loop analysis does.

**Loop-off buffer output floating.** With loop_en low the buffer output is
held only by leakage, and ngspice found it at 0.95 or 0.22 V at ff_cold,
depending on the order of the runs. The first ff_cold fit failed on it. The
buffer block deck now finds the leakage balance with a DC sweep and holds the
node there through 1 Gohm. The reject bench on the transistors lands on the
same 0.218 V.

**Input admittance loaded by outn.** Loading outn with the loop-off buffer
input moved the core's input admittance by 13 % in the core block runs, so
the core has a reverse term from outn to rfin. The model bench prints its
share at every corner.

**Two-tone levels.** Above -30 dBm a tone, higher-order terms show in the
model's IM3. The IIP3 deck uses -35 and -30 dBm, and reads the tones from 40
to 80 ns, because switching the tones on rings the loop near 915 MHz.

**Held g a target.** The frontier's held rows aimed at the model's g a at
tt written into the code, which a change of the core would leave stale.
``make frontier`` now runs the model_ga bench at tt first and hands its g a
to every corner with ``--at ga_tt``. A corner run without it fails, and the
gather fails unless every corner ran with one target that matches the tt
corner's own g a within 0.5 %. The gather reports the held rows apart from
those with g a as built, and only the as-built figures count, since the
circuit does not hold g a over the corners.

**Forward-lag knob.** ``cg_pole_scale`` moves every pole and the zero of
the fitted CG path up by its value and rescales the CG gm so that g a at
915 MHz stays as fitted. The frontier runs it at 1.5 and 2 along g a at the
built point and at one other setting, to show what a faster forward path
would buy at equal g a. The reject bench picks its bank code anew at each
setting, and at the low end of g a the faster path moves it from 8 to 7,
which gives less rejection, so each line is read along g a rather than
point by point.

**Planted fault on the model.** The fault must be a slip read by the fit
that moves a row of the model at every corner. Each slip below was run with
``signoff sim`` of the model bench on a copy of the project (the loop's gain
in B1dB at tt, ss_hot, ss_cold and ff_cold, against the 3 dB floor, unless
stated). None moves the row at every corner with a fit that holds, so the
planted fault is the first of the list, caught at three corners.

1. Replica sink MBS at 5 um in place of 15 um: 2.5, 2.5, -3.5 and 3.2 dB.
2. Replica sink at 1.5 um, or the replica diode MBD ten times wider: 2.2 and
   1.6 dB at tt, 1.1 and 0.8 dB at ff_cold. At ss_hot and ss_cold the fit
   refuses the follower (its two cubic terms 30 % apart), and signoff does
   not count a row without a value as a catch.
3. Replica sink 4 or 5 um long: 3.4, 3.2, -1.2 and 3.9 dB, and 2.7, 2.6,
   -2.4 and 3.4 dB.
4. The bank's fixed capacitor at a quarter: 3.0, 3.4, 2.8 and 1.8 dB.
5. The buffer's nfet follower at a tenth of its width: 3.7 and 3.3 dB at tt
   and ff_cold, 0.2 dB at ss_cold, and the fit refuses the loop-off buffer
   at ss_hot.
6. The pfet follower's coupling capacitor at a hundredth: 4.3 dB at tt.
7. In the bias, the cascode and slice currents at a tenth and ten times
   (tt only, before the loop row was added): B1dB on the model -4.1 to
   1.3 dBm, against -4.2 dBm as built, because the gain falls. The CG
   current at a tenth or ten times, and the replica's reference divider at
   a tenth, make the fit refuse the block at tt.

1.8 Drawn blocks and the macro
------------------------------

**Procedures named after Magic commands.** In the namespace of the drawing
primitives, a procedure named like a Magic command (``box``, ``label``)
shadows it, and a call meant for Magic ran the procedure instead. Magic's
commands also fail, with an empty message, when named with a leading
``::``. The primitives use names that Magic does not (``draw::area``,
``draw::netlabel``), and the core's script renamed its ``get`` and
``port`` procedures.

**Via pads at finger pitch.** The shared via stack's 0.38 um pads on the
slice and CG gate bars came 0.13 um from the finger strips and stood out of
0.3 um bars (metal1 spacing, metal2 notches). The core's finger rows use
a via1 with 0.26 by 0.32 pads, as before, and two links were widened to
0.4 um.

**CG TIA input wiring.** The CG output bar ran 42 um under the bottom plate
of the pbias capacitor, and the bias bus ran 0.4 um from tincg. The bar now
crosses the capacitor on 0.3 um metal4, the bus moved two tracks down and
the channel track narrowed to 0.3 um. tincg's wiring fell from 87 to 75 fF
and the loop margin at ss_hot rose from 48.1 to 49.5 deg (loop bench,
core extracted, other blocks schematic).

**Follower gate resistance.** The buffer's nfet follower was first drawn
as 32 fingers of 10 um to halve its devices. At L = 0.15 um the kit
contacts each gate at one end only, so that gave about 33 ohm of gate
resistance, which a capacitance-only extraction does not show. The loop
bench at ss_hot on the schematic with that resistance in series with the
gate read 57.1 deg, against 60.0 deg without it and 59.2 deg with 8 ohm.
The follower is back to 64 fingers of 5 um (about 8 ohm), and the replica
diode to two fingers of 5 um.

**Gate nodes of the buffer.** With the buffer and replica extracted, the
rejection at ss_hot fell from 5.13 to 4.60 dB. Schematic runs with the
extracted wire loads added one at a time put 0.43 dB and 7 deg of g a phase
on the 70 fF that gn and gp each carry to vss; moving the MIM bottom
plates from the gates to the input did not recover it.

**Replica sense resistor.** At 0.5 um the generator left a 0.01 um piece of
poly under the width rule. RSENSE is 0.52 um in both views.

**Buffer and replica shorts.** The top plate of the replica's CC crossed
the kit's bottom-plate strip on metal4 (vgn to vss), and two drain risers
shared one x (da to vgp). Both were moved. The deep n-well ring's side
strips stopped 0.1 um short of the top and bottom strips, and the ring's
metal1 was narrower than the via placed on it. Both were mended.

**Bank switch strips.** Metal2 over the whole length of the 47.5 um switch
strips put 391 fF between rfin and sw3, in series with every off unit. The
metal2 now covers only the last micron at the exit end (235 fF).

**Code 0 below 940 MHz.** The fixed part as 15 units of the bank's MIM unit
kept its schematic capacitance, but the extracted bank centred code 0 at
909.5 MHz at ss_hot. Each switch unit adds about 29 fF of source-drain metal
coupling, and the MIM top-plate fringe puts 247 fF between rfin and tka.
With 13 units code 0 centres at 960.5 MHz at ss_hot and code 15 at
843.0 MHz at ff_cold (bank sign-off run).

**Bank NF cost.** With the bank extracted, the NF at ss_hot rose from 5.21
to 5.39 dB at the same bank code, and to 5.30 dB with every block extracted.
The cause is not found. The 16 mismatch samples at ss_hot, a record outside
CI, then reached 5.501 dB in the full range (sample 4), 0.001 dB over the
limit that the specification holds at tt, where the samples read at most
5.10 dB. With the bank's gates held at RF ground they reach 5.493 dB
(section 1.9).

**Bias drops.** Metal2 drops of different nets met at the ends of the bias
rows. The bias script now stops where two would touch, and moves a gate tap
off centre where needed.

**Device probes in the replica bench.** The replica bench read device
currents and Vdsat through ``@m`` probes, which a flat extraction does not
have, so the run failed once the blocks were drawn. Currents are now read
on 0 V sources, headroom as a node-voltage difference against the Vdsat of
a one-finger copy in the bench at the same terminal voltages, and the bias
pair's headroom from its labelled nodes.

**Cdc bottom plates on metal3.** The first Cdc joined the bottom plates of
its twelve columns on metal3 below the array. Metal3 that is not a bottom
plate must stay 1.34 um from the cap layer (capm.11, capm.2b), so the
joins failed DRC. The kit brings each column's bottom plates up to a metal4
strip, and these strips now run down to one metal4 bus.

**Metal5 crossings in the macro.** outp and outn first crossed the buffer
on 0.5 um metal5 (width 1.6 um), and the bank's vdd rise in the channel
would have crossed rfin's metal5. outp and outn are 1.6 um wide, and rfin
drops to metal4 across the channel.

**Wire loads in the macro's schematic.** The estimated loads on bout and
the branch node in ``leerx.spice`` are ideal capacitors, which the macro's
LVS refuses. The macro is checked against ``leerx.spice`` without them, and
their values now come from the macro's extraction (0.61 pF on bout, 87 fF
on the branch node, against the estimates of 0.72 pF and 60 fF).

**Run times with every block extracted.** The five blocks hold 963
devices in their extractions, against 685 for the core alone. On that
netlist one ss_cold loop run took 147 s and one ff_cold function run 998 s
at its 10 ps step, with other runs sharing the cores. The first run of every
configuration took 44.6 min and 215 CPU minutes for ``signoff/leerx.toml``
alone, with the blocker runs near 13.5 min each at a 20 ps step and the
start-up runs near 5 min at a 2 ns step. The steps were then lengthened and
each checked at tt with ``signoff sim``. At 40 ps the blocker's gain change
read 0.0828 dB against 0.0840 dB, in 353 s against 812 s. The function
gain read 19.624 dB at 10 ps, 19.608 dB at 20 ps in 697 s against 1321 s,
and 19.543 dB at 40 ps in 461 s. At 10 ns the start-up settled in 2.043 us
against 2.045 us with the same powers, in 67 s against 275 s. The blocker
and function runs now take a 40 ps step and the start-up run a 10 ns step.
A clean-clone CI run with the function at 20 ps took 32.6 min on 8 cores
and 186 CPU minutes. The 40 ps step, and every core for the whole circuit's
configuration beside the two of the block configurations, brought it to
26.4 min and 176 CPU minutes, and a later clean-clone run of the same
design took 24.0 min and 162 CPU minutes.

**Planted faults behind drawn blocks.** Once the bank and replica are
simulated from their extractions, a patch to their schematics changes
nothing that runs. The bank fault is now the same slip made in the layout
script, and the replica fault sizes the sink at 5 um in both views, so the
replica's LVS still matches.

1.9 Control pins
----------------

**Bank switch gates on the pins.** The bank's switch gates hung straight on
bank3 to bank0, and every bench drove those pins from ideal 0 V sources. An
on switch puts its gate capacitance between rfin and its gate (0.29 pF for
each 190 um unit at tt, 0.17 pF when off, from a one-device ac run of the
schematic unit on the kit's models, not kept as a bench), so a logic cell's
output resistance in series took part of it off the input node, and a
reflected source found a crossing with less than 45 deg. With every control
pin on a sky130_fd_sc_hd__buf_1 (``benches/pins.cir``) and the bank as it
was, the loop bench at ss_hot read 38.8 deg in both ranges, with four
crossings of the matched source from 573 to 1421 MHz, and the ac bench at tt
chose code 9 with a worst in-band S11 of -13.7 dB and 18.95 dB of gain
(``signoff sim``, every block extracted).

**Fix.** Each pin now drives a local driver of two minimum inverters, whose
output is the switch gate line, and each gate line carries MIM decoupling
to vss beside its switch. The decoupling sits in series with the gate
capacitance, so the input node still loses Cg/(1 + Cd/Cg) of it, and some
margin with it. Trials with ideal decoupling on the extracted blocks sized
it before the drawing. The whole circuit's figures come from the loop bench
of ``signoff/leerx.toml`` with the extracted bank wrapped in the driver and
the capacitor, and the macro's from the extracted macro with both at its
pins. The last row is the last clean-clone CI run before the change.

.. list-table::
   :header-rows: 1

   * - Decoupling per 190 um unit
     - Whole circuit, ss_hot (deg)
     - Macro, ss_hot (deg)
     - Macro, ss, 1.89 V, -20 C (deg)
   * - none (driver alone)
     - 39.3
     - not run
     - not run
   * - 0.85 pF
     - not run
     - 47.9
     - 45.2
   * - 1.25 pF
     - 51.1
     - 48.8
     - 46.1
   * - 2.0 pF
     - not run
     - 49.7
     - 47.0
   * - 2.5 pF
     - 52.4
     - not run
     - not run
   * - ideal pin sources, no driver
     - 53.6
     - 51.1
     - not run

Two 14 by 30 um units per switch unit (1.7 pF, about six times the gate of
an on unit) were drawn: 16, 8, 4 and 2 units for bits 3 to 0 in four rows
below the switches, each bit's top plates joined to the riser beside its
switch, so that the gates' RF current takes short, wide metal and never the
long line to the driver. With kit MIMs in place of the ideal capacitor the
macro read 49.6 deg at ss_hot.

**Built.** The clean-clone CI run of the built bank reads 52.0 deg at
ss_hot on the whole circuit (53.6 deg before, with ideal pin sources),
49.7 deg on the macro (51.1 deg before), and 47.0 and 47.7 deg on the
macro at ss, 1.89 V, -20 C with high R and C in the two ranges, the project
rows that keep this case. The worst in-band S11 is -15.4 dB (ss_hot, against
-15.3 dB at tt before), the NF at ss_hot 5.17 dB (5.30 dB), and code 0 centres
at 961.2 MHz at ss_hot (960.5 MHz). Every met row stays met at every
corner. The 16 mismatch samples at ss_hot, a record outside CI, reach
5.493 dB in the full range, every one within 5.5 dB. The bank grew from
16,124 to 35,440 um2 and from 100 to 146 extracted devices, and the macro
from 620.2 by 306.8 to 626.0 by 363.5 um. The ac bench at tt with the bank
pins driven through 1 kohm from ideal levels, in place of buf_1, printed
the same figures to the last digit.

**Operating points with drivers on the pins.** Newton's first guess leaves
each buf_1 output low. With lp low, and at ff_cold with any driver on
loop_en or a bank pin, every operating point of the whole circuit then
failed Newton and fell back to source stepping. A whole ``make signoff``
in the working tree took 34.6 min and 208 CPU minutes, the ac bench at tt 61 s
against 30 s with ideal pins, and at ff_cold 78 s against 29 s. Nodesets of
0 V on lp and of vdd on loop_en and bank3 to bank0 let Newton converge at
once, in both states of each pin. The ac bench then reads the same loop-on
figures within 1e-4 dB, at tt in 35 s with no source stepping and at
ff_cold with source stepping only at its two loop-off points. With the loop
off both buffer followers are cut off, so only leakage sets the DC level of
bout, and the loop-off points at ff_cold still step. There the loop-off S11
moved by 0.15 dB with the nodesets, and the full-range rejection from 4.05
to 4.15 dB, while the low-power rejection stayed at 4.05 dB. In the run in
which every point stepped, the two ranges agreed within 0.002 dB.

**Macro shorts and spacing.** The bank's vdd rise in the channel crossed
rfin's metal5 once the bank was wider (an LVS short of vdd and rfin), so it
rises 13 um right of the pin. The macro's via stacks on the bank pins came
within 1.34 um of the decoupling's bottom plates (capm.11, capm.2b), so the
pins sit 2 um under the array.

**Run time.** With the drivers, the decoupling and the two project rows,
a clean-clone CI run took 24.0 min on 8 cores and 150 CPU minutes, the
whole circuit's configuration 19.1 min of it. An earlier one, before the
notch benches took the bank pins' guesses, took 22.6 min and 140 CPU
minutes, and a later one, after a change to documents and comments alone,
25.7 min and 158 CPU minutes. All three gave the same figures in every
row.

1.10 NF with fast devices at 85 C
---------------------------------

**Fault.** The locked corners run fast devices only cold. With ff devices
and low R and C at 85 C, the full-range NF read 5.88 dB at 1.71 V and
5.75 dB at 1.89 V against 5.5 dB (``signoff sim`` of the noise bench, every
block extracted, design of section 1.9). The corner crossings had not run
the noise bench. The project row
``nf_full_ff_hot`` now holds the full-range NF at ff, 85 C, low R and C,
at both supplies, and the crossings run the noise bench too.

**Cause.** A split of the .noise contributions by device put most of the
rise in the CG path: the CG input nfet's share of F - 1 rose from 0.29 at tt
to 0.43, and that of its TIA's feedback and trim from 0.28 to 0.42
(schematic, least-\|S11\| code at each corner). The corner
was then taken apart on the schematic at ff, 1.71 V and 85 C, by giving the
res_high_po devices or the MIMs of one block their typical values (copies of
the kit's models with the corner terms fixed, in scratch decks not kept).

.. list-table::
   :header-rows: 1

   * - Typical values given to
     - Code
     - NF (dB)
   * - nothing (ff, low R and C)
     - 12
     - 5.93
   * - every res_high_po of every block
     - 12
     - 5.93
   * - the bias block's resistors alone
     - 12
     - 6.34
   * - the MIMs of the bank
     - 9
     - 5.49
   * - the MIMs of any one other block
     - 12
     - 5.91 to 5.93
   * - every MIM
     - 9
     - 5.44

So the cause is the low MIM corner acting through the bank, not the
resistors. An on switch unit puts its gate capacitance on rfin (0.29 pF
for a 190 um unit at tt, 0.23 pF for 150 um, one-device ac run of the kit's
models, not kept as a bench), in series with its 1.7 pF of decoupling. With
the units 12 % smaller, the code of least \|S11\| turns about three more
units on, each adding about 0.25 pF on rfin through its decoupling, which
the 6 nH choke does not tune out. The CG's noise current then splits
differently between rfin and its TIA, and the cancellation at the output
falls off: at the NF-best codes the CG cell's transistors held 0.43 of
F - 1 with the low MIMs (code 13) against 0.21 with typical ones (code 10),
and the NF read 5.80 against 5.31 dB. With the switches' junction areas set
to zero the two read 5.15 and 4.90 dB. The switch width
sets how much rfin moves with the code: at 95, 130, 190 and 250 um a unit
the schematic read 4.92, 5.01, 5.93 and 7.48 dB at this corner.

**Fix.** The gate capacitance on rfin also holds the loop's gain down near
the band, so narrower switches cost loop margin, and the CG trim buys it
back. Each step was run with ``signoff sim`` of the noise, loop and reject
benches, every block extracted. The NF is the full range at ff, 1.71 V,
85 C, low R and C, the margin the least at ss_hot and the rejection the
full range at ff_cold. The margin and rejection of the first row are those
of the clean-clone CI run of that design, not rerun.

.. list-table::
   :header-rows: 1

   * - Switch unit, CG trim
     - NF (dB)
     - NF at tt (dB)
     - Margin (deg)
     - Rejection (dB)
   * - 190 um, 0.85 um (design of section 1.9)
     - 5.88
     - 4.70
     - 52.0
     - 4.15
   * - 120 um, 0.85 um
     - 4.91
     - 4.14
     - 37.5
     - 5.82
   * - 120 um, 0.85 um, 1 pF fixed on rfin (``cin_extra``)
     - 5.28
     - 4.46
     - 43.8
     - not run
   * - 120 um, 0.7 um
     - not run
     - not run
     - 40.6
     - 5.67
   * - 120 um, 0.55 um
     - not run
     - not run
     - 44.1
     - 5.51
   * - 150 um, 0.85 um
     - 5.20
     - 4.26
     - 43.0
     - 5.04
   * - 150 um, 0.55 um (built)
     - 5.23
     - 4.31
     - 50.8
     - 4.77
   * - 150 um, 0.5 um
     - 5.24
     - 4.32
     - 51.8
     - 4.73
   * - 150 um, 0.45 um, below the kit's 0.5 um
     - 5.24
     - 4.41
     - 53.4
     - 4.68
   * - 140 um, 0.5 um
     - 5.16
     - 4.27
     - 49.6
     - 4.80
   * - 170 um, 0.7 um
     - 5.43
     - 4.52
     - 52.2
     - 4.19
   * - 170 um, 0.6 um
     - 5.43
     - 4.52
     - 54.3
     - 4.11
   * - 190 um, 0.85 um, 5 nH choke
     - 5.31
     - 4.42
     - 48.8
     - 4.93

The trim at 0.5 um, the kit's shortest, left a 10 nm sliver of the
resistor body that Magic's DRC flags (P+ poly.1a), so it is 0.55 um
(206 ohm at tt). A smaller choke also lowers the NF, but it retunes the
input for one code and leaves rfin moving with the code, so the bank was
changed instead.

These steps make one attempt on the row, and it met the row.

**Built.** Switch units of 150 um (four fingers of 37.5 um, the bank's
outline unchanged) and the CG trim at 0.55 um. The clean-clone CI run of
this design, every block extracted, reads a full-range NF of 5.23 dB at
ff, 1.71 V, 85 C and 5.09 dB at 1.89 V, 4.31 dB at tt (the 4.5 dB stretch
row is now met) and 4.99 dB at ss_hot (5.17 dB before). The least loop
margin is 50.8 deg at ss_hot (52.0 before), and 46.5 and 47.2 deg on the
macro at ss, 1.89 V, -20 C (47.0 and 47.7 before). The worst in-band S11
rose from -15.4 to -13.3 dB (ss_hot), and the rejection rose to 4.77 dB
full range and 4.64 dB low power at ff_cold (4.15 and 4.05 before). Code 0
centres at 978.3 MHz at ss_hot (961.2 before), and code 15 at 843.0 MHz at
ff_cold as before. Every met row stays met at every corner. g a is 3.66 at
tt and 4.10 at ss_hot. The bank's wiring fell from 2,654 to 2,539 fF.
``signoff sim`` of the noise bench at the seven remaining combinations of
tt, ss (high R and C) and ff (low R and C) with 1.71 or 1.89 V and -20 or
85 C, from a configuration outside the project that includes
``signoff/leerx.toml``, not kept, read 3.66 to 4.97 dB full range, the
worst tt at 1.71 V and 85 C. The corner crossings, which now run the noise
bench, read 5.73 dB full range with slow devices and low R and C at 1.71 V
and 85 C against 5.5 dB; the locked corners pair slow devices with high R
and C, so that crossing stays a record. The 16 mismatch samples at
ss_hot read at most 5.26 dB full range (``make nf-mismatch-ss-hot``).

**Run time.** That CI run took 13.0 min on 8 cores and 79 CPU minutes, the
whole circuit's configuration 10.3 min of it, against 25.7 min and 158 CPU
minutes for the design of section 1.9. A whole ``make signoff`` in the
working tree before it gave the same values in every configuration. The
cause of the shorter time was not looked into: the two designs were not run
on the same machine on the same day.

2 Rows still open
=================

2.1 Input NF
------------

The NF rows (5.5 dB full range, 7.5 dB low power) took four attempts, each
run with the noise bench at tt unless stated.

1. First circuit, 1:8 double mirror in the CG path: 16.1 dB full range,
   16.2 dB low power.
2. Mirrorless CG, its current and length swept (0.2 to 1.2 mA, L = 0.15
   and 0.3 um): 8.4 to 10.4 dB. The chosen 0.85 mA at L = 0.3 um with the
   constant-gm TIA bias gave 7.4 dB full range and 8.0 dB low power.
3. Bank code forced one or two codes above the least-\|S11\| code: 6.8 to
   7.1 dB, at an S11 of -11.4 dB. This showed that the tank was off
   resonance at the chosen code.
4. Choke cut from 22 to 6 nH, and the CG trim resistor to 235 ohm: 4.6 dB
   full range and 6.0 dB low power at tt, and at most 5.0 and 6.6 dB over
   the four corners. Both rows are met.

2.2 Rejection
-------------

The rejection row (7 dB in both ranges) is measured against the IP's own
loop-off state, in which the buffer gates are held at the rails. The coil
and bank stay joined to rfin then, and with the capacitance on tka they
leave a large susceptance at rfin near 1 GHz (7 + j28 mS at 1015 MHz with
the branch cut open). So the loop-off input voltage at 1015 MHz is about the
incident voltage, not the 1.67 times that a CG-only match of 250 ohm would
give. For 7 dB the loop-on input impedance at 1015 MHz must then fall to
about 13 ohm. With Zb near 65 - j111 ohm at 1015 MHz and 335 ohm in band,
that asks for g a near 9, where the loop margin is gone (15.7 deg at g a of
7.8, attempt 4 below).

1. First circuit, g a 2.9: 1.0 dB at tt.
2. Loop-off switches on the buffer gates widened to 100 and 200 um, so the
   off state no longer drives tka through the gate capacitance: 1.4 dB.
3. Mirrorless CG and constant-gm TIA bias, g a 4.1: 2.7 dB at tt.
4. CG gain raised to g a of 7.8: the loop margin fell to 15.7 deg and
   Re(Zin) went negative, so this point was dropped.
5. 6 nH choke with the tank on resonance at the chosen code, g a 3.9:
   4.9 dB at tt, 4.0 to 5.1 dB over the corners.

With the core drawn and extracted, and the CG trim resistor at 0.6 um
(section 1.3), the whole sign-off run reads 3.81 dB (ff_cold) to 4.88 dB
(ss_hot) full range and 3.81 to 4.89 dB low power. This is a rerun of the
built point, not a new attempt.

6. Frontier on the fitted model (``make frontier``,
   ``results/rejection_frontier.csv``). The model is fitted at tt, ss_hot
   and ff_cold from the block runs with the core extracted, and its least
   loop margin agrees with the loop bench on the transistors within 0.9 deg
   (64.0 against 63.1 deg at tt, 52.0 against 51.1 at ss_hot, 84.0 against
   83.9 at ff_cold, same runs). The map covers 360 settings of g a (0.8 to
   1.8 times), Rser (0.25 to 1.5 times), the buffer's Ro (0.5 to 1.5 times)
   and the core's own share of the in-band conductance (0.5 to 1.5 times),
   each with g a free and held at its tt value over the corners, and each
   against the loop-off state as built and as repaired (R14). No setting
   reaches 7 dB with 45 deg at every corner. The best with 45 deg holds g a
   at 1.2 times its tt value (4.5), cuts Rser to 9.3 ohm and raises Ro by
   half: 5.85, 5.50 and 5.19 dB at 47.8, 49.5 and 46.8 deg (tt, ss_hot,
   ff_cold). With g a free the best is 4.32 dB. Against the repaired loop-off
   state the same setting gives 0.12 to 0.16 dB less, so the repair does not
   help the row. The cheapest setting that reaches 7 dB at every corner
   leaves 23.6 deg of margin (g a held at 1.8 times, about 6.8).

The rows are out of reach of this loop, because g a runs out first. Near the
built point each knob buys rejection at the worst corner at these rates, in
dB per degree of margin: g a 0.037, the core's in-band share 0.029, Rser
0.024 and Ro 0.013. Along the held frontier each step of 0.2 in g a adds 0.5
to 0.6 dB and costs 6 to 12 deg. The margin reaches 45 deg near g a of 4.5,
while 7 dB needs about 7. Rser is at the floor of the map. In 54 single runs
beyond the map, on the same fitted models and not recorded in the CSV,
cutting Rser further to 1.9 ohm added 0.14 dB, and Ro of twice the built
value with more g a reached 5.4 to 6.0 dB at 43 to 49 deg, still at least
1 dB short. The best
figure of the built circuit stays 3.81 dB (ff_cold), and the best of the map
at 45 deg is 5.19 dB. Both rows stay in ``signoff/pending`` with these
figures.

7. Forward-path lag and g a's spread. The map of attempt 6 held the forward
   path's poles as fitted and reached 5.19 dB only with g a held over the
   corners. This attempt measured where the loop's phase goes and what
   spreads g a, then worked on both. It ends below 7 dB, as the rest of
   this section shows.

**Budget before the change.** ``make loop-budget`` splits the loop gain of
the whole run's loop bench into its segments with the core extracted. The
least margin is never at a crossing of the matched source, whose margins are
115 to 180 deg. It sits where a source of reflection 0.5 lifts the loop gain
to unity again near 1.4 to 1.7 GHz. The phases at that crossing are listed
below, in degrees, the CG stage with its TIA being the forward segment times
the break factor of Tian's probe.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossing (MHz)
     - Margin (deg)
     - CG stage and TIA
     - Buffer
     - Branch
     - rfin node
   * - tt
     - 1618
     - 63.1
     - -75
     - -15
     - -41
     - +14
   * - ss_hot
     - 1448
     - 51.1
     - -85
     - -15
     - -43
     - +13
   * - ff_cold
     - 1648
     - 83.9
     - -56
     - -15
     - -38
     - +13

The CG TIA's closed-loop transimpedance, fitted as one second-order section
(``results/ga_factors.csv``), has its poles at 2.13 GHz with a Q of 0.90 at
tt, 1.77 GHz and 0.94 at ss_hot, and 2.60 GHz and 0.86 at ff_cold. So the
crossing that sets the margin lies just under the TIA's own resonance, and
the CG stage spends most of the phase there.

The factors of g a at 915 MHz, as ratios to tt, are the CG TIA's
transimpedance 1.22 and 0.80 (ss_hot, ff_cold), the CG's effective
transconductance 0.94 and 1.05, and the buffer gain within 0.5 %. The
passive corner alone moves the transimpedance by 1.15 and 0.84 at tt, and
sf and fs move g a by only -2.3 and +2.0 %. The spread is therefore the
res_high_po corner acting on the TIA's feedback and trim resistors. The
CG's device gm follows 1/R as the constant-gm bias intends (0.86 and 1.13
of tt), but its effective transconductance at 915 MHz does not, because
the pfet half is coupled through C1 and the TIA peaks below its
resonance (the CG path gain at tt rises from 2.4 at 100 MHz to 3.9 at
915 MHz, schematic).

**Levers.** Each lever was run with ``signoff sim`` of the reject, loop and
ac benches at tt, ss_hot and ff_cold, on the extraction where only sizes
changed and on the schematic otherwise. Because every lever trades margin
for rejection, each was re-trimmed with the CG trim resistor to the same
margin at ss_hot, and its gain is the worst-corner rejection against the
trim curve of the unchanged circuit at that margin.

.. list-table::
   :header-rows: 1

   * - Lever
     - Netlist
     - Rejection at equal margin (dB)
   * - buffer pfet follower at half width (400 um), CP 5 pF, replica scaled
     - extracted
     - +0.18
   * - the same follower at 300 um, CP 3.7 pF
     - schematic
     - +0.30, sink margin 0.09 V at ss_cold
   * - CG TIA nfet at 12 um in place of 24 um, CG TIA alone
     - schematic
     - +0.29 to +0.40
   * - both of the above at 400 um and 12 um
     - schematic
     - +0.45 to +0.51
   * - CG TIA nfet at 16 um, or at L = 0.25 to 0.35 um
     - schematic
     - +0.09 to +0.13
   * - CG TIA nfet at 36 or 48 um, or its pfet at 1.5 times the current
     - schematic
     - -0.10 to -0.38
   * - TIA pfet gate coupling C1 at 10 x 10 or 16 x 16 um
     - schematic
     - +0.17 and +0.08
   * - CG TIA without its always-on R2 switch
     - schematic, and the extraction with the switch removed
     - +0.05 to +0.08 (ss_hot margin 52.1 against 51.1 deg extracted)
   * - capacitor across the whole CG feedback, 30 or 100 fF
     - schematic
     - +0.06 and -0.05
   * - capacitor across the trim, 300 fF, trim re-set
     - schematic
     - +0.07, with more lag at 915 MHz
   * - trim resistor moved to the TIA input
     - schematic
     - none, g a falls to 1.3 to 1.7
   * - input coupling MIMs XCIN and XCIP smaller
     - schematic
     - 0.00
   * - 1 pF less on rfin (``cin_extra``)
     - schematic
     - +0.46, mostly from a different bank code at ff_cold

A capacitor across the CG feedback flattens g a over the corners (2.33,
2.34 and 2.20 at tt, ss_hot and ff_cold with 400 fF, tia bench, schematic)
but adds 40 to 50 deg of lag at 915 MHz, since the transimpedance then
falls with frequency. No lever holds g a within 10 % of tt without such
lag.

**Built.** The buffer's pfet follower is 400 um wide in 2.5 um fingers with
CP at 5 pF and the replica's pfet diode at 12.5 um, and the CG trim is
0.85 um long (240 ohm at tt). The narrower follower loads outn less and
raises the TIA's poles by 2 to 3 %. The whole sign-off run with the core
extracted reads 4.05 dB (ff_cold) to 5.08 dB full range and 4.05 to 5.09 dB
low power, with 48.1 deg of loop margin at ss_hot, and every met row stays
met. g a runs from 3.42 (ff_cold) to 4.58 (ss_hot), 0.85 to 1.14 of its tt
value. The buffer runs at 1.48 mA at tt, its Ro is 30 ohm at tt and 37 ohm
at ss_cold, and the replica's sink keeps 0.117 V at ss_cold. The
out-of-band IIP3 on the model, a stretch row, fell from 3.71 to 2.37 dBm
at ss_cold with the smaller follower. The nfet of the CG TIA is shared with
both CS TIAs in one cell, and the core's script does not draw it at 12 um
without breaking its straps, so that lever stays on the schematic.

**Budget after the change.** The least margin at ss_hot is now 48.1 deg at
1530 MHz, where the CG stage and its TIA lag 86 deg, the buffer 17 deg, the
branch 43 deg, and the rfin node leads 14 deg. The TIA's poles lie at 2.18,
1.82 and 2.65 GHz (tt, ss_hot, ff_cold) with a Q of 0.88, 0.91 and 0.85.

**Frontier after the change.** ``make frontier`` refitted the model at tt,
ss_hot and ff_cold from the changed blocks, with the core extracted. Its
least loop margin agrees with the loop bench within 0.8, 1.4 and 0.3 deg
(62.7 against 61.9 deg at tt, 49.5 against 48.1 at ss_hot, 83.0 against
82.6 at ff_cold), and its rejection with the reject bench within 0.06 dB.
Over the 360 settings of g a, Rser, Ro and the core's in-band share, the best
worst-corner rejection with g a as built is 4.53 dB with 45 deg of margin
(g a 1.2 times, Rser a quarter, Ro and the in-band share 1.5 times) and
4.36 dB with 48 deg. With g a held at its tt value over the corners, which
the circuit does not do and which therefore does not count, it is 5.46 and
5.19 dB. The forward-lag study moves the CG path's fitted poles and zero up
at equal g a. At the best as-built setting, poles 1.5 and 2 times faster
give 4.58 and 5.11 dB with 48 deg, and with g a also pulled within 10 % of
tt at every corner, 5.31 dB. At the built point the same speed-up gives
4.12 dB, because the margin there is held by the loop's other segments.

The rows stay out of reach. The budget puts the least margin just under the
CG TIA's own resonance, where the branch and the buffer already lag 60 deg,
so a faster forward path buys margin only in part, and no lever of the
circuit doubles the TIA's poles within the power left (a 1.5 times larger
TIA current lost 0.38 dB at equal margin). g a's spread follows the
res_high_po corner through the TIA's transimpedance, and holding it within
10 % adds 0.2 dB on the model. Even a forward path twice as fast with g a
held within 10 % stops near 5.3 dB, 1.7 dB short. The best figure of the
built circuit is 4.05 dB (ff_cold), with 48.1 deg of margin. Both rows stay
in ``signoff/pending`` with these figures.

With every block drawn and extracted (clean-clone CI run), the worst
rejection is 3.98 dB (ff_cold) and the least loop margin 53.6 deg (ss_hot).
The extracted wiring of the buffer's gate nodes cost rejection, and the
redrawn core's shorter CG TIA input and the drawn blocks gave margin
(section 1.8). With the bank's switch gates held at RF ground and every pin
driven by a logic cell (section 1.9, clean-clone CI run), the worst
rejection is 4.15 dB full range and 4.05 dB low power, both at ff_cold, with
52.0 deg of margin at ss_hot. This is the built point with the repaired
bank, not a new attempt. The margin above the 48 deg that attempt 7 kept is
not yet traded into rejection: the model frontier's slope of about 0.04 dB a
degree along g a puts that near 0.2 dB, far from the 3 dB missing.

With the bank's switch units at 150 um and the CG trim at 0.55 um, made for
the NF with fast devices at 85 C (section 1.10), the whole run reads 4.77 dB
full range and 4.64 dB low power at ff_cold, with 50.8 deg of margin at
ss_hot. Less gate capacitance on rfin raised the rejection, and the shorter
trim gave back the margin. This is the built point after that repair, not a
new attempt on rejection, and both rows stay out of reach by 2.2 dB or
more.

2.3 Loop-off mode
-----------------

With loop_en low the buffer gates are held at the rails by wide switches,
and the coupling capacitors then short outn at RF. The loop-off mode is a
weak LNA, and it is the reference of the rejection rows. Its figures from
the whole sign-off run with the core extracted are listed below.

.. list-table::
   :header-rows: 1

   * - Loop off
     - Full range
     - Low power
   * - gain (dB)
     - 15.6 to 17.7
     - 16.1 to 17.8
   * - worst S11, 902 to 928 MHz (dB)
     - -9.4 to -10.6
     - -9.4 to -10.6
   * - NF (dB)
     - 4.9 to 6.3
     - 6.5 to 8.2

Two repairs that keep the CG path working with the loop off were built. A
repair could be kept only if it cost at most 3 deg of loop margin at ss_hot
and every met row still held. Each was run with ``signoff sim`` of the loop,
reject and ac benches at ss_hot on a copy of the project that held it,
either on the schematic with the first circuit's loop bench or on the
extraction with the present one, as each item says.

1. A switch between each coupling capacitor and its gate (a pfet on the
   nfet side, an nfet on the pfet side), open with loop_en low, with the
   gate bias resistors moved to the capacitor side. Schematic, ss_hot: the
   loop is then truly open (the buffer output carries 0.03 of outn at
   915 MHz) and the CG path works (outn over rfin 4.9). The switch
   capacitance on the gates lowers g a and adds lag, from 4.43 at -36 deg
   to 3.80 at -55 deg with 200 and 100 um switches, and to 4.18 at -50 deg
   with 60 and 30 um. The margin rose to 67 to 76 deg, but the rejection
   fell from 5.2 to 3.7 and 4.3 dB. Not kept.
2. The shunt switches moved behind the gate bias resistors (1 um each), pass
   switches from the replica outputs, and the follower output held low by a
   1 um switch with the loop off. The gates then see no switch capacitance.
   Schematic, ss_hot: loop-off S11 -18.3 dB and outn over rfin 4.5, but the
   off followers still pass 0.31 of outn to the branch, so the loop is only
   partly open, and the rejection against this state is 3.6 dB. On the
   extracted core the margin at ss_hot fell from 44.9 to 41.8 deg with the
   0.8 um trim, and from 51.1 to 46.7 deg with the 0.6 um trim, a cost of
   3.2 and 4.4 deg. Not kept.

3 Departures from the plan's budgets
====================================

The design departs from some typical-corner budgets of the plan that are not
rows of the specification. Each is listed below with the run that shows it.
The figures in the third column are from the whole sign-off run with the
core extracted, except the buffer figures, whose bench is schematic.

.. list-table::
   :header-rows: 1

   * - Item
     - Plan
     - Design
     - Run
   * - g a over corners
     - within 10 %
     - 3.30 (ff_cold) to 4.50 (ss_hot), about 15 % each side of tt
     - reject bench, four corners
   * - forward-path lag at 915 MHz
     - at most 25 deg
     - 10.4 (ff_cold) to 30.8 deg (ss_hot)
     - ac bench, four corners
   * - buffer Ro
     - at most 30 ohm
     - 30 ohm at tt, 34 and 37 ohm at ss_hot and ss_cold, with the pfet
       follower at half width (section 2.2)
     - replica bench, four corners
   * - buffer current
     - 1.3 mA
     - 1.48 mA at tt
     - replica bench, tt
   * - CS TIA current
     - 3.0 mA
     - 3.5 mA at tt (schematic of the first circuit)
     - tia bench, tt
   * - CG with its TIA
     - 2.0 mA
     - 2.6 mA at tt (schematic of the first circuit)
     - tia bench, tt
   * - NF at tt (stretch row, 4.5 dB)
     - 3.5 dB
     - 4.76 dB
     - noise bench, tt

The power rows still hold at tt (23.8 and 18.5 mW against 32 and 20 mW).

4 Model against the closed form
===============================

``make model-sweep`` (``results/model_sweep.csv``) runs the fitted model at
tt, ss_hot and ff_cold, with blockers and tone pairs from 20 to 300 MHz above
and below the channel, beside the closed forms of the interferer-reflecting
loop analysis ("Field-Programmable LNAs With Interferer-Reflecting Loop for
Input Linearity Enhancement", IEEE JSSC 2015, Section III-D) with the same
fitted values. The figures below are from its run on the design after the
seventh attempt on rejection. B1dB agrees with eq. (14) within 0.5 dB at
every offset and corner. The IIP3 of the model lies below eq. (13) by more
than 3 dB from 50 to 300 MHz above the channel at tt (3.6 to 4.6 dB) and
ss_hot (3.2 to 3.7 dB), and from 100 to 300 MHz at ff_cold (3.5 to
4.2 dB).

Two assumptions of the closed form fail there. At 100 MHz above the channel
at tt they account for the gap as follows.

1. The closed form takes the loop as open at the channel. The built loop
   supplies much of the in-band conductance, which lowers the channel's
   voltage divider by 1.14 dB (0.89 to 1.38 dB over the corners). With the
   buffer's cubic terms at zero the model gives 11.81 dBm, against 11.54 dBm
   from eq. (13) less this divider.
2. The buffer's distortion costs the model 4.5 dB (11.81 to 7.32 dBm), where
   the closed form's buffer-limited IIP3 (18.9 dBm) costs 0.9 dB. The closed
   form takes the follower's control voltage as the branch current times Ro.
   In the fitted two-port, bout lags outn above the channel, so the control
   voltage is larger than that. On the fit of the design before the seventh
   attempt it was 1.78 and 2.14 times v(rfin) at 1015 and 1115 MHz against
   0.81 and 1.19 in the closed form. Below the channel the ratio reverses,
   and there the model lies above the closed form by up to 3.1 dB from 100
   to 300 MHz.

The half-width pfet follower of the seventh attempt raised the buffer's
share: at the design before it the buffer cost 3.2 dB at tt, and the model's
IIP3 for tones at 1015 and 1115 MHz was 7.99 dBm at tt and 3.71 dBm at
ss_cold (model bench), against 6.63 and 2.37 dBm now. The tank's phase near
the channel is not the cause of the gap: at 20 and 30 MHz it stays at 3 dB
or less. One two-tone run on the transistors at tt, on the design before the
seventh attempt and with the tones at 1015 and 1115 MHz, gave 9.5 dBm (IM3
slope 3.09) against that model bench's 7.99 dBm, so the model's IIP3 was
about 1.5 dB pessimistic there. That run took 10 minutes and is not part of
any target.
