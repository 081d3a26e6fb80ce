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
               |         |      |      |   leerx_cg (1:N) -> TIA (CG) ---- outn --+-- mixer quad
              Lc        Lt    leerx_bank   8 x leerx_slice -> TIA (CS)            |   (bench load)
             choke     4 nH   4-bit MIM                                           |
               |         |      |                                                 |
              vss        +------+--- tka -- Rser -- Cdc -- leerx_buffer <-- outn -+
                                                               ^
                                       iref -> leerx_bias -> leerx_replica
```

## 2 Results

RESULTS_TABLE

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
