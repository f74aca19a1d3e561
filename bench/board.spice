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

* Analog pad of sky130_fd_io: its ESD diode pairs and its metal, at the chip's IN
* Each diode is 50 um2 with a 102 um perimeter under the kit's 1e-6 scale. The kit's pad netlist
* writes them in units that the scale turns into farads, so it is not included. The pad ties the
* diodes to VDDIO and VSSIO; here they go to the macro's own rails, which is the pessimistic case
* for the pd2nw diode, whose reverse bias is smaller.
* Pass the perimeter as perim: the kit's diode subcircuits ignore pj without a word, and the pair
* then reads 82 fF at tt instead of 100 fF (84 to 115 fF over the corners, from the pad bench).
.subckt jw_pad IN VDD VSS pairs=1 metal=416.3f
xdn1 VSS IN sky130_fd_pr__diode_pw2nd_11v0 area={50 * pairs} perim={102 * pairs}
xdp1 IN VDD sky130_fd_pr__diode_pd2nw_11v0 area={50 * pairs} perim={102 * pairs}
cmetal IN VSS {metal}
.ends jw_pad

* Pad metal: P_CORE and P_PAD to every other net of the flattened pad (supplies, buses and
* substrate, all AC ground), capacitance only, Magic 8.3 on the kit's layout:
*   load sky130_ef_io__analog_minesd_pad -dereference; flatten f; load f
*   extract no resistance; extract all; ext2spice cthresh 0; ext2spice
* sky130_ef_io__analog_minesd_pad: 416.3 fF (194.3 fF of it to the substrate, VSSIO)
* sky130_ef_io__analog_esd_pad: 849.6 fF (340.7 fF to VSSIO)
.param pad_minesd_metal=416.3f
.param pad_esd_metal=849.6f

.subckt jw_pad_minesd IN VDD VSS
xpad IN VDD VSS jw_pad pairs=1 metal={pad_minesd_metal}
.ends jw_pad_minesd

.subckt jw_pad_esd IN VDD VSS
xpad IN VDD VSS jw_pad pairs=5 metal={pad_esd_metal}
.ends jw_pad_esd
