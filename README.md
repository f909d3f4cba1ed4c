# ronzgf

ronzgf is one cochlear channel for hearing-aid and implant processors: a
fourth-order One-Zero Gammatone Filter (OZGF) centred near 3 kHz, with a
closed automatic gain control (AGC) loop, in SKY130 (sky130A). It replaces a
DSP channel and its ADC, so it is built for power first. The signal is a
current. A geometric-mean splitter turns the bidirectional input into two
positive halves, and four pseudo-differential Class-AB log-domain biquads in
weak inversion filter them, three low-pass sections and one two-pole, one-zero
section with its zero at w0/10. The AGC senses the output, rectifies a tenth
of it in a second splitter, averages it in a log-domain integrator, compresses
it in an E-cell and sets the damping current IQ of all eight half biquads
through a wide-range OTA, so Q = Io/IQ falls as the level rises.

```
          +----------+   +------+   +------+   +------+   +--------+   +--------+   +-----+
IIN ----->| splitter |==>| LP 1 |==>| LP 2 |==>| LP 3 |==>|  2P1Z  |==>| output |-->| mux |--> IOUT
          +----------+   +------+   +------+   +------+   +--------+   +--------+   +-----+--> TP
                            ^          ^          ^            ^            | 1/10      ^
                            +----------+-- IQ ----+------------+            v           |
 IBIAS --> bias       +-----------+   +-----+   +--------+   +-----+   +----------+    |
                      | Q control |<--| OTA |<--| E-cell |<--| LPF |<--| splitter |    |
 TEST, QMAX --------->|  and test |   +-----+   +--------+   +-----+   +----------+    |
                      +-----------+                             | Ipd                   |
 TPSEL[1:0] ----------------------------------------------------+-----------------------+
```

## How the filter works

Each biquad half holds two states on MIM capacitors. A state current is
x = Is exp(V/(n VT)) of its capacitor node, read by lvt devices whose source
is at VSS. A capacitor node is charged by lvt devices whose source is that
node, so each charging current is Io u/x, and it is discharged by IQ and by a
copy of the other half's matching state. That realises the Class-AB state
equations of "A Biomimetic, 4.5 uW, 120+dB, Log-domain Cochlea Channel with
AGC" (section V.A), with w0 = Io/(n C VT) and Q = Io/IQ.

A charging gate needs VGS(x) + VGS(Io). We copy each state through a pfet
mirror into a diode at VSS and stack a VGS(Io) level diode on that copy, so no
bias current ever returns through a capacitor node. Devices that run at a
high VDS are cascoded so that DIBL does not follow the supply, and their
gates share the cascode lines vcc, vpc and casb of ronzgf_bias, so every
section sees one bias. Between filter sections the halves travel as these level-shifted
voltages, which is exactly what a current fed into a diode would give,
without the mirror. Translinear devices whose source is not at VSS sit in
their own p-well with body tied to source.

The input splitter is a geometric-mean splitter (section V.B of the same
paper), Iu Il = Ib^2 with Iu - Il = Iin. The AGC copies a tenth of the output
into a second splitter biased at Io/10, so its rectified sum never falls
below a floor (0.6 nA at tt, where Ib reads 0.30 nA because of DIBL in the
loop device) and the gain is bounded at Q = 5 with no signal.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 70 C |
| IBIAS | current in | PTAT reference, 1.5 nA at 27 C, into an nfet diode at about 0.25 V |
| IIN | current in | bidirectional signal, pin near 0.25 V |
| IOUT | current out | bidirectional output into a node held between 0.4 and 0.8 V |
| TP | current out | test pin, held by the tester like IOUT |
| TEST | logic in | 1 opens the AGC loop and forces IQ |
| QMAX | logic in | with TEST=1, 0 gives Q=1 and 1 gives maximum Q |
| TPSEL1, TPSEL0 | logic in | 00 off, 01 detector current Ipd on TP, 10 channel output on TP instead of IOUT, 11 off |

Every logic input has an internal pull-down of about 1 nA, so a pin left open
reads 0, which is normal operation with TP off.

## Design values

The first cut at 27 C and the typical corner. Each figure names the run that
gave it. `signoff sim signoff/ronzgf.toml BENCH --corner tt` repeats a run.

| Quantity | Value | Source |
|---|---|---|
| Io | 1.5 nA, PTAT, one pio unit (pfet 1/4) | IBIAS, mirrored in ronzgf_bias |
| C per integrating node | 1.44 pF MIM (26.7 x 26.7 um) plus device and wire load | ngspice AC of one sky130_fd_pr__cap_mim_m3_1 at tt |
| IZ | Io/10, a 0.8/10 charging device against 3.3/4 | device ratio |
| CF at Q=1 | 2.81 kHz | testmode bench, cf_q1_khz |
| Qmax | 5: test-mode peak 56.5 dB at 3.43 kHz, IQ floor about 0.2 nA | testmode bench, peak_qmax_db |
| Qmin | about 0.87: closed-loop gain -1.1 dB at 100 nA | agc_gain bench, gain_100na_db |
| Detector pole | 32.2 Hz releasing (4.94 ms), 18.3 Hz attacking (8.69 ms) | detector bench |
| C_LPF | 14.5 pF MIM, I_LPF about 0.12 nA | ronzgf_agc_lpf |

Quiescent supply current of each block, closed loop with no signal, from the
quiescent bench at tt:

| Block | Current |
|---|---|
| ronzgf_bias (IBIAS not counted) | 11.6 nA |
| ronzgf_splitter, input | 9.6 nA |
| three ronzgf_biquad_lp | 102.1 nA |
| ronzgf_biquad_2p1z | 33.8 nA |
| ronzgf_output | 10.5 nA |
| detector splitter and AGC chain | 10.9 nA |
| ronzgf_qcontrol | 0.46 nA |
| ronzgf_testmux | 0.02 nA |
| total from VDD | 179 nA (0.32 uW) |

## Results

Every row of signoff/ronzgf.toml, from one `signoff run signoff/ronzgf.toml`
of commit 3302582, whose verdict was SIGNOFF OPEN with 17 of 20 rows met.
Every figure is from the schematic, with estimated wire loads and no
extracted layout. A range is the spread over the fixed-seed mismatch samples
of that corner. Rows marked pending stand in signoff/pending with their
reasons.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| cf_q1, test mode at Q=1 | 2.2 to 3.8 kHz | 2.81 | 2.40 | 2.89 | met |
| gain_50pa | at least 40 dB | 44.1 | 43.4 | 44.4 | met |
| gain_drop, 100 pA to 100 nA | at least 30 dB | 41.1 | 40.9 | 37.8 | met |
| thd_200na | at most 5% | 5.28 to 15.0 | 6.19 to 14.1 | 18.1, four runs unsettled | pending |
| psr, 20 samples | at most 10 pA | 0.32 to 4.17 | 0.20 to 4.31 | 0.51 to 3.81 | met |
| agc_settle | at most 20 ms | 9.9 | 11.4 | 11.6 | met |
| power, 1 nA input | at most 1.2 uW | 0.588 | | | met |
| model_gain | at most 2 dB | | | | pending, no model yet |
| function_tt, 3 nA | 10 to 50 dB | 18.3 | | | met |
| function, 3 nA | 10 to 50 dB | 18.3 | 17.5 | 21.1 | met |
| agc_overshoot | at most 2 dB | 0.02 | 0.03 | 0.06 | met |
| startup | at most 20 ms | 10.2 | 10.7 | 17.9 | met |
| ringdown, 5 samples | at most 1 nA | 0.004 to 0.13 | 0.0004 to 0.009 | 0.0001 to 0.012 | met |
| noise (stretch) | at most 10 pA | 6.5 | 5.9 | 9.0 | met |
| mux_gain (stretch) | at most 0.5 dB | 7e-6 | 4e-6 | 1.2e-5 | met |
| peak_qmax (project), 5 samples | 53 to 59 dB | 49.8 to 56.3 | 47.7 to 54.0 | 47.0 to 51.5 | pending |
| open_pins (project) | 10 to 50 dB | 18.3 | 17.5 | 21.1 | met |
| open_pins_supply (project) | 90 to 110% | 100 | 100 | 100 | met |
| tp10 (project) | -3 to 3 dB | -0.006 | -0.005 | 0.014 | met |
| tp01 (project) | -10 to 10% | 5.7 | 5.1 | 6.4 | met |
| tp00 (project) | at most 0.05 nA | 0.0012 | 0.0008 | 0.0010 | met |
| tp11 (project) | at most 0.05 nA | 0.0011 | 0.0008 | 0.0014 | met |

The nominal test-mode peak at maximum Q reads 56.5, 54.4 and 52.3 dB at tt,
ss_cold and ff_hot. The planted bias fault (a third reference copy in
ronzgf_bias) moves cf_q1 to 4.23 kHz at tt and is caught.

## Tester procedure

The closed loop hides the tuning, so the tester opens it. With TEST=1 and
QMAX=0 the channel is a fixed OZGF at Q=1, and an AC sweep through TP
(TPSEL=10) gives its centre frequency, which must lie between 2.2 and 3.8 kHz.
With QMAX=1 the same sweep gives the maximum-Q peak, 56 dB within 3 dB. With
TEST=0 and TPSEL=01 the detector current appears on TP, and its rise with a
tone at IIN shows the AGC path alive.

## Commands

`make sim` runs the main job, the closed-loop channel and AGC gain benches at
the typical corner, and prints their figures. `make test` runs the
measurement scripts' own tests, draws the 2P1Z biquad (`make layout`), runs
`signoff run` on every configuration in signoff/, prints the CPU time that
signoff and its simulators took, and then prints signoff/pending.

These targets run outside CI, and their results are recorded here and in
doc/:

| Target | What it runs |
|---|---|
| `make layout` | the Magic script that draws the 2P1Z biquad into build/gds/ |
| `make layout-png` | doc/ronzgf_biquad_2p1z.png from that GDS, with a Python that has the klayout module (`PYTHON_EXE`) |
| `make inner-nodes` | the C extraction of the biquad and its inner-node table |
| `make ranking` | the mismatch ranking by device group, about 20 test-mode runs |
| `make crossings` | each block's shortest bench at four crossings of the specification's ranges (doc/crossings.md) |
| `make mismatch-gain` | the closed-loop 50 pA gain over five fixed-seed mismatch samples at tt |

`signoff` is a tool the project needs: it runs every bench at every corner
and with mismatch, holds each figure to its limit and prints a verdict. Only
a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that all
that failed is on the pending list, which `make test` prints.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top cell `ronzgf` that wires them |
| benches/ | one plain ngspice deck a bench; the channel decks share benches/harness.inc and the centre-frequency searches, and agc_step is a command bench that runs its two step pairs side by side |
| layout/ | the Magic script of the 2P1Z biquad, its PNG renderer and the inner-node table |
| measure/ | the Python measurements (peak gain, Q10, THD, settling) and their tests |
| scripts/ | the mismatch ranking |
| signoff/ | the sign-off configurations (the channel and the drawn biquad), the copy of the locked limits, the pending list, and the crossing and mismatch configurations that run outside CI |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | design review table, design failure notes, corner crossings and the layout picture |

The measurements need Python 3 with numpy, and their tests need pytest. Both
come from PyPI, and `.ci/run` installs them in a throw-away virtual
environment.
