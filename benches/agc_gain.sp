* ronzgf closed-loop gain at 50 pA, 100 pA and 100 nA
.include benches/harness.inc
.param fc=3.7k amp=0 rise=5m vcap=0

* loud=0 stops after the 50 pA run, for the mismatch spread of that gain alone
.param loud=1
.csparam loudruns={loud}

Btone 0 innorton I={amp}*min(time/{rise},1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

* detector state at the start of every transient
.ic v(x1.xlpf.cap)={vcap}

.include benches/centre_qmax.inc
.include benches/centre_q1.inc

.control
* closed loop from a searched detector state
* The tone starts at full level from a detector capacitor voltage found as in the
* distortion bench: two 10-cycle probes and secant steps on the drift over cycles
* 6 to 9, then an 18-cycle measured run that must drift less than 0.06 V/s, with
* at most two further secant steps.
* A step of at most 1/32 cycle keeps the trapezoidal warping of the Q=5
* resonance under 0.05 dB. Truncation error sets the step below that.
save i(vin) i(vout) v(x1.xlpf.cap)
alterparam test=0
alterparam qmax=0
alterparam rise=20u
foreach case 1 2 3 4
  if $case = 1
    set tone = $cf_qmax
    set level = 70.711p
    set lift = 0
    set file = gain_50pa.txt
  end
  if $case = 2
    set level = 141.42p
    set file = gain_100pa.txt
  end
  if $case = 3
    set level = 141.42n
    set lift = 0.1
    set file = gain_100na_qmax.txt
  end
  if $case = 4
    set tone = $cf_q1
    set file = gain_100na_q1.txt
  end
  alterparam fc=$tone
  alterparam amp=$level
  reset

  * first guess from the quiet floor
  op
  let start = v(x1.xlpf.cap) + $lift
  set guess = "$&start"
  let span = 10/$tone
  set probestop = "$&span"
  let span = 18/$tone
  set tstop = "$&span"
  let step = 1/(32*$tone)
  set tstep = "$&step"

  * probes and measured runs, a secant step after each
  set settled = 0
  foreach run 1 2 3 4 5
    if $settled = 0
      alterparam vcap=$guess
      reset
      if $run < 3
        tran $tstep $probestop
      else
        tran $tstep $tstop
      end
      set measured = $curplot
      linearize v(x1.xlpf.cap)
      let cap = v(x1.xlpf.cap)
      let rate = (mean(cap[256,319]) - mean(cap[192,255]))*$tone/2
      if $run < 3
        echo search $case: probe from $guess V drifts $&rate V/s
      else
        let drift = (mean(cap[512,575]) - mean(cap[320,383]))*$tone/6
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
  if loudruns < 0.5
    quit 0
  end
end
.endc
.end
