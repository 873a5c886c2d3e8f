* BANTOS estimated wire loads
.subckt bantos_wires vss vnbias vpbias vpcas vpcas2 pdn pdn_b pdp pdp_b vbp vbn vptat vout

* routing at 0.1 fF/um
* vg has none, because the drawn core carries it between its two cells and is extracted.
cwire_vnbias vnbias vss 30f
cwire_vpbias vpbias vss 30f
cwire_vpcas vpcas vss 20f
cwire_vpcas2 vpcas2 vss 10f
cwire_pdn pdn vss 20f
cwire_pdn_b pdn_b vss 20f
cwire_pdp pdp vss 20f
cwire_pdp_b pdp_b vss 20f
cwire_vbp vbp vss 15f
cwire_vbn vbn vss 15f
cwire_vptat vptat vss 15f
cwire_vout vout vss 20f
.ends bantos_wires
