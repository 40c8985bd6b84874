matched 3 dB pi attenuator at 290 K between a 50 ohm source and a noiseless load
vsource source 0 dc 0 ac 1
rsource source in 50
rshunt1 in 0 292.4
rseries in out 17.61
rshunt2 out 0 292.4
rload out 0 50 noisy=0
.temp 16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsource lin 5 2.40G 2.48G
setplot noise1
wrdata attenuator_noise.dat inoise_spectrum
.endc
.end
