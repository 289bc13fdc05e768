ring: frequency against code through bias and cdac, fine share x = 0 and x = 1
* Two copies of the chain run side by side. In chain 1 itail joins ictl (x = 1),
* in chain 0 it goes into a diode at about the ictl voltage (x = 0).
* The rings start from their stop state when run rises.

.param code=0
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies, one per cell
vbias vdd_bias 0 {vdd}
vcdac0 vdd_cdac0 0 {vdd}
vcdac1 vdd_cdac1 0 {vdd}
vring0 vdd_ring0 0 {vdd}
vring1 vdd_ring1 0 {vdd}
vload vdd_load 0 {vdd}
ven en 0 {vdd}
vstart run 0 pwl 0 0 20p 0 50p {vdd}
vfast fast 0 0

* code bits
vc5 code5 0 {vdd*b5}
vc4 code4 0 {vdd*b4}
vc3 code3 0 {vdd*b3}
vc2 code2 0 {vdd*b2}
vc1 code1 0 {vdd*b1}
vc0 code0 0 {vdd*b0}

* chain 0: x = 0
xbias0 en fast vbp0 vbn0 vdd_bias 0 bias
xcdac0 code5 code4 code3 code2 code1 code0 vbp0 coarse0 tail0 vdd_cdac0 0 cdac
vsense0 coarse0 ictl0 0
vtail0 tail0 dump0 0
ndump0 dump0 dump0 dumpmid0 0 nmos_slvt l=20n nfin=8
ndump1 dumpmid0 dump0 0 0 nmos_slvt l=20n nfin=8
xring0 ictl0 run out1_0 out2_0 out3_0 vdd_ring0 0 ring

* chain 1: x = 1
xbias1 en fast vbp1 vbn1 vdd_bias 0 bias
xcdac1 code5 code4 code3 code2 code1 code0 vbp1 coarse1 tail1 vdd_cdac1 0 cdac
vsense1 coarse1 ictl1 0
vtail1 tail1 ictl1 0
xring1 ictl1 run out1_1 out2_1 out3_1 vdd_ring1 0 ring

* next stages: tspc2 clock input on out1, dcc input on out2, the same on out3
xl10 out1_0 y10 vdd_load 0 tspcload
xl20 out2_0 y20 vdd_load 0 dccload
xl30 out3_0 y30 vdd_load 0 dccload
xl11 out1_1 y11 vdd_load 0 tspcload
xl21 out2_1 y21 vdd_load 0 dccload
xl31 out3_1 y31 vdd_load 0 dccload
.subckt tspcload a y vdd vss
n1 y a vss vss nmos_lvt l=20n nfin=4
n2 y a vdd vdd pmos_lvt l=20n nfin=4
n3 z a vss vss nmos_lvt l=20n nfin=2
n4 z a vdd vdd pmos_lvt l=20n nfin=2
.ends
.subckt dccload a y vdd vss
n1 y a vss vss nmos_lvt l=20n nfin=6
n2 y a vdd vdd pmos_lvt l=20n nfin=8
.ends

* bias start points
.nodeset v(xbias0.pgate)=0.35 v(xbias0.ngate)=0.3 v(xbias1.pgate)=0.35 v(xbias1.ngate)=0.3
.options method=trap
.control
set codes = ( 0 8 16 24 32 40 48 56 63 )
foreach c $codes
  alterparam code = $c
  reset
  tran 0.5p 3.6n
  meas tran t0a when v(out1_0)=0.35 rise=3
  meas tran t0b when v(out1_0)=0.35 rise=11
  meas tran t1a when v(out1_1)=0.35 rise=3
  meas tran t1b when v(out1_1)=0.35 rise=11
  meas tran h0 when v(out1_0)=0.35 fall=3
  meas tran h1 when v(out1_1)=0.35 fall=3
  meas tran u0a when v(out2_0)=0.35 rise=3
  meas tran u0b when v(out2_0)=0.35 fall=3
  meas tran u0c when v(out2_0)=0.35 rise=4
  meas tran i0 avg i(vsense0) from=t0a to=t0b
  meas tran i1 avg i(vsense1) from=t1a to=t1b
  meas tran it0 avg i(vtail0) from=t0a to=t0b
  meas tran v0 avg v(ictl0) from=t0a to=t0b
  meas tran v1 avg v(ictl1) from=t1a to=t1b
  meas tran it1 avg i(vtail1) from=t1a to=t1b
  meas tran ir0 avg i(vring0) from=t0a to=t0b
  meas tran ir1 avg i(vring1) from=t1a to=t1b
  meas tran ic0 avg i(vcdac0) from=t0a to=t0b
  meas tran ib avg i(vbias) from=t0a to=t0b
  let f0 = 8e-9/(t0b-t0a)
  let f1 = 8e-9/(t1b-t1a)
  let duty1 = 100*(h0-t0a)*8/(t0b-t0a)
  let duty1 = duty1 - 100*floor(duty1/100)
  let duty2 = 100*(u0b-u0a)/(u0c-u0a)
  let duty2 = duty2 - 100*floor(duty2/100)
  echo "f_x0_code$c = $&f0"
  echo "f_x1_code$c = $&f1"
  echo "ictl_x0_ua_code$c = $&i0"
  let ictl1 = i1 + it1
  let dfdi = (f1 - f0)/(ictl1 - i0)/1e3
  let ibias = ib/2
  echo "ictl_x1_ua_code$c = $&ictl1"
  echo "dfdi_ghz_per_ma_code$c = $&dfdi"
  echo "itail_ua_code$c = $&it0"
  echo "vctl_x0_code$c = $&v0"
  echo "vctl_x1_code$c = $&v1"
  echo "duty_out1_x0_code$c = $&duty1"
  echo "duty_out2_x0_code$c = $&duty2"
  echo "iring_x0_code$c = $&ir0"
  echo "iring_x1_code$c = $&ir1"
  echo "icdac_code$c = $&ic0"
  echo "ibias_code$c = $&ibias"
end
.endc
.end
