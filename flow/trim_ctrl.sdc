# ============================================================================
# flow/trim_ctrl.sdc    timing constraints of trim_ctrl
# ============================================================================

current_design trim_ctrl

# ==== Serial port ===========================================================
# sclk runs at 20 MHz. csb is a clock of one frame: it falls half an sclk
# period before the first rising sclk edge and rises half a period after the
# eighth, and the frame allows two idle sclk periods.
set sclk_period  50.0
set frame_period [expr {10 * $sclk_period}]
set csb_rise     [expr {7.5 * $sclk_period}]
set csb_fall     [expr {9.5 * $sclk_period}]

create_clock -name sclk -period $sclk_period [get_ports sclk]
create_clock -name csb  -period $frame_period -waveform [list $csb_rise $csb_fall] [get_ports csb]

# ==== Inputs and outputs ====================================================
# sdi changes within 5 ns after sclk falls. The outputs are static while
# pulses are fired, so they only need to settle within one frame.
set_input_delay  -clock sclk -clock_fall -max 5.0 [get_ports sdi]
set_input_delay  -clock sclk -clock_fall -min 0.0 [get_ports sdi]
set_output_delay -clock csb 0.0 [get_ports {code[*] en pol}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {sclk csb sdi rst_n}]
set_load 0.010 [all_outputs]

# rst_n is asserted and released while the port is idle (csb high, sclk
# still), so it has no timing against either clock.
set_false_path -from [get_ports rst_n]

# ==== Derate ================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05
