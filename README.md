# leerx

leerx is a receive front-end IP for a 902 to 928 MHz IoT radio in SKY130. A
noise-canceling LNA (a complementary common-gate stage and eight cascoded
common-source slices, each half closed by an inverter RF TIA) sits inside an
interferer-reflecting loop. A class-AB source follower drives the CG output
back to the input through a parallel LC notch, made of an off-core 4 nH coil
and an on-chip 4-bit MIM bank. In band the notch branch is near 330 ohm and
the loop supplies most of the 50 ohm match. Out of band the branch impedance
falls, the input impedance falls with it, and blockers are reflected at the
antenna, so no SAW filter is needed.

## 1 Block diagram

The diagram shows the signal path, with the off-core parts on the left.

```
   off-core               on chip
   port 50R ---+---------+--- rfin ----+---------------- leerx_core ------ outp --+
               |         |      |      |   leerx_cg -------> TIA (CG) ---- outn --+-- mixer quad
              Lc        Lt    leerx_bank   8 x leerx_slice -> TIA (CS)            |   (bench load)
             6 nH      4 nH   4-bit MIM                                           |
               |         |      |                                                 |
              vss        +------+--- tka -- Rser -- Cdc -- leerx_buffer <-- outn -+
                                                               ^
                                       iref -> leerx_bias -> leerx_replica
```

The benches place leerx on one board: a 50 ohm port, a coil of 4 nH in all
from the tka pad to the rfin pad (package and bond wires included) and a
6 nH choke, both of Q 15 at 915 MHz, 0.2 pF pads on rfin and tka, 20 uA into
iref through 1 Mohm, and a voltage-mode mixer quad of kit nfets on the
outputs, whose LO runs only in the function bench. A sky130_fd_sc_hd__buf_1
on vdd and vss drives each control pin (lp, loop_en, bank3 to bank0), as a
register of the chip's logic would. Each bank pin drives a local driver in
the bank, whose switch gate line is held at RF ground by MIM decoupling, so
the figures do not hang on that logic.

## 2 Results

The figures below come from the whole runs of `signoff run` on every
configuration in `signoff/` in the last clean-clone `.ci/run` (section 4),
at the four corners of the specification (tt,
ss_hot, ss_cold, ff_cold) and 16 mismatch samples at tt. Every block is
drawn, and in every bench each block (core, buffer, replica, bias and bank)
is simulated from its extracted layout ("extracted" below). The top level
`leerx_open` of `spice/leerx.spice` holds Cdc and Rser as kit devices, with
the wire loads of bout and the branch node taken from the macro's
extraction; the macro's own row simulates the whole macro extracted, routes
included. signoff labels every figure of `signoff/leerx.toml` "schematic"
(the netlist column of its `values.csv` and its "met on the schematic"
notes), because the configuration is of kind models. The `cells.spice` of
each run folder shows that every block ran from its extraction. The worst
value and its corner are given with the range over the corners.

| Row | Limit | Worst | At | Range | Netlist | Status |
|---|---|---|---|---|---|---|
| gain_full (dB) | >= 12 | 18.2 | ff_cold | 18.2 to 19.8 | extracted | met |
| nf_full (dB) | <= 5.5 | 4.99 | ss_hot | 3.86 to 4.99 | extracted | met |
| nf_lowpower (dB) | <= 7.5 | 6.83 | ss_hot | 5.42 to 6.83 | extracted | met |
| s11_full (dB) | <= -9 | -13.3 | ss_hot | -16.5 to -13.3 | extracted | met |
| s11_lowpower (dB) | <= -9 | -13.3 | ss_hot | -16.4 to -13.3 | extracted | met |
| rejection_full (dB) | >= 7 | 4.77 | ff_cold | 4.77 to 5.50 | extracted | missed, out of reach, open |
| rejection_lowpower (dB) | >= 7 | 4.64 | ff_cold | 4.64 to 5.50 | extracted | missed, out of reach, open |
| blocker (dB) | -1 to 1 | 0.15 | ss_hot | 0.05 to 0.15 | extracted | met |
| loop_pm_full (deg) | >= 45 | 50.8 | ss_hot | 50.8 to 74.6 | extracted | met |
| loop_pm_lowpower (deg) | >= 45 | 50.4 | ss_hot | 50.4 to 74.6 | extracted | met |
| rezin_full (ohm) | >= 0 | 0.31 | ff_cold | 0.31 to 0.34 | extracted | met |
| rezin_lowpower (ohm) | >= 0 | 0.31 | ff_cold | 0.31 to 0.34 | extracted | met |
| replica_pm (deg) | >= 60 | 81.3 | ff_cold | 81.3 to 84.3 | extracted | met |
| power_full (mW) | <= 32 | 23.6 | tt | | extracted | met |
| power_lowpower (mW) | <= 20 | 18.3 | tt | | extracted | met |
| notch_low (MHz) | <= 860 | 843 | ff_cold | 749 to 843 | extracted | met |
| notch_high (MHz) | >= 940 | 978 | ss_hot | 978 to 1087 | extracted | met |
| function_typical (dB) | >= 12 | 18.7 | tt | | extracted | met |
| function (dB) | >= 12 | 18.0 | ff_cold | 18.0 to 19.5 | extracted | met |
| tia_pm (deg) | >= 45 | 60.6 | ss_cold | 60.6 to 68.6 | extracted | met |
| startup (us) | <= 10 | 2.34 | ss_cold | 1.77 to 2.34 | extracted | met |
| nf_full_mismatch (dB) | <= 5.5 | 4.74 | tt, sample 10 | 4.26 to 4.74 | extracted | met |
| nf_lowpower_mismatch (dB) | <= 7.5 | 6.30 | tt, sample 10 | 5.86 to 6.30 | extracted | met |
| model_rejection (dB) | <= 1.5 | 0.033 | ss_hot | 0.0039 to 0.033 | model, extracted | met |
| iip3_oob (dBm), stretch | >= 5 | 3.04 | ss_cold | 3.04 to 9.48 | model | missed at ss_hot and ss_cold |
| nf_full_typical (dB), stretch | <= 4.5 | 4.31 | tt | | extracted | met |

With fast devices and low R and C at 85 C, outside the four corners of this
table, the full-range NF is 5.23 dB at 1.71 V and 5.09 dB at 1.89 V (the
project row `nf_full_ff_hot` below).

Each drawn block has a configuration of its own, which checks its DRC in
Magic and KLayout and its LVS, and holds one row on its extraction with
every block that its bench needs drawn. The macro's configuration also
holds two project rows, the loop margin in both ranges at ss, 1.89 V and
-20 C with high R and C, the crossing of the corners where the macro's
margin is least (design notes, section 1.9). Every one ended in
`SIGNOFF PASS`.

| Row | Configuration | Bench | Limit | Worst | At | Range |
|---|---|---|---|---|---|---|
| tia_pm_core (deg) | leerx_core | tia | >= 45 | 60.6 | ss_cold | 60.6 to 68.6 |
| notch_high_bank (MHz) | leerx_bank | notch | >= 940 | 978 | ss_hot | 978 to 1087 |
| replica_pm_drawn (deg) | leerx_replica | replica | >= 60 | 81.3 | ff_cold | 81.3 to 84.3 |
| startup_drawn (us) | leerx_bias | startup | <= 10 | 2.34 | ss_cold | 1.77 to 2.34 |
| loop_pm_drawn (deg) | leerx_buffer | loop | >= 45 | 50.8 | ss_hot | 50.8 to 74.6 |
| loop_pm_macro (deg) | leerx_macro | loop on the macro | >= 45 | 48.3 | ss_hot | 48.3 to 71.6 |
| loop_pm_macro_ss_cold_high_supply (deg), project | leerx_macro | loop on the macro | >= 45 | 46.5 | ss, 1.89 V, -20 C | |
| loop_pm_macro_lowpower_ss_cold_high_supply (deg), project | leerx_macro | loop on the macro | >= 45 | 47.2 | ss, 1.89 V, -20 C | |

The same 16 mismatch samples run once at ss_hot, where the NF margin is
thinnest (`make nf-mismatch-ss-hot`, `results/nf_mismatch_ss_hot.csv`, every
block extracted), give at worst 5.26 dB full range (sample 10) and 7.08 dB
low power, against 5.5 and 7.5 dB. The specification takes its mismatch
samples at tt, where they are met (4.74 dB worst), so this run is a record
and not part of CI.

The project adds three rows of its own: two on the model, at the same offset
as the specification's blocker row (100 MHz above the channel), and the
full-range NF with fast devices and low R and C at 85 C at both supplies,
which the locked corners do not reach (design notes, section 1.10).

| Project row | Limit | Worst | At | Range | Netlist | Status |
|---|---|---|---|---|---|---|
| model_b1db (dBm) | >= -12 | -7.08 | ss_hot | -7.08 to -1.87 | model | met |
| model_b1db_loop (dB) | >= 3 | 6.02 | ss_cold | 6.02 to 7.02 | model | met |
| nf_full_ff_hot (dB) | <= 5.5 | 5.23 | ff, 1.71 V, 85 C | 5.09 to 5.23 | extracted | met |

The model rows come from the model bench, which fits the Verilog-A model at
each corner from block runs of the cells (every block extracted) and runs the
reject bench on the model and on the transistors. The IIP3 stretch row is
taken on the model with tones at 1015 and 1115 MHz.

The rejection rows are out of reach of the present loop. They are measured
against the IP's own loop-off state, in which the coil and bank stay on rfin
and leave it near the incident voltage at 1015 MHz. The seventh attempt
(design notes, section 2.2) split the loop gain into its segments
(`make loop-budget`, `results/loop_budget.csv`) and g a into its factors
(`results/ga_factors.csv`), with the core extracted. The least margin sits
near 1.5 GHz, just under the CG TIA's own resonance, and g a's spread of
0.85 to 1.14 of tt follows the res_high_po corner through the TIA's
transimpedance. A half-width pfet follower in the buffer and a longer CG
trim raised the worst rejection from 3.81 to 4.05 dB at 48.1 deg of margin.
The frontier refitted on the model (`make frontier`,
`results/rejection_frontier.csv`, fitted with the core extracted on the
design of the seventh attempt) finds at best 4.53 dB with 45 deg at tt,
ss_hot and ff_cold with g a as built, 5.46 dB if g a were held over the
corners, and about 5.3 dB with a forward path twice as fast and g a held
within 10 %. With every block drawn and extracted, the pins driven by logic
cells and the bank's switch units at 150 um (design notes, section 1.10),
the worst rejection is 4.77 dB full range and 4.64 dB low power, both at
ff_cold, and the least loop margin 50.8 deg at ss_hot. At the four corners
the loop-off points at ff_cold are the only operating points that fall back
to source stepping. With the loop off both followers are cut off and only
leakage sets the DC level of bout, and the two ranges' rejection at ff_cold
differs by 0.13 dB (design notes, section 1.9). The two rows stand as out of
reach on the records that the locked rows name (design notes, section 2.2,
`results/rejection_frontier.csv` and `results/loop_budget.csv`), and
`signoff/pending` lists them.

Beside the rows, the benches print what a designer reads at each corner. At
tt the closed loop has g a of 3.7 at -31 deg, a forward path (rfin to outn)
lagging 19 deg at 915 MHz (30 deg at ss_hot), CS and CG path gains of 5.6
and 4.6, and the least-\|S11\| bank code 9. The CS over CG path gain ratio
is 1.11 to 1.29 over the corners and 1.00 to 1.34 over the 16 mismatch
samples at tt (1.21 nominal).

With loop_en low, the IP is a weak LNA, because the buffer's coupling
capacitors short outn at RF. The figures below are from the same runs.

| Loop off | Full range | Low power |
|---|---|---|
| gain (dB) | 16.0 to 17.9 | 16.6 to 18.1 |
| worst S11, 902 to 928 MHz (dB) | -10.7 to -12.1 | -10.7 to -12.3 |
| NF (dB) | 4.8 to 6.2 | 6.3 to 8.0 |

The loop-off state is the reference of the rejection rows and no row of its
own.

Two repairs of the loop-off mode were built and measured. Neither kept the
loop margin within the 3 deg allowed at ss_hot, so neither was kept (design
notes, section 2.3).

The corner crossings (`make crossings`, `results/crossings.csv`) ran every
block's shortest bench and the noise bench once on this design, every block
extracted, at ss with typical passives at 1.71 V and -20 C, ff at 1.71 V and
85 C, and ss and ff with the passive corners swapped. Every binding row held
there except the full-range NF with slow devices and low R and C at 1.71 V
and 85 C, 5.73 dB against 5.5 dB, a pairing of devices and passives that the
locked corners do not take (design notes, section 1.10). The low-power
supply power reached 22.9 and 23.4 mW at the two hot crossings with low
passives, above the 20 mW that the specification sets at the typical
corner.

The fitted model also sweeps B1dB and out-of-band IIP3 against blocker
offset (`make model-sweep`, `results/model_sweep.csv`, fitted with the core
extracted on the design of the seventh attempt). B1dB follows the
closed form of the interferer-reflecting loop within 0.5 dB. The model's
IIP3 lies up to 4.6 dB below it above the channel, because the closed form
takes the loop as open in band and the buffer's control voltage as the
branch current times Ro (design notes, section 4). The
[datasheet](doc/datasheet.rst) gives the curves of both ranges with the loop
on and off.

## 3 Layout

Each block is drawn by one short Magic script in `layout/` with the kit's
device generators and straight metal, its sizes set once at the top from its
schematic. Every script sources the drawing primitives of `layout/draw.tcl`
(box, wire, via stack, pin and net labels, tap strips, guard and deep n-well
rings, kit devices). The table below gives each cell's figures from the
sign-off runs of its configuration, each with no DRC error in Magic or
KLayout and an LVS match. The extraction writes one device per finger, so
the finger counts were chosen for the simulated netlist as well: the bank's
static switches are 60 fingers of 37.5 um, its gate line decoupling 30 MIM
units of 14 by 30 um, and the buffer's followers 64 fingers of 5 um (nfet,
short for its one-end gate contacts) and 32 of 12.5 um (pfet).

The devices are those of the extracted netlist that the benches simulate.

| Cell | Size (um) | Area (um2) | Devices | Wiring (fF) |
|---|---|---|---|---|
| leerx_core | 333.1 by 122.8 | 40,907 | 685 | 3,118 |
| leerx_buffer | 123.0 by 114.4 | 14,077 | 132 | 1,124 |
| leerx_replica | 87.1 by 54.4 | 4,739 | 25 | 280 |
| leerx_bias | 49.9 by 65.4 | 3,260 | 21 | 415 |
| leerx_bank | 126.9 by 279.3 | 35,440 | 146 | 2,539 |
| leerx_open, the macro | 626.0 by 363.5 | 227,580 | 1,034 | 10,470 |

The macro `leerx_open` (`layout/leerx_open.tcl`) places the five blocks, Cdc
as 24 plates in a 12 by 2 array and Rser, and routes the nets between them.
The bank, core and buffer sit in one row, with the bias and replica below
the core and Cdc above. The bank's gate drivers and decoupling reach down
from it to the bottom edge. rfin and tka leave side by side on the left edge,
outp, outn and bufin on the right edge, and lp, loop_en, iref and bank[3:0]
on the bottom edge. vdd and vss are metal5 straps, vdd above the middle row
and vss along the bottom edge. bufin is the buffer's input, which `leerx`
joins to outn in `spice/leerx.spice`, so the loop bench can still break the
loop at the macro.

![Pin map of the macro](doc/leerx_open_pins.png)

![Drawn macro](doc/leerx_open_layout.png)

![Drawn core](doc/leerx_core_layout.png)

## 4 Use

Two commands set up and check the design on a new machine of this kind:

| Command | What it does |
|---|---|
| `make characterise` | netlists the cells, draws every block and runs every bench at the typical corner |
| `make test` | netlists the cells and runs the measurement tests |

`make signoff` draws every cell and runs `signoff run` on every
configuration in `signoff/`, as CI does (`.ci/run`). The whole circuit's
configuration runs beside the block configurations, which run one after
another. A `.ci/run` of this design, in a clean clone with an empty HOME on
8 cores, took 13.0 min and 79 CPU minutes (user time). Each configuration's
time in that run is given below, with the extracted devices that its
benches simulate (the six pin drivers add 24 more). The block
configurations took 12.4 min together. At 79 CPU minutes a 2-core machine
would need about 40 min, within CI's limit of 120 min; that was not run.

| Configuration | Rows | Time (min) | Devices simulated |
|---|---|---|---|
| `signoff/leerx.toml` | every row of the specification, the model's and the project's rows | 10.3 (benches 8.3, planted faults 2.0) | 1,009 |
| `signoff/leerx_core.toml` | tia_pm_core | 1.4 | 863 |
| `signoff/leerx_bank.toml` | notch_high_bank | 0.5 | 146 |
| `signoff/leerx_replica.toml` | replica_pm_drawn | 0.5 | 178 |
| `signoff/leerx_bias.toml` | startup_drawn | 2.0 | 1,009 |
| `signoff/leerx_buffer.toml` | loop_pm_drawn | 3.0 | 1,009 |
| `signoff/leerx_macro.toml` | loop_pm_macro and its two project rows | 5.1 | 1,034 |

`make layout` draws every cell into `build/layout/`, and `make layout-png`
remakes the layout pictures and the macro's pin map. `make model` compiles
the Verilog-A model with OpenVAF. `make loop-sweep`, `make blocker-sweep`,
`make crossings`, `make model-sweep` and `make frontier` run the longer
design maps and write `results/`. The loop map runs on the schematic of the
core, and the last two run on the model fitted at tt, ss_hot and ff_cold.
`make datasheet-curves` runs the curve benches of the datasheet and
`make datasheet` draws its plots and remakes its table from the last whole
sign-off runs in `build/signoff/`. `make loop-budget` splits the loop gain
into its segments at every unity crossing and at 915 and 1015 MHz, fits the
CG TIA's poles and takes g a apart into its factors at tt, ss_hot and
ff_cold, with every block extracted (`results/loop_budget.csv`,
`results/ga_factors.csv`, both recorded while only the core was drawn). It
also runs the loop bench's mismatched sources and splits the loop gain at
the source and crossing of least margin, beside the matched source at that
frequency, and fails where that margin and the loop bench's differ by more
than 2 deg. `make loop-budget BUDGET_CORNERS=sf,fs` adds the skewed corners
to both tables. `make nf-mismatch-ss-hot` runs the noise bench's 16 mismatch
samples at ss_hot (`results/nf_mismatch_ss_hot.csv`).

The project needs these tools on PATH: ngspice 45, OpenVAF, xschem, Magic,
Netgen, KLayout, GNU make, Python 3 with the packages of `requirements.txt`,
and `signoff`, the project's sign-off command. `signoff` judges every row of
the specification at every corner, with DRC, LVS and extraction of the drawn
core. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, with its
reason. The sky130A kit is taken from `$PDK_ROOT`. `make layout-png` needs a
Python with the klayout module in `$PYTHON_EXE`.

## 5 Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| `xschem/` | the seven leaf cells, one schematic and symbol each, and the symbol of the top cell `leerx` |
| `spice/leerx_core.spice` | CG, eight slices, TIAs, input coupling and bias |
| `spice/leerx.spice` | top level with buffer, replica, bias, bank, Rser and Cdc |
| `layout/` | Magic drawings of the core, buffer, replica, bias, bank and the macro, and the drawing primitives they share |
| `board/board.spice` | port side parts, mixer load, LO and reference current |
| `benches/` | one ngspice deck for each bench of the specification, and the curve decks of the datasheet |
| `leerx/measure.py` | raw-file reader and the RF figures of the benches |
| `leerx/budget.py` | loop gain by segments, the CG TIA's poles and the factors of g a |
| `model/` | Verilog-A model, its block decks and fit, the model bench, closed form, sweeps and frontier |
| `scripts/` | loop map, corner crossings, datasheet table and plots, the layout pictures and the pin map |
| `signoff/` | sign-off configurations, locked limits and open items |
| `tests/` | tests of the measurement module, the fit, the closed form, the sweeps and the symbol, their inputs and the planted faults |
| `doc/` | datasheet, design review, design notes and their pictures |
