# Global connections and dont_touch on the DLS cells, before the floorplan

# The platform's power pin rules come first, because global_connect skips the power pins
# of a dont_touch instance (ODB-0383) and would leave VPWR, VGND, VPB and VNB open.
set pdn [open $::env(PDN_TCL)]
foreach line [split [read $pdn] "\n"] {
  if { [string match "add_global_connection *" $line] } {
    eval $line
  }
}
close $pdn
global_connect

# Nets that a DLS cell drives are dont_touch too. Without that, repair_design spends
# minutes on slews of 1e8 ns and may put kit buffers on them.
set dls_cells [get_cells -filter "ref_name =~ dls_*"]
set_dont_touch $dls_cells
set driven {}
foreach pin [get_pins -of_objects $dls_cells -filter "direction == output"] {
  # get_nets gives NULL for an open output, such as the capture latch's Q_N
  set net [get_nets -quiet -of_objects $pin]
  if { $net != "NULL" } {
    lappend driven $net
  }
}
set_dont_touch $driven
puts "dont_touch: [llength $dls_cells] DLS cells, [llength [lsort -unique $driven]] nets"
