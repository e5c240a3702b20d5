# Refresh controller between the processor and the Semkeep macro, 200 MHz

create_clock -name clk -period 5.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budgets count from the mean clock arrival at our registers, since the macro and the
# processor hang on the same tree. Before the tree this is plain -clock clk.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set processor_inputs [get_ports {rst_n req we addr[*] wdata[*] refresh_all}]
set processor_outputs [get_ports {ready rdata[*] rvalid refresh_busy}]
set macro_outputs [get_ports {mem_re mem_we mem_a[*] mem_d[*]}]
set macro_data [get_ports {mem_q[*]}]

# Processor side
set_input_delay {*}$outside -max 1.0 $processor_inputs
set_input_delay {*}$outside -min 0.0 $processor_inputs
set_output_delay {*}$outside -max 1.0 $processor_outputs
set_output_delay {*}$outside -min 0.0 $processor_outputs

# Macro side
# The slowest clock to Q that column_read and neighbours measure is 3.44 ns (the middle of three
# drawn columns, ss, 1.08 V, 85 C), and one column over 30 mismatch samples reached 3.46 ns there,
# so Q is taken at 3.7 ns, and the rows clk_to_q and clk_to_q_neighbours hold the macro 0.1 ns
# inside that. Q moves only after the sense enable of a read, well over 1 ns after the edge at every
# corner, so 1 ns is its early bound.
set_input_delay {*}$outside -max 3.7 $macro_data
set_input_delay {*}$outside -min 1.0 $macro_data

# The macro's input window, as the datasheet gives it: 0.3 ns of setup and 0.45 ns of hold
set_output_delay {*}$outside -max 0.3 $macro_outputs
set_output_delay {*}$outside -min -0.45 $macro_outputs
