* run at tt, 1.8 V, 25 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 25
.param vdd=1.8
.param vddl=1.2
.include cells.spice
.param vdd=1.8
v_down_vpwr down_vpwr 0 {vdd}
v_down_iso down_iso 0 {vdd}
v_down_vin down_vin 0 pwl(0 {vdd} 10u {vdd} 110u 0)
xdown_drive0 0 0 0 down_vin down_vin down_a0 sky130_fd_sc_hd__inv_1
xdown_drive1 down_vin 0 0 down_vin down_vin down_a1 sky130_fd_sc_hd__inv_1
xdown_iso down_a0 down_a1 down_iso down_y0 down_y1 0 0 down_vpwr down_vpwr iso_spc_x1
v_up_vpwr up_vpwr 0 pwl(0 0 10u 0 110u {vdd})
v_up_vin up_vin 0 0
xup_drive0 0 0 0 up_vin up_vin up_a0 sky130_fd_sc_hd__inv_1
xup_drive1 up_vin 0 0 up_vin up_vin up_a1 sky130_fd_sc_hd__inv_1
xup_iso up_a0 up_a1 up_vpwr up_y0 up_y1 0 0 up_vpwr up_vpwr iso_spc_x1
v_mid_vpwr mid_vpwr 0 {vdd}
v_mid_iso mid_iso 0 {vdd}
v_mid_a0 mid_a0 0 {vdd/2}
v_mid_a1 mid_a1 0 {vdd/2}
xmid_iso mid_a0 mid_a1 mid_iso mid_y0 mid_y1 0 0 mid_vpwr mid_vpwr iso_spc_x1
v_kit_down_vpwr kit_down_vpwr 0 {vdd}
v_kit_down_iso kit_down_iso 0 {vdd}
v_kit_down_vin kit_down_vin 0 pwl(0 {vdd} 10u {vdd} 110u 0)
xkit_down_drive0 0 0 0 kit_down_vin kit_down_vin kit_down_a0 sky130_fd_sc_hd__inv_1
xkit_down_drive1 kit_down_vin 0 0 kit_down_vin kit_down_vin kit_down_a1 sky130_fd_sc_hd__inv_1
xkit_down_iso0 kit_down_a0 kit_down_iso 0 0 kit_down_vpwr kit_down_vpwr kit_down_y0 sky130_fd_sc_hd__lpflow_inputiso0p_1
xkit_down_iso1 kit_down_a1 kit_down_iso 0 0 kit_down_vpwr kit_down_vpwr kit_down_y1 sky130_fd_sc_hd__lpflow_inputiso0p_1
v_kit_up_vpwr kit_up_vpwr 0 pwl(0 0 10u 0 110u {vdd})
v_kit_up_vin kit_up_vin 0 0
xkit_up_drive0 0 0 0 kit_up_vin kit_up_vin kit_up_a0 sky130_fd_sc_hd__inv_1
xkit_up_drive1 kit_up_vin 0 0 kit_up_vin kit_up_vin kit_up_a1 sky130_fd_sc_hd__inv_1
xkit_up_iso0 kit_up_a0 kit_up_vpwr 0 0 kit_up_vpwr kit_up_vpwr kit_up_y0 sky130_fd_sc_hd__lpflow_inputiso0p_1
xkit_up_iso1 kit_up_a1 kit_up_vpwr 0 0 kit_up_vpwr kit_up_vpwr kit_up_y1 sky130_fd_sc_hd__lpflow_inputiso0p_1
v_kit_mid_vpwr kit_mid_vpwr 0 {vdd}
v_kit_mid_iso kit_mid_iso 0 {vdd}
v_kit_mid_a0 kit_mid_a0 0 {vdd/2}
v_kit_mid_a1 kit_mid_a1 0 {vdd/2}
xkit_mid_iso0 kit_mid_a0 kit_mid_iso 0 0 kit_mid_vpwr kit_mid_vpwr kit_mid_y0 sky130_fd_sc_hd__lpflow_inputiso0p_1
xkit_mid_iso1 kit_mid_a1 kit_mid_iso 0 0 kit_mid_vpwr kit_mid_vpwr kit_mid_y1 sky130_fd_sc_hd__lpflow_inputiso0p_1
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 100n 310u 0 100n
wrdata powerdown.txt v(down_vpwr) v(down_iso) v(down_vin) v(down_a0) v(down_a1) v(down_y0) v(down_y1) v(up_vpwr) v(up_y0) v(up_y1) v(mid_vpwr) v(mid_iso) v(mid_a0) v(mid_a1) v(mid_y0) v(mid_y1) i(v_down_vpwr) i(v_up_vpwr) i(v_mid_vpwr) v(kit_down_vpwr) v(kit_down_iso) v(kit_down_vin) v(kit_down_a0) v(kit_down_a1) v(kit_down_y0) v(kit_down_y1) v(kit_up_vpwr) v(kit_up_y0) v(kit_up_y1) v(kit_mid_vpwr) v(kit_mid_iso) v(kit_mid_a0) v(kit_mid_a1) v(kit_mid_y0) v(kit_mid_y1) i(v_kit_down_vpwr) i(v_kit_up_vpwr) i(v_kit_mid_vpwr)
echo ramp_us = 100
echo max_step_ns = 100
.endc
.param vdd=1.8
.param vddl=1.2
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
