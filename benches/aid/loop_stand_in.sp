* lecuro loop on a behavioural oscillator and divider, a design aid only
* The ring and both dividers are replaced by a phase integrator fitted to the ring bench, so the
* detector, filter, fine amplifier, cdac and bias run as transistors with no 8 GHz node. This
* stand-in is never part of the IP: the loop bench runs the whole transistor loop.
* The 2 ps step is needed: at 4 ps and above the 200 ohm reference node stops the run.

.param fcenter=7.394e9 icenter=123.4u kring=44.2e9/1m ratio=32 code=44
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param delay0=1.22n

vdd vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
vsearch search 0 0
vc5 code5 0 {vdd*b5}
vc4 code4 0 {vdd*b4}
vc3 code3 0 {vdd*b3}
vc2 code2 0 {vdd*b2}
vc1 code1 0 {vdd*b1}
vc0 code0 0 {vdd*b0}

* reference: 45 % duty, 40 ps edges, 200 ohm
vrefsrc refsrc 0 pulse(0 {vdd} 0 40p 40p 1.76n 4n)
rref refsrc ref 200

xbias en fast vbp vbn vdd 0 bias
xcdac code5 code4 code3 code2 code1 code0 vbp ictl itail vdd 0 cdac
xrefbuf ref a vdd 0 refbuf
xmixer a fb x xr vdd 0 mixer
xfilter x xr vfilt vrep vdd 0 filter
xfineamp vfilt vrep search itail ictl wa wb vdd 0 fineamp
xwincmp wa wb ref fine_hi fine_lo vdd 0 wincmp

* ring input stand-in: the ring's own input diode, with the current sensed
vsense ictl ictl_in 0
ndiode1 ictl_in ictl_in diode_mid 0 nmos_slvt l=20n nfin=64
ndiode2 diode_mid ictl_in 0 0 nmos_slvt l=20n nfin=64

* phase of fb in cycles, started so that fb lags quadrature by delay0 - 1 ns
bphase 0 theta i={(fcenter + kring*(i(vsense) - icenter))/ratio}
ctheta theta 0 1
.ic v(theta)={-delay0/4n}
bfb fbraw 0 v={vdd/2*(1 + tanh(30*sin(2*3.14159265*v(theta))))}
xoutstage fbraw fb vdd 0 refbuf

.ic v(vfilt)=0.08 v(vrep)=0.08
.options method=trap
.tran 2p 200n 0 2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata aid.data v(ref) v(fb) v(vfilt) v(vrep) v(ictl) i(vsense) v(theta)
.endc
.end
