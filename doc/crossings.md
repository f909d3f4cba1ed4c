# Corner crossings

The sign-off corners pair slow devices with a cold die, a low supply and high
passives (ss_cold), and fast devices with a hot die, a high supply and low
passives (ff_hot). The specification's ranges (1.62 to 1.98 V, 0 to 70 C,
every process and passive corner) also allow the other pairings, and a block
that only works when its devices and its supply drift together would pass the
sign-off unseen. So we run each block's shortest bench once at four
crossings, outside CI:

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | 0 C | typical |
| ff_hot_lv | ff | 1.62 V | 70 C | typical |
| ff_rc_high | ff | 1.8 V | 27 C | high |
| ss_rc_low | ss | 1.8 V | 27 C | low |

The crossings live in their own configuration,
signoff/crossings/ronzgf_crossings.toml, which `make test` never reads. It
restates the rows that bear on its benches with the same limits as the
sign-off. `make crossings` runs every bench there at every crossing with
`signoff sim`, so each figure is printed and each row is reported as met or
missed, but nothing gates CI.

## Benches and the blocks they stand for

| Bench | Blocks | What it runs |
|---|---|---|
| testmode | bias, input splitter, three low-pass biquads, 2P1Z biquad, output stage, Q control in test mode | AC at Q=1 and at maximum Q |
| detector | bias, detector low-pass filter, E-cell | rectified sum stepped from 1 nA to 10 nA and back |
| testmux | test mux, TP path, detector current copy | AC through TP, then the closed loop at 3 nA with TPSEL stepped 00, 10, 11, 01 |
| power | the closed loop: detector splitter, low-pass filter, E-cell, OTA, Q control | closed loop at 1 nA, 25 ms and 8 cycles |

The power bench is the shortest closed-loop bench, at one transient. The
detector bench has no row, so its time constants are listed for comparison
with the typical corner (attack 8.69 ms, release 4.94 ms).

## Results

The run below was made with the first-cut cells, by
`signoff sim signoff/crossings/ronzgf_crossings.toml BENCH` for each of the
four benches, the commands that `make crossings` runs. The testmode, detector
and power benches ran at commit 68193aa and the testmux bench at commit
2db291c, whose readings end clear of the TPSEL edges. Every figure is from the
schematic with nominal devices and no mismatch.

| Bench | Figure | ss_cold_hv | ff_hot_lv | ff_rc_high | ss_rc_low | Limit | Status |
|---|---|---|---|---|---|---|---|
| testmode | cf_q1_khz | 2.763 | 2.497 | 2.550 | 3.109 | 2.2 to 3.8 | met |
| testmode | peak_qmax_db | 55.21 | 51.69 | 55.25 | 57.53 | 53 to 59 | missed at ff_hot_lv |
| testmode | q10_qmax | 2.783 | 2.749 | 2.961 | 2.594 | 4.5 to 6.7 | missed at all four |
| testmode | q10_q1 | 0.781 | 0.670 | 0.771 | 0.790 | 0.74 to 1.1 | missed at ff_hot_lv |
| testmode | peak_q1_db | 1.71 | -0.97 | 1.47 | 2.09 | no row | |
| detector | attack_ms | 8.45 | 10.42 | 9.55 | 7.85 | no row | |
| detector | release_ms | 5.12 | 4.72 | 5.42 | 4.48 | no row | |
| testmux | tp10_error_db | -0.0017 | -0.0024 | -0.0016 | -0.0008 | -3 to 3 | met |
| testmux | tp01_error_pct | 4.96 | 6.54 | 6.02 | 5.36 | -10 to 10 | met |
| testmux | tp00_na | 0.0016 | 0.0001 | 0.0012 | 0.0012 | at most 0.05 | met |
| testmux | tp11_na | 0.0015 | 0.0006 | 0.0013 | 0.0009 | at most 0.05 | met |
| testmux | error_db (stretch) | 5.4e-6 | 8.3e-6 | 5.9e-6 | 1.0e-5 | at most 0.5 | met |
| power | total_uw | 0.574 | 0.687 | 0.591 | 0.587 | at most 1.2 | met |
| power | gain_1na_db | 24.25 | 28.75 | 25.60 | 25.68 | no row | |

The power row binds at the typical corner only, and is held here for
information. The detector's poles stay within 20% of their typical values at
every crossing.

## Where a block misses

Every miss is one that the sign-off corners already show, and each stands in
signoff/pending. The maximum-Q peak at ff_hot_lv (51.7 dB) is below 53 dB as
it is at ff_hot (52.3 dB), so the fast devices, not the low supply, pull it
down. Q10 at maximum Q is near 2.8 everywhere against the OZGF's 5.6, and Q10
at Q=1 at ff_hot_lv (0.670) is as low as at ff_hot (0.681). No block stops
working at a crossing.

The first run of the test mux bench gave no value at ff_hot_lv, ff_rc_high
and ss_rc_low. Its TPSEL=10 reading ended exactly at the TPSEL=11 edge, and
the interpolation of the last cycle reached into the switching glitch on TP,
so that cycle read 0.11 to 0.21 dB low and the settling test failed. The TP
gain itself had settled to within 0.005 dB. Each reading now ends 0.1 ms
before the next edge, and the table above is from that run. At tt the
reading moved from -0.0063 to -0.0016 dB.
