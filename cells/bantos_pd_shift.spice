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

* sequencing, about 0.7 us each way
* Clamps act before ties on entry and ties release before clamps on wake-up, so that no branch still
* carrying current is tied into a tap. Each delay is an inverter with a resistor in one leg, so that
* no logic stack leaves a floating series node.
* Split each delay capacitor between vss and vddh, so that the node follows the ramp at half of VDDH
* and draws no charge from vnbias.

* clamp delay, fast entry and slow release
xpclampdly clampsrc pwrdn vnbias vnbias sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrclampdly1 clampsrc clampdly1 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly2 clampdly1 clampdly2 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly3 clampdly2 clampdly3 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly4 clampdly3 clampdly4 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly5 clampdly4 clampdly5 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly6 clampdly5 clampdly6 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly7 clampdly6 clampdly7 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly8 clampdly7 clampdly8 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly9 clampdly8 clampdly9 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly10 clampdly9 clampdly10 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly11 clampdly10 clampdly11 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly12 clampdly11 clampdly12 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly13 clampdly12 clampdly13 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly14 clampdly13 clampdly14 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly15 clampdly14 clampdly15 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrclampdly16 clampdly15 clampslow vss sky130_fd_pr__res_high_po w=0.69 l=211
* Discharge over about 50 ns. A faster edge couples through the long inverter below and
* takes clamp about 0.2 V under vss.
xnclampdly clampslow pwrdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcclamplow clampslow vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcclamphigh vddh clampslow sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
* Long devices keep the crossover current of the slow edge small, because it comes from vnbias.
xpclampin clamp clampslow vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnclampin clamp clampslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpclampb clampb clamp vnbias vnbias sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnclampb clampb clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpclampout clampk clampb vnbias vnbias sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnclampout clampk clampb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tie delay, slow entry and fast release
xptiedly tieslow pwrdn vnbias vnbias sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtiedly1 tieslow tiedly1 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly2 tiedly1 tiedly2 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly3 tiedly2 tiedly3 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly4 tiedly3 tiedly4 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly5 tiedly4 tiedly5 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly6 tiedly5 tiedly6 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly7 tiedly6 tiedly7 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly8 tiedly7 tiedly8 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly9 tiedly8 tiedly9 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly10 tiedly9 tiedly10 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly11 tiedly10 tiedly11 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly12 tiedly11 tiedly12 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly13 tiedly12 tiedly13 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly14 tiedly13 tiedly14 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly15 tiedly14 tiedly15 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly16 tiedly15 tiesink vss sky130_fd_pr__res_high_po w=0.69 l=211
xntiedly tiesink pwrdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctielow tieslow vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xctiehigh vddh tieslow sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xptiein tie tieslow vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xntiein tie tieslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptieb tieb tie vnbias vnbias sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntieb tieb tie vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptieout tiek tieb vnbias vnbias sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntieout tiek tieb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS domain drivers
* pdn_b falls over about 0.1 us, so that the gates it turns off do not throw the nodes they tie.
xppdn pdn clampb vnbias vnbias sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpdn pdn clampb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppdnb pdn_b tiek vnbias vnbias sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpdnb pdn_b tiek vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* transfer gate level, three quarters of the way from vpbias to vddh
* Four matched diodes split vddh to vpbias, so the level does not depend on their current. The
* capacitors hold the level at 0.875 VDDH against the rails, not against a tap.
xlevel1 vddh vddh gate gate sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlevel2 gate gate level2 level2 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlevel3 level2 level2 level3 level3 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlevel4 level3 level3 vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcgatehigh vddh gate sky130_fd_pr__cap_mim_m3_1 w=29.58 l=29.58
xcgatelow gate vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* floor replica, one threshold below vpbias
xreplica floor floor vpbias vpbias sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1 floor floor sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcfloor floor vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xsink2 sink sink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tie latch, pdp
* Bleed each transfer source to vpbias with a few nA from a device gated at 0.625 VDDH. A released
* stack otherwise floats up to the transfer gate level, and its floor device's gate past 1.95 V.
* The inputs of each latch share a foot diode. While a latch flips, the floor device carries the
* current of the opposite latch device with its source still near 2.1 V, and the foot keeps its
* drain a threshold above vss.
xlatchtp tiehp tiehr vddh vddh sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdtp tiehp tiehr vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtranstp tiehp gate tiefp tiefp sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloortp tiecp floor tiefp tiefp sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedtp tiefp level3 vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcastp tiecp vnbias tieip tieip sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xintp tieip tieb tiefoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtietp tieip tieb vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

xfoottie tiefoot tiefoot vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Lift the running side with the supply, so that the tie latch powers up with the ties released and the
* bias start-up is not held off until VDDH reaches about 3 V.
xpresettie vddh tiehr sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlatchtr tiehr tiehp vddh vddh sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdtr tiehr tiehp vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtranstr tiehr gate tiefr tiefr sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloortr tiecr floor tiefr tiefr sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedtr tiefr level3 vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcastr tiecr vnbias tieir tieir sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xintr tieir tiek tiefoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtietr tieir tiek vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamp latch, pdp_b
xlatchcp clamphp clamphr vddh vddh sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdcp clamphp clamphr vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtranscp clamphp gate clampfp clampfp sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloorcp clampcp floor clampfp clampfp sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedcp clampfp level3 vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascp clampcp vnbias clampip clampip sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xincp clampip clampb clampfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtiecp clampip clampb vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

xfootclamp clampfoot clampfoot vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

xlatchcr clamphr clamphp vddh vddh sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdcr clamphr clamphp vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtranscr clamphr gate clampfr clampfr sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloorcr clampcr floor clampfr clampfr sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedcr clampfr level3 vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascr clampcr vnbias clampir clampir sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xincr clampir clampk clampfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtiecr clampir clampk vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS domain drivers
xppdp pdp tiehr vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpdp pdp tiehr vpbias vpbias sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppdpb pdp_b clamphp vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpdpb pdp_b clamphp vpbias vpbias sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bantos_pd_shift
