# Test logic constraints: the reference, divided and serial clocks

current_design crav_counter

set periods [dict create REF_CLK 4.0 DIV_CLK 2.3 SCLK 20.0]

# clocks, SCLK only where the port exists
dict for {name period} $periods {
    if {[llength [get_ports -quiet $name]] == 0} {
        dict unset periods $name
        continue
    }
    create_clock -name $name -period $period [get_ports $name]
}
set_clock_uncertainty 0.05 [all_clocks]

# 5% on cells and nets, so that the flow repairs against the derated timing
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The clocks come from unrelated sources. Every crossing is held to one
# period of the receiving clock, with the clocks' latency left out, and its
# hold check is dropped. No clock groups are set, because they would remove
# these bounds as well.
dict for {launch unused} $periods {
    dict for {capture period} $periods {
        if {$launch eq $capture} continue
        set_max_delay $period -ignore_clock_latency \
            -from [get_clocks $launch] -to [get_clocks $capture]
        set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
    }
}

# tester pins
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set reference_inputs [get_ports -quiet {RST_N START WSEL* TEST_EN}]
set_input_delay -max 1.0 -clock REF_CLK $reference_inputs
set_input_delay -min 0.2 -clock REF_CLK $reference_inputs

set_output_delay -max 1.0 -clock REF_CLK [get_ports DONE]
set_output_delay -min 0.0 -clock REF_CLK [get_ports DONE]
set_output_delay -max 0.5 -clock DIV_CLK [get_ports COUNT*]
set_output_delay -min 0.0 -clock DIV_CLK [get_ports COUNT*]

if {[dict exists $periods SCLK] && [llength [get_ports -quiet SDO]] > 0} {
    set_output_delay -max 4.0 -clock SCLK [get_ports SDO]
    set_output_delay -min 0.0 -clock SCLK [get_ports SDO]
}
