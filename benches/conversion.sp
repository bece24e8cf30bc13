* conversion: gain at RF 2, 6 and 10 GHz and at 1 GHz IF, LO 0 dBm, RF -30 dBm
* ----------------------------------------------------------------------------
* The trim code is forced to 32 by override, so the calibration logic idles.
* One transient holds the four tones in turn, 12.5 ns each, and each is
* measured over the last 10 ns of its turn. IF 100 MHz with the LO on the
* high side at 2 GHz and the low side at 6 and 10 GHz, then IF 1 GHz with
* RF 6.9 GHz and LO 5.9 GHz.
* ----------------------------------------------------------------------------

.param frf=6.0g flo=5.9g arf=14.142m alo=0.4472 t_rf=0 t_lo=0 c_couple=10p

VCC   VCC 0 {vdd}
VDDL  VDDL 0 {vdd_logic}
IREF  VCC IREF 100u

* Logic pins at rest, override to code 32
VLOW  LOW 0 0
VHIGH HIGH 0 {vdd_logic}
RCLK  CLK LOW 1k
RRST  RST_N LOW 1k
ROVE  OVR_EN HIGH 1k
ROV0  OVR0 LOW 1k
ROV1  OVR1 LOW 1k
ROV2  OVR2 LOW 1k
ROV3  OVR3 LOW 1k
ROV4  OVR4 LOW 1k
ROV5  OVR5 HIGH 1k

.include $ROOT/benches/board.spice
.include $ROOT/cells/akamix.spice
.include $ROOT/cells/sar_cal.spice

.options method=gear reltol=1e-3 xtrtol=7 klu
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(losp) v(losn) v(rfsp) v(rfsn)
stop when time = 12.5n
stop when time = 25n
stop when time = 37.5n
tran 1p 50n 0 4p

* 2 GHz from 12.5 ns
alter @vrfp[sin] = [ 0 14.142m 2.0g 0 ]
alter @vrfn[sin] = [ 0 -14.142m 2.0g 0 ]
alter @vlop[sin] = [ 0 0.4472 2.1g 0 ]
alter @vlon[sin] = [ 0 -0.4472 2.1g 0 ]
resume

* 10 GHz from 25 ns
alter @vrfp[sin] = [ 0 14.142m 10.0g 0 ]
alter @vrfn[sin] = [ 0 -14.142m 10.0g 0 ]
alter @vlop[sin] = [ 0 0.4472 9.9g 0 ]
alter @vlon[sin] = [ 0 -0.4472 9.9g 0 ]
resume

* 1 GHz IF from 37.5 ns
alter @vrfp[sin] = [ 0 14.142m 6.9g 0 ]
alter @vrfn[sin] = [ 0 -14.142m 6.9g 0 ]
alter @vlop[sin] = [ 0 0.4472 5.9g 0 ]
alter @vlon[sin] = [ 0 -0.4472 5.9g 0 ]
resume

let vif = v(ifp) - v(ifn)
let vlosource = v(losp) - v(losn)
let vrfsource = v(rfsp) - v(rfsn)
wrdata conversion.dat vif vlosource vrfsource
.endc
.end
