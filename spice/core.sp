* Lecuro analog core: every leaf cell wired as in the block diagram
* Each net between cells carries {cwire} to ground, as the local nets inside the cells do.

.subckt lecuro_core ref clk_out fb en bias_fast search ratio1 ratio0
+ code5 code4 code3 code2 code1 code0 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop
+ zero trim5 trim4 trim3 trim2 trim1 trim0 fine_hi fine_lo duty_hi vdd vss

* bias and coarse current
xbias en bias_fast vbp vbn vdd vss bias
xcdac code5 code4 code3 code2 code1 code0 vbp ictl itail vdd vss cdac

* reference path and mixer
xrefbuf ref a vdd vss refbuf
xmixer a fb x xr vdd vss mixer
xfilter x xr vfilt vrep vdd vss filter

* fine amplifier and window
xfineamp vfilt vrep search itail ictl wa wb vdd vss fineamp
xwincmp wa wb ref fine_hi fine_lo vdd vss wincmp

* oscillator and feedback divider
xring ictl en out1 out2 out3 vdd vss ring
xtspc2 out1 half vdd vss tspc2
xcounter half ratio1 ratio0 fb vdd vss counter

* output path and duty detector
xdcc out2 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 trimmed vdd vss dcc
xdriver trimmed clk_out vdd vss driver
xdutydet clk_out ref chop zero trim5 trim4 trim3 trim2 trim1 trim0 duty_hi vdd vss dutydet

* wire loads
cw_vbp vbp vss {cwire}
cw_vbn vbn vss {cwire}
cw_ictl ictl vss {cwire}
cw_itail itail vss {cwire}
cw_a a vss {cwire}
cw_x x vss {cwire}
cw_xr xr vss {cwire}
cw_vfilt vfilt vss {cwire}
cw_vrep vrep vss {cwire}
cw_wa wa vss {cwire}
cw_wb wb vss {cwire}
cw_out1 out1 vss {cwire}
cw_out2 out2 vss {cwire}
cw_out3 out3 vss {cwire}
cw_half half vss {cwire}
cw_trimmed trimmed vss {cwire}
.ends lecuro_core
