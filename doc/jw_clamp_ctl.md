# jw_clamp and jw_ctl: clamp and control buffers

jw_ctl buffers BIAS_EN and CLAMP, which arrive from standard cells through about 1 kohm, with three
L = 0.15 um inverters each, and gives both polarities of each (EN, ENB, CLP, CLPB) to the bias
switches, the R5 bypass and the clamp. Its delays are 0.15 to 0.64 ns. It also gives the wake pulse
WK, the NOR of ENB and EN delayed through 60 kohm into 0.2 pF, 9.5 ns (ff_hot) to 15.9 ns (ss_cold)
wide after BIAS_EN rises, which shorts C_Q in jw_couple. In power-down the macro draws 0.50 uA at
ff_hot (CI run on 513ae9e).

GAIN_LO takes the same three-inverter chain and gives GL (high in low gain) and GH, its inverse, to
the switches of jw_step. GL drives about 110 um of switch gate (SB, SP, S5, SO), so its second stage
is twice the width of the others; GH drives SA alone. GH follows GL by one stage, so at each edge M3's
replica joins X for a few tens of picoseconds beside M3 rather than leaving X with neither. The chain
is static CMOS, so GAIN_LO held high or low adds only leakage in power-down.

jw_clamp is one nMOS, 80/0.15 um in 16 fingers, from OUT to VSS with its own gate driver fed from
CLPB. It holds OUT while the bias starts and the coupling capacitor C_OUT charges. Its on-resistance
is 7 to 15 ohm and its off-capacitance 49 to 63 fF over the corners, against the 0.1 pF budget
(bias-block runs outside CI). CLP reaches the cell as a port but is not used inside it.
