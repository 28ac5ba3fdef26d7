* Tail DAC current at every code, tail node held by a source
.include spice/pair.spice
.include spice/taildac.spice

* supplies and bench current
VDDA vdda 0 {vdd}
VREF vref 0 {vdd}
IREF vref ibias 40u

* static lines through 1 kohm, as the driving cells hold them
VEN en_in 0 {vdd}
REN en_in en 1k
VENB en_b_in 0 0
RENB en_b_in en_b 1k

* code bits decoded from the swept code voltage
VCODE code 0 0
BT0 t0_in 0 v={vdd}*(floor((floor(v(code)+0.5))/1) - 2*floor((floor(v(code)+0.5))/2))
BT1 t1_in 0 v={vdd}*(floor((floor(v(code)+0.5))/2) - 2*floor((floor(v(code)+0.5))/4))
BT2 t2_in 0 v={vdd}*(floor((floor(v(code)+0.5))/4) - 2*floor((floor(v(code)+0.5))/8))
BT3 t3_in 0 v={vdd}*(floor((floor(v(code)+0.5))/8) - 2*floor((floor(v(code)+0.5))/16))
BT4 t4_in 0 v={vdd}*(floor((floor(v(code)+0.5))/16) - 2*floor((floor(v(code)+0.5))/32))
BT5 t5_in 0 v={vdd}*(floor((floor(v(code)+0.5))/32) - 2*floor((floor(v(code)+0.5))/64))
BT6 t6_in 0 v={vdd}*(floor((floor(v(code)+0.5))/64) - 2*floor((floor(v(code)+0.5))/128))
BT7 t7_in 0 v={vdd}*(floor((floor(v(code)+0.5))/128) - 2*floor((floor(v(code)+0.5))/256))
RT0 t0_in tail0 1k
RT1 t1_in tail1 1k
RT2 t2_in tail2 1k
RT3 t3_in tail3 1k
RT4 t4_in tail4 1k
RT5 t5_in tail5 1k
RT6 t6_in tail6 1k
RT7 t7_in tail7 1k

* mirror and DAC under test, tail held by VTAIL
VTAIL tail 0 0.4
Xtaildac tail ibias tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 en en_b vdda 0 taildac

* reference oscillator core at code 108, balanced, for the hold voltage
* The pair sits across the coil's series loss, as in the start-up bench, and
* only sets the tail voltage at this corner. It shares no node with the DAC
* under test.
IREF_BAL vref ibias_bal 40u
LCOIL_BAL bal_p bal_coil 550n
RCOIL_BAL bal_coil bal_n 2.76
RKICK_BAL vdda kick_bal 1k
VHI_BAL hi_bal 0 {vdd}
RHI_BAL hi_bal hi_line 1k
RLO_BAL 0 lo_line 1k
Xpair_bal bal_p bal_n tail_bal kick_bal vdda 0 pair
Xtaildac_bal tail_bal ibias_bal lo_line lo_line hi_line hi_line lo_line hi_line hi_line lo_line
+ hi_line lo_line vdda 0 taildac

.control
set num_threads=1

* The default reltol of 1e-3 leaves about 0.5 uA of error at 500 uA, which
* read as 0.5 LSB of DNL at ss_cold, so the sweep converges far tighter.
option reltol=1e-7 abstol=1e-14 vntol=1e-9

* balanced tail voltage of the oscillator core
* A failed op falls back to a short transient, from which the core would come
* out unbalanced, so the coil voltage is checked as well.
op
let balanced = v(tail_bal)
let out = balanced*1000
echo "tail_balanced_mv = $&out"
if balanced < 0.1
  echo "Error: balanced tail voltage $&balanced V out of range"
end
if balanced > 0.9
  echo "Error: balanced tail voltage $&balanced V out of range"
end
let imbalance = abs(v(bal_p) - v(bal_n))
if imbalance > 1m
  echo "Error: oscillator core not balanced, $&imbalance V across the coil"
end
set hold_balanced = "$&balanced"

* Cases 0 and 1 run the reduction on a known line of 2 uA a code, with code
* 100 lifted or lowered by 1 uA, which must read 0.5 LSB of INL and DNL. Cases
* 2 to 4 are the DAC at the balanced voltage, 0.25 V and 0.6 V.
foreach case 0 1 2 3 4
  if $case < 2
    let code_values = vector(256)
    let current = 2e-6*code_values
    let current[100] = current[100] + (1 - 2*$case)*1e-6
  else
    if $case eq 2
      alter vtail dc = $hold_balanced
    end
    if $case eq 3
      alter vtail dc = 0.25
    end
    if $case eq 4
      alter vtail dc = 0.6
    end
    dc vcode 0 255 1
    let code_values = v(code)
    let current = -i(vtail)

* a wrong decode of the code shows on the bit lines
    let decoded = v(tail0)[108] + 2*v(tail1)[108] + 4*v(tail2)[108] + 8*v(tail3)[108]
    let decoded = (decoded + 16*v(tail4)[108] + 32*v(tail5)[108] + 64*v(tail6)[108] + 128*v(tail7)[108])/v(vdda)[108]
    if abs(decoded - 108) > 0.01
      echo "Error: code 108 decoded as $&decoded"
    end
  end
  if length(current) < 256
    echo "Error: the sweep stopped short in case $case"
  end

* least-squares line, INL against it, DNL between neighbours
  let code_mean = mean(code_values)
  let current_mean = mean(current)
  let slope = mean((code_values - code_mean)*(current - current_mean))/mean((code_values - code_mean)^2)
  let offset = current_mean - slope*code_mean
  let inl = (current - offset - slope*code_values)/slope
  let dnl = (current[1,255] - current[0,254])/slope - 1
  let inl_worst = vecmax(abs(inl))
  let dnl_worst = vecmax(abs(dnl))
  let lsb = slope*1e6
  let at_108 = current[108]*1e6

  if $case < 2
    let dnl_100 = dnl[99]
    if abs(lsb - 2) > 0.01
      echo "Error: reduction self-test gave an LSB of $&lsb uA"
    end
    if abs(inl_worst - 0.5) > 0.01
      echo "Error: reduction self-test gave an INL of $&inl_worst LSB"
    end
    if abs(dnl_worst - 0.5) > 0.01
      echo "Error: reduction self-test gave a DNL of $&dnl_worst LSB"
    end
    if abs(dnl_100 - 0.5 + $case) > 0.01
      echo "Error: reduction self-test gave a DNL of $&dnl_100 LSB into code 100"
    end
  else
    if lsb < 0.5
      echo "Error: tail current does not rise with the code in case $case"
    end
  end
  if $case eq 2
    echo "lsb_ua = $&lsb"
    echo "inl_lsb = $&inl_worst"
    echo "dnl_lsb = $&dnl_worst"
    echo "code108_ua = $&at_108"
  end
  if $case eq 3
    echo "lsb_250mv_ua = $&lsb"
    echo "inl_250mv_lsb = $&inl_worst"
    echo "dnl_250mv_lsb = $&dnl_worst"
    echo "code108_250mv_ua = $&at_108"
  end
  if $case eq 4
    echo "lsb_600mv_ua = $&lsb"
    echo "inl_600mv_lsb = $&inl_worst"
    echo "dnl_600mv_lsb = $&dnl_worst"
    echo "code108_600mv_ua = $&at_108"
  end
end
.endc
.end
