# cromag_search: the 100 kHz search clock and the analog side's budgets

current_design cromag_search

# decided is clocked on the rising edge and every other register on the
# falling edge, so the paths between them have half a period (5 us).
set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The comparator decides on the rising edge and its SR latch sets cmp a few ns
# later. The search samples cmp on the falling edge, so we allow 100 ns, which
# also covers a slow regeneration near the null.
set_input_delay -clock clk -max 100 [get_ports cmp]
set_input_delay -clock clk -min 1 [get_ports cmp]

# rst_n and start come from the chip's controller, which launches them on the
# rising edge. It must deliver them 1 ns to 1 us after that edge, so start has
# settled at the falling edge, and the removal check of the rising-edge
# register counts on the controller's own 1 ns clock-to-output delay.
set_input_delay -clock clk -max 1000 [get_ports {rst_n start}]
set_input_delay -clock clk -min 1 [get_ports {rst_n start}]

# The codes move on the falling edge and drive the DAC switch drivers. The DACs
# and the outputs need about 1 us to settle, so the codes must reach the DACs
# 2 us before the rising edge where the comparator decides, and hold for 50 ns
# after it while the latch resolves. The controller samples done on the same
# rising edge.
set outputs [get_ports {code_p[*] code_n[*] done}]
set_output_delay -clock clk -max 2000 $outputs
set_output_delay -clock clk -min -50 $outputs

# 5% on-chip variation, early and late, on cells and nets alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05
