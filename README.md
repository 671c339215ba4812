# pulley-bias

pulley-bias is an adaptive well-bias generator for the SRAM macros of a duty-cycled inference accelerator on SKY130. It senses the die's NMOS-to-PMOS threshold skew with a Vth-drop detector and drives the deep-n-well-isolated p-well (VPW) of the array so that the skew seen by the detector is that of the typical corner. The well rests at 0.2 V of forward bias at tt and moves between 0 V and VLIM (0.39 V). The detector follows Sect. 3.2 and Fig. 5 of "A 0.15-um FD-SOI Substrate Bias Control SRAM with Inter-Die Variability Compensation Scheme". That design drives the substrate with charge pumps under bang-bang control, while pulley-bias drives a bulk p-well continuously through an analog loop, so it has no clock and no limit cycle.

Every block is hand-written SPICE on the kit's devices, one block a file in `cells/`.

```
            +--------+ block_en, preset, run, hold_g
  EN ------>| pb_ctl |<--- bias_ok ------------------------------+
            +--------+--------------------------------------+    |
  +---------+ nbias, pbias                                  |    |
  | pb_bias |----------+--------------+---------------------|----+
  +---------+          |              |                     v
  +---------+  VLIM    |              v                +---------+
  | pb_vlim |-------------------> lim +--------+  OUT  | pb_hold |----+---> VPW
  +---------+          |              | pb_ota |------>+---------+    |   (array p-well)
  +--------+  REF      |          -   |        |                      |
  | pb_ref |-------------------------->        |                      |
  +--------+           v          +   +--------+                      |
                  +--------+  DETECT  ^                               |
                  | pb_det |----------+                               |
                  +--------+ <----------------- PW (detector well) ---+
```

## Results

Every figure below comes from the schematic (transistor level, estimated wire loads) in `signoff run signoff/pulley_bias.toml`, with the folded bench array and 50 pF on the well. No figure comes from an extracted layout or from the model yet, because neither is built. `doc/results.rst` lists every figure of every bench at every corner from the same run, and `doc/crossings.rst` holds the crossings run.

| Figure | tt | ss_cold | ff_hot | sf | fs | Limit | Bench |
|---|---|---|---|---|---|---|---|
| Settled well (V) | 0.198 | 0.215 | 0.201 | 0.000 | 0.386 | 0.175 to 0.225 at tt; rail on the skew-reducing side | wake |
| DETECT minus VDD/2, settled (mV) | 0.9 | 0.9 | 0.7 | -102 | 267 | | wake |
| Wake-up to within 5 mV (us) | 2.60 | 4.08 | 1.79 | 1.27 | 1.47 | 5 | wake |
| Highest well in wake-up (V) | 0.198 | 0.215 | 0.201 | 0.010 | 0.395 | 0.40 | wake |
| Residual, 3 sigma of 30 samples (mV) | -3.4 to 4.8 | -3.6 to 5.1 | -3.5 to 4.5 | | | 15 (stretch 6) | residual |
| Detector balance, nominal (V) | 0.199 | 0.216 | 0.201 | below 0 | above 0.45 | | balance |
| Detector balance, 3 sigma of 30 samples (V) | 0.189 to 0.209 | 0.200 to 0.234 | 0.185 to 0.217 | | | see below | balance |
| k_det (V/V) | -1.28 | -0.99 | -1.61 | -3.59 | -0.38 | | balance |
| VLIM (V) | 0.390 | 0.385 | 0.393 | 0.387 | 0.392 | 0.38 to 0.40 | balance |
| Main loop phase margin, 20 to 100 pF (deg) | 82 to 93 | 86 to 94 | 75 to 90 | 89 to 91 | 58 to 82 | 50 | loop |
| The same at a 0.05 V well (deg) | 87 to 92 | 89 to 92 | 84 to 91 | 91 to 92 | 71 to 85 | 50 | loop |
| Limit loop phase margin, 20 to 100 pF (deg) | 70 to 93 | 77 to 101 | 66 to 84 | not measured | 58 to 67 | 50 | limloop |
| Bias t90 after a 10 us ramp (us) | 0 | 0 | 0 | 0 | 0 | 2 | startup |
| Highest well on the ramp (V) | 0.242 | 0.215 | 0.250 | 0.021 | 0.413 | 0.40 | startup |
| Refresh dip (mV) | 0.13 | 0.13 | 0.38 | 0.01 | 0.77 | 20 | refresh |
| Refresh to within 5 mV (us) | 1.04 | 1.28 | 0.91 | 1.15 | 0.85 | 5 | refresh |
| Hold droop in 10 us (mV) | | | 14.7 | | | 20 at ff_hot | hold |
| Active supply current (uA) | 160.6 | | 221.6 | | | 220 at tt | supply |
| Power-down supply current (uA) | 0.005 | | 0.557 | | | 1 at ff_hot | supply |

The balance windows are 0.175 to 0.225 V at tt, 0.05 to 0.33 V at ss_cold and 0.05 to 0.23 V at ff_hot. At tt the nominal balance is 0.197 and 0.197 V at 0 and 85 C and 0.196 and 0.201 V at 1.62 and 1.98 V, against 0.17 to 0.23 V. At sf the well rails at 0 V and at fs at VLIM, each on the side that reduces the skew.

Four rows are not met, and each stands in `signoff/pending` with its reason:

- The well overshoots to 0.413 V at fs on the supply ramp, when it first reaches VLIM (startup_peak).
- At sf the clamp holds the well 35 mV below VLIM, outside the band in which the bench measures the limit loop (limit_margin). At every other corner the limit loop has 58 degrees or more.
- The hold droops 142 mV in 10 us at fs, 1.98 V and 85 C, where the well rails at VLIM and the array leaks most (hold_droop_fs_hot).
- The model's agreement row waits for the model.

The failures met on the way and their causes are in `doc/design_notes.rst`.

## Use

You need ngspice, the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with `venv`, and `signoff`, the project's sign-off command, which is installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make wake` | Runs the tt wake-up, prints its figures and writes `doc/wake_tt.png` |
| `make test` | Runs pytest, then `signoff run` on each configuration in `signoff/` |
| `make tables` | Builds the gm/ID and inverter delay tables in `build/tables` |
| `make budget` | Prints the residual error budget, the balance prediction and the simulated balance rows of the last `signoff run` |
| `make array` | Types out the bench array, folded and full, with `benches/gen_array.py` |
| `make array-check` | Compares the folded array with the full one and writes `doc/array_check.rst` (about 5 minutes) |
| `make crossings` | Runs each block's shortest bench at the crossings and writes `doc/crossings.rst` (about 15 minutes) |
| `make results` | Writes `doc/results.rst` from the last `signoff run` |

`make test` is what continuous integration runs, through `.ci/run`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a block, then `pb_core` and `pulley_bias` |
| `benches/` | ngspice decks, the bench bit cell and the generated array |
| `pulley/` | Raw-file reading, measurements, tables, budget and plots |
| `signoff/` | The configuration, the copied limits and the pending list |
| `tests/` | pytest cases, `cases/` (own inputs), `fixtures/`, `faults/` (planted bugs) |
| `doc/` | Datasheet, design review, design notes and plots |
