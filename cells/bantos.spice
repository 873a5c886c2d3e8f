* BANTOS temperature sensor
.subckt bantos vddh vddl vss pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 vout

* protection levels
xdivider vddh vss vnbias vpbias vpcas vpcas2 bantos_divider

* power-down domains
xpd vddh vddl vss vnbias vpbias pd pdn pdn_b pdp pdp_b bantos_pd_shift

* current reference
xbias vddh vss vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn bantos_bias

* ptat core and its loop
xamp vddh vss vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn vb va vg bantos_core_amp
xptat vddh vss vnbias vpbias vpcas vpcas2 pdn pdn_b pdp pdp_b vg va vb vptat bantos_ptat
xtrim vddl vss trim6 trim5 trim4 trim3 trim2 trim1 trim0 vptat bantos_trim

* output buffer, feedback tap joined to the inverting input
xbuffer vddh vss vnbias vpbias vpcas pdn pdn_b pdp pdp_b vbp vbn vptat fb fb vout bantos_buffer

* estimated wire loads, 0.1 fF/um of routing
cwire_vnbias vnbias vss 30f
cwire_vpbias vpbias vss 30f
cwire_vpcas vpcas vss 20f
cwire_pdn pdn vss 20f
cwire_pdn_b pdn_b vss 20f
cwire_pdp pdp vss 20f
cwire_pdp_b pdp_b vss 20f
cwire_vbp vbp vss 15f
cwire_vbn vbn vss 15f
cwire_vg vg vss 10f
cwire_vptat vptat vss 15f
cwire_vout vout vss 20f
.ends bantos
