* ronzgf closed-loop channel at one level, for the model comparison
.include benches/harness.inc
.param test=0 qmax=0

* tone at the test-mode centre frequency at maximum Q, peak amplitude amp,
* and the detector capacitor's start, all set by the command that runs this deck
.param fc=3.3k amp=4.2426n vcap=0.2
.csparam tone={fc}
.csparam start={vcap}

Btone 0 innorton I={amp}*min(time/20u,1)*sin(2*pi*{fc}*time)
.ic v(x1.xlpf.cap)={vcap}

.control
* The tone starts at full level from a searched detector capacitor voltage, as
* in the distortion bench. Two 10-cycle probes and secant steps look for the
* start whose capacitor drift over cycles 6 to 10 vanishes. The measured run
* of 18 cycles repeats that test, takes a further secant step at most twice,
* and fails if the drift over cycles 10 to 18 stays above 0.06 V/s.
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
foreach run 1 2 3 4 5
  if $settled = 0
    alterparam vcap=$guess
    reset
    if $run < 3
      tran $grid $probestop 0 $limit
      linearize v(x1.xlpf.cap)
      let cap = v(x1.xlpf.cap)
      let rate = (mean(cap[800,999]) - mean(cap[600,799]))*tone/2
      echo search: probe from $guess V drifts $&rate V/s
    else
      tran $grid $tstop 0 $limit
      set measured = $curplot
      linearize v(x1.xlpf.cap)
      let cap = v(x1.xlpf.cap)
      let rate = (mean(cap[800,999]) - mean(cap[600,799]))*tone/2
      let drift = (mean(cap[1600,1799]) - mean(cap[1000,1199]))*tone/6
      echo search: run from $guess V drifts $&rate V/s, then $&drift V/s while measured
      if abs(rate) < 0.06 & abs(drift) < 0.06
        set settled = 1
        setplot $measured
        wrdata model_channel.txt i(vin) i(vout) v(x1.xlpf.cap)
      end
    end
    if $settled = 0
      if $run = 1
        let next = $guess + rate*5e-3
      else
        if abs(rate - $lastrate) < 1e-3
          echo Error: the detector drift does not change with its start, so no settled state was found
          quit 1
        end
        let next = $guess - rate*($guess - $last)/(rate - $lastrate)
      end
      let move = next - $guess
      if abs(move) > 0.05
        let next = $guess + 0.05*move/abs(move)
      end
      set last = $guess
      set lastrate = "$&rate"
      set guess = "$&next"
    end
  end
end
if $settled = 0
  echo Error: the detector still drifts after three measured runs, so the loop did not settle
  quit 1
end
.endc
.end
