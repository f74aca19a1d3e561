* Matched 6 dB pad between noiseless 50 ohm ports
.param temperature=27
.temp {temperature}
vsrc src 0 dc 0 ac 1
rport src in 50 noisy=0
* T pad for 50 ohm with a power loss of exactly 4 (6.02 dB)
rseries1 in mid {50/3}
rshunt mid 0 {200/3}
rseries2 mid out {50/3}
rload out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vsrc dec 10 100meg 1g 1
setplot noise1
set filetype=ascii
write noise_out.raw
.endc
.end
