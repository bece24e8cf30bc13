* Models
* Thresholds sit at half the logic supply. The output level follows the
* vdd_logic parameter, not the VDDL pin, and the models draw no supply
* current.
*
* Each cell takes the delays of the kit's X1 cell in the standard-cell
* Liberty of its corner, sg13g2_stdcell_slow_1p08V_125C, _typ_1p20V_25C or
* _fast_1p32V_m40C. They are read from cell_rise and cell_fall, worst arc,
* at an input transition of 49, 35 and 25 ps (an inv_1 into 5 fF) and the
* load below, the cell's own load in this netlist. Every nand2_1 here takes
* READY, so it is read at the strobes' 0.16 ns instead. vdd_logic selects the
* corner: 1.14 V (slow_cold, and ss MOS at 85 C) takes the slow Liberty,
* 1.2 V (tt) the typical one and 1.26 V (fast_hot) the fast one. At fast_hot
* a chain of the kit's nand2_1 transistor cells takes 49 ps a stage, against
* 64 ps at the typical Liberty's point and 42 ps at the fast one, so the fast
* Liberty is the nearer and errs to the short side, where races show.
*
*   cell        load   slow        typical     fast        (ps)
*               fF     rise fall   rise fall   rise fall
*   inv_1        3      48   46     31   29     20   19
*   buf_1        3      99  101     62   64     42   42
*   nand2_1      5     111  133     81   93     57   66
*   nor2_1       5     110   64     70   40     45   27
*   nor2b_1      6     170  123    108   78     71   52
*   or2_1        3.4   113  166     71  106     48   68
*   and2_1       3     134  115     83   74     56   49
*   mux2_1       3.4   207  241    130  153     87  100
*   a21oi_1      3     113   94     73   58     47   40
*   a22oi_1      3     124  102     79   63     51   43
*   dfrbpq_1     7     286  282    182  177    120  118   clock to Q
*                            388         245         161   reset to Q
*
* A cell that drives a pin adds the bridge's ramp, whose midpoint comes half
* a ramp after the cell's event. The ramps are the 20-80 % transitions of
* a22oi_1 into the 14 fF of a trim pin, over 0.6: 399 and 289 ps slow, 260
* and 177 ps typical, 169 and 125 ps fast. The cells on pins therefore fire
* half a ramp ahead of their Liberty delay at their pin's load, so that the
* trim pins cross half VDDL at that delay, and at no less than 1 ps.
*
*   cell        load   slow        typical     fast        (ps)
*               fF     rise fall   rise fall   rise fall
*   a21oi_1     14     214  172    138  106     88   72    trim[5]
*   a22oi_1     14     225  180    144  111     91   76    trim[4:0]
*   and2_1      17     201  173    126  109     84   73    cmp_clk
*   inv_1       10      81   76     52   47     34   32    half
*   dfrbpq_1    22     354  342    225  213    148  143    done, clock to Q
*                            448         282         186   reset to Q
*
* Inside a cell of several primitives only the output one carries the
* delay. A d_dff's clock and reset delays each add its rise or fall delay.
.func corner_delay(slow, typical, fast) {vdd_logic < 1.17 ? slow : vdd_logic > 1.23 ? fast : typical}

.model gate_sense     adc_bridge  in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model gate_drive     dac_bridge  out_low=0 out_high={vdd_logic}
+                     t_rise={corner_delay(399p, 260p, 169p)}  t_fall={corner_delay(289p, 177p, 125p)}

.model d_and_inner    d_and       rise_delay=1p fall_delay=1p
.model d_or_inner     d_or        rise_delay=1p fall_delay=1p

.model inv_1_cell     d_inverter  rise_delay={corner_delay(48p, 31p, 20p)}    fall_delay={corner_delay(46p, 29p, 19p)}
.model buf_1_cell     d_buffer    rise_delay={corner_delay(99p, 62p, 42p)}    fall_delay={corner_delay(101p, 64p, 42p)}
.model nand2_1_cell   d_nand      rise_delay={corner_delay(111p, 81p, 57p)}   fall_delay={corner_delay(133p, 93p, 66p)}
.model nor2_1_cell    d_nor       rise_delay={corner_delay(110p, 70p, 45p)}   fall_delay={corner_delay(64p, 40p, 27p)}
.model nor2b_1_cell   d_nor       rise_delay={corner_delay(170p, 108p, 71p)}  fall_delay={corner_delay(123p, 78p, 52p)}
.model or2_1_cell     d_or        rise_delay={corner_delay(113p, 71p, 48p)}   fall_delay={corner_delay(166p, 106p, 68p)}
.model and2_1_cell    d_and       rise_delay={corner_delay(134p, 83p, 56p)}   fall_delay={corner_delay(115p, 74p, 49p)}
.model mux2_1_cell    d_or        rise_delay={corner_delay(207p, 130p, 87p)}  fall_delay={corner_delay(241p, 153p, 100p)}
.model a21oi_1_cell   d_nor       rise_delay={corner_delay(113p, 73p, 47p)}   fall_delay={corner_delay(94p, 58p, 40p)}
.model a22oi_1_cell   d_nor       rise_delay={corner_delay(124p, 79p, 51p)}   fall_delay={corner_delay(102p, 63p, 43p)}
.model dfrbpq_1_cell  d_dff       clk_delay={corner_delay(281p, 176p, 117p)}  reset_delay={corner_delay(387p, 244p, 160p)}
+                     rise_delay={corner_delay(5p, 6p, 3p)}       fall_delay=1p  set_delay=1p

.model a21oi_1_pin    d_nor       rise_delay={corner_delay(14p, 8p, 3p)}      fall_delay={corner_delay(27p, 17p, 9p)}
.model a22oi_1_pin    d_nor       rise_delay={corner_delay(25p, 14p, 6p)}     fall_delay={corner_delay(35p, 22p, 13p)}
.model and2_1_pin     d_and       rise_delay=1p                               fall_delay={corner_delay(28p, 20p, 10p)}
.model inv_1_pin      d_inverter  rise_delay=1p                               fall_delay=1p
.model dfrbpq_1_pin   d_dff       clk_delay={corner_delay(153p, 94p, 62p)}    reset_delay={corner_delay(259p, 163p, 105p)}
+                     rise_delay=1p  fall_delay={corner_delay(44p, 30p, 18p)}  set_delay=1p

.model tiehi_cell     d_pullup
.model tielo_cell     d_pulldown
