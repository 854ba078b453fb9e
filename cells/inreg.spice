* ============================================================================
* inreg.spice  input flip-flops with local clock buffer
* ============================================================================

* ---------------------------------------------------------------- flip-flop
* static master-slave, rising edge
.subckt dff d clk q vdd vss

* The register clock is the true phase. The slave starts to open as clk
* rises, and the master is fully shut one stage later when ckn falls.
* The ckn fall lets the slave's pass PMOS help and cuts its keeper, so it
* is on the clock to output. Drawn, ckn carries about 6 fF of wire besides
* its four gates, so the NMOS is 1.26 um.
xcknp    ckn      clk      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xcknn    ckn      clk      vss      vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1

* input inverter
* The pin sees gates only, so an input held high while vddp is off drives no
* junction of the gated well. The PMOS is off while d is high and times only
* the setup of a falling d, so it is 0.2 um long. It is 1.26 um wide because
* the row clock stages shut the master about 0.12 ns sooner after clk.
xdip     dn       d        vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.2  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xdin     dn       d        vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* master, transparent while clk is low
* xmip is off while the master holds a 1 and sits on the setup path alone,
* so it is 0.2 um long. xmin pulls mb down through the master output's
* gates before ckn shuts the master, so it is 1.26 um.
xtmn     dn       ckn      m        vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xtmp     dn       clk      m        vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmip     mb       m        vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.2  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmin     mb       m        vss      vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmfp1    mfp      mb       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.063  as=0.1218 pd=1.14  ps=1.42
xmfp2    m        ckn      mfp      vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.063  pd=1.42  ps=1.14
xmfn2    m        clk      mfn      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.063  pd=1.42  ps=1.14
xmfn1    mfn      mb       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.063  as=0.1218 pd=1.14  ps=1.42

* master output
* A third inversion restores the polarity that the input inverter takes
* away. It drives the slave node through the transmission gate, which
* carries about 5 fF of wire as drawn, so both are half as wide again as
* the schematic alone needs. Its PMOS is off while d is high, so it is
* 0.18 um long and wider to keep the drive into the slave.
xmop     mo       mb       vdd      vdd  sky130_fd_pr__pfet_01v8 w=3.36  l=0.18 ad=0.9744 as=0.9744 pd=7.3   ps=7.3
xmon     mo       mb       vss      vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1

* slave, transparent while clk is high
* The pass PMOS is off at rest whenever d differs from q, so it is 0.18 um
* long and wider. The keeper PMOS only hold s between edges and are 0.25 um.
xtsn     mo       clk      s        vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xtsp     mo       ckn      s        vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.18 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xsip     sb       s        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.25 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsin     sb       s        vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsfp1    sfp      sb       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.25 ad=0.063  as=0.1218 pd=1.14  ps=1.42
xsfp2    s        clk      sfp      vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.063  pd=1.42  ps=1.14
xsfn2    s        ckn      sfn      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.063  pd=1.42  ps=1.14
xsfn1    sfn      sb       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.063  as=0.1218 pd=1.14  ps=1.42

* output, 3x for 15 fF of column wire, straight off the slave node
* The PMOS is off whenever q is 0. At 0.2 um it leaks about 1 nA at ff_hot,
* and 3.36 um keeps the q rise behind the q fall at every corner. The q fall
* is the slower edge as drawn, so the NMOS is 1.68 um.
xqp      q        s        vdd      vdd  sky130_fd_pr__pfet_01v8 w=3.36  l=0.2  ad=0.9744 as=0.9744 pd=7.3   ps=7.3
xqn      q        s        vss      vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
.ends dff

* ---------------------------------------------------------------- register
.subckt inreg clk slp_n we addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11
+ din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 we_q addr_q3 addr_q2
+ addr_q1 addr_q0 din_q15 din_q14 din_q13 din_q12 din_q11 din_q10 din_q9
+ din_q8 din_q7 din_q6 din_q5 din_q4 din_q3 din_q2 din_q1 din_q0 vdd vss

* local clock buffer
* The pin sees one NAND2 with slp_n, which blocks the clock from the sleep
* rise. Each row of seven flip-flops has its own stage, because a drawn row
* carries about 52 fF of wire besides its seven flip-flops, and one stage
* for all three took 0.24 ns at ss_cold. The stages' PMOS are off at rest,
* so they are 0.2 um long. The NAND2 drives all three stages and the clkb
* wire up to them, and its series pair sets the clkb fall, so the pair is
* 18 um. The clk PMOS only times the clock fall. The slp_n PMOS only holds
* clkb high in sleep, so it is small and 0.25 um long.
xcb1p    clkb     clk      vdd      vdd  sky130_fd_pr__pfet_01v8 w=4.86  l=0.15 ad=1.4094 as=1.4094 pd=10.3  ps=10.3
xcb1s    clkb     slp_n    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.25 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcb1n    clkb     clk      cb_1     vss  sky130_fd_pr__nfet_01v8 w=18.0  l=0.15 ad=5.22   as=2.7    pd=36.58 ps=36.3
xcb1g    cb_1     slp_n    vss      vss  sky130_fd_pr__nfet_01v8 w=18.0  l=0.15 ad=2.7    as=5.22   pd=36.3  ps=36.58
xcb2p    clki0    clkb     vdd      vdd  sky130_fd_pr__pfet_01v8 w=33.6  l=0.2  ad=9.744  as=9.744  pd=67.78 ps=67.78
xcb2n    clki0    clkb     vss      vss  sky130_fd_pr__nfet_01v8 w=7.56  l=0.15 ad=2.1924 as=2.1924 pd=15.7  ps=15.7
xcb3p    clki1    clkb     vdd      vdd  sky130_fd_pr__pfet_01v8 w=33.6  l=0.2  ad=9.744  as=9.744  pd=67.78 ps=67.78
xcb3n    clki1    clkb     vss      vss  sky130_fd_pr__nfet_01v8 w=7.56  l=0.15 ad=2.1924 as=2.1924 pd=15.7  ps=15.7
xcb4p    clki2    clkb     vdd      vdd  sky130_fd_pr__pfet_01v8 w=33.6  l=0.2  ad=9.744  as=9.744  pd=67.78 ps=67.78
xcb4n    clki2    clkb     vss      vss  sky130_fd_pr__nfet_01v8 w=7.56  l=0.15 ad=2.1924 as=2.1924 pd=15.7  ps=15.7

* write enable and address
xwe      we       clki2  we_q     vdd vss dff
xaddr3   addr3    clki2  addr_q3  vdd vss dff
xaddr2   addr2    clki2  addr_q2  vdd vss dff
xaddr1   addr1    clki2  addr_q1  vdd vss dff
xaddr0   addr0    clki2  addr_q0  vdd vss dff

* data
xdin15   din15    clki2  din_q15  vdd vss dff
xdin14   din14    clki2  din_q14  vdd vss dff
xdin13   din13    clki1  din_q13  vdd vss dff
xdin12   din12    clki1  din_q12  vdd vss dff
xdin11   din11    clki1  din_q11  vdd vss dff
xdin10   din10    clki1  din_q10  vdd vss dff
xdin9    din9     clki1  din_q9   vdd vss dff
xdin8    din8     clki1  din_q8   vdd vss dff
xdin7    din7     clki1  din_q7   vdd vss dff
xdin6    din6     clki0  din_q6   vdd vss dff
xdin5    din5     clki0  din_q5   vdd vss dff
xdin4    din4     clki0  din_q4   vdd vss dff
xdin3    din3     clki0  din_q3   vdd vss dff
xdin2    din2     clki0  din_q2   vdd vss dff
xdin1    din1     clki0  din_q1   vdd vss dff
xdin0    din0     clki0  din_q0   vdd vss dff
.ends inreg
