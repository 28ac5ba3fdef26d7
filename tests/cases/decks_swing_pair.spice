* pair stand-in that forces a known sinusoid on the tank
* tank_p and tank_n swing in antiphase about pair_cm, pair_share of the
* differential amplitude on tank_p and the rest on tank_n, from time zero. The
* amplitude follows the coarse code and bs, which the bank stand-ins put on the
* global nodes swing_code and swing_bs.

.global swing_code swing_bs

* kit MOS stand-ins, an open circuit that only the device budget reads
.subckt sg13_lv_nmos d g s b params: w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
Rstand d s 1T
.ends
.subckt sg13_lv_pmos d g s b params: w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
Rstand d s 1T
.ends

.subckt pair tank_p tank_n tail kick vdda vssa
Bamplitude amplitude vssa V = (pair_amp + pair_amp_code*v(swing_code) + pair_amp_bs*v(swing_bs))
Bp tank_p vssa V = pair_cm + pair_share*v(amplitude,vssa)*sin(2*pi*pair_f0*time)
Bn tank_n vssa V = pair_cm - (1 - pair_share)*v(amplitude,vssa)*sin(2*pi*pair_f0*time)
Btail tail vssa V = pair_tail
.ends
