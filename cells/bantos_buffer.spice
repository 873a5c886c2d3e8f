* BANTOS output buffer
.subckt bantos_buffer vddh vss vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn inp inm fb vout

* Mirror locally from 4 uA taken on vbn, and leave vbp unused. The 1 uA line of vbp
* would need about 15 us to swing the 13 pF of a 50 uA mirror at L = 4 on wake-up.
xref refcas vbn refpd vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Open the reference with pdn_b at the power-down edge, ahead of the vbn and mirror
* clamps.
xrefrun refpd pdn_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefcas refhigh vnbias refcas refcas sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Split the refcas capacitor between vss and refhigh, so that refcas follows refhigh down on
* wake-up and their difference stays under 1.95 V.
xsteadyref refcas vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfollowref refhigh refcas sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Tie refcas and refpd in power-down. With the reference open below it, leakage through the
* cascode lifts refcas to near vddh at 125 C, and the switch edge alone takes refpd under vss.
xtieref refcas pdn_b vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtierefpd refpd pdn_b vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Gate a second cascode at vddh. The mirror line starts at vddh on wake-up while the
* first cascode already sits one threshold below vnbias.
xrefcasdd mirrorp vddh refhigh refhigh sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode mirrorp mirrorp vddh vddh sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, 10 uA, 2.5 diodes
xtail tail mirrorp vddh vddh sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Gate the tail cascode at pdp, vpbias while running, so that the tail stops with
* the pdp edge that ties the pair, not microseconds later with the mirror clamp.
xtailcas pair pdp tail tail sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Hold the tail against vpbias, not vddh. Against vddh it follows a ramp in power-down to
* near vddh, and on wake-up that charge lifts the pair and its drains past 1.95 V.
xsteadytail vpbias tail sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* input pair in its own n-well, 80 um2 each
xinp drain_inp inp pair pair sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinm drain_inm inm pair pair sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Gate the pair cascodes at casgate, a slow copy of pdn that is vss while running. They
* hold the pair drains a threshold above the load lines, which start from their
* clamps, and they open the tied pair from the clamped lines in power-down.
xinpcas miller casgate drain_inp drain_inp sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinmcas mirror casgate drain_inm drain_inm sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load, current density of the pull-down
xload mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadout miller mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down, 40 uA, 8 loads
xdown down miller vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdowncas vout vnbias down down sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteadydown down vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* pull-up, 40 uA, 10 diodes
xup1 up upgate vddh vddh sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xup2 up upgate vddh vddh sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Feed the pull-up gate through about 0.1 us of RC. On wake-up the first stage must lift
* the Miller node from its clamp before the pull-up runs, otherwise vout overshoots and
* the swing of the pair drives inp through its source resistance.
xdelay mirrorp upgate vss sky130_fd_pr__res_high_po w=1.41 l=216
xdelaycap vddh upgate sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* Gate the pull-up cascode at vpbias, not vpcas. At vpcas the untied node up falls to
* about 1.5 V in power-down at 125 C, and a tie on up would empty the 10 pF load into
* the tap. The output still reaches 2.45 V at ss, 125 C, 3.0 V.
xupcas vout vpbias up up sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsteadyup vddh up sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Limit up to one threshold above vout. At ss, -40 C the cascode holds up near 3.1 V, and
* vout starts about 1 V under its running level when the pull-up starts after wake-up.
xuplimit vout vout up up sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation, 3.5 pF and 10 kOhm
xcomp vout comp sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xzero comp miller vss sky130_fd_pr__res_high_po w=1.41 l=45

* feedback divider, upper half, 6 units of 50 kOhm
xrt1 vout top1 vss sky130_fd_pr__res_high_po w=1.41 l=216
xrt2 top1 top2 vss sky130_fd_pr__res_high_po w=1.41 l=216
xrt3 top2 top3 vss sky130_fd_pr__res_high_po w=1.41 l=216
xrt4 top3 top4 vss sky130_fd_pr__res_high_po w=1.41 l=216
xrt5 top4 top5 vss sky130_fd_pr__res_high_po w=1.41 l=216
xrt6 top5 fb vss sky130_fd_pr__res_high_po w=1.41 l=216

* Match the input capacitance. The 340 fF cover about 175 fF of the pair plus the
* spread capacitance of the lower resistors.
xcf vout fb sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* feedback divider, lower half
xrb1 fb bot1 vss sky130_fd_pr__res_high_po w=1.41 l=216
xrb2 bot1 bot2 vss sky130_fd_pr__res_high_po w=1.41 l=216
xrb3 bot2 bot3 vss sky130_fd_pr__res_high_po w=1.41 l=216
xrb4 bot3 bot4 vss sky130_fd_pr__res_high_po w=1.41 l=216
xrb5 bot4 bot5 vss sky130_fd_pr__res_high_po w=1.41 l=216
xrb6 bot5 bottom vss sky130_fd_pr__res_high_po w=1.41 l=216

* Protect the divider switch. The open divider passes vout, up to 2.4 V, to its bottom.
xopencas bottom vnbias bottom_low bottom_low sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xopen bottom_low pdn_b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Hold vout one threshold below vpbias from vddh in power-down and on power-up. The
* load charges from vddh, not from the tap. The cascode is gated half way from vpbias to
* vddh, so that hold stays within 1.95 V of vout when start-up pulls vout low.
* Four diodes keep the chain current at leakage level, so it does not lift vpbias.
xholdlevel1 vddh vddh holdhigh holdhigh sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdlevel2 holdhigh holdhigh holdgate holdgate sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdlevel3 holdgate holdgate holdlow holdlow sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdlevel4 holdlow holdlow vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcholdhigh vddh holdgate sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcholdlow holdgate vpbias sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xholdcas vddh holdgate hold hold sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xhold hold vpbias vout vout sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Miller node limit, one threshold above vss
xlimit vss vss miller miller sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate clamps
xclampmirrorp mirrorp pdp_b vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampmiller miller pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampmirror mirror pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tie the pair and its drains to vpbias. Drain ties at vnbias would join the two taps through
* the conducting input pair, so that any edge on one tap pulls the other. The nodes tail, up, down
* and bottom_low get no tie: their own cascodes hold each within a threshold
* of the cascode gate, nearer the running level, so no charge is thrown into a tap.
* Their capacitors (xsteady) keep wake-up edges from coupling them past 1.95 V.
xtiepair pair pdp vpbias vpbias sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtieinp drain_inp tiegate vpbias vpbias sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtieinm drain_inm tiegate vpbias vpbias sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pair cascode gate, vnbias in power-down
* At the power-down edge the cascodes close within about 0.2 us, after pdp has stopped the tail.
* At wake-up they open through 2 MOhm over about 1 us, after pdp has released the pair tie,
* because the pair would otherwise empty vpbias into the clamped loads.
xcasgaterun casgate pdn_b vnbias vnbias sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasgateon casgatepull pdn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcasgateslow0 casgatepull casgateslow1 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow1 casgateslow1 casgateslow2 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow2 casgateslow2 casgateslow3 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow3 casgateslow3 casgateslow4 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow4 casgateslow4 casgateslow5 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow5 casgateslow5 casgateslow6 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow6 casgateslow6 casgateslow7 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow7 casgateslow7 casgateslow8 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow8 casgateslow8 casgateslow9 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow9 casgateslow9 casgateslow10 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow10 casgateslow10 casgateslow11 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow11 casgateslow11 casgateslow12 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow12 casgateslow12 casgateslow13 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow13 casgateslow13 casgateslow14 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow14 casgateslow14 casgateslow15 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow15 casgateslow15 casgateslow16 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow16 casgateslow16 casgateslow17 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow17 casgateslow17 casgateslow18 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow18 casgateslow18 casgateslow19 vss sky130_fd_pr__res_high_po w=0.69 l=211
xcasgateslow19 casgateslow19 casgate vss sky130_fd_pr__res_high_po w=0.69 l=211
* Hold casgate near vss through the clamp edge, where the cascodes' overlap would take it about
* 0.15 V under vss while it hangs on 2 MOhm.
xcasgatehold casgate vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* drain tie gate, the inverse of casgate
xtiegatep tiegate casgate vnbias vnbias sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtiegaten tiegate casgate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Keep the pull-down off and the load lines at vss until the cascodes open.
xwaitmiller miller casgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwaitmirror mirror casgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bantos_buffer
