* Hoksam first stage

.subckt hoksam vdd vss vinp vinn vrefp vrefn phi1 phi2
+ trim4 trim3 trim2 trim1 trim0 force_aux rst_n
+ voutp voutn code2 code1 code0 aux_flag

* Internal phases
xclocks vdd vss phi1 phi2 phi1e phi1e_b phi1d phi1d_b phi2i phi2i_b strobe clkgen

* Main channel
xscale_main vss vinp vinn main_inp main_inn scaler_main
xsample_main vdd vss main_inp main_inn phi1d phi1d_b phi1e phi1e_b vcm
+ main_sump main_sumn main_csp main_csn main_cfp main_cfn sampler

* Auxiliary channel
xscale_aux vdd vss vinp vinn aux_inp aux_inn trim4 trim3 trim2 trim1 trim0 scaler_aux
xsample_aux vdd vss aux_inp aux_inn phi1d phi1d_b phi1e phi1e_b vcm
+ aux_sump aux_sumn aux_csp aux_csn aux_cfp aux_cfn sampler

* Flash and decoder
xflash vdd vss vinp vinn vrefp vrefn strobe out_m3 out_m1 out_p1 out_p3 flash
xdecode vdd vss phi1 rst_n force_aux out_m3 out_m1 out_p1 out_p3
+ code2 code1 code0 aux_flag sel_main sel_aux ref_pos ref_zero ref_neg decoder_io

* Reference and channel multiplexer
xmux vdd vss vrefp vrefn vcm phi1e phi1e_b phi2i phi2i_b
+ sel_main sel_aux ref_pos ref_zero ref_neg
+ main_sump main_sumn main_csp main_csn main_cfp main_cfn
+ aux_sump aux_sumn aux_csp aux_csn aux_cfp aux_cfn
+ ota_inp ota_inn voutp voutn refmux

* Residue amplifier
xamp vdd vss ota_inp ota_inn voutp voutn vcm phi1e phi1e_b phi2i phi2i_b ota

* Wire loads (estimated)
c_wire_voutp voutp vss 30f
c_wire_voutn voutn vss 30f
c_wire_ota_inp ota_inp vss 15f
c_wire_ota_inn ota_inn vss 15f
.ends hoksam
