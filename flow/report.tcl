proc nqc_section { report title } {
  set channel [open $report a]
  puts $channel "==== $title"
  close $channel
}

proc nqc_timing_report { report written_sdc } {
  set release_outputs [get_ports {hold fb_rst}]
  close [open $report w]

  # derates as this session holds them
  write_sdc -no_timestamp $written_sdc
  set channel [open $written_sdc]
  set derates [lsearch -all -inline [split [read $channel] "\n"] "set_timing_derate*"]
  close $channel
  nqc_section $report "derate"
  set channel [open $report a]
  puts $channel [join $derates "\n"]
  close $channel

  foreach scene {slow fast} {
    nqc_section $report "$scene setup"
    report_checks -path_delay max -scenes $scene -format slack_only -digits 4 >> $report
    nqc_section $report "$scene hold"
    report_checks -path_delay min -scenes $scene -format slack_only -digits 4 >> $report
    nqc_section $report "$scene release setup"
    report_checks -to $release_outputs -path_delay max -scenes $scene -format end \
      -group_path_count 2 -digits 4 >> $report
    nqc_section $report "$scene release hold"
    report_checks -to $release_outputs -path_delay min -scenes $scene -format end \
      -group_path_count 2 -digits 4 >> $report
    nqc_section $report "$scene clock skew"
    report_clock_skew -setup -scenes $scene -digits 4 >> $report
    nqc_section $report "$scene clock latency"
    report_clock_latency -scenes $scene -digits 4 >> $report
  }

  nqc_section $report "release paths"
  foreach scene {slow fast} {
    report_checks -to $release_outputs -path_delay min_max -scenes $scene \
      -format full_clock_expanded -digits 4 >> $report
  }
  nqc_section $report "end"
}

# the flow sources this hook inside a proc, so nothing here is left to global variables
nqc_timing_report $::env(REPORTS_DIR)/6_nqc_timing.rpt $::env(OBJECTS_DIR)/6_nqc_timing.sdc
