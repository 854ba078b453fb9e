unit_core_collapse: collapse of vddc15 on the extracted core, code 01
* ============================================================================
* core_collapse.sp  column supply collapse across the drawn core
* ============================================================================

* ----------------------------------------------------------------------------
* supplies, bitlines precharged, wordlines off
* ----------------------------------------------------------------------------
vvdd      vdd      0    {vdd}

* ----------------------------------------------------------------------------
* tap at code 01 (2/18 of vdd)
* ----------------------------------------------------------------------------
* The tap is a source behind 90 kohm, the source resistance of tap 01 and
* its selector at ss_cold, with the 2 pF decoupling of assist_ref to vdd, so
* that the kick of the 16 clamp gates is as in the macro.
vtap_s    tap_s    0    {2 * vdd / 18}
rtap      tap_s    vtap 90k
ctap      vtap     vdd  2p

* ----------------------------------------------------------------------------
* wa pulse as in a write, through the driver of the header row
* ----------------------------------------------------------------------------
vwa_n     wa_s     0    pulse({vdd} 0 1.0n 100p 100p 5.0n 100n)
rwa       wa_s     wa_in      1k
xwa_p     wa  wa_in vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwa_n     wa  wa_in 0   0   sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* core
* ----------------------------------------------------------------------------
xcore
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ wa vtap 0 vdd 0
+ core16x16

* checkerboard
.ic v(xcore.xarray.xc0_0.q)={vdd} v(xcore.xarray.xc0_0.qb)=0
.ic v(xcore.xarray.xc0_1.q)=0 v(xcore.xarray.xc0_1.qb)={vdd}
.ic v(xcore.xarray.xc0_2.q)={vdd} v(xcore.xarray.xc0_2.qb)=0
.ic v(xcore.xarray.xc0_3.q)=0 v(xcore.xarray.xc0_3.qb)={vdd}
.ic v(xcore.xarray.xc0_4.q)={vdd} v(xcore.xarray.xc0_4.qb)=0
.ic v(xcore.xarray.xc0_5.q)=0 v(xcore.xarray.xc0_5.qb)={vdd}
.ic v(xcore.xarray.xc0_6.q)={vdd} v(xcore.xarray.xc0_6.qb)=0
.ic v(xcore.xarray.xc0_7.q)=0 v(xcore.xarray.xc0_7.qb)={vdd}
.ic v(xcore.xarray.xc0_8.q)={vdd} v(xcore.xarray.xc0_8.qb)=0
.ic v(xcore.xarray.xc0_9.q)=0 v(xcore.xarray.xc0_9.qb)={vdd}
.ic v(xcore.xarray.xc0_10.q)={vdd} v(xcore.xarray.xc0_10.qb)=0
.ic v(xcore.xarray.xc0_11.q)=0 v(xcore.xarray.xc0_11.qb)={vdd}
.ic v(xcore.xarray.xc0_12.q)={vdd} v(xcore.xarray.xc0_12.qb)=0
.ic v(xcore.xarray.xc0_13.q)=0 v(xcore.xarray.xc0_13.qb)={vdd}
.ic v(xcore.xarray.xc0_14.q)={vdd} v(xcore.xarray.xc0_14.qb)=0
.ic v(xcore.xarray.xc0_15.q)=0 v(xcore.xarray.xc0_15.qb)={vdd}
.ic v(xcore.xarray.xc1_0.q)=0 v(xcore.xarray.xc1_0.qb)={vdd}
.ic v(xcore.xarray.xc1_1.q)={vdd} v(xcore.xarray.xc1_1.qb)=0
.ic v(xcore.xarray.xc1_2.q)=0 v(xcore.xarray.xc1_2.qb)={vdd}
.ic v(xcore.xarray.xc1_3.q)={vdd} v(xcore.xarray.xc1_3.qb)=0
.ic v(xcore.xarray.xc1_4.q)=0 v(xcore.xarray.xc1_4.qb)={vdd}
.ic v(xcore.xarray.xc1_5.q)={vdd} v(xcore.xarray.xc1_5.qb)=0
.ic v(xcore.xarray.xc1_6.q)=0 v(xcore.xarray.xc1_6.qb)={vdd}
.ic v(xcore.xarray.xc1_7.q)={vdd} v(xcore.xarray.xc1_7.qb)=0
.ic v(xcore.xarray.xc1_8.q)=0 v(xcore.xarray.xc1_8.qb)={vdd}
.ic v(xcore.xarray.xc1_9.q)={vdd} v(xcore.xarray.xc1_9.qb)=0
.ic v(xcore.xarray.xc1_10.q)=0 v(xcore.xarray.xc1_10.qb)={vdd}
.ic v(xcore.xarray.xc1_11.q)={vdd} v(xcore.xarray.xc1_11.qb)=0
.ic v(xcore.xarray.xc1_12.q)=0 v(xcore.xarray.xc1_12.qb)={vdd}
.ic v(xcore.xarray.xc1_13.q)={vdd} v(xcore.xarray.xc1_13.qb)=0
.ic v(xcore.xarray.xc1_14.q)=0 v(xcore.xarray.xc1_14.qb)={vdd}
.ic v(xcore.xarray.xc1_15.q)={vdd} v(xcore.xarray.xc1_15.qb)=0
.ic v(xcore.xarray.xc2_0.q)={vdd} v(xcore.xarray.xc2_0.qb)=0
.ic v(xcore.xarray.xc2_1.q)=0 v(xcore.xarray.xc2_1.qb)={vdd}
.ic v(xcore.xarray.xc2_2.q)={vdd} v(xcore.xarray.xc2_2.qb)=0
.ic v(xcore.xarray.xc2_3.q)=0 v(xcore.xarray.xc2_3.qb)={vdd}
.ic v(xcore.xarray.xc2_4.q)={vdd} v(xcore.xarray.xc2_4.qb)=0
.ic v(xcore.xarray.xc2_5.q)=0 v(xcore.xarray.xc2_5.qb)={vdd}
.ic v(xcore.xarray.xc2_6.q)={vdd} v(xcore.xarray.xc2_6.qb)=0
.ic v(xcore.xarray.xc2_7.q)=0 v(xcore.xarray.xc2_7.qb)={vdd}
.ic v(xcore.xarray.xc2_8.q)={vdd} v(xcore.xarray.xc2_8.qb)=0
.ic v(xcore.xarray.xc2_9.q)=0 v(xcore.xarray.xc2_9.qb)={vdd}
.ic v(xcore.xarray.xc2_10.q)={vdd} v(xcore.xarray.xc2_10.qb)=0
.ic v(xcore.xarray.xc2_11.q)=0 v(xcore.xarray.xc2_11.qb)={vdd}
.ic v(xcore.xarray.xc2_12.q)={vdd} v(xcore.xarray.xc2_12.qb)=0
.ic v(xcore.xarray.xc2_13.q)=0 v(xcore.xarray.xc2_13.qb)={vdd}
.ic v(xcore.xarray.xc2_14.q)={vdd} v(xcore.xarray.xc2_14.qb)=0
.ic v(xcore.xarray.xc2_15.q)=0 v(xcore.xarray.xc2_15.qb)={vdd}
.ic v(xcore.xarray.xc3_0.q)=0 v(xcore.xarray.xc3_0.qb)={vdd}
.ic v(xcore.xarray.xc3_1.q)={vdd} v(xcore.xarray.xc3_1.qb)=0
.ic v(xcore.xarray.xc3_2.q)=0 v(xcore.xarray.xc3_2.qb)={vdd}
.ic v(xcore.xarray.xc3_3.q)={vdd} v(xcore.xarray.xc3_3.qb)=0
.ic v(xcore.xarray.xc3_4.q)=0 v(xcore.xarray.xc3_4.qb)={vdd}
.ic v(xcore.xarray.xc3_5.q)={vdd} v(xcore.xarray.xc3_5.qb)=0
.ic v(xcore.xarray.xc3_6.q)=0 v(xcore.xarray.xc3_6.qb)={vdd}
.ic v(xcore.xarray.xc3_7.q)={vdd} v(xcore.xarray.xc3_7.qb)=0
.ic v(xcore.xarray.xc3_8.q)=0 v(xcore.xarray.xc3_8.qb)={vdd}
.ic v(xcore.xarray.xc3_9.q)={vdd} v(xcore.xarray.xc3_9.qb)=0
.ic v(xcore.xarray.xc3_10.q)=0 v(xcore.xarray.xc3_10.qb)={vdd}
.ic v(xcore.xarray.xc3_11.q)={vdd} v(xcore.xarray.xc3_11.qb)=0
.ic v(xcore.xarray.xc3_12.q)=0 v(xcore.xarray.xc3_12.qb)={vdd}
.ic v(xcore.xarray.xc3_13.q)={vdd} v(xcore.xarray.xc3_13.qb)=0
.ic v(xcore.xarray.xc3_14.q)=0 v(xcore.xarray.xc3_14.qb)={vdd}
.ic v(xcore.xarray.xc3_15.q)={vdd} v(xcore.xarray.xc3_15.qb)=0
.ic v(xcore.xarray.xc4_0.q)={vdd} v(xcore.xarray.xc4_0.qb)=0
.ic v(xcore.xarray.xc4_1.q)=0 v(xcore.xarray.xc4_1.qb)={vdd}
.ic v(xcore.xarray.xc4_2.q)={vdd} v(xcore.xarray.xc4_2.qb)=0
.ic v(xcore.xarray.xc4_3.q)=0 v(xcore.xarray.xc4_3.qb)={vdd}
.ic v(xcore.xarray.xc4_4.q)={vdd} v(xcore.xarray.xc4_4.qb)=0
.ic v(xcore.xarray.xc4_5.q)=0 v(xcore.xarray.xc4_5.qb)={vdd}
.ic v(xcore.xarray.xc4_6.q)={vdd} v(xcore.xarray.xc4_6.qb)=0
.ic v(xcore.xarray.xc4_7.q)=0 v(xcore.xarray.xc4_7.qb)={vdd}
.ic v(xcore.xarray.xc4_8.q)={vdd} v(xcore.xarray.xc4_8.qb)=0
.ic v(xcore.xarray.xc4_9.q)=0 v(xcore.xarray.xc4_9.qb)={vdd}
.ic v(xcore.xarray.xc4_10.q)={vdd} v(xcore.xarray.xc4_10.qb)=0
.ic v(xcore.xarray.xc4_11.q)=0 v(xcore.xarray.xc4_11.qb)={vdd}
.ic v(xcore.xarray.xc4_12.q)={vdd} v(xcore.xarray.xc4_12.qb)=0
.ic v(xcore.xarray.xc4_13.q)=0 v(xcore.xarray.xc4_13.qb)={vdd}
.ic v(xcore.xarray.xc4_14.q)={vdd} v(xcore.xarray.xc4_14.qb)=0
.ic v(xcore.xarray.xc4_15.q)=0 v(xcore.xarray.xc4_15.qb)={vdd}
.ic v(xcore.xarray.xc5_0.q)=0 v(xcore.xarray.xc5_0.qb)={vdd}
.ic v(xcore.xarray.xc5_1.q)={vdd} v(xcore.xarray.xc5_1.qb)=0
.ic v(xcore.xarray.xc5_2.q)=0 v(xcore.xarray.xc5_2.qb)={vdd}
.ic v(xcore.xarray.xc5_3.q)={vdd} v(xcore.xarray.xc5_3.qb)=0
.ic v(xcore.xarray.xc5_4.q)=0 v(xcore.xarray.xc5_4.qb)={vdd}
.ic v(xcore.xarray.xc5_5.q)={vdd} v(xcore.xarray.xc5_5.qb)=0
.ic v(xcore.xarray.xc5_6.q)=0 v(xcore.xarray.xc5_6.qb)={vdd}
.ic v(xcore.xarray.xc5_7.q)={vdd} v(xcore.xarray.xc5_7.qb)=0
.ic v(xcore.xarray.xc5_8.q)=0 v(xcore.xarray.xc5_8.qb)={vdd}
.ic v(xcore.xarray.xc5_9.q)={vdd} v(xcore.xarray.xc5_9.qb)=0
.ic v(xcore.xarray.xc5_10.q)=0 v(xcore.xarray.xc5_10.qb)={vdd}
.ic v(xcore.xarray.xc5_11.q)={vdd} v(xcore.xarray.xc5_11.qb)=0
.ic v(xcore.xarray.xc5_12.q)=0 v(xcore.xarray.xc5_12.qb)={vdd}
.ic v(xcore.xarray.xc5_13.q)={vdd} v(xcore.xarray.xc5_13.qb)=0
.ic v(xcore.xarray.xc5_14.q)=0 v(xcore.xarray.xc5_14.qb)={vdd}
.ic v(xcore.xarray.xc5_15.q)={vdd} v(xcore.xarray.xc5_15.qb)=0
.ic v(xcore.xarray.xc6_0.q)={vdd} v(xcore.xarray.xc6_0.qb)=0
.ic v(xcore.xarray.xc6_1.q)=0 v(xcore.xarray.xc6_1.qb)={vdd}
.ic v(xcore.xarray.xc6_2.q)={vdd} v(xcore.xarray.xc6_2.qb)=0
.ic v(xcore.xarray.xc6_3.q)=0 v(xcore.xarray.xc6_3.qb)={vdd}
.ic v(xcore.xarray.xc6_4.q)={vdd} v(xcore.xarray.xc6_4.qb)=0
.ic v(xcore.xarray.xc6_5.q)=0 v(xcore.xarray.xc6_5.qb)={vdd}
.ic v(xcore.xarray.xc6_6.q)={vdd} v(xcore.xarray.xc6_6.qb)=0
.ic v(xcore.xarray.xc6_7.q)=0 v(xcore.xarray.xc6_7.qb)={vdd}
.ic v(xcore.xarray.xc6_8.q)={vdd} v(xcore.xarray.xc6_8.qb)=0
.ic v(xcore.xarray.xc6_9.q)=0 v(xcore.xarray.xc6_9.qb)={vdd}
.ic v(xcore.xarray.xc6_10.q)={vdd} v(xcore.xarray.xc6_10.qb)=0
.ic v(xcore.xarray.xc6_11.q)=0 v(xcore.xarray.xc6_11.qb)={vdd}
.ic v(xcore.xarray.xc6_12.q)={vdd} v(xcore.xarray.xc6_12.qb)=0
.ic v(xcore.xarray.xc6_13.q)=0 v(xcore.xarray.xc6_13.qb)={vdd}
.ic v(xcore.xarray.xc6_14.q)={vdd} v(xcore.xarray.xc6_14.qb)=0
.ic v(xcore.xarray.xc6_15.q)=0 v(xcore.xarray.xc6_15.qb)={vdd}
.ic v(xcore.xarray.xc7_0.q)=0 v(xcore.xarray.xc7_0.qb)={vdd}
.ic v(xcore.xarray.xc7_1.q)={vdd} v(xcore.xarray.xc7_1.qb)=0
.ic v(xcore.xarray.xc7_2.q)=0 v(xcore.xarray.xc7_2.qb)={vdd}
.ic v(xcore.xarray.xc7_3.q)={vdd} v(xcore.xarray.xc7_3.qb)=0
.ic v(xcore.xarray.xc7_4.q)=0 v(xcore.xarray.xc7_4.qb)={vdd}
.ic v(xcore.xarray.xc7_5.q)={vdd} v(xcore.xarray.xc7_5.qb)=0
.ic v(xcore.xarray.xc7_6.q)=0 v(xcore.xarray.xc7_6.qb)={vdd}
.ic v(xcore.xarray.xc7_7.q)={vdd} v(xcore.xarray.xc7_7.qb)=0
.ic v(xcore.xarray.xc7_8.q)=0 v(xcore.xarray.xc7_8.qb)={vdd}
.ic v(xcore.xarray.xc7_9.q)={vdd} v(xcore.xarray.xc7_9.qb)=0
.ic v(xcore.xarray.xc7_10.q)=0 v(xcore.xarray.xc7_10.qb)={vdd}
.ic v(xcore.xarray.xc7_11.q)={vdd} v(xcore.xarray.xc7_11.qb)=0
.ic v(xcore.xarray.xc7_12.q)=0 v(xcore.xarray.xc7_12.qb)={vdd}
.ic v(xcore.xarray.xc7_13.q)={vdd} v(xcore.xarray.xc7_13.qb)=0
.ic v(xcore.xarray.xc7_14.q)=0 v(xcore.xarray.xc7_14.qb)={vdd}
.ic v(xcore.xarray.xc7_15.q)={vdd} v(xcore.xarray.xc7_15.qb)=0
.ic v(xcore.xarray.xc8_0.q)={vdd} v(xcore.xarray.xc8_0.qb)=0
.ic v(xcore.xarray.xc8_1.q)=0 v(xcore.xarray.xc8_1.qb)={vdd}
.ic v(xcore.xarray.xc8_2.q)={vdd} v(xcore.xarray.xc8_2.qb)=0
.ic v(xcore.xarray.xc8_3.q)=0 v(xcore.xarray.xc8_3.qb)={vdd}
.ic v(xcore.xarray.xc8_4.q)={vdd} v(xcore.xarray.xc8_4.qb)=0
.ic v(xcore.xarray.xc8_5.q)=0 v(xcore.xarray.xc8_5.qb)={vdd}
.ic v(xcore.xarray.xc8_6.q)={vdd} v(xcore.xarray.xc8_6.qb)=0
.ic v(xcore.xarray.xc8_7.q)=0 v(xcore.xarray.xc8_7.qb)={vdd}
.ic v(xcore.xarray.xc8_8.q)={vdd} v(xcore.xarray.xc8_8.qb)=0
.ic v(xcore.xarray.xc8_9.q)=0 v(xcore.xarray.xc8_9.qb)={vdd}
.ic v(xcore.xarray.xc8_10.q)={vdd} v(xcore.xarray.xc8_10.qb)=0
.ic v(xcore.xarray.xc8_11.q)=0 v(xcore.xarray.xc8_11.qb)={vdd}
.ic v(xcore.xarray.xc8_12.q)={vdd} v(xcore.xarray.xc8_12.qb)=0
.ic v(xcore.xarray.xc8_13.q)=0 v(xcore.xarray.xc8_13.qb)={vdd}
.ic v(xcore.xarray.xc8_14.q)={vdd} v(xcore.xarray.xc8_14.qb)=0
.ic v(xcore.xarray.xc8_15.q)=0 v(xcore.xarray.xc8_15.qb)={vdd}
.ic v(xcore.xarray.xc9_0.q)=0 v(xcore.xarray.xc9_0.qb)={vdd}
.ic v(xcore.xarray.xc9_1.q)={vdd} v(xcore.xarray.xc9_1.qb)=0
.ic v(xcore.xarray.xc9_2.q)=0 v(xcore.xarray.xc9_2.qb)={vdd}
.ic v(xcore.xarray.xc9_3.q)={vdd} v(xcore.xarray.xc9_3.qb)=0
.ic v(xcore.xarray.xc9_4.q)=0 v(xcore.xarray.xc9_4.qb)={vdd}
.ic v(xcore.xarray.xc9_5.q)={vdd} v(xcore.xarray.xc9_5.qb)=0
.ic v(xcore.xarray.xc9_6.q)=0 v(xcore.xarray.xc9_6.qb)={vdd}
.ic v(xcore.xarray.xc9_7.q)={vdd} v(xcore.xarray.xc9_7.qb)=0
.ic v(xcore.xarray.xc9_8.q)=0 v(xcore.xarray.xc9_8.qb)={vdd}
.ic v(xcore.xarray.xc9_9.q)={vdd} v(xcore.xarray.xc9_9.qb)=0
.ic v(xcore.xarray.xc9_10.q)=0 v(xcore.xarray.xc9_10.qb)={vdd}
.ic v(xcore.xarray.xc9_11.q)={vdd} v(xcore.xarray.xc9_11.qb)=0
.ic v(xcore.xarray.xc9_12.q)=0 v(xcore.xarray.xc9_12.qb)={vdd}
.ic v(xcore.xarray.xc9_13.q)={vdd} v(xcore.xarray.xc9_13.qb)=0
.ic v(xcore.xarray.xc9_14.q)=0 v(xcore.xarray.xc9_14.qb)={vdd}
.ic v(xcore.xarray.xc9_15.q)={vdd} v(xcore.xarray.xc9_15.qb)=0
.ic v(xcore.xarray.xc10_0.q)={vdd} v(xcore.xarray.xc10_0.qb)=0
.ic v(xcore.xarray.xc10_1.q)=0 v(xcore.xarray.xc10_1.qb)={vdd}
.ic v(xcore.xarray.xc10_2.q)={vdd} v(xcore.xarray.xc10_2.qb)=0
.ic v(xcore.xarray.xc10_3.q)=0 v(xcore.xarray.xc10_3.qb)={vdd}
.ic v(xcore.xarray.xc10_4.q)={vdd} v(xcore.xarray.xc10_4.qb)=0
.ic v(xcore.xarray.xc10_5.q)=0 v(xcore.xarray.xc10_5.qb)={vdd}
.ic v(xcore.xarray.xc10_6.q)={vdd} v(xcore.xarray.xc10_6.qb)=0
.ic v(xcore.xarray.xc10_7.q)=0 v(xcore.xarray.xc10_7.qb)={vdd}
.ic v(xcore.xarray.xc10_8.q)={vdd} v(xcore.xarray.xc10_8.qb)=0
.ic v(xcore.xarray.xc10_9.q)=0 v(xcore.xarray.xc10_9.qb)={vdd}
.ic v(xcore.xarray.xc10_10.q)={vdd} v(xcore.xarray.xc10_10.qb)=0
.ic v(xcore.xarray.xc10_11.q)=0 v(xcore.xarray.xc10_11.qb)={vdd}
.ic v(xcore.xarray.xc10_12.q)={vdd} v(xcore.xarray.xc10_12.qb)=0
.ic v(xcore.xarray.xc10_13.q)=0 v(xcore.xarray.xc10_13.qb)={vdd}
.ic v(xcore.xarray.xc10_14.q)={vdd} v(xcore.xarray.xc10_14.qb)=0
.ic v(xcore.xarray.xc10_15.q)=0 v(xcore.xarray.xc10_15.qb)={vdd}
.ic v(xcore.xarray.xc11_0.q)=0 v(xcore.xarray.xc11_0.qb)={vdd}
.ic v(xcore.xarray.xc11_1.q)={vdd} v(xcore.xarray.xc11_1.qb)=0
.ic v(xcore.xarray.xc11_2.q)=0 v(xcore.xarray.xc11_2.qb)={vdd}
.ic v(xcore.xarray.xc11_3.q)={vdd} v(xcore.xarray.xc11_3.qb)=0
.ic v(xcore.xarray.xc11_4.q)=0 v(xcore.xarray.xc11_4.qb)={vdd}
.ic v(xcore.xarray.xc11_5.q)={vdd} v(xcore.xarray.xc11_5.qb)=0
.ic v(xcore.xarray.xc11_6.q)=0 v(xcore.xarray.xc11_6.qb)={vdd}
.ic v(xcore.xarray.xc11_7.q)={vdd} v(xcore.xarray.xc11_7.qb)=0
.ic v(xcore.xarray.xc11_8.q)=0 v(xcore.xarray.xc11_8.qb)={vdd}
.ic v(xcore.xarray.xc11_9.q)={vdd} v(xcore.xarray.xc11_9.qb)=0
.ic v(xcore.xarray.xc11_10.q)=0 v(xcore.xarray.xc11_10.qb)={vdd}
.ic v(xcore.xarray.xc11_11.q)={vdd} v(xcore.xarray.xc11_11.qb)=0
.ic v(xcore.xarray.xc11_12.q)=0 v(xcore.xarray.xc11_12.qb)={vdd}
.ic v(xcore.xarray.xc11_13.q)={vdd} v(xcore.xarray.xc11_13.qb)=0
.ic v(xcore.xarray.xc11_14.q)=0 v(xcore.xarray.xc11_14.qb)={vdd}
.ic v(xcore.xarray.xc11_15.q)={vdd} v(xcore.xarray.xc11_15.qb)=0
.ic v(xcore.xarray.xc12_0.q)={vdd} v(xcore.xarray.xc12_0.qb)=0
.ic v(xcore.xarray.xc12_1.q)=0 v(xcore.xarray.xc12_1.qb)={vdd}
.ic v(xcore.xarray.xc12_2.q)={vdd} v(xcore.xarray.xc12_2.qb)=0
.ic v(xcore.xarray.xc12_3.q)=0 v(xcore.xarray.xc12_3.qb)={vdd}
.ic v(xcore.xarray.xc12_4.q)={vdd} v(xcore.xarray.xc12_4.qb)=0
.ic v(xcore.xarray.xc12_5.q)=0 v(xcore.xarray.xc12_5.qb)={vdd}
.ic v(xcore.xarray.xc12_6.q)={vdd} v(xcore.xarray.xc12_6.qb)=0
.ic v(xcore.xarray.xc12_7.q)=0 v(xcore.xarray.xc12_7.qb)={vdd}
.ic v(xcore.xarray.xc12_8.q)={vdd} v(xcore.xarray.xc12_8.qb)=0
.ic v(xcore.xarray.xc12_9.q)=0 v(xcore.xarray.xc12_9.qb)={vdd}
.ic v(xcore.xarray.xc12_10.q)={vdd} v(xcore.xarray.xc12_10.qb)=0
.ic v(xcore.xarray.xc12_11.q)=0 v(xcore.xarray.xc12_11.qb)={vdd}
.ic v(xcore.xarray.xc12_12.q)={vdd} v(xcore.xarray.xc12_12.qb)=0
.ic v(xcore.xarray.xc12_13.q)=0 v(xcore.xarray.xc12_13.qb)={vdd}
.ic v(xcore.xarray.xc12_14.q)={vdd} v(xcore.xarray.xc12_14.qb)=0
.ic v(xcore.xarray.xc12_15.q)=0 v(xcore.xarray.xc12_15.qb)={vdd}
.ic v(xcore.xarray.xc13_0.q)=0 v(xcore.xarray.xc13_0.qb)={vdd}
.ic v(xcore.xarray.xc13_1.q)={vdd} v(xcore.xarray.xc13_1.qb)=0
.ic v(xcore.xarray.xc13_2.q)=0 v(xcore.xarray.xc13_2.qb)={vdd}
.ic v(xcore.xarray.xc13_3.q)={vdd} v(xcore.xarray.xc13_3.qb)=0
.ic v(xcore.xarray.xc13_4.q)=0 v(xcore.xarray.xc13_4.qb)={vdd}
.ic v(xcore.xarray.xc13_5.q)={vdd} v(xcore.xarray.xc13_5.qb)=0
.ic v(xcore.xarray.xc13_6.q)=0 v(xcore.xarray.xc13_6.qb)={vdd}
.ic v(xcore.xarray.xc13_7.q)={vdd} v(xcore.xarray.xc13_7.qb)=0
.ic v(xcore.xarray.xc13_8.q)=0 v(xcore.xarray.xc13_8.qb)={vdd}
.ic v(xcore.xarray.xc13_9.q)={vdd} v(xcore.xarray.xc13_9.qb)=0
.ic v(xcore.xarray.xc13_10.q)=0 v(xcore.xarray.xc13_10.qb)={vdd}
.ic v(xcore.xarray.xc13_11.q)={vdd} v(xcore.xarray.xc13_11.qb)=0
.ic v(xcore.xarray.xc13_12.q)=0 v(xcore.xarray.xc13_12.qb)={vdd}
.ic v(xcore.xarray.xc13_13.q)={vdd} v(xcore.xarray.xc13_13.qb)=0
.ic v(xcore.xarray.xc13_14.q)=0 v(xcore.xarray.xc13_14.qb)={vdd}
.ic v(xcore.xarray.xc13_15.q)={vdd} v(xcore.xarray.xc13_15.qb)=0
.ic v(xcore.xarray.xc14_0.q)={vdd} v(xcore.xarray.xc14_0.qb)=0
.ic v(xcore.xarray.xc14_1.q)=0 v(xcore.xarray.xc14_1.qb)={vdd}
.ic v(xcore.xarray.xc14_2.q)={vdd} v(xcore.xarray.xc14_2.qb)=0
.ic v(xcore.xarray.xc14_3.q)=0 v(xcore.xarray.xc14_3.qb)={vdd}
.ic v(xcore.xarray.xc14_4.q)={vdd} v(xcore.xarray.xc14_4.qb)=0
.ic v(xcore.xarray.xc14_5.q)=0 v(xcore.xarray.xc14_5.qb)={vdd}
.ic v(xcore.xarray.xc14_6.q)={vdd} v(xcore.xarray.xc14_6.qb)=0
.ic v(xcore.xarray.xc14_7.q)=0 v(xcore.xarray.xc14_7.qb)={vdd}
.ic v(xcore.xarray.xc14_8.q)={vdd} v(xcore.xarray.xc14_8.qb)=0
.ic v(xcore.xarray.xc14_9.q)=0 v(xcore.xarray.xc14_9.qb)={vdd}
.ic v(xcore.xarray.xc14_10.q)={vdd} v(xcore.xarray.xc14_10.qb)=0
.ic v(xcore.xarray.xc14_11.q)=0 v(xcore.xarray.xc14_11.qb)={vdd}
.ic v(xcore.xarray.xc14_12.q)={vdd} v(xcore.xarray.xc14_12.qb)=0
.ic v(xcore.xarray.xc14_13.q)=0 v(xcore.xarray.xc14_13.qb)={vdd}
.ic v(xcore.xarray.xc14_14.q)={vdd} v(xcore.xarray.xc14_14.qb)=0
.ic v(xcore.xarray.xc14_15.q)=0 v(xcore.xarray.xc14_15.qb)={vdd}
.ic v(xcore.xarray.xc15_0.q)=0 v(xcore.xarray.xc15_0.qb)={vdd}
.ic v(xcore.xarray.xc15_1.q)={vdd} v(xcore.xarray.xc15_1.qb)=0
.ic v(xcore.xarray.xc15_2.q)=0 v(xcore.xarray.xc15_2.qb)={vdd}
.ic v(xcore.xarray.xc15_3.q)={vdd} v(xcore.xarray.xc15_3.qb)=0
.ic v(xcore.xarray.xc15_4.q)=0 v(xcore.xarray.xc15_4.qb)={vdd}
.ic v(xcore.xarray.xc15_5.q)={vdd} v(xcore.xarray.xc15_5.qb)=0
.ic v(xcore.xarray.xc15_6.q)=0 v(xcore.xarray.xc15_6.qb)={vdd}
.ic v(xcore.xarray.xc15_7.q)={vdd} v(xcore.xarray.xc15_7.qb)=0
.ic v(xcore.xarray.xc15_8.q)=0 v(xcore.xarray.xc15_8.qb)={vdd}
.ic v(xcore.xarray.xc15_9.q)={vdd} v(xcore.xarray.xc15_9.qb)=0
.ic v(xcore.xarray.xc15_10.q)=0 v(xcore.xarray.xc15_10.qb)={vdd}
.ic v(xcore.xarray.xc15_11.q)={vdd} v(xcore.xarray.xc15_11.qb)=0
.ic v(xcore.xarray.xc15_12.q)=0 v(xcore.xarray.xc15_12.qb)={vdd}
.ic v(xcore.xarray.xc15_13.q)={vdd} v(xcore.xarray.xc15_13.qb)=0
.ic v(xcore.xarray.xc15_14.q)=0 v(xcore.xarray.xc15_14.qb)={vdd}
.ic v(xcore.xarray.xc15_15.q)={vdd} v(xcore.xarray.xc15_15.qb)=0

.csparam supply = {vdd}

.control
let level    = 0
let t_rise   = 0
let index    = 0
let outside  = 0
let settle   = -1
let half     = 0

tran 20p 6n

let half = supply / 2
meas tran wa_up    when v(wa) = $&half rise=1
meas tran vddc_end find v(vddc15) at=5.9n
let level  = vddc_end
let t_rise = wa_up

* settling: last sample outside the 50 mV band while wa is high
let times = time
let index = 0
while index < length(times)
  if times[index] > t_rise
    if times[index] < 5.9e-9
      if abs(v(vddc15)[index] - level) > 0.05
        let outside = times[index]
      end
    end
  end
  let index = index + 1
end
let settle = (outside - t_rise) * 1e9

meas tran vtap_dc  find v(vtap) at=0.9n
meas tran vtap_low min  v(vtap) from=1n to=5.9n
let vtap_dip = (vtap_dc - vtap_low) * 1000
let level_mv = level * 1000
echo "settle_ns = $&settle"
echo "level_mv = $&level_mv"
echo "vtap_dip_mv = $&vtap_dip"
.endc
.end
