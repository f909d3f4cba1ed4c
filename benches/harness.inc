* ronzgf testbench harness: sources, holds and the top instance
.include cells/ronzgf.spice

* A deck sets any of these after its .include of this file, and the last
* definition of a parameter wins.
.param vdd=1.8
.param test=1 qmax=1 tpsel1=0 tpsel0=0 hold=0.6 tphold=0.6
.param supac=0 vstart={vdd} tramp=1e3 open=0 rlogic=1k t10=1e3 t11=2e3 t01=3e3

* supply and PTAT bias
* The supply ramps from vstart over tramp, far past the end of a run unless
* the deck moves it.
Vsupply vsupply 0 dc {vdd} ac {supac} PWL(0 {vstart} {tramp} {vdd})
Rsupply vsupply vdd 10
Bbias 0 nbias I=1.5n*(temper+273.15)/300.15
Vbias nbias ibias 0
Rbias ibias 0 10g
Cbias ibias 0 0.5p

* Norton input, sensed at the pin
* The deck drives innorton with its own tone, pulse or AC source.
Rin innorton 0 1g
Cin innorton 0 0.2p
Vin innorton iin 0

* output and test pin holds
Vout vout 0 {hold}
Rout iout vout 10k
Cout iout 0 1p
Vtp vtp 0 {tphold}
Rtp tp vtp 10k
Ctp tp 0 1p

* logic inputs
* An open pin (open=1) is a 1 TOhm leak to mid-supply, which only the
* pull-down inside can hold low. TPSEL steps from its set value to 10 at
* t10, to 11 at t11 and to 01 at t01 with 1 us edges, all far past the end
* of a run unless the deck moves them.
Vtest ntest 0 {test*vdd+open*vdd/2}
Rtest ntest test {rlogic}
Vqmax nqmax 0 {qmax*vdd+open*vdd/2}
Rqmax nqmax qmax {rlogic}
Vtpsel1 ntpsel1 0 PWL(0 {tpsel1*vdd+open*vdd/2} {t10} {tpsel1*vdd+open*vdd/2} {t10+1u} {vdd} {t01} {vdd} {t01+1u} 0)
Rtpsel1 ntpsel1 tpsel1 {rlogic}
Vtpsel0 ntpsel0 0 PWL(0 {tpsel0*vdd+open*vdd/2} {t11} {tpsel0*vdd+open*vdd/2} {t11+1u} {vdd})
Rtpsel0 ntpsel0 tpsel0 {rlogic}

X1 vdd 0 ibias iin iout tp test qmax tpsel1 tpsel0 ronzgf

* detector state at the start of a transient
* Bpre holds the detector capacitor at v(npre) during the operating point
* only, and carries no current once time leaves zero or while Vpre is 0, so a
* deck sets a start with "alter vpre dc=V" and no reset. It replaces .ic
* because a reset, which .ic needs for every new start, reloads the kit's
* models, about 3.4 s against 6 s for a whole probe.
Vpre npre 0 dc 0
Bpre x1.xlpf.cap 0 I=(v(npre) > 0 && time <= 0) ? 1m*(v(x1.xlpf.cap) - v(npre)) : 0

.option abstol=1e-15
