* ronzgf closed-loop gain at 50 pA, 100 pA and 100 nA
.include benches/harness.inc
.param fc=3.7k amp=0 rise=5m

* loud=0 stops after the 50 pA run, for the mismatch spread of that gain alone
.param loud=1
.csparam loudruns={loud}

Btone 0 innorton I={amp}*min(time/{rise},1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

.include benches/centre_qmax.inc
.include benches/centre_q1.inc

.control
* quiet levels from rest
* The tone ramps over 5 ms and settles 20 ms before 8 cycles from the
* detector's own operating point. A step of at most 1/32 cycle keeps the trapezoidal warping of the Q=5
* resonance under 0.05 dB. Truncation error sets the step below that.
save i(vin) i(vout) v(x1.xlpf.cap)
alterparam test=0
alterparam qmax=0
alterparam fc=$cf_qmax
reset
let stop = 25m + 8/$cf_qmax
let step = 1/(32*$cf_qmax)
set tstop = "$&stop"
set tstep = "$&step"
foreach level 1 2
  if $level = 1
    alterparam amp=70.711p
    set file = gain_50pa.txt
  else
    alterparam amp=141.42p
    set file = gain_100pa.txt
  end
  reset
  tran $tstep $tstop
  wrdata $file i(vin) i(vout)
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
alterparam rise=20u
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
