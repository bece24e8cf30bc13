* landing: calibration against an offset injected at X, stopped after DONE
* ----------------------------------------------------------------------------
* The mixer's start-up and calibration timeline without the code sweep and
* the RF tone. The LO starts at 238 ns, 8 ns before RST_N, and 6 ns before
* the offset at code 31.5 is read. A bench
* current from X- to X+ stands for an offset of inject_lsb trim steps at
* the IF output. A step moves about 1.33 uA of unit current from one side
* to the other; runs at the nominal unit current gave 0.95 to 0.98 of the
* meant offset over the corners, so 1.37 uA is used. The offset at code
* 31.5 is read while RST_N holds the code at 32 with the half-unit sink on,
* and the residual at the landed code after DONE.
* ----------------------------------------------------------------------------

.param frf=6.0g flo=5.9g arf=0 alo=0.4472 t_rf=0 t_lo=238n c_couple=10p
.param inject_lsb=0

* Supplies and reference
VCC   VCC  0 pwl(0 0 20n {vdd})
VDDL  VDDL 0 pwl(0 0 20n {vdd_logic})
IREF  VCC IREF pwl(0 0 20n 100u)

* Calibration clock and reset, 50 ps edges through 50 ohm
VCLK  CLKS 0 pulse(0 {vdd_logic} 229n 50p 50p 1.95n 4n)
RCLK  CLKS CLK 50
VRST  RSTS 0 pwl(0 0 246n 0 246.05n {vdd_logic})
RRST  RSTS RST_N 50

* Override pins low
VLOW  LOW 0 0
ROVE  OVR_EN LOW 1k
ROV0  OVR0 LOW 1k
ROV1  OVR1 LOW 1k
ROV2  OVR2 LOW 1k
ROV3  OVR3 LOW 1k
ROV4  OVR4 LOW 1k
ROV5  OVR5 LOW 1k

* Trim and done pins drive a logic input each
CTR0  TRIM0 0 5f
CTR1  TRIM1 0 5f
CTR2  TRIM2 0 5f
CTR3  TRIM3 0 5f
CTR4  TRIM4 0 5f
CTR5  TRIM5 0 5f
CDN   DONE  0 5f

* Injected offset
IINJ  xdut.xn xdut.xp {inject_lsb*1.37u}

.include $ROOT/benches/board.spice
.include $ROOT/cells/akamix.spice
.include $ROOT/cells/sar_cal.spice

* Charge tolerance
* The mixer testbench, which starts the same way, stopped at the foot of its
* supply ramp at fast_hot seed 6 with 'timestep too small', because the
* default chgtol of 10 fC, above the junction charges there, let the step
* grow to 0.4 ns (failure note 58). This deck takes the same 0.1 fC.
.options method=gear reltol=1e-3 xtrtol=7 klu chgtol=1e-16
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(done)
+ v(losp) v(losn) @iinj[current] v(xdut.xcmp.inpf) v(xdut.xcmp.innf) v(xdut.ready)
+ v(xdut.zero)
tran 20p 280n 0 0.5n

let vif = v(ifp) - v(ifn)
let vlosource = v(losp) - v(losn)
let injected = @iinj[current]
let vcmp = v(xdut.xcmp.inpf) - v(xdut.xcmp.innf)
let ready = v(xdut.ready)
let zero = v(xdut.zero)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
let trim5 = v(trim5)
let done = v(done)
wrdata landing.dat vif vlosource injected vcmp ready zero trim0 trim1 trim2 trim3 trim4 trim5 done
.endc
.end
