* cromag_search in Icarus through d_cosim, with bridges to the analog nets

* make rtl writes the d_cosim model with the absolute path of the compiled
* logic, because Icarus opens it from the folder that ngspice runs in. ngspice
* lowers the case of that path, so a plain run needs a project path in lower
* case (signoff links the file into its own run folder).
.include ../build/rtl/cromag_search_cosim.inc

.subckt cromag_search_cosim vdd vss clk rst_n start cmp
+ code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 done

* A single threshold at vdd/2 keeps x out of the logic. With a band, clk would
* pass through x and Icarus would see two falling edges for one.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(cmp vss)]
+ [clk_d rst_n_d start_d cmp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}

asearch [clk_d rst_n_d start_d cmp_d]
+ [code_p6_d code_p5_d code_p4_d code_p3_d code_p2_d code_p1_d code_p0_d
+ code_n6_d code_n5_d code_n4_d code_n3_d code_n2_d code_n1_d code_n0_d done_d] cromag_search_logic

aoutputs [code_p6_d code_p5_d code_p4_d code_p3_d code_p2_d code_p1_d code_p0_d
+ code_n6_d code_n5_d code_n4_d code_n3_d code_n2_d code_n1_d code_n0_d done_d]
+ [%vd(code_p6 vss) %vd(code_p5 vss) %vd(code_p4 vss) %vd(code_p3 vss) %vd(code_p2 vss)
+ %vd(code_p1 vss) %vd(code_p0 vss) %vd(code_n6 vss) %vd(code_n5 vss) %vd(code_n4 vss)
+ %vd(code_n3 vss) %vd(code_n2 vss) %vd(code_n1 vss) %vd(code_n0 vss) %vd(done vss)] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.ends cromag_search_cosim
