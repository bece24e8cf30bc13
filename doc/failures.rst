=======================
akamix design failures
=======================

Each note gives what failed, its cause and the fix. The runs are the
project's own benches at the typical corner unless a note says otherwise.

1 Bleed sized from the finger width
===================================

The first operating point put X at 1.82 V instead of about 2.55 V. The hv
PMOS bleed had been sized as if ``w`` were the width of one finger, but the
kit's ``w`` is the total width, so each instance carried 89 uA instead of
0.875 mA. The bleed and its reference diode were resized on total width.

2 Follower sinks without the feedback current
=============================================

The follower collector resistor dropped 0.18 V instead of 0.5 V. The hv NMOS
sinks had been sized for the follower current alone, but each sink also
carries the 1.6 mA that flows from X through RF to the output, so the
followers ran at 0.8 mA. The sinks were resized to 3.6 mA (2 mA follower
plus the RF current) and the shared collector resistor to 125 ohm.

3 VLO replica in saturation
===========================

The replica npn ran with a Vce of 0.3 V. Its hv NMOS cascode, 20 um wide,
needed 1.46 V of Vgs at 1 mA with the body effect, so the cascode source sat
too low. The cascode was widened, first to 100 um and then to 200 um when the
replica current was raised (note 5).

4 Mixer run too slow
====================

The first conversion run took 4 min for 45 ns and the mixer would have taken
about 10 min. ngspice lowers trtol to 1 whenever XSPICE devices are present,
and the d_cosim bridges are XSPICE devices, so the time step fell to about
1.2 ps. The decks now set ``xtrtol=7`` and ``reltol=1e-3`` with gear
integration, and each bit of the trim DAC is one multi-finger device instead
of repeated unit devices. The 6 GHz gain moved by 0.03 dB and a mixer run
takes about 2 min.

5 Slow start-up of the bleed bias
=================================

The first mixer run measured an LSB of 0.59 mV instead of about 1.05 mV,
17 mA of supply current instead of 20 mA, and X still rising 250 ns after the
supply ramp. The bleed gate node VBP had about 28 pF of gate (eight 350 um by
2 um devices) and was charged by a 100 uA reference diode, so it slewed for
several hundred nanoseconds, and every current taken from VBP (the bleed,
the if_amp tail and sinks, the DAC reference) lagged with it. The bleed now
has a length of 1 um with the same 0.5 V overdrive (about 7 pF of gate), the
reference diode carries 400 uA, and the VLO replica runs at 2 mA so that VLO
charges the LO coupling capacitors faster. The bias now settles within 1% in
54 ns after the supplies reach 90%, and the LSB is 1.11 mV.

6 Stability testbench with an unsteered DAC bit
===============================================

The stability testbench meant to hold the DAC at code 32 tied D4 and DN4 both
low, so bit 4 carried no current and the DAC's output capacitance and tail
state were wrong. The connection was corrected. A read of the testbench
during the DAC work found it.

7 Floating S-parameter port
===========================

The s11 run stopped with a singular matrix at the port. The differential
port sat between two coupling capacitors with no DC path. A 1 Mohm resistor
from each port node to ground gives the DC path.

8 Landed code read while the last decision settled
==================================================

The mixer testbench first raised RST_N while CLK was low, so the SAR idled
for one clock and the sixth decision fell at 207 ns, where the measurement
read the landed code. RST_N now rises while CLK is high, DONE rises at
203 ns, and the measurement fails unless DONE is high when it reads the code.

9 Start-up testbench stopped at zero current
============================================

The startup_vce testbench stopped with "timestep too small" in the reference
diode npn, first at fast_hot and, after its first time-step change, at tt.
The npn13G2 model's self-heating has trouble while a device passes from zero
current during the supply ramp. The testbench now starts with a 0.2 ns step
and keeps its largest step at 0.2 ns, which ran at all three corners.

10 Working copy of the comparator committed
===========================================

The first commits held a working copy of the comparator with five 0 V
sources in its supply branches, used to split its current, and other sizes.
A source of any kind inside a block breaks the rule of the design, and the
sizes were not the final ones. The final cell (input pair 24 um by 1.5 um,
latch NMOS 4 um by 0.6 um, an equalizer between XP and XN, a 0.28 ns input
filter) replaced it, and the sign-off run was repeated on it. Its block
bench gives 2.3 to 3.3 mV of offset sigma, over the 2 mV target, because the
kit also draws each device's length.

11 Co-simulated SAR lost input changes
======================================

In 8 of the 33 mixer runs of a sign-off run a code window held another code
than the forced one: one trim bit stayed put while its override pin had
moved, so those runs measured offsets, trim step and code error at wrong
codes. ngspice's d_cosim passes each input change to Icarus and takes back
Icarus's outputs, but it cannot abandon a time step. When the analog solver
rejected a step after such an exchange, XSPICE rolled its event nodes back
while Icarus kept its new state, and the output change was lost. The SAR is
now simulated as its synthesised gate netlist: Yosys maps rtl/sar_cal.sv to
the kit's standard cells, and each cell is written as XSPICE digital
primitives of its Liberty function, which roll back with the solver. The
same netlist as the kit's transistor cells was also tried; that mixer run had
not finished after 6 minutes at tt (the run with d_cosim takes 2.3 minutes),
so it stays a make target for runs outside CI.

12 Stop stepped over in the mixer testbench
===========================================

With the gate netlist in place the new window check still failed at tt:
window 4 held code 31 where 32 was forced. The log showed that the stop at
298 ns had never been met, so every later alter took effect one window late.
The testbench now forces a fixed set of codes (9, 32 and 54, which move
every bit) from PWL sources and needs no stop, alter or resume. The best code
comes from the line fitted to those windows over all 64 codes.

13 Flip-flop output delay of the gate model
===========================================

The first landing run with an injected offset of 15 trim steps landed two
codes from the best code. The trim code reached the DAC 1.3 ns after the
falling clock edge, which left 0.7 ns for the IF output and the comparator
filter to settle before the next decision. The XSPICE flip-flop adds its
default output delay of 1 ns to the clock delay. Its rise and fall delays are
now 10 ps, which puts clock to output at 110 ps, and the same case landed on
the best code.

14 VBRF follower saturated during the supply ramp
=================================================

A resistor under the VBRF follower's collector diode, added for Vce margin at
fast_hot, saturated the follower while it charged the RF coupling capacitors
during a 20 ns ramp. Its base current then starved the IREF stack, and every
bias taken from that stack lagged by about 5 ns. The resistor was removed and
the keep-alive reference was set higher at fast_hot instead.

15 Delayed Gm at start-up
=========================

A resistor between the VBRF follower and VBRF, meant to hold the Gm pair off
until the quad was biased, made the ramp worse: with X at VCC and the Gm
still off, the Gm Vce reached 1.73 V. The resistor was removed.

16 Bias chain too slow for a 20 ns ramp
=======================================

During a 20 ns ramp the quad Vce followed three lags: VLO behind its 20 pF of
LO coupling capacitors, VBP behind about 7 pF of bleed gates, and VBT behind
VBP. A stiffer VLO replica with an npn follower that charges the LO
capacitors, an 800 uA VBP mirror with its own capacitor, a separate VBT
mirror and the quad clamp cut the peaks from 2.1 to 2.3 V to 1.39 to 1.62 V.
The hv PMOS of the new VBT mirror kept VBT off below about 2.2 V of VCC, and a
small capacitor on its gate node now turns it on with the ramp.

17 Termination against the dummy in lo_quad
===========================================

The first drawn lo_quad failed DRC on pSD.b and EXTB.c, and LVS found LOP and
LON open. The LO termination resistor sat 0.17 um from the dummy HBT's pSD
ring, and its Metal2 strap stopped short of its Via1. The terminations moved
0.6 um further out and each strap now covers its resistor head.

18 INP shorted to INN in the drawn if_amp
=========================================

LVS of the first drawn if_amp merged INP and INN. Metal2 drain straps of the
bleed PMOS ran at the same x as the RB and RF head straps that rise to the
other input bus, and one CF bottom-plate via stack landed on an INN riser.
The drain straps now skip the columns of the resistor straps, and the CF via
stacks sit at the capacitor centre.

19 Bleed PMOS rules in the drawn if_amp
=======================================

DRC failed TGO.e between the bleed PMOS devices and LU.a on their 35 um
fingers. One ThickGateOx box now covers the row, and 1 um ntap strips sit
between the devices.

20 X wiring six times the estimate
==================================

The first drawn core put about 240 fF of wiring on each X node against the
40 fF estimate, and 120 to 135 fF on each Gm collector against 25 fF. Each X
net had two full-width Metal3 buses 0.4 um from its neighbours plus a second
set of quad collector buses and risers, and Metal3 side coupling is about
0.11 fF/um at that spacing. The quad's upper row is now mirrored so that both
rows share one collector bus pair, the buses are trimmed to their devices,
and P and N lie 0.8 to 1.4 um apart. X is now 134 to 136 fF and each Gm
collector 74 fF, most of what is left on X being the bleed PMOS and RB
themselves.

21 Phase margin lost to if_amp wiring
=====================================

On the first drawn if_amp the phase margin fell from 86.5 to 69.8 degrees at
tt. Removing each net group's extracted capacitance in turn showed the
cause: CN to CP coupling (16 fF at 1 um pitch, 7.4 degrees), the outputs
(4.6 degrees) and the tail (3.4 degrees), while X and the feedback nodes
cost nothing. CN and CP now lie 3 um apart, VBT runs between the tail and the
outputs, and the feedback pieces are short, which gives 80.5 degrees.

22 Access lines refused as sign-off cells
=========================================

The drawn RF, LO and IF lines were first listed as cells of the core
configuration so that their capacitance would come from its extraction, but
signoff refuses a cell whose schematic holds no device. The lines are
extracted by make line-caps instead, with Magic and the kit's rules, the
same extraction style as signoff's own.

23 Oversized capacitor on the bleed gate
========================================

With 3 pF on VBP the bleed ran ahead of the quad current during a 20 ns
supply ramp, so X rose with VCC and the quad Vce reached 1.52 V at tt and
1.62 V at slow_cold with IREF late. VLO lagging its coupling capacitors was
taken for the cause until a sweep of the capacitor located it: 1.56 V with
none (the if_amp pair), 1.27 V with 1.35 pF and 1.46 V with 2.2 pF at
slow_cold. The capacitor is now 1.35 pF, and the VLO replica, VBT and VBP
mirrors went back to lower currents, which took the supply current at tt
from 24.9 to 22.4 mA.

24 Headroom moved with the feedback capacitor
=============================================

The highest npn13G2 Vce at tt moved from 1.351 to 1.365 V in the same
change set as the start-up bias. Runs on copies of the tree showed that the
feedback capacitor change in if_amp (150 to 50 fF) caused it, not a
start-up part. With the drawn access lines it is 1.348 V.

25 LO feedthrough from one-sided emitter buses
==============================================

On the extracted core the ripple at the comparator input with a 2.000 GHz LO
was 2.56 mV half peak-to-peak with no mismatch, against 0.035 mV on the
schematic, and the mixer's offset before trim was 3.35 mV. In lo_quad each
emitter bus lay next to one LO bus in both rows, so INP coupled 17.9 fF to
LOP and 7.8 fF to LON, and INN the reverse, and the quad chopped that LO
current into a ripple at twice the LO. Equalising those capacitors in a copy
of the extracted netlist gave 0.17 mV. The first fix, swapping the upper
row's LO tracks with VLO between them, gave 0.36 mV, because lo_quad INP
still carried 2.5 fF more than INN, which shows at the LO itself. Lengthening
the INN risers and rf_gm's OUTP straps so that the two collector nets match
(77.5 and 77.7 fF) gave 0.14 mV at every corner and an offset of -0.14 mV.

26 LO ripple at a 2.000 GHz LO over its budget
==============================================

The own row ripple_2g bounds half the peak-to-peak of the filtered
comparator input with a 2.000 GHz LO at 1.2 mV, which is what the 8 mV
residual budget leaves after three comparator sigmas, half a trim step and
the DAC step error. Each attempt below is the ripple testbench at tt over the
ten seeds, with the largest value.

1. Feedback capacitors at 50 fF, schematic: 0.94 to 5.05 mV, nine seeds
   over. The seeds do not follow the offset before trim, so the quad's
   duty-cycle mismatch is not the only source.
2. Gm degeneration resistors of four times the area: 1.22 to 5.13 mV, no
   better, so the resistors' mismatch is not the source.
3. A second RC section in the comparator filter (0.5 kohm and 0.5 pF before
   the then 0.75 kohm and 0.34 pF): 0.26 to 1.12 mV, met, but the DAC
   step error 2 ns after a 16 mV step rose to 1.5 mV at tt and 2.6 mV at
   slow_cold against 0.25 mV. Two sections sized for the same settling as
   the single one (0.6/2.4 um and 18/11 um) gave 3.47 mV with 0.14 mV of
   step error, and 2.51 mV with 0.34 mV, so the filter trades ripple
   against the 2 ns settling one for one.
4. On the drawn core the ripple with no mismatch was 2.56 mV from one-sided
   LO coupling in lo_quad (note 25). With that fixed it is 0.14 mV with no
   mismatch and 1.80 to 8.53 mV over the seeds.

The ripple left comes from mismatch in the switching core, which the quad
chops at the LO rate, and the comparator filter cannot take more of it
without breaking the settling of the search. The row stays unmet and
listed, with the worst figure of the CI run given in the README.

With the preamplified comparator of note 49 the filter is 0.23 kohm into
the preamplifier's gates, 0.21 to 0.24 ns, and the filter node reads 2.54
to 13.68 mV over the 30 runs of the ripple testbench (commit 4ecfb6b, on a
mismatch draw that the added devices changed). The clocked step error is
now 0.09 mV at worst against 0.25 mV, but a single pole that still
settles a 16-code step to 0.25 mV in 2 ns has a time constant of at most
0.48 ns, which attenuates 2 GHz only about twice more than the present
filter, so the margin cannot buy the row either.

27 Extracted core slows the mixer run
=====================================

On the extracted core one mixer run at tt took 3 min 41 s of CPU against
2 min 7 s on the schematic, with the same number of time points, so each
point cost more: the wiring capacitances add off-diagonal terms to the
matrix. At that rate the 33 mixer runs alone would take about two thirds of
CI's 180 core-minutes. The decks without a noise analysis now select ngspice's
KLU solver, which took the same run to 2 min 45 s with the gain within
0.003 dB and the offsets within 0.01 mV.

28 Gm emitters not probeable on the extracted core
==================================================

With the layout keys on, the headroom and start-up testbenches stopped with
'RHS invalid' on v(xdut.xgm.ep1) and the other Gm emitter nodes. The
extracted netlist carries the schematic's names only where LVS maps a net
uniquely, and the sixteen emitter nets of rf_gm are interchangeable, so they
came out as generated names. layout/core.py now puts a text label (no pin
shape) EP1 to EP8 and EN1 to EN8 on each emitter strap, and both
testbenches run on the extracted core.

29 Filter resistor mismatch set the comparator offset
=====================================================

The comparator's offset was 2.3 to 3.3 mV sigma. Runs with groups of
devices matched in turn showed that the largest term came from the input
filter: when the tail turns on, about 0.2 mA of common-mode current flows
through each 0.75 kohm filter resistor just as the latch decides, so their
mismatch became 3.1 mV sigma of offset at fast_hot. The resistors are now
6 um wide at the same value (1.2 mV), the input pair is 80 um by 1.5 um, and
the latch devices are larger, which gives 1.19 to 1.66 mV sigma over the
corners.

30 Side effects of the larger comparator
========================================

Three fixes followed the larger devices. The equalizer with two fingers
loaded XP and XN unequally through drain and source and built in 4 to
10 mV of offset, so it has one finger. The 1 um reset devices did not bring
XP, XN and the outputs back to VCC before the next decision, so decisions at
0.5 mV came out wrong, and they are now 4 um and 2 um. The larger pair's
gate raised the filter time constant to 0.36 ns and the DAC step error at
slow_cold to 0.49 mV, so the filter capacitor is 0.24 pF, which restores
0.29 ns and 0.21 mV.

31 LO start stopped fast_hot mixer runs
=======================================

The first whole CI run on the extracted core stopped two of the 33 mixer
runs (fast_hot seeds 8 and 10) with 'timestep too small' at 229.98 ns, just
before the LO started at 230 ns, in the VLO start-up follower and in a Gm
HBT. The LO generator switched from zero to a sine at full slope. It now
rises over 2 ns as a raised cosine, and the eleven fast_hot runs of the mixer
all finished.

32 SAR setup slack at the slow Liberty corner
=============================================

The OpenROAD flow of the SAR logic (``make flow`` on commit 2aeb752, the
bench that signoff runs) routes with no violation and meets hold by
0.146 ns, but misses setup by 0.926 ns at the kit's slow Liberty corner
(1.08 V, 125 C) and by 0.772 ns at the fast one. The cmp input is
constrained to arrive 2.69 ns after the rising edge of clk: 0.50 ns for the
clk to cmp_clk gate, 0.23 ns and 0.16 ns for the two logic_if buffers at
the slow Liberty, and the comparator's 1.8 ns at 0.5 mV of overdrive from
its block testbench. The code logic adds 0.45 ns and the flop's setup
0.24 ns, while the falling edge that captures the decision comes 2 ns after
the rising edge that fires the comparator. The transistor testbenches did
not show this because the gate netlist of the SAR runs as XSPICE
primitives with 10 ps and 100 ps delays, not the cells' own.

Three schedules were timed on the routed design with multicycle
constraints or a longer period, and no RTL was changed:

* one decision a period, as built: -0.926 ns;
* one decision every two periods, the code still applied 2 ns before the
  next firing: the cmp paths gain 3.07 ns, and the trim deadline that keeps
  the 2 ns DAC settling window becomes the worst path at -0.550 ns;
* one decision every three periods, or the same schedule as built at
  125 MHz: every slack met, worst +0.031 ns.

Within one 4 ns period the decision path needs about 2.9 ns at this corner
and the DAC and comparator filter about 2 ns, so no split of the period
closes. The schedule that closes triples the calibration to 18 periods,
which the specification's six decisions at 250 MHz and the CPU budget of
the 33 whole-mixer runs in CI (about 1.85 CPU seconds for each
nanosecond simulated with the LO running) do not allow.

The slack closes within one period only if the comparator decides in
about 0.87 ns at slow_cold. Three faster sizings of the comparator were
simulated on its block testbench (``signoff sim signoff/akamix.toml
comparator``, 30 mismatch samples, on commit f7eb3db with the changes
named):

* tail 40 um instead of 14 um and latch devices 0.45 um long instead of
  0.6 um: 1.19 ns at slow_cold, worst of 30, but an offset sigma of
  2.91 mV at fast_hot against 2 mV;
* tail switched by the 3.3 V clock instead of the 1.2 V one, 14 um and
  7 um wide, with a PMOS across the latch outputs in reset (note 38):
  about 1.25 and 1.30 ns at slow_cold with no mismatch, and an offset
  sigma of 2.16 and 2.39 mV at fast_hot;
* tail 28 um with the up-shifter pull-ups at 1 um: 1.45 ns at slow_cold,
  worst of 30, and 2.31 mV at fast_hot.

A wider or earlier tail lowers the gain that the input pair integrates
before the latch takes over, so the latch's mismatch counts for more. None
of the three comes near 0.87 ns while keeping the offset row.
In the CI run on commit b3f1ed7, with the comparator's 1.81 ns, the slack
was -0.930 ns at the slow Liberty corner and -0.780 ns at the fast one.

The row closes once the decision no longer waits for a clock edge. The
comparator now gives two 1.2 V strobes that return to zero when its latch
resets: READY on every decision and ZERO with it on a zero. They clock one
flop per bit in the SAR and also reach the trim pins through two gates, so
the DAC moves as soon as the comparator decides, and the flops' clock tree
and clock-to-output delay stay out of the loop. The comparator's clock is
cmp_clk itself, without the buf_4 of logic_if, the SAR's ports carry no
buffers, and the trim deadline counts to the release of the latch's reset,
0.50 ns after the comparator's clock edge at slow_cold, before which the
comparator does not look at its input. The loop at the slow Liberty corner
is then cmp_clk within 0.33 to 0.45 ns of clk, the strobe 1.85 ns after it
(worst of 30 samples at slow_cold), 0.44 ns through the two gates, and
2 ns of DAC settling. ``make flow`` on commit 290ec8b gave +0.09 ns on the
trim pins and +0.04 ns as the worst slack, on the window held for cmp_clk.
The settling that the 2 ns stand for is not met with the comparator
clocked (note 40).

33 A longer degeneration resistor shorted the drawn rf_gm
=========================================================

The first circuit fault for the model drew each rf_gm degeneration resistor
9 um long instead of 4.5 um. layout/core.py places each resistor's lower
head at a fixed height under its HBT, so the longer body ran into the
emitter strap, the extraction joined the emitters to the tail, and the
model bench's front block found 84 mA in each quad side. That was a broken
drawing, not the sizing slip that was meant. The planted fault now halves
the length of the if_amp RF and RB (tests/faults/if_amp_feedback_short.patch),
whose straps follow the resistor heads, and it drops the conversion gain to
2.2 dB at fast_hot.

34 Model offset held an old value
=================================

The model computed the IF offset in an ``always @(*)`` block around a
function call, which wakes only on the function's arguments (the code and
the half-unit sink). A change of the pre-trim offset or the step alone left
the comparator deciding on the old offset, and in the SAR testbench a
search with the offset changed while RST_N was low landed on code 32 where
21 was best. The block is now ``always_comb``, which also follows the
variables that the function reads.

35 A slightly peaking output stage broke the pole fit
=====================================================

Under the planted if_amp fault the output stage's transimpedance rose from
209.5 ohm at 100 MHz to 210.6 ohm at 1 GHz, and the model bench stopped
because its one-pole fit needs a falling response. A response that rises by
less than 5% is now fitted as flat, with no pole in the band, and a larger
rise still stops the bench.

36 The flow hung in synthesis in CI
===================================

In the CI runs on commits db50966 and c5b0c75 the flow bench did not finish
within its 10 minutes, so sar_route, sar_setup_slack and sar_hold_slack had
no value. The flow had stopped in Yosys's first ABC pass: yosys-abc, run
with -s and fed through pipes, sat in poll on its input while Yosys waited
for its output, both at no CPU time. Limiting Yosys to one thread
(YOSYS_MAX_THREADS=1, tried on c5b0c75) did not help. The same bench
finished in about 80 s when run by hand, and a run of signoff alone under
env -i hung as CI did. Runs with one variable added at a time showed that
TERM decides it: unset or dumb hangs, xterm finishes. The bench now runs the
flow with TERM=xterm.

37 CI over its CPU budget
=========================

The same CI run took 212.6 core-minutes against 180. With eight
simulations at once on the 8-core machine each ngspice run took 18 to 40 %
more CPU time than alone (174 s for a mixer run at tt against 147 s), and
the third milestone added about 23 core-minutes of benches and faults. The
sign-off now runs at most four simulations at a time, the LO starts 8 ns
before RST_N in the mixer testbench and 12 ns in the landing testbench
instead of 20 ns, the mixer's forced codes last 4.5 ns instead of 6 ns, the
conversion testbench's tones 12.5 ns instead of 15 ns, and the comparator's
offset search takes 8 steps over +-10 mV with a 10 ps step. Each change was
checked against the earlier figures on single runs (gain within 0.01 dB,
offsets within 0.02 mV, comparator offsets unchanged).

38 The comparator repeated its last decision at ss and 27 C
============================================================

At the corner crossing with ss MOS, bcs passives and 3.3 V at 27 C
(``make crossings``, design review section 4.4), 3 of the comparator's 5
decisions at 0.5 mV from its offset came out wrong: OUT stayed low while
the input alternated. The latch's reset edge comes through the clock
up-shifter, whose node SHB rises only through a 0.5 um hv PMOS. There it
came 1.14 ns after CLK fell, the losing output was still 0.15 V below the
other at the next evaluation, and the latch repeated its decision. With
ss MOS at 27 C and 3.135 V, 2 of the 5 decisions came out wrong.

A PMOS across the latch outputs during reset mended the case but raised
what the last decision leaves at the filtered input from 1.4 to 2.5 mV at
fast_hot, and the injected offsets then all landed one code off there.
Pull-ups of 1 um cut that residue to 0.65 mV but raised the offset sigma
at fast_hot to 1.80 mV and slowed the evaluation edge. The pull-ups are
now 0.7 um: the reset edge comes about 0.18 ns earlier, the residue at
fast_hot is 0.87 mV, every crossing decides, and the offset sigma is
1.19 to 1.73 mV over the three corners. The case is kept as the row
cmp_decision_warm (ss, 3.135 V, 27 C), 1.97 ns against 2 ns.

The change moved one mismatch seed's landing. In the CI run on commit
b3f1ed7, slow_cold seed 9 landed on code 32, 3 codes from its best code 29,
and left -3.54 mV. The same ten seeds on commit f7eb3db (``signoff sim
signoff/akamix.toml mixer --corner slow_cold``) landed that seed on code 31,
2 codes off with -1.36 mV: the first decision, taken about 3 codes from the
answer, went the other way. The two landings put the error at that seed's
decisions at about 2 to 3 codes, from the comparator's offset and the LO
ripple that it samples; which of the two dominates was not measured. The other nine seeds landed on the same
codes within 0.1 mV, and the offset row holds within 8 mV on every seed.

With ss MOS at 85 C and 3.135 V, a point that the specification's corners
and crossings do not name, the decision takes 2.05 to 2.24 ns, past the
2 ns clk-high phase. Four changes were tried on the comparator testbench,
on the comparator of commit f7eb3db for the first three and of b3f1ed7 for
the last:

* tail 28 um with the PMOS across the latch outputs: 1.67 ns there, worst
  of 30, and an offset sigma of 1.84 mV at fast_hot, but the injected
  offsets of the landing testbench then landed 2 codes off at fast_hot;
* tail 28 um with up-shifter pull-ups of 1 um: 1.80 ns there with no
  mismatch, but an offset sigma of 2.31 mV at fast_hot;
* tail 20 um with pull-ups of 1 um: 1.88 ns there with no mismatch, but
  2.01 mV at fast_hot;
* a second tail device of 2, 4 or 8 um switched by the 3.3 V clock: 3 of
  the 5 decisions at 0.5 mV came out wrong at 27 and 85 C.

The point is listed in signoff/pending as comparator_slow_hot.

39 Decision flops unknown under a reset held from power-up
===========================================================

The first cut of the asynchronous SAR reset the strobe-clocked flops from
rst, like the others. The model bench holds RST_N low from time 0 by a
declaration, which gives the flops no reset edge in Icarus. The flops on
clk took their reset values at the first clock edge, but the strobes do not
run during reset, so the decision flops stayed unknown and the model bench
landed on code 'x'. They now clear while the search is idle, from reset to
the falling edge that arms it, and the model bench lands (code 32 at tt).

40 DAC settling with the comparator clocked
===========================================

The review of the asynchronous decision path (design review, section 5)
reran the trim step with the comparator clocked as the SAR clocks it. The
dac_step bench held the comparator's clock low, and there the 16-code step
settles to 0.21 mV in 2 ns at slow_cold. Clocked, with the step 1.5 ns
before the comparator's clock edge and read at the latch release 0.5 ns
after it, the filtered input is still 1.15 mV from its final value at
slow_cold, 0.70 mV at tt and 0.41 mV at fast_hot (dac_step bench, codes 0
and 16 so that every decision is a one and the comparator's memory of its
last decision stays out). The rising clock edge turns the input pair on,
which loads the filter while the step is still settling. The same deck
with the step 2.6 ns before the release, as the schedule before note 32's
change gave it, read 0.54 to 0.70 mV at slow_cold, so the 0.25 mV budget
was not met before either, only not measured. The clocked figure is now
the row dac_settle_clocked, listed in signoff/pending; no attempt on it has
been made. The landing testbench, with the comparator clocked, lands its
offsets injected just below major code transitions within one code at
every corner.

41 Decision strobes later at ss and 27 C
========================================

The first CI run of the asynchronous decision path (commit 3c682d3) missed
cmp_decision_warm: with ss MOS at 27 C and 3.135 V the strobes settled
2.08 ns after the comparator's clock edge, against 2 ns and against 1.97 ns
for the held output they replace. The bench also counted 4 of 5 decisions
as wrong, because it required them settled at the falling clock edge. The
held output pulled OUT down through one hv device into 10 fF, while each
strobe passes a pull-down and an inverter into the 70 fF of the logic's
pins and wire. Five sizings were run on the comparator_warm bench (no
mismatch), each keeping the strobes balanced:

* strobe pull-ups of 0.3 um instead of 0.5 um: 2.06 ns;
* output inverters of 3 um and 12 um, skewed to rise early: 2.06 ns;
* decision inverters of 0.75 um and 3 um instead of 0.5 um and 2 um: the
  decisions of the zero side still settled after 2 ns;
* the first two together: 2.05 ns;
* all three together: 2.05 ns.

None reaches 2 ns, and the sizing is left as it was. The row stays
unmet in signoff/pending. The bench now counts a decision as wrong only when
its strobes show the wrong answer or none within the period, since the
logic takes a decision whenever it comes, and lateness is judged by the
decision rows. Its run is also 0.5 ns longer, so that the last strobe ends
inside it with ss MOS at 85 C.


42 Reset release inside the recovery window
===========================================

RST_N reached every flop's reset through one inverter, and the falling edge
after its release set run and cleared idle, two separate flops. On the gate
netlist with flop resets up to 50 ps apart (the sar_release deck at tt, on
the RTL of commit 9d034a9), 30 of 451 searches ended with DONE high on a
wrong code: the three skew patterns that release run's flop before idle's,
at every release from 20 ps before the edge to 25 ps after it. idle stayed
set, the decision flops stayed clear, and DONE rose on code 32. RST_N now
clears two synchronizer flops on the falling edge at once and releases the
rest at the second falling edge, and that flop also starts the search, so
run and idle follow one flop. The deck gives 0 of 451 at tt, slow_cold and
fast_hot, and DONE rises one period (4 ns) later for the same release.

43 cmp_clk below its window at the slow Liberty corner
======================================================

The first flow run of the synchronized reset missed hold by 0.028 ns.
Without rst_n in its cone the cmp_clk gate maps to an and2 instead of an
and3, and clk to cmp_clk took 0.302 ns against the 0.33 ns lower bound of
the window that the constraints hold it in. That bound only keeps the
comparator's clock edge inside what the strobe timing assumes, so it was
lowered to 0.28 ns. The earliest strobe then comes earlier too, which
tightens the trim deadline by 0.05 ns. Hold is met by 0.021 ns.

44 A lost edge in one long release run
======================================

The first version of the sar_release deck stepped the RST_N release with
one repeating PULSE source (a period of 13 CLK periods plus 5 ps, 2 ps
edges) in a single 2.1 us run. Its read-back found one release at -62.8 ps
instead of -65 ps, because one time step of 6.5 ps went from 0 V straight
to 1.2 V and stepped over the end of that edge. The deck now runs each
release as its own short transient, which takes 13 to 16 s in all.

45 Gate delays the same at every corner
=======================================

The XSPICE gate models gave every primitive 40 ps and every flop 110 ps
from clock to output at every corner, so a cell made of several primitives,
such as a22oi, counted its delay more than once, and strobe to trim pin
took 0.17 ns everywhere. Each cell now takes the delay of the kit's Liberty
at its own load, on its output primitive only, at the Liberty corner that
the logic supply selects: slow at 1.14 V (slow_cold and the comparator's
slowest point), typical at 1.2 V and fast at 1.26 V. Strobe to trim pin is
now 0.36 ns at slow_cold and 0.24 ns at tt (stand-in comparator). A chain
of the kit's nand2_1 transistor cells takes 49 ps a stage at fast_hot,
against 64 ps at the typical Liberty point and 42 ps at the fast one, so
fast_hot takes the fast delays.

46 Keep-alive level under the IREF level with the LO running
============================================================

With IREF absent and the LO (0 dBm) and RF (-8 dBm) present, the
keep-alive reference held VBRF 0.08 to 0.39 V under its IREF level while
VLO stayed where it was, so the Gm Vce reached 1.505 V at tt, 1.512 V at
fast_hot, 1.501 V at slow_cold and 1.573 V at the cold_high crossing. The
start-up testbench has no LO or RF and did not see it. The keep-alive level
was VCC less two Vbe, which rises with VCC and temperature, while the IREF
level (100 uA in rppd) follows only the sheet resistance, so it lay 73 to
386 mV under the IREF level over the corners and crossings. The keep-alive
stack now runs on a Delta-Vbe current into rhigh and lies 76 to 132 mV
under. A closer level does not help: each keep-alive device shares its
emitter with the IREF one, and a stack 52 mV under shifted the IREF branch
currents by 1.0 % at tt, against at most 0.50 % now. The VBRF sink is split
instead, and its IREF part lowers VLO through the replica while IREF is
absent, which holds the Gm Vce within about 55 mV of its IREF value. The
highest Vce with IREF absent is 1.478 V at fast_hot and 1.469 V at
cold_high, and with IREF rising while the LO runs 1.491 V at slow_cold, in
the if_amp pair (headroom_iref bench).

47 Keep-alive reference too slow for a 20 ns ramp
=================================================

The first Delta-Vbe reference fed the keep-alive stack through a PMOS
mirror whose gates followed VCC during the supply ramp, and the stack
waited some 50 ns for its 20 uA to pull them down. With IREF absent the
VBRF follower Vce reached 1.65 V at slow_cold and 1.58 V at fast_hot
(startup_vce). A 0.1 pF capacitor from the gate node to VSS holds it down
during the ramp, and vce_no_iref now reads 1.358 V and 1.467 V there.
Capacitors of 0.2, 0.35 and 0.65 pF slowed the settling and gave 1.486,
1.494 and 1.493 V at fast_hot.

48 Headroom operating point with IREF at 0 A
============================================

The headroom testbench with IREF at exactly 0 A stopped in its operating
point at the cold_high crossing ('timestep too small'), in both IREF
cases. An absent IREF is now 1 nA, as the start-up testbench takes it.

49 Preamplifier ahead of the comparator
=======================================

With ss MOS at 85 C and 3.135 V the StrongARM's strobes reached half VDDL
2.05 to 2.32 ns after its clock edge, and eight resizings of the latch
alone traded speed against offset (notes 32, 38 and 41). With the
comparator clocked, the 16-code step was still 1.15 mV off at the latch
release at slow_cold (note 40), because the input pair, large and at a low
overdrive for the offset, loaded the filter as it turned on. A cascoded hv
NMOS preamplifier with rppd loads and a gain of 7.5 to 9.9 now comes first,
and its gates are the filter capacitor, so the filter no longer changes
when the latch fires and the latch is sized for speed. With ss MOS at 85 C
the strobe now reaches half VDDL 1.33 to 1.37 ns after the clock edge over
30 samples, the offset sigma is 0.88 to 1.45 mV over the corners, and the
clocked step error is 0.07 to 0.09 mV at the filter node and 0.12 to
0.18 mV at the latch input referred to the comparator input. The attempts
on the strobe there, with no mismatch: a preamplifier with a 14 um latch
tail gave 1.77 ns; a 28 um tail gave 1.34 ns with wrong decisions (note
50); a faster up-shifter 1.32 ns; a wider latch PMOS with the 1.5 um
decision NMOS 1.39 ns (note 52). The comparator current rose from 0.57 to
0.89 mA at tt and from 0.75 to 1.06 mA at fast_hot.

50 Late reset with the faster latch
===================================

With the preamplifier and a 28 um latch tail, 3 of the 5 decisions at
0.5 mV from the offset came out wrong with ss MOS at 85 C. The latch's
reset came 1.2 ns after CLK fell, because SH fell slowly through the 6 um
XMSHN2 against the 1.4 um pull-up, and at the next clock edge the
preamplifier's output still carried the reset kick, -0.86 mV where +2.1 mV
was meant. XMSHN2 is now 12 um, and every decision is right.

51 Length mismatch at the latch's high input common mode
========================================================

The offset sigma was 2.41 mV at fast_hot over 30 samples with the latch
pair at 20 um by 0.45 um and a preamplifier gain of 5.4. Fed at 2.9 V from
the preamplifier, the pair runs at a high overdrive, where a current
mismatch outweighs Vt: a 3 nm longer XMINP alone moved the offset by
1.68 mV at 0.45 um, and by 0.90 and 0.66 mV at 0.8 and 1.2 um. A sizing
with a 0.6 um pair and a 160 um by 0.75 um preamplifier pair gave 2.01 mV
at fast_hot, where one-sigma shifts moved the offset by 0.78 mV for XMINP's
length, 0.70 mV for XMPP's Vt and 0.55 mV for XMPP's length. The latch
pair is now 0.8 um long, the preamplifier pair 240 um by 1 um and the load
drop 0.63 to 0.77 V, which gives 0.88 to 1.45 mV.

52 Both strobes near balance
============================

With a 6 um by 0.6 um latch PMOS, a 12 um latch NMOS and 1 um decision
NMOS, the latch outputs fell together to 1.36 V at tt and 1.38 V at
fast_hot before they split, below the decision inverters' threshold of
1.49 and 1.58 V, and ZERO pulsed to 0.13 to 0.85 V in the near-balance
search trials of 20 of the 30 fast_hot samples. The latch PMOS is now 8 um
by 0.45 um, the latch NMOS 8 um and the decision NMOS 1.5 um. The common
level stays at 1.59 V or more, at least 0.2 V above the 1.30 to 1.45 V
threshold, and no partial pulse remains in 121 runs. Sourcing the decision
inverters' PMOS from the opposite output was tried and rejected, at
1.61 ns instead of 1.37 ns with ss MOS at 85 C.

53 DAC settling at the preamplifier's output
============================================

With a 0.74 kohm filter (0.29 ns) and a 0.23 ns preamplifier pole, the
clocked step error was 0.18 mV at the filter node but 0.81 mV at the
preamplifier's output referred to the input, at slow_cold, and the
preamplifier compressed the 20 mV step to a gain of 5.1 instead of 7.9. A
tail 1.5 times larger with 30 um loads brought that to 0.37 mV, and a
shorter filter resistor to 0.13 mV. The final sizing reads 0.12 to
0.18 mV (preamp_error_mv of the dac_step bench). A 0.27 mA preamplifier
tail settled the latch's input only to 0.54 mV at slow_cold, so the
preamplifier's current trades directly against this settling.

54 Ripple operating point with the keep-alive reference
=======================================================

In the CI run on commit 0965ba2 one of the 30 ripple runs, slow_cold seed
1, stopped in its operating point ('timestep too small' in a Gm HBT after
gmin and source stepping failed), so ripple_2g had no value there. The
deck starts from a DC operating point with both the keep-alive reference
of note 46 and IREF present. The 1 Tohm node shunt that had mended
fast_hot seed 5 was not enough for this seed, 10 Gohm was (100 pA a volt),
and so was the sparse solver in place of KLU. The deck now uses 10 Gohm,
which moved the figure of slow_cold seed 2 by 0.3 uV, and all 30 runs give
a figure (2.54 to 13.68 mV, ``signoff sim signoff/akamix.toml ripple`` on
commit 4ecfb6b).

55 Two layout builds at once
============================

In the CI run on commit 3dfec26 the planted layout fault of the quad was
reported as not caught, because its build failed: the kit's PCell library
writes each preprocessed PCell module under a fixed name in the temporary
folder and deletes it after loading, and signoff built the two layout
faults of signoff/core.toml at the same time, so one build deleted the
other's ptap1 module ('No such file or directory: /tmp/ptap1_code_pre.py').
The run on 0965ba2 had passed by the order of the two builds. ``make
layout`` now gives each build a temporary folder of its own, and three
builds at once in separate copies all finish.

56 Vce at the bottom of the RF band
===================================

With the RF at 2.0 GHz and the LO at 2.1 GHz, -8 and 0 dBm in total, the
if_amp pair reached 1.599 V at slow_cold and at cold_high and 1.470 V at
tt (``signoff sim signoff/akamix.toml headroom --at frf=2g --at flo=2.1g``
on commit 4101b36). The headroom testbench ran only a 6 GHz RF and gave
1.446 V. The quad delivers the RF + LO sum at about the level of the IF,
and at 4.1 GHz the sum lay inside the output stage's band, whose
transimpedance was only 2 dB down there at slow_cold. CN - CP carried
839 mV at 4.1 GHz beside 879 mV at the IF, the followers saturated, and
the collector of the pair's cut-off side rose toward VCC. With the 6 GHz
RF the sum lies at 11.9 GHz, out of the band.

Each attempt below ran a copy of the extracted slow_cold headroom deck with
ideal capacitors added and the RF at 2.0 GHz. The droop is the stage's
transimpedance at 1 GHz against 100 MHz, from an AC run of the same
netlist.

1. Feedback capacitor of 100 fF in place of 50 fF: 1.555 V, 0.65 dB of
   droop.
2. 1 pF across X beside the 50 fF feedback capacitor: 1.472 V, 0.75 dB.
3. 1.5 pF across X and no feedback capacitor: 1.454 V, 0.53 dB. With IREF
   rising while the tones run, the case that binds, 1.2 pF gave 1.509 V,
   1.5 pF 1.495 V and 1.7 pF 1.488 V, the last 1.01 dB down at 1 GHz at
   fast_hot.

The capacitor at X makes a second pole with the loop's input resistance of
about 25 ohm, so it falls off faster above 1 GHz than the feedback pole
does. if_amp now carries two crossed 0.75 pF MIM capacitors across INP and
INN over its bleed row and no feedback capacitor, and the headroom
testbench runs the 6 GHz and the 2 GHz RF in turn for vce_max and for the
rows with IREF absent and late. In the CI run on commit 2ee6a21 the worst
figures were 1.447 V (vce_max, slow_cold, 2 GHz), 1.485 V (IREF absent,
fast_hot, the Gm pair) and 1.490 V (IREF rising, slow_cold). The gain at
1 GHz IF fell from 0.15 to 0.25 dB under the gain at 100 MHz to 0.65 to
0.71 dB, the ripple of the row ripple_2g from 2.54 to 13.69 mV (CI run on
commit 1702082) to 1.68 to 9.29 mV, and the noise figure estimate moved by
0.03 dB at most.

57 Ripple operating point after the input filter
================================================

In ``signoff sim signoff/akamix.toml ripple`` on the input filter of note
56, fast_hot seed 3 stopped in its operating point, as in note 54. The
filter moved every seed's mismatch draw, because the capacitors draw too.
The same deck converged with the node shunt at 1 or 100 Gohm in place of
10 Gohm, or with the sparse solver in place of KLU, so the outcome turns
on small numerical changes. The deck now takes the sparse solver, at
14.5 s of CPU for that run against 11.4 s with KLU, and all 30 runs give a
figure.

58 Mixer run stopped at the foot of the supply ramp
===================================================

In the CI run on commit 2ee6a21 the mixer run of fast_hot seed 6 stopped
1.07 ns into the supply ramp with 'timestep too small' in a Gm HBT, so
offset_after_cal, offset_before_cal and trim_lsb had no value there. The
run stopped at the same point with KLU or the sparse solver, with node
shunts of 0.1 to 1000 Gohm, a larger gmin, abstol or vntol, more iterations
a step, or a lower integration order, and at 1.36 ns with trapezoidal
integration. It passed with reltol at 1e-4 or with chgtol at 1e-16 in place
of 1e-14. chgtol is the floor of ngspice's truncation error check on each
charge, and the junction charges at the foot of the ramp lie well under
the default 10 fC, which let the step grow to 0.4 ns within the first
nanosecond. The mixer and landing decks now set chgtol to 1e-16, which took
the tt mixer run from 146 to 150 s of CPU and fast_hot seed 5 from 112 to
128 s.
