# ==============================================================================
# ashmap_logic.sdc  Clocks, port delays and derates of the logic
# ==============================================================================

set word_ports    [get_ports {WORD_A[*] WORD_B[*]}]
set decoder_ports [get_ports {A_BIT[*] A_SIGN B_BIT[*] B_SIGN}]
set sar_inputs    [get_ports {RANGE TRIM_START CMP_OUT}]
set sar_outputs   [get_ports {TRIM[*] TRIM_HALF S_HOLD CMP_CLK TRIM_DONE TRIM_SAT}]

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# CLK_D is LO/4, high for one LO period. CLK_T runs at 2 MHz, four cycles a
# trial.
create_clock -name CLK_D -period 9.218 -waveform {0 2.3046} [get_ports CLK_D]
create_clock -name CLK_T -period 500   [get_ports CLK_T]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
# Every port meets the analog top through a kit buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Words and decoder outputs
# ------------------------------------------------------------------------------
# The words change on CLK_D's falling edge, 6.9 ns before the rising edge that
# registers them. Their source is allowed 2.5 ns, as this block's own outputs.
set_input_delay -clock CLK_D -clock_fall -max 2.5 $word_ports
set_input_delay -clock CLK_D -clock_fall -min 0.0 $word_ports

# The bits and signs leave on CLK_D's falling edge and are taken by the
# array's first-half flops 7.2 ns later. The routed logic is held to 2.5 ns
# from that edge at the port, which leaves the top level's buffers and wires
# the rest. The second-half flops take the previous word 1.4 ns before the
# fall, so any delay from the edge holds.
set_output_delay -clock CLK_D -clock_fall -max [expr {9.218 - 2.5}] $decoder_ports
set_output_delay -clock CLK_D -clock_fall -min 0.0 $decoder_ports

# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
# The comparator is strobed by CMP_CLK on one CLK_T edge and read on the next,
# and is given half a cycle to decide. RANGE and TRIM_START come from a
# controller on CLK_T with the same allowance.
set_input_delay -clock CLK_T -max 250 $sar_inputs
set_input_delay -clock CLK_T -min 0.0 $sar_inputs

# The trim DAC, hold switch and comparator must see each change within 10 ns,
# 2% of the cycle, so that every phase of a trial keeps its length.
set_output_delay -clock CLK_T -max 490 $sar_outputs
set_output_delay -clock CLK_T -min 0.0 $sar_outputs

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# Released at any instant, reset is harmless. With TRIM_START low every SAR
# register's next state is its reset value, and a decoder flop caught by the
# release is wrong for one data period, until the next word is registered.
set_false_path -from [get_ports RST_N]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
