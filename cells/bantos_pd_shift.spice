* BANTOS power-down level shifter
.subckt bantos_pd_shift vddh vddl vss vnbias vpbias pd pdn pdn_b pdp pdp_b

* pd input
* The pin is filtered to about 20 ns, so that fast pin edges do not kick the inverter nodes past the rails.
xrpd pd pdslow vss sky130_fd_pr__res_high_po w=0.69 l=211
xcpd pdslow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpin pdb pdslow vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnin pdb pdslow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* force power-down while vddl is low
* The long vddl device moves the release point up to about 0.65 to 0.9 V of vddl.
xpgood pwrdn vddl vnbias vnbias sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsel pwrdn pdb vnbias vnbias sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsel pwrdn pdb nand vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngood nand vddl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS domain drivers
xprun run pwrdn vnbias vnbias sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrun run pwrdn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xppdn pdn run vnbias vnbias sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpdn pdn run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppdnb pdn_b pdn vnbias vnbias sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpdnb pdn_b pdn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transfer gate level, three quarters of the way from vpbias to vddh
* Four matched diodes split vddh to vpbias, so the level does not depend on their current.
xlevel1 vddh vddh gate gate sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlevel2 gate gate level2 level2 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlevel3 level2 level2 level3 level3 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlevel4 level3 level3 vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcgate1 vddh gate sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcgate2 gate vpbias sky130_fd_pr__cap_mim_m3_1 w=19.36 l=19.36

* floor replica, one threshold below vpbias
xreplica floor floor vpbias vpbias sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1 floor floor sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcfloor floor vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xsink2 sink sink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch, high side in power-down
* Each pull path reaches the latch through an NMOS gated at 0.875 VDDH and a PMOS floor gated from the
* replica, so that no PMOS gated below vpbias ever sees the high latch node.
xlatchp hp hr vddh vddh sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdp hp hr vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtransp hp gate floorp floorp sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfloorp casp floor floorp floorp sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasp casp vnbias inp inp sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp inp pdn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtiep inp pdn_b vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch, high side while running
xlatchr hr hp vddh vddh sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdr hr hp vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtransr hr gate floorr floorr sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfloorr casr floor floorr floorr sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasr casr vnbias inr inr sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinr inr pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtier inr pdn vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS domain drivers
xppdp pdp hr vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpdp pdp hr vpbias vpbias sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppdpb pdp_b hp vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpdpb pdp_b hp vpbias vpbias sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bantos_pd_shift
