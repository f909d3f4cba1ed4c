* ronzgf closed-loop sections at held detector states, for the model
.include benches/harness.inc
.param test=0 qmax=0

* capacitor voltages, set by the command that runs this deck
.param vhold1=0.2 vhold2=0.21 vhold3=0.22 vhold4=0.23
.csparam hold1={vhold1}
.csparam hold2={vhold2}
.csparam hold3={vhold3}
.csparam hold4={vhold4}

Iac 0 innorton dc 0 ac 1

* Vforce is a bench probe, not part of the channel. It holds the detector
* capacitor so that the loop is open and IQ sits where that voltage puts it.
Vforce x1.xlpf.cap 0 0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout)

foreach index 1 2 3 4
  if $index = 1
    let held = hold1
    set file = model_section_1.txt
  end
  if $index = 2
    let held = hold2
    set file = model_section_2.txt
  end
  if $index = 3
    let held = hold3
    set file = model_section_3.txt
  end
  if $index = 4
    let held = hold4
    set file = model_section_4.txt
  end
  set held = "$&held"
  alter vforce dc = $held
  ac dec 100 1k 10k
  wrdata $file i(vin) i(vout)
  if $index = 1
    echo "hold_1 = $held" > model_section.txt
  else
    echo "hold_$index = $held" >> model_section.txt
  end
end
.endc
.end
