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
high VDS are cascoded from fixed biases so that DIBL does not follow the
supply. Between filter sections the halves travel as these level-shifted
voltages, which is exactly what a current fed into a diode would give,
without the mirror. Translinear devices whose source is not at VSS sit in
their own p-well with body tied to source.

The input splitter is a geometric-mean splitter (section V.B of the same
paper), Iu Il = Ib^2 with Iu - Il = Iin. The AGC copies a tenth of the output
into a second splitter with Ib = 0.15 nA, so its rectified sum never falls
below about 0.3 nA and the gain is bounded at Q = 5 with no signal.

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
measurement scripts' own tests, then `signoff run` on every configuration in
signoff/, then prints signoff/pending.

`signoff` is a tool the project needs: it runs every bench at every corner
and with mismatch, holds each figure to its limit and prints a verdict. Only
a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that all
that failed is on the pending list, which `make test` prints.
