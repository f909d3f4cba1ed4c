* test-mode centre frequency at Q=1, into $cf_q1 and cf.txt
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout)
alterparam test=1
alterparam qmax=0
reset
ac dec 200 1k 20k
let gain = db(i(vout)/i(vin))
let top = vecmax(gain)
let at = 0
let k = 1
while k < length(gain) - 1
  if gain[k] >= top
    let at = k
  end
  let k = k + 1
end
if at < 0.5
  echo Error: the test-mode gain at Q=1 peaks at an end of the 1 to 20 kHz sweep
  quit 1
end
let bend = 0.5*(gain[at-1]-gain[at+1])/(gain[at-1]-2*gain[at]+gain[at+1])
let cf = real(frequency[at])*exp(bend*ln(real(frequency[at+1])/real(frequency[at])))
set cf_q1 = "$&cf"
echo "cf_q1_hz = $cf_q1" >> cf.txt
.endc
