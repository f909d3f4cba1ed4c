* ronzgf distortion against input level, AGC closed
.include benches/harness.inc
.param fc=3.7k amp=0 rise=20u vcap=0

* 1 for the tone at the Q=1 centre frequency, 2 at the maximum-Q one
.param sweepcase=1
.csparam sweepcase={sweepcase}

Btone 0 innorton I={amp}*min(time/{rise},1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

* detector state at the start of every transient
.ic v(x1.xlpf.cap)={vcap}

.include benches/centre_qmax.inc
.include benches/centre_q1.inc

.control
* one case, every level from the quietest up
* Each level starts at full amplitude from a searched detector capacitor
* voltage, as in the thd bench. The search begins just above the previous
* level's settled start, probes until the drift is under 0.3 V/s (six probes
* at most), and then allows three measured runs of 18 cycles, each of which
* must show under 0.06 V/s before and during the measured cycles.
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout) v(x1.xlpf.cap)
alterparam test=0
alterparam rise=20u
if sweepcase = 1
  set tone = $cf_q1
  set level = 0.8
else
  set tone = $cf_qmax
  set level = 0.4
end
alterparam fc=$tone
alterparam hold=$level
reset

* quiet detector state
op
let start = v(x1.xlpf.cap) + 0.03
set guess = "$&start"

* run lengths and the sample indices of the drift windows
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

* 100 pA, 3 nA, 100 nA, 200 nA peak and 1 uA
* Counters and rates are kept as variables, because every analysis starts a
* new plot and vectors made with let stay behind in the old one.
set count = 0
foreach peak 141.42p 4.2426n 141.42n 200n 1.4142u
  let next = $count + 1
  set count = "$&next"
  alterparam amp=$peak
  set settled = 0
  set probes = 0
  set measures = 0
  set drifting = 1
  foreach run 1 2 3 4 5 6 7 8 9
    if $settled = 0
      if $measures < 3
        alterparam vcap=$guess
        reset
        if $probes < 2 | ($drifting > 0.3 & $probes < 6)
          let next = $probes + 1
          set probes = "$&next"
          tran $probestep $probestop 0 $probestep
          linearize v(x1.xlpf.cap)
          let cap = v(x1.xlpf.cap)
          let rate = (mean(cap[800,999]) - mean(cap[600,799]))*$tone/2
          echo search $count: probe from $guess V drifts $&rate V/s
          let size = abs(rate)
          set drifting = "$&size"
        else
          let next = $measures + 1
          set measures = "$&next"
          tran 2u $tstop 0 2u
          set measured = $curplot
          linearize v(x1.xlpf.cap)
          let cap = v(x1.xlpf.cap)
          let rate = (mean(cap[$at8,$to10]) - mean(cap[$at6,$to8]))*$tone/2
          let drift = (mean(cap[$at16,$to18]) - mean(cap[$at10,$to12]))*$tone/6
          echo search $count: run from $guess V drifts $&rate V/s, then $&drift V/s while measured
          if abs(rate) < 0.06 & abs(drift) < 0.06
            set settled = 1
            setplot $measured
            wrdata level{$count}.txt i(vin) i(vout)
          end
        end

        * secant step, at most 50 mV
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
  end
  if $settled = 0
    echo Error: level $count ($peak peak) still drifts after three measured runs, so the loop did not settle
    quit 1
  end
  echo "start_$count = $guess" >> starts.txt

  * next level from just above this start
  let start = $guess + 0.03
  set guess = "$&start"
end
.endc
.end
