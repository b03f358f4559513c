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
     - ic_na 47.74, vx_mv 72.93, vgr_mv 457.3, tc_ppm 370.9
     - met (tc_ppm met)
   * - core
     - slow_1p08V_0C at vdd=1.32
     - slow and cold at 1.32 V
     - ic_na 48.54, vx_mv 57.83, vgr_mv 506.1, tc_ppm 303.8
     - met (tc_ppm met)
   * - core
     - ss_1p08V_0C_bcs
     - ss transistors, bcs passives
     - ic_na 48.28, vx_mv 57.7, vgr_mv 505.3, tc_ppm 303.5
     - met (tc_ppm met)
   * - core
     - ff_1p32V_70C_wcs
     - ff transistors, wcs passives
     - ic_na 47.94, vx_mv 73.06, vgr_mv 458.1, tc_ppm 367.7
     - met (tc_ppm met)
   * - startup_core
     - fast_1p32V_70C at vdd=1.08
     - fast and hot at 1.08 V
     - final_na 47.12, settle_us 176.2
     - missed (settle_us missed, final_na met)
   * - startup_core
     - slow_1p08V_0C at vdd=1.32
     - slow and cold at 1.32 V
     - final_na 48.38, settle_us 140.7
     - missed (settle_us missed, final_na met)
   * - startup_core
     - ss_1p08V_0C_bcs
     - ss transistors, bcs passives (small kick)
     - final_na 48.04, settle_us 153.6
     - missed (settle_us missed, final_na met)
   * - startup_core
     - ff_1p32V_70C_wcs
     - ff transistors, wcs passives
     - final_na 47.44, settle_us 172.5
     - missed (settle_us missed, final_na met)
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
     - off_max_na 0.1435, off_supply_na 231.1, final_na 320.6, on_settle_us 142.3
     - missed (off_max_na met, on_settle_us missed, final_na met)
   * - enable
     - slow_1p08V_0C
     - en low, then high, slow and cold at 1.08 V
     - off_max_na 0.003821, off_supply_na 2.591, final_na 324.2, on_settle_us 155.3
     - missed (off_max_na met, on_settle_us missed, final_na met)
