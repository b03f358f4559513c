Error budget
============

The trim search sets the mean of the eight outputs to 250 nA at 27 C and 1.2 V. What is left after trim is the drift away from that point, the quantization of the code and the fixed errors between branches. The specification holds this systematic error to 5% and budgets branch mismatch apart, as a 3-sigma figure.

Systematic error after trim
---------------------------

The last column comes from the ``signoff run signoff/fantail_bias.toml`` of 2026-12-23 03:22 UTC on the extracted cells (benches ``temperature``, ``line``, ``trim`` and ``function``), worst over typ_1p20V_27C, slow_1p08V_0C and fast_1p32V_70C.

.. list-table::
   :header-rows: 1

   * - Contributor
     - At the row limits
     - Design target
     - This circuit, worst corner
   * - Temperature span (box TC times 70 C)
     - 2.8% (400 ppm/C)
     - 1.4% (200 ppm/C)
     - 1.38% (197 ppm/C at fast, 91 ppm/C at typical)
   * - Line error (line figure times 0.24 V)
     - 0.96% (4 %/V)
     - 0.48% (2 %/V)
     - 0.80% (3.32 %/V at slow, 2.95 %/V at typical), over the 2 %/V target
   * - Trim quantization (half the largest step, 1/(2 x 56))
     - 0.89%
     - 0.89%
     - 0.89% (codes 31 and 32 chosen over the corners)
   * - Branch systematics (sinks against sources, load voltage, cascodes)
     - 0.5%
     - 0.3%
     - 0.1% to 0.9% common to all outputs from the tree's plain PMOS master diode, which trim removes
   * - Sum
     - 5.15%
     - 3.07%
     - 3.2% to 4.0%

The linear sum is an upper bound, since the temperature and line errors need not peak at the same corner of the box. The trim bench measures the whole box directly: 1.04% at typical and 1.50% at fast_1p32V_70C, the worst corner.

The core alone, drawn and extracted (``signoff run signoff/fb_core.toml`` of 2026-12-23 01:54 UTC), drifts 96 to 226 ppm/C over the three corners, with the most at fast, where its curve is bowed. The outputs stay at or under the 200 ppm/C design target at every corner, because the trim mirror and the tree tilt the curve a little. Its operating point, device by device, is printed by ``make op`` (bench ``op`` on the schematic).

Branch mismatch
---------------

Trim removes everything common to the eight outputs, so the mismatch row sees the output devices themselves and the devices that only the sinks share. The ``mismatch`` bench (30 seeded samples at typ_1p20V_27C, extracted cells) gives a mean spread of 0.84%, against the 1.5% row and the 0.75% target. The sinks are now 154 um^2 (two 7/11 fingers) so that their gate line settles fast, which raised the spread from the first circuit's 0.58%. The datasheet's total accuracy is the systematic error plus 3 sigma, 1.04% + 2.51% at typical on these figures.

The mismatch that trim must absorb
----------------------------------

Mismatch in the core, the trim input and the tree's masters moves all eight outputs together. Over 30 samples of the extracted cells the mean output has a sigma of 4.22% of its mean at typical (row common_sigma, 3%, not met, ``signoff run signoff/fantail_bias.toml`` of 2026-12-23 03:22 UTC). Each device's share comes from a threshold probe: a 1 mV source in series with its gate, in a copy of the schematic netlist, on the block's temperature bench at mid-scale code. Its sigma is the kit's A_VT / sqrt(WL) (3.9 mV um for NMOS, 2.2 mV um for PMOS), and the narrow devices get a width term of 4 nm on each finger or unit, which is how the kit draws width mismatch. The current column is the mean of the eight outputs, and the drift columns are the box drift of the worst output. Devices under 0.05% and 1 ppm/C are left out: MC1, MC3, MC7, MN6, MB, MP8, MCIN, MF, MX, MCB, MC5, MNCM, MPCK, MNF and MNFB. The probes were run on 2026-12-23 between 03:29 and 03:36 UTC, on a schematic copy with the PMOS mirror in the 1 um halves that the layout draws (the schematic now draws them the same way).

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - ng
     - Area (um2)
     - sigma VT (mV)
     - I %/mV typical
     - I %/mV slow
     - VT: sigma I typical (%)
     - W: sigma I typical (%)
     - Drift per mV slow (ppm/C)
     - VT: sigma drift slow (ppm/C)
     - W: sigma drift slow (ppm/C)
     - Drift per mV fast (ppm/C)
     - VT+W: sigma drift fast (ppm/C)
   * - MN1 (fb_core)
     - 5/16
     - 1
     - 80.0
     - 0.436
     - +3.281
     - +3.680
     - 1.431
     - 0.148
     - -42.6
     - 18.6
     - 1.5
     - +45.7
     - 20.1
   * - MN2 (fb_core)
     - 40/16
     - 8
     - 640.0
     - 0.154
     - -3.289
     - -3.690
     - 0.507
     - -
     - +43.1
     - 6.6
     - -
     - -49.3
     - 7.6
   * - MR (fb_core)
     - 0.5/88
     - 1
     - 44.0
     - 0.588
     - -0.689
     - -0.774
     - 0.405
     - 2.121
     - +15.9
     - 9.4
     - 10.9
     - -25.3
     - 28.8
   * - MN3 (fb_core)
     - 0.5/71
     - 1
     - 35.5
     - 0.655
     - +0.472
     - +0.530
     - 0.309
     - 0.559
     - -10.7
     - 7.0
     - 5.6
     - +17.8
     - 14.8
   * - MN4 (fb_core)
     - 0.5/71
     - 1
     - 35.5
     - 0.655
     - +0.212
     - +0.239
     - 0.139
     - 0.574
     - -5.1
     - 3.3
     - 4.6
     - +7.9
     - 10.6
   * - MNC1 (fb_core)
     - 0.3/6
     - 1
     - 1.8
     - 2.907
     - +0.050
     - +0.053
     - 0.145
     - 0.026
     - -0.3
     - 1.0
     - 0.0
     - +0.9
     - 2.6
   * - MP1 (fb_core)
     - 2/20
     - 1
     - 40.0
     - 0.348
     - -1.837
     - -1.994
     - 0.639
     - 0.309
     - +27.5
     - 9.6
     - 0.8
     - -31.5
     - 11.5
   * - MP2 (fb_core)
     - 2/20
     - 1
     - 40.0
     - 0.348
     - +5.452
     - +5.915
     - 1.897
     - 0.911
     - -48.1
     - 16.7
     - 2.5
     - +46.8
     - 17.7
   * - MP3 (fb_core)
     - 4/20
     - 1
     - 80.0
     - 0.246
     - -2.153
     - -2.372
     - 0.530
     - 0.256
     - +38.2
     - 9.4
     - 1.1
     - -37.6
     - 9.7
   * - MC2 (fb_core)
     - 2/1
     - 1
     - 2.0
     - 1.556
     - +0.014
     - +0.024
     - 0.022
     - -
     - -1.1
     - 1.7
     - -
     - +0.8
     - 1.2
   * - MP7 (fb_core)
     - 2/21.74
     - 1
     - 43.5
     - 0.334
     - -1.458
     - -1.544
     - 0.487
     - 0.245
     - +18.5
     - 6.2
     - 0.1
     - -21.9
     - 7.3
   * - MNIN (fb_trim)
     - 10.5/20
     - 35
     - 210.0
     - 0.269
     - +2.838
     - +3.096
     - 0.764
     - -
     - -38.2
     - 10.3
     - -
     - +44.6
     - 12.0
   * - MNB (fb_trim)
     - 16.8/20
     - 56
     - 336.0
     - 0.213
     - -1.806
     - -1.970
     - 0.384
     - -
     - +33.0
     - 7.0
     - -
     - -37.9
     - 8.1
   * - MN5 (fb_trim)
     - 9.6/20
     - 32
     - 192.0
     - 0.281
     - -1.032
     - -1.126
     - 0.290
     - -
     - +18.6
     - 5.2
     - -
     - -24.1
     - 6.8
   * - MPM (fb_tree)
     - 8/10
     - 1
     - 80.0
     - 0.246
     - +2.076
     - +2.226
     - 0.511
     - -
     - -30.7
     - 7.6
     - -
     - +35.5
     - 8.7
   * - MPK (fb_tree)
     - 8/10
     - 1
     - 80.0
     - 0.246
     - -1.041
     - -1.114
     - 0.256
     - -
     - +22.0
     - 5.4
     - -
     - -9.3
     - 2.3
   * - MNM (fb_tree)
     - 7/11
     - 1
     - 77.0
     - 0.444
     - +1.299
     - +1.417
     - 0.577
     - -
     - -32.3
     - 14.4
     - -
     - +21.5
     - 9.6
   * - MNLNA (fb_tree)
     - 14/11
     - 2
     - 154.0
     - 0.314
     - -0.325
     - -0.355
     - 0.102
     - -
     - +26.8
     - 8.4
     - -
     - -21.4
     - 6.7
   * - MPLNA (fb_tree)
     - 16/10
     - 2
     - 160.0
     - 0.174
     - -0.259
     - -0.279
     - 0.045
     - -
     - +9.8
     - 1.7
     - -
     - -18.8
     - 3.3

Summed in quadrature, and against 30 samples:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Common sigma, sum of the table (%)
     - 3.86
     - 4.21
     - 3.12
   * - Common sigma, 30 schematic samples (%)
     - 3.73
     - 4.07
     - 2.96
   * - Common sigma, 30 extracted samples (%)
     - 4.22
     - not run
     - not run
   * - Worst-output drift sigma, the table on 20000 draws of its linear model (ppm/C)
     - 57.5
     - 56.5
     - 60.9
   * - Worst-output drift sigma, 30 schematic samples (ppm/C)
     - 62.6
     - 46.4
     - 72.5
   * - Worst-output drift sigma, 30 extracted samples (ppm/C)
     - 69.0 (80 to 349)
     - 45.1 (105 to 260)
     - 78.7 (159 to 511)

The sums agree with the samples within the 13% or so to which 30 samples fix a sigma. The worst output's drift changes sign between corners and folds near zero slope, so its per-mV figures are local slopes and the drift sum is taken over draws of the linear model rather than in quadrature. Three terms lead the common sigma: MP2's threshold (MP2 is the diode for every PMOS copy, so it moves I_C by 5.5% per mV), MN1's threshold across the small V_X, and the width of MR, where 4 nm of a 0.5 um width moves the current by about 2%. The same MP2 and MN1 lead the drift spread. Splitting MR, MN3 and MN4 into series segments would halve their width variance at no cost in area, and a larger PMOS mirror would cut MP2's term, at the cost of capacitance on vgp. Neither is drawn yet.

The trim window holds three sigmas of the 3% row at every corner: the chosen code leaves room for a die 55% high and 26% low (rows trim_room_high and trim_room_low, at least 9%, run of 03:22 UTC). At 4.22% a die 3 sigmas low (12.7%) still fits. The drift spread leaves 2 of the 90 samples above 400 ppm/C, both at fast_1p32V_70C, where the nominal die is bowed near 200 ppm/C (row tc_mismatch).

PTAT output
-----------

The row reads iptat after a one-point calibration at 27 C, as T = 300.15 K x iptat / iptat(27 C), and takes the largest error over 0 to 70 C at the corner's supply. Three terms make the systematic error, and in fb_ptat they are made to cancel rather than to be small one by one:

- The pair's V_P = U_T ln 32 falls a little against T, with little curvature and nearly the same slope at every corner, in trial runs of the thick-oxide pair while the cell was sized.
- rppd's temperature coefficient stays in the reading whole. A trial deck (``signoff sim`` at typ_1p20V_27C, 2026-12-23 08:05 UTC) read +173 ppm/K over 0 to 70 C for a 0.5 x 100 um segment, which alone costs about -2.5 C at 70 C.
- The flipped follower subtracts I_B (about 8% of the resistor current) from iptat. A constant subtracted current is an intercept above 0 K, which tilts the reading upwards at the hot end and cancels the two falls above. I_B is set by the length of MPD.

In the run of 2026-12-23 09:41 UTC (``signoff run signoff/fantail_bias.toml``, extracted cells) the sum reads 0.20, 0.27 and 0.55 C at typical, slow and fast against the 1 C row, and the reading moves 0.27 to 0.29 C over 1.08 to 1.32 V. The cancellation rests on I_B R staying near 7.7 mV, which the corner table gives because its slow transistors come with high resistors. At ff transistors with wcs resistors the error reaches 1.31 C (``signoff sim`` of ptat_error on the crossings configuration, 2026-12-23 09:57 UTC), which is listed as open.

Mismatch enters two ways. An offset on V_P costs (T0 - T) times the offset over V_P, about 0.4 C per mV at 70 C. An offset between the two devices of a weakly inverted mirror in the output path (MO against MD, MQ against MQO) is worse: it gives a gain exp(dV_T / n U_T) that drifts with U_T, which the calibration cannot remove, about 1.0 to 1.4 C per mV at 70 C. The table gives each device's share from a threshold probe, a 1 mV source in series with its gate in a copy of the schematic netlist, on the ptat_error bench at typical with the other cells extracted (2026-12-23 09:55 UTC). The sigma is the kit's A_VT / sqrt(WL) for the whole group of units (3.9 and 2.2 mV um for thin-oxide NMOS and PMOS, 7.0 and 4.5 mV um for thick oxide). The shares are magnitudes of the error at 0 C and at 70 C.

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Sigma (mV)
     - Error per mV at 0 C / 70 C (C)
     - Share at 0 C (C)
     - Share at 70 C (C)
   * - MA (pair, diode)
     - 2 x 4/8, thick oxide
     - 0.56
     - +0.24 / -0.39
     - 0.14
     - 0.22
   * - MB (pair)
     - 16 x 4/8, thick oxide
     - 0.20
     - -0.24 / +0.39
     - 0.05
     - 0.08
   * - NA (sink)
     - 4 x 0.3/50
     - 0.50
     - +0.20 / -0.33
     - 0.10
     - 0.16
   * - NB (sink)
     - 1 x 0.3/50
     - 1.01
     - -0.26 / +0.42
     - 0.26
     - 0.42
   * - ND (sink diode)
     - 2 x 0.3/50
     - 0.71
     - +0.06 / -0.08
     - 0.04
     - 0.06
   * - MPD (core copy)
     - 0.3/25
     - 0.80
     - +0.04 / -0.05
     - 0.03
     - 0.04
   * - MD (follower)
     - 8 x 2/20, thick oxide
     - 0.39
     - -0.61 / +1.03
     - 0.24
     - 0.40
   * - MO (fold)
     - 2 x 2/20, thick oxide
     - 0.78
     - +0.60 / -1.01
     - 0.47
     - 0.79
   * - MQ (output diode)
     - 2 x 1.25/5
     - 0.62
     - +0.85 / -1.36
     - 0.53
     - 0.85
   * - MQO (output)
     - 20 x 1.25/5
     - 0.20
     - -0.84 / +1.36
     - 0.17
     - 0.27

Summed in quadrature the table gives 0.82 C of sigma at 0 C and 1.36 C at 70 C, of which the pair and its sinks give 0.51 C at 70 C and the output path 1.26 C. Over 30 extracted samples the worst die reads 0.31 to 2.84 C (mean 1.27 C) in the same run, which fits a sigma near 1.3 C at 70 C. The row of 1.5 C needs the output path near 0.5 C of sigma, so MO and MQ would need about six times their area, or a fold and mirror in moderate inversion at several times the current, which the 100 nA overhead row does not leave room for at fast_1p32V_70C. The row stays open with three records in doc/attempts/.
