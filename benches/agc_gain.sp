* ronzgf closed-loop gain at 50 pA, 100 pA and 100 nA
.include benches/harness.inc
.param fc=3.7k amp=0

* loud=0 stops after the 50 pA run, for the mismatch spread of that gain alone
.param loud=1
.csparam loudruns={loud}

Btone 0 innorton I={amp}*min(time/20u,1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

.include benches/centre_qmax.inc
.include benches/centre_q1.inc

.control
* 50 pA and 100 pA at the maximum-Q centre frequency
* The tone starts at full level from a searched detector capacitor voltage, as
* in the channel bench. Each run reads the capacitor drift over cycles 6 to 10.
* While the drift is above 0.15 V/s a run is a 10-cycle probe, and after that
* a measured run of 42 cycles, which must also hold its drift over cycles 10 to
* 42 under 0.06 V/s. The measured run is longer than in the louder benches
* because at these levels the gain still creeps after the detector has settled,
* by 0.07 to 0.1 dB over cycles 10 to 18 and under 0.02 dB over cycles 34 to 42.
* It costs about four probes, hence the low threshold before one.
* Once one start drifts up and another down, the next start lies on the chord
* between the latest of each. The detector attacks about half as fast as it
* releases, so drift against start bends at the settled start and a slope from
* one side overshoots. Before that the next start comes from the slope between
* runs at least 3 mV apart, or from a 7 ms loop time constant for the very
* first step. The 50 pA search starts 20 mV above the detector's quiet
* operating point, and the 100 pA search 5 mV above the settled 50 pA start.
* Steps follow the truncation error under a limit of 1/32 cycle, which keeps
* the trapezoidal warping of the Q=5 resonance under 0.05 dB.
save i(vin) i(vout) v(x1.xlpf.cap)
alterparam test=0
alterparam qmax=0
alterparam fc=$cf_qmax
let limit = 1/(32*$cf_qmax)
let span = 10/$cf_qmax
let grid = 1/(100*$cf_qmax)
set limit = "$&limit"
set probestop = "$&span"
set grid = "$&grid"
let span = 42/$cf_qmax
set tstop = "$&span"

set slope = 0
foreach level 1 2
  if $level = 1
    alterparam amp=70.711p
    set file = gain_50pa.txt
  else
    alterparam amp=141.42p
    set file = gain_100pa.txt
  end
  reset
  if $level = 1
    op
    let start = v(x1.xlpf.cap) + 0.02
  else
    let start = $guess + 0.005
  end
  set guess = "$&start"

  set settled = 0
  set measure = 0
  set measured = 0
  set below = 0
  set above = 0
  foreach run 1 2 3 4 5 6 7 8
    if $settled = 0
      alter vpre dc=$guess
      if $measure = 0
        tran $grid $probestop 0 $limit
        linearize v(x1.xlpf.cap)
        let cap = v(x1.xlpf.cap)
        let rate = (mean(cap[800,999]) - mean(cap[600,799]))*$cf_qmax/2
        echo search for $file: probe from $guess V drifts $&rate V/s
      else
        let count = $measured + 1
        set measured = "$&count"
        tran $grid $tstop 0 $limit
        set plot = $curplot
        linearize v(x1.xlpf.cap)
        let cap = v(x1.xlpf.cap)
        let rate = (mean(cap[800,999]) - mean(cap[600,799]))*$cf_qmax/2
        let drift = (mean(cap[4000,4199]) - mean(cap[1000,1199]))*$cf_qmax/30
        echo search for $file: run from $guess V drifts $&rate V/s, then $&drift V/s while measured
        if abs(rate) < 0.06 & abs(drift) < 0.06
          set settled = 1
          setplot $plot
          wrdata $file i(vin) i(vout)
        end
      end
      if $settled = 0
        if rate > 0
          set below = $guess
          set belowrate = "$&rate"
        else
          set above = $guess
          set aboverate = "$&rate"
        end
        if $run > 1
          let apart = $guess - $last
          if abs(apart) > 3m
            let slope = (rate - $lastrate)/apart
            set slope = "$&slope"
          end
        end

        * chord once the settled start is bracketed
        if $below > 0 & $above > 0
          if $below > $above
            echo Error: the detector drifts up from a start above one that drifts down, so no settled state was found
            quit 1
          end
          let next = $below + $belowrate*($above - $below)/($belowrate - $aboverate)
        else
          if $slope = 0
            let next = $guess + rate*7m
          else
            if $slope > -1
              echo Error: the detector drift does not fall as its start rises, so no settled state was found
              quit 1
            end
            let next = $guess - rate/$slope
          end
        end
        let move = next - $guess
        if abs(move) > 0.05
          let next = $guess + 0.05*move/abs(move)
        end
        set measure = 0
        if abs(rate) < 0.15 & $measured < 3
          set measure = 1
        end
        set last = $guess
        set lastrate = "$&rate"
        set guess = "$&next"
      end
    end
  end
  if $settled = 0
    echo Error: the detector still drifts after eight runs, so the loop did not settle for $file
    quit 1
  end
  if loudruns < 0.5
    quit 0
  end
end

* 100 nA at each test-mode centre frequency
* The tone starts at full level from a searched detector capacitor voltage,
* because 25 ms of settling at this level was two thirds of the bench. Two
* 10-cycle probes and secant steps look for the start whose capacitor drift
* over cycles 6 to 9 vanishes. The measured run of 18 cycles repeats that
* test, takes a further secant step at most twice, and fails if the drift
* stays above 0.06 V/s, about 0.03 dB from the settled state.
alterparam amp=141.42n
foreach case 1 2
  if $case = 1
    set tone = $cf_qmax
    set file = gain_100na_qmax.txt
  else
    set tone = $cf_q1
    set file = gain_100na_q1.txt
  end
  alterparam fc=$tone
  reset

  op
  let start = v(x1.xlpf.cap) + 0.1
  set guess = "$&start"
  let span = 10/$tone
  let grid = 1/(100*$tone)
  let limit = 1/(32*$tone)
  set probestop = "$&span"
  set probegrid = "$&grid"
  set maxstep = "$&limit"
  let span = 18/$tone
  set tstop = "$&span"
  foreach edge 6 8 10 12 16 18
    let index = floor($edge*100 + 0.5)
    set at$edge = "$&index"
    let index = index - 1
    set to$edge = "$&index"
  end

  set settled = 0
  foreach run 1 2 3 4 5
    if $settled = 0
      alter vpre dc=$guess
      if $run < 3
        tran $probegrid $probestop 0 $maxstep
      else
        tran $probegrid $tstop 0 $maxstep
        set measured = $curplot
      end
      linearize v(x1.xlpf.cap)
      let cap = v(x1.xlpf.cap)
      let rate = (mean(cap[800,999]) - mean(cap[600,799]))*$tone/2
      if $run < 3
        echo search for $file, probe from $guess V drifts $&rate V/s
      else
        let drift = (mean(cap[$at16,$to18]) - mean(cap[$at10,$to12]))*$tone/6
        echo search for $file, run from $guess V drifts $&rate V/s, then $&drift V/s while measured
        if abs(rate) < 0.06 & abs(drift) < 0.06
          set settled = 1
          setplot $measured
          wrdata $file i(vin) i(vout)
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
end
.endc
.end
