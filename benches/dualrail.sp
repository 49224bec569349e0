dualrail: c2_x1, dl_and2_x1, dl_xor2_x1, kit_and2_or2, kit_dims_and2, every codeword and order
* written by `python -m wisp_rail.benches.dualrail write benches/dualrail.sp`; change the generator, not this deck
* input ramps 100 ps from 0 to VPWR into sky130_fd_sc_hd__buf_1, 4 sky130_fd_sc_hd__inv_1 inputs on every output, time step at most 10 ps
* each circuit and its input buffers have supplies of their own; the loads are on vpwr

* models, kit cells and our cells for a run by hand; signoff drops these and supplies its own
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../cells/c2_x1.spice"
.include "../cells/dl_and2_x1.spice"
.include "../cells/dl_xor2_x1.spice"
.param vdd=1.8

vpwr vpwr 0 {vdd}

* c2_x1
vpwr_c2 vpwr_c2 0 {vdd}
vbuf_c2 vbuf_c2 0 {vdd}
v_c2_a c2_a_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 5n {vdd} 5.1n 0 8.5n 0 8.6n {vdd} 13n {vdd}
+ 13.1n 0 16.5n 0 16.6n {vdd} 19n {vdd} 19.1n 0 23.5n 0 23.6n {vdd} 27n {vdd}
+ 27.1n 0)
xbuf_c2_a c2_a_in 0 0 vbuf_c2 vbuf_c2 c2_a sky130_fd_sc_hd__buf_1
v_c2_b c2_b_in 0 pwl(0 0 2.5n 0 2.6n {vdd} 6n {vdd} 6.1n 0 9.5n 0 9.6n {vdd} 12n {vdd}
+ 12.1n 0 15.5n 0 15.6n {vdd} 20n {vdd} 20.1n 0 22.5n 0 22.6n {vdd} 26n {vdd}
+ 26.1n 0)
xbuf_c2_b c2_b_in 0 0 vbuf_c2 vbuf_c2 c2_b sky130_fd_sc_hd__buf_1
xc2 c2_a c2_b c2_y 0 0 vpwr_c2 vpwr_c2 c2_x1
xload_c2_y_1 c2_y 0 0 vpwr vpwr c2_y_load1 sky130_fd_sc_hd__inv_1
xload_c2_y_2 c2_y 0 0 vpwr vpwr c2_y_load2 sky130_fd_sc_hd__inv_1
xload_c2_y_3 c2_y 0 0 vpwr vpwr c2_y_load3 sky130_fd_sc_hd__inv_1
xload_c2_y_4 c2_y 0 0 vpwr vpwr c2_y_load4 sky130_fd_sc_hd__inv_1

* dl_and2_x1
vpwr_and2 vpwr_and2 0 {vdd}
vbuf_and2 vbuf_and2 0 {vdd}
v_and2_a0 and2_a0_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 5n {vdd} 5.1n 0 8.5n 0 8.6n {vdd} 13n {vdd}
+ 13.1n 0 16.5n 0 16.6n {vdd} 19n {vdd} 19.1n 0 23.5n 0 23.6n {vdd} 27n {vdd}
+ 27.1n 0 29.5n 0 29.6n {vdd} 33n {vdd} 33.1n 0 36.5n 0 36.6n {vdd} 41n {vdd}
+ 41.1n 0 44.5n 0 44.6n {vdd} 47n {vdd} 47.1n 0 51.5n 0 51.6n {vdd} 55n {vdd}
+ 55.1n 0)
xbuf_and2_a0 and2_a0_in 0 0 vbuf_and2 vbuf_and2 and2_a0 sky130_fd_sc_hd__buf_1
v_and2_a1 and2_a1_in 0 pwl(0 0 57.5n 0 57.6n {vdd} 61n {vdd} 61.1n 0 64.5n 0 64.6n {vdd} 69n {vdd}
+ 69.1n 0 72.5n 0 72.6n {vdd} 75n {vdd} 75.1n 0 79.5n 0 79.6n {vdd} 83n {vdd}
+ 83.1n 0 85.5n 0 85.6n {vdd} 89n {vdd} 89.1n 0 92.5n 0 92.6n {vdd} 97n {vdd}
+ 97.1n 0 100.5n 0 100.6n {vdd} 103n {vdd} 103.1n 0 107.5n 0 107.6n {vdd} 111n {vdd}
+ 111.1n 0)
xbuf_and2_a1 and2_a1_in 0 0 vbuf_and2 vbuf_and2 and2_a1 sky130_fd_sc_hd__buf_1
v_and2_b0 and2_b0_in 0 pwl(0 0 2.5n 0 2.6n {vdd} 6n {vdd} 6.1n 0 9.5n 0 9.6n {vdd} 12n {vdd}
+ 12.1n 0 15.5n 0 15.6n {vdd} 20n {vdd} 20.1n 0 22.5n 0 22.6n {vdd} 26n {vdd}
+ 26.1n 0 58.5n 0 58.6n {vdd} 62n {vdd} 62.1n 0 65.5n 0 65.6n {vdd} 68n {vdd}
+ 68.1n 0 71.5n 0 71.6n {vdd} 76n {vdd} 76.1n 0 78.5n 0 78.6n {vdd} 82n {vdd}
+ 82.1n 0)
xbuf_and2_b0 and2_b0_in 0 0 vbuf_and2 vbuf_and2 and2_b0 sky130_fd_sc_hd__buf_1
v_and2_b1 and2_b1_in 0 pwl(0 0 30.5n 0 30.6n {vdd} 34n {vdd} 34.1n 0 37.5n 0 37.6n {vdd} 40n {vdd}
+ 40.1n 0 43.5n 0 43.6n {vdd} 48n {vdd} 48.1n 0 50.5n 0 50.6n {vdd} 54n {vdd}
+ 54.1n 0 86.5n 0 86.6n {vdd} 90n {vdd} 90.1n 0 93.5n 0 93.6n {vdd} 96n {vdd}
+ 96.1n 0 99.5n 0 99.6n {vdd} 104n {vdd} 104.1n 0 106.5n 0 106.6n {vdd} 110n {vdd}
+ 110.1n 0)
xbuf_and2_b1 and2_b1_in 0 0 vbuf_and2 vbuf_and2 and2_b1 sky130_fd_sc_hd__buf_1
xand2 and2_a0 and2_a1 and2_b0 and2_b1 and2_y0 and2_y1 0 0 vpwr_and2 vpwr_and2 dl_and2_x1
xload_and2_y0_1 and2_y0 0 0 vpwr vpwr and2_y0_load1 sky130_fd_sc_hd__inv_1
xload_and2_y0_2 and2_y0 0 0 vpwr vpwr and2_y0_load2 sky130_fd_sc_hd__inv_1
xload_and2_y0_3 and2_y0 0 0 vpwr vpwr and2_y0_load3 sky130_fd_sc_hd__inv_1
xload_and2_y0_4 and2_y0 0 0 vpwr vpwr and2_y0_load4 sky130_fd_sc_hd__inv_1
xload_and2_y1_1 and2_y1 0 0 vpwr vpwr and2_y1_load1 sky130_fd_sc_hd__inv_1
xload_and2_y1_2 and2_y1 0 0 vpwr vpwr and2_y1_load2 sky130_fd_sc_hd__inv_1
xload_and2_y1_3 and2_y1 0 0 vpwr vpwr and2_y1_load3 sky130_fd_sc_hd__inv_1
xload_and2_y1_4 and2_y1 0 0 vpwr vpwr and2_y1_load4 sky130_fd_sc_hd__inv_1

* dl_xor2_x1
vpwr_xor2 vpwr_xor2 0 {vdd}
vbuf_xor2 vbuf_xor2 0 {vdd}
v_xor2_a0 xor2_a0_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 5n {vdd} 5.1n 0 8.5n 0 8.6n {vdd} 13n {vdd}
+ 13.1n 0 16.5n 0 16.6n {vdd} 19n {vdd} 19.1n 0 23.5n 0 23.6n {vdd} 27n {vdd}
+ 27.1n 0 29.5n 0 29.6n {vdd} 33n {vdd} 33.1n 0 36.5n 0 36.6n {vdd} 41n {vdd}
+ 41.1n 0 44.5n 0 44.6n {vdd} 47n {vdd} 47.1n 0 51.5n 0 51.6n {vdd} 55n {vdd}
+ 55.1n 0)
xbuf_xor2_a0 xor2_a0_in 0 0 vbuf_xor2 vbuf_xor2 xor2_a0 sky130_fd_sc_hd__buf_1
v_xor2_a1 xor2_a1_in 0 pwl(0 0 57.5n 0 57.6n {vdd} 61n {vdd} 61.1n 0 64.5n 0 64.6n {vdd} 69n {vdd}
+ 69.1n 0 72.5n 0 72.6n {vdd} 75n {vdd} 75.1n 0 79.5n 0 79.6n {vdd} 83n {vdd}
+ 83.1n 0 85.5n 0 85.6n {vdd} 89n {vdd} 89.1n 0 92.5n 0 92.6n {vdd} 97n {vdd}
+ 97.1n 0 100.5n 0 100.6n {vdd} 103n {vdd} 103.1n 0 107.5n 0 107.6n {vdd} 111n {vdd}
+ 111.1n 0)
xbuf_xor2_a1 xor2_a1_in 0 0 vbuf_xor2 vbuf_xor2 xor2_a1 sky130_fd_sc_hd__buf_1
v_xor2_b0 xor2_b0_in 0 pwl(0 0 2.5n 0 2.6n {vdd} 6n {vdd} 6.1n 0 9.5n 0 9.6n {vdd} 12n {vdd}
+ 12.1n 0 15.5n 0 15.6n {vdd} 20n {vdd} 20.1n 0 22.5n 0 22.6n {vdd} 26n {vdd}
+ 26.1n 0 58.5n 0 58.6n {vdd} 62n {vdd} 62.1n 0 65.5n 0 65.6n {vdd} 68n {vdd}
+ 68.1n 0 71.5n 0 71.6n {vdd} 76n {vdd} 76.1n 0 78.5n 0 78.6n {vdd} 82n {vdd}
+ 82.1n 0)
xbuf_xor2_b0 xor2_b0_in 0 0 vbuf_xor2 vbuf_xor2 xor2_b0 sky130_fd_sc_hd__buf_1
v_xor2_b1 xor2_b1_in 0 pwl(0 0 30.5n 0 30.6n {vdd} 34n {vdd} 34.1n 0 37.5n 0 37.6n {vdd} 40n {vdd}
+ 40.1n 0 43.5n 0 43.6n {vdd} 48n {vdd} 48.1n 0 50.5n 0 50.6n {vdd} 54n {vdd}
+ 54.1n 0 86.5n 0 86.6n {vdd} 90n {vdd} 90.1n 0 93.5n 0 93.6n {vdd} 96n {vdd}
+ 96.1n 0 99.5n 0 99.6n {vdd} 104n {vdd} 104.1n 0 106.5n 0 106.6n {vdd} 110n {vdd}
+ 110.1n 0)
xbuf_xor2_b1 xor2_b1_in 0 0 vbuf_xor2 vbuf_xor2 xor2_b1 sky130_fd_sc_hd__buf_1
xxor2 xor2_a0 xor2_a1 xor2_b0 xor2_b1 xor2_y0 xor2_y1 0 0 vpwr_xor2 vpwr_xor2 dl_xor2_x1
xload_xor2_y0_1 xor2_y0 0 0 vpwr vpwr xor2_y0_load1 sky130_fd_sc_hd__inv_1
xload_xor2_y0_2 xor2_y0 0 0 vpwr vpwr xor2_y0_load2 sky130_fd_sc_hd__inv_1
xload_xor2_y0_3 xor2_y0 0 0 vpwr vpwr xor2_y0_load3 sky130_fd_sc_hd__inv_1
xload_xor2_y0_4 xor2_y0 0 0 vpwr vpwr xor2_y0_load4 sky130_fd_sc_hd__inv_1
xload_xor2_y1_1 xor2_y1 0 0 vpwr vpwr xor2_y1_load1 sky130_fd_sc_hd__inv_1
xload_xor2_y1_2 xor2_y1 0 0 vpwr vpwr xor2_y1_load2 sky130_fd_sc_hd__inv_1
xload_xor2_y1_3 xor2_y1 0 0 vpwr vpwr xor2_y1_load3 sky130_fd_sc_hd__inv_1
xload_xor2_y1_4 xor2_y1 0 0 vpwr vpwr xor2_y1_load4 sky130_fd_sc_hd__inv_1

* kit_and2_or2
vpwr_kit vpwr_kit 0 {vdd}
vbuf_kit vbuf_kit 0 {vdd}
v_kit_a0 kit_a0_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 5n {vdd} 5.1n 0 8.5n 0 8.6n {vdd} 13n {vdd}
+ 13.1n 0 16.5n 0 16.6n {vdd} 19n {vdd} 19.1n 0 23.5n 0 23.6n {vdd} 27n {vdd}
+ 27.1n 0 29.5n 0 29.6n {vdd} 33n {vdd} 33.1n 0 36.5n 0 36.6n {vdd} 41n {vdd}
+ 41.1n 0 44.5n 0 44.6n {vdd} 47n {vdd} 47.1n 0 51.5n 0 51.6n {vdd} 55n {vdd}
+ 55.1n 0)
xbuf_kit_a0 kit_a0_in 0 0 vbuf_kit vbuf_kit kit_a0 sky130_fd_sc_hd__buf_1
v_kit_a1 kit_a1_in 0 pwl(0 0 57.5n 0 57.6n {vdd} 61n {vdd} 61.1n 0 64.5n 0 64.6n {vdd} 69n {vdd}
+ 69.1n 0 72.5n 0 72.6n {vdd} 75n {vdd} 75.1n 0 79.5n 0 79.6n {vdd} 83n {vdd}
+ 83.1n 0 85.5n 0 85.6n {vdd} 89n {vdd} 89.1n 0 92.5n 0 92.6n {vdd} 97n {vdd}
+ 97.1n 0 100.5n 0 100.6n {vdd} 103n {vdd} 103.1n 0 107.5n 0 107.6n {vdd} 111n {vdd}
+ 111.1n 0)
xbuf_kit_a1 kit_a1_in 0 0 vbuf_kit vbuf_kit kit_a1 sky130_fd_sc_hd__buf_1
v_kit_b0 kit_b0_in 0 pwl(0 0 2.5n 0 2.6n {vdd} 6n {vdd} 6.1n 0 9.5n 0 9.6n {vdd} 12n {vdd}
+ 12.1n 0 15.5n 0 15.6n {vdd} 20n {vdd} 20.1n 0 22.5n 0 22.6n {vdd} 26n {vdd}
+ 26.1n 0 58.5n 0 58.6n {vdd} 62n {vdd} 62.1n 0 65.5n 0 65.6n {vdd} 68n {vdd}
+ 68.1n 0 71.5n 0 71.6n {vdd} 76n {vdd} 76.1n 0 78.5n 0 78.6n {vdd} 82n {vdd}
+ 82.1n 0)
xbuf_kit_b0 kit_b0_in 0 0 vbuf_kit vbuf_kit kit_b0 sky130_fd_sc_hd__buf_1
v_kit_b1 kit_b1_in 0 pwl(0 0 30.5n 0 30.6n {vdd} 34n {vdd} 34.1n 0 37.5n 0 37.6n {vdd} 40n {vdd}
+ 40.1n 0 43.5n 0 43.6n {vdd} 48n {vdd} 48.1n 0 50.5n 0 50.6n {vdd} 54n {vdd}
+ 54.1n 0 86.5n 0 86.6n {vdd} 90n {vdd} 90.1n 0 93.5n 0 93.6n {vdd} 96n {vdd}
+ 96.1n 0 99.5n 0 99.6n {vdd} 104n {vdd} 104.1n 0 106.5n 0 106.6n {vdd} 110n {vdd}
+ 110.1n 0)
xbuf_kit_b1 kit_b1_in 0 0 vbuf_kit vbuf_kit kit_b1 sky130_fd_sc_hd__buf_1
xkit_y0 kit_a0 kit_b0 0 0 vpwr_kit vpwr_kit kit_y0 sky130_fd_sc_hd__or2_1
xkit_y1 kit_a1 kit_b1 0 0 vpwr_kit vpwr_kit kit_y1 sky130_fd_sc_hd__and2_1
xload_kit_y0_1 kit_y0 0 0 vpwr vpwr kit_y0_load1 sky130_fd_sc_hd__inv_1
xload_kit_y0_2 kit_y0 0 0 vpwr vpwr kit_y0_load2 sky130_fd_sc_hd__inv_1
xload_kit_y0_3 kit_y0 0 0 vpwr vpwr kit_y0_load3 sky130_fd_sc_hd__inv_1
xload_kit_y0_4 kit_y0 0 0 vpwr vpwr kit_y0_load4 sky130_fd_sc_hd__inv_1
xload_kit_y1_1 kit_y1 0 0 vpwr vpwr kit_y1_load1 sky130_fd_sc_hd__inv_1
xload_kit_y1_2 kit_y1 0 0 vpwr vpwr kit_y1_load2 sky130_fd_sc_hd__inv_1
xload_kit_y1_3 kit_y1 0 0 vpwr vpwr kit_y1_load3 sky130_fd_sc_hd__inv_1
xload_kit_y1_4 kit_y1 0 0 vpwr vpwr kit_y1_load4 sky130_fd_sc_hd__inv_1

* kit_dims_and2
vpwr_dims vpwr_dims 0 {vdd}
vbuf_dims vbuf_dims 0 {vdd}
v_dims_a0 dims_a0_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 5n {vdd} 5.1n 0 8.5n 0 8.6n {vdd} 13n {vdd}
+ 13.1n 0 16.5n 0 16.6n {vdd} 19n {vdd} 19.1n 0 23.5n 0 23.6n {vdd} 27n {vdd}
+ 27.1n 0 29.5n 0 29.6n {vdd} 33n {vdd} 33.1n 0 36.5n 0 36.6n {vdd} 41n {vdd}
+ 41.1n 0 44.5n 0 44.6n {vdd} 47n {vdd} 47.1n 0 51.5n 0 51.6n {vdd} 55n {vdd}
+ 55.1n 0)
xbuf_dims_a0 dims_a0_in 0 0 vbuf_dims vbuf_dims dims_a0 sky130_fd_sc_hd__buf_1
v_dims_a1 dims_a1_in 0 pwl(0 0 57.5n 0 57.6n {vdd} 61n {vdd} 61.1n 0 64.5n 0 64.6n {vdd} 69n {vdd}
+ 69.1n 0 72.5n 0 72.6n {vdd} 75n {vdd} 75.1n 0 79.5n 0 79.6n {vdd} 83n {vdd}
+ 83.1n 0 85.5n 0 85.6n {vdd} 89n {vdd} 89.1n 0 92.5n 0 92.6n {vdd} 97n {vdd}
+ 97.1n 0 100.5n 0 100.6n {vdd} 103n {vdd} 103.1n 0 107.5n 0 107.6n {vdd} 111n {vdd}
+ 111.1n 0)
xbuf_dims_a1 dims_a1_in 0 0 vbuf_dims vbuf_dims dims_a1 sky130_fd_sc_hd__buf_1
v_dims_b0 dims_b0_in 0 pwl(0 0 2.5n 0 2.6n {vdd} 6n {vdd} 6.1n 0 9.5n 0 9.6n {vdd} 12n {vdd}
+ 12.1n 0 15.5n 0 15.6n {vdd} 20n {vdd} 20.1n 0 22.5n 0 22.6n {vdd} 26n {vdd}
+ 26.1n 0 58.5n 0 58.6n {vdd} 62n {vdd} 62.1n 0 65.5n 0 65.6n {vdd} 68n {vdd}
+ 68.1n 0 71.5n 0 71.6n {vdd} 76n {vdd} 76.1n 0 78.5n 0 78.6n {vdd} 82n {vdd}
+ 82.1n 0)
xbuf_dims_b0 dims_b0_in 0 0 vbuf_dims vbuf_dims dims_b0 sky130_fd_sc_hd__buf_1
v_dims_b1 dims_b1_in 0 pwl(0 0 30.5n 0 30.6n {vdd} 34n {vdd} 34.1n 0 37.5n 0 37.6n {vdd} 40n {vdd}
+ 40.1n 0 43.5n 0 43.6n {vdd} 48n {vdd} 48.1n 0 50.5n 0 50.6n {vdd} 54n {vdd}
+ 54.1n 0 86.5n 0 86.6n {vdd} 90n {vdd} 90.1n 0 93.5n 0 93.6n {vdd} 96n {vdd}
+ 96.1n 0 99.5n 0 99.6n {vdd} 104n {vdd} 104.1n 0 106.5n 0 106.6n {vdd} 110n {vdd}
+ 110.1n 0)
xbuf_dims_b1 dims_b1_in 0 0 vbuf_dims vbuf_dims dims_b1 sky130_fd_sc_hd__buf_1
xdims_y1 dims_a1 dims_b1 dims_y1 0 0 vpwr_dims vpwr_dims dims_y1 sky130_fd_sc_hd__maj3_1
xdims_m00 dims_a0 dims_b0 dims_m00 0 0 vpwr_dims vpwr_dims dims_m00 sky130_fd_sc_hd__maj3_1
xdims_m01 dims_a0 dims_b1 dims_m01 0 0 vpwr_dims vpwr_dims dims_m01 sky130_fd_sc_hd__maj3_1
xdims_m10 dims_a1 dims_b0 dims_m10 0 0 vpwr_dims vpwr_dims dims_m10 sky130_fd_sc_hd__maj3_1
xdims_y0 dims_m00 dims_m01 dims_m10 0 0 vpwr_dims vpwr_dims dims_y0 sky130_fd_sc_hd__or3_1
xload_dims_y0_1 dims_y0 0 0 vpwr vpwr dims_y0_load1 sky130_fd_sc_hd__inv_1
xload_dims_y0_2 dims_y0 0 0 vpwr vpwr dims_y0_load2 sky130_fd_sc_hd__inv_1
xload_dims_y0_3 dims_y0 0 0 vpwr vpwr dims_y0_load3 sky130_fd_sc_hd__inv_1
xload_dims_y0_4 dims_y0 0 0 vpwr vpwr dims_y0_load4 sky130_fd_sc_hd__inv_1
xload_dims_y1_1 dims_y1 0 0 vpwr vpwr dims_y1_load1 sky130_fd_sc_hd__inv_1
xload_dims_y1_2 dims_y1 0 0 vpwr vpwr dims_y1_load2 sky130_fd_sc_hd__inv_1
xload_dims_y1_3 dims_y1 0 0 vpwr vpwr dims_y1_load3 sky130_fd_sc_hd__inv_1
xload_dims_y1_4 dims_y1 0 0 vpwr vpwr dims_y1_load4 sky130_fd_sc_hd__inv_1

.option method=gear klu
.control
set wr_singlescale
set wr_vecnames
tran 10p 113.5n 0 10p
wrdata dualrail.txt v(vpwr) v(c2_a) v(c2_b) v(c2_y) v(and2_a0) v(and2_a1) v(and2_b0) v(and2_b1) v(and2_y0) v(and2_y1) v(xor2_a0) v(xor2_a1) v(xor2_b0) v(xor2_b1) v(xor2_y0) v(xor2_y1) v(kit_a0) v(kit_a1) v(kit_b0) v(kit_b1) v(kit_y0) v(kit_y1) v(dims_a0) v(dims_a1) v(dims_b0) v(dims_b1) v(dims_y0) v(dims_y1) i(vpwr_c2) i(vbuf_c2) i(vpwr_and2) i(vbuf_and2) i(vpwr_xor2) i(vbuf_xor2) i(vpwr_kit) i(vbuf_kit) i(vpwr_dims) i(vbuf_dims)
echo input_ramp_ps = 100
echo max_step_ps = 10
.endc
.end
