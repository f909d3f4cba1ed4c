* ronzgf supply and bias power at 1 nA
.include benches/harness.inc
.param fc=3.7k amp=0

Btone 0 innorton I={amp}*min(time/20u,1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

.include benches/centre_qmax.inc

.control
save i(vsupply) v(vsupply) i(vbias) v(ibias) v(x1.xlpf.cap)

* closed loop at 1 nA rms
* The tone starts at full level from a searched detector capacitor voltage, as
* in the channel bench. Each run reads the capacitor drift over cycles 6 to 10.
* While the drift is above 0.3 V/s a run is a 10-cycle probe, and after that an
* 18-cycle measured run, which must also hold its drift over cycles 10 to 18
* under 0.06 V/s. The next start comes from the slope of drift against start
* between runs at least 1 mV apart, or from a 7 ms loop time constant for the
* first step. The search starts 30 mV above the detector's quiet operating
* point.
* Steps follow the truncation error under a limit of 1/32 cycle, which keeps
* the trapezoidal warping of the Q=5 resonance under 0.05 dB.
alterparam test=0
alterparam qmax=0
alterparam fc=$cf_qmax
alterparam amp=1.4142n
reset

op
let start = v(x1.xlpf.cap) + 0.03
set guess = "$&start"
let limit = 1/(32*$cf_qmax)
let span = 10/$cf_qmax
let grid = 1/(100*$cf_qmax)
set limit = "$&limit"
set probestop = "$&span"
set grid = "$&grid"
let span = 18/$cf_qmax
set tstop = "$&span"

set settled = 0
set measure = 0
set measured = 0
set slope = 0
foreach run 1 2 3 4 5 6
  if $settled = 0
    alter vpre dc=$guess
    if $measure = 0
      tran $grid $probestop 0 $limit
      linearize v(x1.xlpf.cap)
      let cap = v(x1.xlpf.cap)
      let rate = (mean(cap[800,999]) - mean(cap[600,799]))*$cf_qmax/2
      echo search: probe from $guess V drifts $&rate V/s
    else
      let count = $measured + 1
      set measured = "$&count"
      tran $grid $tstop 0 $limit
      set plot = $curplot
      linearize v(x1.xlpf.cap)
      let cap = v(x1.xlpf.cap)
      let rate = (mean(cap[800,999]) - mean(cap[600,799]))*$cf_qmax/2
      let drift = (mean(cap[1600,1799]) - mean(cap[1000,1199]))*$cf_qmax/6
      echo search: run from $guess V drifts $&rate V/s, then $&drift V/s while measured
      if abs(rate) < 0.06 & abs(drift) < 0.06
        set settled = 1
        setplot $plot
        wrdata power.txt i(vin) i(vout) i(vsupply) v(vsupply) i(vbias) v(ibias)
      end
    end
    if $settled = 0
      if $run > 1
        let apart = $guess - $last
        if abs(apart) > 1m
          let slope = (rate - $lastrate)/apart
          set slope = "$&slope"
        end
      end
      if $slope = 0
        let next = $guess + rate*7m
      else
        if $slope > -1
          echo Error: the detector drift does not fall as its start rises, so no settled state was found
          quit 1
        end
        let next = $guess - rate/$slope
      end
      let move = next - $guess
      if abs(move) > 0.05
        let next = $guess + 0.05*move/abs(move)
      end
      set measure = 0
      if abs(rate) < 0.3 & $measured < 3
        set measure = 1
      end
      set last = $guess
      set lastrate = "$&rate"
      set guess = "$&next"
    end
  end
end
if $settled = 0
  echo Error: the detector still drifts after six runs, so the loop did not settle
  quit 1
end
.endc
.end
