# Export of the timing paths

foreach name {IXTRAP_LIBERTY IXTRAP_VERILOG IXTRAP_SDC IXTRAP_CELLS IXTRAP_MODELS IXTRAP_EXPORT IXTRAP_PATHS} {
  if {![info exists ::env($name)]} {
    puts "Error: export_paths.tcl needs $name in the environment"
    exit 1
  }
}
set out $::env(IXTRAP_EXPORT)

read_liberty $::env(IXTRAP_LIBERTY)
read_verilog $::env(IXTRAP_VERILOG)
link_design paths
read_sdc $::env(IXTRAP_SDC)

# Report, calculate and write each path for both edges at the capture pin
foreach path $::env(IXTRAP_PATHS) {
  foreach edge {rise fall} {
    set args [list -path_delay max -from launch_$path/CLK -${edge}_to capture_$path/D]
    set ends [find_timing_paths {*}$args]
    if {[llength $ends] != 1} {
      puts "Error: path $path $edge: [llength $ends] timing paths found"
      exit 1
    }
    set pins {}
    foreach pin [[[lindex $ends 0] path] pins] {
      lappend pins [get_full_name $pin]
    }
    set stem $out/${path}_$edge
    report_checks {*}$args -fields {slew cap input_pins fanout} -digits 5 -format full > $stem.path

    # Every cell arc of the path, from the launch clock pin on
    set previous ""
    foreach pin [lreverse $pins] {
      if {$previous ne "" && [file dirname $previous] eq [file dirname $pin]} {
        set handle [open $stem.dcalc a]
        puts $handle "Stage: $previous -> $pin"
        close $handle
        report_dcalc -from $previous -to $pin -digits 5 >> $stem.dcalc
      }
      set previous $pin
    }

    write_path_spice -path_args $args -spice_file $stem.sp -lib_subckt_file $::env(IXTRAP_CELLS) \
      -model_file $::env(IXTRAP_MODELS) -power VDD -ground VSS -simulator ngspice
  }
}

# Wire and pin capacitance of every net
foreach net [get_nets *] {
  report_net -digits 6 [get_full_name $net] >> $out/nets.rpt
}
