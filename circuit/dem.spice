.subckt dem vdd vss clk rst_n q1_hi q1_lo q2_hi q2_lo a_hi a_lo b_hi b_lo e_hi e_lo c_hi c_lo
+ d1_hi d1_lo d2_hi d2_lo

* LOGIC
* dem runs from rtl/dem.sv under Icarus, compiled by the build into build/dem/dem.vvp.
* The ports bind by position: the module's inputs in order, then its outputs.
* The three delays add up to the kit Liberty's clock-to-output of sg13g2_dfrbpq_1
* with its clock inverter at typical, 0.3 ns: 0.01 ns in the input bridge, 0.24 ns
* in the logic and half of the 0.1 ns output ramp.
* Most of it sits in the logic, because d_cosim backs ngspice up when the step that
* holds a clock event ends more than its delay after the event. If ngspice then
* rejects the shorter step, Icarus is left ahead of ngspice and the run is void. After
* the bench clock's falling edge that step stays well below 0.24 ns at every corner
* (Simulation cost, Where the timepoints fall).
Aread [clk rst_n q1_hi q1_lo q2_hi q2_lo] [clk_l rst_n_l q1_hi_l q1_lo_l q2_hi_l q2_lo_l] dem_read
Alogic [clk_l rst_n_l q1_hi_l q1_lo_l q2_hi_l q2_lo_l]
+ [a_hi_l a_lo_l b_hi_l b_lo_l e_hi_l e_lo_l c_hi_l c_lo_l d1_hi_l d1_lo_l d2_hi_l d2_lo_l] null dem_logic
Adrive [a_hi_l a_lo_l b_hi_l b_lo_l e_hi_l e_lo_l c_hi_l c_lo_l d1_hi_l d1_lo_l d2_hi_l d2_lo_l]
+ [a_hi a_lo b_hi b_lo e_hi e_lo c_hi c_lo d1_hi d1_lo d2_hi d2_lo] dem_drive

* One threshold at vdd/2 and no unknown band, so a clock timepoint near the
* threshold cannot give two falling edges.
.model dem_read adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.01n fall_delay=0.01n)
.model dem_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/dem/dem.vvp"] delay=0.24n
.model dem_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)
.ends dem
