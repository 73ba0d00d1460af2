# Arrival of every path of the path design with one Liberty file

foreach name {IXTRAP_LIBERTY IXTRAP_VERILOG IXTRAP_SDC IXTRAP_CLOCK_TRANSITION IXTRAP_OUT IXTRAP_PATHS IXTRAP_DELAY} {
  if {![info exists ::env($name)]} {
    puts "Error: timed_paths.tcl needs $name in the environment"
    exit 1
  }
}

read_liberty $::env(IXTRAP_LIBERTY)
read_verilog $::env(IXTRAP_VERILOG)
link_design paths
read_sdc $::env(IXTRAP_SDC)

# Cell-delay derates of one supply and condition, read with the fresh Liberty file of that supply
if {[info exists ::env(IXTRAP_DERATES)]} {
  read_sdc $::env(IXTRAP_DERATES)
}

# The composed decks drive the clock with the path step's edge at this supply
set_clock_transition $::env(IXTRAP_CLOCK_TRANSITION) [get_clocks clk]

foreach path $::env(IXTRAP_PATHS) {
  foreach edge {rise fall} {
    set args [list -path_delay $::env(IXTRAP_DELAY) -from launch_$path/CLK -${edge}_to capture_$path/D]
    if {[llength [find_timing_paths {*}$args]] != 1} {
      puts "Error: path $path $edge: no single timing path"
      exit 1
    }
    report_checks {*}$args -fields {slew cap input_pins fanout} -digits 5 -format full > $::env(IXTRAP_OUT)/${path}_$edge.path
  }
}
