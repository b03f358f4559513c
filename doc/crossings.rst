Corner crossings
================

The locked corners pair slow transistors with low supply and cold, and fast ones with high supply and hot. These runs cross them, each block's shortest bench once. They are made by ``make crossings`` (scripts/crossings.tcl, which writes this file) with ``signoff sim`` on signoff/crossings/crossings.toml, outside CI. Every figure below comes from that one run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Case
     - Figures
     - Result
   * - core
     - fast_1p32V_70C at vdd=1.08
     - fast and hot at 1.08 V
     - ic_na 48.46, vx_mv 72.97, vgr_mv 551.8, tc_ppm 345.4
     - met (tc_ppm met)
   * - core
     - slow_1p08V_0C at vdd=1.32
     - slow and cold at 1.32 V
     - ic_na 48.05, vx_mv 57.79, vgr_mv 600.4, tc_ppm 287.7
     - met (tc_ppm met)
   * - core
     - ss_1p08V_0C_bcs
     - ss transistors, bcs passives
     - ic_na 47.81, vx_mv 57.66, vgr_mv 599.4, tc_ppm 287.7
     - met (tc_ppm met)
   * - core
     - ff_1p32V_70C_wcs
     - ff transistors, wcs passives
     - ic_na 48.65, vx_mv 73.1, vgr_mv 552.7, tc_ppm 343
     - met (tc_ppm met)
   * - startup_core
     - fast_1p32V_70C at vdd=1.08
     - fast and hot at 1.08 V
     - final_na 48.46, settle_us 81.4
     - met (settle_us met, final_na met)
   * - startup_core
     - slow_1p08V_0C at vdd=1.32
     - slow and cold at 1.32 V
     - final_na 48.05, settle_us 40.04
     - met (settle_us met, final_na met)
   * - startup_core
     - ss_1p08V_0C_bcs
     - ss transistors, bcs passives (small kick)
     - final_na 47.81, settle_us 38.04
     - met (settle_us met, final_na met)
   * - startup_core
     - ff_1p32V_70C_wcs
     - ff transistors, wcs passives
     - final_na 48.65, settle_us 75.67
     - met (settle_us met, final_na met)
   * - trim_span
     - fast_1p32V_70C at vdd=1.08
     - fast and hot at 1.08 V, each leg's drain
     - itrim_mv 400.9, input_cascode_vds_mv 205.7, d_input_mv 194.8, d_base_mv 196.4, d_leg0_mv 196.8, d_leg1_mv 196.6, d_leg2_mv 196.5, d_leg3_mv 196.5, d_leg4_mv 196.5, d_leg5_mv 196.5, span_pct 35.96, off_na 0.02492
     - met (span_pct met)
   * - trim_span
     - slow_1p08V_0C at vdd=1.32
     - slow and cold at 1.32 V
     - itrim_mv 524.6, input_cascode_vds_mv 374.6, d_input_mv 149.3, d_base_mv 151.3, d_leg0_mv 151.6, d_leg1_mv 151.6, d_leg2_mv 151.6, d_leg3_mv 151.5, d_leg4_mv 151.5, d_leg5_mv 151.4, span_pct 36, off_na 0.0004827
     - met (span_pct met)
   * - tree
     - fast_1p32V_70C at vdd=1.08
     - fast and hot at 1.08 V
     - isnk_lna_na 248.7, isnk_mix_na 248.7, isnk_vco_na 248.7, isnk_bb_na 248.7, isrc_lna_na 248, isrc_mix_na 248, isrc_vco_na 248, isrc_bb_na 248, change_pct 0.6535, off_na 0.1369
     - met (change_pct met)
   * - tree
     - slow_1p08V_0C at vdd=1.32
     - slow and cold at 1.32 V
     - isnk_lna_na 247.4, isnk_mix_na 247.4, isnk_vco_na 247.4, isnk_bb_na 247.4, isrc_lna_na 247.3, isrc_mix_na 247.3, isrc_vco_na 247.3, isrc_bb_na 247.3, change_pct 0.6865, off_na 0.0007307
     - met (change_pct met)
   * - enable
     - fast_1p32V_70C at vdd=1.08
     - en low, then high, fast and hot at 1.08 V
     - off_max_na 0.1435, off_supply_na 232, final_na 325.5, on_settle_us 105
     - missed (off_max_na met, on_settle_us missed, final_na met)
   * - enable
     - slow_1p08V_0C
     - en low, then high, slow and cold at 1.08 V
     - off_max_na 0.003821, off_supply_na 2.592, final_na 321.1, on_settle_us 99.79
     - met (off_max_na met, on_settle_us met, final_na met)
