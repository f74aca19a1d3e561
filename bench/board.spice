* Board and mixer models for the benches

* Input shunt: 1.3 uH with Q = 30 at 500 MHz, as a parallel loss resistor
.subckt jw_shunt IN VSS
lshunt IN VSS 1.3u
rloss IN VSS 122.5k
.ends jw_shunt

* Passive-mixer input. Its noise belongs to the mixer, so the resistor is noiseless.
.subckt jw_mixer_load OUT VSS
rmixer OUT VSS 500 noisy=0
cmixer OUT VSS 0.5p
.ends jw_mixer_load
