* SAR controller routed netlist in d_cosim

.subckt pld_sar_gates clk rst_n cmp t0 t1 t2 t3 t4 t5 t6 half short clkc done vdd vss

* Read the inputs at half supply
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] sar_in
.model sar_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* Run the routed netlist under its wrapper
* The wrapper keeps the RTL's port order, which d_cosim follows. The cells run without their specify delays,
* and the output delay stays above the largest time step of the benches (0.5 ns), as for the RTL.
* Outputs come out inverted, since each one leaves through a kit inverter.
asar [clk_d rst_n_d cmp_d] [~t6_d ~t5_d ~t4_d ~t3_d ~t2_d ~t1_d ~t0_d ~half_d ~short_d ~clkc_d ~done_d] sar_gates
.model sar_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/pld_sar_routed.vvp"] delay=1n

* Drive the kit inverters
aout [t0_d t1_d t2_d t3_d t4_d t5_d t6_d half_d short_d clkc_d done_d]
+ [t0_a t1_a t2_a t3_a t4_a t5_a t6_a half_a short_a clkc_a done_a] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* Buffer every output with kit cells
xt0 t0 t0_a vdd vss sg13g2_inv_1
xt1 t1 t1_a vdd vss sg13g2_inv_1
xt2 t2 t2_a vdd vss sg13g2_inv_1
xt3 t3 t3_a vdd vss sg13g2_inv_1
xt4 t4 t4_a vdd vss sg13g2_inv_1
xt5 t5 t5_a vdd vss sg13g2_inv_1
xt6 t6 t6_a vdd vss sg13g2_inv_2
xhalf half half_a vdd vss sg13g2_inv_1
xshort short short_a vdd vss sg13g2_inv_1
xclkc clkc clkc_a vdd vss sg13g2_inv_2
xdone done done_a vdd vss sg13g2_inv_1

.ends
