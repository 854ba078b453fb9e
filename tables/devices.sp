devices.sp  on and off currents, FO4 delay and input capacitance
* ============================================================================
* devices.sp  device currents and gate delay tables
* ============================================================================

* ---------------------------------------------------------------- supplies
vdd  vdd  0 {vdd}
vgon gon  0 {vdd}
vgof gof  0 0

* ---------------------------------------------------------------- nfet, 1 um wide
vn015on dn015on 0 {vdd}
xn015on dn015on gon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn015of dn015of 0 {vdd}
xn015of dn015of gof 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn018on dn018on 0 {vdd}
xn018on dn018on gon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn018of dn018of 0 {vdd}
xn018of dn018of gof 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn025on dn025on 0 {vdd}
xn025on dn025on gon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn025of dn025of 0 {vdd}
xn025of dn025of gof 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn050on dn050on 0 {vdd}
xn050on dn050on gon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn050of dn050of 0 {vdd}
xn050of dn050of gof 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn100on dn100on 0 {vdd}
xn100on dn100on gon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn100of dn100of 0 {vdd}
xn100of dn100of gof 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

vn0p2on dn0p2on 0 {vdd}
xn0p2on dn0p2on gon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn0p2of dn0p2of 0 {vdd}
xn0p2of dn0p2of gof 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn0p4on dn0p4on 0 {vdd}
xn0p4on dn0p4on gon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn0p4of dn0p4of 0 {vdd}
xn0p4of dn0p4of gof 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn0p8on dn0p8on 0 {vdd}
xn0p8on dn0p8on gon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn0p8of dn0p8of 0 {vdd}
xn0p8of dn0p8of gof 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn2on dn2on 0 {vdd}
xn2on dn2on gon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn2of dn2of 0 {vdd}
xn2of dn2of gof 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- pfet, 1 um wide
* Source and body on vdd, drain at 0, gate at 0 (on) or vdd (off).
vp015on dp015on 0 0
xp015on dp015on gof vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp015of dp015of 0 0
xp015of dp015of gon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp018on dp018on 0 0
xp018on dp018on gof vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp018of dp018of 0 0
xp018of dp018of gon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp025on dp025on 0 0
xp025on dp025on gof vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp025of dp025of 0 0
xp025of dp025of gon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp050on dp050on 0 0
xp050on dp050on gof vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp050of dp050of 0 0
xp050of dp050of gon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp100on dp100on 0 0
xp100on dp100on gof vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp100of dp100of 0 0
xp100of dp100of gon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp0p2on dp0p2on 0 0
xp0p2on dp0p2on gof vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp0p2of dp0p2of 0 0
xp0p2of dp0p2of gon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp0p4on dp0p4on 0 0
xp0p4on dp0p4on gof vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp0p4of dp0p4of 0 0
xp0p4of dp0p4of gon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp0p8on dp0p8on 0 0
xp0p8on dp0p8on gof vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp0p8of dp0p8of 0 0
xp0p8of dp0p8of gon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp2on dp2on 0 0
xp2on dp2on gof vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp2of dp2of 0 0
xp2of dp2of gon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- FO4 chain
.subckt fo4inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* A shaping stage gives the measured stage a real input edge.
vsrc src 0 pulse(0 {vdd} 0.2n 100p 100p 1.9n 4n)
rsrc src s0 1k
xs1 s0 a  vdd 0 fo4inv
xs2 s0 d1 vdd 0 fo4inv
xs3 s0 d2 vdd 0 fo4inv
xs4 s0 d3 vdd 0 fo4inv
xa0 a  b  vdd 0 fo4inv
xa1 a  b1 vdd 0 fo4inv
xa2 a  b2 vdd 0 fo4inv
xa3 a  b3 vdd 0 fo4inv
xb0 b  c0 vdd 0 fo4inv
xb1 b  c1 vdd 0 fo4inv
xb2 b  c2 vdd 0 fo4inv
xb3 b  c3 vdd 0 fo4inv
xc0 c0 e0 vdd 0 fo4inv
xc1 c0 e1 vdd 0 fo4inv
xc2 c0 e2 vdd 0 fo4inv
xc3 c0 e3 vdd 0 fo4inv

* ---------------------------------------------------------------- input capacitance
vcin cin 0 pwl(0 0 1n 0 1.2n {vdd})
xcin cin cout vdd 0 fo4inv

.control
op
let n015on = -i(vn015on)*1e6
let n015of = -i(vn015of)*1e9
let n018on = -i(vn018on)*1e6
let n018of = -i(vn018of)*1e9
let n025on = -i(vn025on)*1e6
let n025of = -i(vn025of)*1e9
let n050on = -i(vn050on)*1e6
let n050of = -i(vn050of)*1e9
let n100on = -i(vn100on)*1e6
let n100of = -i(vn100of)*1e9
let p015on = i(vp015on)*1e6
let p015of = i(vp015of)*1e9
let p018on = i(vp018on)*1e6
let p018of = i(vp018of)*1e9
let p025on = i(vp025on)*1e6
let p025of = i(vp025of)*1e9
let p050on = i(vp050on)*1e6
let p050of = i(vp050of)*1e9
let p100on = i(vp100on)*1e6
let p100of = i(vp100of)*1e9
let n0p2on = -i(vn0p2on)*1e6
let n0p2of = -i(vn0p2of)*1e9
let p0p2on = i(vp0p2on)*1e6
let p0p2of = i(vp0p2of)*1e9
let n0p4on = -i(vn0p4on)*1e6
let n0p4of = -i(vn0p4of)*1e9
let p0p4on = i(vp0p4on)*1e6
let p0p4of = i(vp0p4of)*1e9
let n0p8on = -i(vn0p8on)*1e6
let n0p8of = -i(vn0p8of)*1e9
let p0p8on = i(vp0p8on)*1e6
let p0p8of = i(vp0p8of)*1e9
let n2on = -i(vn2on)*1e6
let n2of = -i(vn2of)*1e9
let p2on = i(vp2on)*1e6
let p2of = i(vp2of)*1e9
echo "nfet_l0p15_ion_ua = $&n015on"
echo "nfet_l0p15_ioff_na = $&n015of"
echo "nfet_l0p18_ion_ua = $&n018on"
echo "nfet_l0p18_ioff_na = $&n018of"
echo "nfet_l0p25_ion_ua = $&n025on"
echo "nfet_l0p25_ioff_na = $&n025of"
echo "nfet_l0p5_ion_ua = $&n050on"
echo "nfet_l0p5_ioff_na = $&n050of"
echo "nfet_l1_ion_ua = $&n100on"
echo "nfet_l1_ioff_na = $&n100of"
echo "pfet_l0p15_ion_ua = $&p015on"
echo "pfet_l0p15_ioff_na = $&p015of"
echo "pfet_l0p18_ion_ua = $&p018on"
echo "pfet_l0p18_ioff_na = $&p018of"
echo "pfet_l0p25_ion_ua = $&p025on"
echo "pfet_l0p25_ioff_na = $&p025of"
echo "pfet_l0p5_ion_ua = $&p050on"
echo "pfet_l0p5_ioff_na = $&p050of"
echo "pfet_l1_ion_ua = $&p100on"
echo "pfet_l1_ioff_na = $&p100of"

echo "nfet_l0p2_ion_ua = $&n0p2on"
echo "nfet_l0p2_ioff_na = $&n0p2of"
echo "pfet_l0p2_ion_ua = $&p0p2on"
echo "pfet_l0p2_ioff_na = $&p0p2of"
echo "nfet_l0p4_ion_ua = $&n0p4on"
echo "nfet_l0p4_ioff_na = $&n0p4of"
echo "pfet_l0p4_ion_ua = $&p0p4on"
echo "pfet_l0p4_ioff_na = $&p0p4of"
echo "nfet_l0p8_ion_ua = $&n0p8on"
echo "nfet_l0p8_ioff_na = $&n0p8of"
echo "pfet_l0p8_ion_ua = $&p0p8on"
echo "pfet_l0p8_ioff_na = $&p0p8of"
echo "nfet_l2_ion_ua = $&n2on"
echo "nfet_l2_ioff_na = $&n2of"
echo "pfet_l2_ion_ua = $&p2on"
echo "pfet_l2_ioff_na = $&p2of"

tran 2p 4n
let half = v(vdd)[0]/2
meas tran tphl trig v(a) val=$&half rise=1 targ v(b) val=$&half fall=1
meas tran tplh trig v(a) val=$&half fall=1 targ v(b) val=$&half rise=1
meas tran qin integ i(vcin) from=0.9n to=1.5n
if (tphl > 0) & (tplh > 0)
  let fo4 = (tphl + tplh)/2*1e12
  let cinf = -qin/(2*half)*1e15
  echo "fo4_ps = $&fo4"
  echo "cin_ff = $&cinf"
else
  echo "error: FO4 measure failed"
  quit 1
end
.endc
.end
