# Crossings of the operating range

Each block's shortest bench at the crossings of the supply, temperature, process and passive ranges
that the four sign-off corners (tt, ss_hot, ff_cold, ss_cold) leave out. Run once, outside CI, by
`make crossings` (benches/crossings.toml, no mismatch samples: cmp_offset reads its nominal
comparator there). The tables under "Tables" are from the schematic (`signoff sim benches/crossings.toml
BENCH --corner CROSSING --samples 0`), printed by `python3 -m lugsail.crossings build/crossings` from
that run's logs; the present unit's section is extracted. Nothing here comes from the model.

| crossing | process | vdd | temperature | passives |
|---|---|---|---|---|
| x_ff_hot_low | ff | 1.08 V | 85 C | typical |
| x_ss_bcs | ss | 1.08 V | 85 C | bcs (rppd and MIM at their best case) |
| x_ff_wcs | ff | 1.32 V | 0 C | wcs |
| x_sf_hot_low | sf | 1.08 V | 85 C | typical |
| x_fs_hot_low | fs | 1.08 V | 85 C | typical |
| x_sf_cold_high | sf | 1.32 V | 0 C | typical |
| x_fs_cold_high | fs | 1.32 V | 0 C | typical |

The channel bench itself is not run at the crossings.

The unit transconductor has changed since that run: its error-amplifier tails went to 4 uA and its
pairs were split into series halves for the drawing, and later its drain loop got 0.5/1 um feeds, 8/4 um
error-amplifier mirrors, 6 uA tails and a 2/8 um common-mode mirror. The gm_unit, gm_hd3 and cmfb_loop
tables under "Tables" were made on the earlier unit's schematic and do not describe the present unit.
The present unit's gm_hd3 and gm_unit at the crossings are in the next section, extracted.

## The present unit at the crossings

gm_hd3 and gm_unit on the extracted unit and cmfb (`signoff sim benches/crossings.toml gm_hd3 gm_unit
--corner CROSSING --samples 0` on 8649768, figures as the benches printed them), the unit's inputs at
vcm2. HD3 is met at every one of these crossings.

| figure | x_ff_hot_low | x_ss_bcs | x_ff_wcs | x_sf_hot_low | x_fs_hot_low | x_sf_cold_high | x_fs_cold_high |
|---|---|---|---|---|---|---|---|
| hd3_dbc | -49.02 | -47.71 | -51 | -49.65 | -48.97 | -52.18 | -51.95 |
| gm_range_low_pct | 37.003 | 153.1 | -7.137 | 90.507 | 54.123 | 50.448 | 16.155 |
| gm_range_high_pct | 37.504 | 1.43 | 108.95 | 15.219 | 28.15 | 73.611 | 93.894 |
| gm_step_pct | 1.032 | 1.539 | 1.115 | 1.278 | 1.106 | 1.668 | 1.371 |
| unit_noise_factor_30k | 4.997 | 5.826 | 5.29 | 5.05 | 5.339 | 5.631 | 7.037 |
| gm_cm_pct_per_100mv | 7.269 | 1.617 | 2.065 | 3.356 | 0.835 | 1.708 | 0.857 |
| gm_cm_step_pct | 17.733 | 25.581 | 25.468 | 16.583 | 15.117 | 23.696 | 18.703 |
| branch_i_over_gu_v | 0.1535 | 0.1368 | 0.1833 | 0.149 | 0.1459 | 0.1709 | 0.1722 |

The configuration signoff/hd3_crossings.toml judges gm_hd3 and unit_cm_loop in CI at the twelve
crossings of 1.08 and 1.32 V with 0 and 85 C for tt, ss and ff (slow with wcs passives, fast with bcs),
with the inputs at vcm2 (row hd3, as at G12 and G22) and at vcm1 (row hd3_vcm1, as at the six G21
units). With the inputs at vcm2 HD3 read -43.57 dBc at worst (ss, 1.08 V, 0 C) and -46.26 dBc at ff, 1.08 V, 85 C on 8649768. With
the inputs at vcm1 it misses at two crossings, both listed in signoff/pending (`signoff sim
signoff/hd3_crossings.toml gm_hd3_vcm1 --samples 0` on 0e7c218, extracted unit):

| gm_hd3_vcm1, dBc | 1.08 V, 0 C | 1.08 V, 85 C | 1.32 V, 0 C | 1.32 V, 85 C |
|---|---|---|---|---|
| tt | -50.13 | -49.53 | -52.47 | -51.39 |
| ss (wcs) | **-41.64** | -50.46 | **-31.18** | -53.32 |
| ff (bcs) | -47.89 | -45.76 | -49.40 | -49.24 |

At ss, 1.08 V, 0 C the unit's shifts carry 24 nA and its triode-drain common-mode amplifier 18 nA, so its
drain loop is slow at 1 MHz. At ss, 1.32 V, 0 C the unit's triode-drain common-mode loop oscillates with
its inputs at vcm1, as the shaper's six G21 units have them, and the -31.18 dBc there is that ring; the
channel's outputs oscillate with it, though the channel bench reaches no operating point at that corner
and its own run does not show it.

The same configuration judges that loop (unit_cm_loop): a 20 mV, 20 ns common-mode kick on both inputs,
and what still swings in the output common-mode current 19 to 29 us later, at most 1% of its first
swing. With the inputs at vcm1 at ss, 1.32 V, 0 C it **oscillates: 91.3%** (cu 178.7 mV peak to peak);
at every other crossing, and at every one with the inputs at vcm2, it settles to 0%. Its phase margin
(broken at xcr's gate, printed; `signoff sim signoff/hd3_crossings.toml unit_cm_loop --samples 0` on
2f69803, extracted unit):

| unit_cm_loop margin, inputs at vcm1, vcm2, deg | 1.08 V, 0 C | 1.08 V, 85 C | 1.32 V, 0 C | 1.32 V, 85 C |
|---|---|---|---|---|
| tt | **21.0**, 51.1 | 75.3, 80.2 | **37.9**, 58.1 | 80.7, 84.9 |
| ss (wcs) | 47.8, 64.0 | 66.2, 75.0 | **-15.9**, **15.1** | 71.4, 77.5 |
| ff (bcs) | 51.6, 64.2 | 84.0, 88.2 | 68.1, 75.6 | 88.0, 92.6 |

The attempts are in doc/failures.md.

## Where a block misses a row (listed, not mended)

- **The tune window against rppd's spread** (gm_unit, present unit, extracted): at x_ff_wcs the Gm
  that calibration needs lies 7.1% below the Gm at code 0 (gm_range_low_pct -7.137), and at x_ss_bcs
  only 1.4% under the Gm at code 63 (gm_range_high_pct 1.43, against 5% to spare). The DAC's window is
  its string current times rppd times the buffer's gain, so it moves with the rppd sheet (vtune at code
  0 to 63: 0.692 to 1.076 V at x_ff_wcs, 0.537 to 0.834 V at x_ss_bcs, dac_loop), while the vtune that
  the unit needs moves with the NMOS threshold the other way. At x_ff_wcs the search would end at code
  0 and the peaking time would be short by about 7%. Mend (not built): a string current set by a
  voltage over an rppd of the same sheet, so that the window follows vdd-free references and not rppd.
  Listed in signoff/pending (crossings-tune-window).
- **Out less node 1 at 85 C and 1.08 V with fast NMOS** (csa_loop, csa_headroom): 0.1925 V at
  x_ff_hot_low and 0.1918 V at x_fs_hot_low against 0.2 V: the servo's offset there (-7.8 and -8.6 mV,
  servo_loop) puts out below vref. Mz's ratio still holds (mz_ratio_error_pct 1.76 and 1.72% against
  2%). Listed in signoff/pending (crossings-csa-headroom).
- **The CSA's gain at the top of its swing when hot** (csa_gain, a0_top_db 60.6 to 63.6 dB at the hot
  crossings against the 70 dB of our csa_gain_top row, which is judged at ss_cold, the corner the row
  was written for); at ss_hot the same figure is 63.6 dB (csa_gain ss_hot). Printed, not judged hot: the
  reason is in doc/failures.md (front end, gain at the top of the swing at 85 C).
- **The unit's own rows missed at the sign-off corners** miss here too (present unit, extracted):
  unit_noise_30k (5.05 to 7.04 where it is over 5), unit_cm_sensitivity (0.84 to 7.27%/100 mV),
  unit_cm_step (15.1 to 25.6%). They stand in signoff/pending already.

Every other figure meets its row at every crossing: the CSA loop (80 to 86 deg), the servo (87 to
98 deg), the DAC buffer (67 to 77 deg), the bias after a supply ramp (0.17 to 0.71%), and, on the
present unit, the tune step (1.03 to 1.67% a code) and the branch bias (0.14 to 0.18 V). The
common-mode loops (the lowest 65.5 deg) were run on the earlier unit only.

## Tables

From `make crossings` on the earlier unit's schematic (above).

### csa_loop

| figure | x_ff_hot_low | x_ss_bcs | x_ff_wcs | x_sf_hot_low | x_fs_hot_low | x_sf_cold_high | x_fs_cold_high |
|---|---|---|---|---|---|---|---|
| pm_deg | 85.956 | 86.004 | 79.791 | 85.553 | 85.499 | 80.19 | 80.135 |
| out_minus_node1_v | 0.19248 | 0.20015 | 0.20481 | 0.20223 | 0.19185 | 0.20445 | 0.20362 |
| mz_ratio_error_pct | 1.7589 | 1.3691 | 1.1092 | 1.3652 | 1.7234 | 0.9455 | 1.0591 |
| reset_pole_krad | 684.25 | 601.32 | 101 | 612.38 | 645.87 | 82.145 | 92.237 |

### csa_gain

| figure | x_ff_hot_low | x_ss_bcs | x_ff_wcs | x_sf_hot_low | x_fs_hot_low | x_sf_cold_high | x_fs_cold_high |
|---|---|---|---|---|---|---|---|
| a0_db | 72.133 | 73.218 | 77.209 | 72.626 | 73.383 | 77.158 | 77.586 |
| a0_top_db | 60.568 | 63.595 | 77.463 | 62.299 | 62.952 | 77.592 | 78.081 |

### servo_loop

| figure | x_ff_hot_low | x_ss_bcs | x_ff_wcs | x_sf_hot_low | x_fs_hot_low | x_sf_cold_high | x_fs_cold_high |
|---|---|---|---|---|---|---|---|
| pm_deg | 98.438 | 91.567 | 87.574 | 94.322 | 92.779 | 86.65 | 86.698 |
| servo_offset_mv | -7.806 | -1.1651 | 1.1037 | 0.79641 | -8.5724 | 0.69467 | -0.097867 |

### dac_loop

| figure | x_ff_hot_low | x_ss_bcs | x_ff_wcs | x_sf_hot_low | x_fs_hot_low | x_sf_cold_high | x_fs_cold_high |
|---|---|---|---|---|---|---|---|
| pm_deg | 71.146 | 67.145 | 76.545 | 70.85 | 71.124 | 72.084 | 72.418 |
| vtune_min_v | 0.61702 | 0.53655 | 0.69233 | 0.60564 | 0.6052 | 0.61878 | 0.61902 |
| vtune_max_v | 0.95728 | 0.83356 | 1.0755 | 0.93951 | 0.93902 | 0.96266 | 0.9631 |
| settle_big_ns | 675 | 624 | 569 | 686 | 683 | 532 | 530 |

### cmp_offset

| figure | x_ff_hot_low | x_ss_bcs | x_ff_wcs | x_sf_hot_low | x_fs_hot_low | x_sf_cold_high | x_fs_cold_high |
|---|---|---|---|---|---|---|---|
| offset_mv | -0.012006 | -0.011814 | -0.012194 | -0.012002 | -0.012 | -0.012013 | -0.012011 |

### startup

| figure | x_ff_hot_low | x_ss_bcs | x_ff_wcs | x_sf_hot_low | x_fs_hot_low | x_sf_cold_high | x_fs_cold_high |
|---|---|---|---|---|---|---|---|
| bias_error_pct | 0.1689 | 0.71206 | 0.29429 | 0.53318 | 0.43791 | 0.38479 | 0.34379 |

### gm_unit

| figure | x_ff_hot_low | x_ss_bcs | x_ff_wcs | x_sf_hot_low | x_fs_hot_low | x_sf_cold_high | x_fs_cold_high |
|---|---|---|---|---|---|---|---|
| gm_range_low_pct | 38.04 | 141.73 | -6.708 | 87.051 | 53.867 | 45.031 | 14.814 |
| gm_range_high_pct | 35.169 | 1.622 | 105.27 | 14.345 | 26.392 | 72.71 | 91.45 |
| gm_step_pct | 1.017 | 1.461 | 1.09 | 1.234 | 1.082 | 1.573 | 1.321 |
| unit_noise_factor_30k | 5.398 | 6.188 | 5.608 | 5.463 | 5.738 | 5.943 | 7.285 |
| gm_cm_pct_per_100mv | 7.205 | 1.991 | 2.375 | 3.548 | 1.051 | 1.872 | 0.981 |
| branch_i_over_gu_v | 0.155 | 0.1387 | 0.1832 | 0.1513 | 0.1469 | 0.1714 | 0.1719 |

### gm_hd3

| figure | x_ff_hot_low | x_ss_bcs | x_ff_wcs | x_sf_hot_low | x_fs_hot_low | x_sf_cold_high | x_fs_cold_high |
|---|---|---|---|---|---|---|---|
| hd3_dbc | -39.37 | -45.87 | -56.03 | -49.63 | -40.94 | -58.4 | -57.01 |

### cmfb_loop

| figure | x_ff_hot_low | x_ss_bcs | x_ff_wcs | x_sf_hot_low | x_fs_hot_low | x_sf_cold_high | x_fs_cold_high |
|---|---|---|---|---|---|---|---|
| pm_deg | 68.04 | 65.51 | 72.12 | 68.32 | 69.24 | 68.44 | 68.98 |
