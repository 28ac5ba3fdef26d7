* DCO device voltages and pair saturation at the steady swing
.include spice/pair.spice
.include spice/taildac.spice
.include spice/bias.spice
.include spice/coarsedac.spice
.include spice/finedac.spice
.include spice/finepulse.spice
.include spice/dco.spice

.param coarse_code=0 tail_code=108 fine_on=0 edge=100p

* supplies and bench current
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREF vref 0 {vdd}
IREF vref ibias 40u

* tank, coil with its series loss, external capacitor, pads
LCOIL tank_p coil 550n
RCOIL coil tank_n 2.76
CEXT tank_p tank_n 60p
CPADP tank_p 0 1p
CPADN tank_n 0 1p

* bs through kit cells, as the logic drives bs and bs_b
VBS bs_in 0 {vdd*fine_on}
RBS bs_in bs_drv 1k
XBBS bs bs_drv vddd 0 sg13g2_buf_1
XIBS bs_b bs_drv vddd 0 sg13g2_inv_1

* kick, one edge through a kit cell
VKICK kick_in 0 pwl(0 0 50n 0 {50n + edge} {vdd})
RKICK kick_in kick_drv 1k
XKICK kick kick_drv vddd 0 sg13g2_buf_1

* static lines through 1 kohm, as the driving cells hold them
VEN en_in 0 {vdd}
REN en_in en 1k
VENB en_b_in 0 0
RENB en_b_in en_b 1k
VC0 c0_in 0 {vdd*(floor(coarse_code/1)-2*floor(coarse_code/2))}
VC1 c1_in 0 {vdd*(floor(coarse_code/2)-2*floor(coarse_code/4))}
VC2 c2_in 0 {vdd*(floor(coarse_code/4)-2*floor(coarse_code/8))}
VC3 c3_in 0 {vdd*(floor(coarse_code/8)-2*floor(coarse_code/16))}
VC4 c4_in 0 {vdd*(floor(coarse_code/16)-2*floor(coarse_code/32))}
RC0 c0_in coarse0 1k
RC1 c1_in coarse1 1k
RC2 c2_in coarse2 1k
RC3 c3_in coarse3 1k
RC4 c4_in coarse4 1k
VCB0 cb0_in 0 {vdd*(1-floor(coarse_code/1)+2*floor(coarse_code/2))}
VCB1 cb1_in 0 {vdd*(1-floor(coarse_code/2)+2*floor(coarse_code/4))}
VCB2 cb2_in 0 {vdd*(1-floor(coarse_code/4)+2*floor(coarse_code/8))}
VCB3 cb3_in 0 {vdd*(1-floor(coarse_code/8)+2*floor(coarse_code/16))}
VCB4 cb4_in 0 {vdd*(1-floor(coarse_code/16)+2*floor(coarse_code/32))}
RCB0 cb0_in coarse0_b 1k
RCB1 cb1_in coarse1_b 1k
RCB2 cb2_in coarse2_b 1k
RCB3 cb3_in coarse3_b 1k
RCB4 cb4_in coarse4_b 1k
VT0 t0_in 0 {vdd*(floor(tail_code/1)-2*floor(tail_code/2))}
VT1 t1_in 0 {vdd*(floor(tail_code/2)-2*floor(tail_code/4))}
VT2 t2_in 0 {vdd*(floor(tail_code/4)-2*floor(tail_code/8))}
VT3 t3_in 0 {vdd*(floor(tail_code/8)-2*floor(tail_code/16))}
VT4 t4_in 0 {vdd*(floor(tail_code/16)-2*floor(tail_code/32))}
VT5 t5_in 0 {vdd*(floor(tail_code/32)-2*floor(tail_code/64))}
VT6 t6_in 0 {vdd*(floor(tail_code/64)-2*floor(tail_code/128))}
VT7 t7_in 0 {vdd*(floor(tail_code/128)-2*floor(tail_code/256))}
RT0 t0_in tail0 1k
RT1 t1_in tail1 1k
RT2 t2_in tail2 1k
RT3 t3_in tail3 1k
RT4 t4_in tail4 1k
RT5 t5_in tail5 1k
RT6 t6_in tail6 1k
RT7 t7_in tail7 1k

Xdco tank_p tank_n ibias kick en en_b bs bs_b
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7
+ vdda 0 dco

* shadow pair for the saturation voltage
* Device probes do not survive extraction, so four copies of the pair devices
* sit on buffered copies of the pair's node voltages and report vdss and ids.
* They only observe, and their own mismatch draw is not the pair's.
ESP shadow_p 0 tank_p 0 1
ESN shadow_n 0 tank_n 0 1
EST shadow_tail 0 xdco.tail 0 1
ESV shadow_vdd 0 vdda 0 1
XSN1 shadow_p shadow_n shadow_tail 0 sg13_lv_nmos w=80u l=1u ng=20 as=17.6p ad=17.6p ps=104.8u pd=104.8u
XSN2 shadow_n shadow_p shadow_tail 0 sg13_lv_nmos w=80u l=1u ng=20 as=17.6p ad=17.6p ps=104.8u pd=104.8u
XSP1 shadow_p shadow_n shadow_vdd shadow_vdd sg13_lv_pmos w=300u l=1u ng=80 as=66p ad=57p ps=395.2u pd=330.4u
XSP2 shadow_n shadow_p shadow_vdd shadow_vdd sg13_lv_pmos w=300u l=1u ng=80 as=66p ad=57p ps=395.2u pd=330.4u

.control
set num_threads=1
define vmax(a, b) (a + b + abs(a - b))/2
define vmin(a, b) (a + b - abs(a - b))/2

* kit limits for sg13_lv_nmos and sg13_lv_pmos
* The SG13G2 Process Specification (Rev. 1.2, sections 2.1 NMOS and 2.2 PMOS)
* rates the thin-oxide devices at |VGS| up to 1.65 V at 125 C and gives their
* drain-source breakdown as at least 2.0 V (NMOS) and 2.2 V (PMOS). The kit's
* lv MOS model library (PSP 103.6, section Low Voltage (lv) MOS Transistors)
* states a maximum drain-source voltage of 1.5 V, and its safe-operating-area
* parameters set 1.6 V on every terminal pair (VGS_MAX, VGD_MAX, VDS_MAX,
* VDB_MAX and the others). We hold each voltage to the tightest of these.
let gate_limit = 1.6
let ds_limit = 1.5
let bulk_limit = 1.6

* worst over the cases, kept from before the first analysis
let amplitude_worst = 0
let nmos_margin_worst = 1e3
let pmos_margin_worst = 1e3
let coarse_dg = 0
let coarse_gs = 0
let coarse_ds = 0
let coarse_db = 0
let fine_dg = 0
let fine_gs = 0
let fine_ds = 0
let fine_db = 0
let pair_dg = 0
let pair_gs = 0
let pair_ds = 0
let pair_db = 0

* The swing falls as the coarse code rises, so code 0 is the largest and 19
* and 24 bound the codes that the loop settles on.
foreach code 0 19 24 31
foreach fine 0 1
  alterparam coarse_code = $code
  alterparam fine_on = $fine
  reset
  save tank_p tank_n vdda xdco.tail kick bs xdco.charge_b
  save coarse0 coarse1 coarse2 coarse3 coarse4
  save xdco.xcoarse.sw_p0 xdco.xcoarse.sw_n0 xdco.xcoarse.sw_p1 xdco.xcoarse.sw_n1
  save xdco.xcoarse.sw_p2 xdco.xcoarse.sw_n2 xdco.xcoarse.sw_p3 xdco.xcoarse.sw_n3
  save xdco.xcoarse.sw_p4 xdco.xcoarse.sw_n4 xdco.xfine.sw_p xdco.xfine.sw_n
  save @n.xsn1.nsg13_lv_nmos[vdss] @n.xsn1.nsg13_lv_nmos[ids]
  save @n.xsn2.nsg13_lv_nmos[vdss] @n.xsn2.nsg13_lv_nmos[ids]
  save @n.xsp1.nsg13_lv_pmos[vdss] @n.xsp1.nsg13_lv_pmos[ids]
  save @n.xsp2.nsg13_lv_pmos[vdss] @n.xsp2.nsg13_lv_pmos[ids]
  tran 0.2n 5u 0 0.2n

* steady window, the last microsecond, against the one before
  let steady = time ge 4u
  let before = (time ge 3u)*(time lt 4u)
  let vd = v(tank_p) - v(tank_n)
  let amplitude = vecmax(abs(vd)*steady)
  let drift = abs(amplitude/vecmax(abs(vd)*before) - 1)
  if amplitude < 0.05
    echo "Error: no oscillation at coarse $code bs $fine"
  end
  if drift > 0.01
    echo "Error: amplitude still moving at coarse $code bs $fine"
  end

* pair saturation, counted while a device carries a tenth of its peak
  let pos = v(tank_p)
  let neg = v(tank_n)
  let tail = v(xdco.tail)
  let supply = v(vdda)
  let ids_n1 = abs(@n.xsn1.nsg13_lv_nmos[ids])
  let ids_n2 = abs(@n.xsn2.nsg13_lv_nmos[ids])
  let ids_p1 = abs(@n.xsp1.nsg13_lv_pmos[ids])
  let ids_p2 = abs(@n.xsp2.nsg13_lv_pmos[ids])
  let on_n1 = steady*(ids_n1 gt 0.1*vecmax(ids_n1*steady))
  let on_n2 = steady*(ids_n2 gt 0.1*vecmax(ids_n2*steady))
  let on_p1 = steady*(ids_p1 gt 0.1*vecmax(ids_p1*steady))
  let on_p2 = steady*(ids_p2 gt 0.1*vecmax(ids_p2*steady))
  let margin_n1 = vecmin(pos - tail - abs(@n.xsn1.nsg13_lv_nmos[vdss]) + 10*(1 - on_n1))
  let margin_n2 = vecmin(neg - tail - abs(@n.xsn2.nsg13_lv_nmos[vdss]) + 10*(1 - on_n2))
  let margin_p1 = vecmin(supply - pos - abs(@n.xsp1.nsg13_lv_pmos[vdss]) + 10*(1 - on_p1))
  let margin_p2 = vecmin(supply - neg - abs(@n.xsp2.nsg13_lv_pmos[vdss]) + 10*(1 - on_p2))
  let nmos_margin = vmin(margin_n1, margin_n2)
  let pmos_margin = vmin(margin_p1, margin_p2)
  if nmos_margin > 5
    echo "Error: no NMOS conduction found at coarse $code bs $fine"
  end
  if pmos_margin > 5
    echo "Error: no PMOS conduction found at coarse $code bs $fine"
  end

* coarse switches and clamps, gates on the coarse lines, bulk at ground
* A clamp's source sits at ground, so its drain-source voltage is its node's.
  let g0 = v(coarse0)
  let g1 = v(coarse1)
  let g2 = v(coarse2)
  let g3 = v(coarse3)
  let g4 = v(coarse4)
  let p0 = v(xdco.xcoarse.sw_p0)
  let p1 = v(xdco.xcoarse.sw_p1)
  let p2 = v(xdco.xcoarse.sw_p2)
  let p3 = v(xdco.xcoarse.sw_p3)
  let p4 = v(xdco.xcoarse.sw_p4)
  let n0 = v(xdco.xcoarse.sw_n0)
  let n1 = v(xdco.xcoarse.sw_n1)
  let n2 = v(xdco.xcoarse.sw_n2)
  let n3 = v(xdco.xcoarse.sw_n3)
  let n4 = v(xdco.xcoarse.sw_n4)
  let dg = vmax(vmax(abs(p0 - g0), abs(n0 - g0)), vmax(abs(p1 - g1), abs(n1 - g1)))
  let dg = vmax(dg, vmax(vmax(abs(p2 - g2), abs(n2 - g2)), vmax(abs(p3 - g3), abs(n3 - g3))))
  let dg = vmax(dg, vmax(abs(p4 - g4), abs(n4 - g4)))
  let gs = vmax(vmax(abs(g0 - n0), abs(g1 - n1)), vmax(abs(g2 - n2), abs(g3 - n3)))
  let gs = vmax(gs, vmax(abs(g4 - n4), vmax(vmax(abs(g0), abs(g1)), vmax(vmax(abs(g2), abs(g3)), abs(g4)))))
  let ds = vmax(vmax(abs(p0 - n0), abs(p1 - n1)), vmax(abs(p2 - n2), abs(p3 - n3)))
  let ds = vmax(ds, abs(p4 - n4))
  let db = vmax(vmax(vmax(abs(p0), abs(n0)), vmax(abs(p1), abs(n1))), vmax(vmax(abs(p2), abs(n2)), vmax(abs(p3), abs(n3))))
  let db = vmax(db, vmax(abs(p4), abs(n4)))
  let ds = vmax(ds, db)
  let coarse_dg_now = vecmax(dg*steady)
  let coarse_gs_now = vecmax(gs*steady)
  let coarse_ds_now = vecmax(ds*steady)
  let coarse_db_now = vecmax(db*steady)

* fine switch and clamps on bs, recharge devices on charge_b from vdda
  let top = v(xdco.xfine.sw_p)
  let bottom = v(xdco.xfine.sw_n)
  let gate = v(bs)
  let charge = v(xdco.charge_b)
  let dg = vmax(vmax(abs(top - gate), abs(bottom - gate)), vmax(abs(top - charge), abs(bottom - charge)))
  let gs = vmax(vmax(abs(gate - bottom), abs(gate)), abs(supply - charge))
  let db = vmax(vmax(abs(top), abs(bottom)), vmax(abs(supply - top), abs(supply - bottom)))
  let ds = vmax(abs(top - bottom), db)
  let fine_dg_now = vecmax(dg*steady)
  let fine_gs_now = vecmax(gs*steady)
  let fine_ds_now = vecmax(ds*steady)
  let fine_db_now = vecmax(db*steady)

* pair devices and kick
  let kick = v(kick)
  let dg = vmax(abs(pos - neg), abs(neg - kick))
  let gs = vmax(vmax(abs(neg - tail), abs(pos - tail)), vmax(vmax(abs(supply - neg), abs(supply - pos)), abs(kick)))
  let ds = vmax(vmax(abs(pos - tail), abs(neg - tail)), vmax(vmax(abs(supply - pos), abs(supply - neg)), abs(neg)))
  let db = vmax(vmax(vmax(abs(pos), abs(neg)), abs(tail)), vmax(abs(supply - pos), abs(supply - neg)))
  let pair_dg_now = vecmax(dg*steady)
  let pair_gs_now = vecmax(gs*steady)
  let pair_ds_now = vecmax(ds*steady)
  let pair_db_now = vecmax(db*steady)

  echo "case coarse $code bs $fine: amplitude $&amplitude V, sat margin nmos $&nmos_margin pmos $&pmos_margin V"
  echo "  coarse dg $&coarse_dg_now gs $&coarse_gs_now ds $&coarse_ds_now db $&coarse_db_now V"
  echo "  fine dg $&fine_dg_now gs $&fine_gs_now ds $&fine_ds_now db $&fine_db_now V"
  echo "  pair dg $&pair_dg_now gs $&pair_gs_now ds $&pair_ds_now db $&pair_db_now V"

  if amplitude > amplitude_worst
    set amplitude_case = "coarse $code bs $fine"
  end
  let amplitude_worst = vmax(amplitude_worst, amplitude)
  let nmos_margin_worst = vmin(nmos_margin_worst, nmos_margin)
  let pmos_margin_worst = vmin(pmos_margin_worst, pmos_margin)
  let coarse_dg = vmax(coarse_dg, coarse_dg_now)
  let coarse_gs = vmax(coarse_gs, coarse_gs_now)
  let coarse_ds = vmax(coarse_ds, coarse_ds_now)
  let coarse_db = vmax(coarse_db, coarse_db_now)
  let fine_dg = vmax(fine_dg, fine_dg_now)
  let fine_gs = vmax(fine_gs, fine_gs_now)
  let fine_ds = vmax(fine_ds, fine_ds_now)
  let fine_db = vmax(fine_db, fine_db_now)
  let pair_dg = vmax(pair_dg, pair_dg_now)
  let pair_gs = vmax(pair_gs, pair_gs_now)
  let pair_ds = vmax(pair_ds, pair_ds_now)
  let pair_db = vmax(pair_db, pair_db_now)
  destroy all
end
end

echo "largest swing at $amplitude_case"
echo "amplitude_v = $&amplitude_worst"
let out = nmos_margin_worst*1000
echo "pair_nmos_sat_margin_mv = $&out"
let out = pmos_margin_worst*1000
echo "pair_pmos_sat_margin_mv = $&out"

* each largest voltage with its margin to the kit limit
let least = vmin(vmin(gate_limit - coarse_dg, gate_limit - coarse_gs), vmin(ds_limit - coarse_ds, bulk_limit - coarse_db))
let least = vmin(least, vmin(vmin(gate_limit - fine_dg, gate_limit - fine_gs), vmin(ds_limit - fine_ds, bulk_limit - fine_db)))
let least = vmin(least, vmin(vmin(gate_limit - pair_dg, gate_limit - pair_gs), vmin(ds_limit - pair_ds, bulk_limit - pair_db)))
echo "voltage_margin_v = $&least"
foreach group coarse fine pair
  let out = {$group}_dg
  echo "{$group}_dg_v = $&out"
  let out = gate_limit - {$group}_dg
  echo "{$group}_dg_margin_v = $&out"
  let out = {$group}_gs
  echo "{$group}_gs_v = $&out"
  let out = gate_limit - {$group}_gs
  echo "{$group}_gs_margin_v = $&out"
  let out = {$group}_ds
  echo "{$group}_ds_v = $&out"
  let out = ds_limit - {$group}_ds
  echo "{$group}_ds_margin_v = $&out"
  let out = {$group}_db
  echo "{$group}_db_v = $&out"
  let out = bulk_limit - {$group}_db
  echo "{$group}_db_margin_v = $&out"
end
.endc
.end
