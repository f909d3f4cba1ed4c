* ronzgf distortion at 200 nA peak
.include benches/harness.inc
.param fc=3.7k amp=0 rise=5m

Btone 0 innorton I={amp}*min(time/{rise},1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

.include benches/centre_qmax.inc
.include benches/centre_q1.inc

.control
* closed loop at each centre frequency, Q=1 case first
* The tone starts at full level from a searched detector capacitor voltage, so
* the loop needs a few cycles to settle instead of 25 ms. Two 10-cycle probes and
* secant steps look for the start whose capacitor drift over cycles 6 to 9 vanishes.
* The measured run of 18 cycles repeats that test with the 2 us step, takes a
* further secant step at most twice, and fails if the drift stays above 0.06 V/s,
* about 0.3 mV or 0.03 dB from the settled state.
save i(vin) i(vout) v(x1.xlpf.cap)
alterparam test=0
alterparam amp=200n
alterparam rise=20u
foreach case 1 2
  if $case = 1
    set tone = $cf_q1
    set level = 0.8
    set file = thd_q1.txt
  else
    set tone = $cf_qmax
    set level = 0.4
    set file = thd_qmax.txt
  end
  alterparam fc=$tone
  alterparam hold=$level
  reset

  * first guess above the quiet floor
  op
  let start = v(x1.xlpf.cap) + 0.1
  set guess = "$&start"
  let span = 10/$tone
  let step = 1/(100*$tone)
  set probestop = "$&span"
  set probestep = "$&step"
  let span = 18/$tone
  set tstop = "$&span"
  foreach edge 6 8 10 12 16 18
    let index = floor($edge/(2e-6*$tone) + 0.5)
    set at$edge = "$&index"
    let index = index - 1
    set to$edge = "$&index"
  end

  * probes and measured runs, a secant step after each
  set settled = 0
  foreach run 1 2 3 4 5
    if $settled = 0
      alter vpre dc=$guess
      if $run < 3
        tran $probestep $probestop 0 $probestep
        linearize v(x1.xlpf.cap)
        let cap = v(x1.xlpf.cap)
        let rate = (mean(cap[800,999]) - mean(cap[600,799]))*$tone/2
        echo search $case: probe from $guess V drifts $&rate V/s
      else
        tran 2u $tstop 0 2u
        set measured = $curplot
        linearize v(x1.xlpf.cap)
        let cap = v(x1.xlpf.cap)
        let rate = (mean(cap[$at8,$to10]) - mean(cap[$at6,$to8]))*$tone/2
        let drift = (mean(cap[$at16,$to18]) - mean(cap[$at10,$to12]))*$tone/6
        echo search $case: run from $guess V drifts $&rate V/s, then $&drift V/s while measured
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
