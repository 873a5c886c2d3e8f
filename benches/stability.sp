BANTOS loop stability
.include ../cells/bantos.spice

* supplies, running, trim code 64
vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd_drive 0 0
rpd pd_drive pd 1k
vt6 trim6_drive 0 {vddl}
rt6 trim6_drive trim6 1k
vt5 trim5_drive 0 0
rt5 trim5_drive trim5 1k
vt4 trim4_drive 0 0
rt4 trim4_drive trim4 1k
vt3 trim3_drive 0 0
rt3 trim3_drive trim3 1k
vt2 trim2_drive 0 0
rt2 trim2_drive trim2 1k
vt1 trim1_drive 0 0
rt1 trim1_drive trim1 1k
vt0 trim0_drive 0 0
rt0 trim0_drive trim0 1k

* the sensor wired as in cell bantos, with a probe in each loop
xdivider vddh 0 vnbias vpbias vpcas vpcas2 boost bantos_divider
xpd vddh vddl 0 vnbias vpbias pd pdn pdn_b pdp pdp_b boost bantos_pd_shift
xbias vddh 0 vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn bantos_bias
xamp vddh 0 vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn vb va vg_amp bantos_core_amp
xptat vddh 0 vnbias vpbias vpcas vpcas2 pdn pdn_b pdp pdp_b vg va vb vptat bantos_ptat
xtrim vnbias 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vptat bantos_trim
xbuffer vddh 0 vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn vptat inm fb vout bantos_buffer

* wire loads as in cell bantos
xwires 0 vnbias vpbias vpcas vpcas2 pdn pdn_b pdp pdp_b vbp vbn vptat vout bantos_wires

* Tian probes: the voltage source points from the loop's input node to its driver
vprobe_core vg vg_amp dc 0 ac 0
iprobe_core 0 vg dc 0 ac 0
vprobe_buffer inm fb dc 0 ac 0
iprobe_buffer 0 inm dc 0 ac 0

* ADC load
rload vout vout_load 2k
cload vout_load 0 10p

.control
set num_threads=1
save v(vg) i(vprobe_core) v(inm) i(vprobe_buffer)

* core loop, voltage then current injection
alter @vprobe_core[acmag] = 1
ac dec 40 1 1g
write stability.raw
set appendwrite
alter @vprobe_core[acmag] = 0
alter @iprobe_core[acmag] = 1
ac dec 40 1 1g
write stability.raw

* buffer loop, voltage then current injection
alter @iprobe_core[acmag] = 0
alter @vprobe_buffer[acmag] = 1
ac dec 40 1 1g
write stability.raw
alter @vprobe_buffer[acmag] = 0
alter @iprobe_buffer[acmag] = 1
ac dec 40 1 1g
write stability.raw
.endc
.end
