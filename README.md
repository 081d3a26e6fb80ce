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

The figures below come from the last whole run of `signoff run
signoff/leerx.toml`, on the schematic netlists of every cell, at the four
corners of the specification (tt, ss_hot, ss_cold, ff_cold) and 16 mismatch
samples at tt. Every figure is from the schematic: no cell is drawn yet. The
worst value and its corner are given with the range over the corners.

| Row | Limit | Worst | At | Range | Status |
|---|---|---|---|---|---|
| gain_full (dB) | >= 12 | 18.2 | ff_cold | 18.2 to 20.3 | met |
| nf_full (dB) | <= 5.5 | 5.00 | ss_hot | 3.83 to 5.00 | met |
| nf_lowpower (dB) | <= 7.5 | 6.56 | ss_hot | 5.28 to 6.56 | met |
| s11_full (dB) | <= -9 | -14.2 | tt | -16.3 to -14.2 | met |
| s11_lowpower (dB) | <= -9 | -14.1 | tt | -16.1 to -14.1 | met |
| rejection_full (dB) | >= 7 | 3.99 | ff_cold | 3.99 to 5.15 | missed, open |
| rejection_lowpower (dB) | >= 7 | 3.98 | ff_cold | 3.98 to 5.14 | missed, open |
| blocker (dB) | -1 to 1 | 0.25 | ss_hot | 0.09 to 0.25 | met |
| loop_pm_full (deg) | >= 45 | 53.5 | ss_hot | 53.5 to 86.2 | met |
| loop_pm_lowpower (deg) | >= 45 | 53.7 | ss_hot | 53.7 to 86.4 | met |
| rezin_full (ohm) | >= 0 | 0.37 | ff_cold | 0.37 to 0.49 | met |
| rezin_lowpower (ohm) | >= 0 | 0.37 | ff_cold | 0.37 to 0.49 | met |
| replica_pm (deg) | >= 60 | 82.6 | ff_cold | 82.6 to 85.5 | met |
| power_full (mW) | <= 32 | 23.6 | tt | | met |
| power_lowpower (mW) | <= 20 | 18.4 | tt | | met |
| notch_low (MHz) | <= 860 | 835 | ff_cold | 740 to 835 | met |
| notch_high (MHz) | >= 940 | 949 | ss_hot | 949 to 1056 | met |
| function_typical (dB) | >= 12 | 19.1 | tt | | met |
| function (dB) | >= 12 | 18.0 | ff_cold | 18.0 to 20.1 | met |
| tia_pm (deg) | >= 45 | 59.0 | ss_hot | 59.0 to 65.2 | met |
| startup (us) | <= 10 | 1.91 | ss_cold | 1.69 to 1.91 | met |
| nf_full_mismatch (dB) | <= 5.5 | 4.75 | tt, sample 11 | 4.45 to 4.75 | met |
| nf_lowpower_mismatch (dB) | <= 7.5 | 6.16 | tt, sample 2 | 5.82 to 6.16 | met |
| model_rejection (dB) | <= 1.5 | | | | model not built, open |
| iip3_oob (dBm), stretch | >= 5 | | | | model not built |
| nf_full_typical (dB), stretch | <= 4.5 | 4.55 | tt | | missed |

The rejection rows are out of reach of the present loop. They are measured
against the IP's own loop-off state, in which the coil and bank stay on rfin
and leave it near the incident voltage at 1015 MHz, and the loop map
(`results/loop_sweep.csv`) finds no point with both 7 dB and 45 deg of loop
margin. The design notes record each attempt. `signoff/pending` lists every
open row and every part not built yet: the Verilog-A model, the drawn and
extracted core, and the planted faults.

Beside the rows, the benches print what a designer reads at each corner. At
tt the closed loop has g a of 3.9 at -25 deg, a forward path (rfin to outn)
lagging 15 deg at 915 MHz, CS and CG path gains of 5.5 and 4.8, TIA
transimpedances of 100 ohm (CS, full range), 217 ohm (CS, low power) and
434 ohm (CG), and the least-\|S11\| bank code 8. The forward path lags
25.9 deg at ss_hot, just past the 25 deg budget of the plan.

## 3 Use

Two commands set up and check the design on a new machine of this kind:

| Command | What it does |
|---|---|
| `make characterise` | netlists the cells and runs every bench at the typical corner |
| `make test` | netlists the cells and runs the measurement tests |

`make signoff` runs `signoff run` on every configuration in `signoff/`, as CI
does (`.ci/run`). `make loop-sweep` and `make blocker-sweep` run the longer
design maps and write `results/`.

The project needs these tools on PATH: ngspice 45, xschem, GNU make, Python 3
with the packages of `requirements.txt`, and `signoff`, the project's
sign-off command. `signoff` judges every row of the specification at every
corner. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, with its
reason. The sky130A kit is taken from `$PDK_ROOT`.

## 4 Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| `xschem/` | the seven leaf cells, one schematic and symbol each |
| `spice/leerx_core.spice` | CG, eight slices, TIAs, input coupling and bias |
| `spice/leerx.spice` | top level with buffer, replica, bias, bank, Rser and Cdc |
| `board/board.spice` | port side parts, mixer load, LO and reference current |
| `benches/` | one ngspice deck for each bench of the specification |
| `leerx/measure.py` | raw-file reader and the RF figures of the benches |
| `scripts/loop_sweep.py` | design map of the reflecting loop |
| `signoff/` | sign-off configuration, locked limits and open items |
| `doc/` | design review and design notes |
