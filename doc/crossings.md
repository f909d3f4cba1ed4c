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
| power | the closed loop: detector splitter, low-pass filter, E-cell, OTA, Q control | closed loop at 1 nA from a searched detector state, 18 cycles |

The power bench is the shortest closed-loop bench. The detector bench has
no row, so its time constants are listed for comparison with the typical
corner (attack 8.69 ms, release 4.94 ms). That was the earlier
detector deck, which stepped the rectified sum directly. The deck now drives
the detector splitter and also prints the DC gain that the detector_gain row
holds, and it has not been run at the crossings since.

## Results

The run below is one `make crossings` on commit c91e3de, with the cells
that share the cascode lines of ronzgf_bias and the 2P1Z biquad extracted
from its layout (signoff's own lines say "on the schematic" for every row of
this configuration, but the biquad is the extracted one). Every other block
is the schematic, with nominal devices and no mismatch. The detector, testmux
and power lines were run again, bench by bench with `signoff sim
signoff/crossings/ronzgf_crossings.toml BENCH`, on commit 9ee5365, whose
integrator biases its sensing cascode from a copy of the input diode's gate
(doc/failures.md, entry 45).

| Bench | Figure | ss_cold_hv | ff_hot_lv | ff_rc_high | ss_rc_low | Limit | Status |
|---|---|---|---|---|---|---|---|
| testmode | cf_q1_khz | 2.710 | 2.451 | 2.509 | 3.037 | 2.2 to 3.8 | met |
| testmode | peak_qmax_db | 55.52 | 51.72 | 55.80 | 57.48 | 53 to 59 | missed at ff_hot_lv |
| testmode | q10_qmax | 2.514 | 2.534 | 2.747 | 2.325 | 4.5 to 6.7 | missed at all four |
| testmode | q10_q1 | 0.797 | 0.682 | 0.787 | 0.807 | 0.74 to 1.1 | missed at ff_hot_lv |
| testmode | peak_q1_db | 2.71 | -0.14 | 2.39 | 3.19 | no row | |
| detector | attack_ms | 8.67 | 8.77 | 9.85 | 7.95 | no row | |
| detector | release_ms | 5.01 | 4.59 | 5.26 | 4.36 | no row | |
| detector | det_gain | 1.158 | 0.981 | 1.088 | 1.081 | no row (0.8 to 1.25 at the corners) | |
| testmux | tp10_error_db | -0.0028 | 0.0006 | -0.0077 | -0.0007 | -3 to 3 | met |
| testmux | tp01_error_pct | 5.02 | 6.57 | 6.04 | 5.41 | -10 to 10 | met |
| testmux | tp00_na | 0.0016 | 0.0001 | 0.0012 | 0.0012 | at most 0.05 | met |
| testmux | tp11_na | 0.0020 | 0.0002 | 0.0009 | 0.0011 | at most 0.05 | met |
| testmux | error_db (stretch) | 1.1e-6 | 4.2e-6 | 1.7e-6 | 4.1e-7 | at most 0.5 | met |
| power | total_uw | 0.557 | 0.639 | 0.570 | 0.567 | at most 1.2 | met |
| power | gain_1na_db | 24.29 | 28.03 | 25.55 | 25.69 | no row | |

The power row binds at the typical corner only, and is held here for
information. The detector's poles stay within 20% of their typical values at
every crossing.

## Where a block misses

Every miss is one that the sign-off corners already show, and each stands in
signoff/pending. The maximum-Q peak at ff_hot_lv (51.7 dB) is below 53 dB as
it is at ff_hot (52.0 dB), so the fast devices, not the low supply, pull it
down. Q10 at maximum Q is 2.3 to 2.7 everywhere against the OZGF's 5.6, and
Q10 at Q=1 at ff_hot_lv (0.682) is as low as at ff_hot (0.694). No block stops
working at a crossing.

The first run of the test mux bench gave no value at ff_hot_lv, ff_rc_high
and ss_rc_low. Its TPSEL=10 reading ended exactly at the TPSEL=11 edge, and
the interpolation of the last cycle reached into the switching glitch on TP,
so that cycle read 0.11 to 0.21 dB low and the settling test failed. The TP
gain itself had settled to within 0.005 dB. Each reading now ends 0.1 ms
before the next edge, and the table above is from that run. At tt the
reading moved from -0.0063 to -0.0016 dB.
