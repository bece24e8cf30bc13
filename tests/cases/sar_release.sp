sar_release: SAR gate netlist, RST_N released across a CLK falling edge
* ============================================================================
* sar_release.sp    SAR reset release swept across a clock edge
* ============================================================================

* The comparator below is a behavioural test stand-in only. It is not part of
* the IP and says nothing about the transistor comparator.
*
* Each run releases RST_N once, shift_ps from the falling clock edge at
* 10 ns, and the control section steps it by 5 ps from 100 ps ahead of the
* edge to 100 ps after it, 41 runs. Every search must land on code 45 with
* DONE high 42 ns after the release. A PULSE source that repeated the
* release 5 ps later every 13 periods lost the end of its edge in one of
* the 41 periods, so each release has a run of its own.
*
* Eleven copies of the logic run side by side, one with its flop resets in
* step and ten whose flops take their resets up to 50 ps apart. The
* patterns set each flop 50 ps late or not by one bit of its number, so
* that every flop is late against every other flop in some copy.

.param offset    = 13.5
.param expected  = 45
.param lsb       = 1m
.param period    = 4n
.param edge      = 10n
.param shift_ps  = -100

* Supplies and stimulus
* 2 ps edges, so that the bridges see each edge within 2 ps of its middle
VL    VDDL   0 {vdd_logic}
VCLK  CLK    0 PULSE(0 {vdd_logic} 0 2p 2p {period/2 - 2p} {period})
VRST  RST_N  0 PWL(0 0 {edge + shift_ps*1p} 0 {edge + shift_ps*1p + 2p} {vdd_logic})

* Copies under test
XL0   CLK RST_N VDDL W0  landing skew=0
XL1   CLK RST_N VDDL W1  landing stride=1  flip=0
XL2   CLK RST_N VDDL W2  landing stride=1  flip=1
XL3   CLK RST_N VDDL W3  landing stride=2  flip=0
XL4   CLK RST_N VDDL W4  landing stride=2  flip=1
XL5   CLK RST_N VDDL W5  landing stride=4  flip=0
XL6   CLK RST_N VDDL W6  landing stride=4  flip=1
XL7   CLK RST_N VDDL W7  landing stride=8  flip=0
XL8   CLK RST_N VDDL W8  landing stride=8  flip=1
XL9   CLK RST_N VDDL W9  landing stride=16 flip=0
XL10  CLK RST_N VDDL W10 landing stride=16 flip=1

* Wrong landings of all copies, and those among them with DONE high
BWRONG wrong   0 V = floor(v(W0) + v(W1) + v(W2) + v(W3) + v(W4) + v(W5) + v(W6) + v(W7)
+ + v(W8) + v(W9) + v(W10) + 0.5)
BDONE  done_on 0 V = floor(v(xl0.done_wrong) + v(xl1.done_wrong) + v(xl2.done_wrong)
+ + v(xl3.done_wrong) + v(xl4.done_wrong) + v(xl5.done_wrong) + v(xl6.done_wrong)
+ + v(xl7.done_wrong) + v(xl8.done_wrong) + v(xl9.done_wrong) + v(xl10.done_wrong) + 0.5)

* ---- One copy and its comparator -------------------------------------------
* The IF output falls one LSB for each code step above mid-scale (32). The
* comparator decides at the rising edge of CMP_CLK. READY rises 1 ns later,
* with ZERO on a zero, and both fall 1 ns after CMP_CLK falls.
.subckt landing CLK RST_N VDDL WRONG stride=1 flip=0 skew=50p
VLOW  LOW 0 0
XDUT  CLK RST_N READY ZERO LOW LOW LOW LOW LOW LOW LOW
+     CMP_CLK T0 T1 T2 T3 T4 T5 HALF DONE VDDL 0 sar_cal_skewed stride={stride} flip={flip} skew={skew}

BCODE code   0 V = (v(T0) > 0.6) + 2*(v(T1) > 0.6) + 4*(v(T2) > 0.6) + 8*(v(T3) > 0.6)
+ + 16*(v(T4) > 0.6) + 32*(v(T5) > 0.6)
BIF   if_out 0 V = lsb*(offset + 32 - (v(T0) + 2*v(T1) + 4*v(T2) + 8*v(T3) + 16*v(T4)
+ + 32*v(T5))/vdd_logic)
BDEC  decision 0 V = vdd_logic*(0.5 + 0.5*tanh(v(if_out)/(0.05*lsb)))
ASNS  [decision CMP_CLK] [decision_d cmp_clk_d] stand_in_sense
ALAT  decision_d cmp_clk_d null null cmp_d cmp_n stand_in_latch
ADLY  cmp_clk_d window_d stand_in_delay
AZRO  [cmp_n window_d] zero_d stand_in_and
ADRV  [window_d zero_d] [READY ZERO] stand_in_drive

BWRG  WRONG      0 V = (abs(v(code) - expected) > 0.5) || (v(DONE) < 0.6) ? 1 : 0
BDWG  done_wrong 0 V = (abs(v(code) - expected) > 0.5) && (v(DONE) > 0.6) ? 1 : 0

.model stand_in_sense adc_bridge in_low=0.6  in_high=0.6           rise_delay=10p  fall_delay=10p
.model stand_in_drive dac_bridge out_low=0   out_high={vdd_logic}  t_rise=75p      t_fall=75p
.model stand_in_latch d_dff      clk_delay=50p set_delay=50p       reset_delay=50p rise_delay=10p fall_delay=10p
.model stand_in_delay d_buffer   rise_delay=1n    fall_delay=1n
.model stand_in_and   d_and      rise_delay=10p   fall_delay=10p
.ends landing

.include $ROOT/tests/cases/sar_cal_skewed.spice

.control
set wrong_landings = 0
set done_on_wrong = 0
set misplaced = 0
set releases = 0
set done_after_release = 0

foreach shift -100 -95 -90 -85 -80 -75 -70 -65 -60 -55 -50 -45 -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100
  alterparam shift_ps = $shift
  reset
  tran 100p 53n

  * Release against the falling clock edge, read back
  let half_logic = v(vddl)[0]/2
  meas tran released when v(rst_n)=$&half_logic rise=1
  meas tran edge_at when v(clk)=$&half_logic fall=3
  let placed = 1e12*(released - edge_at)
  if abs(placed - $shift) > 0.5
    let count = $misplaced + 1
    set misplaced = "$&count"
  end

  meas tran wrong_read find v(wrong) at=52n
  meas tran done_read find v(done_on) at=52n
  let count = $wrong_landings + wrong_read
  set wrong_landings = "$&count"
  let count = $done_on_wrong + done_read
  set done_on_wrong = "$&count"
  let count = $releases + 1
  set releases = "$&count"

  * DONE after the first release, copy without skew
  if $shift = -100
    meas tran done_at when v(xl0.done)=$&half_logic rise=1
    let count = 1e9*(done_at - released)
    set done_after_release = "$&count"
  end
  destroy all
end

if $misplaced > 0
  echo "Error: $misplaced releases not at their 5 ps steps from 100 ps ahead of the clock edge"
end
if $releases <> 41
  echo "Error: $releases releases run, not 41"
end
echo "releases = $releases"
echo "done_after_release_ns = $done_after_release"
echo "done_on_wrong_code = $done_on_wrong"
echo "wrong_landings = $wrong_landings"
.endc

.end
