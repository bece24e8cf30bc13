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
         if_amp (input filter, pair, followers, RF, RB, bleed) +==[line]==> IFP/IFN
                                                         |
 comparator (RC filter, preamp, StrongARM) =READY, ZERO=> sar_cal (gates) => logic_if => trim_dac

 bias: npn mirror from IREF with a Delta-Vbe keep-alive reference, Vbe replica for VLO,
       VBRF, VBP, VBT, VBDAC; quad_clamp holds X near VLO during the ramp
```

## 2 Results

The short table below gives the specification's rows, and the own rows
that are not met, from the CI run of `.ci/run` on commit 066b4da in a fresh
clone with an empty HOME (`make test`, which runs `signoff run` on
signoff/core.toml and signoff/akamix.toml). rf_gm, lo_quad and if_amp are
simulated from their extracted layout and the other blocks from their
schematics, which is why signoff writes 'met on the schematic'. The corners
are tt (3.3 V, 27 C), slow_cold (ss, 3.135 V, -40 C) and fast_hot (ff,
3.465 V, 85 C), and the offset rows cover ten fixed mismatch seeds a
corner. Every row at every corner, the model's terms and the curves are in
the datasheet, [doc/datasheet.md](doc/datasheet.md).

| Row | Limit | Worst, corner | Status |
|---|---|---|---|
| Conversion gain at 6 GHz RF, 100 MHz IF, 0 dBm LO, extracted core | at least 6 dB | 8.38 dB, fast_hot | met |
| Whole macro converts a 6 GHz tone after start-up calibration | at least 6 dB | 8.42 dB, fast_hot | met |
| Gain at 10 GHz less gain at 2 GHz | within 2.5 dB | -0.59 dB, fast_hot | met |
| RF port S11, 2 to 10 GHz | at most -10 dB | -18.1 dB, fast_hot | met |
| IF offset after calibration, every corner and seed | within 8 mV | +2.44 mV, tt seed 1 | met |
| IF offset before trim, within the trim range | within 31 mV | -19.5 mV, slow_cold seed 10 | met |
| Calibrated code against the best code, six decisions at 250 MHz | at most 1 code | 0 codes | met |
| Supply current from both supplies, tt | at most 28 mA | 23.1 mA | met |
| Highest npn13G2 collector-emitter voltage, RF at 6 and 2 GHz | at most 1.5 V | 1.447 V, slow_cold, 2 GHz | met |
| Model gain less transistor gain at 6 GHz | within 0.5 dB | +0.023 dB, slow_cold | met |
| SAR self-checking testbench failures, unknown outputs after reset | 0 | 0, 0 | met |
| SAR routing violations, hold slack | 0, at least 0 ns | 0, +0.022 ns (slow Liberty) | met |
| SAR setup slack, slow and fast Liberty, 5% derate | at least 0 ns | +0.107 ns (fast Liberty) | met |
| Half the 2.000 GHz LO ripple at the comparator input (own row) | at most 1.2 mV | 9.29 mV, fast_hot seed 5 | not met, in signoff/pending |
| Noise figure, double sideband, 6 GHz, estimate from .noise (stretch) | at most 12 dB | 15.1 dB, fast_hot | not met, gates nothing |
| Input 1 dB compression point, tt (stretch) | at least -8 dBm | -2.80 dBm | met |

The run ended in `SIGNOFF PASS core` and `SIGNOFF OPEN akamix (not
signed off)`: 37 of the 38 rows of signoff/akamix.toml were met, and
the one that was not, ripple_2g, stands in signoff/pending with its four
recorded attempts (failure note 26). The output stage now carries 1.5 pF
across its input, which keeps the RF + LO sum from clipping it with the RF
at the bottom of the band (failure note 56), and the collector-emitter rows
run the RF at 2 GHz as well as at 6 GHz. The comparator has a preamplifier
ahead of its latch (failure note 49). It decides within 1.5 ns of its
clock edge with ss MOS at 85 C and 3.135 V, the slowest point of the SAR's
period, with an offset sigma of at most 2 mV at every corner, and the DAC
step it samples settles to 0.25 mV with the comparator clocked, so the
rows comparator_slow_hot, cmp_decision_warm and dac_settle_clocked are met.
RST_N is released through two flops on CLK, and a gate-level testbench
that releases it across a clock edge with skewed flop resets lands every
search (sar_release). With IREF absent or late, VCC up and the LO and RF
present, every npn13G2 stays under 1.5 V (vce_lo_no_iref,
vce_lo_late_iref).

The drawn core passes the kit's KLayout DRC deck and LVS (Magic and netgen)
in signoff/core.toml, where lo_quad and if_amp are also judged by their
function on the extracted netlist: the quad's LO feedthrough with a
2.000 GHz LO, and the output stage's transimpedance and its flatness to
1 GHz. The six planted faults are caught: a wrong-bus strap in the drawn
if_amp by LVS, the quad's upper row drawn with the lower row's bus order by
lo_quad_ripple, a start-up follower removed from the bias by vce_ramp, the
if_amp RF and RB at half length by conv_gain (with the model bench under it
following the transistors, design review section 4.6), a SAR that stops a
decision early by its self-checking testbench, and a model pole taken at
the wrong frequency by model_gain.

That CI run took 166.3 core-minutes of CPU (user 164 min 58 s, system
79 s) and 31 min 58 s on 8 cores, read by `/usr/bin/time -v` around
`.ci/run`, with six simulations at a time. The CI run on commit 1702082 took
123.5 core-minutes and 23 min 54 s. The difference is the machine's speed
on the day more than the design: the comparator benches, which this work
did not change, took 1.7 to 1.8 times as long a run as on 1702082, and
run one after the other alone on the same day, the tt mixer run took 153 s
of CPU on commit 4101b36 and 127 s on 066b4da, the tt landing run with one
injected offset 114 and 97 s, and the slow_cold headroom run, which now
holds two tones, 42 and 54 s. The CI run on commit 8145f3a, which adds the
headroom testbench's differential read-back, took 151.6 core-minutes (user
150 min 24 s, system 70 s) and 29 min 8 s in the same way, with the same
row figures. A 2-core machine runs two simulations at a
time, each at about the CPU time of a run alone, which is less than with
six at once (the Makefile gives the figures), so it finishes within CI's
120 minutes.

The table below gives each bench's time in that run, summed over its runs,
each run's wall time read from the times of its run folder's files. Each
run is one single-threaded simulation or tool, so its wall time is close to
its CPU time and a little above it. The last column marks the benches
whose decks this work changed: headroom and headroom_iref run a second
tone, ripple takes the sparse solver, and mixer and landing a smaller
charge tolerance (failure notes 56 to 58).

| Bench | Runs | Time a run (s) | Summed run time (min) | Longest run (s) | Changed |
|---|---|---|---|---|---|
| mixer | 33 | 119 | 65.3 | 154 | yes |
| comparator | 90 | 13 | 19.0 | 18 |  |
| landing | 12 | 94 | 18.9 | 116 | yes |
| ripple | 30 | 17 | 8.7 | 25 | yes |
| comparator_hot | 30 | 14 | 6.9 | 19 |  |
| landing_hot | 4 | 94 | 6.3 | 95 | yes |
| conversion | 3 | 121 | 6.0 | 148 |  |
| headroom_iref | 6 | 48 | 4.8 | 63 | yes |
| model | 3 | 70 | 3.5 | 80 |  |
| dac_step | 3 | 60 | 3.0 | 62 |  |
| startup_vce | 3 | 52 | 2.6 | 55 |  |
| compression | 1 | 143 | 2.4 | 143 |  |
| headroom | 3 | 42 | 2.1 | 46 | yes |
| flow | 1 | 71 | 1.2 | 71 |  |
| noise | 3 | 15 | 0.7 | 18 |  |
| sar_release | 1 | 33 | 0.5 | 33 |  |
| lo_quad_block (core) | 3 | 6 | 0.3 | 8 |  |
| comparator_warm, stability, s11, if_amp_block (core), rf_gm_block (core), sar, sar_gates | 15 | | below 0.2 | 12 | |
| all benches | 244 | | 152.8 | | |

Beside the benches, the planted faults rerun their rows at every corner:
they took 350 s of wall time in signoff/akamix.toml and
8 s in signoff/core.toml, the conversion runs under the if_amp
fault the most.

The picture below shows the drawn rf_gm, lo_quad and if_amp, from left to
right, as `make core-png` draws it (layout/core_png.py).

![Drawn core](doc/core.png)

## 3 Pins and application

The macro pins are given in the table below. RF and LO pins are biased
inside the macro and must be driven AC-coupled, with at most 10 pF on each
pin, because the bias settling time (at most 200 ns after both supplies reach
90%) is set by VLO and VBRF charging those capacitors. RST_N may rise 200 ns
after both supplies reach 90% and IREF flows, with the LO running and no RF
signal, because any RF signal converts to an IF tone that the search
samples as offset.

The bias starts from a keep-alive reference before IREF flows, so that no
npn13G2 sees more than 1.5 V with VCC up, but the trim step and the offset
on that bias are not the final ones. A calibration started before IREF flows
therefore lands on a code that is wrong once IREF flows, and must be
repeated by a new RST_N rising edge. In the run `make iref-late` (tt, IREF
from 300 ns, commit 4ecfb6b) the search ran on the keep-alive bias with a
trim step of 0.98 mV instead of 1.13 mV and 20.6 mA of supply current
instead of 23.1 mA. A code landed n steps from mid-scale on that bias is
then off by about 0.16 n mV once IREF flows, 3.2 mV for a code 20 steps out.

| Pin | Direction | Function |
|---|---|---|
| RFP, RFN | in | RF, 2 to 10 GHz, 50 ohm a side, AC-coupled (at most 10 pF) |
| LOP, LON | in | LO, 2 to 10 GHz, 0 dBm in total, 50 ohm a side, AC-coupled (at most 10 pF) |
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
