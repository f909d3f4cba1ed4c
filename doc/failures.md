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

**7. THD at 200 nA** (thd_200na, open after four attempts). Attempt 1 read
7.2% at tt nominal and 7 to 21% over mismatch. Attempt 2 raised the output
stage's cascode bias, because at 0.4 uA its cascodes left the state copies in
triode. The filter core alone then gave 3.1% at Q near 1. Attempt 3, with the
matched sinks of entry 4, read 5.2 to 15% over 5 samples at tt. The second
harmonic dominates (13.5% in the worst sample), because a pseudo-differential
Class-AB filter turns any gain difference between its halves into even
harmonics.

We first blamed the copy chains and then the small bias units. A ranking
settles it. Each run steps one device kind of the upper half, in every
section that has it, by one sigma of its current (the threshold coefficient
of the device over the square root of its area, divided by n VT with n = 1.3,
and the worse bin where the kit gives two). It reads the test-mode THD at Q=1
with a 200 nA peak tone at the Q=1 centre frequency, which is an open-loop
proxy of the thd_200na row and not the row itself, and the test-mode peak at
maximum Q. `make ranking` at tt, on the cells of commit 4ce7582, printed:

| Group | Devices (upper half) | Step, % of current | dTHD, points | dHD2, points | dPeak, dB |
|---|---|---|---|---|---|
| cross sinks | XXU1 XXU2 in biquad_2p1z, biquad_lp | 4.5 | +3.81 | +5.27 | -0.03 |
| charging devices | XM2U XMIU XMXU in biquad_2p1z, biquad_lp | 4.5 | +2.35 | +2.94 | -0.33 |
| copy mirror outputs | XPCU1 XPCU2 in biquad_2p1z, biquad_lp | 15.2 | +0.98 | +1.57 | +0.44 |
| state readers | XRU1 XRU2 in biquad_2p1z, biquad_lp | 4.5 | +0.71 | +1.21 | +0.14 |
| damping sinks | XQU in biquad_2p1z, biquad_lp | 11 | +0.55 | +1.21 | -1.49 |
| IQ line diode | Xdiode_u in qcontrol | 11 | +0.49 | +0.23 | +1.39 |
| output state copy | XOU in output | 4.1 | +0.35 | +0.82 | +0.23 |
| splitter input diode | XDU in splitter | 4.1 | +0.26 | +0.79 | -0.28 |
| splitter lower mirror | XPLO in splitter | 3.5 | +0.16 | +0.46 | +0.08 |
| splitter level source | XPSU in splitter | 11 | +0.15 | +0.51 | -0.21 |
| level sources | XPU1 XPU2 in biquad_2p1z, biquad_lp | 11 | -0.12 | -0.15 | +0.22 |
| level diodes | XLU1 XLU2 in biquad_2p1z, biquad_lp | 4.1 | -0.10 | -0.28 | -0.25 |
| copy diodes | XDU1 XDU2 in biquad_2p1z, biquad_lp | 4.1 | -0.08 | -0.09 | -0.27 |
| output mirror | XPO in output | 3.5 | -0.05 | -0.19 | -0.08 |
| level sinks | XSU1 XSU2 in biquad_2p1z, biquad_lp | 11 | +0.03 | +0.47 | +1.33 |
| IQ source at Q=1 | Xunit_u in qcontrol | 11 | +0.03 | -0.24 | +0.00 |
| zero device | XZU in biquad_2p1z | 5.8 | +0.03 | +0.08 | -0.02 |
| splitter level sink | XSSU in splitter | 11 | +0.02 | +0.04 | -0.05 |
| IQ floor string | Xfloor_u1 to Xfloor_u10 in qcontrol | 3.5 | -0.00 | +0.00 | +0.19 |

The nominal run read cf 2.799 kHz, THD 3.25% (HD2 1.01%) and a peak of
56.43 dB. A 30-seed check of unit mirror pairs with the kit's own mismatch
gave 5.4% a device for pfet_01v8 and nfet_01v8 1/4 and 7.9% for the lvt pfet
4/2, so the steps for those kinds are upper bounds. A group step moves all its
members together, so it overstates what independent draws give by about the
square root of the member count (12 charging devices, 8 cross sinks, 4
damping sinks, 1 IQ diode). Even after that correction the cross sinks and
the charging devices come first, so the even harmonics come mostly from the translinear devices of the loops, which carry
the other half's state in the half that is off. A step on one group also
shifts every section the same way, so the peak column understates how much
detuning between sections lowers the peak over random draws.

Attempt 4 resized what leads among the bias units: the damping sinks and the
IQ line diodes went from 1/4 to 2/8. Over seeds 1 to 5 at tt the proxy
read 5.7 to 11.1% against 6.7 to 11.3% before, the nominal test-mode peak
rose from 56.5 to 57.3 dB, and the closed-loop thd bench read 7.2 to 12.9%
over samples 1 to 4 at tt. The gain was small and the testmux bench then
failed its TPSEL=10 reading (entry 20), so the unit sizes were restored.
Widening every loop device twofold, which would halve their share, took the
nominal peak to 69.4 dB with Q10 23.7, because the inner nodes then carry
twice the gate load at the same current (entry 22). Copies at a multiple of
the state are the way to buy that area, and they are not built yet.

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

**20. TPSEL=10 read as unsettled after a bias change** (tp10, mux_gain, tp01,
tp00 and tp11, open). With the damping sinks and IQ diodes at 2/8 the bench
reported that the TP gain moved 0.56 dB over the last 8 cycles. Every cycle
read 18.41 dB except the last, which read 17.85 dB. That cycle ends at the
TPSEL=11 edge, the transmission gate turns TP off within 1 us of it, and the
cubic interpolation of the last samples reaches past the edge into a TP
current that already chatters by several nA between time points. The
circuit did not change its gain, but the reading depends on where the time
points fall. The unit sizes were restored, which passes again at tt
(-0.006 dB). Fix: the testmux bench's readings now end 0.1 ms before each
TPSEL edge, clear of the switching glitch.

## Linearity and inner nodes

**21. Gain at Q=1 falls 11 dB from 2 to 200 nA peak** (compression_q1, open
after three attempts). In test mode at Q=1, tt, the gain at the Q=1 centre
frequency reads +1.3 dB at 2 nA peak and -9.7 dB at 200 nA. Ammeters in a
copy of the cells show where it goes. The splitter and the output stage keep
their gain, and each biquad loses about 3 dB (LP1 -0.2 to -3.2 dB, LP2 +0.5 to
-2.9, LP3 +0.8 to -2.6, 2P1Z -1.8 to -3.1), as its states reach 70 to 130 nA.
The half that carries the signal stays on the translinear law, since its
charging device reads 0.71 of Io u/x at 200 nA and 0.75 at 2 nA. The half that
is off does not. Its states fall to 1 to 10 pA, where the copy chain cannot
follow. The copy diode of LP2 reads 0.15 to 0.8 nA while its reader is at
5 to 150 pA, and at turn-on the level node takes up to 0.4 nA of charging
current out of the copy diode, which drops the copy to 5 pA while the reader
is at 0.3 nA. Its charging devices must also carry the other half's state,
and they give about 120 nA where Io y/x asks for 500 nA.

| Attempt | Change | Gain at 2 nA, dB | Gain at 200 nA, dB | Loss, dB | cf at Q=1, kHz |
|---|---|---|---|---|---|
| first cut | | +1.28 | -9.67 | 10.9 | 2.80 |
| 1 | every loop device at L = 1, widths kept | +4.30 | -7.42 | 11.7 | 3.76 |
| 1 | L = 1, 16 wide (10.9 at high VDS, for the larger DIBL) | -1.43 | -11.10 | 9.7 | 2.34 |
| 1 | L = 0.5, 16 wide (10.4 at high VDS) | -2.78 | -11.63 | 8.8 | 2.18 |
| 1 | L = 0.5, 32 wide (20.8 at high VDS) | -0.75 | -11.02 | 10.3 | 2.37 |
| 2 | level branches at 4 Io, four units in parallel | -0.50 | -9.79 | 9.3 | 2.58 |
| 2 | level branches at 8 Io | -1.39 | -9.34 | 7.9 | 2.46 |
| 2 | level branches at 16 Io | -2.44 | -8.73 | 6.3 | 2.33 |
| 2 | L = 1, 16 wide, level branches at 4 Io | -3.03 | -10.77 | 7.7 | 2.15 |
| 3 | MIM area doubled (diagnostic) | -0.76 | -9.36 | 8.6 | 1.38 |
| 3 | MIM area four times (diagnostic) | -1.80 | -9.05 | 7.3 | 0.68 |

All are plain ngspice runs at tt, nominal, with a tone ramped over 1 ms and
the gain of the fundamental over the last six cycles. Shorter and wider loop
devices do not help, so the states leaving weak inversion is not the main
loss. Level current helps slowly and costs power and accuracy, because the
excess of K sink units over K source units comes off every copy (cf fell to
2.33 kHz at 16 Io). A larger MIM, which makes every inner node relatively
faster, helps most, so the loss is the inner nodes of the half that is off.
The next step is to stop that half collapsing, for example a floor current in
each copy chain that is taken back out after the copy diode, and it is not
built yet. The present cells, with the shared cascode lines, read 1.28 to
-9.68 dB at tt, 0.46 to -9.92 dB at ss_cold and -0.50 to -9.43 dB at ff_hot,
a loss of 11.0, 10.4 and 8.9 dB against the 1 dB the row allows.

**22. Inner-node budget of each loop** (peak_qmax and q10_qmax, estimate). The
budget is the sum over a loop's inner nodes of (Cn/C)(Io/In), at most 1/130.
The table estimates the loop from state 1 to the charging device of state 2
in a ronzgf_biquad_lp half with C = 1.44 pF, In = 2 nA for the copy nodes at
rest and Io = 1.5 nA. Cn counts gate-to-bulk capacitance at 0.2 Cox WL in weak
inversion (Cox = 8.2 fF/um2), overlap at 0.25 fF/um, junctions at 1 fF/um2
and 0.1 fF/um, and the 4 um2 wire estimates.

| Node | Devices | Cn, fF | In, nA | (Cn/C)(Io/In) |
|---|---|---|---|---|
| ru1 | XRU1 drain, XRCU1 source and gate | 12 | 2 | 0.006 |
| pu1 | XPDU1, XPCU1 gates, XPDU1 and XRCU1 drains, wire | 36 | 2 | 0.019 |
| cu1 | XPCU1 drain, XPCCU1 source and gate | 12 | 2 | 0.006 |
| du1 | XDU1 gate and drain, XLU1, XSU1, XPCCU1, wire | 37 | 2 | 0.019 |
| lu1 | XM2U gate, XLU1, XPU1 drain, wire | 28 | 1.5 | 0.020 |
| sum | | | | 0.070 |

The sum is about nine times the budget. The chain from state 2 to the next
section and back through XMXU has the same five nodes. These are hand
estimates, not an extraction, and they overstate what the simulation shows
(the nominal peak would be unbounded at an IQ floor of Io/7.5), but they rank
the nodes: the pfet mirror gate, the copy diode and the level node carry most
of it. Widening every loop device twofold took the nominal peak from 56.5 to
69.4 dB, as the table predicts. Meeting the budget needs the copy chains at a
multiple of the state current in proportionally wider devices, so that In
grows while Cn stays, and that is not built yet.

The drawn 2P1Z gives the same picture from its C extraction (`make
inner-nodes`, Cn as the node admittance at 1 MHz and In from the operating
point at tt). With C = 1.69 pF a capacitor node, the upper half sums to 0.274
and the lower to 0.281, about 36 times the budget, and about a third of it is
wiring. The largest terms are the level nodes (84 to 87 fF at 1.5 nA), the
output level nodes out_u and out_l (87 to 91 fF), the copy diodes (88 to
95 fF at 3.1 nA) and the pfet mirror gates (48 fF).

## Layout

**23. Split devices moved the biquad's centre frequency** (cf_2p1z, two
attempts). Halving the widths so that each pair could be drawn ABBA put the
biquad alone at 7.2 kHz against 3.78 kHz, because the narrower fingers fall
in another threshold bin of the kit. Fix: widths are never split, and the
pairs alternate AB and BA along the row instead.

**24. Latch-up rule LU.2.1 in the isolated p-wells** (drc, two attempts). One
tap a well left the far device too far from it. Fix: tap strips every 10 um
and at each end, except in short wells.

**25. Metal-3 minimum area and spacing** (drc, five attempts over two
rules). Tracks that serve one terminal were shorter than the minimum area,
and the plate finger of the capacitor array came too close to a track when
the whole netlist fell into one slice. Fix: a minimum track length, and the
finger is kept clear of the channel.

**26. pfet bodies other than VDD** (lvs, two attempts). The cell's own
cascode-bias pfets had their bodies on inner nodes and landed in the common
n-well. Fix: such devices get their own n-well. The shared cascode lines
later took these devices out of the biquad.

**27. Inner-node wiring** (inner-node budget, three attempts). A 1.6 um track
pitch, deep n-wells shared within a slice with fewer taps, and a slice order
chosen for the shortest inner nets took the wiring share of each half from
0.107 to 0.088 and 0.096. The devices alone are still about 24 times over the
budget, so the fix belongs in the cells (entry 22).

## Sign-off time

**28. The closed-loop benches set the sign-off's CPU time** (CI time, met
after eight attempts). The clean-clone sign-off took about 245 CPU-minutes
against 150,
most of it in the 15 thd runs and the agc_step, agc_gain and channel
transients. Their cost follows simulated time: the circuit needs 2 to 4 us
steps under any step control, at about 14 ms of CPU a time point. Each of
these was tried on the nominal tt run and dropped:

| Attempt | Change | Result |
|---|---|---|
| 1 | truncation-error steps while the thd loop settles, 11 us limit | 210 s against 197 s, THD 7.54% against 7.21% |
| 2 | detector capacitor precharged from the Q=1 run for the maximum-Q run | 0.26 dB off after 14 ms, the two cases settle 11 mV apart |
| 3 | agc_step at a step limit of 1/16 cycle | more CPU than the whole old run after 10.5 minutes |
| 4 | breakpoints only over the measured cycles | ngspice cuts each step after a breakpoint to a tenth |
| 5 | thd at a 5 us limit with a 100 kHz grid source | 377 s against 396 s, and the maximum-Q run failed its settling test |
| 6 | agc_gain 100 nA runs at a 5 us limit | 370 s, and the 100 nA gain moved by 0.08 dB |
| 7 | thd starts each case at full level from a detector voltage found by two probes and secant steps | kept: 209, 257 and 157 s at tt, ss_cold and ff_hot against 303, 283 and 382 s, THD within 0.05 points |
| 8 | agc_gain the same way | dropped: 50 pA at ss_cold needed every allowed run, and no mismatch run showed it holds |
| 9 | agc_gain's two 100 nA runs alone the same way, with truncation-error steps under 1/32 cycle; the 50 pA and 100 pA runs keep their 25 ms from rest | kept: 2.7, 2.5 and 2.7 CPU-minutes at tt, ss_cold and ff_hot against 4.0 and 3.3 for the old deck at tt and ss_cold under the same load; the 100 nA gain moved by 0.03, 0.10 and 0.15 dB (more settled), gain_drop 40.81, 40.80 and 37.53 dB |
| 10 | channel and testmux the same way, each new start set with `.ic` and a reset | dropped: channel at tt 103 to 76 s, testmux at tt 67.9 to 73.5 s, because every reset reloads the kit's models (about 3.4 s) |
| 11 | a start source in the harness (Bpre holds the capacitor during the operating point only) set with `alter`, no reset a start; channel's second and third cases start from the first's settled start, testmux searches at TPSEL=00 and then steps | kept: channel 103, 95 and 132 s to 53, 50 and 49 s, testmux 68, 66 and 89 s to 53, 55 and 54 s at tt, ss_cold and ff_hot, gains within 0.05 dB (lower, more settled), tp01 within 0.02 points; thd and agc_gain took the same start, with THD unchanged at tt over its five samples |
| 12 | testmux read the detector current from a save made before the resets | caught: a reset drops saves of device parameters, so Ipd came back as one value and tp01 read 3.15% instead of 5.72%; the save now follows the last reset, and the measure fails on a flat current |
| 13 | the model bench's transistor levels take the harness's start source in place of .ic and a reset a probe | kept: the bench at tt 2.5 CPU-minutes as before under load, transistor gains within 0.01 dB (tt -2.926 against -2.928 dB at 100 nA, ss_cold -3.761 against -3.767) |
| 14 | power's 1 nA run the same way, as in the channel bench | kept (commit a70e1e7): 33, 35 and 31 s at tt, ss_cold and ff_hot against 40, 44 and 38 s for the old deck run beside it, power 0.5745, 0.4758 and 0.7777 uW against 0.5758, 0.4758 and 0.7790 uW |
| 15 | agc_gain's 50 pA and 100 pA runs the same way, with 42-cycle measured runs and a chord step once the settled start is bracketed (commit 920e660) | dropped: 44.04, 43.40 and 44.26 dB at 50 pA at tt, ss_cold and ff_hot, for 226, 177 and 163 s against 237, 176 and 176 s, but four of five mismatch samples at tt failed, drifting -0.34 to +0.08 V/s over cycles 10 to 42 from a start whose cycles 6 to 10 read flat |

The shared harness and the two agc_step pairs run side by side cut wall time
but not CPU. With attempt 7 an estimate from single runs, timed while other
simulations loaded the machine, gave about 220 CPU-minutes. The clean-clone
`bash .ci/run` of commit f24a6ce then measured 146.2 CPU-minutes for the
whole sign-off, layout included, and 22.5 minutes of wall time on 8 cores,
which meets the budget with little to spare. The search also showed that the
old 25 ms settle leaves the thd gains up to 0.35 dB short of their settled
value at ff_hot while passing the 0.1 dB drift test.

At 50 pA and 100 pA the old settle was not short. Scratch runs of 120 cycles
from a searched 50 pA start settle to 44.05, 43.41 and 44.25 dB at tt, ss_cold
and ff_hot, where the old deck (commit 72611bd) reads 0.02 to 0.04 dB high.
An 18-cycle measured run, as in the louder benches, read 0.07 dB (tt) and
0.10 dB (ss_cold) low at 50 pA and 0.09 dB low at 100 pA and ss_cold, because
the gain goes on creeping for about 60 cycles. A 42-cycle run reads within
0.012 dB of the long runs at nominal, but the probe is the weak part at these
levels. The gain still rings from the start over cycles 6 to 10, so a flat
capacitor there need not be the settled state. Mismatch sample 4 at tt shows
it plainly. Its search stopped at 179.8 mV, where the gain overshot to 44.8 dB
just as the capacitor paused at 172 mV. The capacitor then fell by 4 mV over
the next 25 cycles, and both that run and a scratch run from rest with the old
deck's 5 ms ramp settle to 43.397 dB by cycle 60, well inside the old deck's
91 cycles. A probe window after the ringing would take 20 cycles or more, so
a search costs as much as the fixed settle, and agc_gain's quiet levels keep
it. At 1 nA the power bench's 18 cycles are enough, with power
within 0.06% and gain within 0.01 dB of a 120-cycle scratch run at tt.

With attempts 9 and 11, the model bench and the detector fault added, the
clean-clone `bash .ci/run` of commit f20f3dc measured 131.0 CPU-minutes for
the sign-off and 18.8 minutes of wall time on 8 cores (128.7 and 18.7 for
commit 263bb11 just before it, and 132.9 and 18.8 for commit 96c582a after
it, all with the same figures). Commit 5d1b2de, with attempt 13, measured
140.6 CPU-minutes and 19.6 minutes, with model_gain within 0.01 dB of those
runs. Attempt 13 removes resets, so the 8 minutes more come from the load
of the machine between runs, which these figures do not separate. With
attempt 14 the clean-clone runs of commits 467824f and 5ce09d4 measured 144.7
and 137.8 CPU-minutes and 20.5 and 20.2 minutes, with the same figures.

## Selectivity

**29. Q10 at maximum Q half the OZGF's** (q10_qmax and q10_q1, open after
three recorded attempts). These runs are plain ngspice AC runs in test mode
on copies of the present cells, with the 2P1Z schematic (which reads 56.43 dB
at 3.42 kHz and Q10 2.77 at tt, against 56.8 dB and 2.49 with the extracted
biquad). Each section was read as the ratio of its differential level-node
voltage to its input's. At Q=1 the four sections agree within 3% (3.35 to
3.40 kHz, Q 0.91 to 0.94, the 2P1Z peaking at 3.54 kHz). At maximum Q they
spread from Q 5.1 to 7.9, and the response splits into humps (56.3 dB at
3.46 kHz, 53.4 dB at 3.80 kHz and 49.2 dB at 4.17 kHz), a plateau that widens
the 10 dB band.

One deliberate step at a time (each on one device kind in both halves of
every biquad) shows what sets it:

| Step | Peak at maximum Q, dB | q10_qmax | q10_q1 |
|---|---|---|---|
| none | 56.43 | 2.77 | 0.783 |
| +20 fF at the pfet mirror gates | +2.32 | 2.77 | 0.807 |
| +20 fF at the copy diodes | +1.57 | 2.76 | 0.793 |
| +20 fF at the level nodes of state 1 | +1.94 | 2.77 | 0.795 |
| +20 fF at the output level nodes | +2.03 | 2.77 | 0.794 |
| +10 fF gate to source on XMIU and XMIL | -1.83 | 2.45 | 0.771 |
| +10 fF gate to source on XMXU and XMXL | +0.26 | 2.75 | 0.781 |
| an ideal buffer on the XMIU and XMIL gates (diagnostic) | 73.5 | 9.32 | 0.816 |

The inner nodes set the height of the peak, while Q10 is set by the next
section's charging device. XMIU carries about 41 fF from its gate to its
source and well, and its source is the next section's capacitor node, so each
section's output level node (about 46 nS at Io) also carries the next
section's state, and the four resonators pull on each other.

| Attempt | Change | tt: cf_q1, peak_qmax, q10_qmax, q10_q1 | Other corners |
|---|---|---|---|
| 1 | copy chains at 2 and at 4 times the state (reader, mirror and copy diode m=2 or m=4) | 2.54 kHz, 56.6 dB, 3.66, 0.767 at m=4 | not run |
| 2 | pfet mirrors 2/1 and 1.85/1 instead of 4/2 and 3.7/2 | 3.09 kHz, 54.4 dB, 2.77, 0.823 | not run |
| 2 | every lvt nfet of the loops at l=2 and half width, level branches at 4 Io, zero device at l=14 | 3.19 kHz, 57.3 dB, 5.02, 0.804 | ss_cold 2.69 kHz, 54.4 dB, 4.74, 0.778; ff_hot 3.46 kHz, 54.5 dB, 4.62, 0.743 |
| 3 | damping sinks scaled per section (1.0, 1.2, 1.42, 1.43) | 2.23 kHz, 50.4 dB, 2.82, 0.541 | not run |
| 3 | IQ floor string cut from 10 units to 7 | 2.81 kHz, 48.9 dB, 2.71, 0.783 | not run |

The second form of attempt 2 meets both Q10 rows, the peak and cf_q1 at all
three corners at nominal, and the power bench reads 0.733 uW at tt. Over
seeds 1 to 4 at tt, though, it reads Q10 2.86 to 3.96 and a peak of 42.9 to
57.7 dB, because a quarter of the gate area doubles the device mismatch. The
ideal buffer with a six-unit IQ floor read Q10 5.00, 55.6 dB, cf_q1 2.85 kHz
and q10_q1 0.839 at tt. The next step is therefore a real buffer for each
destination gate (a separate level branch or a follower a section), keeping
l=4 for matching, with the IQ floor raised once the coupling is gone, since
the unloaded sections reach Q 8 to 18 at the present floor. THD, compression,
ringdown, PSR, start-up and the AGC benches were not run on any of these
copies, nor any mismatch beyond four seeds at tt.

## Model

**30. The linear model reads 4 to 8 dB above the transistors** (model_gain).
Runs of `signoff sim signoff/ronzgf.toml model` at each corner on commit
9b0fc61, with the model as first written: linear sections, one detector gain
taken at 5 nA, and 1/Q and f0 linear in IQ between the two test-mode fits.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_error_db | 7.79 | 8.09 | 4.04 |
| model / transistors at 100 pA, dB | 41.22 / 39.92 | 40.85 / 39.20 | 40.17 / 40.60 |
| model / transistors at 3 nA, dB | 21.90 / 18.68 | 21.41 / 17.93 | 21.39 / 21.31 |
| model / transistors at 100 nA, dB | 4.86 / -2.93 | 4.34 / -3.76 | 3.97 / -0.07 |
| Ipd, model / transistors at 100 nA, nA | 14.8 / 6.04 | 14.0 / 6.01 | 12.2 / 4.31 |

AC runs of the channel with the detector capacitor held at each level's
settled voltage (scratch decks, not committed) separate three causes. The
transistor filter compresses, by 5 to 8 dB at 3 nA and about 17 dB at 100 nA
against its own small-signal gain at the same operating point (entry 21), and
the closed loop takes back only about half of it. The detector's DC gain
falls from 1.26 at 1 nA to 0.90 at 100 nA, so one gain taken at 5 nA leaves
the model's Ipd 15 to 20% low at the quiet levels. And at the same Ipd the
model's small-signal gain is 0.9 to 2.3 dB under the transistors', because
1/Q linear in IQ between the test modes gives about 5% less Q in between.

In the bench itself, the law from Ipd to IQ first came from a DC sweep, where
every point needed gmin stepping (19 s); a staircase transient gives the same
law within 0.1% in 2.8 s. The detector's floor first read 0.18 nA too high,
because the Norton source's 1 GOhm draws that much at the pin; an offset
source now cancels it to about 1 pA. The transistor levels first used the
distortion bench's search as it was, which cost 142 to 146 s a corner and
needed three measured runs at 100 pA at ss_cold, because a secant between
near starts amplified the noise of the drift reading. Probes now continue
until the drift is under 0.3 V/s, the slope comes only from starts at least
1 mV apart, and the first step assumes 7 ms, which brought the bench to 100
to 120 s a corner with the same settling test.

| Attempt | Change | gain_error_db at tt, ss_cold, ff_hot | Kept |
|---|---|---|---|
| 1 | the model as first written | 7.79, 8.09, 4.04 | replaced |
| 2 | the detector follows its measured DC law (Ipd against the splitter law's sum, log-log, ends held) in place of one gain at 5 nA | 8.19 at tt (40.15 / 39.93, 21.71 / 18.69 and 5.27 / -2.92 dB), others not run | kept under attempt 3 |
| 3 | the output carries the compression measured at Q=1 (benches/model_compression.sp, a test-mode staircase from 1 to 316 nA peak, factor against the linear output's envelope) | 1.90, 2.52, 2.47 | yes |
| 4 | f0 and Q against IQ from AC runs of the channel with the detector capacitor held at Ipd 1, 2.5, 6 and 15 nA (a bench probe), piecewise-linear in r between the test modes | 2.19, 2.78, 1.74 | no, reverted |
| 5 | attempt 4 with the compression staircase up to 1 uA peak | 1.86 at tt, ss_cold failed its staircase's settling test, ff_hot not run | no |

The detector law alone made 100 nA worse, because the linear model's output
kept rising and the lower gain at high sums pulled Ipd down further. The
compression at Q=1 reads 0.98 at a linear output of 1.37 nA, 0.67 at 13.8 nA,
0.32 at 138 nA and 0.23 at 438 nA at tt, 11 to 12.7 dB at the top level over
the corners. Attempt 3 was not run without attempt 2. With both, the model
reads 1.2 to 2.1 dB low at 100 pA at every corner, and its Ipd reads lower
than the transistors', which fits the low Q between the test modes.

Attempt 4 confirmed the low Q between the test modes (the held runs read 3 to
8% more Q than the straight line) and helped 100 pA and 3 nA at every corner,
but it raised the 100 nA level too, which then set the worst error at tt and
ss_cold. The compression table stops at 316 nA peak at Q=1 (about 437 nA of
linear output at tt), while the loop at 100 nA runs near 770 nA of linear
output at Q 1.4, where the model holds the last factor (-12.7 dB) and the
transistors keep compressing. A staircase with the detector held at Ipd 6 nA
(Q 1.37) read -15.8 dB at 546 nA of linear output, and one at Q 2.05 read
less compression than the Q=1 curve at 25 nA, though neither had settled in
its two read cycles. So the compression depends on Q as well as level, and a
table over both needs settled staircases at Q 2 to 4, several times the
CPU that the sign-off can spare. A staircase up to 1 uA peak at Q=1 cost
49 s against 27 s and failed its own settling test at its fourth level.

Attempt 5 put attempt 4 back with the compression staircase reaching 1 uA
peak (seven levels, six cycles each). At tt it read 1.86 dB (38.87 / 39.89,
18.75 / 18.69 and -1.06 / -2.92 dB), with the top factor at -15.2 dB, and the
bench took 4.1 CPU-minutes against 2.4. At ss_cold the staircase failed its
own settling test: the 1 uA level moved 0.30 dB between its read cycles, and
with eight cycles a level the 316 nA level moved 0.29 dB. Its cycle gains
there wander by 0.3 to 0.6 dB (-9.78 to -10.56 dB at 316 nA and -11.95 to
-12.98 dB at 1 uA after the first cycle), so the test-mode filter at ss_cold
has no settled gain to read above about 300 nA peak. Attempt 5 was dropped,
and the settling test was left as it is.

The row therefore stays open at its best figure, attempt 3, which the
clean-clone CI of commit f20f3dc read as 1.89, 2.52 and 2.47 dB, and that of
commit 5d1b2de as 1.89, 2.51 and 2.47 dB. Its cause is the
filter's own compression (compression_q1, entry 21): the model's section
equations assume a filter that is linear at fixed Q, and the present biquads
are not. Once they are, the compression law drops out of the model.

## Core rebuild

The level-branch core of entries 31 to 36 was built and run on its own
commits (7eaeff3 to c6d1a3d), which stay in the history. The cells in cells/
are still the copy-chain core of commit 72611bd, because the new core does
not yet fit the sign-off's CPU budget or the closed-loop rows (entry 37).

**31. Level branches in place of the copy chains** (compression_q1, q10_qmax,
q10_q1 and peak_qmax, attempt 4 of each). The copy chains of entries 21, 22
and 29 are gone. Each state now reaches the gates that need it through a level
branch whose every node runs at a constant 8 Io. A pfet follower XPF (lvt 4/8)
lifts the capacitor node by its VSG, an nfet diode XND (eight 8/2 charging
units at 8 Io) adds VGS(Io), and a matched pfet diode XPD takes the VSG back
down, so the level node reads V(x) + VGS(Io) from a node at 8 Io. XPF's drain
current goes into a diode XRD whose copy XLS sinks the level node, so XPD
always carries exactly XPF's current and XND takes exactly half of the cascoded
16 Io source (entry 32). The charging devices sit under cascodes whose gate is
the branch's middle node, one VSG and one VGS above the state, so their VDS
stays near 0.5 V at every level. The damping and cross sinks hang from the
capacitor nodes through cascodes gated by nio. The translinear unit is the
lvt nfet 8/2, which keeps about 93% of its log slope up to 100 nA and 84% at
0.4 uA (4/4 keeps 75%) and mismatches by 4.1% a sigma. The splitter and the
output readers use the same unit so that the gain stays where it was.

The runs below are `signoff sim signoff/ronzgf.toml testmode compression
--schematic --samples 0` at tt on copies of the cells (the attempt number
counts the structures, the letters their variants). A diagnostic replaces one
part by ideal sources in a scratch copy and was never committed.

| Attempt | Change | cf_q1, kHz | peak_qmax, dB | q10_qmax | q10_q1 | Compression, dB | THD at 200 nA, % |
|---|---|---|---|---|---|---|---|
| landed | commit 72611bd | 2.81 | 56.5 | 2.77 | 0.78 | 10.96 | 3.25 |
| 1 | branches at 2 Io, XND fed as 3 Io source less 2 Io sink, 8/2 unit, zero device 8/20 | 3.46 | 42.9 | 7.82 | 0.57 | gain unsettled at 200 nA | 47 |
| 1a | zero device 1.12/2 (entry 34) | 5.33 | 57.6 | 12.5 | 0.90 | 3.79 | 31.4 |
| 1b | the 3 Io source cascoded | 4.50 | 61.9 | 18.5 | 0.81 | 2.96 | 25.9 |
| 1c | and the level sink cascoded (entry 33) | 7.49 | 59.4 | 14.8 | 1.21 | unstable | 84 |
| diagnostic | level branches ideal (V(x) + VGS(Io) from a controlled source) | 4.14 | 58.0 | 6.08 | 0.98 | 3.81 | 3.33 |
| 2 | XND at 4 Io (m=4), follower at 4 Io, 8 Io cascoded source | 3.80 | 52.2 | 3.05 | 0.86 | 4.18 | 5.02 |
| 2a | cross sinks two units in series, g = 2 Io | 3.55 | 52.8 | 3.19 | 0.85 | 4.02 | 4.14 |
| 2b | MIM 31 um | 2.68 | 54.4 | 3.62 | 0.85 | 3.83 | 3.89 |
| 3 | branches at 8 Io | 2.63 | 56.0 | 4.45 | 0.86 | 4.12 | 3.12 |
| 3a | sinks on the capacitor nodes cascoded | 2.58 | 55.7 | 4.38 | 0.88 | 4.02 | 3.15 |
| diagnostic | 3a with an ideal geometric-mean splitter | 2.58 | 55.9 | 4.38 | 0.88 | 4.10 | 3.29 |
| diagnostic | 3a with an ideal output stage (two 8/2 readers into controlled sources) | 2.58 | 55.2 | 4.30 | 0.88 | 3.85 | 3.12 |
| 4 | 3a with g = 4 Io (four in series) | 2.35 | 53.2 | 4.20 | 0.85 | 2.91 | 3.05 |
| 4a | g = 8 Io | 1.99 | 48.2 | 3.82 | 0.82 | 1.41 | 2.96 |
| 4b | g = 8 Io from one 8/16 device | 2.11 | 47.7 | 3.74 | 0.83 | 3.05 | 2.26 |
| 4c | g = 4 Io in the low-pass sections, 8 Io in the 2P1Z, MIM 29 | 2.49 | 48.4 | 3.28 | 0.83 | 2.59 | 3.28 |
| 4d | 4a with MIM 26.7 and an IQ floor string of 22 units | 2.44 | 56.5 | 4.54 | 0.81 | 1.18 | 3.22 |
| 5 | commit 7eaeff3: 4a, MIM 26, IQ floor string of 26 units | 2.53 | 57.6 | 4.63 | 0.81 | 1.15 | 3.27 |
| 6 | commit df629fb: XLS copies XPF's current (entry 32), MIM 23.8, 22 units | 2.53 | 56.7 | 4.88 | 0.754 | 1.17 | 3.11 |
| 7 | commit d2ddf63: sink cascodes gated by nio, vcc and vpc ports dropped | 2.53 | 56.7 | 4.87 | 0.755 | 1.18 | 3.11 |
| 8 | g = 12 Io, MIM 22.8 | 2.14 | 50.2 | 4.19 | 0.718 | -0.02 | 3.07 |
| 8a | g = 10 Io, MIM 22.0, floor string of 28 units | 2.46 | 54.5 | 4.63 | 0.732 | 0.43 | 3.20 |
| 8b | commit c6d1a3d: g = 9 Io, MIM 22.4, floor string of 27 units | 2.55 | 56.1 | 4.80 | 0.742 | 0.77 | 3.19 |
| 8c | 8b with the damping sinks at 0.95/4 (0.96 of the IQ line diode) | 2.61 | 56.4 | 4.84 | 0.775 | 0.97 | 3.38 |
| 8d | 8b with the damping sinks at 0.98/4 (0.985), ss_cold | 2.29 | 54.6 | 4.64 | 0.734 | 0.93 | 3.37 |

The diagnostics place the rest of the compression in the biquads themselves:
an ideal splitter or output stage moves it by at most 0.25 dB. Level current
did most for selectivity (q10_qmax 3.05 at 4 Io, 4.45 at 8 Io), and g did most
for compression (4.0 dB at 2 Io, 2.9 at 4 Io, 1.4 at 8 Io), so g rose in
every section alike, against the expected smaller g in front. A larger g
raises the quiescent states, and with them the charging devices' common terms
against IQ, so the centre frequency and the maximum-Q peak fall as g rises
(attempts 4 and 4a). The MIM and the IQ floor string set them back: C is the
MIM at 22.4 um square (1.00 pF) plus the device load on each capacitor node,
Io stays 1.5 nA, and the floor string of 27 units sets Q at the maximum. A g
that differs between sections detunes them (attempt 4c). The stacks of
series units for g keep seven inner nodes on each cross sink at the
sink's current, which the budget of entry 35 counts. One long device in their
place gave 3.05 dB against 1.41 (attempt 4b), because at 8/16 it leaves weak
inversion at the on half's 50 nA.

Compression fell with g to -0.02 dB at 12 Io, while q10_q1, cf_q1 and the
peak fell with it, so we took g = 9 Io (attempt 8b), the largest that keeps
q10_q1 over 0.74. A smaller damping sink raises q10_q1 but brings the
compression back over 1 dB at ss_cold (8c), and at 0.98/4 q10_q1 at ss_cold
fell instead of rising (8d), so the damping sinks stay 1/4. At commit c6d1a3d
the nominal runs read:

| Corner | cf_q1, kHz | peak_qmax, dB | q10_qmax | q10_q1 | Compression, dB | THD, % |
|---|---|---|---|---|---|---|
| tt | 2.55 | 56.06 | 4.80 | 0.742 | 0.77 | 3.19 |
| ss_cold | 2.30 | 54.71 | 4.65 | 0.741 | 0.98 | 3.41 |
| ff_hot | 2.83 | 55.60 | 4.84 | 0.7397 | 0.60 | 2.79 |

Every project row is met at nominal except q10_q1 at ff_hot, which misses
0.74 by 0.0003, and there is no margin on q10_q1 or on compression at
ss_cold. The THD at Q=1 and 200 nA is near 3%, above the 1 to 2% aimed at.
With the 2P1Z extracted from its layout at commit c6d1a3d, testmode at tt
reads cf_q1 2.49 kHz, a peak of 54.1 dB, q10_qmax 4.03 and q10_q1 0.746, so
the drawn cell's wiring takes q10_qmax under its 4.5 floor.

**32. The Io diode as a difference of two currents** (compression_q1 and
cf_q1, attempt 4). In attempts 1 to 3 of entry 31, XND took what the source
into its top left after a fixed nio sink under XPD, so XND's current was a
difference. The drain conductance of the 1/4 units (13% a volt for the nfet,
6% for the pfet) then moved it by about 15% of Io over a 0.35 V swing of the
branch, which put 26 to 31% THD on the output at 200 nA, and a cascode on the
source alone took it only to 26%. Mismatch had the same lever: an 11% step on
the level sinks of every upper half moved cf_q1 from 2.53 to 1.66 kHz, and
over five samples at tt the maximum-Q peak read 35.4 to 46.2 dB with two
responses too flat to give Q10. Fix: the follower's drain current is copied by
an 8/2 pair into the level sink, so XPD carries XPF's own current and XND
takes half of XHS, and the copy's error reaches XND halved. A 3% step on the
level sinks now moves cf_q1 by 5% (entry 36), against 34% for 11% before, and
the five-sample peak rose to 50.3 to 56.8 dB at commit df629fb.

**33. A cascoded level sink rang near 7 to 10 kHz** (q10_q1, one attempt).
Cascoding the level sinks from a local nfet diode line raised cf_q1 to 7.5 kHz
with an 18 dB peak at Q=1 and made the 200 nA tone grow without bound, and
10 pF on that line changed nothing. The cause was not found. The level sinks
stay uncascoded, which the copy of entry 32 makes harmless for XND's current.

**34. The zero device loaded the last low-pass section** (cf_2p1z,
peak_qmax). IZ = Io/10 first came from an 8/20 device (0.12 of the 8/2 unit
at rest) and then from 4.5/20, whose 90 um2 of gate sat on the third
section's output level node. The third section then peaked 30% above the
others at Q=1. The zero device is now 1.12/2, which carries 0.098 of the unit
at 0.22 V of VGS at tt, and every section peaks within 5% of the others.

**35. Headroom and inner nodes of the new core** (estimate). At ss_cold,
1.62 V and 0 C, with a 200 nA peak tone at the Q=1 centre frequency, the
transient of the cells of commit c6d1a3d reads the following, the lowest of
LP1, LP3 and the 2P1Z over both states of the upper half. The floor is the
instant the same node is lowest.

| Path | VDS at the state's peak, V | VDS at the off half's floor, V |
|---|---|---|
| capacitor node itself | 0.418 | 0.233 |
| XHS, level source (16 Io) | 0.301 | 0.309 |
| XHC, its cascode | 0.104 | 0.252 |
| XPF, follower (source to drain) | 0.942 | 0.759 |
| XLS, level sink (8 Io) | 0.674 | 0.493 |
| XMI, XMX and XM2, charging devices | 0.547 | 0.478 |
| XMIC, XMXC and XM2C, their cascodes | 0.588 | 0.791 |
| XQ, damping sink | 0.174 | 0.171 |
| XQC, its cascode | 0.243 | 0.063 |
| XX, top of the cross stack | 0.219 | 0.103 |
| XXC, its cascode | 0.189 | 0.122 |

Every source and sink keeps 0.1 V. The level source cascode XHC was first
4/1 (0.09 V at the peak) and then 8/1 at commit f98d68e, which made it worse
(0.08 V) because a wider cascode sits lower under pio. At 2/1 it reads
0.104 V. The cascodes on the damping sinks run out
of room at the floor and pass the sink's current in triode there, which leaves
the sink itself at 0.17 V. The worst row is the cross stack at the floor, where
its top node sits at 0.103 V. With g = 9 Io the off half's nodes stay above
0.23 V at ss_cold, against about 0.0 V at g = Io in attempt 1.

The inner nodes of one level branch, estimated as in entry 22 with the
branch's own wells counted (p-well of XND and n-wells of XPF and XPD, about
0.1 fF/um2 and 0.5 fF/um), and with C about 1.4 pF a capacitor node:

| Node | Devices | Cn, fF | In | (Cn/C)(Io/In) |
|---|---|---|---|---|
| follower source | XPF source and n-well, eight XND sources and their p-well | 100 | 8 Io | 0.009 |
| middle node | eight XND drains, XHC drain, XPD source and n-well, two cascode gates | 108 | 16 Io | 0.005 |
| level node | XPD drain, XLS drain, two charging gates, 4 um2 of wire | 73 | 8 Io | 0.006 |
| branch | | | | 0.020 |

A loop passes two branches, so it sums to about 0.04, five times the 1/130
budget, before wiring. The stacked cross sinks and the sink cascodes add
nodes at the sink's own current, which this estimate leaves out. The budget
needs fewer wells on the follower nodes or more branch current, which the
power row allows only in part: the channel draws from VDD at rest
(507 nA, 0.91 uW at 1.8 V, quiescent bench at tt on commit c6d1a3d).

**36. Maximum-Q peak over mismatch** (peak_qmax, open after attempt 4).
At commit c6d1a3d the five fixed-seed samples
at tt read a peak of 55.2, 46.7, 56.1, 47.6 and 51.9 dB with q10_qmax 4.45,
3.10, 4.78, 2.74 and 3.96 and q10_q1 0.617, 0.692, 0.693, 0.611 and 0.798, so
three peaks fall under 53 dB and four q10_q1 under 0.74. At commit 2facf31
(g = 8 Io) they read 53.0, 50.8, 47.9, 47.3 and 55.3 dB. The copies before
the level copy of entry 32 read 35.4 to 46.2 dB. One deliberate step at a time, on one
device kind of every upper half by about one sigma of its current as a width
step, at tt (testmode bench on copies of commit d2ddf63, nominal otherwise):

| Step (upper half, every section) | Size | cf_q1, kHz | peak_qmax, dB | q10_qmax | q10_q1 |
|---|---|---|---|---|---|
| none | | 2.53 | 56.67 | 4.87 | 0.755 |
| cross stacks XXU | 1.5% | 2.52 | 56.71 | 4.87 | 0.754 |
| input charging XMIU | 4.1% | 2.53 | 57.23 | 4.84 | 0.755 |
| feedback charging XMXU | 4.1% | 2.57 | 56.11 | 4.88 | 0.763 |
| state 2 charging XM2U | 4.1% | 2.57 | 56.54 | 4.87 | 0.763 |
| Io diodes XNDU | 1.5% | 2.50 | 56.71 | 4.88 | 0.749 |
| followers XPFU | 6.4% | 2.38 | 56.80 | 4.86 | 0.726 |
| level pfet diodes XPDU | 6.4% | 2.69 | 56.31 | 4.86 | 0.792 |
| level sources XHSU | 1.4% | 2.52 | 56.69 | 4.87 | 0.752 |
| copy diodes XRDU | 3% | 2.66 | 56.41 | 4.86 | 0.784 |
| level sinks XLSU | 3% | 2.41 | 56.80 | 4.87 | 0.731 |
| damping sinks XQU | 8% | 2.44 | 56.11 | 4.81 | 0.712 |

A step on every section at once moves the peak by under 0.6 dB, so the spread
over samples is the sections' detuning against each other. The follower pair
(6.2% a device, 4/8 lvt pfet) and the charging devices (4.1%) come first, and the
follower pair is already at the 10% a term the input and feedback terms are
allowed. Doubling its area (8/8) left the five-sample spread where it was (51.1 to
57.4 dB against 50.6 to 57.2 dB, same seeds), so the pair is not the whole
story. The level copy (XRD and XLS, 3% a device) moves a half's terms nearly
as much, and the damping sinks (1/4 units against the IQ line diode) move
q10_q1 and the Q=1 gain. A level copy of four units (m=4) left the
spread at 47.7 to 56.0 dB. A diagnostic copy with every translinear device at
16/4, the follower pair at 8/8 and the copy at m=4 (splitter and output readers
left at 8/2) cut the peak's sigma over the same five samples from 3.4 to
1.3 dB, but its four times larger gates halved cf_q1 (1.26 kHz) and dropped
the nominal peak to 48.2 dB. So area is the lever, and it has to come with a
retuned C and IQ floor and with the inner-node cost of entry 35.

**37. The level-branch core is not in the cells yet** (CPU time, gain_drop,
startup, power, attempt 1). Commit c6d1a3d meets compression_q1, q10_qmax
and peak_qmax at nominal in test mode, but the closed loop and the sign-off's
time were not ready for it. Runs of `signoff sim ... --schematic` on copies of
the tree:

| Run | Figures |
|---|---|
| 7eaeff3 with the old AGC law, tt | gain_50pa 44.25 dB, gain_100pa 40.43 dB, gain_100na 6.93 dB, gain_drop 33.50 dB, function 22.09 dB, power 0.968 uW |
| 7eaeff3 with the old AGC law, ff_hot | gain_drop 29.47 dB (limit 30), startup 20.92 ms (limit 20), noise 17.1 pA (stretch, 10), psr 0.93 to 6.75 pA over 20 samples |
| 7eaeff3 with g = Io in the low-pass sections and 8 Io in the 2P1Z | tt: cf_q1 3.28 kHz, peak_qmax 52.7 dB, q10_qmax 3.93, compression 4.10 dB; ff_hot: noise 7.81 pA, startup 24.2 ms |
| the same with g = 2 Io in the low-pass sections | tt: cf_q1 3.16 kHz, peak_qmax 54.8 dB, q10_qmax 4.03, compression 3.52 dB; ff_hot: noise 9.58 pA, startup 24.5 ms |
| c6d1a3d with the old AGC law, thd bench at tt, nominal | THD 7.16% at the Q=1 centre frequency (gain +4.69 dB) and 6.40% at the maximum-Q one (+1.53 dB), against 7.16% and 5.75% (-3.02 and -5.43 dB) on 72611bd |
| quiescent bench at tt, c6d1a3d | 507 nA from VDD (0.91 uW), against 171 nA on 72611bd |

The start-up at ff_hot shows the loop's new task plainly. With a 1 nA tone the
uncompressed maximum-Q filter rings to about 600 nA for 7 ms after the supply
ramp, and the detector then takes until 21 ms to bring the output within 1 dB
of its 60 nA. A smaller g in front cut the noise as the architecture expects,
but cost 2.7 to 3.3 dB of compression, so g per section has to be weighed
with the AGC law and the power row together.

CPU time decides when the core can land. Runs side by side on one machine,
user plus sys: the compression bench at tt took 58.8 s on 72611bd against
91.5 s on 7eaeff3, and the thd bench at tt 158.8 s against 314.7 s on
c6d1a3d. The sign-off took 129 to 141 CPU-minutes on the landed core against
a budget of 150, so twice the cost per time point would put it near 250 and
past the 120 minutes that CI allows on two cores. The MOSFET count of the
channel went from 440 to about 586, and 144 of them are the cross-coupling
stacks of nine units in series. The stacks keep the cross term on the state
readers' own law, which one long device does not (entry 31, attempt 4b).
Fewer, narrower units hold the ratio about as well. On a DC bench with 0.3 V
across each stack and the gate swept from 0.1 to 0.45 V (45 pA to 1 uA in one
unit at tt), the ratio of one 8/2 unit's current to the stack's current:

| Stack | tt, 27 C | ff, 70 C |
|---|---|---|
| nine 8/2 units in series | 8.11 to 8.83 | 8.07 to 8.95 |
| four 4/2 units | 7.88 to 8.68 | 7.81 to 8.62 |
| four 3.5/2 units | 9.50 to 10.29 | not run |
| three 2.67/2 units | 9.93 to 10.89 | 9.30 to 9.98 |
| one 4/18 device | 10.47 to 11.93 | 11.38 to 13.07 |

Four units of 3.5/2 in the cells of c6d1a3d cut the compression bench's CPU
from 143 to 112 s, but moved cf_q1 to 3.80 kHz and compression to 2.28 dB at
tt, which was not traced further. The next steps, in order: the cross stacks
and the level branches in fewer devices until a whole-channel bench costs no
more than on 72611bd, then the AGC law on that core (entry 40 on), then
power and noise with g per section. Entries 43 and 44 take the first step.


**38. What the copy chains cost, on our own runs** (compression_q1, q10_qmax).
Scratch copies of commit 72611bd with parts replaced by ideal elements, never
committed, run with `signoff sim ... testmode compression --schematic
--samples 0` at tt. Buffer: a unity controlled source from each capacitor
node to its copy node, with the reader, the pfet mirror and the copy diode
removed. Level: the level node as V(state) plus the voltage of an lvt 4/4
diode fed from a pio unit, in the biquads and the splitter. Weak: the
charging devices, cross sinks, zero devices, splitter devices and output
readers as I = 5.80e-13 A exp(VGS/(1.215 VT)) (fitted to the kit's 4/4 at tt),
the splitter's pfet mirror an ideal copy, the damping sinks ideally
cascoded. Moderate: the same devices on an EKV law with a specific current of
308 nA for a 4/4. Drain: the weak law times exp(0.29/V (VDS - 0.3 V)) and
the saturation factor. The last three were also run with the law scaled by
each device's drawn W/L (3.3/4 devices at 0.825 of a 4/4).

| Variant | Compression, dB | THD at 200 nA, % | q10_q1 | q10_qmax | peak_qmax, dB | cf_q1, kHz |
|---|---|---|---|---|---|---|
| as landed | 10.96 | 3.25 | 0.782 | 2.77 | 56.5 | 2.81 |
| buffer | 2.70 | 5.27 | 0.757 | 3.41 | 48.9 | 3.05 |
| buffer and level | 2.17 | 3.89 | 0.736 | 4.26 | 47.2 | 2.92 |
| and weak law, drawn W/L | 0.02 | 0.24 | 0.754 | 6.52 | 61.2 | 3.24 |
| and moderate law, drawn W/L | -0.81 | 5.51 | 0.756 | 5.90 | 57.8 | 3.14 |
| and drain conductance, drawn W/L | 1.91 | 0.60 | 0.816 | 6.87 | 60.5 | 3.74 |
| weak law, one Is for every device | -0.01 | 0.28 | 0.967 | 7.92 | 67.8 | 4.39 |
| the same, splitter as drawn | -5.70 | 0.21 | 0.966 | 7.89 | 68.9 | 4.39 |
| the same, output readers as drawn | 5.65 | 6.67 | 0.975 | 7.75 | 67.5 | 4.38 |

The first three rows repeat the architecture's table within 0.1 dB and 0.15
points. The ideal-law rows agree only with the law scaled by drawn W/L, which
lowers Io by 0.825, and their THD depends on which parts stay transistors.
Two facts steered the rebuild: the chains cost 8.3 of the 11 dB, and an ideal
core is only linear when the splitter and the output readers follow the same
law as the loops, so they took the core's 8/2 unit too (entry 31).

**39. The state equations against g** (compression_q1, thd_200na). `make
state-equations` solves the four sections with the splitter (Ib = 3 nA,
Io = 1.5 nA, f0 = 3.73 kHz) for g = K Io, trapezoidal with Newton for the
output and BDF2 in log coordinates for the floors, and fails if the output's
THD with no error passes 1e-6 or halving the step moves a floor by more than
1%. The output's THD is 6e-12 at every K. The lowest state of each section
at Q=1 and 200 nA peak, and at Q=5 and 20 nA peak, in pA:

| K by section | Q=1, 200 nA | Q=5, 20 nA | States at rest, Q=1, sum of 16, nA |
|---|---|---|---|
| 1, 1, 1, 1 | 12.6, 11.1, 9.65, 8.75 | 25.1, 4.63, 0.899, 0.181 | 26.1 |
| 2, 2, 2, 2 | 51.4, 45.1, 39.4, 36.6 | 106, 19, 3.62, 0.73 | 48.5 |
| 4, 4, 4, 4 | 191, 184, 161, 155 | 442, 78.9, 14.7, 2.96 | 91.7 |
| 8, 8, 8, 8 | 736, 743, 653, 657 | 1780, 334, 59.8, 12.1 | 176.7 |
| 1, 2, 4, 4 | 12.6, 42.8, 154, 155 | 25.1, 18.9, 14.6, 2.96 | 61.2 |

A 4.5% error on one term of the upper half in every section adds, at K = 1,
3.00 points of HD2 for the cross term, 2.29 for the half's rate (its Io), 1.11
for the input, 1.23 for the feedback and 1.01 for the damping term, 4.14% root
sum over every term, section and half alone. At K = 4 the sum is 3.82% and at
K = 8 3.52%. These are 1.3 to 2.3 times the architecture's figures (1.3, 1.8,
about 0.6, 2.6% root sum), and if they hold, 2.6% HD2 needs about 2.8% a term
rather than 4.5%. The last section weighs most (at K = 1, 1.80 points for its
cross term against 0.14 in the first). On the equations alone K = (1, 2, 4, 4)
gives the same sensitivity as 4 everywhere for two thirds of the resting
current. On transistors g did most for compression (entry 31) and a small g
in front cost 2.7 to 3.3 dB of it (entry 37), so the choice is still open.

## AGC law on the linear core

These entries set the AGC law for the level-branch core of commit 7eaeff3
(entry 31) on branch commits a3ac48f to 8a06a90, which stay in the history.
Like that core, the law is not in the cells yet: the cells keep the law of
commit 72611bd, which suits the copy-chain core that is still in place.

Every figure in this section comes from `signoff sim signoff/ronzgf.toml BENCH
--corner C --schematic` on a scratch copy of the branch with the named cell
changes, or on the commit named. L is 4 d(ln IQ)/d(ln Ipd), read from the
agc_law bench's Ipd staircase on the same cells.

**40. Gain drop of 29.5 dB at ff_hot on the linear core** (gain_drop, met
after three attempts). Once the biquads followed their state equations (commit
7eaeff3), the drop read 29.47 dB at ff_hot and 33.50 dB at tt, where the
previous core gave 37.5 and 40.8 dB. The old law got about half its drop from
the filter's own compression. Three things left the loop short without it.
The OTA's four tails summed to about Io, so IQ could only just pass Io, Q
bottomed out near 0.9, and Q 1.1 fell where the OTA was already saturating
with L near 1. The detector reads the full-level output low, as entry 30
found. From the capacitor voltage of the settled 100 nA runs, Ipd sat near
6 nA at tt and 4 nA at ff_hot, where a tenth of the rectified output would
give 10 to 20 nA. And the E-cell's 0.6 nA control current lay below the
detector's quiet floor at ff_hot (1.0 nA), so Q stood near 6 there with no
signal at all.

| Attempt | Change | Corner | gain_50pa, dB | gain_100pa, dB | gain_100na, dB | gain_drop, dB |
|---|---|---|---|---|---|---|
| before | tails 0.5, 0.25, 0.25, 0.5 nA, Ictl 0.6 nA | tt | 44.25 | 40.43 | 6.93 | 33.50 |
| 1 | tails doubled (m=2) | tt | 41.65 | 37.41 | -1.05 | 38.46 |
| 1 | tails doubled (m=2) | ff_hot | 41.53 | 38.31 | 5.96 | 32.35 |
| 2 | tails tripled (m=3) | ff_hot | 38.99 | 35.81 | 1.31 | 34.50 |
| 3 | tails doubled, Ictl 0.9 nA | ff_hot | 48.26 | 44.48 | 9.21 | 35.27 |
| 3 | tails tripled, Ictl 0.9 nA | ff_hot | 47.11 | 43.04 | 5.49 | 37.56 |
| 3 | tails tripled, Ictl 0.9 nA | tt | 45.56 | 40.72 | -2.91 | 43.63 |
| 3 | tails tripled, Ictl 0.9 nA | ss_cold | 45.35 | 40.46 | -3.36 | 43.82 |
| 3, final cells | tails doubled, Ictl 0.9 nA, commit 8a06a90 | tt | 46.74 | 42.08 | 1.38 | 40.70 |
| 3, final cells | tails doubled, Ictl 0.9 nA, commit 8a06a90 | ss_cold | 46.17 | 41.49 | 0.51 | 40.98 |
| 3, final cells | tails doubled, Ictl 0.9 nA, commit 8a06a90 | ff_hot | 49.43 | 45.67 | 10.73 | 34.94 |

More tail lowers every gain above the knee, so with tripled tails alone the
50 pA gain fell below its limit at ff_hot. Moving the knee above the quiet
floor gave the low levels their Q back (7 to 8 dB at 50 pA at ff_hot) and
cost the 100 nA level little, because the loop runs far past the knee there.
Tripled tails failed agc_overshoot (entry 41), so the fix is two strings in
each OTA tail (about 1.0, 0.5, 0.5 and 1.0 nA) and three strings of five
units for Ictl (0.9 nA). At tt the law now reaches Q 1.1 near Ipd 5 nA with
L of about 2.3, L is 1.65 at Q 0.8 and 1.1 at Q 0.6, and Q bottoms out at
0.46. Near the knee L is 6 to 10. ff_hot keeps the smallest drop because its
detector reads the full-level output lowest.

**41. Gain dipped 5.9 dB after a 40 dB step** (agc_overshoot, open after four
attempts). With tripled tails the agc_step bench at tt read an overshoot of
5.87 dB on the step from 50 pA to 5 nA. The output rings to 340 nA for about
2 ms, and when the detector catches up Q collapses within a millisecond and
the output drops to 20 nA against a final 34.6 nA before it recovers. The
OTA moves IQ three times as far for the same Ipd as before, so the same
detector attack pulls Q down three times as fast. The other steps stayed
under 0.2 dB.

| Attempt | OTA tails | Excess sunk | overshoot at tt, dB | settle at tt, ms |
|---|---|---|---|---|
| 1 | tripled | two thirds | 5.87 | 8.52 |
| 2 | tripled | two thirds, limited to 12 I_LPF | 8.47 | 8.20 |
| 3 | doubled | two thirds | 2.66 | 9.78 |
| 3 | doubled | three quarters, limited to 12 I_LPF | 4.55 | 10.41 |
| 4 | doubled | three quarters | 1.02 | 10.41 |

The sink limit of entry 42 made the dip deeper, because a 40 dB step
saturates it just as power-up does. Fix: doubled tails, and three quarters
of the integrator's excess charging current sunk from the capacitor (four
rectifier units, three sink units). The detector bench then reads attack
time constants of 11.3, 13.4 and 10.7 ms and a DC gain of 1.091, 1.092 and 1.018 (tt,
ss_cold, ff_hot). On commit 8a06a90 the overshoot still reads 3.95 dB at ss_cold
(again the step from 50 pA to 5 nA) and 0.008 dB at ff_hot, so the row stays
open at ss_cold.

**42. Start-up in 27 ms and a 26 ms step at ff_hot** (startup and
agc_settle, open after four attempts).
After the supply ramp the 1 nA tone rings at maximum Q to about 560 nA, and
the output only starts to fall when the detector's capacitor has charged from
0 V up to the knee. The decay after the ring has no undershoot, so the attack
alone sets the figure, and the attack is what entry 41 had to slow down. On
the branch's previous cells it read 20.9 ms. The slower attack also costs the
agc_step bench at ff_hot, where the step from 1 nA to 100 nA settles in
26.2 ms on commit 8a06a90 (the other three steps in 10.8 to 18.3 ms, the
worst overshoot 0.008 dB). At tt start-up reads 6.6 ms and the steps settle
within 10.4 ms, and at ss_cold start-up reads 7.9 ms.

| Attempt | Law | Excess sunk | startup at ff_hot, ms | detector_gain tt / ss_cold / ff_hot | overshoot at tt, dB |
|---|---|---|---|---|---|
| 1 | tails tripled | two thirds | 18.31 | 1.144 / 1.117 / 1.118 | 5.87 |
| 2 | tails tripled | half | 12.50 | 1.201 / 1.143 / 1.226 | |
| 2 | tails tripled | two thirds, limited to 2 I_LPF | 9.88 | 1.157 / 1.120 / 1.157 | |
| 2 | tails tripled | two thirds, limited to 6 I_LPF | 12.50 | 1.149 / 1.118 / 1.134 | |
| 2 | tails tripled | two thirds, limited to 12 I_LPF | 14.53 | | 8.47 |
| 2 | tails tripled | two thirds, limited to 24 I_LPF | 15.98 | | |
| 2 | tails tripled | five sixths, limited to 12 I_LPF | 20.05 | 1.015 / 1.049 / 0.913 | |
| 3 | tails doubled | two thirds | 20.05 | | 2.66 |
| 3 | tails doubled | three quarters, limited to 12 I_LPF | 18.60 | 1.098 / 1.093 / 1.041 | 4.55 |
| 4 | tails doubled | three quarters | 27.02 | 1.091 / 1.092 / 1.018 | 1.02 |

A smaller share raised the detector's DC gain, because a small excess flows
even at DC and its sink shifts the integrator's balance, and with half sunk
it came within 0.03 of the 1.25 limit at ff_hot. A series device that
saturates the sink kept the DC gain and sped up power-up, but it acts on a
40 dB step as well (entry 41). With the limit at 6 I_LPF the channel bench's
detector search also failed at tt, because the drift over cycles 6 to 10 moved
less with the start than the search expects (-0.115 and -0.091 V/s at 0.2141
and 0.2127 V) and its secant step overshot to 0.2076 V. No share of the
excess meets both rows: two thirds gives 20.05 ms and 2.66 dB, three
quarters 27.0 ms and 1.02 dB. Power-up needs a charge path that only acts
while the capacitor sits below its quiet level (0.16 V at tt, 0.19 V at
ff_hot), so that the attack for a step can stay slow.

## Cheaper level-branch core

These entries work on the CPU cost of entry 37, on copies of commit c6d1a3d.
Their cells stay in the history, like the core they start from.

**43. Leaner cross stacks and what held compression at 0.77 dB** (branch
commit 0390a8a on the level-branch core, not in the cells)
(CPU time and compression_q1, attempt 2 of the stacks). The nine 8/2 units of
each cross stack were replaced by fewer, narrower units of the same 2 um
length, to cut the core's cost per time point. The sign-off decks use the
kit's continuous fet models, which have no width bins, so bin boundaries play
no part. On the DC bench of entry 37 (0.1 and 0.3 V across the stack, gate at
0.1 to 0.45 V) the ratio of one 8/2 unit's current to the stack's reads:

| Stack | 0.3 V, tt | 0.1 V, tt | Gate area, um2 | One sigma of current |
|---|---|---|---|---|
| nine 8/2 | 8.11 to 8.83 | 8.37 to 9.04 | 144 | 1.4% |
| four 4/2 | 7.88 to 8.68 | 8.42 to 8.95 | 32 | 2.9% |
| three 2.67/2 | 9.93 to 10.89 | 10.33 to 11.41 | 16 | 4.1% |
| three 3.0/2 | 8.75 to 9.60 | 9.10 to 10.04 | 18 | 3.9% |
| three 3.2/2 | 8.13 to 8.74 | 8.46 to 9.11 | 19.2 | 3.8% |
| three 3.4/2 | 7.60 to 8.04 | 7.90 to 8.35 | 20.4 | 3.7% |
| four 8/4 | 4.38 to 5.04 (0.3 V) | | 128 | |

The sigma is 5.5 mV um over the root of the stack's whole gate area at 3% a
millivolt. Above 1 uA a unit (gate at 0.45 to 0.65 V) nine 8/2 and four 4/2
stay within 6% of each other at 0.05 to 0.2 V.

Runs are `signoff sim signoff/ronzgf.toml testmode` and `compression` at tt
with `--schematic --samples 0 -j 1` on scratch copies of c6d1a3d with the
named change. CPU is user plus sys of the compression bench. A pair ran side
by side with no other run of ours; the other CPU figures ran beside one
other run of ours and are a guide only. Rows C and E are diagnostics with
parts that are not drawable and were never committed.

| Run | Change | cf_q1, kHz | peak_qmax, dB | q10_qmax | q10_q1 | Compression, dB | THD, % | CPU, s |
|---|---|---|---|---|---|---|---|---|
| reference | c6d1a3d | 2.55 | 56.06 | 4.80 | 0.742 | 0.77 | 3.19 | 94.9 and 78.6 in pairs A and B |
| landed | 72611bd | | | | | 10.96 | 3.25 | 47.3 in the pair with B |
| A | four 4/2 units | 3.75 | 52.65 | 4.28 | 0.742 | 2.30 | 2.11 | 76.2 (pair with the reference at 94.9) |
| A, MIM 27 | | 2.77 | 54.68 | 4.65 | 0.746 | | | |
| A, MIM 30 | | 2.31 | 55.65 | 4.84 | 0.748 | | | |
| B | A with MIM 28.4 | 2.54 | 55.16 | 4.74 | 0.747 | 2.34 | 1.82 | 64.8 against 78.6, 67.9 against 47.3 landed |
| C | A with nine 8/2 gates (drain and source on VSS) on each node, MIM 22.4 | 2.57 | 55.08 | 4.71 | 0.746 | 2.71 | 2.00 | 79.8 |
| E | B with 40 fF from each inner node of the stacks to VSS | | | | | 2.42 | 1.86 | 73.7 |
| F | three 3.2/2 units, MIM 28.9 | | | | | 2.74 | 1.86 | 66.1 |
| G | B without the cascode XXC | | | | | 2.67 | 1.83 | 66.0 |
| H | F without the cascode XXC | | | | | 3.11 | 1.93 | 58.7 |

The centre frequency is the stack's gate. Over MIM 22.4, 27 and 30 um,
1/cf_q1 is linear in the MIM's capacitance (2 fF/um2 and 0.19 fF/um) with
0.27 pF of other load, so the nine-unit stacks put about 0.6 pF more on each
capacitor node than the four-unit ones (5.4 fF for each um2 of gate).
Row C gives the capacitance back as dummy gates and returns cf_q1 to 2.57 kHz,
and the MIM at 28.4 um does the same in B.

Compression is not the capacitance (rows A, B and C), not the DC ratio (the
first try's four 3.5/2 units at a ratio near 10 read 2.28 dB, row A at 8.5
reads 2.30), not bins, and not the small inner nodes as such (row E). The
cascode XXC helps by about 0.35 dB (rows G and H). The cause showed in the
transient. A probe copy of the 200 nA compression run at tt put a 0 V source
on the top of XXU1 in LP1 and LP3 and an 8/2 unit with its gate on gl1 and
0.3 V on its drain, and read the stack's ratio over the last eight cycles:

| LP3 unit current | nine 8/2 (reference) | four 4/2 (B) |
|---|---|---|
| 0.1 to 1 nA | 2.6 to 6.2 | |
| 1 to 10 nA | 2.7 to 17.1 | 6.5 to 10.1 |
| 10 to 100 nA | 6.2 to 10.5 | 8.1 to 9.0 |
| 100 nA to 1 uA | 8.2 to 8.5 | 8.6 to 8.7 |

The nine-unit stack's current leaves its static ratio by a factor of three
either way at the low end of each cycle, and the four-unit stack stays within
about 25% of it. Capacitance from the inner nodes to VSS does not bring the
compression back, but capacitance from the inner nodes to the stack's own
gate does (rows E and I below, diagnostics on B with ideal capacitors, never
committed). In the nine-unit stack each inner node sees 16 um2 of gate, so a
swing of the other half's capacitor node pushes charge through the stack into
this half's node as well as its static current. That feed-through, not the
static law, held the reference at 0.77 dB, and it costs THD (1.8% without it,
3.2 to 3.4% with it).

| Run | Change on B | Compression, dB | THD, % |
|---|---|---|---|
| B | none | 2.34 | 1.82 |
| E | 40 fF from each of the three inner nodes to VSS | 2.42 | 1.86 |
| E | 150 fF to VSS | 2.59 | 1.85 |
| E | 500 fF to VSS | 2.75 | 1.74 |
| I | 40 fF from each inner node to the stack's gate | 1.41 | 2.28 |
| I | 100 fF to the gate | 0.24 | 2.97 |
| I | 150 fF to the gate | -0.56 | 3.44 |
| I | 300 fF from the middle inner node alone to the gate | 0.31 | 2.90 |
| M | an lvt nfet 8/8 with drain and source on the middle inner node, gate on the stack's gate | 1.20 | 2.35 |
| M | the same at 16/8 | 0.41 | 2.75 |

The drawable form of row I is row M, because the layout script wants every
MIM's bottom plate on VSS. At 16/8 it puts 128 um2 of gate back on each
capacitor node and moves the test mode with it. With MIM 28.4 it reads cf_q1
1.78 kHz, peak_qmax 51.6 dB, q10_qmax 4.38 and q10_q1 0.720, and with MIM
22.4 it reads 2.27 kHz, 47.6 dB, 3.87 and 0.699, so the feed-through also
lowers Q and needs its own retune of the MIM and the IQ floor string, which
was not done.

Commit 0390a8a takes row B (its tt row is the scratch copy B, whose netlists
are the same but for comments). At nominal with the same bench options:

| Corner | cf_q1, kHz | peak_qmax, dB | q10_qmax | q10_q1 | Compression, dB | THD, % |
|---|---|---|---|---|---|---|
| tt | 2.54 | 55.16 | 4.74 | 0.747 | 2.34 | 1.82 |
| ss_cold | 2.20 | 53.89 | 4.61 | 0.745 | 2.42 | 2.03 |
| ff_hot | 2.93 | 54.93 | 4.78 | 0.748 | 2.36 | 1.51 |

The channel has 506 MOSFETs. CPU per time point of the compression bench,
from the pair with the landed core: 47.3 s over 4110 points (11.5 ms) on
72611bd against 67.9 s over 4174 points (16.3 ms), 1.42 times. The pair with
c6d1a3d gives 78.6 s against 64.8 s at equal points. The thd bench at tt, in a pair
with c6d1a3d, took 250.4 s against 311.0 s and read 5.89% at the Q=1 centre
frequency and 5.33% at the maximum-Q one, against 7.16% and 6.40%. The stacks alone
cannot close the gap: without XXC and with three units (row H) the cost is
still about 1.25 times the landed core's, and compression_q1 is open by 1.3 to
1.4 dB at every corner. The IQ floor string was left at 27 units. The next
steps are a deliberate feed-through (row M) sized with the MIM and the IQ
floor string together, and a cheaper level branch, which the stacks cannot
replace. Attempt count: 2 structures of the stack (four and three units),
with the 18 runs of variants and diagnostics above.

**44. Level-branch and sink cascodes against simulation time** (branch
commit 7ae10bb on the level-branch core, not in the cells; CI time,
ten attempts, open). The core of commit c6d1a3d costs about 1.8 times the
landed core's CPU a simulated point. Run side by side on one machine, the
compression bench at tt took 91.5 s against 51.3 s for commit 72611bd, with
591 and 624 points in the 2 nA transient and 3574 and 3484 in the 200 nA one,
so the points are not the cost. A scratch copy of the 2 nA part with
`rusage` read 1212 transient iterations against 1786, but 4.6 ms an
iteration against 3.5 ms (about the ratio of 586 to 440 MOSFETs) and 2646 operating-point
iterations against 1151, both under gmin stepping.

We removed devices from the level branches and the cascodes on the capacitor
and charging nodes one change at a time, and left the cross stacks alone.
Each row is the compression bench at tt (`signoff sim signoff/ronzgf.toml
compression --corner tt --schematic --samples 0 -j 1`) on a scratch copy, run
at the same time as an untouched copy of c6d1a3d. CPU is user plus system
time of the pair, and the ratio is the variant's over the reference's. The
reference alone took 72 to 98 s as the machine's load changed, so only the
ratio is compared. The test-mode figures are the testmode bench at tt.

| Attempt | Change | CPU, s (variant / reference) | Ratio | cf_q1, kHz | peak_qmax, dB | q10_qmax | q10_q1 | Compression, dB | THD, % |
|---|---|---|---|---|---|---|---|---|---|
| landed | commit 72611bd | 51.3 / 91.5 | 0.56 | | | | | 10.96 | 3.25 |
| reference | commit c6d1a3d | | 1 | 2.55 | 56.06 | 4.80 | 0.742 | 0.77 | 3.19 |
| 1 | XMX shares XMI's cascode (m=2), XZ shares XM2's, XQ shares the cross stack's cascode (m=2) | 89.8 / 94.1 | 0.95 | 2.56 | 56.34 | 4.92 | 0.740 | 0.76 | 3.04 |
| 2 | 1 and the level source cascodes XHC dropped | 71.7 / 86.8 | 0.83 | 2.64 | 56.24 | 4.93 | 0.757 | 0.86 | 3.08 |
| 3 | 2 and every sink cascode dropped (stack tops and XQ on the capacitor node) | 72.0 / 89.7 | 0.80 | 2.68 | 56.70 | 4.98 | 0.740 | 1.02 | 2.99 |
| 3a | 2 with XQ on its own cascode and the stack tops on the capacitor node | 70.9 / 84.9 | 0.83 | | | | | 0.95 | 3.13 |
| 4 | 3 and the charging cascodes dropped | 74.8 / 90.3 | 0.83 | | | | | 2.53 | 3.43 |
| 5 | 2 and XM2 (and XZ) on state 1's charging cascode (m=3) | 79.1 / 89.2 | 0.89 | | | | | 0.95 | 2.95 |
| 6 | 2 with the level sources 2/8 (m=16), run at ss_cold only | | | | | | | no Q=1 peak inside 1 to 20 kHz | |
| 7 | 2 with XHC kept in the 2P1Z | 63.8 / 72.2 | 0.88 | | | | | 0.87 | 3.15 |
| 8 | 2 with XHC kept on state 2 of the low-pass sections | 69.8 / 79.4 | 0.88 | 2.61 | 56.34 | 4.97 | 0.750 | 0.80 | 3.03 |
| 9 | 2 with XHC kept on both states of the low-pass sections | 89.5 / 97.9 | 0.91 | 2.58 | 56.37 | 5.00 | 0.744 | 0.75 | 2.96 |

The level source cascodes were the costly part. Their 16 devices took about
an eighth of the CPU, five times their share of the 586, while the 18
devices of attempt 1 took about their share. Dropping the sink cascodes on top
(attempt 3) gained nothing more and put 0.16 dB on the compression, and
without the charging cascodes the charging devices' drain conductance raised
the gain at 2 nA by 4.7 dB. One charging cascode for both states of a half
(attempt 5) ran slower than attempt 2 and added 0.09 dB, which was not
traced.

XHC does set a figure. The level source's current is the Io of every term
its branch feeds, and without the cascode its 1/4 units can move it with the
middle node's swing, which is the likely path for the 0.09 dB of compression
it adds at tt. Attempt 2 reads 1.07 dB at ss_cold against 0.98 dB for the reference, and
attempt 8 reads 1.02 dB there. A longer level source (attempt 6) no longer
matched the 1/4 pio diode, which moved Io and the tuning. The 2P1Z's own
cascodes set nothing (attempt 7 against 2), so commit 7ae10bb keeps XHC in
the low-pass sections only (attempt 9), together with the shared cascodes of
attempt 1. Its figures:

| Corner | cf_q1, kHz | peak_qmax, dB | q10_qmax | q10_q1 | Compression, dB | THD, % |
|---|---|---|---|---|---|---|
| tt | 2.58 | 56.37 | 5.00 | 0.744 | 0.75 | 2.96 |
| ss_cold | 2.31 | 55.00 | 4.80 | 0.740 | 0.97 | 3.24 |
| ff_hot | 2.87 | 55.60 | 4.95 | 0.745 | 0.58 | 2.57 |

The reference reads 0.98 dB of compression and 3.41% THD at ss_cold. Note
that q10_q1 sits on its 0.74 floor at ss_cold.

That keeps every test-mode row but saves only about 9% of the compression
bench against c6d1a3d, where the landed core takes 0.56 of its time. The thd
bench at tt gains less still. Run side by side, commit 7ae10bb took 303.5 s
against 312.4 s (THD 6.98% against 7.16%), and attempt 2 took 276.5 s against
302.6 s in a second pair (0.91). The level source needs
a cascode whose inner node does not cost iterations, or a source whose drain
conductance does not move Io, before attempt 2's 17% can be had.

## Quiet closed loop

**45. The closed loop whistled with no input on one mismatch sample in
eight** (quiet, met by attempts 1 and 3, and attempt 3 kept). The quiet bench
leaves the closed loop with no input and a 10 pA, 0.1 ms pulse at 1 ms, and
reads the output's rms from 31 to 41 ms (`signoff sim signoff/ronzgf.toml
quiet --corner C`, 20 fixed-seed samples a corner). On the cells of commit
3a19537:

| Corner | Samples over 0.01 nA, residual in nA | Largest of the others, nA |
|---|---|---|
| tt | 2: 4.04, 8: 2.13, 19: 0.171, 20: 1.35 | 2.6e-5 |
| ss_cold | 8: 1.83, 20: 1.43 | 3.7e-4 |
| ff_hot | 2: 2.94, 8: 1.40, 17: 4.88 | 1.2e-4 |

The three ff_hot samples hold tones of 2.92, 3.26 and 3.34 kHz over the
window, read from their zero crossings. Cause: in ronzgf_agc_lpf the sensing
cascode took its gate from the level node, and its source is M2's drain,
which carries the rectified sum. The level node and the gate of M4 and M5
are diode nodes at I_LPF, so the cascode's gate capacitance carried the
rectified signal past the integrating capacitor into Ipd. Mismatch leaves a
DC offset at the output, the detector splitter's sum then has a part at the
tone itself, and this path closed a linear loop round the filter at maximum
Q. The same path shows in the detector bench at ff_hot, where Ipd fell from
1.32 to 0.86 nA just after the 10x step up, before it rose.

| Attempt | Cascode gate | quiet, largest of 20 at tt / ss_cold / ff_hot, nA | det_gain at tt / ss_cold / ff_hot | attack at tt / ss_cold / ff_hot, ms |
|---|---|---|---|---|
| before | level node | 4.04 / 1.83 / 4.88 | 1.083 / 1.075 / 1.033 | 9.02 / 10.58 / 8.63 |
| 1 | replica of the level diode and M3 on the capacitor node, its I_LPF returned by a third sink unit (commit d7bed20) | 7.7e-6 / 1.07e-5 / 8.8e-6 | 1.078 / 1.086 / 1.005 | 8.82 / 10.50 / 8.30 |
| 2 | level diode on an lvt pfet follower (1/4) whose gate is the capacitor node | not run | 1.084 / 1.108 / not found | 9.17 / 10.86 / not found |
| 3 | copy of M1's gate (pfet mirror of the sum into an M1 unit) lifted by one level diode (commit 43224a6) | 2.6e-5 / 1.2e-5 / 5.6e-6 | 1.085 / 1.076 / 1.041 | 8.89 / 10.50 / 7.34 |

Adding devices to a cell moves the mismatch draws of the devices after it, so
a sample number is a new draw after such a change. A copy of the old cells
with attempt 1's four devices added unconnected, which gives the other
devices attempt 1's draws, failed 6, 5 and 2 of the 20 samples at tt, ss_cold
and ff_hot (largest 7.07, 5.87 and 8.75 nA), where attempt 1 leaves every
sample under 1.1e-5 nA.

Attempt 1 moved the DC law, because the third sink unit's drain is the
capacitor node. Over the law's range (0.16 to 0.40 V on the capacitor at tt)
a unit sink's current rises by 4.6% and the replica's feed falls by 1.1%, so
M2's share grows with the level. The detector bench at tt read Ipd 3.8% above
the old law at the floor, equal at 4.5 nA and 3.4% below it at 107 nA, and the
law's floor now rested on the difference of three sink units and two feeds.
`make mismatch-gain` read 42.77, 48.21, 42.66 and 37.12 dB, and sample 3 had
not settled by the end of its run (0.109 dB over the last 8 cycles).

Attempt 2 returns nothing into the capacitor, but the follower's VSG tracks
M3's VGS badly (0.174 against 0.170 V at tt, 0.264 against 0.199 V at
ss_cold, 0.086 against 0.141 V at ff_hot, at I_LPF). At ff_hot Ipd stopped at
2.4 nA, most likely because the bias sat 55 mV low there and left M2 without
drain voltage.

Attempt 3 also returns nothing into the capacitor. Its bias is VGS(Isum +
I_LPF) of an M1 unit plus the level diode's VGS, so M2's drain sits at M1's
gate voltage, which equals M3's drain voltage whenever Ipd follows the sum.
The law at tt lies within 0.3% of the old one from the floor to 107 nA, and
`make mismatch-gain` reads 43.08, 48.59, 47.08, 45.80 and 42.84 dB. The faster
attack at ff_hot comes from M2's drain. On the old cells it fell from 95 mV to
8 mV over the capacitor at the 10x step and took the whole attack to recover
(38 mV at 3 ms, 76 mV at 12 ms), so M2 ran in its linear region, while attempt
3 holds it at 98 to 100 mV from 1.5 ms on. The startup bench at ff_hot reads
7.86 ms against 17.6 ms, and agc_step at ff_hot an overshoot of 0.021 dB.

The transistors' closed-loop gain fell at tt. agc_gain reads 43.89 dB at
50 pA against 44.1 dB in the CI run of commit 467824f, and the model bench's
transistor gain at 100 nA reads -3.13 against -2.93 dB on commit 3a19537, so
model_gain at tt rose from 1.89 to 2.06 dB with the staircase step of that
time (1.99 dB after entry 46). The law at tt is the old one, so the change
comes from the removed path. The likely
mechanism, not traced further, is the ripple that the old path put on Ipd and
IQ at the rectified signal's frequencies. model_gain stays on the pending list
with its new figures.

**46. The model bench stopped at ss_cold on the mended detector**
(model_gain, still open). The bench's compression staircase read the 316 nA
level's two read cycles 0.145 dB apart at ss_cold, over the bench's own
0.1 dB, so the model bench gave no figure there. The spread came from the
time step and not from the circuit. On the same staircase at ss_cold:

| Cells | Largest step | Tone, Hz | Spread at 316 nA, dB |
|---|---|---|---|
| commit 43224a6 | 1/32 cycle | 2363.77947 | 0.145 |
| commit 43224a6 | 1/32 cycle | 2363.77634 | 0.089 |
| commit 43224a6 | 1/64 cycle | 2363.77947 | 0.028 |
| commit 43224a6 | 1/128 cycle | 2363.77947 | 0.032 |
| commit 3a19537 | 1/32 cycle | 2363.77947 | 0.175 |
| commit 3a19537, CI run | 1/32 cycle | 2363.77634 | 0.067 |

The six levels' gains at 1/64 and 1/128 cycle agree within 0.1 dB, and the
run at 1/64 took 10.6 CPU-seconds against 23.0 at 1/32 (with the tone 3 ppm
lower, run beside it), so commit 00e6b4a sets 1/64. The model bench then reads model_gain 1.99, 2.60 and 2.02 dB at
tt, ss_cold and ff_hot (`signoff sim`, commit 00e6b4a).

The quiet bench runs at a 10 us step since commit fb6b38c. On the cells of
commit 3a19537 at tt it reads samples 2, 8, 19 and 20 at 4.02, 2.15, 0.171 and
1.36 nA against 4.04, 2.13, 0.171 and 1.35 nA at 5 us, and every other sample
under 1.2e-5 nA, in 321 against 449 CPU-seconds for the 20 samples.
