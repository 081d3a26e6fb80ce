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

The benches place leerx on one board: a 50 ohm port, the 4 nH coil and a
6 nH choke, both of Q 15 at 915 MHz, 0.2 pF pads on rfin and tka, 20 uA into
iref through 1 Mohm, and a voltage-mode mixer quad of kit nfets on the
outputs, whose LO runs only in the function bench.

## 2 Results

The figures below come from the last whole runs of `signoff run
signoff/leerx.toml` and `signoff run signoff/leerx_core.toml`, at the four
corners of the specification (tt, ss_hot, ss_cold, ff_cold) and 16 mismatch
samples at tt. In every bench that holds the core, `leerx_core` is simulated
from its extracted layout and the buffer, replica, bias and bank from their
schematics ("core extracted" below). The replica and notch benches hold no
core and are schematic only. signoff labels every figure of
`signoff/leerx.toml` "schematic" (the netlist column of its `values.csv` and
its "met on the schematic" notes), because the configuration is of kind
models. The `cells.spice` of each run folder shows that the core ran from its
extraction. The worst value and its corner are given with the range over the
corners.

| Row | Limit | Worst | At | Range | Netlist | Status |
|---|---|---|---|---|---|---|
| gain_full (dB) | >= 12 | 18.5 | ff_cold | 18.5 to 20.6 | core extracted | met |
| nf_full (dB) | <= 5.5 | 5.21 | ss_hot | 4.00 to 5.21 | core extracted | met |
| nf_lowpower (dB) | <= 7.5 | 6.87 | ss_hot | 5.55 to 6.87 | core extracted | met |
| s11_full (dB) | <= -9 | -14.0 | tt | -15.8 to -14.0 | core extracted | met |
| s11_lowpower (dB) | <= -9 | -13.9 | tt | -15.7 to -13.9 | core extracted | met |
| rejection_full (dB) | >= 7 | 4.05 | ff_cold | 4.05 to 5.08 | core extracted | missed, open |
| rejection_lowpower (dB) | >= 7 | 4.05 | ff_cold | 4.05 to 5.09 | core extracted | missed, open |
| blocker (dB) | -1 to 1 | 0.22 | ss_hot | 0.04 to 0.22 | core extracted | met |
| loop_pm_full (deg) | >= 45 | 48.1 | ss_hot | 48.1 to 82.6 | core extracted | met |
| loop_pm_lowpower (deg) | >= 45 | 48.9 | ss_hot | 48.9 to 83.3 | core extracted | met |
| rezin_full (ohm) | >= 0 | 0.35 | ff_cold | 0.35 to 0.46 | core extracted | met |
| rezin_lowpower (ohm) | >= 0 | 0.35 | ff_cold | 0.35 to 0.46 | core extracted | met |
| replica_pm (deg) | >= 60 | 82.6 | ff_cold | 82.6 to 85.5 | schematic | met |
| power_full (mW) | <= 32 | 23.6 | tt | | core extracted | met |
| power_lowpower (mW) | <= 20 | 18.4 | tt | | core extracted | met |
| notch_low (MHz) | <= 860 | 835 | ff_cold | 740 to 835 | schematic | met |
| notch_high (MHz) | >= 940 | 949 | ss_hot | 949 to 1056 | schematic | met |
| function_typical (dB) | >= 12 | 19.4 | tt | | core extracted | met |
| function (dB) | >= 12 | 18.3 | ff_cold | 18.3 to 20.4 | core extracted | met |
| tia_pm (deg) | >= 45 | 61.0 | ss_cold | 61.0 to 69.9 | core extracted | met |
| tia_pm_core (deg) | >= 45 | 61.0 | ss_cold | 61.0 to 69.9 | core extracted | open, loads not drawn |
| startup (us) | <= 10 | 2.32 | ss_cold | 1.73 to 2.32 | core extracted | met |
| nf_full_mismatch (dB) | <= 5.5 | 4.97 | tt, sample 4 | 4.64 to 4.97 | core extracted | met |
| nf_lowpower_mismatch (dB) | <= 7.5 | 6.47 | tt, sample 4 | 6.14 to 6.47 | core extracted | met |
| model_rejection (dB) | <= 1.5 | 0.052 | ss_cold | 0.0016 to 0.052 | model, core extracted | met |
| iip3_oob (dBm), stretch | >= 5 | 2.37 | ss_cold | 2.37 to 8.38 | model | missed at ss_hot and ss_cold |
| nf_full_typical (dB), stretch | <= 4.5 | 4.76 | tt | | core extracted | missed |

The same 16 mismatch samples run once at ss_hot, where the NF margin is
thinnest (`make nf-mismatch-ss-hot`, `results/nf_mismatch_ss_hot.csv`, core
extracted), give at worst 5.39 dB full range and 7.01 dB low power (sample 4),
against the same limits of 5.5 and 7.5 dB. That run is a record and not part
of CI.

The project adds two rows of its own on the model, at the same offset as the
specification's blocker row (100 MHz above the channel).

| Project row | Limit | Worst | At | Range | Netlist | Status |
|---|---|---|---|---|---|---|
| model_b1db (dBm) | >= -12 | -7.62 | ss_hot | -7.62 to -1.99 | model | met |
| model_b1db_loop (dB) | >= 3 | 4.96 | ss_cold | 4.96 to 6.36 | model | met |

The model rows come from the model bench, which fits the Verilog-A model at
each corner from block runs of the cells (the core extracted) and runs the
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
`results/rejection_frontier.csv`) finds at best 4.53 dB with 45 deg at tt,
ss_hot and ff_cold with g a as built, 5.46 dB if g a were held over the
corners, and about 5.3 dB with a forward path twice as fast and g a held
within 10 %. The core's own row tia_pm_core is met with the core extracted,
but signoff holds it open while the buffer, replica and bias that load the
core have no layout. `signoff/pending` lists these open rows.

Beside the rows, the benches print what a designer reads at each corner. At
tt the closed loop has g a of 4.0 at -29 deg, a forward path (rfin to outn)
lagging 18 deg at 915 MHz (29 deg at ss_hot), CS and CG path gains of 5.6
and 5.0, and the least-\|S11\| bank code 8. The CS over CG path gain ratio
is 1.02 to 1.21 over the corners and 0.99 to 1.26 over the 16 mismatch
samples at tt (1.12 nominal).

With loop_en low, the IP is a weak LNA, because the buffer's coupling
capacitors short outn at RF. The figures below are from the same runs.

| Loop off | Full range | Low power |
|---|---|---|
| gain (dB) | 15.7 to 17.8 | 16.3 to 17.9 |
| worst S11, 902 to 928 MHz (dB) | -9.1 to -10.2 | -9.1 to -10.3 |
| NF (dB) | 4.9 to 6.3 | 6.4 to 8.2 |

Two repairs of the loop-off mode were built and measured. Neither kept the
loop margin within the 3 deg allowed at ss_hot, so neither was kept (design
notes, section 2.3).

The corner crossings (`make crossings`, `results/crossings.csv`) ran every
block's shortest bench once on the design before the seventh attempt on
rejection (design notes, section 2.2), with the core extracted, at ss with
typical passives at 1.71 V and -20 C, ff at 1.71 V and 85 C, and ss and ff
with the passive corners swapped. Every binding row held there. The low-power supply
power reached 23.4 and 23.5 mW at the two hot crossings with low passives,
above the 20 mW that the specification sets at the typical corner.

The fitted model also sweeps B1dB and out-of-band IIP3 against blocker
offset (`make model-sweep`, `results/model_sweep.csv`). B1dB follows the
closed form of the interferer-reflecting loop within 0.5 dB. The model's
IIP3 lies up to 4.6 dB below it above the channel, because the closed form
takes the loop as open in band and the buffer's control voltage as the
branch current times Ro (design notes, section 4). The
[datasheet](doc/datasheet.rst) gives the curves of both ranges with the loop
on and off.

## 3 Layout of the core

The core is drawn by one Magic script, `layout/leerx_core.tcl`, with the
kit's device generators. The slice row and the CG with its input coupling
sit on the left, rfin enters on metal4 at the left edge, and the three RF
TIAs and the core bias sit on the right with outp and outn on the far edge.
The whole signoff run of `signoff/leerx_core.toml` found no DRC error in
Magic or KLayout and an LVS match. It gives an area of 40,907 um2
(333.1 by 122.8 um) and 3,112 fF of wiring capacitance. The extraction
holds 685 devices.

![Drawn core](doc/leerx_core_layout.png)

## 4 Use

Two commands set up and check the design on a new machine of this kind:

| Command | What it does |
|---|---|
| `make characterise` | netlists the cells, draws the core and runs every bench at the typical corner |
| `make test` | netlists the cells and runs the measurement tests |

`make signoff` draws the core and runs `signoff run` on every configuration
in `signoff/`, as CI does (`.ci/run`). The last `.ci/run`, in a clean clone
with an empty HOME on 8 cores, took 22.6 min and 151 CPU minutes (user
time). In the sign-off of `signoff/leerx.toml` the benches took 17.7 min
and the planted faults 3.2 min, and the sign-off of
`signoff/leerx_core.toml` took under 2 min.
`make layout` draws the core into `build/layout/`, and `make layout-png`
remakes its picture. `make model` compiles the Verilog-A model with OpenVAF.
`make loop-sweep`, `make blocker-sweep`, `make crossings`, `make model-sweep`
and `make frontier` run the longer design maps and write `results/`. The loop
map runs on the schematic of the core, and the last two run on the model
fitted at tt, ss_hot and ff_cold. `make datasheet-curves` runs the curve
benches of the datasheet and `make datasheet` draws its plots and remakes
its table from the last whole sign-off runs in `build/signoff/`.
`make loop-budget` splits the loop gain into its segments at every unity
crossing and at 915 and 1015 MHz, fits the CG TIA's poles and takes g a
apart into its factors, with the core extracted, at tt, ss_hot and ff_cold
(`results/loop_budget.csv`, `results/ga_factors.csv`). It also runs the loop
bench's mismatched sources and splits the loop gain at the source and
crossing of least margin, beside the matched source at that frequency, and
fails where that margin and the loop bench's differ by more than 2 deg.
`make loop-budget BUDGET_CORNERS=sf,fs` adds the skewed corners to both tables.
`make nf-mismatch-ss-hot` runs the noise bench's 16 mismatch samples at
ss_hot (`results/nf_mismatch_ss_hot.csv`).

The project needs these tools on PATH: ngspice 45, OpenVAF, xschem, Magic,
Netgen, KLayout, GNU make, Python 3 with the packages of `requirements.txt`, and
`signoff`, the project's sign-off command. `signoff` judges every row of the
specification at every corner, with DRC, LVS and extraction of the drawn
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
| `layout/leerx_core.tcl` | Magic drawing of the core |
| `board/board.spice` | port side parts, mixer load, LO and reference current |
| `benches/` | one ngspice deck for each bench of the specification, and the curve decks of the datasheet |
| `leerx/measure.py` | raw-file reader and the RF figures of the benches |
| `leerx/budget.py` | loop gain by segments, the CG TIA's poles and the factors of g a |
| `model/` | Verilog-A model, its block decks and fit, the model bench, closed form, sweeps and frontier |
| `scripts/` | loop map, corner crossings, datasheet table and plots, and the layout picture |
| `signoff/` | sign-off configurations, locked limits and open items |
| `tests/` | tests of the measurement module, the fit, the closed form, the sweeps and the symbol, their inputs and the planted faults |
| `doc/` | datasheet, design review, design notes and their pictures |
