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

In the integrator the charging device's drain carries the rectified sum, so
the cascode on that drain takes its gate from a copy of the input diode's gate
lifted by one level diode, rather than from the level node. The rectified
signal then reaches Ipd only through the integrating capacitor. Mismatch
leaves a DC offset at the output, so the sum carries a part at the tone
itself, and any path that skipped the capacitor would close a linear loop
round the filter at maximum Q (the quiet row holds this).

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

The present cells at 27 C and the typical corner, with the 2P1Z biquad
extracted from its layout. Each figure names the run that gave it.
`signoff sim signoff/ronzgf.toml BENCH --corner tt` repeats a run.

| Quantity | Value | Source |
|---|---|---|
| Io | 1.5 nA, PTAT, one pio unit (pfet 1/4) | IBIAS, mirrored in ronzgf_bias |
| C per integrating node | 1.44 pF MIM (26.7 x 26.7 um), 1.69 to 1.70 pF with device and wire load in the extracted 2P1Z | `make inner-nodes` on commit 9d3cdc6 |
| IZ | Io/10, a 0.8/10 charging device against 3.3/4 | device ratio |
| CF at Q=1 | 2.75 kHz | testmode bench on commit 55b6d4c, cf_q1_khz |
| Qmax | test-mode peak 56.8 dB at 3.34 kHz, IQ floor about 0.2 nA | testmode bench on commit 55b6d4c, peak_qmax_db |
| Qmin | closed-loop gain -1.07 dB at 100 nA | agc_gain bench in the CI run of commit fb6b38c, gain_100na_db |
| Q10 | 0.80 at Q=1 and 2.49 at maximum Q, against 0.92 and 5.6 for an OZGF | testmode bench on commit 55b6d4c |
| Gain at Q=1, 200 nA peak | 11.4 dB under its 2 nA value, THD 3.1% | compression bench in the CI run of commit fb6b38c |
| Detector pole | 33.1 Hz releasing (4.80 ms), 17.9 Hz attacking (8.89 ms), for 10x steps from 1 nA at the splitter's input | detector bench on commit 43224a6 |
| Detector gain and floor | Ipd 1.085 times the rectified sum at 5 nA, floor 0.604 nA with no input | detector bench on commit 43224a6 |
| C_LPF | 14.5 pF MIM, I_LPF about 0.12 nA | ronzgf_agc_lpf |
| Cascode lines | vcc three nfet VGS up on 4.5 nA, casb its middle tap, vpc three lvt pfet VSG down on 3 nA | ronzgf_bias |

Quiescent supply current of each block, closed loop with no signal, from the
quiescent bench at tt on commit 43224a6:

| Block | Current |
|---|---|
| ronzgf_bias (IBIAS not counted), with the shared cascode lines | 19.2 nA |
| ronzgf_splitter, input | 9.6 nA |
| three ronzgf_biquad_lp | 93.0 nA |
| ronzgf_biquad_2p1z | 30.7 nA |
| ronzgf_output | 9.0 nA |
| detector splitter and AGC chain | 10.2 nA |
| ronzgf_qcontrol | 0.46 nA |
| ronzgf_testmux | 0.02 nA |
| total from VDD | 172 nA (0.31 uW) |

### Mismatch

`make ranking` steps one device kind of the upper half, in every section
that has it, by one sigma of its current (the kit's threshold coefficient over
the square root of the area, divided by n VT), and reads the test-mode THD at
Q=1 with a 200 nA peak tone and the test-mode peak at maximum Q. The THD here
is an open-loop stand-in for the thd_200na row, not the row. The run was made
on the cells of commit 4ce7582, whose nominal figures the shared cascode lines
leave unchanged (THD 3.25%, HD2 1.01%, peak 56.43 dB). The leading groups:

| Group | Devices (upper half) | Step | THD | HD2 | Peak |
|---|---|---|---|---|---|
| cross sinks | XXU1 XXU2 | 4.5% | +3.81 points | +5.27 points | -0.03 dB |
| charging devices | XMIU XMXU XM2U | 4.5% | +2.35 | +2.94 | -0.33 |
| copy mirror outputs | XPCU1 XPCU2 | 15.2% | +0.98 | +1.57 | +0.44 |
| state readers | XRU1 XRU2 | 4.5% | +0.71 | +1.21 | +0.14 |
| damping sinks | XQU | 11% | +0.55 | +1.21 | -1.49 |
| IQ line diode | Xdiode_u in ronzgf_qcontrol | 11% | +0.49 | +0.23 | +1.39 |
| level sinks | XSU1 XSU2 | 11% | +0.03 | +0.47 | +1.33 |

doc/failures.md (entry 7) has the whole table. A group step moves all its
members together, so it overstates independent draws by about the square root
of the member count, and the cross sinks and charging devices still come
first after that correction. The even harmonics therefore come mostly from the loops'
own translinear devices, which carry the other half's state in the half that
is off, rather than from the small bias units.

`make mismatch-gain` on commit 43224a6 read a closed-loop 50 pA gain of
43.1, 48.6, 47.1, 45.8 and 42.8 dB over the five fixed-seed samples at tt,
every one over the 40 dB of gain_50pa, which the sign-off judges on the
nominal run.

## Model

model/ronzgf.sv is a real-number SystemVerilog model of the whole channel for
chip-level work. It runs under Icarus Verilog on a fixed step of at most 1/64
cycle, with the trapezoidal rule pre-warped so that each section resonates
exactly at its w0. Four sections share one w0 and Q, three low-pass and the
2P1Z with its zero at w0/10, and 1/Q and f0 move with IQ between the two
test-mode fits. A tenth of the output, rectified with the splitter's floor,
drives the detector, which follows its measured DC law with its own attack
and release, and the measured law from Ipd to IQ closes the loop, clamped at
its ends. The output carries the compression measured at Q=1, as a factor on
the envelope of the linear output, because the present biquads are not
linear at fixed Q (the compression_q1 row). TEST,
QMAX and TPSEL act as they do on the pins. model/ronzgf_run.sv drives it with
a tone and prints the settled gain, and model/ronzgf_tb.sv is its
self-checking testbench (`make model-check`, part of `make test`).

The model takes its parameters only from block simulations that the command
bench `model` (benches/model.py) runs at the same corner, and writes them to
model_params.txt in its run folder:

| Parameter | Block simulation |
|---|---|
| f0, Q and overall gain at Q=1 and at maximum Q | benches/testmode.sp, test-mode AC, fitted to an ideal four-section response |
| law from Ipd to IQ/IQ(Q=1), and the IQ floor | benches/agc_law.sp, a staircase of Ipd into the E-cell, OTA and Q control, read on a replica of the damping sink |
| detector DC law, gain and floor, attack and release | benches/detector.sp, the detector splitter, integrator and E-cell at DC and for 10x steps |
| compression against the linear output's amplitude | benches/model_compression.sp, a test-mode staircase at Q=1 from 1 to 316 nA peak |

The same bench then runs the model and the transistor channel (with the 2P1Z
extracted) at 100 pA, 3 nA and 100 nA rms, at the maximum-Q test-mode centre
frequency, and prints gain_error_db for the model_gain row. Each transistor
level starts at full level from a detector voltage that the model's settled
Ipd suggests, and the transistors' own drift test decides when it has
settled, as in the distortion bench. The model is never adjusted to the
closed-loop transistor gains.

The channel has no synthesized logic. Its pins are static and are decoded by
transistor gates inside ronzgf_qcontrol and ronzgf_testmux, so there is no
OpenROAD flow and no logic fault. The two planted circuit faults are a third
reference copy in ronzgf_bias, caught by cf_q1, and a third sink unit on the
detector's capacitor, which moves the detector gain that the model takes and
is caught by the detector_gain row.

## Layout

The 2P1Z biquad is drawn by layout/ronzgf_biquad_2p1z.tcl, a Magic script that
reads the cell's own netlist and places the kit's generated devices from it,
so a resized schematic is redrawn without edits. Each upper device sits beside
its lower twin and successive pairs alternate AB and BA, so every run of two
pairs is ABBA, with a shorted dummy at each row end. The substrate nfets and
the isolated p-wells share one row inside a p-tap ring, and the VDD pfets
another in one n-well. Devices whose body is their source share one deep
n-well a slice, split into p-wells by n-well strips, each with its own taps.
The four MIM capacitors form a 2 x 2 array with each upper and lower pair on a
diagonal. Every terminal goes up on metal 2 to one metal-3 track a net.

![2P1Z biquad layout](doc/ronzgf_biquad_2p1z.png)

The picture is generated from the GDS by `make layout-png`. The cell is
30,205 um2, passes DRC (KLayout and Magic) and LVS in
signoff/ronzgf_biquad_2p1z.toml, and every channel bench simulates its C
extraction. The planted layout fault ties the row-end dummies to a
neighbouring drain, which LVS reports.

Each loop's inner nodes (level nodes, mirror gates, copy diodes and cascode
sources) are held to a budget of 1/130 for the sum of (Cn/C)(Io/In).
`make inner-nodes` on commit 9d3cdc6 reads it from the extraction:

| Half | C | Sum of (Cn/C)(Io/In) | Of it from wiring |
|---|---|---|---|
| upper | 1.693 pF | 0.274 (1/4) | 0.088 |
| lower | 1.702 pF | 0.281 (1/4) | 0.096 |

Both halves are about 36 times over the budget, and the devices alone about
24 times. The largest terms are the level nodes and the output level nodes
(84 to 91 fF at 1.5 nA), the copy diodes (88 to 95 fF at 3.1 nA) and the pfet
mirror gates (48 fF at 1.3 to 1.5 nA). The budget needs the copy chains at a
multiple of the state current, which the cells do not have yet.

## Results

Every row of signoff/ronzgf.toml, from the `signoff run signoff/ronzgf.toml`
inside one `bash .ci/run` on a clean clone of commit fb6b38c, whose verdict
was SIGNOFF OPEN with 19 of 25 rows met. Every block is simulated from its
schematic, with estimated wire loads, except the 2P1Z biquad, which is the C
extraction of its layout in every bench. A range is the spread over the
fixed-seed mismatch samples of that corner. Rows marked pending stand in
signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| cf_q1, test mode at Q=1 | 2.2 to 3.8 kHz | 2.75 | 2.36 | 2.83 | met |
| gain_50pa | at least 40 dB | 43.9 | 43.3 | 43.8 | met |
| gain_drop, 100 pA to 100 nA | at least 30 dB | 40.9 | 40.8 | 38.8 | met |
| thd_200na, 5 samples | at most 5% | 5.8 to 16.6 | 6.5 to 18.1 | 5.7 to 18.5 | pending |
| psr, 20 samples | at most 10 pA | 0.64 to 5.59 | 0.61 to 5.38 | 0.75 to 5.08 | met |
| agc_settle | at most 20 ms | 10.5 | 11.7 | 10.8 | met |
| power, 1 nA input | at most 1.2 uW | 0.567 | | | met |
| model_gain, model against transistors | at most 2 dB | 1.99 | 2.60 | 2.02 | pending |
| function_tt, 3 nA | 10 to 50 dB | 18.4 | | | met |
| function, 3 nA | 10 to 50 dB | 18.4 | 17.7 | 20.5 | met |
| agc_overshoot | at most 2 dB | 0.02 | 0.03 | 0.02 | met |
| startup | at most 20 ms | 9.0 | 10.3 | 7.9 | met |
| ringdown, 5 samples | at most 1 nA | 0.002 to 0.28 | 0.0006 to 0.058 | 0.0001 to 0.006 | met |
| noise (stretch) | at most 10 pA | 6.3 | 5.7 | 9.3 | met |
| mux_gain (stretch) | at most 0.5 dB | 1e-6 | 2e-6 | 4e-6 | met |
| peak_qmax (project), 5 samples | 53 to 59 dB | 52.4 to 61.1 | 50.6 to 58.2 | 49.3 to 55.0 | pending |
| q10_qmax (project) | 4.5 to 6.7 | 2.49 | 2.79 | 2.28 | pending |
| q10_q1 (project) | 0.74 to 1.1 | 0.798 | 0.782 | 0.694 | pending |
| compression_q1 (project) | -1 to 1 dB | 11.4 | 10.8 | 9.3 | pending |
| detector_gain (project), detector block | 0.8 to 1.25 | 1.085 | 1.076 | 1.041 | met |
| quiet (project), 20 samples | at most 0.01 nA | 4e-7 to 1.1e-5 | 4e-7 to 1.6e-5 | 2e-7 to 5.9e-6 | met |
| open_pins (project) | 10 to 50 dB | 18.4 | 17.7 | 20.5 | met |
| open_pins_supply (project) | 90 to 110% | 100 | 100 | 100 | met |
| tp10 (project) | -3 to 3 dB | -0.005 | -0.012 | -0.0002 | met |
| tp01 (project) | -10 to 10% | 5.7 | 4.5 | 6.4 | met |
| tp00 (project) | at most 0.05 nA | 0.0012 | 0.0008 | 0.0010 | met |
| tp11 (project) | at most 0.05 nA | 0.0009 | 0.0007 | 0.0007 | met |

The model bench printed these gains in the same run (model against the
transistors with the 2P1Z extracted, dB):

| Level | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 pA | 38.50 / 39.76 | 38.04 / 39.09 | 38.29 / 40.17 |
| 3 nA | 18.13 / 18.53 | 17.79 / 17.80 | 18.60 / 20.62 |
| 100 nA | -1.14 / -3.13 | -1.32 / -3.92 | -1.27 / -1.30 |

In the same run both planted circuit faults were caught, the bias fault by
cf_q1 and the detector sink fault by detector_gain, and
signoff/ronzgf_biquad_2p1z.toml ended in SIGNOFF PASS: DRC and LVS clean, the
biquad's own band-pass centre frequency within 2.8 to 4.8 kHz at every
corner, and its planted layout fault caught by LVS. The whole `bash .ci/run`
took 19.6 minutes on 8 cores, beside a clean clone of commit c533458 that ran
at the same time, and `make test` printed 81.2 CPU-minutes for the sign-off
against 69.3 for that copy (1.17 times). The last run, on a clean clone of commit
27811bc with nothing else running, wrote the same values file in 7.9 minutes,
and `make test` printed 55.8 CPU-minutes for the sign-off.

At 200 nA peak the compression bench reads +2.27 dB at 2 nA and -9.12 dB at
200 nA at tt, with 3.1% THD at Q=1, and the closed loop settles to -1.07 dB at
100 nA. The filter loses about 3 dB a section there because the half that is
off collapses to a few pA (doc/failures.md, entry 21), and the closed loop
makes up for it with Q, which is why thd_200na stays open. The same
compression is why the model, whose sections are linear, needs a measured
compression law and still misses model_gain at ss_cold and ff_hot (entries 30
and 46).

A rebuilt core that follows its state equations is designed but not yet in
the cells. Each state reaches the gates that need it through a level branch
at a constant 8 Io (a pfet follower, an Io diode and a matched pfet diode),
and the cross sinks carry the other state over nine (g = 9 Io). In test mode
it reads 0.77, 0.98 and 0.60 dB of compression and Q10 of 4.80, 4.65 and 4.84
at maximum Q at tt, ss_cold and ff_hot. It doubles the CPU time of a
closed-loop bench and draws 507 nA at rest, and the AGC law has to be set
again for a filter that no longer compresses, so it waits on those
(doc/failures.md, entries 31 to 44, commit c6d1a3d).

## Datasheet

doc/datasheet.md is written for the engineer who puts ronzgf on a chip. It
holds the pins and operating conditions, the electrical characteristics of a
named sign-off run, the typical curves, the tester procedure and application
notes on the bias, the output hold, supply decoupling and the MIM area.

## Commands

`make sim` runs the main job, the closed-loop channel and AGC gain benches at
the typical corner, and prints their figures (on commit fb6b38c from a fresh
clone with an empty HOME, a channel gain of 18.38 dB at 3 nA). `make test` runs the
measurement scripts' own tests and the model's testbench, draws the 2P1Z biquad (`make layout`), runs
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
| `make state-equations` | the four sections' Class-AB state equations solved for the cross-coupling factor K: off-half floors, quiescent states and the HD2 of one term's error (about 12 CPU-minutes) |
| `make crossings` | each block's shortest bench at four crossings of the specification's ranges (doc/crossings.md) |
| `make mismatch-gain` | the closed-loop 50 pA gain over five fixed-seed mismatch samples at tt |
| `make sweeps PARAMS=FILE` | the model's AGC curve, responses at three levels and 40 dB steps, into build/sweeps/ |
| `make sweep-thd` | THD and gain on transistors at tt at five levels, into build/sweeps/thd.csv (about 13 CPU-minutes) |
| `make plots` | the datasheet's PNGs from those sweeps and the psr and noise run folders (needs matplotlib) |
| `make datasheet` | the datasheet's generated tables from a sign-off run's spec/values.csv |

`signoff` is a tool the project needs: it runs every bench at every corner
and with mismatch, holds each figure to its limit and prints a verdict. Only
a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that all
that failed is on the pending list, which `make test` prints.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top cell `ronzgf` that wires them |
| benches/ | one plain ngspice deck a bench; the channel decks share benches/harness.inc (with its detector start source) and the centre-frequency searches, and agc_step, model and the THD sweep are command benches that build and run their decks through benches/command_decks.py |
| model/ | the real-number SystemVerilog model, its run driver and its testbench |
| layout/ | the Magic script of the 2P1Z biquad, its PNG renderer and the inner-node table |
| measure/ | the Python measurements (peak gain, Q10, THD, settling) and their tests |
| scripts/ | the mismatch ranking, the model's sweeps, and the datasheet's tables and plots |
| signoff/ | the sign-off configurations (the channel and the drawn biquad), the copy of the locked limits, the pending list, and the crossing and mismatch configurations that run outside CI |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| tests/cases/ | test inputs written for the project, such as the model's typical and garbled parameter files |
| doc/ | datasheet and its plots, design review table, design failure notes, corner crossings and the layout picture |

The measurements need Python 3 with numpy, and their tests need pytest. Both
come from PyPI. `make sim` and `make test` build one virtual environment for
them under `~/.cache/ronzgf/venv` (`VENV=` moves it) on their first run and
put it first on PATH, because the benches' post scripts call `python3`. It
lives outside the tree since signoff copies the project and its build for
every planted fault. `make sim` also draws the 2P1Z biquad, whose extraction
every channel bench simulates, so a fresh clone needs nothing but the
machine's tools (ngspice, Magic, signoff and a Python 3 with venv). The model
needs Icarus Verilog (iverilog and vvp), which `.ci/run` installs from the
distribution's packages when it is missing, together with python3-venv. The
plots need matplotlib, which only `make plots` uses, outside CI.
