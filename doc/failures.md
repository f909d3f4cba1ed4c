# Design failures

Each entry is a failure met while the first cut was built, with its cause, its
fix and the attempt count of the row it touched. Figures come from plain
ngspice runs of the filter core (splitter, four biquads, output stage, ideal
bias lines) or from `signoff sim` at the corner named.

## Biquads

**1. Maximum-Q peak gain far above 56 dB and wandering with corner**
(peak_qmax, attempt 1). The first biquad stacked the VGS(Io) level-shift diode
on each capacitor node and returned its current through an nio sink on the
same node. Any excess of the pio source over the sink acts as a negative IQ.
The pfet source gave +2% and the sink -2.3% at their working VDS, so Qmax
came out near 6.4 (62.8 dB at tt, 70 dB at ff_hot). Widening the sinks by 4%
moved the peak by 12 dB, which showed that the device mismatch alone (several
percent for a unit at 1.5 nA) would swing Q by tens of percent. Fix: each
state is copied through a pfet mirror into a diode at VSS and level shifted
there, so no bias current returns through a capacitor node and a source error
only offsets an input.

**2. Copies 1.74 times too large** (cf_q1 and peak_qmax, attempt 2). The state
copy device and the pfet mirror output ran at 1.3 to 1.5 V of VDS against
0.25 V for the devices they copy, and DIBL at L = 4 (lvt) and L = 2 (lvt pfet)
raised the copy by 74%. Q at the Q=1 setting read 2.2 and f0 near 6 kHz.
Narrowing the devices fixed tt, but CF(Q=1) then spread from 2.25 kHz
(ss_cold) to 3.77 kHz (ff_hot) at nominal capacitance, because the
compensation held at one supply only. Fix (attempt 3): the high-VDS devices
are cascoded from fixed biases (vcc three nfet VGS above VSS, vpc three lvt
pfet VSG below VDD), so their VDS no longer follows the supply, and the
remaining fixed DIBL is cancelled by width (3.3 and 3.7 against 4). CF(Q=1)
then read 2.87 to 2.93 kHz at tt and 2.61 to 2.87 kHz at the other two corners
with nominal capacitance.

**3. Shorter charging devices lowered f0 by half** (cf_q1, side trial). Charging
devices at L = 2 and L = 1.5, tried to cut the level-node capacitance, carry
much less current than L = 4 devices at equal VGS in this kit, so the
translinear loops lost their balance. Every translinear device stays at L = 4.

**4. Maximum-Q response with two humps after the capacitors shrank**
(peak_qmax, open). With the MIM at 26.7 x 26.7 um the parasitic poles of the
level, diode and mirror nodes sit about 40 times above f0, and the filter core
alone showed 58.4 dB at 3.5 kHz and 61.3 dB at 4.3 kHz at tt. In the whole
channel the bias lines and the Q control set a slightly higher IQ floor, and
the test-mode peak reads 56.5 dB. The inner-node capacitance still has to be
taken from the extracted 2P1Z biquad.

**5. Q and f0 about 15% low at ff_hot** (cf_q1, open). Neither ff at 27 C nor tt
at 70 C shows it, only the two together. The cause is not yet found.

## Splitter and output stage

**6. No model for the detector splitter's bias device.** A pfet 1/40 has no bin
in the kit ("could not find a valid modelname"). The 0.5/20 that replaced it
gave 0.56 nA where W/L promised 0.15 nA. Fix: both splitter biases come from
whole unit devices in ronzgf_bias.

**7. 1.05 nA of DC offset into the detector** (gain_50pa, attempt 1). The 1/10
detector copies were a pfet 1/4 against a 10/4 diode (ratio 1/1.6 in this
kit, not 1/10) and an lvt 0.42/4 against the 4/4 state device (1/15). The
detector saw 1.05 nA of DC, so the quiescent rectified sum was 1.53 nA and the
loop held Q near 2.5 with no signal. Fix: every ratio is built from whole unit
devices, and the lower detector share goes through a unit pfet mirror and a
unit nfet mirror.

## AGC chain

**8. OTA output clamped near 1.5 nA.** The Q control's input was a pfet diode
at VDD - 0.78 V, level with the OTA pair sources, so the I- devices had no
drain voltage. Fix: the OTA sources iota into an nfet diode, which also
clamps it at zero, and the Q control turns it round.

**9. Series strings and mirrors off by up to 40%.** Strings of N units do not
divide by N, and an lvt 0.42/8 gains about 25% a volt of drain voltage. Fix:
counts set from measured currents, and the detector's capacitor sink is
derived from the same unit that feeds its integrator.

**10. Detector DC gain of 1.44.** The integrator's charging device sat about
0.7 V above its partner. Fix: a cascode holds its drain at the partner's
drain voltage.

**11. Attack only 1.2 times slower than release** (agc_overshoot, attempt 1).
Wide loop devices had a smaller slope factor than the input diode, which made
the integrator nonlinear. Fix: all four loop devices are copies of one unit,
and two thirds of the rectified excess charging current are sunk from the
capacitor, which gave attack time constants of 9.0, 8.5 and 11.6 ms against
releases of 4.9, 4.9 and 5.1 ms (tt, ss_cold, ff_hot) in a block test.

**12. A switched attack path was dropped before simulation.** Switching a
device on the capacitor node would inject 2 to 16 fC a ripple half-cycle,
comparable to the integrator current. The current rectifier replaced it.

## Bias and test mux

**13. Plain mirrors put nio and pio copies 16 to 39% high.** The lvt reference
copies' output conductance is about 25% a volt. Fix: an lvt cascode on the
reference copies and a pfet cascode on the nio feed.

**14. Output gates of nfet 1/0.5 dropped 257 mV at 0.8 V and ss_cold.** The
nfet is close to cut-off there. Fix: nfet 8/0.5, which drops 3.9 mV.

**15. Pull-down of length 6 sank 1.4 nA with the pin high.** Fix: length 8.
