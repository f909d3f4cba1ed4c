* ronzgf closed-loop channel at one level, for the model comparison
.include benches/harness.inc
.param test=0 qmax=0

* tone at the test-mode centre frequency at maximum Q, peak amplitude amp,
* and the detector capacitor's start, all set by the command that runs this deck
.param fc=3.3k amp=4.2426n vcap=0.2
.csparam tone={fc}
.csparam start={vcap}

Btone 0 innorton I={amp}*min(time/20u,1)*sin(2*pi*{fc}*time)

.control
* The tone starts at full level from a searched detector capacitor voltage, as
* in the distortion bench, so the loop needs a few cycles instead of 25 ms.
* Each run reads the capacitor drift over cycles 6 to 10. While the drift is
* above 0.3 V/s (about 2 mV from the settled start) a run is a 10-cycle probe,
* and after that an 18-cycle measured run, which must also hold its drift
* over cycles 10 to 18 under 0.06 V/s. The next start comes from the slope
* of drift against start between runs at least 1 mV apart, which a noisy
* pair of near starts would spoil, and from a 7 ms loop time constant for
* the first step. Six runs, three of them measured, are allowed.
* Steps follow the truncation error under a limit of 1/32 cycle, which keeps
* the trapezoidal warping of the resonance under 0.05 dB.
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout) v(x1.xlpf.cap)

let limit = 1/(32*tone)
let span = 10/tone
let grid = 1/(100*tone)
set limit = "$&limit"
set probestop = "$&span"
set grid = "$&grid"
let span = 18/tone
set tstop = "$&span"
set guess = "$&start"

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
      let rate = (mean(cap[800,999]) - mean(cap[600,799]))*tone/2
      echo search: probe from $guess V drifts $&rate V/s
    else
      let count = $measured + 1
      set measured = "$&count"
      tran $grid $tstop 0 $limit
      set plot = $curplot
      linearize v(x1.xlpf.cap)
      let cap = v(x1.xlpf.cap)
      let rate = (mean(cap[800,999]) - mean(cap[600,799]))*tone/2
      let drift = (mean(cap[1600,1799]) - mean(cap[1000,1199]))*tone/6
      echo search: run from $guess V drifts $&rate V/s, then $&drift V/s while measured
      if abs(rate) < 0.06 & abs(drift) < 0.06
        set settled = 1
        setplot $plot
        wrdata model_channel.txt i(vin) i(vout) v(x1.xlpf.cap)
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
