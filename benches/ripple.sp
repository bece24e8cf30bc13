* ripple: LO ripple at the comparator input with a 2.000 GHz LO
* ----------------------------------------------------------------------------
* At a 2.000 GHz LO, an exact multiple of CLK, every decision of the search
* samples the same phase of the ripple that the quad chops from the Gm
* pair's DC imbalance, so the search trims to the offset plus up to half the
* ripple's peak-to-peak. The trim code is forced to 32 with the half-unit
* sink on, the RF port is at rest, and the ripple is read at the filtered
* comparator input over ten whole LO periods once the LO has run 10 ns.
* ----------------------------------------------------------------------------

.param frf=2.1g flo=2.0g arf=0 alo=0.4472 t_rf=0 t_lo=0 c_couple=10p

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

* The operating point of one seed failed through gmin and source stepping,
* fast_hot seed 5 with 1 Tohm from every node to ground and, since the
* keep-alive reference of failure note 46, slow_cold seed 1. 10 Gohm (100 pA
* a volt) let both converge. With the input filter of if_amp, fast_hot
* seed 3 failed the same way under KLU and converged with the shunt at 1 or
* 100 Gohm, or with the sparse solver, which the deck now takes at about
* 3 s more a run (failure note 57).
.options method=gear reltol=1e-3 xtrtol=7 rshunt=1e10
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(xdut.xcmp.inpf) v(xdut.xcmp.innf) v(losp) v(losn) v(trim0) v(trim1) v(trim2)
+ v(trim3) v(trim4) v(trim5)
tran 1p 16n 0 10p

let vcmp = v(xdut.xcmp.inpf) - v(xdut.xcmp.innf)
let vlosource = v(losp) - v(losn)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
let trim5 = v(trim5)
wrdata ripple.dat vcmp vlosource trim0 trim1 trim2 trim3 trim4 trim5
.endc
.end
