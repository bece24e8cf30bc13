sar_gates: SAR search of the gate netlist against a test comparator
* ============================================================================
* sar_gates.sp    SAR gate netlist search, two offsets
* ============================================================================

* The comparator below is a behavioural test stand-in only. It is not part of
* the IP and says nothing about the transistor comparator. Both offsets are
* searched in turn, with a second reset between them.

.param offset_high = 13.5
.param offset_low  = -19.5
.param lsb         = 1m

* Timeline (ns)
* 0-9 reset with the clock running, outputs read at 1
* 9 first release, search ends at 40
* 44-54 override asserted
* 60-65 second reset, offset steps at 62, search ends at 96

* Supplies and stimulus
VL    VDDL   0 {vdd_logic}
VCLK  clk_s  0 PULSE(0 {vdd_logic} 0 50p 50p 1.95n 4n)
RCLK  clk_s  CLK    100
VRST  rst_s  0 PWL(0 0 9n 0 9.05n {vdd_logic} 60n {vdd_logic} 60.05n 0 65n 0 65.05n {vdd_logic})
RRST  rst_s  RST_N  1k
VOEN  oen_s  0 PWL(0 0 44n 0 44.05n {vdd_logic} 54n {vdd_logic} 54.05n 0)
ROEN  oen_s  OVR_EN 1k
VHI   VHI    0 {vdd_logic}

* Logic under test
* OVR = 010110 (22) is asymmetric, so a swapped bit order shows.
XDUT  CLK RST_N READY ZERO OVR_EN 0 VHI VHI 0 VHI 0
+ CMP_CLK T0 T1 T2 T3 T4 T5 HALF DONE VDDL 0 sar_cal

* Test comparator
* The IF output falls one LSB for each code step above mid-scale (32).
VOFS  offset 0 PWL(0 {offset_high} 62n {offset_high} 62.1n {offset_low})
BIF   if_out 0 V = lsb*(v(offset) + 32 - (v(T0) + 2*v(T1) + 4*v(T2)
+ + 8*v(T3) + 16*v(T4) + 32*v(T5))/vdd_logic)
* It decides at the rising edge of CMP_CLK. READY rises 1 ns later, with
* ZERO on a zero, and both fall 1 ns after CMP_CLK falls, as the transistor
* comparator's strobes do.
BDEC  decision 0 V = vdd_logic*(0.5 + 0.5*tanh(v(if_out)/(0.05*lsb)))
ASNS  [decision CMP_CLK] [decision_d cmp_clk_d] stand_in_sense
ALAT  decision_d cmp_clk_d null null cmp_d cmp_n stand_in_latch
ADLY  cmp_clk_d window_d stand_in_delay
AZRO  [cmp_n window_d] zero_d stand_in_and
ADRV  [window_d zero_d] [ready_a zero_a] stand_in_drive
RRDY  ready_a READY 1k
RZRO  zero_a  ZERO  1k

.model stand_in_sense adc_bridge in_low=0.6  in_high=0.6           rise_delay=10p  fall_delay=10p
.model stand_in_drive dac_bridge out_low=0   out_high={vdd_logic}  t_rise=75p      t_fall=75p
.model stand_in_latch d_dff      clk_delay=50p set_delay=50p       reset_delay=50p rise_delay=10p fall_delay=10p
.model stand_in_delay d_buffer   rise_delay=1n    fall_delay=1n
.model stand_in_and   d_and      rise_delay=10p   fall_delay=10p

.include $ROOT/cells/sar_cal.spice

.tran 5p 100n

.control
run

* Trim code as read from the six outputs
let code = (v(t0) gt 0.6) + 2*(v(t1) gt 0.6) + 4*(v(t2) gt 0.6) + 8*(v(t3) gt 0.6) + 16*(v(t4) gt 0.6) + 32*(v(t5) gt 0.6)
meas tran start_read    find code at=1n
meas tran half_start    find v(half) at=1n
meas tran clock_start   find v(cmp_clk) at=1n
meas tran landed_high   find code at=42n
meas tran override_read find code at=50n
meas tran restored_read find code at=58n
meas tran reset_read    find code at=62n
meas tran landed_low    find code at=98n
meas tran half_reset    find v(half) at=62n
meas tran half_done     find v(half) at=98n
meas tran done_reset    find v(done) at=62n
meas tran done_done     find v(done) at=98n

* Comparator clock pulses, from the area of the 2 ns pulses
meas tran clk_area_high integ v(cmp_clk) from=0  to=60n
meas tran clk_area_low  integ v(cmp_clk) from=60n to=100n

* Expected code is the highest one that leaves the IF output positive
meas tran offset_first  find v(offset) at=34n
meas tran offset_second find v(offset) at=88n
let expected_high = floor(offset_first + 32)
let expected_low  = floor(offset_second + 32)
let supply = mean(v(vddl))
let pulses_high = clk_area_high/(supply*2e-9)
let pulses_low  = clk_area_low/(supply*2e-9)

echo "start_code = $&start_read"
echo "half_start_v = $&half_start"
echo "cmp_clk_start_v = $&clock_start"
echo "landed_code_high = $&landed_high"
echo "expected_code_high = $&expected_high"
echo "landed_code_low = $&landed_low"
echo "expected_code_low = $&expected_low"
echo "override_code = $&override_read"
echo "restored_code = $&restored_read"
echo "reset_code = $&reset_read"
echo "half_reset_v = $&half_reset"
echo "half_done_v = $&half_done"
echo "done_reset_v = $&done_reset"
echo "done_done_v = $&done_done"
echo "cmp_clk_pulses_high = $&pulses_high"
echo "cmp_clk_pulses_low = $&pulses_low"
.endc

.end
