powerdown: iso_spc_x1 beside the kit's lpflow_inputiso0p_1 pair, input domain down, VPWR up, inputs at half VPWR
* written by `python -m wisp_rail.benches.powerdown write benches/powerdown.sp`; change the generator, not this deck
* ramps 100 us from 10 us, then 200 us held, time step at most 100 ns
* ISO high, or tied to VPWR as it rises; A0 at 1 and A1 at 0 from sky130_fd_sc_hd__inv_1 in the input domain; outputs unloaded
* the kit pair is two sky130_fd_sc_hd__lpflow_inputiso0p_1, one per rail, SLEEP where ISO is; every set-up has its own sources

* models, kit cells and our cells for a run by hand; signoff drops these and supplies its own
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../cells/iso_spc_x1.spice"
.param vdd=1.8

* iso_spc_x1, input domain down
v_down_vpwr down_vpwr 0 {vdd}
v_down_iso down_iso 0 {vdd}
v_down_vin down_vin 0 pwl(0 {vdd} 10u {vdd} 110u 0)
xdown_drive0 0 0 0 down_vin down_vin down_a0 sky130_fd_sc_hd__inv_1
xdown_drive1 down_vin 0 0 down_vin down_vin down_a1 sky130_fd_sc_hd__inv_1
xdown_iso down_a0 down_a1 down_iso down_y0 down_y1 0 0 down_vpwr down_vpwr iso_spc_x1

* iso_spc_x1, VPWR up
v_up_vpwr up_vpwr 0 pwl(0 0 10u 0 110u {vdd})
v_up_vin up_vin 0 0
xup_drive0 0 0 0 up_vin up_vin up_a0 sky130_fd_sc_hd__inv_1
xup_drive1 up_vin 0 0 up_vin up_vin up_a1 sky130_fd_sc_hd__inv_1
xup_iso up_a0 up_a1 up_vpwr up_y0 up_y1 0 0 up_vpwr up_vpwr iso_spc_x1

* iso_spc_x1, inputs at half VPWR
v_mid_vpwr mid_vpwr 0 {vdd}
v_mid_iso mid_iso 0 {vdd}
v_mid_a0 mid_a0 0 {vdd/2}
v_mid_a1 mid_a1 0 {vdd/2}
xmid_iso mid_a0 mid_a1 mid_iso mid_y0 mid_y1 0 0 mid_vpwr mid_vpwr iso_spc_x1

* kit_iso, input domain down
v_kit_down_vpwr kit_down_vpwr 0 {vdd}
v_kit_down_iso kit_down_iso 0 {vdd}
v_kit_down_vin kit_down_vin 0 pwl(0 {vdd} 10u {vdd} 110u 0)
xkit_down_drive0 0 0 0 kit_down_vin kit_down_vin kit_down_a0 sky130_fd_sc_hd__inv_1
xkit_down_drive1 kit_down_vin 0 0 kit_down_vin kit_down_vin kit_down_a1 sky130_fd_sc_hd__inv_1
xkit_down_iso0 kit_down_a0 kit_down_iso 0 0 kit_down_vpwr kit_down_vpwr kit_down_y0 sky130_fd_sc_hd__lpflow_inputiso0p_1
xkit_down_iso1 kit_down_a1 kit_down_iso 0 0 kit_down_vpwr kit_down_vpwr kit_down_y1 sky130_fd_sc_hd__lpflow_inputiso0p_1

* kit_iso, VPWR up
v_kit_up_vpwr kit_up_vpwr 0 pwl(0 0 10u 0 110u {vdd})
v_kit_up_vin kit_up_vin 0 0
xkit_up_drive0 0 0 0 kit_up_vin kit_up_vin kit_up_a0 sky130_fd_sc_hd__inv_1
xkit_up_drive1 kit_up_vin 0 0 kit_up_vin kit_up_vin kit_up_a1 sky130_fd_sc_hd__inv_1
xkit_up_iso0 kit_up_a0 kit_up_vpwr 0 0 kit_up_vpwr kit_up_vpwr kit_up_y0 sky130_fd_sc_hd__lpflow_inputiso0p_1
xkit_up_iso1 kit_up_a1 kit_up_vpwr 0 0 kit_up_vpwr kit_up_vpwr kit_up_y1 sky130_fd_sc_hd__lpflow_inputiso0p_1

* kit_iso, inputs at half VPWR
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
.end
