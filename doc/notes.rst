.. ---------------------------------------------------------------------------
.. notes.rst    design failures of leerx, with cause and fix
.. ---------------------------------------------------------------------------

=================
leerx design notes
=================

1 Design failures
=================

Each failure met while building the first circuit is listed below with its
cause and fix, block by block.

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

**Code 0 too close to 940 MHz.** A fixed part sized for exactly 6.1 pF at
code 0 left 8.7 MHz of margin at ss_hot. That is inside the 5 MHz target,
so the span of 6.1 to 10.0 pF is kept, and the margin is printed by the
notch bench at every corner.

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

**Constant-gm core in triode.** 8/2 um pfets sat at Vsg of 1.39 V and left
MN2 in triode. The pfets are 40/2 um, MN1 is 2/2 um and the resistor was
trimmed.

**Plain ngspice differs from the sign-off runs.** signoff's start-up file
sets ``ngbehavior=hsa``. Without it a four-finger device carried 12 % more
current than four single fingers. Every block is tuned under hsa.

1.3 Benches
-----------

**Two-point linear sweep.** ``ac lin 2 915meg 1015meg`` returns only the
first point in ngspice 45. The reject bench runs ``ac lin 3 815meg 1015meg``.

**Search results lost between analyses.** Vectors made by ``let`` belong to
the plot of the analysis that ran last, so a loop over bank codes lost its
best value at the next ``ac``. The search keeps its vectors in the
``const`` plot, which every analysis can read. A vector can only be given a
new value there, not created, so the loop bench creates its own first.

**Upper crossing from the voltage ratio.** The loop bench first placed the
upper crossing from the voltage-injection ratio alone. Near 2.5 GHz that
ratio read 1.05 where the full loop gain was 0.28, because the buffer input
is no high-impedance node there. The crossing now comes from the full
Tian loop gain, with the first injection's plot named through
``$curplot``.
