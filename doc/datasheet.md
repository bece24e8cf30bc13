# akamix datasheet

akamix is a wideband active downconversion mixer macro on IHP SG13G2. It
converts RF and LO from 2 to 10 GHz to an IF from DC to 1 GHz with about
9 dB of conversion gain that stays within 0.6 dB across the RF band, and it
nulls its own IF offset at start-up with a 6-bit trim DAC, a StrongARM
comparator and a SAR search. The signal path is an emitter-degenerated
npn13G2 pair behind a 50 ohm termination, an npn13G2 switching quad and a
shunt-feedback output stage with emitter followers, so no node that carries
RF is at high impedance and the gain does not fall at the top of the band.

## 1 Pins

The macro pins are listed in the table below.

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

## 2 Operating conditions

The macro is specified over the conditions below. Every figure of section 3
is given at the three corners that the sign-off runs.

| Parameter | Range |
|---|---|
| Analog supply VCC | 3.135 to 3.465 V |
| Logic supply VDDL | 1.14 to 1.26 V |
| Temperature | -40 to 85 C |
| LO drive | 0 dBm available in total from 50 ohm a side (-3 dBm a side) |
| RF drive | up to -8 dBm available in total (-11 dBm a side) for the collector-emitter limit of 1.5 V |
| IF load | 500 ohm differential and 0.5 pF a pin |
| Calibration clock | 250 MHz, RST_N at least 200 ns after both supplies reach 90% and IREF flows, with the LO running and no RF signal |

The corners are tt (3.3 V, VDDL 1.2 V, 27 C), slow_cold (ss MOS, passives and
HBT wcs, 3.135 V, VDDL 1.14 V, -40 C) and fast_hot (ff MOS, passives and HBT
bcs, 3.465 V, VDDL 1.26 V, 85 C).

## 3 Electrical characteristics

The table below gives each row of the specification and the project's own
rows at each corner, from the sign-off run of `.ci/run` on commit 066b4da
(`signoff run signoff/akamix.toml`). rf_gm, lo_quad and if_amp are
simulated from their extracted layout (C only), the other blocks from their
schematics. A range covers the ten mismatch seeds of a corner (30 for the
comparator) or the four injected offsets of the landing rows. The noise
figure is an estimate from .noise with the quad held in each switching
state (benches/noise.sp states the method), and both stretch rows gate
nothing. The table was printed by `doc/datasheet_plots.py table` from that
run.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Whole macro converts a 6 GHz tone after start-up calibration, typical | at least 6 dB | 9.187 |  |  |
| Whole macro converts a 6 GHz tone after start-up calibration, every corner | at least 6 dB | 9.187 | 9.843 | 8.42 |
| Conversion gain at 6 GHz RF, 100 MHz IF, 0 dBm LO | at least 6 dB | 9.179 | 9.873 | 8.38 |
| Gain at 10 GHz less gain at 2 GHz | at least -2.5, at most 2.5 dB | -0.5568 | -0.5336 | -0.5894 |
| RF port S11, worst from 2 to 10 GHz | at most -10 dB | -19.91 | -19.4 | -18.07 |
| Differential IF DC offset after calibration, every corner and mismatch seed | at least -8, at most 8 mV | -1.442 to 2.44 | -1.358 to 1.519 | -1.991 to 2.254 |
| Differential IF DC offset before trim, within the trim range | at least -31, at most 31 mV | -19.12 to 7.329 | -19.48 to 7.187 | -18.37 to 7.275 |
| Calibrated code against the best code, six decisions at 250 MHz | at most 1 codes | 0 | 0 | 0 |
| Current from both supplies, typical | at most 28 mA | 23.06 |  |  |
| Highest npn13G2 collector-emitter voltage, LO 0 dBm and RF -8 dBm | at most 1.5 V | 1.326 | 1.447 | 1.436 |
| Model gain at 6 GHz less transistor gain at 6 GHz | at least -0.5, at most 0.5 dB | 0.01695 | 0.02322 | 0.009913 |
| Phase margin of the shunt-feedback output stage loop | at least 45 deg | 81.74 | 79.28 | 84.16 |
| Bias settled within 1% after the supplies reach 90% | at most 200 ns | 31.15 | 35.32 | 33.7 |
| Self-checking SAR bench around the model | at most 0 count | 0 |  |  |
| Outputs unknown after reset | at most 0 count | 0 |  |  |
| Routing violations of the SAR logic | at most 0 count | 0 |  |  |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.107 |  |  |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.022 |  |  |
| Double-sideband noise figure at 6 GHz, estimate from .noise (stretch) | at most 12 dB | 14.6 | 13.9 | 15.1 |
| Input 1 dB compression point, typical, schematic (stretch) | at least -8 dBm | -2.796 |  |  |
| Trim step at every mismatch seed, so that 31.5 codes cover the 31 mV offset range | at least 0.984 mV | 1.143 to 1.203 | 1.225 to 1.306 | 1.029 to 1.086 |
| Gain at 1 GHz IF less gain at 100 MHz IF, RF 6.9 and 6 GHz, LO 5.9 GHz | at least -1, at most 1 dB | -0.6997 | -0.6548 | -0.7093 |
| Calibration landing with offsets injected just below major code transitions | at most 1 codes | 0 | 0 to 1 | 0 |
| Calibration landing with the injected offsets at ss MOS, 85 C and 3.135 V | at most 1 codes |  | 0 |  |
| Half the LO ripple at the comparator input, 2.000 GHz LO: 8 mV less three comparator sigmas, half a step and the DAC step error | at most 1.2 mV | 1.807 to 8.911 | 1.688 to 8.659 | 1.681 to 9.286 |
| Comparator input error 2 ns after a trim code step | at most 0.25 mV | 0.05315 | 0.06914 | 0.04444 |
| Comparator input error at the latch release 2 ns after a 16-code step, comparator clocked | at most 0.25 mV | 0.08548 | 0.09001 | 0.07055 |
| Highest npn13G2 Vce from the 20 ns supply ramp, IREF on time, first ramp from discharged nodes, no LO or RF | at most 1.5 V | 1.249 | 1.298 | 1.343 |
| Highest npn13G2 Vce with VCC up and IREF 300 ns late | at most 1.5 V | 1.242 | 1.357 | 1.467 |
| Highest npn13G2 Vce from the supply ramp with IREF absent, first ramp from discharged nodes, no LO or RF | at most 1.5 V | 1.242 | 1.357 | 1.467 |
| Highest npn13G2 Vce with IREF absent (1 nA), LO 0 dBm and RF -8 dBm, RF at 6 and 2 GHz | at most 1.5 V | 1.355 | 1.474 | 1.485 |
| Highest npn13G2 Vce with LO 0 dBm and RF -8 dBm running before IREF rises, RF at 6 and 2 GHz | at most 1.5 V | 1.363 | 1.49 | 1.485 |
| Model IF offset at codes 9, 32 and 54 less the transistors', half-unit sink on | at least -1, at most 1 mV | -0.4474 | -0.5054 | -0.3943 |
| SAR gate netlist lands on code 45 for a +13.5 LSB offset | at least 45, at most 45 code | 45 |  |  |
| SAR gate netlist lands on code 12 for a -19.5 LSB offset | at least 12, at most 12 code | 12 |  |  |
| SAR gate netlist searches that miss code 45, RST_N released in 5 ps steps from 100 ps before to 100 ps after a CLK falling edge, flop resets up to 50 ps apart | at most 0 count | 0 |  |  |
| Comparator offset sigma, latch and kickback included | at most 2 mV | 1.121 | 0.8833 | 1.448 |
| Clock edge to the decision strobes settled at VDDL levels, 0.5 mV from the offset, both polarities | at most 2 ns | 0.9507 to 0.9688 | 1.179 to 1.21 | 0.849 to 0.8667 |
| Comparator decision with ss MOS at 27 C and 3.135 V, 0.5 mV from the offset, both polarities | at most 2 ns |  | 1.309 |  |
| Clock edge to the decision strobe at half VDDL with ss MOS at 85 C and 3.135 V, 0.5 mV from the offset, both polarities | at most 1.5 ns |  | 1.334 to 1.372 |  |

The flow figures come from the flow bench of the same run: no routing
violation, a worst setup slack of +0.107 ns at the kit's fast Liberty
corner (1.32 V, -40 C) and a worst hold slack of +0.022 ns at the slow one
(1.08 V, 125 C), both on the window held for the comparator's clock. The
slow corner's constraints take the comparator's strobe at its slowest point
(ss MOS, 85 C, 3.135 V). The calibration rows judge the code error at each
corner without mismatch; over the ten seeds of a corner the offset after
calibration lay within -1.99 to +2.44 mV. The two supply ramp rows hold for
a first ramp from discharged nodes with no LO or RF. A faster ramp, a supply
that returns soon after a power-down, or a ramp with the LO and RF already
present takes npn13G2 Vce over 1.5 V during the ramp. The collector-emitter
rows with the LO and RF run the
RF at 6 GHz with the LO at 5.9 GHz and at the bottom of the band, 2 GHz with
the LO at 2.1 GHz, where the RF + LO sum lies nearest the IF band. At
slow_cold the 2 GHz case sets the figure (1.447 V), and RF at 3, 4 and
10 GHz gives 1.411, 1.395 and 1.388 V (`signoff sim signoff/akamix.toml
headroom --corner slow_cold --at frf=... --at flo=...` on commit 066b4da).

The unmet row and its reason are listed in signoff/pending and in the
design failures document. Half the 2 GHz LO ripple at the comparator's
filter node is 1.68 to 9.29 mV against 1.2 mV (failure note 26). It is read
ahead of the preamplifier, whose own pole attenuates the 2 GHz ripple about
twice more before the latch, and the trimmed offset with a 2.000 GHz LO lay
within -3.45 to +2.17 mV over the ten seeds at every corner in `make
ripple-2g` on commit 35673de, with the comparator before its preamplifier
and the output stage before its input filter (design review, section 4.2).
The noise figure estimate is 13.9 to 15.1 dB against the stretch goal of
12 dB.

## 4 Typical curves

The curves below are drawn by doc/datasheet_plots.py (`make datasheet`) from
the CSV files in doc/data/, which the same script extracts from the sign-off
run named in section 3. Lines are the real-number model with the terms
fitted at that corner, and points are transistor runs on the extracted core.
The transistor point at 1 GHz IF is taken with RF at 6.9 GHz and LO at
5.9 GHz, as the conversion testbench runs it.

![Gain against RF frequency](gain_rf.png)

![Gain against IF frequency](gain_if.png)

![RF port S11](s11.png)

![IF offset before and after trim](offsets.png)

![Compression](compression.png)

## 5 Calibration

The SAR runs from CLK and takes six decisions after RST_N rises, MSB first,
with a half-unit sink on so that it rounds to the nearest code. RST_N
resets the logic at once and may rise at any time against CLK. Its release
passes two flops on the falling edge of CLK, and the second starts the
search, so the first decision comes at the rising edge after the second
falling edge that follows RST_N, and DONE rises at the eighth rising edge
after the first of those falling edges. The comparator fires at each rising edge of CLK while the
search runs. Its decision strobes move the
trim code as soon as it decides, clearing the bit under decision on a zero
and setting the next bit for its trial, so the DAC has the rest of the
period to settle before the next decision. At the falling edge after the
sixth decision the half-unit sink turns off and the comparator clock stops,
and DONE rises at the next rising edge. OVR_EN forces the code on OVR[5:0]
at any time. Raised after DONE, it leaves the landed code in place, which
returns when OVR_EN falls. While OVR_EN is high during a search the
comparator goes on deciding on the forced code, so that search must be
repeated with a new rising edge of RST_N, which repeats the search in any
case.

RST_N may rise no earlier than 200 ns after both supplies reach 90% and IREF
flows, with the LO running and no RF signal. Any RF signal converts to an IF
tone at the comparator input, which the search samples as offset. A search
that runs before IREF flows trims on the keep-alive bias and must be
repeated. Before IREF flows the bias runs from a keep-alive reference 76 to
132 mV under the IREF level, and every npn13G2 stays under 1.5 V with VCC
up and the LO and RF present (rows vce_lo_no_iref and
vce_lo_late_iref).

## 6 Real-number model

model/akamix_model.sv gives the conversion gain as the product of three
terms with one pole each: the transadmittance from half the RF source EMF to
the quad emitters (termination, access line and Gm pair), the quad's
switching gain, and the output stage's transimpedance with its IF pole. The
IF offset falls by one trim step a code from the pre-trim offset at code
31.5, and the comparator adds its own offset. The model drives the same SAR
RTL as the macro. Its terms are fitted at each corner from block
simulations on the extracted core by the model bench (model/model_bench.py),
which also runs the whole macro at 6 GHz and three forced codes.

The fitted terms of the model bench in the same run are given below. The
switching term is the quad's IF current over its RF current, whose ideal
value is 2/pi (0.637).

| Term | tt | slow_cold | fast_hot |
|---|---|---|---|
| Front transadmittance, low frequency (mS) | 11.14 | 10.83 | 11.45 |
| Front pole (GHz) | 31.1 | 32.0 | 30.1 |
| Switching gain | 0.627 | 0.629 | 0.624 |
| Transimpedance (ohm) | 420.8 | 467.0 | 375.0 |
| IF pole (GHz) | 2.56 | 2.67 | 2.55 |
| Trim step (mV) | 1.167 | 1.262 | 1.054 |
| Model gain at 6 GHz (dB) | 9.19 | 9.89 | 8.39 |
| Transistor gain at 6 GHz (dB) | 9.18 | 9.87 | 8.38 |

## 7 Layout

rf_gm, lo_quad and if_amp are drawn from the kit's PCells by layout/core.py
and pass the kit's KLayout DRC deck and LVS. The picture below shows them
from left to right.

![Drawn core](core.png)
