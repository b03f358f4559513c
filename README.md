# fantail-bias

fantail-bias is a nanopower current reference with a bias distribution tree for a low-power radio on IHP SG13G2. From one 1.2 V supply it hands out four 250 nA cascoded sinks and four 250 nA cascoded sources to the LNA, mixer, VCO and baseband. The reference is a resistorless beta multiplier: the resistor is a long NMOS (MR) biased in triode, on one gate with the self-cascode MN3/MN4 that makes its gate voltage V_GR. MR and MN3/MN4 have the same width, so their thresholds cancel and the current follows the mobility, and the drift is set by two inversion levels: an MR overdrive near 0.3 V and the weakly inverted pair MN1/MN2. A 6-bit trim mirror scales the core current, a wide-swing bias sets the cascode gates, and a start-up with a MIM kick and an enable pin brings the core up from a ramped supply.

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

All figures are from `signoff run signoff/fantail_bias.toml` on the schematic netlists (no layout is drawn yet), with every output loaded by the next-stage cascode mirror input of `tb/next_stage.spice`. The last column gives the worst corner where it is not typical.

| Row | Limit | Typical | Worst over the three corners |
|---|---|---|---|
| Output error at mid code (function_typ) | 5% | 0.44% | 4.91% at fast_1p32V_70C (row function, 35%) |
| Output error after trim, 1.08 to 1.32 V, 0 to 70 C (accuracy) | 5% | 0.85% | 3.69% at fast_1p32V_70C |
| Temperature coefficient, box method (tc) | 400 ppm/C | 107 ppm/C | 692 ppm/C at fast_1p32V_70C, not met |
| Line sensitivity (line) | 4 %/V | 3.10 %/V | 5.44 %/V at fast_1p32V_70C, not met |
| Supply rejection, fractional current over fractional supply (line bench) | | 0.037 | 0.065 at fast_1p32V_70C |
| Branch mismatch sigma, 30 samples (mismatch) | 1.5% | 0.58% | typical only |
| Sink change from 0.35 to 1.0 V (sink_compliance) | 2% | | 0.57% at slow_1p08V_0C |
| Source change from 0 to 0.73 V (source_compliance) | 2% | | 0.007% at slow_1p08V_0C |
| Settling after a 10 us ramp (startup_fast) | 100 us | 25.3 us | 27.3 us at slow_1p08V_0C |
| Settling after a 1 ms ramp (startup_slow) | 100 us | 0 us (settled within the ramp) | 0 us |
| Smallest output after either ramp (startup_*_live) | at least 125 nA | 250.9 nA | 248.5 nA at slow_1p08V_0C |
| Core loop crossings of unity, 5 to 150 nA (core_loop) | exactly 1 | 1 | 0 at fast_1p32V_70C, not met |
| Own power (power) | 1.5 uW | 1.27 uW | typical only |
| Stretch: temperature coefficient at typical (tc_stretch) | 180 ppm/C | 107 ppm/C | |
| Stretch: own power (power_stretch) | 0.8 uW | 1.27 uW, not met | |
| Model against transistors (model) | 2% | not built | |

Every row that is not met, and every part of the specification that is not built yet, is listed in `signoff/pending` with its figure and reason. The design's error budget is in `doc/error_budget.rst`, the review findings and their tests in `doc/design_review.rst`, and the failures met on the way in `doc/failures.rst`.

## Tools

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Tcl 8.6 with tcltest, GNU make, and `signoff`, the sign-off command installed on the design machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in the pending list the verdict is SIGNOFF OPEN at best.

## Use

On a fresh machine, from the top of a clone:

| Command | What it does |
|---|---|
| `make` | netlists the schematics and runs the function bench at typical, printing its figures as a table |
| `make check` | what CI runs: the tcltest cases, then `signoff run` on each configuration in `signoff/` |
| `make test` | the tcltest cases of the measurement scripts only |
| `make bench BENCH=line CORNER=slow_1p08V_0C` | one bench at one corner |

`.ci/run` installs what is missing and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells (fb_core, fb_startup, fb_cascode_bias, fb_trim, fb_tree), schematic and symbol |
| `spice/` | `fantail_bias.spice`, the top level, with estimated wire loads between blocks |
| `tb/` | benches as plain ngspice decks, and the next-stage load |
| `scripts/` | Tcl measurement, trim search and the table printer |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits copies and the pending list |
| `doc/` | error budget, design review table, failure notes |
