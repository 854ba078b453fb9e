unit_sleepctl: sleep rise to slp_n fall into the two clock gates
* ============================================================================
* sleepctl.sp  sleep rise to the clock-blocking slp_n fall
* ============================================================================

* ---------------------------------------------------------------- timing
.param t_sleep = 2n
.param edge    = 100p
.csparam vhalf   = {vdd/2}
.csparam t_sleep = {t_sleep}

* ---------------------------------------------------------------- supplies
vvdd      vdd      0    {vdd}

* ---------------------------------------------------------------- input
vsleep    sleep_s  0    pwl(0 0 {t_sleep-edge/2} 0 {t_sleep+edge/2} {vdd})
rsleep    sleep_s  sleep    1k

* ---------------------------------------------------------------- device
xdut      sleep slp slp_n slp_late vddp_off vddp vdd 0 sleepctl

* ---------------------------------------------------------------- loads
* slp_n: the slp_n pair of the clock NAND2 in ctrl and in inreg, at their
* sizes there, and about 60 um of wire to each
xck_s     ck_d   slp_n  vddp  vddp  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck_g     ck_d   slp_n  0     0     sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.252  as=0.4872 pd=3.66 ps=3.94
xcb_s     cb_d   slp_n  vddp  vddp  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb_g     cb_d   slp_n  0     0     sky130_fd_pr__nfet_01v8 w=4.2  l=0.15 ad=0.63   as=1.218  pd=8.7  ps=8.98
cck_d     ck_d   0      2f
ccb_d     cb_d   0      2f
cslp_n    slp_n  0      10f

* vddp: the gated periphery's supply, lumped
cvddp     vddp   0      20p

.tran 5p 4n

.control
save v(sleep) v(slp_n)
run
let t_fall = -1
meas tran t_fall trig v(sleep) val=$&vhalf rise=1 targ v(slp_n) val=$&vhalf fall=1
if t_fall gt 0
  let slp_n_fall_ps = t_fall * 1e12
  echo "slp_n_fall_ps = $&slp_n_fall_ps"
else
  echo "error: slp_n did not fall after the sleep rise"
  quit 1
end
.endc
.end
