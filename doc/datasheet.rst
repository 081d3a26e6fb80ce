.. ---------------------------------------------------------------------------
.. datasheet.rst    datasheet of the leerx receive front-end
.. ---------------------------------------------------------------------------

===============
leerx datasheet
===============

1 Description
=============

leerx is a receive front-end IP for 902 to 928 MHz radios in SKY130. A
noise-canceling LNA core drives a differential output, its common-source
path to outp and its common-gate path to outn, each through an inverter RF
TIA. The core sits inside an interferer-reflecting loop. A class-AB source
follower buffers outn and drives the notch node tka through a DC block (Cdc)
and a series resistor (Rser). The notch is a parallel tank of an off-chip
4 nH coil from tka to rfin and an on-chip 4-bit switched MIM bank. In band
the tank resonates, the branch is near 330 ohm and the loop supplies most of
the 50 ohm match. Out of band the branch impedance falls, the input
impedance falls with it, and blockers are reflected at the antenna. The
low-power range runs half of the common-source slices. Every block is drawn
in Magic, and every bench simulates the blocks from their extractions.

The blocks of the top cell and the parts that the IP expects on the board
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Block
     - Where
     - Function
   * - ``leerx_core``
     - on chip, drawn
     - complementary common-gate stage, eight cascoded common-source slices,
       the CS and CG RF TIAs, input coupling and core bias
   * - ``leerx_buffer``
     - on chip
     - class-AB source follower from outn to the branch, gates pulled to the
       rails when loop_en is low
   * - ``leerx_replica``
     - on chip
     - replica-bias loop that sets the follower's output DC
   * - ``leerx_bias``
     - on chip
     - constant-gm reference with start-up, and the iref mirrors
   * - ``leerx_bank``
     - on chip
     - 4-bit binary MIM bank with nfet switches between tka and rfin, each
       bit's switch gates driven by a local two-inverter driver and held at
       RF ground by MIM decoupling
   * - Cdc, Rser
     - on chip
     - 43 pF MIM DC block and res_high_po series resistor of the branch
   * - notch coil
     - board
     - 4 nH in all from the tka pad to the rfin pad, package and bond wires
       included, Q of 15 at 915 MHz
   * - choke
     - board
     - 6 nH from rfin to ground, Q of 15 at 915 MHz, which holds rfin at
       0 V DC
   * - pads
     - board
     - 0.2 pF on rfin and on tka
   * - reference
     - board
     - 20 uA into iref through 1 Mohm
   * - mixer
     - board
     - voltage-mode quad of four nfet_01v8 (4/0.15 um), AC-coupled through
       1 pF, which is the load of outp and outn in every bench

2 Pins
======

The pins of the top cell ``leerx`` are listed below in the order of its
subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vdd
     - inout
     - supply, 1.71 to 1.89 V
   * - vss
     - inout
     - ground
   * - rfin
     - inout
     - RF input, at 0 V DC through the board choke
   * - tka
     - inout
     - notch node, joined to rfin by the board coil
   * - outp
     - out
     - CS path output, non-inverting
   * - outn
     - out
     - CG path output, inverting, which also drives the loop buffer
   * - iref
     - in
     - reference current, 20 uA into the pin
   * - lp
     - in
     - high selects the low-power range
   * - loop_en
     - in
     - high closes the reflecting loop, low opens it
   * - bank3 to bank0
     - in
     - notch code, binary with bank3 the MSB, a higher code adds
       capacitance and lowers the centre

The xschem symbol ``xschem/leerx.sym`` carries these pins in the same order.
It netlists to an ``.include`` of ``spice/leerx.spice`` with its absolute
path, so no schematic of the top cell is needed. xschem must find the
symbol as ``leerx.sym``, which holds when it is netlisted from ``xschem/``
or with that folder on ``XSCHEM_LIBRARY_PATH``. The top netlist instantiates
``leerx_core`` and the leaf cells, whose netlists must be included beside
it, as the testbenches do. ``tests/test_symbol.py`` netlists a schematic
that places the symbol and checks the pin order of the instance.

3 Modes
=======

The pins select the modes below. lp, loop_en and bank3 to bank0 take static
CMOS levels from the chip's logic, and every figure of this datasheet was
taken with each of them driven by a sky130_fd_sc_hd__buf_1 on vdd and vss.
Each bank pin drives only a local driver in the bank, whose output is the
switch gate line. That line carries 1.7 pF of MIM decoupling for each 150 um
unit of switch, about seven times the 0.23 pF gate capacitance that an on
unit puts on rfin at tt, so the match and the loop margin do not hang on the
pin's driver. With 190 um units, before the repair of the NF with fast
devices at 85 C, the ac bench at tt read the same figures with the bank pins
driven through 1 kohm from ideal levels (design notes, section 1.9); that
run was not repeated on the 150 um units.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Mode
     - Pins
     - Operation
   * - full range
     - lp low
     - eight slices, CS TIA at its full-range feedback, 23.6 mW at tt
   * - low power
     - lp high
     - slices 4 to 7 off, CS TIA feedback switched with them so that the CS
       and CG paths stay balanced, 18.3 mW at tt
   * - loop on
     - loop_en high
     - the normal mode, matched in band and reflecting out of band
   * - loop off
     - loop_en low
     - buffer gates held at the rails, a weak LNA and the reference state of
       the rejection rows (section 6)
   * - bank code
     - bank3 to bank0
     - notch centre from 1030 MHz at code 0 to 793 MHz at code 15 at tt,
       15.8 MHz a code

The powers are from the whole sign-off run and the notch figures from the
notch curve run, both with every block extracted (section 4.1). Every
whole-circuit bench runs at the bank code of least \|S11\| at 915 MHz,
chosen at each corner and in each range, so a system must trim the code in
the same way. At tt that code is 9 in both ranges (ac curve run).

4 Specification
===============

4.1 Runs
--------

The figures of this datasheet come from the runs below. In a run marked
"extracted", the core, buffer, replica, bias and bank are each simulated
from their extracted layouts. Every bench drives lp, loop_en and bank3 to
bank0 from a sky130_fd_sc_hd__buf_1 (section 3). The top level holds Cdc and
Rser as kit devices, with the wire loads of bout and the branch node taken
from the macro's extraction. A run marked "core extracted" was made while
only the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Run
     - Command
     - Netlist
   * - whole sign-off run
     - ``signoff run signoff/leerx.toml``
     - extracted
   * - block sign-off runs
     - ``signoff run`` of ``signoff/leerx_core.toml``, ``leerx_bank.toml``,
       ``leerx_replica.toml``, ``leerx_bias.toml`` and ``leerx_buffer.toml``
     - extracted, with DRC and LVS of each drawn block
   * - macro sign-off run
     - ``signoff run signoff/leerx_macro.toml``
     - the whole macro extracted, routes included, with its DRC and LVS
   * - ac curve run
     - ``signoff sim scripts/datasheet.toml curves_ac --corner tt``
     - extracted
   * - noise curve run
     - ``signoff sim scripts/datasheet.toml curves_noise --corner tt``
     - extracted
   * - notch curve run
     - ``signoff sim scripts/datasheet.toml curves_notch --corner
       tt,ss_hot,ff_cold``
     - bank extracted, with the coil
   * - blocker sweep
     - ``make blocker-sweep``
     - core extracted, design before attempt 7 (design notes, section 2.2)
   * - model sweep
     - ``make model-sweep``
     - model fitted at tt, ss_hot and ff_cold, core extracted, design of
       attempt 7
   * - frontier
     - ``make frontier``
     - model fitted at tt, ss_hot and ff_cold, core extracted, design of
       attempt 7
   * - corner crossings
     - ``make crossings``
     - extracted

``make datasheet-curves`` makes the three curve runs in ``build/datasheet``
in about one minute on one core, and ``make datasheet`` draws the curves and
writes the table of section 4.3. Neither runs in CI. In the whole sign-off
run the model bench fits the model at each corner from block runs of the
cells, every block extracted, and runs the reject bench on the model and on
the transistors.

4.2 Corners
-----------

Every row is judged at the four corners below, except the power rows,
``function_typical`` and ``nf_full_typical``, which the specification sets at
tt. The NF rows also run 16 fixed-seed mismatch samples at tt. The project
row ``nf_full_ff_hot`` holds the full-range NF with ff devices and low R and
C at 85 C, at 1.71 and 1.89 V, since the locked corners run fast devices
only cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high
   * - ss_cold
     - ss
     - 1.71
     - -20
     - high
   * - ff_cold
     - ff
     - 1.89
     - -20
     - low

4.3 Rows
--------

The table below gives every row of the specification with its worst value
over the corners and samples, from the values of the whole, block and macro
sign-off runs. The source is "extracted" for a run in which every block ran
from its extraction and "model" for the Verilog-A model. A pending row
stands open on the sign-off's pending list with the reason given below the
table, and a stretch row is printed but gates nothing. A row whose bench has
not run yet reads "not run".

.. include:: datasheet_table.rst

With fast devices and low R and C at 85 C, outside the four corners of this
table, the full-range NF is 5.23 dB at 1.71 V and 5.09 dB at 1.89 V (the
project row ``nf_full_ff_hot``).

The rejection rows are out of reach of the present loop. They are measured
against the loop-off state, in which the coil and bank stay on rfin and
leave it near the incident voltage at 1015 MHz (section 5.3). The frontier
mapped on the fitted model finds at best 4.53 dB with 45 deg of loop margin
at tt, ss_hot and ff_cold with g a as built, and 5.46 dB if g a were held at
its tt value over the corners (section 8). The design notes, section 2.2,
record each attempt, and the two rows stand as out of reach on the records
that the locked rows name: the design notes, ``results/rejection_frontier.csv``
and ``results/loop_budget.csv``. With every block drawn, the pins driven by
logic cells and the bank's switch units at 150 um, the worst rejection is
4.77 dB full range and 4.64 dB low power, both at ff_cold. At the four
corners the loop-off points at ff_cold are the only operating points that
fall back to source stepping. With the loop off only leakage sets the DC
level of bout, and the two ranges' rejection at ff_cold differs by 0.13 dB
(design notes, section 1.9).

The corner crossings ran each block's shortest bench and the noise bench,
every block extracted, at ss and ff beyond the locked corners. Every binding
row held there except the full-range NF with slow devices and low R and C
at 1.71 V and 85 C, 5.73 dB against 5.5 dB, a pairing of devices and
passives that the locked corners do not take. The low-power supply power
reached 22.9 mW (ss, 1.71 V, 85 C, low passives) and 23.4 mW (ff, 1.71 V,
85 C, low passives), above the 20 mW that the specification sets at the
typical corner.

5 Curves
========

5.1 Match and gain
------------------

The ac curve run sweeps 600 MHz to 1.3 GHz at tt in both ranges with every
block extracted, with the loop on and off at the bank code chosen with the
loop on. With the loop on, \|S11\| is -17.3 dB at 915 MHz and at most
-13.7 dB from 902 to 928 MHz in the full range (-17.2 and -13.6 dB in low
power). The gain to the differential output is 19.0 dB at 915 MHz in the
full range and 19.1 dB in low power, and it peaks near 890 MHz. With the
loop on, the two ranges lie within 0.3 dB of each other on both curves.

.. figure:: datasheet_s11.png

   S11 at tt, both ranges, loop on and off (ac curve run, extracted).

.. figure:: datasheet_gain.png

   Gain from the incident voltage to the differential output at tt (ac
   curve run, extracted).

5.2 Noise figure
----------------

The noise curve run takes .noise at the differential output from 850 to 980
MHz at tt with every block extracted, and with the port held at 290 K. With
the loop on, the full-range NF is 4.38, 4.31 and 4.38 dB at 902, 915 and
928 MHz, and the low-power NF 6.04, 6.04 and 6.19 dB. With the loop off it
is 5.39 and 7.04 dB at 915 MHz.

.. figure:: datasheet_nf.png

   NF at tt against frequency, both ranges, loop on and off (noise curve
   run, extracted).

5.3 Input voltage and reflection
--------------------------------

The input voltage \|v(rfin)\| over the incident voltage shows the
reflection (ac curve run, extracted). With the loop off it reads 0.66 dB
at 1015 MHz, about the incident voltage. With the loop on it reads -4.81 dB
there, a rejection of 5.47 dB full range and 5.47 dB in low power, which
agrees with the reject bench of the whole sign-off run at tt. The
full-range rejection is 1.9 dB at 815 MHz and 6.0 dB at 1115 MHz, 100 MHz
either side of the channel.

.. figure:: datasheet_input.png

   Input voltage over the incident voltage at tt, loop on and off (ac curve
   run, extracted).

5.4 Notch centre
----------------

The notch curve run sweeps every bank code at tt, ss_hot and ff_cold on the
extracted bank with the board coil, and takes the centre where the phase of
the tank impedance crosses zero. Code 0 reaches 978.3 MHz at ss_hot and
code 15 reaches 843.0 MHz at ff_cold. These are the worst ends of the
notch rows over the four corners of the whole sign-off run, which they
match.

.. figure:: datasheet_notch.png

   Notch centre against bank code at tt, ss_hot and ff_cold (notch curve
   run, extracted bank with the board coil).

5.5 Blocker
-----------

The blocker sweep runs the blocker bench, a -40 dBm tone at 915 MHz with a
blocker at 1015 MHz, for blocker levels from -18 to -8 dBm at tt and ss_hot
in the full range, with the core extracted. It ran on the design before the
seventh attempt on rejection, whose blocker row read 0.27 dB at ss_hot,
against 0.15 dB in the whole sign-off run. At -12 dBm the tone lost 0.10 dB
at tt and 0.27 dB at ss_hot, and at -8 dBm 0.32 and 0.74 dB.

.. figure:: datasheet_blocker.png

   Gain loss of the 915 MHz tone against blocker level, full range (blocker
   sweep, core extracted, design before attempt 7).

6 Loop off
==========

With loop_en low the buffer gates are held at the rails by wide switches,
and the buffer's coupling capacitors then short outn at RF. The IP is a
weak LNA in this state, which is also the reference of the rejection rows.
The table below gives its figures over the four corners from the whole
sign-off run.

.. list-table::
   :header-rows: 1

   * - Loop off
     - Full range
     - Low power
   * - gain (dB)
     - 16.0 to 17.9
     - 16.6 to 18.1
   * - worst S11, 902 to 928 MHz (dB)
     - -10.7 to -12.1
     - -10.7 to -12.3
   * - NF at 915 MHz (dB)
     - 4.8 to 6.2
     - 6.3 to 8.0

At tt the curve runs give a loop-off gain of 16.9 dB (full range) and
17.3 dB (low power) at 915 MHz and an NF of 5.39 and 7.04 dB. Two repairs
that keep the CG path working with the loop off were built and measured.
Neither kept the loop margin within the 3 deg allowed at ss_hot, so neither
was kept (design notes, section 2.3).

7 Layout
========

7.1 Blocks
----------

Each block is drawn by one Magic script with the kit's device generators
and straight metal, and each passed its own sign-off run with no DRC error
in Magic or KLayout and an LVS match. The table below gives their figures
from those runs.

.. list-table::
   :header-rows: 1
   :widths: 22 22 16 14 14

   * - Cell
     - Size (um)
     - Area (um2)
     - Devices
     - Wiring (fF)
   * - leerx_core
     - 333.1 by 122.8
     - 40,907
     - 685
     - 3,118
   * - leerx_buffer
     - 123.0 by 114.4
     - 14,077
     - 132
     - 1,124
   * - leerx_replica
     - 87.1 by 54.4
     - 4,739
     - 25
     - 280
   * - leerx_bias
     - 49.9 by 65.4
     - 3,260
     - 21
     - 415
   * - leerx_bank
     - 126.9 by 279.3
     - 35,440
     - 146
     - 2,539

The core holds the slice row and the CG with its input coupling on the
left, where rfin enters on metal5 and metal4, and the three RF TIAs and the
core bias on the right, with outp and outn on the far edge. The buffer's
followers are rows of equal fingers with the output strap between them, the
nfet in a p-well isolated by deep n-well, and the coupling capacitors in a
column beside the gates. The replica's follower diodes have the buffer's
finger width, length and direction. The bias draws its constant-gm pair
common-centroid with a dummy at each end. The bank builds every capacitor
from one MIM unit of 12.7 um, each bit over its own switch. Below the
switches the local drivers sit under the hold inverters, and the gate line
decoupling fills four rows of 14 by 30 um units with their bottom plates on
vss, each bit's units joined to the riser beside its switch.

.. figure:: leerx_core_layout.png

   Core (``make layout-png``, from the GDS of ``make layout``).

.. figure:: leerx_buffer_layout.png

   Buffer.

.. figure:: leerx_replica_layout.png

   Replica.

.. figure:: leerx_bias_layout.png

   Bias.

.. figure:: leerx_bank_layout.png

   Bank.

7.2 Macro
---------

The macro ``leerx_open`` holds the five blocks, Cdc (24 plates of 30 um in
a 12 by 2 array) and Rser, with the routes between them. It measures
626.0 by 363.5 um (227,580 um2), and its extraction holds 1,034 devices
and 10,470 fF of wiring capacitance. The pins sit on
three edges as listed below. ``leerx`` joins bufin to outn.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Edge
     - Pins
     - Layer
   * - left
     - tka, rfin
     - metal3, side by side, 10 um apart
   * - right
     - outp, outn, bufin
     - metal5 (outp, outn) and metal4 (bufin)
   * - bottom
     - bank3 to bank0, iref, lp, loop_en
     - metal4
   * - left, on the straps
     - vdd, vss
     - metal5, vdd above the block row and vss along the bottom edge

.. figure:: leerx_open_pins.png

   Pin map of the macro (``make layout-png``).

.. figure:: leerx_open_layout.png

   Macro.

8 Model
=======

The Verilog-A model holds the core as an input admittance and two paths,
each with a cubic term and the poles that set its phase up to 5 GHz, the
buffer as a two-port with gm and Ro and one cubic term on the follower's
gate-source voltage, and the bank with the board coil, Rser and Cdc as R, L
and C. It is fitted from block runs at each corner. The model sweeps B1dB
and out-of-band IIP3 against blocker offset from 20 to 300 MHz beside the
closed-form predictions of the interferer-reflecting loop
("Field-Programmable LNAs With Interferer-Reflecting Loop for Input
Linearity Enhancement", IEEE JSSC 2015, Section III-D), and it maps the
rejection that the loop can reach against its least loop margin.

The model agrees with the transistors on the full-range rejection within
0.033 dB at the four corners (model bench, whole sign-off run), and its least
loop margin agreed with the loop bench within 1.4 deg at tt, ss_hot and
ff_cold on the design of attempt 7 (frontier run). Its out-of-band IIP3 for
tones at 1015 and 1115 MHz is 7.56 dBm at tt and 3.04 dBm at ss_cold, the
worst corner. B1dB 100 MHz above the channel is -3.94 dBm at tt and
-7.08 dBm at ss_hot, and the loop raises it by 6.0 to 7.0 dB over the
loop-off state (model bench, whole sign-off run).

Against blocker offset, B1dB follows the closed form of eq. (14) within
0.5 dB. The IIP3 of the model lies up to 4.6 dB below eq. (13) above the
channel, because the closed form takes the loop as open in band and the
buffer's control voltage as the branch current times Ro. Below the channel
the model lies up to 3.1 dB above it. The design notes, section 4, give the
parts of the gap.

.. figure:: model_sweep.png

   B1dB and IIP3 against blocker offset, model and closed form at tt,
   ss_hot and ff_cold (model sweep).

.. figure:: rejection_frontier.png

   Worst-corner rejection at 1015 MHz against the least loop margin, over
   the grid of g a, Rser, Ro and the core's in-band share with g a as built
   and held (left), and with the CG path's poles moved up at equal g a
   (right) (frontier run, model). No setting with g a as built reaches 7 dB
   with 45 deg at every corner.
