# CLOCK HOLD GATING CHECK, AS IN THE SDC
set sdc_file [open $::env(ROSTRX_SEQ_SDC)]
foreach line [split [read $sdc_file] "\n"] {
  set line [string trim $line]
  if {[string match "set_clock_gating_check *" $line]} {
    eval $line
  }
}
close $sdc_file
