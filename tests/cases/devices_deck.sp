* device budget test deck: a top instance with a nested leaf, continuations and params
.subckt leaf in out bias vdd vss params: width=1u
XN1 out in vss vss sg13_lv_nmos w={width} l=0.13u
XP1 out
+ in vdd vdd sg13_lv_pmos w=2u l=0.13u
XR1 out bias vss rhigh w=0.5u l=10u
.ends

.subckt block a b vdd vss
Xleaf a inner b vdd vss leaf width=2u
XN2 b inner 0 vss sg13_lv_nmos w=1u l=0.13u ; gate on the leaf's output
.ends

Xtop pin_a pin_b vdda 0 block
Xother pin_a pin_b vdda 0 block
* a comment between instances
.control
Xignored after control
.endc
.end
