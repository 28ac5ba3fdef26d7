* static control drivers for open-loop benches, kit standard cells on vddd
* Bench sources feed the inputs, so the blocks see the same cells, edges and loads as from the logic.
.subckt drivers clk_in kick_in en_in bs_in c0_in c1_in c2_in c3_in c4_in
+ t0_in t1_in t2_in t3_in t4_in t5_in t6_in t7_in
+ clk_cmp kick en en_b bs bs_b c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4
+ t0 t1 t2 t3 t4 t5 t6 t7 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vddd vssd

* clock, kick, enable, bitstream
Xclk clk_in clk_cmp vddd vssd buffer
Xkick kick_in kick vddd vssd buffer
Xen en_in en en_b vddd vssd pair_out
Xbs bs_in bs bs_b vddd vssd pair_out

* coarse code
Xc0 c0_in c0 cb0 vddd vssd pair_out
Xc1 c1_in c1 cb1 vddd vssd pair_out
Xc2 c2_in c2 cb2 vddd vssd pair_out
Xc3 c3_in c3 cb3 vddd vssd pair_out
Xc4 c4_in c4 cb4 vddd vssd pair_out

* tail code
Xt0 t0_in t0 tb0 vddd vssd pair_out
Xt1 t1_in t1 tb1 vddd vssd pair_out
Xt2 t2_in t2 tb2 vddd vssd pair_out
Xt3 t3_in t3 tb3 vddd vssd pair_out
Xt4 t4_in t4 tb4 vddd vssd pair_out
Xt5 t5_in t5 tb5 vddd vssd pair_out
Xt6 t6_in t6 tb6 vddd vssd pair_out
Xt7 t7_in t7 tb7 vddd vssd pair_out
.ends drivers

.subckt buffer in out vddd vssd
Xbuf out in vddd vssd sg13g2_buf_4
.ends buffer

* true and complement from one input
.subckt pair_out in out out_b vddd vssd
Xinv out_b in vddd vssd sg13g2_inv_2
Xbuf out in vddd vssd sg13g2_buf_2
.ends pair_out
