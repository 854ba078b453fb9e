power  alternating write and read of sram16x16 at 50 MHz
* ============================================================================
* power.sp  alternating write and read of sram16x16 at 50 MHz
* ============================================================================

.param period     = 20n
.param first_rise = 5n
.param code       = 1
.param assist_dis = 0

.include netlist/array16x16.spice
.include netlist/sram16x16.spice
.include benches/doutload.spice
.include benches/macro_pins.spice
.include tests/cases/power.stim.spice

.save v(clk) v(dout0) v(vdd) i(vdd)

* The first two cycles leave the initial state and are not counted.
.control
* Operating point by a transient (ngspice's optran: no direct Newton, no gmin
* or source stepping; 10 ns steps for 3 us with every source at its t = 0
* value). Direct Newton fails on the whole macro's 20,000 equations, and
* dynamic gmin stepping took 2 to 3 minutes of each run. The transient takes
* about 20 s and reaches the same DC point (the assist reference at tt within
* 0.1 uV), with the latches at rails where gmin stepping left some at
* mid-levels. In far_corner the cells kept their .ic states at every corner
* with 10 ns steps; 100 ns steps lost half of them at ff_hot (design notes,
* note 60).
optran 0 0 0 10n 3u 0
tran 20p 247n 0 500p
meas tran supply avg i(vdd) from=45n to=245n
if supply < 0
  let power_mw = -supply * v(vdd)[0] * 1e3
  echo "power_mw = $&power_mw"
else
  echo "error: supply current has the wrong sign"
  quit 1
end
.endc
.end
