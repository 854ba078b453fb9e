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
