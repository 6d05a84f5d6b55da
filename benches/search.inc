* search logic in co-simulation, with the bench's clock, reset and start
* Edges: rising clock at 5 us + n 10 us, falling at n 10 us, each 20 ns long.
* With 5 ns edges some mismatch samples stopped with a time step too small
* when the comparator met a nulled input. The logic sees a
* start at the first falling edge with start high.
.include benches/search_cosim.inc
.param reset_release=32u start_rise=42u

vclk clk_source 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release+5n} {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 {start_rise} 0 {start_rise+5n} {vdd} {start_rise+20u} {vdd} {start_rise+20.005u} 0)
rstart start_source start 1k

xsearch vdd 0 clk rst_n start cmp
+ code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 done cromag_search_cosim
