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
netlist.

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
 sar_cal (gates) <== logic_if (stdcells) <== comparator (StrongARM, RC filter)

 bias: npn mirror from IREF with a keep-alive reference, Vbe replica for VLO,
       VBRF, VBP, VBT, VBDAC; quad_clamp holds X near VLO during the ramp
```

## 2 Results

The table gives the figures of the whole sign-off run, `signoff run
signoff/akamix.toml` as `make test` calls it, on the schematic at tt
(3.3 V, 27 C) and at the worst of tt, slow_cold (ss, 3.135 V, -40 C) and
fast_hot (ff, 3.465 V, 85 C). Offsets cover ten fixed mismatch seeds at each
corner. Rows marked unmet stand in `signoff/pending` with their reasons.

| Figure | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Gain after calibration, 6 GHz (mixer.gain_db) | >= 6 dB | 9.48 dB | 8.67 dB, fast_hot | met |
| Conversion gain, 6 GHz (conversion.gain_6g_db) | >= 6 dB | 9.51 dB | 8.72 dB, fast_hot | met |
| Gain at 10 GHz less gain at 2 GHz (conversion.flatness_db) | +-2.5 dB | -0.17 dB | -0.18 dB, fast_hot | met |
| RF S11, 2 to 10 GHz (s11.s11_max_db) | <= -10 dB | -18.8 dB | -18.0 dB, fast_hot | met |
| Offset before trim (mixer.offset_pre_mv) | +-31 mV | 0.00 mV | 12.1 mV, slow_cold seed 8 | met |
| Offset after calibration (mixer.offset_post_mv) | +-8 mV | 0.56 mV | -6.9 mV, fast_hot seed 4 | met |
| Landing error (mixer.code_error) | <= 1 code | 1 | 1 | met |
| Supply current, VCC and VDDL (mixer.supply_ma) | <= 28 mA | 21.8 mA | | met |
| Highest npn13G2 Vce, LO 0 dBm, RF -8 dBm (headroom.vce_max_v) | <= 1.5 V | 1.35 V | 1.48 V, slow_cold | met |
| if_amp phase margin (stability.phase_margin_deg) | >= 45 deg | 86 deg | 83 deg, slow_cold | met |
| Bias settling after 90% supply (mixer.settle_ns) | <= 200 ns | 54 ns | 60 ns, slow_cold | met |
| Trim step (mixer.lsb_mv), own row | >= 0.984 mV | 1.11 mV | 1.00 mV, fast_hot | met |
| DAC step error at the next decision (dac_step.error_mv), own row | <= 0.25 mV | 0.10 mV | 0.24 mV, slow_cold | met |
| Vce during the supply ramp (startup_vce.vce_ramp_v), own row | <= 1.5 V | 2.10 V | 2.29 V, slow_cold | unmet |
| Vce with IREF 300 ns late (startup_vce.vce_late_iref_v), own row | <= 1.5 V | 3.29 V | 3.41 V, fast_hot | unmet |
| SAR co-simulation landing, +13.5 and -19.5 LSB (sar_cosim), own rows | codes 45 and 12 | 45 and 12 | | met |

The model, SAR bench and flow rows have no bench yet. A whole sign-off run
takes about 15 min on 8 cores (14 min 19 s on commit cbdd2dd).

One mixer run at tt took 140 s (2 min 20 s) on one core (`make mixer`, which prints
its own time).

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
| `make sar-netlist` | regenerates cells/sar_cal.spice from rtl/sar_cal.sv |
| `make line-caps` | extracts the drawn access lines' capacitance |
| `make core-png` | redraws doc/core.png from the drawn core |

## 5 Required tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. |
| ngspice 45 | all benches |
| Yosys with read_slang | the SAR gate netlist |
| Icarus Verilog 13 (`iverilog`) | compiles the SAR RTL |
| KLayout Python module in `$PYTHON_EXE` | draws the core from the kit's PCells |
| Magic | the access-line extraction (`make line-caps`); signoff runs its own |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, PCells, standard cells, DRC and LVS decks |
| python3 | the measurement script, the netlist writer and their tests |

## 6 Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block; `akamix.spice` is the top level with access lines and wire loads; `sar_cal.spice` is generated |
| benches/ | ngspice decks, the board around the macro, the measurement script and the crossings configuration |
| rtl/ | SAR logic |
| flow/ | synthesis of the SAR into kit cells and the netlist writer |
| layout/ | the drawing script of the core and its picture |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement script and the netlist writer, own test decks in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design failures and the picture of the drawn core |

The real-number model (model/), the OpenROAD flow of the SAR and the SAR's
own benches are not built yet and stand in `signoff/pending`.
