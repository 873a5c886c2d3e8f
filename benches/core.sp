BANTOS PTAT core and amplifier, running, trim code 64
.include ../cells/bantos_core_amp.spice
.include ../cells/bantos_ptat.spice

* supply
vvddh vddh 0 {vdd}

* protection taps, each through the divider's Thevenin resistance
vnbias_tap vnbias_src 0 {0.5*vdd}
rnbias vnbias_src vnbias 450k
vpbias_tap vpbias_src 0 {0.5*vdd}
rpbias vpbias_src vpbias 462k
vpcas_tap vpcas_src 0 {0.33*vdd}
rpcas vpcas_src vpcas 400k
vpcas2_tap vpcas2_src 0 {0.17*vdd}
rpcas2 vpcas2_src vpcas2 250k

* power-down lines at their running levels, through 10 kOhm
vpdn pdn_src 0 0
rpdn pdn_src pdn 10k
vpdn_b pdn_b_src 0 {0.5*vdd}
rpdn_b pdn_b_src pdn_b 10k
vpdp pdp_src 0 {0.5*vdd}
rpdp pdp_src pdp 10k
vpdp_b pdp_b_src 0 {vdd}
rpdp_b pdp_b_src pdp_b 10k

* bias lines, 3 uA into three unit diodes each, as in the bias cell
ibp vbp 0 3u
xpdiode1 vbp vbp vddh vddh sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdiode2 vbp vbp vddh vddh sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdiode3 vbp vbp vddh vddh sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibn vddh vbn 3u
xndiode1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndiode2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndiode3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core, wired as in the sensor
xamp vddh 0 vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn vb va vg bantos_core_amp
xptat vddh 0 vnbias vpbias vpcas vpcas2 pdn pdn_b pdp pdp_b vg va vb vptat bantos_ptat

* R2 at trim code 64: 50 units in series and 6 in parallel, from the same unit as the trim cell.
* The chain's seven closed switches add about 0.2 kOhm to its 1.3 MOhm and are left out.
.subckt r2_ten top bottom
xr0 top n1 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr1 n1 n2 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr2 n2 n3 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr3 n3 n4 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr4 n4 n5 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr5 n5 n6 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr6 n6 n7 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr7 n7 n8 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr8 n8 n9 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr9 n9 bottom 0 sky130_fd_pr__res_high_po w=2.85 l=38
.ends r2_ten
xr2_0 vptat r2_1 r2_ten
xr2_1 r2_1 r2_2 r2_ten
xr2_2 r2_2 r2_3 r2_ten
xr2_3 r2_3 r2_4 r2_ten
xr2_4 r2_4 r2_5 r2_ten
xr2_p0 r2_5 0 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr2_p1 r2_5 0 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr2_p2 r2_5 0 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr2_p3 r2_5 0 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr2_p4 r2_5 0 0 sky130_fd_pr__res_high_po w=2.85 l=38
xr2_p5 r2_5 0 0 sky130_fd_pr__res_high_po w=2.85 l=38

.control
set num_threads=1
save vptat va vb vg
op

* output and the loop's residual input difference
let vptat_v = v(vptat)
let core_offset_mv = (v(va) - v(vb))*1e3
let vg_v = v(vg)
print vptat_v core_offset_mv vg_v
.endc
.end
