comparator testbench

* ----------------------------------------------------------------------------
* comparator.sp
* Calibration comparator offset, decision time and current
* ----------------------------------------------------------------------------

.options method=gear reltol=1e-4

* ---- Stimulus parameters ---------------------------------------------------

* center is the differential input the comparator sees, swing is the
* peak-to-peak differential step that alternates around it at each falling
* clock edge. The search runs with swing=0.
*
* The input common mode is the IF output common mode, which moves with the
* supply: 1.49 V at slow_cold, 1.78 V at tt and 2.05 V at fast_hot. The line
* through those three points stands in for it.
.param vcm={1.78 + 1.7*(vdd - 3.3)} center=0 swing=0

* ---- Supplies --------------------------------------------------------------

VCC  vcc  0 {vdd}
VDDL vddl 0 {vdd_logic}

* ---- Clock -----------------------------------------------------------------

* 250 MHz with 50 ps edges, through the output resistance of the X1 gate
* in the calibration logic that drives it, and 10 fF of wire
VCLK   clock_source 0 dc 0 pulse(0 {vdd_logic} 1n 50p 50p 1.95n 4n)
RCLK   clock_source clk 1k
CCLK   clk 0 10f

* ---- Inputs ----------------------------------------------------------------

* IF amplifier outputs, 50 ohm each. The differential input changes at
* every falling clock edge, which is when the calibration logic moves the
* trim, so the filter has the 2 ns reset phase to settle.
VINP   inp_source 0 dc {vcm+center/2} ac 1
+ pulse({vcm+center/2-swing/4} {vcm+center/2+swing/4} 3n 50p 50p 3.95n 8n)
VINN   inn_source 0 dc {vcm-center/2} ac 1 180
+ pulse({vcm-center/2+swing/4} {vcm-center/2-swing/4} 3n 50p 50p 3.95n 8n)
RINP   inp_source inp 50
RINN   inn_source inn 50

* ---- Device under test -----------------------------------------------------

* Each strobe drives the calibration logic's pins and wire, about 60 fF
* in the routed logic and 10 fF of wire.
Xdut   inp inn clk ready zero vcc vddl 0 comparator
CREADY ready 0 70f
CZERO  zero  0 70f

.control
* ---- Offset search
* Bisection over +-10 mV in a fixed 8 steps, 78 uV at the end. Each trial
* holds one input for two decisions and reads the strobes after the second
* clock edge: READY alone is a one, ZERO a zero. Within a few tens of uV of
* the offset the latch can stay balanced until the clock falls, and then
* neither may rise, which is taken as a zero too. The source voltage is
* read back at the second decision, and a trial that applied another input
* than it meant fails the run.
let low = -10e-3
let high = 10e-3
let trial = 0
let misapplied = 0
while trial < 8
  let middle = (low + high)/2
  alterparam center = $&middle
  alterparam swing = 0
  reset
  tran 10p 8.8n
  let applied_wave = v(inp_source) - v(inn_source)
  meas tran applied find applied_wave at=5n
  if abs(applied - middle) > 1e-6
    let misapplied = misapplied + 1
  end
  meas tran ready_peak max v(ready) from=5n to=8.8n
  meas tran zero_peak max v(zero) from=5n to=8.8n
  let half_level = v(vddl)[0]/2
  if (ready_peak > half_level) & (zero_peak < half_level)
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end
if misapplied > 0
  echo "Error: $&misapplied search trials applied another input than they meant"
end
let offset = (low + high)/2
if abs(offset) > 9.9e-3
  echo "Error: the offset lies outside the +-10 mV search range"
end
let offset_mv = offset*1e3
echo "offset_mv = $&offset_mv"
set offset_value = $&offset

* ---- Decisions at 0.5 mV beyond the offset
* Rising clock edges at 1, 9 and 17 ns see 0.5 mV below the offset, those
* at 5, 13 and 21 ns 0.5 mV above it, so ZERO rises at every other edge
* and each decision follows the opposite one.
alterparam center = $&offset
alterparam swing = 1e-3
reset
tran 4p 25.5n
let level = v(vddl)[0]
let threshold = level/2
let settled = 0.9*level
let quiet = 0.1*level
set logic_level = $&level
let applied_wave = v(inp_source) - v(inn_source)
let high_side = v(vcc)[0]/2

* Each decision is timed from the rising clock edge to its strobes at 90%
* of VDDL, and to 50% for the logic's timing. READY, and ZERO on a zero,
* must settle within the period, and ZERO must stay low through it on a
* one. The logic takes a decision whenever it comes, so a late one is
* judged by the decision rows, not counted as wrong. The strobes of the
* previous decision end by the rising edge and the earliest decision
* reaches half VDDL about 0.65 ns after it, so both are watched from
* 0.8 ns on. The end of the strobes is timed from the falling clock edge
* and the release of the latch's reset from the rising one. The decision
* at 1 ns starts from the operating point and the one at 5 ns from that,
* so the four from 9 ns on are timed, two of each polarity.
let wrong = 0
let misapplied = 0
let slowest = 0
let slowest_half = 0
let earliest_half = 1
let earliest_end = 1
let latest_end = 0
let earliest_release = 1
let expected = 1
let edge = 1
while edge < 6
  let edge_time = 1e-9 + 4e-9*edge
  let window = edge_time - 0.5e-9
  let watch = edge_time + 0.8e-9
  let sample_time = edge_time + 2e-9
  let period_end = edge_time + 3.9e-9
  let intended = $offset_value + (expected - 0.5)*1e-3
  meas tran applied find applied_wave at=$&edge_time
  if abs(applied - intended) > 1e-6
    let misapplied = misapplied + 1
  end
  meas tran ready_peak max v(ready) from=$&watch to=$&period_end
  meas tran zero_peak max v(zero) from=$&watch to=$&period_end
  if expected > 0.5
    if (ready_peak < settled) | (zero_peak > quiet)
      let wrong = wrong + 1
    end
  else
    if (ready_peak < settled) | (zero_peak < settled)
      let wrong = wrong + 1
    end
  end
  if edge > 1
    set strobes = ( ready )
    if expected < 0.5
      set strobes = ( ready zero )
    end
    foreach strobe $strobes
      meas tran delay trig v(clk) val=$&threshold td=$&window rise=1 targ v($strobe) val=$&settled td=$&window rise=1
      meas tran delay_half trig v(clk) val=$&threshold td=$&window rise=1 targ v($strobe) val=$&threshold td=$&window rise=1
      meas tran strobe_end trig v(clk) val=$&threshold td=$&window fall=1 targ v($strobe) val=$&threshold td=$&sample_time fall=1
      let slowest = max(slowest, delay)
      let slowest_half = max(slowest_half, delay_half)
      let earliest_half = min(earliest_half, delay_half)
      let earliest_end = min(earliest_end, strobe_end)
      let latest_end = max(latest_end, strobe_end)
    end
    meas tran release trig v(clk) val=$&threshold td=$&window rise=1 targ v(xdut.clkh) val=$&high_side td=$&window rise=1
    let earliest_release = min(earliest_release, release)
  end
  let expected = 1 - expected
  let edge = edge + 1
end
if misapplied > 0
  echo "Error: $&misapplied decisions saw another input than was meant"
end
if wrong > 0
  echo "Error: $&wrong of 5 decisions at 0.5 mV from the offset were wrong"
end
let strobe_late_ns = slowest_half*1e9
let strobe_early_ns = earliest_half*1e9
let strobe_end_early_ns = earliest_end*1e9
let strobe_end_late_ns = latest_end*1e9
let release_ns = earliest_release*1e9
echo "strobe_late_ns = $&strobe_late_ns"
echo "strobe_early_ns = $&strobe_early_ns"
echo "strobe_end_early_ns = $&strobe_end_early_ns"
echo "strobe_end_late_ns = $&strobe_end_late_ns"
echo "release_ns = $&release_ns"
let decision_ns = slowest*1e9
echo "decision_ns = $&decision_ns"

* Four whole clock periods, after start-up
let supply = -i(vcc) - i(vddl)
meas tran supply_average avg supply from=9n to=25n
let current_ua = supply_average*1e6
echo "current_ua = $&current_ua"

* ---- Filter time constant, preamplifier gain and input capacitance
* Driven differentially, as a trim step drives it. The preamplifier's gates
* are the filter capacitor in both clock phases, which the run with the
* clock high shows for reference.
alterparam center = 2e-3
alterparam swing = 0
reset
ac dec 200 1e7 1e11
let filter = abs(v(xdut.inpf)/v(inp))
meas ac corner_reset when filter=0.70711 fall=1
let filter_tau_ns = 1e9/(2*pi*corner_reset)
echo "filter_tau_ns = $&filter_tau_ns"
let preamp = abs((v(xdut.pap) - v(xdut.pam))/(v(xdut.inpf) - v(xdut.innf)))
let preamp_gain = preamp[0]
echo "preamp_gain = $&preamp_gain"
meas ac preamp_corner when preamp=$&preamp_gain*0.70711 fall=1
let preamp_tau_ns = 1e9/(2*pi*preamp_corner)
echo "preamp_tau_ns = $&preamp_tau_ns"
let input_ff = 1e15*abs(imag(i(vinp)[0]))/(2*pi*frequency[0])
echo "input capacitance with the clock low: $&input_ff fF"

alter vclk dc = $logic_level
ac dec 200 1e7 1e11
let filter = abs(v(xdut.inpf)/v(inp))
meas ac corner_evaluate when filter=0.70711 fall=1
let evaluate_tau = 1e9/(2*pi*corner_evaluate)
echo "filter time constant with the clock high: $&evaluate_tau ns"
let input_ff = 1e15*abs(imag(i(vinp)[0]))/(2*pi*frequency[0])
echo "input capacitance with the clock high: $&input_ff fF"
.endc

.end
