# pulley-bias

pulley-bias is an adaptive well-bias generator for the SRAM macros of a duty-cycled inference accelerator on SKY130. It senses the die's NMOS-to-PMOS threshold skew with a Vth-drop detector and drives the deep-n-well-isolated p-well (VPW) of the array so that the skew seen by the detector is that of the typical corner. The well rests at 0.2 V of forward bias at tt and moves between 0 V and VLIM (0.39 V). The detector follows Sect. 3.2 and Fig. 5 of "A 0.15-um FD-SOI Substrate Bias Control SRAM with Inter-Die Variability Compensation Scheme". That design drives the substrate with charge pumps under bang-bang control, while pulley-bias drives a bulk p-well continuously through an analog loop, so it has no clock and no limit cycle.

Every block is hand-written SPICE on the kit's devices, one block a file in `cells/`.

```
            +--------+ block_en, run, hold_g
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

The figures below come from the schematic (transistor level, estimated wire loads) at the typical corner (tt, 1.8 V, 27 C), from `signoff run signoff/pulley_bias.toml` and `signoff sim signoff/pulley_bias.toml BENCH --corner tt`. The other corners, mismatch at ss_cold and ff_hot, the layout and the model are reported by `signoff run`, and what is not met yet is listed in `signoff/pending`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Settled well | 0.203 V | 0.175 to 0.225 V | wake, schematic |
| DETECT minus VDD/2, settled | 0.9 mV | | wake, schematic |
| Wake-up from EN to within 5 mV | 3.48 us | at most 5 us | wake, schematic |
| Residual, 3 sigma of 30 mismatch samples | 5.9 mV | at most 15 mV | residual, schematic |
| Detector balance point | 0.203 V | 0.175 to 0.225 V | balance, schematic |
| k_det | -1.37 V/V | | balance, schematic |
| VLIM | 0.389 V | 0.38 to 0.40 V | balance, schematic |
| Limit loop phase margin, 20 / 50 / 100 pF | 80.1 / 66.0 / 52.1 deg | at least 50 deg | limloop, schematic |
| Bias current after a 10 us ramp, t90 | 0 us | at most 2 us | startup, schematic |
| Active supply current | 146 uA | at most 220 uA | supply, schematic |
| Power-down supply current | 4.4 nA | | supply, schematic |
| Hold droop in 10 us | 3.8 mV | | hold, schematic |
| Refresh dip | 201 mV | at most 20 mV (project row) | refresh, schematic |

The main loop's phase margin at tt is 82, 78 and 72 degrees with 20, 50 and 100 pF (loop, schematic). At the other corners (`signoff run`, schematic) the well rails at 0 V at ss_cold and sf and at VLIM at fs (0.389 V) and ff_hot (0.387 V), each on the side that reduces the skew, and the wake-up is at most 1.9 us there. At ss_cold and ff_hot a rail is not what the specification wants, because the detector's balance drifts by about 8 mV of well per kelvin, so the residual fails there. The hold droops 136 mV in 10 us at ff_hot, and a refresh empties the held well. These failures and their causes are in `doc/design_notes.rst`, and every unmet row is in `signoff/pending`.

## Use

You need ngspice, the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with `venv`, and `signoff`, the project's sign-off command, which is installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make wake` | Runs the tt wake-up, prints its figures and writes `doc/wake_tt.png` |
| `make test` | Runs pytest, then `signoff run` on each configuration in `signoff/` |
| `make tables` | Builds the gm/ID and inverter delay tables in `build/tables` |
| `make budget` | Prints the residual error budget and the balance prediction |
| `make array` | Types out the 16 by 16 bench array with `benches/gen_array.py` |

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
