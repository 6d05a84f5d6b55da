# Routed cromag_search at one corner, with the project's SDC and its derate

if {[catch {
  foreach name {FLOW_LIBERTY FLOW_NETLIST FLOW_SPEF FLOW_SDC FLOW_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
      error "$name is not set"
    }
  }

  read_liberty $::env(FLOW_LIBERTY)
  read_verilog $::env(FLOW_NETLIST)
  link_design cromag_search
  read_spef $::env(FLOW_SPEF)
  read_sdc $::env(FLOW_SDC)
  set_propagated_clock [all_clocks]

  # Every driver of a net must carry the extraction. The tree's dummy loads
  # drive no net, so they are the only drivers allowed without parasitics.
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set annotation [sta::redirect_string_end]
  foreach line [split $annotation "\n"] {
    set pin [string trim $line]
    if {$pin eq "" || [string match "Found *" $pin]} continue
    set net [get_nets -quiet -of_objects [get_pins $pin]]
    if {$net ne "" && $net ne "NULL"} {
      error "driver $pin has no parasitics"
    }
  }
  if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
    error "partially annotated nets:\n$annotation"
  }

  # A clock, a delay on every port and no unconstrained endpoint
  if {![check_setup -verbose -unconstrained_endpoints]} {
    error "check_setup found unconstrained or unclocked pins"
  }

  report_checks -path_delay max -format full -digits 3 > $::env(FLOW_REPORT)_setup.rpt
  report_checks -path_delay min -format full -digits 3 > $::env(FLOW_REPORT)_hold.rpt
} message]} {
  puts stderr "sta: $message"
  exit 1
}
exit 0
