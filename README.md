# fantail-bias

fantail-bias is a nanopower current reference with a bias distribution tree for a low-power radio on IHP SG13G2. From one 1.2 V supply it hands out four 250 nA cascoded sinks and four 250 nA cascoded sources to the LNA, mixer, VCO and baseband. The reference is a resistorless beta multiplier: the resistor is a long NMOS (MR) biased in triode, on one gate with the self-cascode MN3/MN4 that makes its gate voltage V_GR. MR and MN3/MN4 have the same width, so their thresholds cancel and the current follows the mobility, and the drift is set by two inversion levels: V_GR near 0.58 V and the weakly inverted pair MN1/MN2. A 6-bit trim mirror scales the core current, a wide-swing bias sets the cascode gates, and a start-up with a MIM kick and an enable pin brings the core up from a ramped supply.

Everything is transistors of the kit (sg13_lv_nmos, sg13_lv_pmos and one cap_cmim). The leaf cells are xschem schematics and the top level is hand-written SPICE.

## Block diagram

```
             en                               trim0..trim5
              |                                    |
      +-------v------+                             |
      |  fb_startup  |                             |
      +--+---+---+---+                             |
         |   |   | vgp, vgr, vcpc                  |
      +--v---v---v---+  itrim   +------------------v+  iset   +---------+--> isrc_lna, isrc_mix, isrc_vco, isrc_bb
      |   fb_core    +--------->|      fb_trim      +-------->| fb_tree |--> isnk_lna, isnk_mix, isnk_vco, isnk_bb
      +------+-------+          +---------^---------+         +----^----+
             | icas (I_C/2)               | vcn                     | vcp
             |             +--------------+-------------------------+--+
             +------------>|              fb_cascode_bias              |
                           +-------------------------------------------+
```

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | high enables the block, low holds the core and every output off |
| trim0 to trim5 | input | trim code, trim5 is the MSB, CMOS levels at vdd |
| isnk_lna, isnk_mix, isnk_vco, isnk_bb | output | 250 nA cascoded NMOS sinks, 0.35 V to vdd |
| isrc_lna, isrc_mix, isrc_vco, isrc_bb | output | 250 nA cascoded PMOS sources, 0 V to vdd - 0.35 V |

## Results

All five cells are drawn. The figures below come from one `signoff run signoff/fantail_bias.toml` on the extracted cells (Magic extraction with capacitance, plus the estimated wire loads between blocks in `spice/fantail_bias.spice`), with every output loaded by the next-stage cascode mirror input of `tb/next_stage.spice`. The core's own drift comes from `signoff run signoff/fb_core.toml`, the start-up's from `signoff/fb_startup.toml`, the trim span from `signoff/fb_trim.toml` and the tree's compliance from `signoff/fb_tree.toml`, each on its drawn cell.

| Row | Limit | Typical | Worst over the three corners |
|---|---|---|---|
| Output error at mid code (function_typ) | 5% | 0.45% | 4.82% at slow_1p08V_0C (row function, 35%) |
| Output error after trim, 1.08 to 1.32 V, 0 to 70 C (accuracy) | 5% | 1.42% | 2.67% at slow_1p08V_0C |
| Temperature coefficient, box method (tc) | 400 ppm/C | 111 ppm/C | 371 ppm/C at slow_1p08V_0C |
| Temperature coefficient over 30 mismatch samples (tc_mismatch) | 400 ppm/C each | 105 to 454 ppm/C | 1 sample above, not met |
| Line sensitivity (line) | 4 %/V | 1.75 %/V | 2.04 %/V at slow_1p08V_0C |
| Branch mismatch sigma, 30 samples (mismatch) | 1.5% | 0.92% | typical only |
| Common sigma of the mean output, 30 samples (common_sigma) | 3% | 3.63%, not met | typical only |
| Sink change from 0.35 to 1.0 V (sink_compliance) | 2% | | 0.69% at slow_1p08V_0C |
| Source change from 0 to 0.73 V (source_compliance) | 2% | | 0.008% at slow_1p08V_0C |
| Settling after a 10 us ramp (startup_fast) | 100 us | | 35 to 90 us, worst at fast_1p32V_70C |
| Settling after a 1 ms ramp (startup_slow) | 100 us | 0 us (settled within the ramp) | 0 us |
| Smallest output after either ramp (startup_*_live) | at least 125 nA | | 238 nA at slow_1p08V_0C |
| Core loop crossings of unity, 5 to 150 nA (core_loop) | exactly 1 | 1 | 1 at every corner |
| Largest output with en low, code 63 (enable_off) | 1 nA | | 0.17 nA at fast_1p32V_70C |
| Settling after en rises (enable_restart) | 100 us | | 99.8 to 109 us, not met |
| Own power (power) | 1.5 uW | 1.09 uW | typical only |
| Stretch: temperature coefficient at typical (tc_stretch) | 180 ppm/C | 111 ppm/C | |
| Stretch: own power (power_stretch) | 0.8 uW | 1.09 uW, not met | |
| Core drift on the drawn core (core_tc, signoff/fb_core.toml) | 400 ppm/C | 85 ppm/C | 343 ppm/C at fast_1p32V_70C |
| Core settling on the drawn start-up (startup_settle, signoff/fb_startup.toml) | 100 us | | 36 to 80 us |
| Trim half range (trim_span, signoff/fb_trim.toml) | at least 35% | 36.0% | 35.96% at fast_1p32V_70C |
| Tree compliance (tree_compliance, signoff/fb_tree.toml) | 2% | | 0.69% at slow_1p08V_0C |
| Model against transistors (model) | 2% | not built | |

The drawn cells take 9036 um^2 (fb_core), 303 um^2 (fb_startup), 14152 um^2 (fb_trim), 1147 um^2 (fb_cascode_bias) and 11467 um^2 (fb_tree), as signoff measures them. Pictures of each are in `doc/layout_*.png` (`make layout-png`).

Every row that is not met, and every part of the specification that is not built yet, is listed in `signoff/pending` with its figure and reason. The corner crossings are in `doc/crossings.rst`, the error budget in `doc/error_budget.rst`, the review findings and their tests in `doc/design_review.rst`, and the failures met on the way in `doc/failures.rst`.

## Tools

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Magic, Tcl 8.6 with tcltest, GNU make, and `signoff`, the sign-off command installed on the design machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in the pending list the verdict is SIGNOFF OPEN at best.

## Use

On a fresh machine, from the top of a clone:

| Command | What it does |
|---|---|
| `make` | netlists the schematics and runs the function bench at typical, printing its figures as a table |
| `make check` | what CI runs: the tcltest cases, then `signoff run` on each configuration in `signoff/` |
| `make test` | the tcltest cases of the measurement scripts only |
| `make bench BENCH=line CORNER=slow_1p08V_0C` | one bench at one corner |
| `make layout` | runs the Magic script of each cell in `layout/` and writes its GDS in `build/layout/` |
| `make op CORNER=fast_1p32V_70C` | every core device's current, gm/I and V_DS - V_DSsat, and the core's change for a 1 mV threshold step, on the schematic |
| `make crossings` | outside CI: each block's shortest bench at the crossings of the corners, written to `doc/crossings.rst` |
| `make layout-png` | the layout pictures in `doc/`, drawn with the klayout module of `$PYTHON_EXE` |

`.ci/run` installs what is missing and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells (fb_core, fb_startup, fb_cascode_bias, fb_trim, fb_tree), schematic and symbol |
| `spice/` | `fantail_bias.spice`, the top level, with estimated wire loads between blocks |
| `tb/` | benches as plain ngspice decks, and the next-stage load |
| `scripts/` | Tcl measurement, trim search and the table printer |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, planted faults (schematic and layout) in `tests/faults/` |
| `layout/` | one Magic script for each cell, placing the kit's devices by hand |
| `signoff/` | the configurations (the whole block and each drawn cell), the locked limits copies, the pending list, and the crossings configuration in `signoff/crossings/` |
| `doc/` | error budget, design review table, failure notes |
