Design review
=============

The architecture was reviewed before any circuit was drawn, by working
concrete cases through it at the worst corner. Every finding was fixed in the
architecture, and no limit was eased. The tables keep each failing case with
the bench or run that now covers it. Findings 1 to 10 come from the first
review of the architecture and finding 11 from a second reading of it.
Findings 12 to 16 were measured on the first whole channel, and findings 17
to 19 come from a review of the plan that was revised after them. Findings
20 to 28 were measured on the drawn biquad and the model, and findings 29 to
33 come from a review of the amendments drawn from them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 100 nA to 1 nA step at ss_cold with a 25 pF detector capacitor. The
       log-domain integrator lets Ipd fall no faster than exp(-t/tau), so the
       gain needs 24 to 26 ms to come within 1 dB.
     - serious
     - Release pole near 33 Hz at typical (I_LPF about 0.12 nA, 14.5 pF of
       MIM), which is about 15 ms at ss_cold.
     - agc_settle at every corner (agc_step bench)
   * - 2
     - A 50 pA to 5 nA step after a quiet spell. A 35 Hz attack lets the Q=5
       filter ring up before the AGC acts, and the gain dips 4.4 dB under its
       final value.
     - serious
     - The attack is about half as fast as the release. The excess of the
       integrator's charging current over I_LPF is rectified and two thirds
       of it are sunk from the capacitor, so there is no switch on that node.
     - agc_overshoot, low-level step pair of the agc_step bench
   * - 3
     - Step windows of 20 ms, with the final value taken at the end of the
       window, read 18.5 ms for a true 21.4 ms and count filter memory as
       overshoot.
     - serious
     - 25 ms of settling, 60 ms a level, the final value is the mean of the
       last 8 cycles, overshoot counts from 2 ms after the step, both step
       pairs are run, and a level that has not settled fails.
     - agc_step bench and measure/agc_step.py
   * - 4
     - An OTA biased near cut-off gives 2 to 3 nS at the knee and a loop gain
       of 0.7, so either 50 pA gets 42 dB or 1 nA costs 1.23 uW.
     - serious
     - iota is the OTA's differential output, clamped at zero in the Q
       control, so the steepest point sits at the knee.
     - gain_50pa, gain_drop and power
   * - 5
     - THD read only at the maximum-Q centre frequency, where upstream
       harmonics are filtered 1.6 to 6.5 times harder than at the Q=1.1
       point the loop settles to at 200 nA.
     - serious
     - The thd bench runs at both test-mode centre frequencies and keeps the
       larger figure.
     - thd_200na over mismatch at every corner
   * - 6
     - Output transmission gates with IOUT near 1.0 V at ss_cold pass only a
       few nA per square.
     - serious
     - IOUT and TP are held between 0.4 and 0.8 V, and the gates use an
       nfet 8/0.5, which drops 3.9 mV at 0.5 uA at ss_cold.
     - channel at 0.4 and 0.8 V, thd at both ends, testmux
   * - 7
     - A parasitic pole at an inner translinear node near 20 times w0 turns
       Q=5 into Q=10, and AC analysis still returns a finite gain.
     - serious
     - Inner nodes are kept small, and a transient ringdown row and a
       test-mode peak-gain row at maximum Q (56 dB within 3 dB) watch for it.
       The inner-node capacitance still has to be read from the extracted
       2P1Z biquad.
     - ringdown and peak_qmax over mismatch at every corner, testmode
   * - 8
     - A 100 nA tone switched on at t = 0 with Q=5 rings up to 19 uA before
       the loop reacts.
     - minor
     - Every tone ramps up over 5 ms, and a run whose gain drifts by more than
       0.1 dB over the measured cycles fails.
     - every closed-loop bench
   * - 9
     - A CPU budget of 40 minutes does not hold the closed-loop transients
       with mismatch and fault reruns.
     - minor
     - Only the thd bench limits the time step. The others run on
       truncation-error steps.
     - CI wall time of ``make test``
   * - 10
     - A TEST, QMAX or TPSEL pin left floating near mid-rail makes its first
       inverter draw microamps and leaves switches half on.
     - minor
     - Each logic input has a pull-down of about 1 nA, an nfet 1/8 current
       sink biased from nio, so an open pin reads 0.
     - channel bench with every logic input open (open_gain_db,
       open_supply_ratio_pct)
   * - 11
     - The production tester reads the channel through TP, but only the
       stretch row mux_gain used TP. A decoder that never closes the
       TPSEL=10 gate, or a detector copy enabled with the wrong polarity for
       TPSEL=01, passes every binding row.
     - serious
     - Binding project rows at every corner with a 3 nA tone: TPSEL=10
       delivers the output to TP within 3 dB, TPSEL=01 delivers Ipd within
       10%, and 00 and 11 leave TP off.
     - testmux bench, rows tp10, tp01, tp00 and tp11

First cut, measured
-------------------

The first whole channel was run at tt in test mode, stage by stage against
the ideal OZGF, with one deliberate device step at a time and with a
clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Test mode at Q=1, tt: the gain at the centre frequency falls from
       +1.3 dB at 2 nA peak to -9.7 dB at 200 nA. The loop makes up for it
       by raising Q, and the nominal closed-loop THD at 200 nA is 7.2%
       before any mismatch.
     - serious
     - The states stay near weak inversion up to 0.4 uA and the level-shift
       branches follow the log of a rectified half. Ammeters in a copy of
       the cells then showed that the loss comes from the half that is off,
       whose states fall to a few pA where the copy chains cannot follow
       (doc/failures.md, entry 20).
     - compression bench, project row compression_q1 (200 nA against 2 nA
       peak within 1 dB, every corner); thd_200na
   * - 13
     - A 10% step on one damping sink adds 1.6 points of HD2 and on the
       splitter's lower mirror 1.5, against 0.2 for 5% on a state copy. The
       open filter alone reads 4.9 to 11.2% THD over the five seeds at tt.
     - serious
     - Rank the mismatch contributions by device group before resizing, then
       give both halves their IQ and Io from matched, larger devices drawn in
       common centroid. The ranking put the cross sinks and the charging
       devices of the loops ahead of every bias unit (doc/failures.md,
       entry 7).
     - ``make ranking``; thd_200na and peak_qmax over mismatch
   * - 14
     - At maximum Q the test-mode response peaks at 56.5 dB with Q10 2.86,
       where an OZGF with Q=5 in every section gives Q10 5.6, and the
       sections peak between 3.20 and 3.60 kHz.
     - serious
     - Every section at one f0 and Q, the inner nodes of each loop within
       the budget of finding 17, and the IQ floor from Io/IQ = 5. One step
       a device then showed that the next section's charging-device gate,
       not the inner nodes, sets Q10 (doc/failures.md, entry 29).
     - project rows q10_qmax (4.5 to 6.7) and q10_q1 (0.74 to 1.1) at every
       corner, testmode bench
   * - 15
     - The clean-clone sign-off took about 245 CPU-minutes and 33 minutes on
       8 cores, half of it in 15 thd runs of 7 to 10 minutes each, so CI
       would not finish on a 2-core machine.
     - serious
     - The whole sign-off, layout included, at most 150 CPU-minutes and 30
       minutes on 8 cores. The decks share one harness, the agc_step pairs
       run side by side, and the thd deck starts from a searched detector
       state. The clean-clone CI run of commit f24a6ce took 146.2
       CPU-minutes and 22.5 minutes.
     - the CPU time that ``make test`` prints
   * - 16
     - gain_50pa is judged on the nominal run only, while the maximum-Q
       peak spreads over 49.8 to 56.3 dB with mismatch at tt, so a chip may
       give less than 40 dB at 50 pA.
     - minor
     - A recorded 5-sample run of the 50 pA gain outside CI.
     - ``make mismatch-gain``, figures in the README

Revised plan
------------

The plan revised after findings 12 to 16 was read against its budgets and
the rows that must hold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - An inner node at C/40 and 1.5 nA turns Q=5 into 6.7, since
       1/Q' = 1/Q - 2(Cn/C)(Io/In), and three such nodes in one copy chain
       give Q' = 20, which an IQ floor set from Io/IQ = 5 no longer absorbs.
     - serious
     - A budget for each loop: the sum of (Cn/C)(Io/In) over its inner
       nodes at most 1/130, read from the extraction, with copies at a
       multiple of the state where area cannot reach it. The IQ floor may
       correct only a residual that holds over corners and seeds.
     - ``layout/inner_nodes.py`` on the extracted 2P1Z (table in the
       README); peak_qmax and q10_qmax at every corner with the extracted
       biquad
   * - 18
     - Four times the unit area on the bias lines for matching puts about
       three times the gate load on pio and five times on nio, which adds
       about 2 ms at ff_hot and reads 20.0 ms against 20.
     - serious
     - Each bias line keeps about 0.7 pF of gate a nA of feeding current,
       with diode currents raised as units grow and divided down at the
       sinks.
     - startup at every corner
   * - 19
     - A swap of two equal devices in the interdigitation keeps every net,
       so LVS matches, the extraction moves by a few fF and no simulated
       figure moves.
     - minor
     - The planted layout fault changes connectivity instead: the row-end
       dummies take a neighbouring drain, which LVS reports.
     - fault in signoff/ronzgf_biquad_2p1z.toml (lvs)

Drawn biquad and model, measured
--------------------------------

The landed channel was run from a clean clone and from a fresh one, its
distortion waveforms were read, parts of its biquads were replaced by ideal
sources in scratch copies, and the specification's state equations were
solved for the four sections. Findings 29 to 33 come from a review of the
amendments drawn from them. A row marked open is in signoff/pending or waits
for the level-branch core, which is built on commit c6d1a3d but not yet in
the cells (doc/failures.md, entries 31 to 39).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Test mode at tt: compression from 2 to 200 nA peak at Q=1 is 11.0 dB as
       landed and 2.8 dB with each copy chain an ideal unity buffer; Q10 at
       maximum Q 2.77 against 3.42, and 4.18 with the level stacks ideal too.
     - serious
     - No node of a loop but the state capacitors carries a state-dependent
       current, and the next section's charging gate is driven from a
       low-impedance node. Repeated on our runs (doc/failures.md, entry 38).
       The level-branch core of entry 31 does this and reads 0.77 dB and Q10
       4.80 at tt, but is not in the cells yet (entry 37).
     - compression_q1, q10_qmax, q10_q1, inner_node_budget; open
   * - 21
     - With ideal weak-inversion devices, the kit's drain conductance takes
       compression from 0.4 to 1.6 dB and Q10 at maximum Q from 6.95 to 6.25.
     - serious
     - Cascode each sink whose drain sits on a state node. Entry 38 measures
       1.9 dB for it. The level-branch core cascodes its damping and cross
       sinks (entry 31).
     - compression_q1; open
   * - 22
     - A moderate-inversion law in place of the ideal one takes the Q=1 THD at
       200 nA from 1.2 to 4.0%, with states near 100 nA.
     - serious
     - Weak inversion at the states' peak, device capacitance counted in C. The
       level-branch core uses an 8/2 unit with 84% of its log slope at 0.4 uA
       (entry 31).
     - thd_200na, the compression bench's THD; open
   * - 23
     - The state equations put the off half at 12 pA a section at Q=1 and 200
       nA peak, 0.18 pA at Q=5 and 20 nA, where the landed copy diodes stop
       near 0.1 nA.
     - serious
     - g = K Io, which keeps the filter linear and raises the floor. ``make
       state-equations`` repeats the floors (entry 39), and on transistors g =
       9 Io brought compression under 1 dB (entry 31).
     - compression_q1, thd_200na; open
   * - 24
     - ``make ranking`` puts the cross sinks (+5.3 points of HD2 for a 4.5%
       step in every section) and the charging devices first, ahead of every
       bias unit.
     - serious
     - Matching targets per section: the cross-coupling devices and each half's
       Io at most 4.5% one sigma, input, feedback and damping at most 10%. The
       state equations give 1.3 to 2.3 times the planned sensitivities (entry
       39).
     - thd_200na over mismatch, the ranking table; open
   * - 25
     - The layout script reads the netlist, searches slice orders and routes a
       metal-3 track a net, about 300 um wide, and a third of each loop's
       inner-node capacitance is wiring.
     - serious
     - Once the core's topology is settled, a short script of named devices in
       matched arrays. Not started, since the topology is not settled. The
       present script drew the level-branch 2P1Z DRC and LVS clean at 106,920
       um2 (entry 31).
     - inner_node_budget, the layout script; open
   * - 26
     - On a fresh clone ``make sim`` stops at missing numpy and pytest, then at
       a missing GDS of the drawn 2P1Z.
     - serious
     - ``make sim`` and ``make test`` build one virtual environment outside the
       tree, and ``make sim`` draws the 2P1Z.
     - ``make sim`` on a fresh clone with an empty HOME (channel gain 18.54 dB
       at tt on commit 0ef2a72)
   * - 27
     - agc_gain, channel, testmux and power settle for a fixed time and read up
       to 0.35 dB short of settled at ff_hot while passing the 0.1 dB drift
       test.
     - minor
     - agc_gain's 100 nA runs, channel, testmux and thd already start from a
       searched detector state, and power now does too. agc_gain's 50 pA and
       100 pA runs keep their fixed settle, which reads 0.02 to 0.04 dB above
       settled there, because a searched start failed four of five mismatch
       samples (entry 28, attempts 14 and 15).
     - power, channel, testmux, agc_gain, thd
   * - 28
     - ``make crossings`` ran before the detector deck was reworked.
     - minor
     - Rerun on the new core, which is not in the cells yet.
     - doc/crossings.md; open
   * - 29
     - A follower from a state node toward VSS has no room: an nfet follower at
       Io puts its source at 0 to 41 mV at rest at ss_cold and about -144 mV at
       the off half's floor.
     - serious
     - Followers work upward. The level branch lifts the node with a pfet
       follower whose VSG a matched pfet diode takes back, and every source and
       sink keeps 0.1 V at ss_cold down to the floor (entry 35).
     - compression_q1 and thd_200na at ss_cold; the headroom table of entry 35
   * - 30
     - A charging device or follower whose source rides on a state node sees
       its VDS swing about 0.3 V at 200 nA, 6 to 7.5% of Io tied to ln x.
     - serious
     - Every device with source or drain on a state node keeps a constant VDS.
       The charging devices' cascodes take their gate from the state's own
       level branch (entry 31).
     - compression_q1; open
   * - 31
     - A linear core removes the compression that the AGC law relies on, so
       gain_drop at ff_hot falls from 37.5 to about 30 dB.
     - serious
     - The law from Ipd to IQ set again with the core. Measured on the
       level-branch core with the old law: gain_drop 29.47 dB and startup 20.9
       ms at ff_hot (entry 37).
     - gain_drop, agc_step, startup; open
   * - 32
     - A larger g buys its floor with noise and supply pick-up: at g = 4 Io the
       noise row could go from 9.3 to about 20 pA at ff_hot and psr from 5.4 to
       11 to 22 pA.
     - serious
     - g chosen section by section with .noise and a supply-tone run over
       seeds. At g = 8 Io everywhere the noise read 17.1 pA and psr at most
       6.75 pA over 20 samples at ff_hot, and g = Io in the low-pass sections
       brought the noise to 7.8 pA for 2.9 dB more compression (entry 37).
     - psr over 20 seeds, noise; open
   * - 33
     - The inner-node budget is the sum of Cn/In at most C/(130 Io), fixed by
       w0 at about 7 fF a nA, so raising C and Io together does not relax it.
     - serious
     - Few inner nodes a loop, short wiring and branch currents at a multiple
       of Io, counted in the power budget. The level branch runs at 8 and 16 Io
       and still estimates about 0.04 a loop, five times the budget, with the
       channel at 507 nA at rest (entry 35).
     - inner_node_budget, power; open
   * - 34
     - With no input, the sensing cascode's gate carried the rectified sum
       past the capacitor into Ipd, and 8 of 60 mismatch samples whistled at
       1.4 to 4.9 nA.
     - serious
     - Cascode gate from a copy of M1's gate and a level diode (entry 45).
     - quiet, 20 samples a corner
