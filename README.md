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

pb_ota, pb_det and pb_hold are drawn by `layout/draw.py` and signed off on their own (DRC in Magic and the kit's KLayout deck, LVS, and their own row on the extracted netlist). pb_bias, pb_vlim, pb_ref and pb_ctl are still schematic. Every figure in the first table comes from `signoff run signoff/pulley_bias.toml`, with the three drawn cells simulated as extracted netlists (capacitance only) and the other four as schematics, with the folded bench array and 50 pF on the well. The model's figures come from the Verilog-A model `model/pulley_bias.va`, fitted at each corner by the `model` bench. `doc/datasheet.rst` gives the wake-up time line and the longest hold at each corner. `doc/results.rst` lists every figure of every bench at every corner from the same run, and `doc/crossings.rst` holds the crossings run, made with the same netlists.

| Figure | tt | ss_cold | ff_hot | sf | fs | Limit | Bench |
|---|---|---|---|---|---|---|---|
| Settled well (V) | 0.205 | 0.222 | 0.207 | 0.000 | 0.387 | 0.175 to 0.225 at tt; rail on the skew-reducing side | wake |
| DETECT minus VDD/2, settled (mV) | 0.9 | 0.9 | 0.6 | -99 | 290 | | wake |
| Wake-up to within 5 mV (us) | 2.65 | 4.23 | 1.79 | 1.28 | 1.50 | 5 | wake |
| Highest well in wake-up (V) | 0.205 | 0.222 | 0.207 | 0.009 | 0.3997 | 0.40 | wake |
| Residual, 3 sigma of 30 samples (mV) | -3.8 to 6.6 | -4.0 to 7.1 | -3.8 to 6.0 | | | 15 (stretch 6) | residual |
| Detector balance, nominal (V) | 0.205 | 0.223 | 0.207 | below 0 | above 0.45 | | balance |
| Detector balance, 3 sigma of 30 samples (V) | 0.192 to 0.217 | 0.201 to 0.247 | 0.187 to 0.223 | | | see below | balance |
| k_det (V/V) | -1.31 | -1.02 | -1.63 | -3.56 | -0.37 | | balance |
| VLIM (V) | 0.390 | 0.385 | 0.393 | 0.387 | 0.392 | 0.38 to 0.40 | balance |
| Main loop phase margin, 20 to 100 pF (deg) | 81 to 92 | 86 to 93 | 74 to 88 | 89 to 92 | 59 to 83 | 50 | loop |
| Loop well pole, 20 to 100 pF (kHz) | 2380 to 6709 | 2262 to 6108 | 2458 to 7282 | 2651 to 6767 | 1936 to 6801 | | loop |
| The same at a 0.05 V well (deg) | 86 to 91 | 88 to 92 | 83 to 89 | 91 to 92 | 69 to 82 | 50 | loop |
| Limit loop phase margin, 20 to 100 pF (deg) | 69 to 92 | 76 to 100 | 64 to 82 | not measured | 56 to 65 | 50 | limloop |
| Bias t90 after a 10 us ramp (us) | 0 | 0 | 0 | 0 | 0 | 2 | startup |
| Highest well on the ramp (V) | 0.244 | 0.222 | 0.260 | 0.019 | 0.420 | 0.40 | startup |
| Refresh dip (mV) | 0.12 | 0.28 | 0.34 | 0.05 | 0.69 | 20 | refresh |
| Refresh to within 5 mV (us) | 0 | 0 | 0.77 | 1.22 | 0.87 | 5 | refresh |
| Hold droop in 10 us (mV) | 2.9 | 3.1 | 15.9 | 2.5 | 19.9 | 20 at ff_hot | hold |
| Longest hold, to 20 mV of droop (us) | more than 101 | more than 101 | 13.8 | more than 101 | 10.1 | | hold |
| Active supply current (uA) | 160.2 | | 221.8 | | | 220 at tt | supply |
| Power-down supply current (uA) | 0.005 | | 0.558 | | | 1 at ff_hot | supply |
| Model wake-up (us), model | 2.78 | 4.14 | 1.95 | 1.44 | 1.29 | | model |
| Model error against the core (%) | 4.9 | -2.1 | 8.7 | 12.7 | -13.9 | 15 | model |
| Fitted well pole (kHz), model fit | 3886 | 3424 | 4473 | 3870 | 3900 | | model |

A refresh time of 0 means that the well never left the 5 mV band. The hold bench runs for 101 us after EN falls, and the hold rows at corners other than ff_hot come from the stretch row hold_every_corner. The model's error is taken against the core's wake-up under the same bench, and against 1 us where the core's wake-up is shorter. The balance windows are 0.175 to 0.225 V at tt, 0.05 to 0.33 V at ss_cold and 0.05 to 0.23 V at ff_hot. At tt the nominal balance is 0.203 and 0.204 V at 0 and 85 C and 0.203 and 0.208 V at 1.62 and 1.98 V, against 0.17 to 0.23 V. At sf the well rails at 0 V and at fs at VLIM, each on the side that reduces the skew.

The rows that the layout sets are compared below. The schematic column comes from `signoff sim signoff/pulley_bias.toml BENCH --corner CORNER --schematic` on the same cells, whose schematics list the same fingers and resistor segments as the layout but carry no wire load.

| Row | Corner | Schematic | Extracted | Limit |
|---|---|---|---|---|
| residual, 3 sigma of 30 samples (mV) | tt | -4.7 to 6.0 | -3.8 to 6.6 | 15 |
| | ss_cold | -5.0 to 6.4 | -4.0 to 7.1 | 15 |
| | ff_hot | -4.6 to 5.5 | -3.8 to 6.0 | 15 |
| wakeup (us) | tt | 2.56 | 2.65 | 5 |
| | ss_cold | 4.01 | 4.23 | 5 |
| | ff_hot | 1.78 | 1.79 | 5 |
| | sf | 1.27 | 1.28 | 5 |
| | fs | 1.46 | 1.50 | 5 |
| hold_droop (mV) | ff_hot | 14.4 | 15.9 | 20 |

signoff's own table marks every row "on the schematic" while any cell of the configuration is undrawn. Its note names the four cells that are simulated from their schematics, and the run folder holds the extracted netlists of the other three.

Each drawn cell also has a configuration of its own, which ends SIGNOFF PASS:

| Configuration | Row | Figure (extracted) | Limit |
|---|---|---|---|
| `signoff/pb_ota.toml` | residual, the op-amp's offset alone, 3 sigma of 30 samples | -3.5 to 5.9 mV at tt | 15 mV |
| | residual_extremes, the same at ss_cold and ff_hot | -3.6 to 6.4 mV (ss_cold), -3.6 to 5.1 mV (ff_hot) | 15 mV |
| `signoff/pb_det.toml` | function_tt, the detector's balance alone at tt | 0.205 V | 0.175 to 0.225 V |
| `signoff/pb_hold.toml` | hold_droop, the switch alone at ff_hot | 0.29 mV | 20 mV |
| | inject, the step when the switch opens | -0.25 to -0.09 mV | 1 mV |

Three rows of `signoff/pulley_bias.toml` are not met, and each stands in `signoff/pending` with its reason:

- The well overshoots to 0.420 V at fs on the supply ramp, when it first reaches VLIM (startup_peak).
- At sf the clamp holds the well 35 mV below VLIM, outside the band in which the bench measures the limit loop (limit_margin). At every other corner the limit loop has 56 degrees or more.
- The hold droops 146 mV in 10 us at fs, 1.98 V and 85 C, where the well rails at VLIM and the array leaks most (hold_droop_fs_hot).
The residual's 6 mV stretch row is missed at tt and ss_cold (6.6 and 7.1 mV). The read static noise margin of the bench cell spreads 0.69 times as much over tt, fs and sf with the loop as with a fixed 0.2 V well, against the stretch row's 0.5 (`snm` bench, tt run), because the well rails at fs and sf and cannot reach the PMOS. The failures met on the way and their causes are in `doc/design_notes.rst`.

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
