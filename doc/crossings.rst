Corner crossings
================

The locked corners pair slow transistors with low supply and cold, and fast ones with high supply and hot. These runs cross them, each block's shortest bench once. They are made by ``make crossings`` (scripts/crossings.tcl, which writes this file) with ``signoff sim`` on signoff/crossings/crossings.toml, outside CI. Every figure below comes from that one run, started 2026-12-23 19:32 UTC.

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
     - ic_na 49.88, vx_mv 72.99, vgr_mv 574.3, tc_ppm 227.5
     - met (tc_ppm met)
   * - core
     - slow_1p08V_0C at vdd=1.32
     - slow and cold at 1.32 V
     - ic_na 50.32, vx_mv 57.98, vgr_mv 622.4, tc_ppm 95.61
     - met (tc_ppm met)
   * - core
     - ss_1p08V_0C_bcs
     - ss transistors, bcs passives
     - ic_na 50.08, vx_mv 57.85, vgr_mv 621.5, tc_ppm 95.97
     - met (tc_ppm met)
   * - core
     - ff_1p32V_70C_wcs
     - ff transistors, wcs passives
     - ic_na 50.06, vx_mv 73.12, vgr_mv 575.2, tc_ppm 225.9
     - met (tc_ppm met)
   * - startup_core
     - fast_1p32V_70C at vdd=1.08
     - fast and hot at 1.08 V
     - final_na 49.88, settle_us 7.035
     - met (settle_us met, final_na met)
   * - startup_core
     - slow_1p08V_0C at vdd=1.32
     - slow and cold at 1.32 V
     - final_na 50.32, settle_us 61.73
     - met (settle_us met, final_na met)
   * - startup_core
     - ss_1p08V_0C_bcs
     - ss transistors, bcs passives (small kick)
     - final_na 50.08, settle_us 51.79
     - met (settle_us met, final_na met)
   * - startup_core
     - ff_1p32V_70C_wcs
     - ff transistors, wcs passives
     - final_na 50.06, settle_us 51.02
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
     - isnk_lna_na 248.8, isnk_mix_na 248.8, isnk_vco_na 248.8, isnk_bb_na 248.8, isrc_lna_na 248, isrc_mix_na 248, isrc_vco_na 248, isrc_bb_na 248, change_pct 0.6535, off_na 0.1369
     - met (change_pct met)
   * - tree
     - slow_1p08V_0C at vdd=1.32
     - slow and cold at 1.32 V
     - isnk_lna_na 247.5, isnk_mix_na 247.5, isnk_vco_na 247.5, isnk_bb_na 247.5, isrc_lna_na 247.3, isrc_mix_na 247.3, isrc_vco_na 247.3, isrc_bb_na 247.3, change_pct 0.6865, off_na 0.0007307
     - met (change_pct met)
   * - enable
     - fast_1p32V_70C at vdd=1.08
     - en low, then high, fast and hot at 1.08 V
     - off_max_na 0.1431, off_supply_na 232, final_na 335.2, on_settle_us 50.55
     - met (off_max_na met, on_settle_us met, final_na met)
   * - enable
     - slow_1p08V_0C
     - en low, then high, slow and cold at 1.08 V
     - off_max_na 0.005966, off_supply_na 3.454, final_na 336.6, on_settle_us 70.27
     - met (off_max_na met, on_settle_us met, final_na met)
   * - enable
     - typ_1p20V_27C at temp=70 vdd=1.08
     - en low, then high, typical, hot at 1.08 V
     - off_max_na 0.07236, off_supply_na 87.78, final_na 339.7, on_settle_us 41.04
     - met (off_max_na met, on_settle_us met, final_na met)
   * - enable
     - slow_1p08V_0C at temp=70
     - en low, then high, slow and hot at 1.08 V
     - off_max_na 0.05378, off_supply_na 34.45, final_na 337.9, on_settle_us 67.68
     - met (off_max_na met, on_settle_us met, final_na met)
   * - enable
     - fast_1p32V_70C at temp=0
     - en low, then high, fast and cold at 1.32 V
     - off_max_na 0.07387, off_supply_na 78.39, final_na 338.4, on_settle_us 72.66
     - met (off_max_na met, on_settle_us met, final_na met)
   * - startup_fast
     - typ_1p20V_27C at temp=70 vdd=1.08
     - 10 us ramp, typical, hot at 1.08 V
     - final_na 251.6, settle_us 54.9, idle_na 0.05279
     - met (settle_us met, final_na met, idle_na met)
   * - startup_fast
     - slow_1p08V_0C at temp=70
     - 10 us ramp, slow and hot at 1.08 V
     - final_na 250.2, settle_us 37.74, idle_na 0.01975
     - met (settle_us met, final_na met, idle_na met)
   * - startup_fast
     - fast_1p32V_70C at temp=0
     - 10 us ramp, fast and cold at 1.32 V
     - final_na 250.9, settle_us 63.13, idle_na 0.04685
     - met (settle_us met, final_na met, idle_na met)
   * - startup_fast
     - fast_1p32V_70C at temp=0 vdd=1.08
     - 10 us ramp, fast and cold at 1.08 V
     - final_na 249.6, settle_us 56.37, idle_na 0.04185
     - met (settle_us met, final_na met, idle_na met)
   * - startup_slow
     - typ_1p20V_27C at temp=70 vdd=1.08
     - 1 ms ramp, typical, hot at 1.08 V
     - final_na 251.6, settle_us 0, idle_na 0.05279
     - met (settle_us met, final_na met, idle_na met)
   * - startup_slow
     - slow_1p08V_0C at temp=70
     - 1 ms ramp, slow and hot at 1.08 V
     - final_na 250.2, settle_us 0, idle_na 0.01974
     - met (settle_us met, final_na met, idle_na met)
   * - startup_slow
     - fast_1p32V_70C at temp=0 vdd=1.08
     - 1 ms ramp, fast and cold at 1.08 V
     - final_na 249.6, settle_us 0, idle_na 0.04185
     - met (settle_us met, final_na met, idle_na met)
   * - startup_slow
     - fast_1p32V_70C at vdd=1.08
     - 1 ms ramp, fast and hot at 1.08 V
     - final_na 248.5, settle_us 0, idle_na 0.2461
     - met (settle_us met, final_na met, idle_na met)
   * - supply_dip
     - slow_1p08V_0C
     - dip to 0.3 V for 20 us, slow and cold
     - final_na 249.3, settle_us 65.52, idle_na 0.01435
     - met (final_na met)
   * - supply_dip
     - fast_1p32V_70C
     - dip to 0.3 V for 20 us, fast and hot
     - final_na 249.9, settle_us 94.75, idle_na 0.2575
     - met (final_na met)
   * - ptat_error
     - ss_1p08V_0C_bcs
     - PTAT error, ss transistors, bcs resistors
     - error_c 0.9904, error_hi_c 0.3498, error_lo_c -0.9904
     - met (error_c met)
   * - ptat_error
     - ff_1p32V_70C_wcs
     - PTAT error, ff transistors, wcs resistors
     - error_c 1.311, error_hi_c 1.29, error_lo_c -1.311
     - missed (error_c missed)
   * - ptat_error
     - typ_1p20V_27C at temp=70 vdd=1.08
     - PTAT error, typical at 1.08 V
     - error_c 0.2063, error_hi_c 0.05892, error_lo_c -0.2063
     - met (error_c met)
