* BANTOS bias current reference
.subckt bantos_bias vddh vss vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn

* PMOS pair, three unit devices each
xpdiode1 vbp vbp vddh vddh sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdiode2 vbp vbp vddh vddh sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdiode3 vbp vbp vddh vddh sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpmirror1 mirror vbp vddh vddh sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpmirror2 mirror vbp vddh vddh sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpmirror3 mirror vbp vddh vddh sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror branch cascodes
* The upper cascode at vpbias is off against the tied mirror node in power-down.
xpcasup middle vpbias mirror mirror sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Gate the lower cascode at about half of vpcas. When the clamp takes left to vss, the node above it
* then stays near 1.6 V instead of vpcas plus a threshold, about 2.2 V at -40 C.
xpcaslow left casgate middle middle sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcasfollow vnbias vpcas casgate casgate sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcassink casgate casgate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xncasl left vnbias vbn vbn sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Hold the mirror node at its tied level while vbp falls at wake-up, because the mirror's gate
* overlap would otherwise couple it down before the mirror conducts. Hold it against vddh, because
* against vpbias the bias start put about 1 pC into the tap.
xcmirror vddh mirror sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* diode branch cascodes
* The upper cascode sits at 0.75 VDDH, so that on wake-up it holds its source near 2 V while vbp is still at vddh.
xncastop vbp level upper upper sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xncasr upper vnbias right right sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS pair, 3 to 12 unit devices
xndiode1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndiode2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndiode3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnwide1 right vbn degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwide2 right vbn degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwide3 right vbn degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdegen degen vss vss sky130_fd_pr__res_high_po w=0.69 l=53

* cascode level at 0.75 VDDH
* Four matched diodes split vddh to vpbias, so the level does not depend on their current.
xlevel1 vddh vddh step1 step1 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlevel2 step1 step1 level level sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlevel3 level level step3 step3 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlevel4 step3 step3 vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclevel1 vddh level sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xclevel2 level vpbias sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* start-up sense, switched off by pdp
* The long device sits above the switch, so that it holds the switch's source at vddh in power-down
* and the switch alone takes the step to the tied level at wake-up.
* At L = 20 the source gave only 0.25 uA at ss, -40 C and 3.0 V, and no DC operating point of the
* sensor reached the running reference without the transient fallback. L = 10 gives 0.48 uA there.
xsupply supsw vpbias vddh vddh sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Hold the switch's source while the switch turns on, because the long device's channel charge
* would otherwise throw it far below vss for a few nanoseconds. The switch's body is on its source,
* so that a pdp undershoot at wake-up does not reach 1.95 V against vddh.
xcsupsw vddh supsw sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsuswitch supa pdp supsw supsw sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Absorb the channel charge of the switch when it turns on.
xcsupply vddh supa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsucas sumid vpcas supa supa sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Drop 0.75 to 2.1 V across 1.6 MOhm while running, so that the cascode never spans the whole stack.
xrsense0 sumid sensedrop1 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense1 sensedrop1 sensedrop2 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense2 sensedrop2 sensedrop3 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense3 sensedrop3 sensedrop4 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense4 sensedrop4 sensedrop5 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense5 sensedrop5 sensedrop6 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense6 sensedrop6 sensedrop7 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense7 sensedrop7 sensedrop8 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense8 sensedrop8 sensedrop9 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense9 sensedrop9 sensedrop10 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense10 sensedrop10 sensedrop11 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense11 sensedrop11 sensedrop12 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense12 sensedrop12 sensedrop13 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense13 sensedrop13 sensedrop14 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense14 sensedrop14 sensedrop15 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrsense15 sensedrop15 senseh vss sky130_fd_pr__res_high_po w=0.69 l=211
* The string sits above the lower cascode, so the cascode never limits the current and the stack
* cannot float up to vddh while the kick holds sense near one threshold. pdn_b turns the cascode off
* in power-down, where the string is tied at its top.
xsuncas senseh pdn_b sense sense sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsusense1 sense vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsusense2 sense vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsuoff sense pdn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up kick, into vbn and the diode branch
xsuinject sense sense vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Keep the kick weak, because the shorter source lifts sense faster at wake-up. With W = 0.7 and 1
* the worst device of the stress bench at ss, 3.6 V rose to 2.03 V and 2.08 V.
xsukick right sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down clamps
xclampp vbp pdp_b vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The vbn clamp is weak, so that vbn decays after the PMOS side has been clamped.
xclampn vbn pdn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down ties
xtiemirror mirror pdp vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtiesource supa pdp vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtiesense sumid pdn_b vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtieright right pdn_b vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bantos_bias
