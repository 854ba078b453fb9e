* ============================================================================
* ctrl.spice  clock buffers, timing chain and access enables
* ============================================================================

.subckt ctrl clk slp_n vddp_off we_q sae wl_ok assist_dis wlen pch_n wen wa sae_i vddp vdd vss

* Standby leakage is set by the PMOS that are off with the clock stopped
* low. Those on the read path (the clock buffer, the even chain stages up to
* tap_wl and wlen) stay at 0.15 um. The others are 0.18 um or longer and
* widened where their edge is timed.

* ---------------------------------------------------------------- clock input
* 2x at the pin, 4x into the chain and the wlen and pch_n gates
* ckb = nand(clk, slp_n), so the clock is blocked from the sleep rise
* while vddp collapses. The NMOS pair is twice the inverter's 0.84 um. clk
* sits next to the output, and slp_n, static in operation, at the rail.
* The slp_n PMOS holds ckb high in sleep with clk high and is off
* otherwise, so it is small and 0.25 um long.
xck1p    ckb      clk      vddp     vddp sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xck1s    ckb      slp_n    vddp     vddp sky130_fd_pr__pfet_01v8 w=0.42  l=0.25 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xck1n    ckb      clk      ck_1     vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xck1g    ck_1     slp_n    vss      vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xck2p    ck       ckb      vddp     vddp sky130_fd_pr__pfet_01v8 w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3
xck2n    ck       ckb      vss      vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* ---------------------------------------------------------------- timing chain
* Minimum inverters, about 60 ps a stage at ss_cold as drawn. tap_set
* (stage 6) and tap_wl (stage 8) must come after the slowest flip-flop
* output has settled at every corner, so the last cycle's we_q or addr_q
* never opens an enable; the drawn register settles 0.48 ns after clk at
* ss_cold. Stages 7 and 8 are twice the minimum because tap_set (the
* window NOR and the 3 um write delay gate) and tap_wl (the wlen gate and
* its track) each carry about 8 fF, which made them about 145 ps a stage
* at ss_cold.
* tap_late (stage 10) and tap_pch (stage 22) order the falls.
* Past tap_wl only the falls are timed, so the even stages there have
* 0.25 um PMOS. Their larger gates also delay tap_pch a little more than
* tap_late, which widens the gap from the wen fall to the pch_n fall.
xd1p     d1       ck       vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd1n     d1       ck       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd2p     d2       d1       vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd2n     d2       d1       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd3p     d3       d2       vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd3n     d3       d2       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd4p     d4       d3       vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd4n     d4       d3       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd5p     d5       d4       vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd5n     d5       d4       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd6p     tap_set  d5       vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd6n     tap_set  d5       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd7p     d7       tap_set  vddp     vddp sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xd7n     d7       tap_set  vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd8p     tap_wl   d7       vddp     vddp sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xd8n     tap_wl   d7       vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd9p     d9       tap_wl   vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd9n     d9       tap_wl   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd10p    tap_late d9       vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd10n    tap_late d9       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd11p    d11      tap_late vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd11n    d11      tap_late vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd12p    d12      d11      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd12n    d12      d11      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd13p    d13      d12      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd13n    d13      d12      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd14p    d14      d13      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd14n    d14      d13      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd15p    d15      d14      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd15n    d15      d14      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd16p    d16      d15      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd16n    d16      d15      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd17p    d17      d16      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd17n    d17      d16      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd18p    d18      d17      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd18n    d18      d17      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd19p    d19      d18      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd19n    d19      d18      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd20p    d20      d19      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd20n    d20      d19      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd21p    d21      d20      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd21n    d21      d20      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd22p    tap_pch  d21      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd22n    tap_pch  d21      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---------------------------------------------------------------- access window
* win_n is low from the tap_set rise to the tap_late fall, so the write
* enables open after we_q has settled and close after the wordline is off.
xwip1    win_n    tap_set  wi_1     vddp sky130_fd_pr__pfet_01v8 w=2.52  l=0.15 ad=0.7308 as=0.378  pd=5.62  ps=5.34
xwip2    wi_1     tap_late vddp     vddp sky130_fd_pr__pfet_01v8 w=2.52  l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62
xwin1    win_n    tap_set  vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwin2    win_n    tap_late vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
* win is up long before sae, so its slow 0.25 um rise costs nothing.
xwip     win      win_n    vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwin     win      win_n    vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ---------------------------------------------------------------- write assist
xadp     assist_en assist_dis vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xadn     assist_en assist_dis vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* wr_n rises with the we_q fall in a read after a write, and must settle
* before the window opens and tap_wl rises. It carries about 22 fF, so the
* gate is two NAND2 of 2.52/0.18 um PMOS in parallel, which brings its
* rise at ss_cold from 0.30 to 0.19 ns after the we_q fall.
xwrp1    wr_n     we_q     vddp     vddp sky130_fd_pr__pfet_01v8 w=2.52  l=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xwrp2    wr_n     assist_en vddp     vddp sky130_fd_pr__pfet_01v8 w=2.52  l=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xwrn1    wr_n     we_q     wr_1     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.126  pd=2.26  ps=1.98
xwrn2    wr_1     assist_en vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.126  as=0.2436 pd=1.98  ps=2.26
xwrp3    wr_n     we_q     vddp     vddp sky130_fd_pr__pfet_01v8 w=2.52  l=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xwrp4    wr_n     assist_en vddp     vddp sky130_fd_pr__pfet_01v8 w=2.52  l=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xwrn3    wr_n     we_q     wr_2     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.126  pd=2.26  ps=1.98
xwrn4    wr_2     assist_en vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.126  as=0.2436 pd=1.98  ps=2.26
* 120 fF of headers and clamp switches, last stage 4.2/18.9 um. The last
* stage runs from the always-on vdd, so wa is held high in sleep, when wa_b
* falls with vddp, and the headers stay off. Its PMOS is 0.2 um long and
* half as wide again, which keeps the wa rise ahead of the collapse.
xwap1    wa_pre   win_n    wa_1     vddp sky130_fd_pr__pfet_01v8 w=2.31  l=0.18 ad=0.6699 as=0.3465 pd=5.2   ps=4.92
xwap2    wa_1     wr_n     vddp     vddp sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xwan1    wa_pre   win_n    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwan2    wa_pre   wr_n     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwabp    wa_b     wa_pre   vddp     vddp sky130_fd_pr__pfet_01v8 w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xwabn    wa_b     wa_pre   vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
xwap     wa       wa_b     vdd      vdd  sky130_fd_pr__pfet_01v8 w=18.9  l=0.2  ad=5.481  as=5.481  pd=38.38 ps=38.38
xwan     wa       wa_b     vss      vss  sky130_fd_pr__nfet_01v8 w=4.2   l=0.15 ad=1.218  as=1.218  pd=8.98  ps=8.98

* ---------------------------------------------------------------- write enable
xwqp     we_qn    we_q     vddp     vddp sky130_fd_pr__pfet_01v8 w=2.31  l=0.18 ad=0.6699 as=0.6699 pd=5.2   ps=5.2
xwqn     we_qn    we_q     vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* we_qn must rise before the window opens in a read after a write, so its
* PMOS keeps the 0.15 um drive at 0.18 um.
* 80 fF of write driver gates, last stage 2.94/12.6 um at 0.2 um
xwep1    wen_pre  win_n    we_1     vddp sky130_fd_pr__pfet_01v8 w=1.68  l=0.2  ad=0.4872 as=0.252  pd=3.94  ps=3.66
xwep2    we_1     we_qn    vddp     vddp sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xwen1    wen_pre  win_n    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwen2    wen_pre  we_qn    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwenbp   wen_b    wen_pre  vddp     vddp sky130_fd_pr__pfet_01v8 w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xwenbn   wen_b    wen_pre  vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
xwenp    wen      wen_b    vddp     vddp sky130_fd_pr__pfet_01v8 w=12.6  l=0.2  ad=3.654  as=3.654  pd=25.78 ps=25.78
xwenn    wen      wen_b    vss      vss  sky130_fd_pr__nfet_01v8 w=2.94  l=0.15 ad=0.8526 as=0.8526 pd=6.46  ps=6.46
* held low from the sleep rise until vddp is back
xwenh    wen      vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---------------------------------------------------------------- write delay
* In an assisted write the wordline waits for vddc to collapse. A long NMOS
* discharges a MOS capacitor, which gives a delay that is nearly flat across
* corners and longest at 1.62 V and 100 C, as the collapse is. An inverter
* chain would be twice as fast at ff_hot as at ss_cold. The PMOS resets wd1
* in the low phase. L = 3.0 because the drawn column's n-well junction
* slows the collapse, which L = 2.0 no longer covered at fs_hot and ff_hot.
* The wd2 PMOS is 0.18 um long. Its higher threshold lowers the switching
* point on the slow wd1 fall, so the wordline of an assisted write comes
* about 0.12 ns later at ss_cold, which only adds to the collapse time.
xwd1p    wd1      tap_set  vddp     vddp sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwd1n    wd1      tap_set  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=3.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwdc     vss      wd1      vss      vss  sky130_fd_pr__nfet_01v8 w=1.68  l=1.6  ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ MOS capacitor
xwd2p    wd2      wd1      vddp     vddp sky130_fd_pr__pfet_01v8 w=1.0   l=0.18 ad=0.29   as=0.29   pd=2.58  ps=2.58
xwd2n    wd2      wd1      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---------------------------------------------------------------- wordline enable
* wlen_n = not(tap_wl and ck and (wr_n or wd2)). The wordline rises with
* tap_wl in a read or an unassisted write and with wd2 in an assisted write.
* It falls straight from the clock. wlen carries about 40 fF as drawn (the
* four decoder NAND3 inputs and 11 fF of wire), and its slow edge also
* slowed the NAND3s, so the stack is 1.68 um and the last stage
* 1.68/5.04 um. With stages 13 and 14 this brings the far wordline 0.18 ns
* earlier at ss_cold. The wider last PMOS leaks about 0.23 uA more at
* ff_hot.
xwlp1    wlen_n   tap_wl   vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwlp2    wlen_n   ck       vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwlp3    wlen_n   wr_n     wl_p     vddp sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xwlp4    wl_p     wd2      vddp     vddp sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xwln1    wlen_n   tap_wl   wl_1     vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xwln2    wl_1     ck       wl_2     vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xwln3    wl_2     wr_n     vss      vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xwln4    wl_2     wd2      vss      vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xwlp     wlen     wlen_n   vddp     vddp sky130_fd_pr__pfet_01v8 w=5.04  l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwln     wlen     wlen_n   vss      vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* ---------------------------------------------------------------- precharge
* pch_n rises with the clock and falls with tap_pch, after wen. 100 fF of
* precharge PMOS, last stage 3.36/12.6 um. Its PMOS is 0.2 um long, so
* pch_n rises about 60 ps later at ss_cold, still about 0.7 ns ahead of
* wlen. A wider one would need a larger gate on ck.
xpcp1    pch_pre  tap_pch  pc_1     vddp sky130_fd_pr__pfet_01v8 w=3.36  l=0.15 ad=0.9744 as=0.504  pd=7.3   ps=7.02
xpcp2    pc_1     ck       vddp     vddp sky130_fd_pr__pfet_01v8 w=3.36  l=0.15 ad=0.504  as=0.9744 pd=7.02  ps=7.3
xpcn1    pch_pre  tap_pch  vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpcn2    pch_pre  ck       vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpcp     pch_n    pch_pre  vddp     vddp sky130_fd_pr__pfet_01v8 w=12.6  l=0.2  ad=3.654  as=3.654  pd=25.78 ps=25.78
xpcn     pch_n    pch_pre  vss      vss  sky130_fd_pr__nfet_01v8 w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3

* ---------------------------------------------------------------- sense enable
* sae is blocked in a write, outside the window and until wl_ok reports a
* far wordline end. ok = wl_ok and win and we_qn is formed ahead of sae, so
* sae itself passes one NAND2 and the last stage. ok_n and ok are small:
* wl_ok leads sae in range, and a late wl_ok only makes the read slower.
xokp1    ok_n     wl_ok    vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xokp2    ok_n     win      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xokn1    ok_n     wl_ok    ok_1     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.126  pd=2.26  ps=1.98
xokn2    ok_1     win      vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.126  as=0.2436 pd=1.98  ps=2.26
* ok = nor(ok_n, we_q), small so that we_q keeps its load; two inverters
* then drive okd into the three NAND2 gates. okd rests low, so its PMOS is
* 0.18 um long, which leaks 24 nA at ff_hot against 0.45 uA at 0.15 um.
xorp1    ok       ok_n     or_1     vddp sky130_fd_pr__pfet_01v8 w=2.52  l=0.15 ad=0.7308 as=0.378  pd=5.62  ps=5.34
xorp2    or_1     we_q     vddp     vddp sky130_fd_pr__pfet_01v8 w=2.52  l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62
xorn1    ok       ok_n     vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xorn2    ok       we_q     vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xob1p    okb      ok       vddp     vddp sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xob1n    okb      ok       vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xob2p    okd      okb      vddp     vddp sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xob2n    okd      okb      vss      vss  sky130_fd_pr__nfet_01v8 w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
* sae_n = nand(sae, okd), three gates in parallel with sae next to the
* output, 3.78 um a device, so sae_n falls fast into the last stage. Their
* PMOS only restore sae_n after sae falls, so they are small.
xsap1    sae_n    sae      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsap2    sae_n    okd      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsan1    sae_n    sae      sa_1     vss  sky130_fd_pr__nfet_01v8 w=3.78  l=0.15 ad=1.0962 as=0.567  pd=8.14  ps=7.86
xsan2    sa_1     okd      vss      vss  sky130_fd_pr__nfet_01v8 w=3.78  l=0.15 ad=0.567  as=1.0962 pd=7.86  ps=8.14
xsap3    sae_n    sae      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsap4    sae_n    okd      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsan3    sae_n    sae      sa_2     vss  sky130_fd_pr__nfet_01v8 w=3.78  l=0.15 ad=1.0962 as=0.567  pd=8.14  ps=7.86
xsan4    sa_2     okd      vss      vss  sky130_fd_pr__nfet_01v8 w=3.78  l=0.15 ad=0.567  as=1.0962 pd=7.86  ps=8.14
xsap5    sae_n    sae      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsap6    sae_n    okd      vddp     vddp sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsan5    sae_n    sae      sa_3     vss  sky130_fd_pr__nfet_01v8 w=3.78  l=0.15 ad=1.0962 as=0.567  pd=8.14  ps=7.86
xsan6    sa_3     okd      vss      vss  sky130_fd_pr__nfet_01v8 w=3.78  l=0.15 ad=0.567  as=1.0962 pd=7.86  ps=8.14
* The drawn macro puts about 110 fF on sae_i (the 16 sense amplifier rails
* and their wire), and its rise sets the lag behind sae. Its PMOS is 0.18
* um long, which keeps its leakage low while sae_i rests low.
xsap     sae_i    sae_n    vddp     vddp sky130_fd_pr__pfet_01v8 w=26.88 l=0.18 ad=7.7952 as=7.7952 pd=54.34 ps=54.34
xsan     sae_i    sae_n    vss      vss  sky130_fd_pr__nfet_01v8 w=5.04  l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
* held low from the sleep rise until vddp is back
xsaeh    sae_i    vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends ctrl
