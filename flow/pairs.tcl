# ==============================================================================
# pairs.tcl
# Place each bit beside its output buffer
# ==============================================================================

# Q and QB of a bit may carry 4 fF (max_capacitance), which the buffer's two inputs and a
# few um of wire take up. The placer set buffers 15 um from their bits, and repair_design cannot
# buffer a dont_touch load, so each bit and its OBUF_X2 are fixed side by side, in every second
# row, in the first gap between taps that holds both.

set block [ord::get_db_block]

proc by_name {a b} { string compare [[lindex $a 0] getName] [[lindex $b 0] getName] }
proc by_y {a b} { expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]} }

# ---- Pairs --------------------------------------------------------------------

set pairs {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ni {PUFCC_X1 PUFSA_X1}} { continue }
  foreach load [[[$inst findITerm Q] getNet] getITerms] {
    if {[[[$load getInst] getMaster] getName] eq "OBUF_X2"} {
      lappend pairs [list $inst [$load getInst]]
    }
  }
}
set pairs [lsort -command by_name $pairs]

# ---- Gaps between taps --------------------------------------------------------

set taps [dict create]
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq $::env(TAP_CELL_NAME)} {
    set box [$inst getBBox]
    dict lappend taps [$box yMin] [list [$box xMin] [$box xMax]]
  }
}

# ---- Placement ----------------------------------------------------------------

set next 0
set skip 0
foreach row [lsort -command by_y [$block getRows]] {
  if {$skip} { set skip 0; continue }
  if {$next == [llength $pairs]} { break }
  lassign [lindex $pairs $next] bit buffer
  set y     [[$row getBBox] yMin]
  set width [expr {[[$bit getMaster] getWidth] + [[$buffer getMaster] getWidth]}]
  set spans [lsort -integer -index 0 [dict get $taps $y]]
  foreach left [lrange $spans 0 end-1] right [lrange $spans 1 end] {
    set x [lindex $left 1]
    if {[lindex $right 0] - $x < $width} { continue }
    foreach inst [list $bit $buffer] {
      $inst setOrient [$row getOrient]
      $inst setLocation $x $y
      $inst setPlacementStatus LOCKED
      incr x [[$inst getMaster] getWidth]
    }
    incr next
    set skip 1
    break
  }
}

if {$next < [llength $pairs]} {
  error "toss: [expr {[llength $pairs] - $next}] of [llength $pairs] bit pairs found no gap between taps"
}
