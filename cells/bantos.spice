* BANTOS temperature sensor
.subckt bantos vddh vddl vss pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 vout

* protection levels
xdivider vddh vss vnbias vpbias vpcas vpcas2 boost bantos_divider

* power-down domains
xpd vddh vddl vss vnbias vpbias pd pdn pdn_b pdp pdp_b boost bantos_pd_shift

* current reference
xbias vddh vss vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn bantos_bias

* ptat core and its loop
xamp vddh vss vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn vb va vg bantos_core_amp
xptat vddh vss vnbias vpbias vpcas vpcas2 pdn pdn_b pdp pdp_b vg va vb vptat bantos_ptat
xtrim vnbias vss trim6 trim5 trim4 trim3 trim2 trim1 trim0 vptat bantos_trim

* output buffer, feedback tap joined to the inverting input
xbuffer vddh vss vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn vptat fb fb vout bantos_buffer

* estimated wire loads, shared with the stability testbench
xwires vss vnbias vpbias vpcas vpcas2 pdn pdn_b pdp pdp_b vbp vbn vptat vout bantos_wires
.ends bantos
