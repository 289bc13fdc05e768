* Lecuro ring and dividers as one behavioural block, for the loop's settling runs
* The ring's input is the ring cell itself with en low, so the cdac and fineamp drive its own input
* diode and mirror gates. The counting is behavioural, and the counter's output stage is a refbuf,
* its replica. The bench loads lecuro_ring with pre_osdi and sets the ring_* params from its fit, and
* tells the block where the reference edges fall, so that it can hold the time step short there.

.subckt lecuro_ring_divider ictl fb vdd vss params: phase0=0 edge_step=2.4e-12 ref_first=0 ref_high=1.8e-9

* input load and current sense
vsense ictl load 0
xload load vss out1 out2 out3 vdd vss ring
bsense sense vss v = i(vsense) * 1e4

* frequency, phase and divided clock
Nring sense fbd phase fout vss lecuro_ring_fit
rdrive fbd stage 200
xstage stage fb vdd vss refbuf
cw_stage stage vss {cwire}

.model lecuro_ring_fit lecuro_ring vdd={vdd} divide=32 phase0={phase0} sharp=20 scale=1e4
+ edge_step={edge_step} ref_first={ref_first} ref_high={ref_high}
+ ring_0={ring_0} ring_1={ring_1} ring_2={ring_2} ring_3={ring_3} ring_imin={ring_imin} ring_imax={ring_imax}
.ends lecuro_ring_divider
