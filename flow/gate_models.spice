* Models
* Thresholds sit at half the logic supply, and 75 ps output edges match a
* kit buffer into a few fF. The output level follows the vdd_logic parameter,
* not the VDDL pin, and the models draw no supply current. Gate delays are
* those of the kit's X1 cells at typical, 40 ps a stage and 110 ps from clock
* to Q.
.model gate_sense      adc_bridge  in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model gate_drive      dac_bridge  out_low=0 out_high={vdd_logic} t_rise=75p t_fall=75p
.model d_inverter_gate d_inverter  rise_delay=40p fall_delay=40p
.model d_buffer_gate   d_buffer    rise_delay=40p fall_delay=40p
.model d_and_gate      d_and       rise_delay=40p fall_delay=40p
.model d_nand_gate     d_nand      rise_delay=40p fall_delay=40p
.model d_or_gate       d_or        rise_delay=40p fall_delay=40p
.model d_nor_gate      d_nor       rise_delay=40p fall_delay=40p
.model d_xor_gate      d_xor       rise_delay=40p fall_delay=40p
.model d_xnor_gate     d_xnor      rise_delay=40p fall_delay=40p
.model d_dff_gate      d_dff       clk_delay=100p set_delay=100p reset_delay=100p rise_delay=10p fall_delay=10p
.model d_pullup_gate   d_pullup
.model d_pulldown_gate d_pulldown
