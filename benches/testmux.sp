* ronzgf test mux
.include benches/harness.inc
.param fc=3.7k amp=0 t10=1 t11=2 t01=3

Btone 0 innorton I={amp}*min(time/20u,1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

.include benches/centre_qmax.inc

.control
save i(vtp)

* output direct and through TP, held at 0.4 V and at 0.8 V
alterparam hold=0.4
reset
ac dec 200 1k 20k
wrdata mux_direct_04.txt i(vin) i(vout)

alterparam tpsel1=1
alterparam tphold=0.4
reset
ac dec 200 1k 20k
wrdata mux_tp_04.txt i(vin) i(vtp)

alterparam tpsel1=0
alterparam hold=0.8
reset
ac dec 200 1k 20k
wrdata mux_direct_08.txt i(vin) i(vout)

alterparam tpsel1=1
alterparam tphold=0.8
reset
ac dec 200 1k 20k
wrdata mux_tp_08.txt i(vin) i(vtp)

alterparam tpsel1=0
alterparam tpsel0=0
alterparam tphold=0.6
alterparam hold=0.6

* closed loop at 3 nA rms, TPSEL 00, 10, 11 then 01
* The tone starts at full level from a searched detector capacitor voltage, as
* in the channel bench. Each run reads the capacitor drift over cycles 6 to 10.
* While the drift is above 0.3 V/s a run is a 10-cycle probe, and after that a
* measured run through every TPSEL step, which must also hold its drift over
* cycles 10 to 18, the TPSEL=00 reading, under 0.06 V/s. The next start comes
* from the slope of drift against start between runs at least 1 mV apart, or
* from a 7 ms loop time constant for the first step. The search starts 50 mV
* above the detector's quiet operating point.
* A step of at most 1/32 cycle keeps the trapezoidal warping of the Q=5
* resonance under 0.05 dB. Truncation error sets the step below that.
let to10 = 18/$cf_qmax + 0.1m
let to11 = to10 + 1m + 8/$cf_qmax
let to01 = to11 + 1m + 8/$cf_qmax
let stop = to01 + 1m + 8/$cf_qmax
set t10 = "$&to10"
set t11 = "$&to11"
set t01 = "$&to01"
set tstop = "$&stop"
echo "t10_s = $t10" >> cf.txt
echo "t11_s = $t11" >> cf.txt
echo "t01_s = $t01" >> cf.txt
alterparam test=0
alterparam qmax=0
alterparam t10=$t10
alterparam t11=$t11
alterparam t01=$t01
alterparam fc=$cf_qmax
alterparam amp=4.2426n
reset

op
let start = v(x1.xlpf.cap) + 0.05
set guess = "$&start"
let limit = 1/(32*$cf_qmax)
let span = 10/$cf_qmax
let grid = 1/(100*$cf_qmax)
set limit = "$&limit"
set probestop = "$&span"
set grid = "$&grid"

* The detector's own output device carries Ipd, and TP must carry its copy.
save i(vin) i(vout) i(vtp) v(x1.xlpf.cap) @m.x1.xlpf.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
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
      let ipd = @m.x1.xlpf.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
      linearize v(x1.xlpf.cap)
      let cap = v(x1.xlpf.cap)
      let rate = (mean(cap[800,999]) - mean(cap[600,799]))*$cf_qmax/2
      let drift = (mean(cap[1600,1799]) - mean(cap[1000,1199]))*$cf_qmax/6
      echo search: run from $guess V drifts $&rate V/s, then $&drift V/s while measured
      if abs(rate) < 0.06 & abs(drift) < 0.06
        set settled = 1
        setplot $plot
        wrdata mux_tone.txt i(vin) i(vout) i(vtp) ipd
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
