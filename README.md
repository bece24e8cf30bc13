# akamix

akamix is a wideband active downconversion mixer macro on IHP SG13G2. RF and
LO run from 2 to 10 GHz and the IF from DC to 1 GHz. The conversion gain stays
flat across the band because every node that carries RF is either a 50 ohm
termination or an emitter, and the quad collectors sit at the virtual ground
of a shunt-feedback output stage. A 6-bit current DAC, a StrongARM comparator
and a SAR search null the IF offset at start-up while the LO runs.

The circuits are hand-written SPICE subcircuits simulated in ngspice 45 with
the kit's models. The Gm stage, the quad and the output stage are drawn from
the kit's PCells, and every testbench simulates their extracted netlists. The
calibration logic is SystemVerilog, synthesised by Yosys into the kit's
standard cells and simulated in the transistor testbenches as that gate
netlist. It is also checked in Icarus against a real-number model of the
macro (model/), whose terms are fitted from block simulations at each corner,
and taken through the stock OpenROAD flow on ihp-sg13g2. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

## 1 Block diagram

```
 RFP/RFN -[line]-+-50R-VBRF            LOP/LON -[line]-+-50R-VLO
                 |                                     |
        rf_gm (8+8 npn, RE, RT) ==> lo_quad (4 x 8 npn) ==> X+/X-
                                                         |
 trim_dac (6 bit, hv NMOS sinks) =======================>+
                                                         |
         if_amp (pair, followers, RF, RB, hv PMOS bleed) +==[line]==> IFP/IFN
                                                         |
 comparator (StrongARM, RC filter) =READY, ZERO=> sar_cal (gates) => logic_if => trim_dac

 bias: npn mirror from IREF with a keep-alive reference, Vbe replica for VLO,
       VBRF, VBP, VBT, VBDAC; quad_clamp holds X near VLO during the ramp
```

## 2 Results

The short table below gives the specification's rows, and the own rows
that are not met, from the CI run of `.ci/run` on commit ef08fd6 in a fresh clone with an empty HOME
(`make test`, which runs `signoff run` on signoff/core.toml and
signoff/akamix.toml). rf_gm, lo_quad and if_amp are simulated from their
extracted layout and the other blocks from their schematics, which is why
signoff writes 'met on the schematic'. The corners are tt (3.3 V, 27 C),
slow_cold (ss, 3.135 V, -40 C) and fast_hot (ff, 3.465 V, 85 C), and the
offset rows cover ten fixed mismatch seeds a corner. Every row at every
corner, the model's terms and the curves are in the datasheet,
[doc/datasheet.md](doc/datasheet.md).

| Row | Limit | Worst, corner | Status |
|---|---|---|---|
| Conversion gain at 6 GHz RF, 100 MHz IF, 0 dBm LO, extracted core | at least 6 dB | 8.39 dB, fast_hot | met |
| Whole macro converts a 6 GHz tone after start-up calibration | at least 6 dB | 8.35 dB, fast_hot | met |
| Gain at 10 GHz less gain at 2 GHz | within 2.5 dB | -0.61 dB, fast_hot | met |
| RF port S11, 2 to 10 GHz | at most -10 dB | -18.1 dB, fast_hot | met |
| IF offset after calibration, every corner and seed | within 8 mV | +2.54 mV, fast_hot seed 7 | met |
| IF offset before trim, within the trim range | within 31 mV | -15.5 mV, fast_hot seed 5 | met |
| Calibrated code against the best code, six decisions at 250 MHz | at most 1 code | 0 codes | met |
| Supply current from both supplies, tt | at most 28 mA | 22.4 mA | met |
| Highest npn13G2 collector-emitter voltage | at most 1.5 V | 1.45 V, slow_cold | met |
| Model gain less transistor gain at 6 GHz | within 0.5 dB | +0.014 dB, slow_cold | met |
| SAR self-checking testbench failures, unknown outputs after reset | 0 | 0, 0 | met |
| SAR routing violations, hold slack | 0, at least 0 ns | 0, +0.035 ns (slow Liberty) | met |
| SAR setup slack, slow and fast Liberty, 5% derate | at least 0 ns | +0.041 ns (slow Liberty) | met |
| Half the 2.000 GHz LO ripple at the comparator input (own row) | at most 1.2 mV | 9.86 mV, fast_hot seed 5 | not met, in signoff/pending |
| Comparator input error at the decision after a 16-code step, comparator clocked (own row) | at most 0.25 mV | 1.15 mV, slow_cold | not met, in signoff/pending |
| Comparator decision with ss MOS at 27 C and 3.135 V (own row) | at most 2 ns | 2.08 ns | not met, in signoff/pending |
| Noise figure, double sideband, 6 GHz, estimate from .noise (stretch) | at most 12 dB | 15.1 dB, fast_hot | not met, gates nothing |
| Input 1 dB compression point, tt (stretch) | at least -8 dBm | -3.33 dBm | met |

The run ended in `SIGNOFF PASS core` and `SIGNOFF OPEN akamix (not
signed off)`: 30 of the 33 rows of signoff/akamix.toml were met, and the
three that were not, ripple_2g, dac_settle_clocked and cmp_decision_warm,
stand in signoff/pending (failure notes 26, 40 and 41). The SAR's setup
slack is met since the comparator's decision strobes move the trim code
without waiting for a clock edge (failure note 32, design review section
5). signoff/pending also lists the comparator with ss MOS at 85 C and
3.135 V, where its strobes settle 2.39 ns after its clock edge; that point
lies outside the specification's corners and crossings, and the landing
testbench there lands every injected offset on its best code.

The drawn core passes the kit's KLayout DRC deck and LVS (Magic and netgen)
in signoff/core.toml. The five planted faults are caught: a wrong-bus strap
in the drawn if_amp by LVS, a start-up follower removed from the bias by
vce_ramp, the if_amp RF and RB at half length by conv_gain (with the model
bench under it following the transistors, design review section 4.6), a
SAR that stops a decision early by its self-checking testbench, and a
model pole taken at the wrong frequency by model_gain.

That CI run took 163.3 core-minutes of CPU (user 162 min 7 s, system
74 s) and 44 min 7 s on 8 cores, read by `/usr/bin/time -v` around
`.ci/run`. That is under the 180 core-minutes that a 2-core machine can
finish within CI's 120 minutes. The run before it, on commit 3c682d3, took
140.0 core-minutes and 37 min 51 s with the same benches (its sign-off stopped on cmp_decision_warm), so the figure
moves by some 15% from run to run on this machine. The run on commit a681a3c,
which only reworked two testbenches' measurements, took 166.4 core-minutes
(user 165 min 10 s, system 74 s) and 44 min 42 s, with the same verdicts.

The table below gives each bench's time in that run, summed over its runs,
each run's wall time read from the times of its run folder's files. Each
run is one single-threaded simulation or tool, four at a time on 8 cores,
so its wall time is close to its CPU time and a little above it.

| Bench | Runs | Summed run time (min) | Longest run (s) |
|---|---|---|---|
| mixer | 33 | 81.6 | 186 |
| landing | 12 | 23.3 | 131 |
| comparator | 90 | 14.9 | 15 |
| ripple | 30 | 8.6 | 22 |
| conversion | 3 | 5.2 | 120 |
| dac_step | 3 | 3.7 | 78 |
| compression | 1 | 3.4 | 201 |
| model | 3 | 3.2 | 72 |
| startup_vce | 3 | 2.9 | 61 |
| headroom | 3 | 1.6 | 36 |
| flow | 1 | 1.2 | 75 |
| noise | 3 | 0.5 | 15 |
| comparator_warm | 1 | 0.1 | 8 |
| stability, s11 | 6 | 0.2 | 3 |
| sar, sar_gates | 2 | below 0.1 | 1 |
| all benches | 194 | 150.4 | |

The picture below shows the drawn rf_gm, lo_quad and if_amp, from left to
right, as `make core-png` draws it (layout/core_png.py).

![Drawn core](doc/core.png)

## 3 Pins and application

The macro pins are given in the table below. RF and LO pins are biased
inside the macro and must be driven AC-coupled, with at most 10 pF on each
pin, because the bias settling time (at most 200 ns after both supplies reach
90%) is set by VLO and VBRF charging those capacitors. RST_N may rise 200 ns
after both supplies reach 90% and IREF flows, with the LO running.

The bias starts from a keep-alive reference before IREF flows, so that no
npn13G2 sees more than 1.5 V, but the trim step and the offset on that bias
are not the final ones. A calibration started before IREF flows therefore
lands on a code that is wrong once IREF flows, and must be repeated by a new
RST_N rising edge. In the run `make iref-late` (tt, IREF from 300 ns, commit
d1dc27e) the search ran on the keep-alive bias with a trim step of 0.73 mV
instead of 1.10 mV and 16.2 mA of supply current instead of 22.4 mA. A code
landed n steps from mid-scale on that bias is then off by about 0.37 n mV
once IREF flows, 7 mV for a code 20 steps out.

| Pin | Direction | Function |
|---|---|---|
| RFP, RFN | in | RF, 2 to 10 GHz, 50 ohm a side, AC-coupled (at most 10 pF) |
| LOP, LON | in | LO, 2 to 10 GHz, 0 dBm, 50 ohm a side, AC-coupled (at most 10 pF) |
| IFP, IFN | out | IF, DC to 1 GHz, DC-coupled into 500 ohm differential and 0.5 pF a pin |
| IREF | in | 100 uA reference current sunk into the macro |
| CLK | in | calibration clock, 250 MHz, 1.2 V logic |
| RST_N | in | starts the calibration when it rises |
| DONE | out | high after the sixth decision |
| TRIM[5:0] | out | trim code in use |
| OVR_EN, OVR[5:0] | in | force the trim code |
| VCC | supply | 3.135 to 3.465 V |
| VDDL | supply | 1.14 to 1.26 V |
| VSS | supply | ground |

## 4 Use

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make mixer` | runs the whole mixer at tt: start-up, calibration, code sweep and a 6 GHz tone; prints gain and offsets |
| `make test` | the CI test: the SAR netlist check, unit tests of the measurement script, the drawn core, then `signoff run` on signoff/core.toml and signoff/akamix.toml |

The targets in the next table are longer runs made outside CI, whose results
are recorded in doc/design_review.rst.

| Target | Run |
|---|---|
| `make bench B=NAME [CORNER=slow_cold]` | one bench at one corner |
| `make lo-band` | the mixer with the LO at 2.000 and 9.9 GHz at every corner |
| `make ripple-2g` | the mixer with a 2.000 GHz LO over ten seeds at every corner |
| `make startup-slow` | the start-up bench with a 20 us supply ramp at every corner |
| `make crossings` | each block's shortest bench at the corner crossings |
| `make iref-late` | the mixer with IREF 300 ns late |
| `make landing-cells` | the landing testbench with the SAR as the kit's transistor cells, at tt and at the comparator's slowest point (ss, 85 C, 3.135 V) |
| `make sar` | the SAR's self-checking testbench around the model and its reset test, in Icarus |
| `make flow` | the SAR logic through the OpenROAD flow on ihp-sg13g2, timed at the slow and fast Liberty corners with a 5% derate |
| `make datasheet RUN_NAME=COMMIT` | the datasheet's data and curves from the sign-off run in build/signoff/akamix |
| `make sar-netlist` | regenerates cells/sar_cal.spice, and tests/cases/sar_cal_skewed.spice for the reset release test, from rtl/sar_cal.sv |
| `make line-caps` | extracts the drawn access lines' capacitance |
| `make core-png` | redraws doc/core.png from the drawn core |

## 5 Required tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. |
| ngspice 45 | all benches |
| Yosys with read_slang | the SAR gate netlist and the flow's synthesis |
| Icarus Verilog 13 (`iverilog`) | the SAR RTL, its testbenches and the real-number model |
| OpenROAD flow scripts in `$FLOW_HOME`, `openroad` | the flow of the SAR logic |
| KLayout Python module in `$PYTHON_EXE` | draws the core from the kit's PCells |
| Magic | the access-line extraction (`make line-caps`); signoff runs its own |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, PCells, standard cells, DRC and LVS decks |
| python3 | the measurement scripts, the model fit, the netlist writer and their tests |
| matplotlib | the datasheet curves only, installed by `make datasheet` into build/plotenv |

## 6 Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block; `akamix.spice` is the top level with access lines and wire loads; `sar_cal.spice` is generated |
| benches/ | ngspice decks, the board around the macro, the measurement script, the crossings configuration and the SAR testbenches |
| rtl/ | SAR logic |
| model/ | the real-number model, its Icarus run and the fit that the model bench runs |
| flow/ | synthesis of the SAR into kit cells, the netlist writer, and the OpenROAD flow settings, constraints and timing bench |
| layout/ | the drawing script of the core and its picture |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement script and the netlist writer, own test decks in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet with its curves, data and plot script, design review, design failures |
