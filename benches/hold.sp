hold: c2_x1, dl_and2_x1, dl_xor2_x1 held 100 us from every reachable state that holds a rail
* written by `python -m wisp_rail.benches.hold write benches/hold.sp`; change the generator, not this deck
* input ramps 100 ps from ideal sources, one event every 2 ns from 1 ns; every input still from 10 ns
* each held rail is unloaded but for 1 fF to an aggressor that swings rail to rail every 5 us with 100 ps edges
* time step at most 10 ns, shortened by the simulator at every edge

* models and our cells for a run by hand; signoff drops these and supplies its own
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/c2_x1.spice"
.include "../cells/dl_and2_x1.spice"
.include "../cells/dl_xor2_x1.spice"
.param vdd=1.8

vpwr vpwr 0 {vdd}
vaggressor aggressor 0 pulse(0 {vdd} 2510n 100p 100p 4999.9n 10000n)

* c2_x1_1: A up; Y held low
v_c2_x1_1_a c2_x1_1_a 0 pwl(0 0 1n 0 1.1n {vdd})
v_c2_x1_1_b c2_x1_1_b 0 pwl(0 0)
xc2_x1_1 c2_x1_1_a c2_x1_1_b c2_x1_1_y 0 0 vpwr vpwr c2_x1
c_c2_x1_1_y c2_x1_1_y aggressor 1f

* c2_x1_2: B up; Y held low
v_c2_x1_2_a c2_x1_2_a 0 pwl(0 0)
v_c2_x1_2_b c2_x1_2_b 0 pwl(0 0 1n 0 1.1n {vdd})
xc2_x1_2 c2_x1_2_a c2_x1_2_b c2_x1_2_y 0 0 vpwr vpwr c2_x1
c_c2_x1_2_y c2_x1_2_y aggressor 1f

* c2_x1_3: A up, B up, A down; Y held high
v_c2_x1_3_a c2_x1_3_a 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
v_c2_x1_3_b c2_x1_3_b 0 pwl(0 0 3n 0 3.1n {vdd})
xc2_x1_3 c2_x1_3_a c2_x1_3_b c2_x1_3_y 0 0 vpwr vpwr c2_x1
c_c2_x1_3_y c2_x1_3_y aggressor 1f

* c2_x1_4: A up, B up, B down; Y held high
v_c2_x1_4_a c2_x1_4_a 0 pwl(0 0 1n 0 1.1n {vdd})
v_c2_x1_4_b c2_x1_4_b 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0)
xc2_x1_4 c2_x1_4_a c2_x1_4_b c2_x1_4_y 0 0 vpwr vpwr c2_x1
c_c2_x1_4_y c2_x1_4_y aggressor 1f

* dl_and2_x1_1: A0 up; Y0 held low, Y1 held low
v_dl_and2_x1_1_a0 dl_and2_x1_1_a0 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_and2_x1_1_a1 dl_and2_x1_1_a1 0 pwl(0 0)
v_dl_and2_x1_1_b0 dl_and2_x1_1_b0 0 pwl(0 0)
v_dl_and2_x1_1_b1 dl_and2_x1_1_b1 0 pwl(0 0)
xdl_and2_x1_1 dl_and2_x1_1_a0 dl_and2_x1_1_a1 dl_and2_x1_1_b0 dl_and2_x1_1_b1 dl_and2_x1_1_y0 dl_and2_x1_1_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_1_y0 dl_and2_x1_1_y0 aggressor 1f
c_dl_and2_x1_1_y1 dl_and2_x1_1_y1 aggressor 1f

* dl_and2_x1_2: A1 up; Y0 held low, Y1 held low
v_dl_and2_x1_2_a0 dl_and2_x1_2_a0 0 pwl(0 0)
v_dl_and2_x1_2_a1 dl_and2_x1_2_a1 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_and2_x1_2_b0 dl_and2_x1_2_b0 0 pwl(0 0)
v_dl_and2_x1_2_b1 dl_and2_x1_2_b1 0 pwl(0 0)
xdl_and2_x1_2 dl_and2_x1_2_a0 dl_and2_x1_2_a1 dl_and2_x1_2_b0 dl_and2_x1_2_b1 dl_and2_x1_2_y0 dl_and2_x1_2_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_2_y0 dl_and2_x1_2_y0 aggressor 1f
c_dl_and2_x1_2_y1 dl_and2_x1_2_y1 aggressor 1f

* dl_and2_x1_3: B0 up; Y0 held low, Y1 held low
v_dl_and2_x1_3_a0 dl_and2_x1_3_a0 0 pwl(0 0)
v_dl_and2_x1_3_a1 dl_and2_x1_3_a1 0 pwl(0 0)
v_dl_and2_x1_3_b0 dl_and2_x1_3_b0 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_and2_x1_3_b1 dl_and2_x1_3_b1 0 pwl(0 0)
xdl_and2_x1_3 dl_and2_x1_3_a0 dl_and2_x1_3_a1 dl_and2_x1_3_b0 dl_and2_x1_3_b1 dl_and2_x1_3_y0 dl_and2_x1_3_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_3_y0 dl_and2_x1_3_y0 aggressor 1f
c_dl_and2_x1_3_y1 dl_and2_x1_3_y1 aggressor 1f

* dl_and2_x1_4: B1 up; Y0 held low, Y1 held low
v_dl_and2_x1_4_a0 dl_and2_x1_4_a0 0 pwl(0 0)
v_dl_and2_x1_4_a1 dl_and2_x1_4_a1 0 pwl(0 0)
v_dl_and2_x1_4_b0 dl_and2_x1_4_b0 0 pwl(0 0)
v_dl_and2_x1_4_b1 dl_and2_x1_4_b1 0 pwl(0 0 1n 0 1.1n {vdd})
xdl_and2_x1_4 dl_and2_x1_4_a0 dl_and2_x1_4_a1 dl_and2_x1_4_b0 dl_and2_x1_4_b1 dl_and2_x1_4_y0 dl_and2_x1_4_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_4_y0 dl_and2_x1_4_y0 aggressor 1f
c_dl_and2_x1_4_y1 dl_and2_x1_4_y1 aggressor 1f

* dl_and2_x1_5: A0 up, B0 up; Y1 held low
v_dl_and2_x1_5_a0 dl_and2_x1_5_a0 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_and2_x1_5_a1 dl_and2_x1_5_a1 0 pwl(0 0)
v_dl_and2_x1_5_b0 dl_and2_x1_5_b0 0 pwl(0 0 3n 0 3.1n {vdd})
v_dl_and2_x1_5_b1 dl_and2_x1_5_b1 0 pwl(0 0)
xdl_and2_x1_5 dl_and2_x1_5_a0 dl_and2_x1_5_a1 dl_and2_x1_5_b0 dl_and2_x1_5_b1 dl_and2_x1_5_y0 dl_and2_x1_5_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_5_y1 dl_and2_x1_5_y1 aggressor 1f

* dl_and2_x1_6: A0 up, B1 up; Y1 held low
v_dl_and2_x1_6_a0 dl_and2_x1_6_a0 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_and2_x1_6_a1 dl_and2_x1_6_a1 0 pwl(0 0)
v_dl_and2_x1_6_b0 dl_and2_x1_6_b0 0 pwl(0 0)
v_dl_and2_x1_6_b1 dl_and2_x1_6_b1 0 pwl(0 0 3n 0 3.1n {vdd})
xdl_and2_x1_6 dl_and2_x1_6_a0 dl_and2_x1_6_a1 dl_and2_x1_6_b0 dl_and2_x1_6_b1 dl_and2_x1_6_y0 dl_and2_x1_6_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_6_y1 dl_and2_x1_6_y1 aggressor 1f

* dl_and2_x1_7: A1 up, B0 up; Y1 held low
v_dl_and2_x1_7_a0 dl_and2_x1_7_a0 0 pwl(0 0)
v_dl_and2_x1_7_a1 dl_and2_x1_7_a1 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_and2_x1_7_b0 dl_and2_x1_7_b0 0 pwl(0 0 3n 0 3.1n {vdd})
v_dl_and2_x1_7_b1 dl_and2_x1_7_b1 0 pwl(0 0)
xdl_and2_x1_7 dl_and2_x1_7_a0 dl_and2_x1_7_a1 dl_and2_x1_7_b0 dl_and2_x1_7_b1 dl_and2_x1_7_y0 dl_and2_x1_7_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_7_y1 dl_and2_x1_7_y1 aggressor 1f

* dl_and2_x1_8: A1 up, B1 up; Y0 held low
v_dl_and2_x1_8_a0 dl_and2_x1_8_a0 0 pwl(0 0)
v_dl_and2_x1_8_a1 dl_and2_x1_8_a1 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_and2_x1_8_b0 dl_and2_x1_8_b0 0 pwl(0 0)
v_dl_and2_x1_8_b1 dl_and2_x1_8_b1 0 pwl(0 0 3n 0 3.1n {vdd})
xdl_and2_x1_8 dl_and2_x1_8_a0 dl_and2_x1_8_a1 dl_and2_x1_8_b0 dl_and2_x1_8_b1 dl_and2_x1_8_y0 dl_and2_x1_8_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_8_y0 dl_and2_x1_8_y0 aggressor 1f

* dl_and2_x1_9: A0 up, B0 up, A0 down; Y0 held high, Y1 held low
v_dl_and2_x1_9_a0 dl_and2_x1_9_a0 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
v_dl_and2_x1_9_a1 dl_and2_x1_9_a1 0 pwl(0 0)
v_dl_and2_x1_9_b0 dl_and2_x1_9_b0 0 pwl(0 0 3n 0 3.1n {vdd})
v_dl_and2_x1_9_b1 dl_and2_x1_9_b1 0 pwl(0 0)
xdl_and2_x1_9 dl_and2_x1_9_a0 dl_and2_x1_9_a1 dl_and2_x1_9_b0 dl_and2_x1_9_b1 dl_and2_x1_9_y0 dl_and2_x1_9_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_9_y0 dl_and2_x1_9_y0 aggressor 1f
c_dl_and2_x1_9_y1 dl_and2_x1_9_y1 aggressor 1f

* dl_and2_x1_10: A0 up, B0 up, B0 down; Y0 held high, Y1 held low
v_dl_and2_x1_10_a0 dl_and2_x1_10_a0 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_and2_x1_10_a1 dl_and2_x1_10_a1 0 pwl(0 0)
v_dl_and2_x1_10_b0 dl_and2_x1_10_b0 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0)
v_dl_and2_x1_10_b1 dl_and2_x1_10_b1 0 pwl(0 0)
xdl_and2_x1_10 dl_and2_x1_10_a0 dl_and2_x1_10_a1 dl_and2_x1_10_b0 dl_and2_x1_10_b1 dl_and2_x1_10_y0 dl_and2_x1_10_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_10_y0 dl_and2_x1_10_y0 aggressor 1f
c_dl_and2_x1_10_y1 dl_and2_x1_10_y1 aggressor 1f

* dl_and2_x1_11: A0 up, B1 up, A0 down; Y0 held high, Y1 held low
v_dl_and2_x1_11_a0 dl_and2_x1_11_a0 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
v_dl_and2_x1_11_a1 dl_and2_x1_11_a1 0 pwl(0 0)
v_dl_and2_x1_11_b0 dl_and2_x1_11_b0 0 pwl(0 0)
v_dl_and2_x1_11_b1 dl_and2_x1_11_b1 0 pwl(0 0 3n 0 3.1n {vdd})
xdl_and2_x1_11 dl_and2_x1_11_a0 dl_and2_x1_11_a1 dl_and2_x1_11_b0 dl_and2_x1_11_b1 dl_and2_x1_11_y0 dl_and2_x1_11_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_11_y0 dl_and2_x1_11_y0 aggressor 1f
c_dl_and2_x1_11_y1 dl_and2_x1_11_y1 aggressor 1f

* dl_and2_x1_12: A1 up, B0 up, B0 down; Y0 held high, Y1 held low
v_dl_and2_x1_12_a0 dl_and2_x1_12_a0 0 pwl(0 0)
v_dl_and2_x1_12_a1 dl_and2_x1_12_a1 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_and2_x1_12_b0 dl_and2_x1_12_b0 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0)
v_dl_and2_x1_12_b1 dl_and2_x1_12_b1 0 pwl(0 0)
xdl_and2_x1_12 dl_and2_x1_12_a0 dl_and2_x1_12_a1 dl_and2_x1_12_b0 dl_and2_x1_12_b1 dl_and2_x1_12_y0 dl_and2_x1_12_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_12_y0 dl_and2_x1_12_y0 aggressor 1f
c_dl_and2_x1_12_y1 dl_and2_x1_12_y1 aggressor 1f

* dl_and2_x1_13: A1 up, B1 up, A1 down; Y0 held low, Y1 held high
v_dl_and2_x1_13_a0 dl_and2_x1_13_a0 0 pwl(0 0)
v_dl_and2_x1_13_a1 dl_and2_x1_13_a1 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
v_dl_and2_x1_13_b0 dl_and2_x1_13_b0 0 pwl(0 0)
v_dl_and2_x1_13_b1 dl_and2_x1_13_b1 0 pwl(0 0 3n 0 3.1n {vdd})
xdl_and2_x1_13 dl_and2_x1_13_a0 dl_and2_x1_13_a1 dl_and2_x1_13_b0 dl_and2_x1_13_b1 dl_and2_x1_13_y0 dl_and2_x1_13_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_13_y0 dl_and2_x1_13_y0 aggressor 1f
c_dl_and2_x1_13_y1 dl_and2_x1_13_y1 aggressor 1f

* dl_and2_x1_14: A1 up, B1 up, B1 down; Y0 held low, Y1 held high
v_dl_and2_x1_14_a0 dl_and2_x1_14_a0 0 pwl(0 0)
v_dl_and2_x1_14_a1 dl_and2_x1_14_a1 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_and2_x1_14_b0 dl_and2_x1_14_b0 0 pwl(0 0)
v_dl_and2_x1_14_b1 dl_and2_x1_14_b1 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0)
xdl_and2_x1_14 dl_and2_x1_14_a0 dl_and2_x1_14_a1 dl_and2_x1_14_b0 dl_and2_x1_14_b1 dl_and2_x1_14_y0 dl_and2_x1_14_y1 0 0 vpwr vpwr dl_and2_x1
c_dl_and2_x1_14_y0 dl_and2_x1_14_y0 aggressor 1f
c_dl_and2_x1_14_y1 dl_and2_x1_14_y1 aggressor 1f

* dl_xor2_x1_1: A0 up; Y0 held low, Y1 held low
v_dl_xor2_x1_1_a0 dl_xor2_x1_1_a0 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_xor2_x1_1_a1 dl_xor2_x1_1_a1 0 pwl(0 0)
v_dl_xor2_x1_1_b0 dl_xor2_x1_1_b0 0 pwl(0 0)
v_dl_xor2_x1_1_b1 dl_xor2_x1_1_b1 0 pwl(0 0)
xdl_xor2_x1_1 dl_xor2_x1_1_a0 dl_xor2_x1_1_a1 dl_xor2_x1_1_b0 dl_xor2_x1_1_b1 dl_xor2_x1_1_y0 dl_xor2_x1_1_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_1_y0 dl_xor2_x1_1_y0 aggressor 1f
c_dl_xor2_x1_1_y1 dl_xor2_x1_1_y1 aggressor 1f

* dl_xor2_x1_2: A1 up; Y0 held low, Y1 held low
v_dl_xor2_x1_2_a0 dl_xor2_x1_2_a0 0 pwl(0 0)
v_dl_xor2_x1_2_a1 dl_xor2_x1_2_a1 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_xor2_x1_2_b0 dl_xor2_x1_2_b0 0 pwl(0 0)
v_dl_xor2_x1_2_b1 dl_xor2_x1_2_b1 0 pwl(0 0)
xdl_xor2_x1_2 dl_xor2_x1_2_a0 dl_xor2_x1_2_a1 dl_xor2_x1_2_b0 dl_xor2_x1_2_b1 dl_xor2_x1_2_y0 dl_xor2_x1_2_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_2_y0 dl_xor2_x1_2_y0 aggressor 1f
c_dl_xor2_x1_2_y1 dl_xor2_x1_2_y1 aggressor 1f

* dl_xor2_x1_3: B0 up; Y0 held low, Y1 held low
v_dl_xor2_x1_3_a0 dl_xor2_x1_3_a0 0 pwl(0 0)
v_dl_xor2_x1_3_a1 dl_xor2_x1_3_a1 0 pwl(0 0)
v_dl_xor2_x1_3_b0 dl_xor2_x1_3_b0 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_xor2_x1_3_b1 dl_xor2_x1_3_b1 0 pwl(0 0)
xdl_xor2_x1_3 dl_xor2_x1_3_a0 dl_xor2_x1_3_a1 dl_xor2_x1_3_b0 dl_xor2_x1_3_b1 dl_xor2_x1_3_y0 dl_xor2_x1_3_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_3_y0 dl_xor2_x1_3_y0 aggressor 1f
c_dl_xor2_x1_3_y1 dl_xor2_x1_3_y1 aggressor 1f

* dl_xor2_x1_4: B1 up; Y0 held low, Y1 held low
v_dl_xor2_x1_4_a0 dl_xor2_x1_4_a0 0 pwl(0 0)
v_dl_xor2_x1_4_a1 dl_xor2_x1_4_a1 0 pwl(0 0)
v_dl_xor2_x1_4_b0 dl_xor2_x1_4_b0 0 pwl(0 0)
v_dl_xor2_x1_4_b1 dl_xor2_x1_4_b1 0 pwl(0 0 1n 0 1.1n {vdd})
xdl_xor2_x1_4 dl_xor2_x1_4_a0 dl_xor2_x1_4_a1 dl_xor2_x1_4_b0 dl_xor2_x1_4_b1 dl_xor2_x1_4_y0 dl_xor2_x1_4_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_4_y0 dl_xor2_x1_4_y0 aggressor 1f
c_dl_xor2_x1_4_y1 dl_xor2_x1_4_y1 aggressor 1f

* dl_xor2_x1_5: A0 up, B0 up; Y1 held low
v_dl_xor2_x1_5_a0 dl_xor2_x1_5_a0 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_xor2_x1_5_a1 dl_xor2_x1_5_a1 0 pwl(0 0)
v_dl_xor2_x1_5_b0 dl_xor2_x1_5_b0 0 pwl(0 0 3n 0 3.1n {vdd})
v_dl_xor2_x1_5_b1 dl_xor2_x1_5_b1 0 pwl(0 0)
xdl_xor2_x1_5 dl_xor2_x1_5_a0 dl_xor2_x1_5_a1 dl_xor2_x1_5_b0 dl_xor2_x1_5_b1 dl_xor2_x1_5_y0 dl_xor2_x1_5_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_5_y1 dl_xor2_x1_5_y1 aggressor 1f

* dl_xor2_x1_6: A0 up, B1 up; Y0 held low
v_dl_xor2_x1_6_a0 dl_xor2_x1_6_a0 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_xor2_x1_6_a1 dl_xor2_x1_6_a1 0 pwl(0 0)
v_dl_xor2_x1_6_b0 dl_xor2_x1_6_b0 0 pwl(0 0)
v_dl_xor2_x1_6_b1 dl_xor2_x1_6_b1 0 pwl(0 0 3n 0 3.1n {vdd})
xdl_xor2_x1_6 dl_xor2_x1_6_a0 dl_xor2_x1_6_a1 dl_xor2_x1_6_b0 dl_xor2_x1_6_b1 dl_xor2_x1_6_y0 dl_xor2_x1_6_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_6_y0 dl_xor2_x1_6_y0 aggressor 1f

* dl_xor2_x1_7: A1 up, B0 up; Y0 held low
v_dl_xor2_x1_7_a0 dl_xor2_x1_7_a0 0 pwl(0 0)
v_dl_xor2_x1_7_a1 dl_xor2_x1_7_a1 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_xor2_x1_7_b0 dl_xor2_x1_7_b0 0 pwl(0 0 3n 0 3.1n {vdd})
v_dl_xor2_x1_7_b1 dl_xor2_x1_7_b1 0 pwl(0 0)
xdl_xor2_x1_7 dl_xor2_x1_7_a0 dl_xor2_x1_7_a1 dl_xor2_x1_7_b0 dl_xor2_x1_7_b1 dl_xor2_x1_7_y0 dl_xor2_x1_7_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_7_y0 dl_xor2_x1_7_y0 aggressor 1f

* dl_xor2_x1_8: A1 up, B1 up; Y1 held low
v_dl_xor2_x1_8_a0 dl_xor2_x1_8_a0 0 pwl(0 0)
v_dl_xor2_x1_8_a1 dl_xor2_x1_8_a1 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_xor2_x1_8_b0 dl_xor2_x1_8_b0 0 pwl(0 0)
v_dl_xor2_x1_8_b1 dl_xor2_x1_8_b1 0 pwl(0 0 3n 0 3.1n {vdd})
xdl_xor2_x1_8 dl_xor2_x1_8_a0 dl_xor2_x1_8_a1 dl_xor2_x1_8_b0 dl_xor2_x1_8_b1 dl_xor2_x1_8_y0 dl_xor2_x1_8_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_8_y1 dl_xor2_x1_8_y1 aggressor 1f

* dl_xor2_x1_9: A0 up, B0 up, A0 down; Y0 held high, Y1 held low
v_dl_xor2_x1_9_a0 dl_xor2_x1_9_a0 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
v_dl_xor2_x1_9_a1 dl_xor2_x1_9_a1 0 pwl(0 0)
v_dl_xor2_x1_9_b0 dl_xor2_x1_9_b0 0 pwl(0 0 3n 0 3.1n {vdd})
v_dl_xor2_x1_9_b1 dl_xor2_x1_9_b1 0 pwl(0 0)
xdl_xor2_x1_9 dl_xor2_x1_9_a0 dl_xor2_x1_9_a1 dl_xor2_x1_9_b0 dl_xor2_x1_9_b1 dl_xor2_x1_9_y0 dl_xor2_x1_9_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_9_y0 dl_xor2_x1_9_y0 aggressor 1f
c_dl_xor2_x1_9_y1 dl_xor2_x1_9_y1 aggressor 1f

* dl_xor2_x1_10: A0 up, B0 up, B0 down; Y0 held high, Y1 held low
v_dl_xor2_x1_10_a0 dl_xor2_x1_10_a0 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_xor2_x1_10_a1 dl_xor2_x1_10_a1 0 pwl(0 0)
v_dl_xor2_x1_10_b0 dl_xor2_x1_10_b0 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0)
v_dl_xor2_x1_10_b1 dl_xor2_x1_10_b1 0 pwl(0 0)
xdl_xor2_x1_10 dl_xor2_x1_10_a0 dl_xor2_x1_10_a1 dl_xor2_x1_10_b0 dl_xor2_x1_10_b1 dl_xor2_x1_10_y0 dl_xor2_x1_10_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_10_y0 dl_xor2_x1_10_y0 aggressor 1f
c_dl_xor2_x1_10_y1 dl_xor2_x1_10_y1 aggressor 1f

* dl_xor2_x1_11: A0 up, B1 up, A0 down; Y0 held low, Y1 held high
v_dl_xor2_x1_11_a0 dl_xor2_x1_11_a0 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
v_dl_xor2_x1_11_a1 dl_xor2_x1_11_a1 0 pwl(0 0)
v_dl_xor2_x1_11_b0 dl_xor2_x1_11_b0 0 pwl(0 0)
v_dl_xor2_x1_11_b1 dl_xor2_x1_11_b1 0 pwl(0 0 3n 0 3.1n {vdd})
xdl_xor2_x1_11 dl_xor2_x1_11_a0 dl_xor2_x1_11_a1 dl_xor2_x1_11_b0 dl_xor2_x1_11_b1 dl_xor2_x1_11_y0 dl_xor2_x1_11_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_11_y0 dl_xor2_x1_11_y0 aggressor 1f
c_dl_xor2_x1_11_y1 dl_xor2_x1_11_y1 aggressor 1f

* dl_xor2_x1_12: A0 up, B1 up, B1 down; Y0 held low, Y1 held high
v_dl_xor2_x1_12_a0 dl_xor2_x1_12_a0 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_xor2_x1_12_a1 dl_xor2_x1_12_a1 0 pwl(0 0)
v_dl_xor2_x1_12_b0 dl_xor2_x1_12_b0 0 pwl(0 0)
v_dl_xor2_x1_12_b1 dl_xor2_x1_12_b1 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0)
xdl_xor2_x1_12 dl_xor2_x1_12_a0 dl_xor2_x1_12_a1 dl_xor2_x1_12_b0 dl_xor2_x1_12_b1 dl_xor2_x1_12_y0 dl_xor2_x1_12_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_12_y0 dl_xor2_x1_12_y0 aggressor 1f
c_dl_xor2_x1_12_y1 dl_xor2_x1_12_y1 aggressor 1f

* dl_xor2_x1_13: A1 up, B0 up, A1 down; Y0 held low, Y1 held high
v_dl_xor2_x1_13_a0 dl_xor2_x1_13_a0 0 pwl(0 0)
v_dl_xor2_x1_13_a1 dl_xor2_x1_13_a1 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
v_dl_xor2_x1_13_b0 dl_xor2_x1_13_b0 0 pwl(0 0 3n 0 3.1n {vdd})
v_dl_xor2_x1_13_b1 dl_xor2_x1_13_b1 0 pwl(0 0)
xdl_xor2_x1_13 dl_xor2_x1_13_a0 dl_xor2_x1_13_a1 dl_xor2_x1_13_b0 dl_xor2_x1_13_b1 dl_xor2_x1_13_y0 dl_xor2_x1_13_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_13_y0 dl_xor2_x1_13_y0 aggressor 1f
c_dl_xor2_x1_13_y1 dl_xor2_x1_13_y1 aggressor 1f

* dl_xor2_x1_14: A1 up, B0 up, B0 down; Y0 held low, Y1 held high
v_dl_xor2_x1_14_a0 dl_xor2_x1_14_a0 0 pwl(0 0)
v_dl_xor2_x1_14_a1 dl_xor2_x1_14_a1 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_xor2_x1_14_b0 dl_xor2_x1_14_b0 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0)
v_dl_xor2_x1_14_b1 dl_xor2_x1_14_b1 0 pwl(0 0)
xdl_xor2_x1_14 dl_xor2_x1_14_a0 dl_xor2_x1_14_a1 dl_xor2_x1_14_b0 dl_xor2_x1_14_b1 dl_xor2_x1_14_y0 dl_xor2_x1_14_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_14_y0 dl_xor2_x1_14_y0 aggressor 1f
c_dl_xor2_x1_14_y1 dl_xor2_x1_14_y1 aggressor 1f

* dl_xor2_x1_15: A1 up, B1 up, A1 down; Y0 held high, Y1 held low
v_dl_xor2_x1_15_a0 dl_xor2_x1_15_a0 0 pwl(0 0)
v_dl_xor2_x1_15_a1 dl_xor2_x1_15_a1 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
v_dl_xor2_x1_15_b0 dl_xor2_x1_15_b0 0 pwl(0 0)
v_dl_xor2_x1_15_b1 dl_xor2_x1_15_b1 0 pwl(0 0 3n 0 3.1n {vdd})
xdl_xor2_x1_15 dl_xor2_x1_15_a0 dl_xor2_x1_15_a1 dl_xor2_x1_15_b0 dl_xor2_x1_15_b1 dl_xor2_x1_15_y0 dl_xor2_x1_15_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_15_y0 dl_xor2_x1_15_y0 aggressor 1f
c_dl_xor2_x1_15_y1 dl_xor2_x1_15_y1 aggressor 1f

* dl_xor2_x1_16: A1 up, B1 up, B1 down; Y0 held high, Y1 held low
v_dl_xor2_x1_16_a0 dl_xor2_x1_16_a0 0 pwl(0 0)
v_dl_xor2_x1_16_a1 dl_xor2_x1_16_a1 0 pwl(0 0 1n 0 1.1n {vdd})
v_dl_xor2_x1_16_b0 dl_xor2_x1_16_b0 0 pwl(0 0)
v_dl_xor2_x1_16_b1 dl_xor2_x1_16_b1 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0)
xdl_xor2_x1_16 dl_xor2_x1_16_a0 dl_xor2_x1_16_a1 dl_xor2_x1_16_b0 dl_xor2_x1_16_b1 dl_xor2_x1_16_y0 dl_xor2_x1_16_y1 0 0 vpwr vpwr dl_xor2_x1
c_dl_xor2_x1_16_y0 dl_xor2_x1_16_y0 aggressor 1f
c_dl_xor2_x1_16_y1 dl_xor2_x1_16_y1 aggressor 1f

.option method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
tran 10n 100010n 0 10n
wrdata hold.txt v(vpwr) v(aggressor) v(c2_x1_1_a) v(c2_x1_1_b) v(c2_x1_1_y) v(xc2_x1_1.n) v(c2_x1_2_a) v(c2_x1_2_b) v(c2_x1_2_y) v(xc2_x1_2.n) v(c2_x1_3_a) v(c2_x1_3_b) v(c2_x1_3_y) v(xc2_x1_3.n) v(c2_x1_4_a) v(c2_x1_4_b) v(c2_x1_4_y) v(xc2_x1_4.n) v(dl_and2_x1_1_a0) v(dl_and2_x1_1_a1) v(dl_and2_x1_1_b0) v(dl_and2_x1_1_b1) v(dl_and2_x1_1_y0) v(xdl_and2_x1_1.n0) v(dl_and2_x1_1_y1) v(xdl_and2_x1_1.n1) v(dl_and2_x1_2_a0) v(dl_and2_x1_2_a1) v(dl_and2_x1_2_b0) v(dl_and2_x1_2_b1) v(dl_and2_x1_2_y0) v(xdl_and2_x1_2.n0) v(dl_and2_x1_2_y1) v(xdl_and2_x1_2.n1) v(dl_and2_x1_3_a0) v(dl_and2_x1_3_a1) v(dl_and2_x1_3_b0) v(dl_and2_x1_3_b1) v(dl_and2_x1_3_y0) v(xdl_and2_x1_3.n0) v(dl_and2_x1_3_y1) v(xdl_and2_x1_3.n1) v(dl_and2_x1_4_a0) v(dl_and2_x1_4_a1) v(dl_and2_x1_4_b0) v(dl_and2_x1_4_b1) v(dl_and2_x1_4_y0) v(xdl_and2_x1_4.n0) v(dl_and2_x1_4_y1) v(xdl_and2_x1_4.n1) v(dl_and2_x1_5_a0) v(dl_and2_x1_5_a1) v(dl_and2_x1_5_b0) v(dl_and2_x1_5_b1) v(dl_and2_x1_5_y1) v(xdl_and2_x1_5.n1) v(dl_and2_x1_6_a0) v(dl_and2_x1_6_a1) v(dl_and2_x1_6_b0) v(dl_and2_x1_6_b1) v(dl_and2_x1_6_y1) v(xdl_and2_x1_6.n1) v(dl_and2_x1_7_a0) v(dl_and2_x1_7_a1) v(dl_and2_x1_7_b0) v(dl_and2_x1_7_b1) v(dl_and2_x1_7_y1) v(xdl_and2_x1_7.n1) v(dl_and2_x1_8_a0) v(dl_and2_x1_8_a1) v(dl_and2_x1_8_b0) v(dl_and2_x1_8_b1) v(dl_and2_x1_8_y0) v(xdl_and2_x1_8.n0) v(dl_and2_x1_9_a0) v(dl_and2_x1_9_a1) v(dl_and2_x1_9_b0) v(dl_and2_x1_9_b1) v(dl_and2_x1_9_y0) v(xdl_and2_x1_9.n0) v(dl_and2_x1_9_y1) v(xdl_and2_x1_9.n1) v(dl_and2_x1_10_a0) v(dl_and2_x1_10_a1) v(dl_and2_x1_10_b0) v(dl_and2_x1_10_b1) v(dl_and2_x1_10_y0) v(xdl_and2_x1_10.n0) v(dl_and2_x1_10_y1) v(xdl_and2_x1_10.n1) v(dl_and2_x1_11_a0) v(dl_and2_x1_11_a1) v(dl_and2_x1_11_b0) v(dl_and2_x1_11_b1) v(dl_and2_x1_11_y0) v(xdl_and2_x1_11.n0) v(dl_and2_x1_11_y1) v(xdl_and2_x1_11.n1) v(dl_and2_x1_12_a0) v(dl_and2_x1_12_a1) v(dl_and2_x1_12_b0) v(dl_and2_x1_12_b1) v(dl_and2_x1_12_y0) v(xdl_and2_x1_12.n0) v(dl_and2_x1_12_y1) v(xdl_and2_x1_12.n1) v(dl_and2_x1_13_a0) v(dl_and2_x1_13_a1) v(dl_and2_x1_13_b0) v(dl_and2_x1_13_b1) v(dl_and2_x1_13_y0) v(xdl_and2_x1_13.n0) v(dl_and2_x1_13_y1) v(xdl_and2_x1_13.n1) v(dl_and2_x1_14_a0) v(dl_and2_x1_14_a1) v(dl_and2_x1_14_b0) v(dl_and2_x1_14_b1) v(dl_and2_x1_14_y0) v(xdl_and2_x1_14.n0) v(dl_and2_x1_14_y1) v(xdl_and2_x1_14.n1) v(dl_xor2_x1_1_a0) v(dl_xor2_x1_1_a1) v(dl_xor2_x1_1_b0) v(dl_xor2_x1_1_b1) v(dl_xor2_x1_1_y0) v(xdl_xor2_x1_1.n0) v(dl_xor2_x1_1_y1) v(xdl_xor2_x1_1.n1) v(dl_xor2_x1_2_a0) v(dl_xor2_x1_2_a1) v(dl_xor2_x1_2_b0) v(dl_xor2_x1_2_b1) v(dl_xor2_x1_2_y0) v(xdl_xor2_x1_2.n0) v(dl_xor2_x1_2_y1) v(xdl_xor2_x1_2.n1) v(dl_xor2_x1_3_a0) v(dl_xor2_x1_3_a1) v(dl_xor2_x1_3_b0) v(dl_xor2_x1_3_b1) v(dl_xor2_x1_3_y0) v(xdl_xor2_x1_3.n0) v(dl_xor2_x1_3_y1) v(xdl_xor2_x1_3.n1) v(dl_xor2_x1_4_a0) v(dl_xor2_x1_4_a1) v(dl_xor2_x1_4_b0) v(dl_xor2_x1_4_b1) v(dl_xor2_x1_4_y0) v(xdl_xor2_x1_4.n0) v(dl_xor2_x1_4_y1) v(xdl_xor2_x1_4.n1) v(dl_xor2_x1_5_a0) v(dl_xor2_x1_5_a1) v(dl_xor2_x1_5_b0) v(dl_xor2_x1_5_b1) v(dl_xor2_x1_5_y1) v(xdl_xor2_x1_5.n1) v(dl_xor2_x1_6_a0) v(dl_xor2_x1_6_a1) v(dl_xor2_x1_6_b0) v(dl_xor2_x1_6_b1) v(dl_xor2_x1_6_y0) v(xdl_xor2_x1_6.n0) v(dl_xor2_x1_7_a0) v(dl_xor2_x1_7_a1) v(dl_xor2_x1_7_b0) v(dl_xor2_x1_7_b1) v(dl_xor2_x1_7_y0) v(xdl_xor2_x1_7.n0) v(dl_xor2_x1_8_a0) v(dl_xor2_x1_8_a1) v(dl_xor2_x1_8_b0) v(dl_xor2_x1_8_b1) v(dl_xor2_x1_8_y1) v(xdl_xor2_x1_8.n1) v(dl_xor2_x1_9_a0) v(dl_xor2_x1_9_a1) v(dl_xor2_x1_9_b0) v(dl_xor2_x1_9_b1) v(dl_xor2_x1_9_y0) v(xdl_xor2_x1_9.n0) v(dl_xor2_x1_9_y1) v(xdl_xor2_x1_9.n1) v(dl_xor2_x1_10_a0) v(dl_xor2_x1_10_a1) v(dl_xor2_x1_10_b0) v(dl_xor2_x1_10_b1) v(dl_xor2_x1_10_y0) v(xdl_xor2_x1_10.n0) v(dl_xor2_x1_10_y1) v(xdl_xor2_x1_10.n1) v(dl_xor2_x1_11_a0) v(dl_xor2_x1_11_a1) v(dl_xor2_x1_11_b0) v(dl_xor2_x1_11_b1) v(dl_xor2_x1_11_y0) v(xdl_xor2_x1_11.n0) v(dl_xor2_x1_11_y1) v(xdl_xor2_x1_11.n1) v(dl_xor2_x1_12_a0) v(dl_xor2_x1_12_a1) v(dl_xor2_x1_12_b0) v(dl_xor2_x1_12_b1) v(dl_xor2_x1_12_y0) v(xdl_xor2_x1_12.n0) v(dl_xor2_x1_12_y1) v(xdl_xor2_x1_12.n1) v(dl_xor2_x1_13_a0) v(dl_xor2_x1_13_a1) v(dl_xor2_x1_13_b0) v(dl_xor2_x1_13_b1) v(dl_xor2_x1_13_y0) v(xdl_xor2_x1_13.n0) v(dl_xor2_x1_13_y1) v(xdl_xor2_x1_13.n1) v(dl_xor2_x1_14_a0) v(dl_xor2_x1_14_a1) v(dl_xor2_x1_14_b0) v(dl_xor2_x1_14_b1) v(dl_xor2_x1_14_y0) v(xdl_xor2_x1_14.n0) v(dl_xor2_x1_14_y1) v(xdl_xor2_x1_14.n1) v(dl_xor2_x1_15_a0) v(dl_xor2_x1_15_a1) v(dl_xor2_x1_15_b0) v(dl_xor2_x1_15_b1) v(dl_xor2_x1_15_y0) v(xdl_xor2_x1_15.n0) v(dl_xor2_x1_15_y1) v(xdl_xor2_x1_15.n1) v(dl_xor2_x1_16_a0) v(dl_xor2_x1_16_a1) v(dl_xor2_x1_16_b0) v(dl_xor2_x1_16_b1) v(dl_xor2_x1_16_y0) v(xdl_xor2_x1_16.n0) v(dl_xor2_x1_16_y1) v(xdl_xor2_x1_16.n1)
echo input_ramp_ps = 100
echo max_step_ns = 10
.endc
.end
