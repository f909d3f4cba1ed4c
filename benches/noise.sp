* ronzgf input noise in test mode at maximum Q
.include benches/harness.inc

Iac 0 innorton dc 0 ac 1

* noiseless reading of the output current, 1 V per nA
Hsense sense 0 Vout 1e9

* KLU gives wrong .noise results
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout)

ac dec 1000 2k 8k
wrdata noise_ac.txt i(vin) i(vout)

* noise keeps nothing under a save list
save all
noise v(sense) Iac dec 1000 2k 8k
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
