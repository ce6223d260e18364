# Supply pins
# global_connect skips dont-touch instances, so every cell is connected here,
# before the kept cells are marked. Nets and pins are named as in the
# platform's pdn.tcl.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# The root gate's cells and the PD delay cells are instantiated in the RTL.
# The delay cells are buffers to the resizer, which would remove them, and
# the root gate must stay the one AND gate on the free-running clock.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [regexp {^(root_gate|pd_delay)[./]} [$inst getName]] } {
    $inst setDoNotTouch 1
    incr kept
  }
}
if { $kept != 5 } {
  error "expected 5 instantiated cells of the root gate and PD delay, found $kept"
}
