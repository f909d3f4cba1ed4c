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

**4. Maximum-Q response with four humps and a ringing mode of Q near 50**
(peak_qmax and ringdown, attempt 2). With the MIM at 26.7 x 26.7 um the filter
core showed 58.4 dB at 3.5 kHz and 61.3 dB at 4.3 kHz at tt, a pulse rang at
4.25 kHz with a 4 ms time constant, and 2 of 5 mismatch samples at tt kept
oscillating (ringdown residual 2.79 nA). A fine AC sweep showed one peak for
each stage, 3.07 to 4.34 kHz. The cause was the cross-coupling sinks, drawn
4 wide against 3.3 wide charging devices. The differential damping of a
state is IQ/(n VT) only while the charging device and the sink that carries
the other half's state have the same slope factor. Otherwise a term of
x(1/n_charge - 1/n_sink) is added, and with x near 2 nA against an IQ of
0.3 nA a slope difference of a few percent takes a quarter of the damping
away. Fix (attempt 3): the sinks are drawn like the charging devices. The
2P1Z output then has one peak, and the IQ floor was lowered from 7 to 10
series units (about 0.2 nA) to bring the nominal test-mode peak back to
56.4 dB. Ringdown over 5 samples at tt fell to 0.33 nA at most.

**5. Wider pfet mirrors raise Q** (peak_qmax, trial). pfet mirrors of 8/4
instead of 4/2 would cut their mismatch from 7.5% to 2.9% a device, but the
mirror node then carries four times the gate load and the test-mode peak of
the filter core rose from 49.6 to 58.4 dB at the same IQ. Halving the
charging devices and doubling the level current, tried to speed the level
nodes, drove the peak to 80 dB because the narrower devices have a different
slope factor (entry 4). Both were dropped.

**6. Mismatch spread of the test-mode peak** (peak_qmax, open after three
attempts). Every state passes a copy chain of about seven devices (copy,
two pfet mirror devices, diode, level diode, level source, charging device),
each 4 to 7.5% in current at 2 nA, so b and c of each stage scatter by about
15% and the stage centre frequencies by about 10%. Over 10 samples at tt the
peak reads 48.9 to 56.4 dB against 53 to 59 dB. Larger devices lower the
parasitic poles (entry 5), so the next step is more current in the copy
chains, which the power row leaves room for.

**7. THD at 200 nA** (thd_200na, open after three attempts). Attempt 1 read
7.2% at tt nominal and 7 to 21% over mismatch. Attempt 2 raised the output
stage's cascode bias, because at 0.4 uA its cascodes left the state copies in
triode. The filter core alone then gave 3.1% at Q near 1. Attempt 3, with the
matched sinks of entry 4, read 5.2 to 15% over 5 samples at tt. The second
harmonic dominates (13.5% in the worst sample), which is the upper and lower
halves' gains differing by the copy-chain mismatch of entry 6. A pseudo-
differential Class-AB filter turns that difference into even harmonics, so
THD follows the matching and not the signal level.

## Splitter and output stage

**8. No model for the detector splitter's bias device.** A pfet 1/40 has no bin
in the kit ("could not find a valid modelname"). The 0.5/20 that replaced it
gave 0.56 nA where W/L promised 0.15 nA. Fix: both splitter biases come from
whole unit devices in ronzgf_bias.

**9. 1.05 nA of DC offset into the detector** (gain_50pa, attempt 1). The 1/10
detector copies were a pfet 1/4 against a 10/4 diode (ratio 1/1.6 in this
kit, not 1/10) and an lvt 0.42/4 against the 4/4 state device (1/15). The
detector saw 1.05 nA of DC, so the quiescent rectified sum was 1.53 nA and the
loop held Q near 2.5 with no signal. Fix: every ratio is built from whole unit
devices, and the lower detector share goes through a unit pfet mirror and a
unit nfet mirror.

## AGC chain

**10. OTA output clamped near 1.5 nA.** The Q control's input was a pfet diode
at VDD - 0.78 V, level with the OTA pair sources, so the I- devices had no
drain voltage. Fix: the OTA sources iota into an nfet diode, which also
clamps it at zero, and the Q control turns it round.

**11. Series strings and mirrors off by up to 40%.** Strings of N units do not
divide by N, and an lvt 0.42/8 gains about 25% a volt of drain voltage. Fix:
counts set from measured currents, and the detector's capacitor sink is
derived from the same unit that feeds its integrator.

**12. Detector DC gain of 1.44.** The integrator's charging device sat about
0.7 V above its partner. Fix: a cascode holds its drain at the partner's
drain voltage.

**13. Attack only 1.2 times slower than release** (agc_overshoot, attempt 1).
Wide loop devices had a smaller slope factor than the input diode, which made
the integrator nonlinear. Fix: all four loop devices are copies of one unit,
and two thirds of the rectified excess charging current are sunk from the
capacitor, which gave attack time constants of 9.0, 8.5 and 11.6 ms against
releases of 4.9, 4.9 and 5.1 ms (tt, ss_cold, ff_hot) in a block test.

**14. A switched attack path was dropped before simulation.** Switching a
device on the capacitor node would inject 2 to 16 fC a ripple half-cycle,
comparable to the integrator current. The current rectifier replaced it.

## Bias and test mux

**15. Plain mirrors put nio and pio copies 16 to 39% high.** The lvt reference
copies' output conductance is about 25% a volt. Fix: an lvt cascode on the
reference copies and a pfet cascode on the nio feed.

**16. Output gates of nfet 1/0.5 dropped 257 mV at 0.8 V and ss_cold.** The
nfet is close to cut-off there. Fix: nfet 8/0.5, which drops 3.9 mV.

**17. Pull-down of length 6 sank 1.4 nA with the pin high.** Fix: length 8.

## Benches

**18. TPSEL=11 read 0.45 to 0.62 nA on TP** (tp11, attempt 1). The reading
was the peak of the TP current, which behind the 10 kOhm sense is numerical
chatter at 55 kHz near the simulator's voltage tolerance. Fix: an off test
pin is judged by the larger of its mean and the tone at the centre frequency
over whole cycles, 1.1 pA at tt.

**19. TPSEL=01 read 50 to 57% high** (tp01, attempt 1). The bench compared TP
with a formula of the detector splitter's nominal bias, which the circuit
does not hold. Fix: the bench records the detector's own output device
current over the same cycles, so the row checks that TP carries Ipd. It
reads -7.8% at tt.
