# pulley-bias

pulley-bias is an adaptive well-bias generator for the SRAM macros of a duty-cycled inference accelerator on SKY130. It senses the die's NMOS-to-PMOS threshold skew with a Vth-drop detector and drives the deep-n-well-isolated p-well (VPW) of the array so that the skew seen by the detector is that of the typical corner. The well rests at 0.2 V of forward bias at tt and moves between 0 V and VLIM (0.39 V for nominal devices; device mismatch moves VLIM, so on some dies the well rails above 0.40 V). Near the top of the range the limit stage shares control with the loop, so a die whose skew needs a well near or above VLIM settles below VLIM, with DETECT more than 15 mV above mid-supply. The detector follows Sect. 3.2 and Fig. 5 of "A 0.15-um FD-SOI Substrate Bias Control SRAM with Inter-Die Variability Compensation Scheme". That design drives the substrate with charge pumps under bang-bang control, while pulley-bias drives a bulk p-well continuously through an analog loop, so it has no clock and no limit cycle.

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

pb_ota, pb_det and pb_hold are drawn by `layout/draw.py` and signed off on their own (DRC in Magic and the kit's KLayout deck, LVS, and their own rows on the extracted netlist). pb_bias, pb_vlim, pb_ref and pb_ctl are still schematic. Every figure in the first table comes from `signoff run signoff/pulley_bias.toml`, with the three drawn cells simulated as extracted netlists (capacitance only) and the other four as schematics, with the folded bench array and 50 pF on the well. The model's figures come from the Verilog-A model `model/pulley_bias.va`, fitted at each corner by the `model` bench. `doc/datasheet.rst` gives the operating conditions, the wake-up time line, how to drive EN and the longest hold at each corner. `doc/results.rst` lists every figure of every bench at every corner from the same run, and `doc/crossings.rst` holds the crossings run, made with the same netlists.

| Figure | tt | ss_cold | ff_hot | sf | fs | Limit | Bench |
|---|---|---|---|---|---|---|---|
| Settled well (V) | 0.195 | 0.203 | 0.203 | 0.000 | 0.383 | 0.175 to 0.225 at tt; rail on the skew-reducing side | wake |
| DETECT minus VDD/2, settled (mV) | 3.5 | 3.0 | 4.7 | -125 | 315 | | wake |
| Wake-up to within 5 mV (us) | 2.94 | 4.46 | 2.41 | 0 | 1.97 | 5 | wake |
| Highest well in wake-up (V) | 0.195 | 0.203 | 0.203 | 0.004 | 0.383 | 0.40 | wake |
| Residual, 3 sigma of 30 samples (mV) | -3.5 to 9.8 | -4.5 to 9.9 | -1.8 to 10.6 | | | 15 (stretch 6) | residual |
| Detector balance, nominal (V) | 0.198 | 0.206 | 0.205 | below 0 | above 0.45 | | balance |
| Detector balance, 3 sigma of 30 samples (V) | 0.187 to 0.206 | 0.188 to 0.225 | 0.186 to 0.219 | | | see below | balance |
| k_det (V/V) | -1.46 | -1.21 | -1.77 | -4.05 | -0.43 | | balance |
| VLIM, nominal devices (V) | 0.390 | 0.385 | 0.393 | 0.387 | 0.392 | 0.38 to 0.40 | balance |
| Main loop phase margin, 20 to 100 pF (deg) | 83 to 92 | 86 to 93 | 78 to 90 | 90 to 92 | 62 to 84 | 50 | loop |
| Loop well pole, 20 to 100 pF (kHz) | 2326 to 5291 | 2012 to 4566 | 2558 to 5880 | 2467 to 5322 | 1968 to 5075 | | loop |
| The same at a 0.05 V well (deg) | 85 to 92 | 87 to 93 | 82 to 90 | 92 to 93 | 66 to 84 | 50 | loop |
| Limit loop phase margin, 20 to 100 pF (deg) | 75 to 100 | 84 to 109 | 71 to 93 | not measured | 67 to 91 | 50 | limloop |
| Bias t90 after a 10 us ramp (us) | 0 | 0 | 0 | 0 | 0 | 2 | startup |
| VDD at bias_ok on the ramp (V) | 1.51 | 1.51 | 1.52 | 1.55 | 1.46 | 1.60 | startup |
| Highest well on the ramp (V) | 0.195 | 0.203 | 0.205 | 0.010 | 0.387 | 0.40 | startup |
| Refresh dip (mV) | 0.09 | 0.07 | 0.29 | 0.03 | 0.57 | 20 | refresh |
| Refresh to within 5 mV of the settled well (us) | 1.95 | 2.75 | 1.43 | 1.10 | 1.26 | 5 | refresh |
| Hold droop in 10 us (mV) | 3.0 | 3.2 | 12.3 | 1.9 | 15.9 | 20 at ff_hot | hold |
| Longest hold, to 20 mV of droop (us) | more than 101 | more than 101 | 19.9 | more than 101 | 14.2 | | hold |
| Active supply current (uA) | 98.7 | | 138.5 | | | 220 at tt; 100 for the p-well loop | supply |
| Power-down supply current (uA) | 0.013 | | 0.573 | | | 1 at ff_hot | supply |
| Well rise and fall on a 0.18 V supply step (mV) | 4.3 and -7.0 | | 4.7 and -8.8 | | | 20 | supply_step |
| Model wake-up (us), model | 3.19 | 4.68 | 2.30 | 0 | 1.63 | | model |
| Model error against the core (%) | 8.5 | 4.8 | -4.6 | 0 | -17.2 | 15 | model |
| Fitted well pole (kHz), model fit | 3798 | 3017 | 4631 | 3746 | 3843 | 3000 | model |

The refresh bench pulls the held well 41 to 46 mV low while EN is low, so every refresh has something to restore. A refresh of a well near its settled value moves it by more than the refresh dips before the loop restores it, because the preset brings OUT near the held well only within the follower's offset. The hold bench runs for 101 us after EN falls, and the hold rows at corners other than ff_hot come from the stretch row hold_every_corner. The model's error is taken against the core's wake-up under the same bench, and against 1 us where the core's wake-up is shorter; at sf both are 0, because the well never leaves its band. The balance windows are 0.175 to 0.225 V at tt, 0.05 to 0.33 V at ss_cold and 0.05 to 0.23 V at ff_hot. At tt the nominal balance is 0.190 and 0.203 V at 0 and 85 C and 0.195 and 0.200 V at 1.62 and 1.98 V, against 0.17 to 0.23 V. At sf the well rails at 0 V and at fs just below VLIM, each on the side that reduces the skew.

signoff's own table marks every row "on the schematic" while any cell of the configuration is undrawn. Its note names the four cells that are simulated from their schematics, and the run folder holds the extracted netlists of the other three.

Each drawn cell also has a configuration of its own, which ends SIGNOFF PASS:

| Configuration | Row | Figure (extracted) | Limit |
|---|---|---|---|
| `signoff/pb_ota.toml` | residual, the op-amp's offset alone, 3 sigma of 30 samples | -4.2 to 12.0 mV at tt | 15 mV |
| | residual_extremes, the same at ss_cold and ff_hot | worst -5.2 to 12.4 mV (ss_cold) | 15 mV |
| `signoff/pb_det.toml` | function_tt, the detector's balance alone at tt | 0.198 V | 0.175 to 0.225 V |
| `signoff/pb_hold.toml` | hold_droop, the switch alone at ff_hot | 0.29 mV | 20 mV |
| | inject, the step when the switch opens | -0.25 to -0.09 mV | 1 mV |

Four rows of `signoff/pulley_bias.toml` are not met, and each stands in `signoff/pending` with its reason:

- At sf the clamp holds the well 43 mV below VLIM, outside the band in which the bench measures the limit loop (limit_margin). At every other corner the limit loop has 67 degrees or more.
- The hold droops 133 mV in 10 us at fs, 1.98 V and 85 C, where the well rails at VLIM and the array leaks most (hold_droop_fs_hot).
- At fs the model's wake-up is 17.2 % faster than the core's (model_agreement), because the core creeps the last 10 mV to the clamp while its first stage recovers.
- The wake-up at ss_cold is 4.46 us, inside the locked 5 us but slower than the class-A op-amp's 4.23 us, which the class-AB stage was to keep (project row wakeup_ss_cold_class_ab). The class-A figure came from a preset that left OUT above the held well.

The residual's 6 mV stretch row is missed at every corner it runs (9.8 to 10.6 mV). The read static noise margin of the bench cell spreads 0.69 times as much over tt, fs and sf with the loop as with a fixed 0.2 V well, against the stretch row's 0.5 (`snm` bench, tt run), because the well rails at fs and sf and cannot reach the PMOS. The failures met on the way and their causes are in `doc/design_notes.rst`.

## Use

```
make wake
make test
```

`make wake` runs the typical wake-up and writes its plot to `build/plots/wake_tt.png`. It builds what it needs first (the Python environment and the drawn cells' GDS), so it works on a fresh clone. `make test` runs the unit tests and then sign-off on every configuration.

You need ngspice, OpenVAF, the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with `venv`, and `signoff`, the project's sign-off command, which is installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make gds` | Draws pb_ota, pb_det and pb_hold into `build/gds` with `layout/draw.py` |
| `make layout-plots` | Writes `doc/layout_pb_ota.png`, `doc/layout_pb_det.png` and `doc/layout_pb_hold.png` from the GDS |
| `make model` | Compiles `model/pulley_bias.va` with OpenVAF into `build/model/pulley_bias.osdi` |
| `make plots` | Writes the datasheet's plots into `doc/` from the last `signoff run` |
| `make wake` | Draws the cells, runs the tt wake-up, prints its figures and writes `build/plots/wake_tt.png` |
| `make test` | Runs pytest, draws the three cells, compiles the model, then runs `signoff run` on each configuration in `signoff/` |
| `make tables` | Builds the gm/ID and inverter delay tables in `build/tables` |
| `make budget` | Prints the residual error budget, the balance prediction and the simulated balance rows of the last `signoff run` |
| `make array` | Types out the bench array, folded and full, with `benches/gen_array.py` |
| `make array-check` | Compares the folded array with the full one and writes `doc/array_check.rst` (about 5 minutes) |
| `make crossings` | Runs each block's shortest bench at the crossings and writes `doc/crossings.rst` (about 30 minutes) |
| `signoff sim signoff/pulley_bias.toml tracking` | Prints the threshold shift of the detector's and the bench cell's devices at each corner, for the datasheet's tracking ratios |
| `make duty-cycle` | Fits the model at ff_hot and at fs (1.98 V, 85 C), runs 1 ms of hold and refresh on it, and writes `doc/duty_cycle.rst` (about 5 minutes) |
| `make hold-temperature` | Fits the model at each corner and at 0, 27, 55 and 85 C, runs the longest hold on it, and writes `doc/hold_temperature.rst` (about 15 minutes) |
| `make results` | Writes `doc/results.rst` from the last `signoff run` |

`make test` is what continuous integration runs, through `.ci/run`. The two model records run outside it, on 2 cores; `RECORDS_FLAGS="--out FOLDER --reuse"` puts the fits elsewhere and keeps fits already there.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a block, then `pb_core` and `pulley_bias` |
| `layout/` | `draw.py`, the gdstk script that draws pb_ota, pb_det and pb_hold |
| `model/` | The Verilog-A loop model and its model-view subcircuit |
| `benches/` | ngspice decks, the bench bit cell and the generated array |
| `pulley/` | Raw-file reading, measurements, fits, the model's parameters, the read-margin bench, tables, budget and plots |
| `signoff/` | The configurations, the copied limits and the pending list |
| `tests/` | pytest cases, `cases/` (own inputs), `fixtures/`, `faults/` (planted bugs) |
| `doc/` | Datasheet, design review, design notes and plots |
