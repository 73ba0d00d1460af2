# POCV arrivals of the path design with one statistical Liberty file

foreach name {IXTRAP_LIBERTY IXTRAP_VERILOG IXTRAP_SDC IXTRAP_CLOCK_TRANSITION IXTRAP_OUT IXTRAP_PATHS
              IXTRAP_POCV_MODE IXTRAP_POCV_QUANTILE} {
  if {![info exists ::env($name)]} {
    puts "Error: pocv_paths.tcl needs $name in the environment"
    exit 1
  }
}

# OpenSTA 3.1.0 crashed when the POCV mode was set after a report had run, so set it before anything is read.
# It takes a misspelt mode without a word and stays scalar, so print both settings back for the caller to compare.
sta::set_pocv_mode $::env(IXTRAP_POCV_MODE)
sta::set_pocv_quantile $::env(IXTRAP_POCV_QUANTILE)
puts "POCV mode [sta::pocv_mode] quantile [sta::pocv_quantile]"

read_liberty $::env(IXTRAP_LIBERTY)
read_verilog $::env(IXTRAP_VERILOG)
link_design paths
read_sdc $::env(IXTRAP_SDC)

# The composed decks drive the clock with the path step's edge at this supply
set_clock_transition $::env(IXTRAP_CLOCK_TRANSITION) [get_clocks clk]

# Report every path edge late and early. The variation field is missing from the help of report_checks in
# OpenSTA 3.1.0 but is taken, and prints each stage's mean, mean shift, std_dev and skewness.
foreach path $::env(IXTRAP_PATHS) {
  foreach edge {rise fall} {
    foreach {delay tail} {max late min early} {
      set args [list -path_delay $delay -from launch_$path/CLK -${edge}_to capture_$path/D]
      if {[llength [find_timing_paths {*}$args]] != 1} {
        puts "Error: path $path $edge $tail: no single timing path"
        exit 1
      }
      report_checks {*}$args -fields {slew cap input_pins fanout variation} -digits 5 -format full \
        > $::env(IXTRAP_OUT)/${path}_${edge}_$tail.path
    }
  }

  # Write the path's moments at the D pin. report_arrival prints only to the console, and
  # sta::with_output_to_variable would hide an error, so the redirection is opened and closed here.
  sta::redirect_string_begin
  set failed [catch {report_arrival -report_variance -digits 5 capture_$path/D} message]
  set moments [sta::redirect_string_end]
  if {$failed} {
    puts "Error: path $path: report_arrival failed: $message"
    exit 1
  }
  set stream [open $::env(IXTRAP_OUT)/$path.arrival w]
  puts -nonewline $stream $moments
  close $stream
}
