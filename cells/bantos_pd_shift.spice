* BANTOS power-down level shifter
.subckt bantos_pd_shift vddh vddl vss vnbias vpbias pd pdn pdn_b pdp pdp_b boost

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

* sequencing, about 0.7 us on wake-up and 3 to 5 us on entry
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
* Raise clampk over a few ns, which keeps its kick into the drain of the latch input it gates small.
xpclampout clampk clampb vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnclampout clampk clampb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tie delay, slow entry and fast release
* Charge tieslow through a long device, so that the release draws its charge from vnbias over about
* 0.5 us, while the boosted followers can carry it.
xptiedly tieslow pwrdn vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
xrtiedly16 tiedly15 tiedly16 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly17 tiedly16 tiedly17 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly18 tiedly17 tiedly18 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly19 tiedly18 tiedly19 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly20 tiedly19 tiedly20 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly21 tiedly20 tiedly21 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly22 tiedly21 tiedly22 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly23 tiedly22 tiedly23 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly24 tiedly23 tiedly24 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly25 tiedly24 tiedly25 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly26 tiedly25 tiedly26 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly27 tiedly26 tiedly27 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly28 tiedly27 tiedly28 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly29 tiedly28 tiedly29 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly30 tiedly29 tiedly30 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly31 tiedly30 tiedly31 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly32 tiedly31 tiedly32 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly33 tiedly32 tiedly33 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly34 tiedly33 tiedly34 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly35 tiedly34 tiedly35 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly36 tiedly35 tiedly36 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly37 tiedly36 tiedly37 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly38 tiedly37 tiedly38 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly39 tiedly38 tiedly39 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly40 tiedly39 tiedly40 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly41 tiedly40 tiedly41 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly42 tiedly41 tiedly42 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly43 tiedly42 tiedly43 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly44 tiedly43 tiedly44 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly45 tiedly44 tiedly45 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly46 tiedly45 tiedly46 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly47 tiedly46 tiedly47 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly48 tiedly47 tiedly48 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly49 tiedly48 tiedly49 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly50 tiedly49 tiedly50 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly51 tiedly50 tiedly51 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly52 tiedly51 tiedly52 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly53 tiedly52 tiedly53 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly54 tiedly53 tiedly54 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly55 tiedly54 tiedly55 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly56 tiedly55 tiedly56 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly57 tiedly56 tiedly57 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly58 tiedly57 tiedly58 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly59 tiedly58 tiedly59 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly60 tiedly59 tiedly60 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly61 tiedly60 tiedly61 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly62 tiedly61 tiedly62 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly63 tiedly62 tiedly63 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrtiedly64 tiedly63 tiesink vss sky130_fd_pr__res_high_po w=0.69 l=211
xntiedly tiesink pwrdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctielow tieslow vss sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59
xctiehigh vddh tieslow sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59
xptiein tie tieslow vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xntiein tie tieslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptieb tieb tie vnbias vnbias sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntieb tieb tie vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptieout tiek tieb vnbias vnbias sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntieout tiek tieb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap follower boost, fast on and slow off
* clampsrc rises at once on wake-up, so the divider's boost is on before the tie inverter flips. On
* entry boostoff charges only after tieslow has fallen, and boost drops about 1.5 us after the ties.
xpboostdly boostsrc tieslow vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrboostdly1 boostsrc boostdly1 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly2 boostdly1 boostdly2 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly3 boostdly2 boostdly3 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly4 boostdly3 boostdly4 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly5 boostdly4 boostdly5 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly6 boostdly5 boostdly6 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly7 boostdly6 boostdly7 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly8 boostdly7 boostdly8 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly9 boostdly8 boostdly9 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly10 boostdly9 boostdly10 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly11 boostdly10 boostdly11 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly12 boostdly11 boostdly12 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly13 boostdly12 boostdly13 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly14 boostdly13 boostdly14 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly15 boostdly14 boostdly15 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly16 boostdly15 boostdly16 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly17 boostdly16 boostdly17 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly18 boostdly17 boostdly18 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly19 boostdly18 boostdly19 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly20 boostdly19 boostdly20 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly21 boostdly20 boostdly21 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly22 boostdly21 boostdly22 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly23 boostdly22 boostdly23 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly24 boostdly23 boostdly24 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly25 boostdly24 boostdly25 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly26 boostdly25 boostdly26 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly27 boostdly26 boostdly27 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly28 boostdly27 boostdly28 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly29 boostdly28 boostdly29 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly30 boostdly29 boostdly30 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly31 boostdly30 boostdly31 vss sky130_fd_pr__res_high_po w=0.69 l=211
xrboostdly32 boostdly31 boostoff vss sky130_fd_pr__res_high_po w=0.69 l=211
xnboostdly boostoff clampsrc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcboostlow boostoff vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcboosthigh vddh boostoff sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpboost boost boostoff vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnboost boost boostoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS domain drivers
* pdn rises in about 20 ns and pdn_b falls in about 30 ns, both through long devices. A faster pdn
* rise overshoots past vnbias and takes the core amplifier's clamped nodes under vss, and a faster
* pdn_b fall takes pdn_b itself under vss at the tie edge. pdn_b rises slowly, so that its load is
* charged from vnbias after the boost is on.
xppdn pdn clampb vnbias vnbias sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpdn pdn clampb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppdnb pdn_b tiek vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnpdnb pdn_b tiek vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* Each input's drain is tied to vnbias by a minimum PMOS, because the channel charge that a larger
* tie releases as it turns off lifts the drain past 1.95 V from vss.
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
xtietp tieip tieb vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
xtietr tieir tiek vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamp latch, pdp_b
xlatchcp clamphp clamphr vddh vddh sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdcp clamphp clamphr vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtranscp clamphp gate clampfp clampfp sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloorcp clampcp floor clampfp clampfp sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedcp clampfp level3 vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascp clampcp vnbias clampip clampip sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xincp clampip clampb clampfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtiecp clampip clampb vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xfootclamp clampfoot clampfoot vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

xlatchcr clamphr clamphp vddh vddh sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdcr clamphr clamphp vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtranscr clamphr gate clampfr clampfr sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloorcr clampcr floor clampfr clampfr sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbleedcr clampfr level3 vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascr clampcr vnbias clampir clampir sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xincr clampir clampk clampfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtiecr clampir clampk vnbias vnbias sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS domain drivers
xppdp pdp tiehr vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpdp pdp tiehr vpbias vpbias sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppdpb pdp_b clamphp vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpdpb pdp_b clamphp vpbias vpbias sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bantos_pd_shift
