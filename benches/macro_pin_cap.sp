macro_pin_cap  input capacitance of the drawn macro's pins
* ============================================================================
* macro_pin_cap.sp  input capacitance of the drawn macro's pins
* ============================================================================
* Every input is held low, the clock stopped and the macro awake. Each pin
* in turn carries a 1 V AC source; its capacitance is the imaginary part of
* the pin current over 2 pi f.

.param freq = 10Meg

vdd vdd 0 {vdd}
vclk   clk        0 dc 0 ac 0
vwe    we         0 dc 0 ac 0
va3    addr3      0 dc 0
va2    addr2      0 dc 0
va1    addr1      0 dc 0
va0    addr0      0 dc 0 ac 0
vd15   din15      0 dc 0
vd14   din14      0 dc 0
vd13   din13      0 dc 0
vd12   din12      0 dc 0
vd11   din11      0 dc 0
vd10   din10      0 dc 0
vd9    din9       0 dc 0
vd8    din8       0 dc 0
vd7    din7       0 dc 0
vd6    din6       0 dc 0
vd5    din5       0 dc 0
vd4    din4       0 dc 0
vd3    din3       0 dc 0
vd2    din2       0 dc 0
vd1    din1       0 dc 0
vd0    din0       0 dc 0 ac 0
vsae   sae        0 dc 0 ac 0
vt1    trim1      0 dc 0
vt0    trim0      0 dc 0
vadis  assist_dis 0 dc 0 ac 0
vsleep sleep      0 dc 0 ac 0

xsram clk we addr3 addr2 addr1 addr0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ sae trim1 trim0 assist_dis sleep
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ vdd 0 sram16x16

.control
let f = 10e6
foreach pin clk we a0 d0 sae adis sleep
  foreach other clk we a0 d0 sae adis sleep
    alter v{$other} acmag = 0
  end
  alter v{$pin} acmag = 1
  ac lin 1 $&f $&f
  let cap = -imag(i(v{$pin})) / (2 * pi * const.f) * 1e15
  echo "{$pin}_ff = $&cap"
  destroy all
end
.endc

.end
