* test-mode centre frequency at maximum Q, into $cf_qmax and cf.txt
* It runs before any alterparam, on the harness's TEST=1 and QMAX=1, because
* every reset parses the kit's models again.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout)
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
  echo Error: the test-mode gain at maximum Q peaks at an end of the 1 to 20 kHz sweep
  quit 1
end
let bend = 0.5*(gain[at-1]-gain[at+1])/(gain[at-1]-2*gain[at]+gain[at+1])
let cf = real(frequency[at])*exp(bend*ln(real(frequency[at+1])/real(frequency[at])))
set cf_qmax = "$&cf"
echo "cf_qmax_hz = $cf_qmax" > cf.txt
.endc
