* PukLogDetect top

.subckt pld_top rfin vout ibias clk rst_n done vdd vss

* detector core
xcore rfin vout ibias t0 t1 t2 t3 t4 t5 t6 half short clkc cmp vdd vss pld_core

* calibration controller in kit standard cells
* pld_sar_cells is the routed netlist, converted by scripts/verilog_netlist.tcl into build/ before each run.
xsar clk rst_n cmp t0 t1 t2 t3 t4 t5 t6 half short clkc done vdd vss pld_sar_cells

* wire load estimates between the controller and the core
* 15 fF stands for about 100 um of wire to the DAC or the latch. With the gates there it makes up
* the 20 fF that flow/pld_sar.sdc puts on every output of the controller.
xwire_t0 t0 vss cparasitic c=15f
xwire_t1 t1 vss cparasitic c=15f
xwire_t2 t2 vss cparasitic c=15f
xwire_t3 t3 vss cparasitic c=15f
xwire_t4 t4 vss cparasitic c=15f
xwire_t5 t5 vss cparasitic c=15f
xwire_t6 t6 vss cparasitic c=15f
xwire_half half vss cparasitic c=15f
xwire_short short vss cparasitic c=15f
xwire_clkc clkc vss cparasitic c=15f
xwire_cmp cmp vss cparasitic c=15f
.ends pld_top
