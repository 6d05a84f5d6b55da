* search logic in co-simulation, with the bench's clock, reset and start
* The logic sees a start at the first falling edge with start high.
.include benches/search_cosim.inc
.param reset_release=12u start_rise=22u

.param clock_high={vdd}
.include benches/clock.inc
vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release+5n} {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 {start_rise} 0 {start_rise+5n} {vdd} {start_rise+20u} {vdd} {start_rise+20.005u} 0)
rstart start_source start 1k

xsearch vdd 0 clk rst_n start cmp
+ code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 done cromag_search_cosim
