* BANTOS core amplifier
.subckt bantos_core_amp vddh vss vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn inp inm vg

* tail, 6 uA
Xtail t1 vbp vddh vddh sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
* Gate the first tail protection device at vpcas, so that t1 stays within 1.95 V of t2
* while t2 is still low at wake-up.
Xtailp t2 vpcas t1 t1 sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* The second protection device follows inm, so t2 stays a threshold above the inputs
* while cs is held low in power-down or during the ramp.
Xtailq cs inm t2 t2 sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Hold t2 about a threshold below vpcas while the tail is off, so that t1 stays within 1.95 V
* of it when the tail lifts t1 at wake-up. Running, t2 sits above vpcas and the diode is off.
* Its body is on vpcas, not on t2, because a body on t2 would be forward-biased into vpcas
* while running.
Xtailh vpcas vpcas t2 vpcas sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* Each device is about 1000 um2 in its own n-well on cs, for offset.
Xinp fl inp cs cs sky130_fd_pr__pfet_01v8 w=100 l=10 ad=29 as=29 pd=200.6 ps=200.6
Xinm fr inm cs cs sky130_fd_pr__pfet_01v8 w=100 l=10 ad=29 as=29 pd=200.6 ps=200.6

* pmos sources, 0.45 uA a leg
Xsrcl xl vbp vddh vddh sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ low gm and 144 um2 for offset
Xsrcr xr vbp vddh vddh sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xcasul tl vpbias xl xl sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Put the output cascode body at vddh, because vg rises to vddh in power-down ahead
* of xr and would forward-bias a body held at the source.
Xcasur vg vpbias xr vddh sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* level-shift diodes
* The diodes keep each nmos protection device near its top node minus vnbias, so it
* stays under 1.95 V while vg falls from vddh on wake-up.
Xshiftl1 tl tl sl sl sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xshiftl2 sl sl ml ml sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xshiftr vg vg mr mr sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nmos protection
* The left protection device is gated by pdn_b, so it does not pull tl down to vss
* in power-down, where tl would face xl at wake-up.
Xprotl ml pdn_b pl pl sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xprotr mr vnbias pr pr sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascoded nmos mirror, 3.2 uA a side
* The sinks follow the currents that arrive, so they never pull the folds below cs
* while the tail is still starting.
Xcasl pl vcn fl vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcasr pr vcn fr vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The sinks set most of the offset. W/L of one keeps pl low enough for Xprotl to
* conduct at ss, -40 C and 3.0 V, and 400 um2 is what the wake-up transients allow.
Xsinkl fl pl vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsinkr fr pl vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* fold clamps
* On the ramp the tail can reach cs before the mirror conducts, and the pair would
* then lift the folds to cs (2.05 V at ss, -40 C). The clamps hold them near |Vthp|.
Xfoldcl vss vss fl fl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfoldcr vss vss fr fr sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate bias
Xvcns xv vbp vddh vddh sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvcnp mv vpcas xv xv sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvcnl vcn vss mv mv sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvcnd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation, about 2 pF to vddh beside the branch gates
Xcomp vg vddh sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* hold capacitors
* Hold xv, t1 and xl near their tied level after wake-up until their sources conduct.
* They go to vpbias, so that each tie discharges its own capacitor at the power-down
* edge and the tap sees no net charge.
Xcxv xv vpbias sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xct1 t1 vpbias sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* Xcxl also takes the channel charge that the long sources draw from xl as vbp comes down.
Xcxl xl vpbias sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* power-down clamps
Xclampg vg pdp_b vddh vddh sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclampm pl pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclampc vcn pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58


* Pull cs low in power-down so that the input pair is off at wake-up. A pair left on
* would dump cs into the folds and drag va and vb below vss. The folds stay untied,
* because the pair would then feed the tap into this clamp.
Xcsprot cs vnbias csb csb sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcsclamp csb pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down ties
* xr stays untied, because its cascode conducts toward the clamped vg.
Xtiet1 t1 pdp vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtiexl xl pdp vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtiexv xv pdp vpbias vpbias sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The pr tie only lifts pr, to a threshold below vnbias, like xprotr beside it. Held at
* vnbias, pr was lifted over 1.95 V by the vcn overshoot at wake-up, and a tie to a
* lower tap drew current from the clamped vg through xprotr at 125 C.
Xtiepr vnbias pdn pr pr sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bantos_core_amp
